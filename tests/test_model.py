"""Tests of the behavioural model deck"""

import dataclasses

import numpy as np
import pytest

from loiva import fit, model

PERIOD = 4e-9
PHASES = np.linspace(0.0, np.pi, 24, endpoint=False)


def parameters(detune_hz, strength=0.2):
    """A flat tank detuned by detune_hz in every band, code and temperature, and a K sin 2 theta map."""
    vtune = np.linspace(0.0, 0.5, 5)
    table = np.full((16, len(vtune)), model.HARMONIC * model.F_REF + detune_hz)
    pulse_map = fit.fit_map(PHASES, strength * np.sin(2 * PHASES), PERIOD)
    return model.Parameters(tank=model.Tank(vtune, table, table), vdac=model.Vdac(np.linspace(0.0, 0.5, 256)),
                            samplers=model.Samplers(), adler=fit.fit_model(pulse_map))


def settle(tmp_path, detune_hz, start_phase, strength=0.2):
    print(f"running the model at {detune_hz / 1e6:g} MHz from {start_phase:g} rad")
    stimulus = model.Stimulus(stop=60e-9, logic=model.Preset(band=8, dac=128), max_step=0.05e-9, sample=0.1e-9,
                              start_phase=start_phase)
    return model.run(parameters(detune_hz, strength), stimulus, tmp_path, "settle")


# settling a reference period
def test_phase_error_decays_as_the_pulses(tmp_path):
    result = settle(tmp_path, 0.0, 0.2)
    ratio = result.at("v(phase)", 24.5e-9) / result.at("v(phase)", 20.5e-9)
    assert ratio == pytest.approx(0.6, abs=0.02)


def test_twice_the_strength_decays_faster(tmp_path):
    result = settle(tmp_path, 0.0, 0.2, strength=0.4)
    ratio = result.at("v(phase)", 12.5e-9) / result.at("v(phase)", 8.5e-9)
    assert ratio == pytest.approx(0.2, abs=0.03)


# preset half a code above
def test_half_dithers_the_code_between_two_codes(tmp_path):
    codes = {}
    for half in (False, True):
        stimulus = model.Stimulus(stop=200e-9, logic=model.Preset(band=8, dac=128, half=half), max_step=0.5e-9,
                                  sample=0.5e-9)
        result = model.run(parameters(0.0), stimulus, tmp_path, f"half_{int(half)}")
        time = result.waves["time"]
        # eight clocks of 16 ns after the preset has loaded
        codes[half] = result.waves["v(code)"][(time >= 64e-9) & (time < 192e-9)]
    assert np.mean(codes[False]) == pytest.approx(128.0, abs=0.01)
    assert np.mean(codes[True]) == pytest.approx(128.5, abs=0.05)
    assert set(np.round(codes[True])) == {128.0, 129.0}


# lock point
def test_fast_tank_locks_ahead_of_the_pulse(tmp_path):
    pulse_map = parameters(0.0).adler.pulse_map
    detune = 0.5 * pulse_map.range_up() / (2 * np.pi)
    result = settle(tmp_path, detune, 0.0)
    assert result.at("v(phase)", 59e-9) == pytest.approx(0.5 * np.arcsin(0.5), abs=2e-3)
    assert result.at("v(detune)", 59e-9) == pytest.approx(detune / 1e6, rel=1e-6)


def test_slow_tank_locks_behind_the_pulse(tmp_path):
    pulse_map = parameters(0.0).adler.pulse_map
    result = settle(tmp_path, -0.5 * pulse_map.range_down() / (2 * np.pi), 0.0)
    assert result.at("v(phase)", 59e-9) == pytest.approx(-0.5 * np.arcsin(0.5), abs=2e-3)


# in-lock trim
def skewed(held, offset=0.0, amplitude=0.4):
    """parameters(0) whose centre sampler holds held (V) at theta = 0, on a 2 mV trim step."""
    found = parameters(0.0)
    found.samplers = model.Samplers(amplitude=amplitude, centre_phase=float(np.arcsin(held / amplitude)),
                                    centre_offset=offset, trim_step=2e-3)
    return found


def test_in_lock_trim_cancels_a_known_skew():
    # -19 mV - 2 mV x trim stays positive up to trim -10
    assert model.in_lock_trim(skewed(19e-3), 0.0, 27.0) == -10
    assert model.in_lock_trim(skewed(-19e-3), 0.0, 27.0) == 9


def test_in_lock_trim_follows_phase_and_offset():
    found = skewed(0.0)
    found.samplers.centre_phase = (-0.05, -0.05)
    # 0.4 sin(0.12 - 0.05) = 27.94 mV
    assert model.in_lock_trim(found, 0.12, 27.0) == -14
    assert model.in_lock_trim(skewed(19e-3, offset=10e-3), 0.0, 27.0) == -5


def test_in_lock_trim_interpolates_over_temperature_both_ways():
    found = skewed(0.0)
    # 0.4 sin(0.045) = 17.99 mV half way, 0.4 sin(0.09) = 35.95 mV at one end, nothing at the other
    for ends, cold, hot in (((0.0, 0.09), -1, -18), ((0.09, 0.0), -18, -1)):
        found.samplers.centre_phase = ends
        assert model.in_lock_trim(found, 0.0, 42.5) == -9
        assert model.in_lock_trim(found, 0.0, -40.0) == cold
        assert model.in_lock_trim(found, 0.0, 125.0) == hot


def test_in_lock_trim_clips_at_the_end_codes():
    assert model.in_lock_trim(skewed(0.3), 0.0, 27.0) == -64
    assert model.in_lock_trim(skewed(-0.3), 0.0, 27.0) == 63


def test_in_lock_trim_refuses_a_missing_phase():
    with pytest.raises(ValueError):
        model.in_lock_trim(skewed(19e-3), float("nan"), 27.0)
    with pytest.raises(ValueError):
        model.in_lock_trim(skewed(19e-3), 0.0, float("nan"))
    with pytest.raises(TypeError):
        model.in_lock_trim(skewed(19e-3), None, 27.0)


def test_in_lock_trim_matches_the_deck_decision(tmp_path):
    # In lock at zero detuning the phase sits at 0, where the centre holds 19 mV.
    found = skewed(19e-3)
    trim = model.in_lock_trim(found, 0.0, -40.0)
    decided = {}
    for code in (trim, trim + 1):
        stimulus = model.Stimulus(stop=100e-9, logic=model.Preset(band=8, dac=128, trim=code), max_step=0.1e-9,
                                  sample=0.1e-9, decisions=True)
        result = model.run(found, stimulus, tmp_path, f"trim_{code + 64}", saves=model.SAVES + ["v(samp)", "v(trim)"])
        assert result.at("v(trim)", 90e-9) == code
        assert abs(result.at("v(phase)", 90e-9)) < 1e-3
        decided[code] = result.at("v(samp)", 90e-9)
    assert decided == {trim: 1.0, trim + 1: 0.0}


# bad input
def test_tank_table_of_the_wrong_shape_fails():
    with pytest.raises(ValueError):
        model.Tank(np.linspace(0, 0.5, 5), np.zeros((15, 5)), np.zeros((15, 5)))


def test_vdac_table_of_the_wrong_length_fails():
    with pytest.raises(ValueError):
        model.Vdac(np.zeros(255))


def test_parameter_set_without_a_map_fails(tmp_path):
    path = tmp_path / "model_broken.toml"
    path.write_text("[tank]\nvtune = [0.0, 0.5]\n")
    with pytest.raises(ValueError):
        model.load_case(path)


def test_development_sets_load():
    for corner in ("tt", "ss", "ff"):
        print(f"loading model_{corner}.toml")
        loaded = model.load_case(f"tests/cases/model_{corner}.toml")
        up, down = loaded.lock_range()
        assert 4e6 < up < 20e6 and 4e6 < down < 20e6


# bench figures
def bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_slips_count_half_cycle_moves_of_either_sign():
    counted = bench().slips
    steady = 0.1 + 0.02 * np.sin(np.linspace(0, 20, 200))
    assert counted(steady, 0.1) == 0
    assert counted(np.concatenate([steady, steady + np.pi]), 0.1) == 1
    assert counted(np.concatenate([steady, steady - np.pi, steady - 2 * np.pi]), 0.1) == 2
    assert counted(np.concatenate([steady, steady + np.pi, steady]), 0.1) == 2


def test_rises_count_flag_edges():
    assert bench().rises(np.array([0, 0, 1, 1, 0, 1, 0.0])) == 2
    assert bench().rises(np.zeros(5)) == 0


def test_worst_placement_follows_the_drift_both_ways():
    module = bench()
    parameters = model.load_case("tests/cases/model_tt.toml")
    _, (_, rising_code), rising = module.worst_shift(parameters, -40.0, 125.0)
    _, (_, falling_code), falling = module.worst_shift(parameters, 125.0, -40.0)
    assert rising == -falling
    assert rising * (rising_code - 128) > 20
    assert falling * (falling_code - 128) > 20


# measured hold instants
FRONT_END_TIME = np.linspace(0.0, 10e-9, 10001)
FRONT_END_EDGES = np.array([[1.0e-9, 1.03e-9], [5.0e-9, 5.03e-9]])


def front_end_result(plus, minus):
    """A run whose hold nodes sit at fixed levels."""
    found = {"time": FRONT_END_TIME}
    for label in ("xsamp", "xquad"):
        found[f"v({label}.hold_p)"] = np.full_like(FRONT_END_TIME, plus)
        found[f"v({label}.hold_n)"] = np.full_like(FRONT_END_TIME, minus)
    return found


def test_held_at_turns_the_centre_into_the_tank_frame():
    result = front_end_result(0.53, 0.50)
    assert bench().held_at(result, "centre", FRONT_END_EDGES) == pytest.approx([-0.03, -0.03])
    assert bench().held_at(result, "quad", FRONT_END_EDGES) == pytest.approx([0.03, 0.03])
    with pytest.raises(KeyError):
        bench().held_at(result, "middle", FRONT_END_EDGES)


def synthetic_holds(centre_phase=-0.3, middle=0.2, offset=5e-3):
    theta = np.linspace(-np.pi / 2, np.pi / 2, 13)
    held = {"centre": offset + 0.2 * np.sin(theta + centre_phase), "quad": 0.25 * np.sin(theta + 1.2)}
    return bench().hold_instants(theta, held, middle, 6e9)


def test_hold_instants_of_a_known_front_end():
    holds = synthetic_holds()
    omega = 2 * np.pi * 6e9
    assert holds["amplitude"] == pytest.approx(0.2)
    assert holds["centre_s"] == pytest.approx(-0.3 / omega)
    assert holds["quad_s"] == pytest.approx(1.2 / omega)
    assert holds["zero_s"] == pytest.approx(-0.2 / omega)
    assert holds["skew_s"] == pytest.approx(-0.1 / omega)
    assert holds["skew_v"] == pytest.approx(0.2 * np.sin(-0.1))
    assert holds["centre_offset"] == pytest.approx(5e-3)
    assert holds["centre_fit"].residual == pytest.approx(0.0, abs=1e-9)
    assert holds["first_centre_s"] == pytest.approx(-0.3 / omega)
    # a hold after the zero reads the other sign
    later = synthetic_holds(centre_phase=-0.1)
    assert later["skew_s"] == pytest.approx(0.1 / omega)
    assert later["skew_v"] == pytest.approx(0.2 * np.sin(0.1))


def test_hold_instants_meet_a_flattened_front_end_at_the_lock_point():
    theta = np.linspace(-np.pi / 2, 3 * np.pi / 2, 14, endpoint=False)
    # a third harmonic as the centre front end's at tt
    held = {"centre": 0.28 * np.sin(theta - 0.01) + 0.015 * np.sin(3 * theta - 0.78), "quad": 0.25 * np.sin(theta + 1.2)}
    middle = np.radians(-10.5)
    holds = bench().hold_instants(theta, held, middle, 6e9)
    value = 0.28 * np.sin(middle - 0.01) + 0.015 * np.sin(3 * middle - 0.78)
    slope = 0.28 * np.cos(middle - 0.01) + 0.045 * np.cos(3 * middle - 0.78)
    assert holds["skew_v"] == pytest.approx(value)
    assert holds["amplitude"] * np.sin(middle + holds["centre_phase"]) == pytest.approx(value)
    assert holds["amplitude"] * np.cos(middle + holds["centre_phase"]) == pytest.approx(slope)
    # the first harmonic alone reads 0.28 sin(middle - 0.01), 14.6 mV short of the held voltage here
    assert holds["first_skew_v"] == pytest.approx(0.28 * np.sin(middle - 0.01), abs=1e-6)
    assert holds["skew_v"] - holds["first_skew_v"] == pytest.approx(-14.6e-3, abs=0.1e-3)


def test_hold_instants_refuse_a_missing_input():
    theta = np.linspace(-np.pi / 2, np.pi / 2, 13)
    held = {"centre": np.sin(theta), "quad": np.cos(theta)}
    with pytest.raises(ValueError):
        bench().hold_instants(theta, held, None, 6e9)
    with pytest.raises(ValueError):
        bench().hold_instants(theta, held, 0.1, float("nan"))
    with pytest.raises(KeyError):
        bench().hold_instants(theta, {"centre": held["centre"]}, 0.1, 6e9)
    with pytest.raises(ValueError):
        bench().hold_instants(theta, {"centre": held["centre"][:-1], "quad": held["quad"]}, 0.1, 6e9)


def test_measured_samplers_decide_as_the_front_ends():
    module = bench()
    holds = synthetic_holds()
    found = parameters(0.0)
    found.samplers = module.measured_samplers({27.0: holds})
    assert found.samplers.temperatures == (-40.0, 125.0)
    theta = np.linspace(-1.0, 1.0, 9)
    samplers = found.samplers
    modelled = samplers.amplitude[0] * np.sin(theta + samplers.centre_phase[0])
    # the model's held voltage leaves the offset to the comparator, which reads hold_p - hold_n = -held
    assert modelled + holds["centre_offset"] == pytest.approx(5e-3 + 0.2 * np.sin(theta - 0.3))
    assert -modelled + samplers.centre_offset[0] == pytest.approx(-(5e-3 + 0.2 * np.sin(theta - 0.3)))
    # At the middle of the range the centre holds 5 - 19.97 mV, so its comparator sees +14.97 mV, positive up to
    # trim 7.
    assert model.in_lock_trim(found, 0.2, 27.0) == 7


def test_measured_samplers_follow_each_temperature_in_either_order():
    module = bench()
    cold, warm, hot = synthetic_holds(-0.30), synthetic_holds(-0.20, offset=1e-3), synthetic_holds(-0.05, offset=-3e-3)
    for order in ((-40.0, cold), (27.0, warm), (125.0, hot)), ((125.0, hot), (-40.0, cold), (27.0, warm)):
        samplers = module.measured_samplers(dict(order))
        assert samplers.temperatures == (-40.0, 27.0, 125.0)
        assert samplers.at("centre_phase", -40.0) == pytest.approx(cold["centre_phase"])
        assert samplers.at("centre_phase", 27.0) == pytest.approx(warm["centre_phase"])
        assert samplers.at("centre_phase", 125.0) == pytest.approx(hot["centre_phase"])
        # half way between 27 and 125 C, and the comparator's sign on the offsets
        assert samplers.at("centre_phase", 76.0) == pytest.approx((warm["centre_phase"] + hot["centre_phase"]) / 2)
        assert samplers.at("centre_offset", 27.0) == pytest.approx(-1e-3)
        assert samplers.at("centre_offset", 125.0) == pytest.approx(3e-3)
    with pytest.raises(ValueError):
        module.measured_samplers({})


def test_samplers_grid_runs_as_the_deck_pwl(tmp_path):
    samplers = model.Samplers(amplitude=(0.3, 0.2, 0.4), temperatures=(-40.0, 27.0, 125.0))
    assert samplers.at("amplitude", 27.0) == pytest.approx(0.2)
    assert samplers.at("amplitude", 76.0) == pytest.approx(0.3)
    # beyond the ends along the end segments, as ngspice's pwl
    assert samplers.at("amplitude", -60.0) == pytest.approx(0.3 + 20 * 0.1 / 67)
    deck = tmp_path / "pwl.sp"
    deck.write_text("\n".join(["pwl of the sampler grid", "vtemperature temperature 0 0",
                               f"bvalue value 0 v = {samplers.expression('amplitude')}", ".control",
                               "foreach t -60 -40 0 27 76 125 150", "alter vtemperature $t", "op", "print v(value)",
                               "end", ".endc", ".end", ""]))
    import subprocess
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    values = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("v(value)")]
    assert values == pytest.approx([samplers.at("amplitude", t) for t in (-60, -40, 0, 27, 76, 125, 150)])


def test_samplers_refuse_a_grid_that_does_not_fit():
    with pytest.raises(ValueError):
        model.Samplers(amplitude=(0.3, 0.2, 0.4))
    with pytest.raises(ValueError):
        model.Samplers(temperatures=(125.0, -40.0))
    with pytest.raises(ValueError):
        model.Samplers(amplitude=(0.3,), temperatures=(27.0,))
    with pytest.raises(ValueError):
        model.Samplers(amplitude=(0.3, float("nan")))


def test_measured_samplers_place_each_curve_at_the_corner_middle():
    module = bench()
    cold = synthetic_holds(centre_phase=-0.30, middle=0.35)
    hot = synthetic_holds(centre_phase=-0.05, middle=0.10)
    for middle in (0.2, -0.1):
        samplers = module.measured_samplers({-40.0: cold, 125.0: hot}, middle)
        for temperature, holds in ((-40.0, cold), (125.0, hot)):
            held = samplers.at("amplitude", temperature) * np.sin(middle + samplers.at("centre_phase", temperature))
            assert held == pytest.approx(holds["skew_v"])
            assert samplers.at("quad_phase", temperature) - samplers.at("centre_phase", temperature) == \
                pytest.approx(holds["quad_phase"] - holds["centre_phase"])
    with pytest.raises(ValueError):
        module.measured_samplers({-40.0: cold}, float("nan"))


# band-search placement
def test_band_search_placement_is_the_first_candidate():
    module = bench()
    parameters = model.load_case("tests/cases/model_tt.toml")
    for temperature in (-40.0, 125.0):
        found = module.candidates(parameters, temperature, 0.0)
        assert module.band_search_placement(parameters, temperature) == tuple(found[0][1:])
    # a tank moved far from every band leaves band search nothing
    far = dataclasses.replace(parameters, reference=parameters.reference * 1.5)
    with pytest.raises(ValueError):
        module.band_search_placement(far, -40.0)


def test_curve_code_is_the_nearest_either_way():
    module = bench()
    assert module.curve_code(95) == 64
    assert module.curve_code(97) == 128
    assert module.curve_code(170) == 192
    assert module.curve_code(150) == 128
    assert module.curve_code(240) == 255
    for code in (-1, 256):
        with pytest.raises(ValueError):
            module.curve_code(code)


def test_untrimmed_offset_of_either_sign_moves_the_trim():
    module = bench()
    found = skewed(19e-3)
    samplers = found.samplers
    assert model.in_lock_trim(found, 0.0, 27.0) == -10
    # 30 mV more at the comparator input needs 15 codes more of trim, and 30 mV less 15 codes less
    assert model.in_lock_trim(module.with_offset(found, samplers, 30e-3), 0.0, 27.0) == 5
    assert model.in_lock_trim(module.with_offset(found, samplers, -30e-3), 0.0, 27.0) == -25
    # the parameters given are left alone
    assert found.samplers.centre_offset == (0.0, 0.0)
    assert model.in_lock_trim(found, 0.0, 27.0) == -10


def test_ramp_plan_runs_both_offsets_and_the_search_placement_at_tt():
    module = bench()
    worst, search = model.Samplers(), model.Samplers(amplitude=0.3)
    plan = module.ramp_plan("tt", worst, search)
    names = [entry[0] for entry in plan]
    assert names == ["rising_worst_plus", "falling_worst_plus", "rising_worst_minus", "falling_worst_minus",
                     "rising_search_plus", "rising_search_minus"]
    offsets = {entry[0]: entry[4] for entry in plan}
    assert offsets["rising_worst_plus"] == pytest.approx(30e-3)
    assert offsets["falling_worst_minus"] == pytest.approx(-30e-3)
    assert offsets["rising_search_minus"] == pytest.approx(-30e-3)
    for name, placement, start, end, _, samplers in plan:
        assert placement == name.split("_")[1]
        assert (start, end) == ((-40.0, 125.0) if name.startswith("rising") else (125.0, -40.0))
        assert samplers is (search if placement == "search" else worst)
    assert [entry[0] for entry in module.ramp_plan("ss", worst, None)] == names[:4]
    with pytest.raises(ValueError):
        module.ramp_plan("tt", worst, None)


def loss(lock_us, delay_us):
    return {"lock_us": lock_us, "delay_us": delay_us}


def test_loss_delay_is_the_slowest_flag_either_order():
    module = bench()
    steps = {"up_plus": loss(1400.0, 0.2), "down_plus": loss(1400.0, 0.5), "up_minus": loss(1400.0, 0.3),
             "down_minus": loss(1400.0, 0.1)}
    assert module.loss_delay(steps) == pytest.approx(0.5)
    assert module.loss_delay(dict(reversed(list(steps.items())))) == pytest.approx(0.5)


def test_loss_delay_skips_a_step_that_never_locked():
    module = bench()
    steps = {"up_plus": loss(None, None), "down_plus": loss(None, None), "up_minus": loss(1400.0, 0.2),
             "down_minus": loss(1400.0, 0.4)}
    assert module.loss_delay(steps) == pytest.approx(0.4)
    # a locked step with no flag is no delay at all
    steps["down_minus"] = loss(1400.0, None)
    assert module.loss_delay(steps) is None


def test_loss_delay_needs_a_locked_step_each_way():
    module = bench()
    with pytest.raises(ValueError):
        module.loss_delay({"up_plus": loss(1400.0, 0.2), "down_plus": loss(None, None), "up_minus": loss(1400.0, 0.2),
                           "down_minus": loss(None, None)})
    with pytest.raises(ValueError):
        module.loss_delay({})


# locked tank decks
ANCHOR = dict(theta=1.0, period=4e-9, toggling=6e9)
OMEGA = 2 * np.pi * 6e9


def test_reference_delay_places_the_first_pulse():
    module = bench()
    # half a radian later at the same period is half a radian of the tank later
    assert module.reference_delay(1.5, ANCHOR, 4e-9) == pytest.approx(0.5 / OMEGA)
    # half a radian earlier waits for the next cycle, or the next half cycle for the map
    assert module.reference_delay(0.5, ANCHOR, 4e-9) == pytest.approx((2 * np.pi - 0.5) / OMEGA)
    assert module.reference_delay(0.5, ANCHOR, 4e-9, np.pi) == pytest.approx((np.pi - 0.5) / OMEGA)
    # a period 1 ps longer brings the first pulse 3 ps later through the quiet periods
    lead = OMEGA * 3 * 1e-12
    assert module.reference_delay(1.5, ANCHOR, 4.001e-9) == pytest.approx((0.5 - lead) / OMEGA)
    assert module.reference_delay(1.5, ANCHOR, 3.999e-9) == pytest.approx((0.5 + lead) / OMEGA)


def test_anchor_is_the_first_walk_first_pulse():
    module = bench()
    run = dict(theta=np.array([2.5, 0.3, 1.1]), period=3.99e-9, toggling=6.01e9, swing=0.4)
    assert module.anchor_of(run) == dict(theta=2.5, period=3.99e-9, toggling=6.01e9)
    # the anchor places the first walk's own first pulse with no delay
    assert module.reference_delay(2.5, module.anchor_of(run), 3.99e-9) == pytest.approx(0.0)
    with pytest.raises(KeyError):
        module.anchor_of(dict(theta=np.array([2.5]), period=3.99e-9))
    with pytest.raises(IndexError):
        module.anchor_of(dict(theta=np.array([]), period=3.99e-9, toggling=6.01e9))


def test_reference_delay_refuses_a_missing_input():
    module = bench()
    for start, anchor, period in ((float("nan"), ANCHOR, 4e-9), (1.5, ANCHOR, 0.0), (1.5, ANCHOR, float("inf")),
                                  (1.5, dict(ANCHOR, toggling=0.0), 4e-9),
                                  (1.5, dict(ANCHOR, theta=float("nan")), 4e-9)):
        with pytest.raises(ValueError):
            module.reference_delay(start, anchor, period)
    with pytest.raises(KeyError):
        module.reference_delay(1.5, dict(theta=1.0, period=4e-9), 4e-9)
    with pytest.raises(TypeError):
        module.reference_delay(None, ANCHOR, 4e-9)


def test_settled_tail_reads_the_last_values():
    module = bench()
    values = [-0.02, -0.09, -0.1, -0.1002, -0.1008, -0.1004, -0.1010]
    found = module.settled_tail(values, 4, 1e-3)
    assert found["held"] == pytest.approx([-0.1002, -0.1008, -0.1004, -0.1010])
    assert found["mean"] == pytest.approx(-0.1006)
    assert found["spread"] == pytest.approx(0.8e-3)
    assert found["settled"]
    # five values spread 1 mV, within 1.05 mV and not within 0.95 mV; six take in one still moving
    assert module.settled_tail(values, 5, 1.05e-3)["settled"]
    assert not module.settled_tail(values, 5, 0.95e-3)["settled"]
    found = module.settled_tail(values, 6, 1e-3)
    assert found["spread"] == pytest.approx(11.0e-3) and not found["settled"]
    # the spread does not depend on which end is the larger
    assert module.settled_tail([0.1, 0.1005], 2, 1e-3)["spread"] == pytest.approx(0.5e-3)
    assert module.settled_tail([0.1005, 0.1], 2, 1e-3)["spread"] == pytest.approx(0.5e-3)


def test_settled_tail_refuses_too_few_or_broken_values():
    module = bench()
    with pytest.raises(ValueError):
        module.settled_tail([0.1, 0.1, 0.1], 4, 1e-3)
    with pytest.raises(ValueError):
        module.settled_tail([0.1, 0.1, 0.1], 1, 1e-3)
    with pytest.raises(ValueError):
        module.settled_tail([0.1, 0.1, float("nan")], 3, 1e-3)
    with pytest.raises(ValueError):
        module.settled_tail([[0.1, 0.1], [0.1, 0.1]], 2, 1e-3)
    with pytest.raises(ValueError):
        module.settled_tail(["0.1", "garbled", "0.1"], 2, 1e-3)


def test_locked_held_moves_the_offset_alone():
    module = bench()
    holds = synthetic_holds(centre_phase=-0.3, middle=0.2, offset=5e-3)
    # the walk holds 5 mV + 0.2 sin(-0.1) = -14.97 mV at the middle; the locked deck -40 mV
    walk = 5e-3 + 0.2 * np.sin(-0.1)
    found = module.with_locked_held(holds, -40e-3)
    assert found["walk_held"] == pytest.approx(walk)
    assert found["locked_held"] == pytest.approx(-40e-3)
    assert found["centre_offset"] == pytest.approx(-40e-3 - 0.2 * np.sin(-0.1))
    assert found["centre_offset"] + found["skew_v"] == pytest.approx(-40e-3)
    for name in ("amplitude", "centre_phase", "quad_phase", "quad_offset", "skew_v", "middle"):
        assert found[name] == holds[name]
    # the walk's figures are left alone, and a locked value above the walk's moves the offset up
    assert holds["centre_offset"] == pytest.approx(5e-3)
    assert module.with_locked_held(holds, 10e-3)["centre_offset"] == pytest.approx(10e-3 - 0.2 * np.sin(-0.1))
    for locked in (None, float("nan"), float("inf")):
        with pytest.raises((ValueError, TypeError)):
            module.with_locked_held(holds, locked)
    with pytest.raises(KeyError):
        module.with_locked_held({name: value for name, value in holds.items() if name != "skew_v"}, -40e-3)


def test_samplers_hold_the_locked_value_at_the_corner_middle():
    module = bench()
    cold = module.with_locked_held(synthetic_holds(centre_phase=-0.30, middle=0.35), -106e-3)
    hot = module.with_locked_held(synthetic_holds(centre_phase=-0.05, middle=0.10, offset=-2e-3), -77e-3)
    found = parameters(0.0)
    for middle in (0.2, -0.1):
        found.samplers = module.measured_samplers({-40.0: cold, 125.0: hot}, middle)
        for temperature, locked in ((-40.0, -106e-3), (125.0, -77e-3)):
            samplers = found.samplers
            held = samplers.at("amplitude", temperature) * np.sin(middle + samplers.at("centre_phase", temperature))
            # the comparator takes the held offset with the other sign
            assert held - samplers.at("centre_offset", temperature) == pytest.approx(locked)
    # At -40 C the comparator sees +106 mV, positive up to trim 52; on the walk's own +14.99 mV (5 mV + 0.2 sin
    # 0.05) it sees -14.99 mV, positive from trim -8.
    found.samplers = module.measured_samplers({-40.0: cold, 125.0: hot}, 0.2)
    assert model.in_lock_trim(found, 0.2, -40.0) == 52
    found.samplers = module.measured_samplers({-40.0: synthetic_holds(-0.30, 0.35), 125.0: hot}, 0.2)
    assert model.in_lock_trim(found, 0.2, -40.0) == -8


def test_output_lines_from_threads_stay_whole():
    import io
    import threading

    module = bench()
    stream = io.StringIO()
    lines = module.Lines(stream)
    start = threading.Barrier(2)

    def write(name):
        start.wait()
        for index in range(200):
            lines.write(f"{name}_{index} = ")
            lines.write(f"{index}\n")

    threads = [threading.Thread(target=write, args=(name,)) for name in ("a", "b")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    lines.write("tail")
    written = stream.getvalue().splitlines()
    assert len(written) == 400
    assert all(line.split(" = ")[0].split("_")[1] == line.split(" = ")[1] for line in written)
    assert "tail" not in stream.getvalue()
