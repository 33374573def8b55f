"""Noise budget arithmetic on known answers"""

import math
from pathlib import Path

import numpy as np
import pytest

from loiva import budget

Q_MAX = 1e-12
S_I = 1e-24


def test_flat_spectrum_through_low_pass():
    corner, level = 8e6, 3e-14
    grid = budget.offset_grid()
    found = budget.integrate(grid, level * budget.followed_shaping(grid, corner))
    a, b = budget.OFFSET_SPAN
    known = level * corner * (math.atan(b / corner) - math.atan(a / corner))
    assert found == pytest.approx(known, rel=1e-3)


def test_flat_spectrum_through_high_pass():
    corner, level = 8e6, 3e-14
    grid = budget.offset_grid()
    found = budget.integrate(grid, level * budget.own_shaping(grid, corner))
    a, b = budget.OFFSET_SPAN
    known = level * ((b - a) - corner * (math.atan(b / corner) - math.atan(a / corner)))
    assert found == pytest.approx(known, rel=1e-3)


def test_shaping_directions():
    corner = 10e6
    low, high = corner / 100, corner * 100
    assert budget.own_shaping(low, corner) < 1e-3 < 0.999 < budget.own_shaping(high, corner)
    assert budget.followed_shaping(high, corner) < 1e-3 < 0.999 < budget.followed_shaping(low, corner)
    assert budget.own_shaping(corner, corner) == pytest.approx(0.5)
    # a swap of the two changes the integral of the oscillator's own noise by far more than a factor of 2
    grid = budget.offset_grid()
    own = budget.free_running(np.full(grid.shape, 0.5), grid)
    right = budget.integrate(grid, own * budget.own_shaping(grid, corner))
    swapped = budget.integrate(grid, own * budget.followed_shaping(grid, corner))
    assert swapped > 100 * right


def test_sine_isf_and_known_noise_give_known_phase_noise():
    # Gamma = cos x, q_max 1 pC, 1e-24 A^2/Hz: S_n = 0.5 rad^2/s, and at 1 MHz L = 10 log(0.5 / (2 pi 1e6)^2 / 2)
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    gamma = np.cos(phases) / Q_MAX
    density = np.full((len(phases), 1), math.sqrt(S_I))
    drive = budget.white_drive(gamma, np.zeros_like(gamma), density, np.zeros_like(density))
    assert drive.sum() == pytest.approx(0.5, rel=1e-9)
    spectrum = budget.free_running(drive.sum(), np.array([1e6]))
    assert budget.ssb_dbc(spectrum)[0] == pytest.approx(-141.98, abs=0.01)


def test_white_drive_adds_modes_in_phase():
    gamma_d = np.array([1.0, -1.0]) / Q_MAX
    gamma_c = np.array([0.5, 0.5]) / Q_MAX
    density = np.full((2, 1), 1e-12)
    drive = budget.white_drive(gamma_d, gamma_c, density, density)
    assert drive[0] == pytest.approx((1.5e-12 / Q_MAX) ** 2)


def test_slow_drive_cancels_an_odd_isf():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    gamma = np.cos(phases) / Q_MAX
    flat = np.full((len(phases), 1), 1e-12)
    assert budget.slow_drive(gamma, 0 * gamma, flat, flat)[0] == pytest.approx(0.0, abs=1e-12)
    # a device that conducts only in the half cycle where Gamma is positive does not cancel
    half = np.where(np.cos(phases) > 0, 1e-12, 0.0)[:, None]
    expected = (np.mean(np.clip(np.cos(phases), 0, None)) * 1e-12 / Q_MAX) ** 2
    assert budget.slow_drive(gamma, 0 * gamma, half, 0 * half)[0] == pytest.approx(expected)


def test_locked_jitter_of_the_canonical_case():
    # S_n 0.5 rad^2/s locked at fc 5 MHz, 5 GHz carrier, over 10 kHz to 100 MHz
    corner, carrier = 5e6, 5e9
    grid = budget.offset_grid()
    spectrum = budget.free_running(np.full(grid.shape, 0.5), grid) * budget.own_shaping(grid, corner)
    a, b = budget.OFFSET_SPAN
    variance = 0.5 / (4 * np.pi ** 2 * corner) * (math.atan(b / corner) - math.atan(a / corner))
    assert budget.jitter(grid, spectrum, carrier) == pytest.approx(math.sqrt(variance) / (2 * np.pi * carrier), rel=1e-3)
    # over all offsets this is the 2.0 fs of the canonical case
    assert math.sqrt(0.5 / (4 * 2 * np.pi * corner)) / (2 * np.pi * carrier) == pytest.approx(2.0e-15, rel=0.01)


def test_reference_floor_times_24():
    level = budget.ssb_dbc(budget.reference_phase(np.array([1e5])))[0]
    assert level == pytest.approx(-150 + 20 * math.log10(24), abs=1e-9)
    assert level == pytest.approx(-122.40, abs=0.01)


def test_tuning_noise():
    # 10 nV/rtHz through 100 MHz/V is 1 Hz/rtHz of frequency noise: S_phi = 1 / f^2
    spectrum = budget.tuning_phase(1e8, np.array([1e-16]), np.array([1e3]))
    assert spectrum[0] == pytest.approx(1e-6)


def test_corner_from_decay():
    period, corner = 4e-9, 9e6
    decay = math.exp(-2 * math.pi * corner * period)
    assert budget.corner_from_decay(decay, period) == pytest.approx(corner)
    for bad in (0.0, 1.0, 1.2, -0.3):
        with pytest.raises(ValueError):
            budget.corner_from_decay(bad, period)


def test_charge_swing():
    # 1 nH at 6 GHz resonates with 0.7036 pF
    assert budget.charge_swing(1e-9, 6e9, 0.5) == pytest.approx(0.5 * 0.70362e-12, rel=1e-4)
    with pytest.raises(ValueError):
        budget.charge_swing(1e-9, 6e9, 0.0)


def kicked_runs(gamma_of, charge=5e-15, q_max=Q_MAX, frequency=6e9, kicks=20, spacing=10, step=1 / 600e9):
    """A sine tank and the same tank with a phase step of gamma_of(x) charge / q_max at each kick."""
    period = 1 / frequency
    plan = [(4 + index * spacing + ((index * 7) % kicks) / kicks) * period for index in range(kicks)]
    time = np.arange(0, (4 + kicks * spacing + 2) * period, step)
    quiet = np.sin(2 * np.pi * frequency * time)
    phases = np.mod(2 * np.pi * frequency * np.array(plan), 2 * np.pi)
    phase = np.zeros_like(time)
    for kick, x in zip(plan, phases):
        phase += np.where(time > kick, gamma_of(x) * charge / q_max, 0.0)
    return time, quiet, np.sin(2 * np.pi * frequency * time + phase), np.array(plan), phases


def test_kicks_recover_a_known_isf():
    def gamma_of(x):
        return np.cos(x) + 0.2 * np.sin(2 * x) + 0.05

    charge = 5e-15
    time, quiet, kicked, plan, phases = kicked_runs(gamma_of, charge)
    times, difference = budget.phase_difference(time, kicked, time, quiet)
    steps = budget.kick_steps(times, difference, plan, 2 / 6e9)
    found = budget.kick_phases(plan, time, quiet)
    assert np.allclose(np.mod(found, 2 * np.pi), phases, atol=1e-6)
    isf = budget.fit_isf(found, steps, charge)
    grid = np.linspace(0, 2 * np.pi, 50)
    assert np.allclose(isf(grid) * Q_MAX, gamma_of(grid), atol=2e-3)
    assert isf.dc * Q_MAX == pytest.approx(0.05, abs=2e-3)
    assert isf.rms * Q_MAX == pytest.approx(math.sqrt(0.05 ** 2 + 0.5 + 0.02), rel=5e-3)


def test_a_lagging_run_reads_negative():
    time = np.arange(0, 5e-9, 1e-12)
    quiet = np.sin(2 * np.pi * 6e9 * time + 1.0)
    lagging = np.sin(2 * np.pi * 6e9 * time + 1.0 - 0.01)
    _, difference = budget.phase_difference(time, lagging, time, quiet)
    assert np.allclose(difference, -0.01, atol=1e-4)


def test_missing_or_garbled_inputs_fail():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    with pytest.raises(ValueError):
        budget.fit_isf(phases[:6], np.cos(phases[:6]), 1e-15)
    with pytest.raises(ValueError):
        budget.fit_isf(phases / 4, np.cos(phases), 1e-15)
    with pytest.raises(ValueError):
        budget.fit_isf(phases, np.where(phases > 1, np.nan, 0.0), 1e-15)
    with pytest.raises(ValueError):
        budget.fit_isf(phases, np.cos(phases), 0.0)
    with pytest.raises(ValueError):
        budget.white_drive(np.ones(3), np.ones(3), np.ones((4, 1)), np.ones((4, 1)))
    with pytest.raises(ValueError):
        budget.white_drive(np.ones(3), np.ones(3), -np.ones((3, 1)), np.ones((3, 1)))
    with pytest.raises(ValueError):
        budget.on_grid([1e5, 1e6], [1.0, 2.0], budget.offset_grid())
    with pytest.raises(ValueError):
        budget.integrate(np.array([1.0, 2.0]), np.array([1.0, np.inf]))
    with pytest.raises(ValueError):
        budget.own_shaping(budget.offset_grid(), 0.0)
    time = np.arange(0, 5e-9, 1e-12)
    quiet = np.sin(2 * np.pi * 6e9 * time)
    with pytest.raises(ValueError):
        budget.phase_difference(time, np.sin(2 * np.pi * 5e9 * time), time, quiet)
    with pytest.raises(ValueError):
        budget.kick_steps(time[:10], np.zeros(10), [5e-12, 1e-12], 1e-12)


RAW = """Title: * noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.xosc.xm1.nsg13_lv_nmos\tvoltage-density
\t2\tonoise_n.xosc.xm1.nsg13_lv_nmos_flicker\tvoltage-density
\t3\tonoise_r.xcoil.rplus\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1e4
\t3e-12
\t2e-12
\t1e-12
\t3.2e-12
 1\t1e5
\t2e-12
\t1e-12
\t1e-12
\t2.2e-12
"""


def test_noise_rawfile_and_device_totals(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = budget.read_noise(path)
    assert np.allclose(vectors["frequency"], [1e4, 1e5])
    totals = budget.device_totals(vectors)
    assert sorted(totals) == ["xcoil.rplus", "xosc.xm1"]
    assert np.allclose(totals["xosc.xm1"], [3e-12, 2e-12])


def test_garbled_or_missing_rawfile_fails(tmp_path):
    path = tmp_path / "noise.raw"
    with pytest.raises(ValueError):
        budget.read_noise(path)
    path.write_text(RAW.replace("\t2e-12\n\t1e-12\n\t1e-12\n\t2.2e-12\n", "\t2e-12\n"))
    with pytest.raises(ValueError):
        budget.read_noise(path)
    path.write_text(RAW.replace("3.2e-12", "x3"))
    with pytest.raises(ValueError):
        budget.read_noise(path)
    path.write_text("Title: * noise\n")
    with pytest.raises(ValueError):
        budget.read_noise(path)
    with pytest.raises(ValueError):
        budget.device_totals({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_pulse_centres():
    time = np.arange(0, 10e-9, 1e-12)
    pulse = np.where(np.mod(time - 1e-9, 4e-9) < 40e-12, 1.2, 0.0)
    centres = budget.pulse_centres(time, pulse, 0.6)
    assert np.allclose(centres, [1.0195e-9, 5.0195e-9, 9.0195e-9], atol=2e-12)
    with pytest.raises(ValueError):
        budget.pulse_centres(time, np.zeros_like(time), 0.6)


def test_timing_variance_and_its_phase():
    # h 1e3 s/C over 20 ps at 1e-22 A^2/Hz: 1e6 * 1e-22 / 2 * 20e-12 = 1e-27 s^2
    offsets = np.linspace(0, 20e-12, 5)
    variance = budget.timing_variance(offsets, np.full(5, 1e3), np.full(5, 1e-22))
    assert variance == pytest.approx(1e-27)
    spectrum = budget.sampled_timing_phase(variance, 250e6, np.array([1e6]), carrier=6e9)
    assert spectrum[0] == pytest.approx((2 * np.pi * 6e9) ** 2 * 2e-27 / 250e6)
    with pytest.raises(ValueError):
        budget.timing_variance(offsets[::-1], np.ones(5), np.ones(5))
    with pytest.raises(ValueError):
        budget.sampled_timing_phase(variance, 250e6, np.array([2e8]))


def bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "budget.py"
    spec = importlib.util.spec_from_file_location("budget_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_corner_from_the_fitted_map():
    from types import SimpleNamespace

    from loiva import fit
    # correction 0.2 sin 2 theta: slope 0.4 at the lock point, so 0.6 of an error is left each period
    period = 4e-9
    pulse_map = fit.PulseMap(np.array([0.0, 0.2, 0.0]), period, 0.0)
    parameters = SimpleNamespace(adler=SimpleNamespace(pulse_map=pulse_map))
    corner, decay = bench().lock_corner(parameters)
    assert decay == pytest.approx(0.6, abs=1e-3)
    assert corner == pytest.approx(-math.log(0.6) / (2 * math.pi * period), rel=2e-3)


def test_kick_plan_covers_the_cycle():
    module = bench()
    period = 1 / 6e9
    plan = module.kick_plan(4 * period, period)
    assert len(plan) == module.KICKS
    assert [kind for _, kind in plan[:4]] == ["d", "c", "d", "c"]
    times = np.array([time for time, _ in plan])
    assert np.all(np.diff(times) > (module.KICK_SPACING - 1) * period)
    for kind in ("d", "c"):
        shares = np.sort(np.mod(times[[each == kind for _, each in plan]] / period, 1))
        assert np.allclose(np.diff(shares), 1 / (module.KICKS // 2), atol=1e-9)


def test_coil_inductance_and_numbers():
    from pathlib import Path
    module = bench()
    text = (Path(__file__).resolve().parent.parent / "circuits" / "loiva_coil.sp").read_text()
    assert sum(module.coil_inductances(text)) == pytest.approx(1e-9)
    assert module.spice_number("2meg") == pytest.approx(2e6)
    assert module.spice_number("0.5n") == pytest.approx(5e-10)
    with pytest.raises(ValueError):
        module.spice_number("n5")
    with pytest.raises(ValueError):
        module.coil_inductances("* no coil\n")


EXTRACTED_CORE = """* loiva_osc, extracted by the project
.subckt loiva_osc outp outn ct vbp osc_en vdd vss
X0 vss outn outp vss sg13_lv_nmos w=120u l=0.13u ng=24
X3 vdd tailgate ct vdd sg13_lv_pmos w=600u l=0.5u ng=100
X2 vdd ct vdd vdd sg13_lv_pmos w=80u l=2u ng=16
Cw9 outn outp 6.3e-15
.ends
"""


def test_noise_groups():
    module = bench()
    schematic = module.core_groups((Path(__file__).resolve().parent.parent / "circuits" / "loiva_osc.sp").read_text())
    assert module.group_of("xosc.xm1", schematic) == "tank"
    assert module.group_of("xosc.xm2", schematic) == "tank"
    assert module.group_of("xosc.xm3", schematic) == "tail"
    assert module.group_of("xosc.xm7", schematic) == "tail"
    assert module.group_of("xosc.xm1") is None
    extracted = module.core_groups(EXTRACTED_CORE)
    assert extracted == {"xosc.x0": "tank", "xosc.x3": "tail", "xosc.x2": "tail"}
    assert module.group_of("xosc.x0.nmos", extracted) == "tank"
    with pytest.raises(ValueError, match="no loiva_osc"):
        module.core_groups("* nothing\n")
    with pytest.raises(ValueError, match="no pair or no tail"):
        module.core_groups(EXTRACTED_CORE.replace("X3 vdd tailgate ct", "X3 outp tailgate ct").replace(
            "X2 vdd ct vdd", "X2 outn ct vdd"))
    assert module.group_of("xb_band2.xn0") == "tank"
    assert module.group_of("xbias.xdiop") == "tail"
    assert module.group_of("rtune") == "standin"
    assert module.group_of("xosc.xm10", schematic) is None
    assert module.group_of("xpulsegen.xedgep") is None
