"""Tests of the injection-lock measurements"""

import numpy as np
import pytest

from loiva import lock

F_TANK = 6.0e9
T_REF = 4.1e-9
STEP = 1 / (F_TANK * 200)


def synthetic(map_of_theta, pulses=14, first=1.0e-9, width=40e-12):
    """Two tanks at F_TANK; the first loses map_of_theta(theta) of phase at each pulse centre."""
    time = np.arange(0, first + (pulses + 0.5) * T_REF, STEP)
    centres = first + np.arange(pulses) * T_REF
    phase = 2 * np.pi * F_TANK * time
    lost = np.zeros_like(time)
    thetas, steps = [], []
    total = 0.0
    for centre in centres:
        theta = (2 * np.pi * F_TANK * centre - total) % (2 * np.pi)
        step = map_of_theta(theta)
        thetas.append(theta)
        steps.append(step)
        total += step
        lost[time >= centre] = total
    edges = np.column_stack([centres - width / 2, centres + width / 2])
    return time, np.sin(phase - lost), np.sin(phase), edges, np.array(thetas), np.array(steps)


def test_map_recovers_known_steps():
    time, injected, reference, edges, thetas, steps = synthetic(lambda t: 0.3 * np.sin(2 * t) + 0.05)
    theta, g, period = lock.per_pulse_map(time, injected, reference, edges)
    assert period == pytest.approx(1 / F_TANK, rel=1e-6)
    assert np.allclose(np.angle(np.exp(1j * (theta - thetas[:-1]))), 0, atol=2e-3)
    assert np.allclose(g, steps[:-1], atol=2e-3)


def test_map_sign_is_a_lag():
    time, injected, reference, edges, _, _ = synthetic(lambda t: 0.1)
    _, g, _ = lock.per_pulse_map(time, injected, reference, edges)
    assert np.all(g > 0.099) and np.all(g < 0.101)


def test_range_of_a_pure_map():
    coefficients = [0.0, 0.2, 0.0]
    up, down, theta_mid, push = lock.lock_range(coefficients)
    expected = 0.2 * 250e6 / (2 * np.pi)
    assert up == pytest.approx(expected, rel=1e-3)
    assert down == pytest.approx(expected, rel=1e-3)
    assert theta_mid == pytest.approx(0.0, abs=2e-3)
    assert push == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_range_with_a_push_in_both_orders(offset):
    up, down, theta_mid, push = lock.lock_range([offset, 0.2, 0.0])
    scale = 250e6 / (2 * np.pi)
    assert up == pytest.approx((0.2 + offset) * scale, rel=1e-3)
    assert down == pytest.approx((0.2 - offset) * scale, rel=1e-3)
    assert push == pytest.approx(offset, abs=1e-4)
    assert theta_mid == pytest.approx(0.0, abs=2e-3)


def test_middle_lock_point_follows_the_cosine_term():
    # g = 0.2 sin(2 theta + 0.4) is zero with a positive slope at theta = -0.2
    coefficients = [0.0, 0.2 * np.cos(0.4), 0.2 * np.sin(0.4)]
    _, _, theta_mid, _ = lock.lock_range(coefficients)
    assert theta_mid == pytest.approx(-0.2, abs=2e-3)


def test_fit_recovers_coefficients():
    theta = np.linspace(0, np.pi, 13, endpoint=False)
    g = 0.03 + 0.25 * np.sin(2 * theta) - 0.1 * np.cos(2 * theta) + 0.02 * np.sin(4 * theta)
    coefficients, residual = lock.fit_map(theta, g, harmonics=2)
    assert np.allclose(coefficients, [0.03, 0.25, -0.1, 0.02, 0.0], atol=1e-9)
    assert residual < 1e-9


def test_held_phase_and_skew():
    theta = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    held = 0.01 + 0.3 * np.sin(theta + 0.2)
    fit = lock.held_phase(theta, held)
    assert fit == pytest.approx((0.3, 0.2, 0.01), abs=1e-9)
    skew, volts = lock.hold_skew(-0.15, fit, 0.5)
    assert skew == pytest.approx(0.05, abs=1e-9)
    assert volts == pytest.approx((0.01 + 0.3 * np.sin(0.05)) * 0.5 / 0.3, abs=1e-9)


def test_reference_period_walks_five_twelfths():
    tref = lock.reference_period(F_TANK)
    walk = (2 * np.pi * F_TANK * tref) % np.pi
    assert walk == pytest.approx(5 * np.pi / 12, abs=1e-9)


def test_map_without_lock_fails():
    with pytest.raises(ValueError):
        lock.lock_range([0.3, 0.1, 0.0])


def test_garbled_traces_fail():
    time, injected, reference, edges, _, _ = synthetic(lambda t: 0.1, pulses=4)
    with pytest.raises(ValueError):
        lock.per_pulse_map(time[::-1], injected, reference, edges)
    bad = injected.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        lock.per_pulse_map(time, bad, reference, edges)
    with pytest.raises(ValueError):
        lock.per_pulse_map(time, injected, reference, edges[:2])
    with pytest.raises(ValueError):
        lock.pulse_edges(time, np.zeros_like(time), 0.6)
    with pytest.raises(ValueError):
        lock.fit_map(np.zeros(9), np.zeros(9), harmonics=2)


def test_failed_run_raises(tmp_path):
    with pytest.raises(lock.SimulationError):
        lock.run(tmp_path, "broken", "* broken deck\nq1 a b c nomodel\n.end\n")


def test_tank_amplitude_reads_to_a_short_last_point():
    # the run ends 4e-15 s before the stop asked for, as a stop written with seven digits does
    stop = 5.722670405304578e-08
    time = np.append(np.arange(0, 5.7226e-08, STEP), 5.72267e-08)
    vd = 0.41 * np.sin(2 * np.pi * F_TANK * time)
    assert lock.tank_amplitude(time, vd, 3e-9, stop) == pytest.approx(0.41, rel=2e-3)


def test_tank_amplitude_takes_the_smaller_half():
    time = np.arange(0, 20e-9, STEP)
    wave = np.sin(2 * np.pi * F_TANK * time)
    for early, late in ((0.4, 0.2), (0.2, 0.4)):
        vd = np.where(time < 11.5e-9, early, late) * wave
        assert lock.tank_amplitude(time, vd, 3e-9, 20e-9) == pytest.approx(0.2, rel=2e-3)


def test_tank_amplitude_of_a_short_trace_fails():
    time = np.arange(0, 20e-9, STEP)
    vd = 0.4 * np.sin(2 * np.pi * F_TANK * time)
    with pytest.raises(ValueError):
        lock.tank_amplitude(time, vd, 3e-9, 21e-9)
    with pytest.raises(ValueError):
        lock.tank_amplitude(time[:2], vd[:2], 0, 1e-12)


SAMPLER_NETLIST = """* small sampler and injector
.subckt loiva_sampler inp inn trk clk t0 t1 t2 t3 t4 t5 t6 q vdd vss
xcouplep couple_p inp cap_cmim w=6u l=6u
xcouplen couple_n inn cap_cmim w=6u l=6u
xtrackp hold_p trk couple_p vss sg13_lv_nmos w=3u l=0.13u
xtrackn hold_n trk couple_n vss sg13_lv_nmos w=3u l=0.13u
xinputp drain_p hold_p tail vdd sg13_lv_pmos w=2u l=0.25u
xinputn drain_n hold_n tail vdd sg13_lv_pmos w=2u l=0.25u
xlatch q drain_p drain_n vdd vss sg13g2_nand2_1
.ends loiva_sampler
.subckt loiva_inj outp outn pulse pulse_b vss
xswitch outp pulse outn vss sg13_lv_nmos w=130u l=0.13u
.ends loiva_inj
.subckt loiva_pulsegen ref rstn inj_en gate samp_en pulse pulse_b trkc trkq dclk clk62 vdd vss
xstart pulse ref vdd vss sg13g2_inv_1
.ends loiva_pulsegen
"""


def small_deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SAMPLER_NETLIST)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return lock.MapDeck(header, netlist, 1.2)


def test_quiet_deck_holds_the_cut_nets(tmp_path):
    deck = small_deck(tmp_path)
    assert deck.cut == ["drain_n", "drain_p"]
    held = {"xsamp.drain_n": 0.11, "xsamp.drain_p": 0.12, "xquad.drain_n": 0.21, "xquad.drain_p": 0.22}
    text = deck.lines("quiet", 27, 4, 0.25, 4.1e-9, 10e-9, pulsed=False, held=held)
    assert "xsamp outn outp 0 vdd 0 loiva_sampler_input tie_drain_n=0.11 tie_drain_p=0.12" in text
    assert "xquad outp outn 0 vdd 0 loiva_sampler_input tie_drain_n=0.21 tie_drain_p=0.22" in text
    assert ".subckt loiva_sampler_input" in text and "xlatch" not in text
    whole = deck.lines("quiet", 27, 4, 0.25, 4.1e-9, 10e-9, pulsed=False)
    assert "loiva_sampler_input" not in whole and "loiva_sampler\n" in whole


def test_quiet_deck_without_a_held_voltage_fails(tmp_path):
    deck = small_deck(tmp_path)
    with pytest.raises(ValueError):
        deck.lines("quiet", 27, 4, 0.25, 4.1e-9, 10e-9, pulsed=False, held={"xsamp.drain_n": 0.1})
    with pytest.raises(ValueError):
        deck.lines("pulsed", 27, 4, 0.25, 4.1e-9, 10e-9, pulsed=True, held={})


def test_operating_point_parse():
    log = "Doing analysis at TEMP = 27\nxsamp.tail = 3.676071e-01\nxquad.tail = 3.5e-01 \noutp = 0.5\n"
    volts = lock.parse_operating_point(log)
    assert volts["xsamp.tail"] == pytest.approx(0.3676071)
    assert volts["xquad.tail"] == pytest.approx(0.35)
    with pytest.raises(lock.SimulationError):
        lock.parse_operating_point("xsamp.tail = 0.36\n")
    with pytest.raises(lock.SimulationError):
        lock.parse_operating_point("xsamp.tail = 0.36\nxquad.tail = high\n")


# detector sign either side of the lock centre

SCALE = 250e6 / (2 * np.pi)
# g = 0.05 + 0.25 sin 2 theta: lock centre 0.05 SCALE above 24 x fref, half range 0.25 SCALE
MAP = [0.05, 0.25, 0.0]
# 2 codes of 0.75 MHz take 2 pi 1.5 MHz / 250 MHz a period, so sin 2 theta = +-0.0377 / 0.25
THETA_TWO_CODES = 0.5 * np.arcsin(2 * np.pi * 1.5e6 / 250e6 / 0.25)
CENTRE = (0.3, -0.05, 0.01)
QUAD = (0.4, 1.6, 0.0)


def test_lock_point_of_a_known_map_in_both_directions():
    centre, half = lock.lock_centre(MAP)
    assert centre == pytest.approx(0.05 * SCALE, rel=1e-3)
    assert half == pytest.approx(0.25 * SCALE, rel=1e-3)
    assert lock.lock_point(MAP, centre + 1.5e6) == pytest.approx(THETA_TWO_CODES, abs=1e-4)
    assert lock.lock_point(MAP, centre - 1.5e6) == pytest.approx(-THETA_TWO_CODES, abs=1e-4)


def test_lock_point_outside_the_range_fails():
    with pytest.raises(ValueError):
        lock.lock_point(MAP, 0.31 * SCALE)
    with pytest.raises(ValueError):
        lock.lock_point(MAP, -0.21 * SCALE)
    with pytest.raises(ValueError):
        lock.lock_point(MAP, np.nan)


def test_decisions_follow_the_wiring():
    # fast tank: outp - outn positive at both holds, so the centre sampler (outn - outp) gives 0
    assert lock.decisions(0.01, 0.3) == (0, 1, 1)
    assert lock.decisions(-0.01, 0.3) == (1, 1, 0)
    assert lock.decisions(0.01, -0.3) == (0, 0, 0)
    assert lock.right_decisions(1) == (0, 1, 1)
    assert lock.right_decisions(-1) == (1, 1, 0)
    with pytest.raises(ValueError):
        lock.right_decisions(0)
    with pytest.raises(ValueError):
        lock.decisions(np.nan, 0.3)


def test_trimmed_detector_at_the_corner_is_right_both_ways():
    null = lock.centre_null(MAP, CENTRE)
    assert null == pytest.approx(0.01 + 0.3 * np.sin(-0.05), abs=1e-6)
    slow, fast = lock.detector_sides(MAP, CENTRE, QUAD, null)
    assert (slow["side"], fast["side"]) == (-1, 1)
    assert fast["detuning"] - slow["detuning"] == pytest.approx(3.0e6)
    assert fast["theta"] == pytest.approx(THETA_TWO_CODES, abs=1e-4)
    expected = 0.3 * (np.sin(THETA_TWO_CODES - 0.05) - np.sin(-0.05))
    assert fast["centre"] == pytest.approx(expected, abs=1e-6)
    assert (fast["samp"], fast["quad_bit"], fast["e"], fast["wrong"]) == (0, 1, 1, 0)
    assert (slow["samp"], slow["quad_bit"], slow["e"], slow["wrong"]) == (1, 1, 0, 0)


def test_drifted_hold_is_wrong_on_the_fast_side_only():
    # the end holds 0.1 rad earlier than the corner, whose null it keeps
    null = lock.centre_null(MAP, CENTRE)
    slow, fast = lock.detector_sides(MAP, (0.3, -0.15, 0.01), QUAD, null)
    assert (fast["samp"], fast["e"], fast["wrong"]) == (1, 0, 1)
    assert (slow["samp"], slow["e"], slow["wrong"]) == (1, 0, 0)


def test_swapped_polarity_is_caught():
    # the centre held voltage read without the sampler's inversion
    inverted = (0.3, -0.05 + np.pi, -0.01)
    null = lock.centre_null(MAP, inverted)
    assert sum(side["wrong"] for side in lock.detector_sides(MAP, inverted, QUAD, null)) == 2
    # the quad read the other way round
    null = lock.centre_null(MAP, CENTRE)
    flipped = (0.4, 1.6 + np.pi, 0.0)
    sides = lock.detector_sides(MAP, CENTRE, flipped, null)
    assert [side["wrong"] for side in sides] == [1, 1]
    assert [side["e"] for side in sides] == [1, 0]


def test_swapped_detuning_sign_is_caught():
    null = lock.centre_null(MAP, CENTRE)
    slow, fast = lock.detector_sides(MAP, CENTRE, QUAD, null)
    assert slow["theta"] < fast["theta"]
    assert slow["detuning"] < lock.lock_centre(MAP)[0] < fast["detuning"]
    # held curves taken against -theta, as a fast tank put before the zero would give: the quad near
    # its peak keeps its sign, the centre decision turns on both sides
    mirrored_centre = (0.3, np.pi + 0.05, 0.01)
    mirrored_quad = (0.4, np.pi - 1.6, 0.0)
    sides = lock.detector_sides(MAP, mirrored_centre, mirrored_quad, lock.centre_null(MAP, mirrored_centre))
    assert [side["wrong"] for side in sides] == [1, 1]
    assert [side["samp"] for side in sides] == [0, 1]


def test_detector_zero_of_a_known_skew():
    # the end's hold is 0.1 rad earlier: held(theta) = null at theta = 0.1, g(0.1) = 0.05 + 0.25 sin 0.2
    null = lock.centre_null(MAP, CENTRE)
    zero = lock.detector_zero(MAP, (0.3, -0.15, 0.01), null)
    assert zero == pytest.approx(np.sin(0.2), abs=1e-4)
    assert lock.detector_zero(MAP, (0.3, 0.05, 0.01), null) == pytest.approx(-np.sin(0.2), abs=1e-4)
    assert lock.detector_zero(MAP, CENTRE, null) == pytest.approx(0.0, abs=1e-4)


def test_detector_without_a_zero_fails():
    null = lock.centre_null(MAP, CENTRE)
    with pytest.raises(ValueError):
        lock.detector_zero(MAP, (0.3, -0.05, 0.5), null)
    # a zero that lies beyond the lock range
    with pytest.raises(ValueError):
        lock.detector_zero(MAP, (0.3, -0.05 - 1.2, 0.01), null)


def test_detector_with_garbled_inputs_fails():
    null = lock.centre_null(MAP, CENTRE)
    with pytest.raises(ValueError):
        lock.detector_sides([], CENTRE, QUAD, null)
    with pytest.raises(ValueError):
        lock.detector_sides([0.05, np.nan, 0.0], CENTRE, QUAD, null)
    with pytest.raises(ValueError):
        lock.detector_sides(MAP, (0.3, np.nan, 0.01), QUAD, null)
    with pytest.raises(ValueError):
        lock.detector_sides(MAP, CENTRE, (0.4, 1.6), null)
    with pytest.raises(ValueError):
        lock.detector_sides(MAP, CENTRE, QUAD, np.nan)
    with pytest.raises(ValueError):
        lock.detector_zero(MAP, (-0.3, -0.05, 0.01), null)
    with pytest.raises(ValueError):
        lock.centre_null([0.05, 0.25], CENTRE)


@pytest.mark.parametrize("values", [(0.12, -0.3), (-0.3, 0.12)])
def test_largest_picks_the_larger_magnitude_in_both_orders(values):
    assert lock.largest(values) == pytest.approx(-0.3)


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        lock.largest([])
    with pytest.raises(ValueError):
        lock.largest([0.1, np.nan])


# pulse gating

def test_gated_range_of_a_pure_map():
    ungated = lock.lock_range([0.0, 0.2, 0.0])[0]
    up, down = lock.gated_lock_range([0.0, 0.2, 0.0])
    print(f"gated range {up / 1e6:.3f} / {down / 1e6:.3f} MHz against {ungated / 1e6:.3f} ungated")
    assert up == pytest.approx(down, rel=1e-3)
    assert 0.92 * ungated < up < 15 / 16 * ungated


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_gated_range_with_a_push_in_both_orders(offset):
    ungated_up, ungated_down, _, _ = lock.lock_range([offset, 0.2, 0.0])
    up, down = lock.gated_lock_range([offset, 0.2, 0.0])
    assert (up > down) == (offset > 0)
    assert 0.9 * ungated_up < up < 15 / 16 * ungated_up
    assert 0.9 * ungated_down < down < 15 / 16 * ungated_down


def test_gated_range_shrinks_with_a_shorter_gate_period():
    sixteen = lock.gated_lock_range([0.0, 0.2, 0.0], period=16)[0]
    eight = lock.gated_lock_range([0.0, 0.2, 0.0], period=8)[0]
    ungated = lock.lock_range([0.0, 0.2, 0.0])[0]
    assert eight < 7 / 8 * ungated < sixteen


def test_gated_range_of_a_garbled_map_fails():
    with pytest.raises(ValueError):
        lock.gated_lock_range([0.0, 0.2])
    with pytest.raises(ValueError):
        lock.gated_lock_range([0.0, np.nan, 0.0])
    with pytest.raises(ValueError):
        lock.gated_lock_range([0.0, 0.2, 0.0], period=1)


@pytest.mark.parametrize("slope, zero", [(12e-9, 0.2e6), (-12e-9, -0.4e6), (6e-9, 0.2e6)])
def test_gate_step_known_line(slope, zero):
    detunings = np.array([-1.5e6, 1.5e6])
    normal = np.array([0.031, -0.027])
    gated = normal + slope * (detunings - zero)
    found_slope, found_zero = lock.gate_step(detunings, normal, gated)
    assert found_slope == pytest.approx(slope, rel=1e-9)
    assert found_zero == pytest.approx(zero, abs=1.0)


def test_gate_step_least_squares_over_three_detunings():
    detunings = np.array([-1.5e6, 0.0, 1.5e6])
    gated = 10e-9 * (detunings - 0.1e6) + np.array([0.0, 1e-4, 0.0])
    slope, zero = lock.gate_step(detunings, np.zeros(3), gated)
    assert slope == pytest.approx(10e-9, rel=1e-6)
    assert zero == pytest.approx(0.1e6 - (1e-4 / 3) / 10e-9, rel=1e-6)


def test_gate_step_of_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        lock.gate_step([1.5e6], [0.0], [0.01])
    with pytest.raises(ValueError):
        lock.gate_step([1.5e6, 1.5e6], [0.0, 0.0], [0.01, 0.02])
    with pytest.raises(ValueError):
        lock.gate_step([-1.5e6, 1.5e6], [0.0, np.nan], [0.01, 0.02])
    with pytest.raises(ValueError):
        lock.gate_step([-1.5e6, 1.5e6], [0.0], [0.01, 0.02])
    with pytest.raises(ValueError):
        lock.gate_step([-1.5e6, 1.5e6], [0.0, 0.0], [0.01, 0.01])


def enveloped(steps, first=1.0e-9, before=0.43):
    """A tank at F_TANK whose envelope changes by each of steps (V) at a pulse every T_REF and holds between."""
    time = np.arange(0, first + (len(steps) + 0.5) * T_REF, STEP)
    centres = first + np.arange(len(steps)) * T_REF
    envelope = np.full_like(time, before)
    for centre, step in zip(centres, steps):
        envelope[time >= centre] += step
    edges = np.column_stack([centres - 20e-12, centres + 20e-12])
    return time, envelope * np.sin(2 * np.pi * F_TANK * time), edges


@pytest.mark.parametrize("step", [0.033, -0.021])
def test_envelope_step_rise_and_fall(step):
    time, vd, edges = enveloped([step, 0.0, -step])
    before, after = lock.envelope_step(time, vd, edges)
    assert before == pytest.approx([0.43, 0.43 + step, 0.43 + step], abs=1e-4)
    assert after == pytest.approx([0.43 + step, 0.43 + step, 0.43], abs=1e-4)
    change = lock.envelope_change_pct(before, after)
    assert change[0] == pytest.approx(100 * step / 0.43, abs=0.05)
    assert change[1] == pytest.approx(0.0, abs=0.05)
    assert change[2] == pytest.approx(-100 * step / (0.43 + step), abs=0.05)


def test_envelope_step_of_missing_or_garbled_input_fails():
    time, vd, edges = enveloped([0.03])
    with pytest.raises(ValueError):
        lock.envelope_step(time, vd, np.zeros((0, 2)))
    with pytest.raises(ValueError):
        lock.envelope_step(time, vd, edges[:, ::-1])
    with pytest.raises(ValueError):
        lock.envelope_step(time, vd, edges + 10 * T_REF)
    with pytest.raises(ValueError):
        lock.envelope_step(time, np.where(time > 2e-9, np.nan, vd), edges)
    with pytest.raises(ValueError):
        lock.envelope_change_pct([0.43, 0.0], [0.45, 0.01])
    with pytest.raises(ValueError):
        lock.envelope_change_pct([0.43], [0.45, 0.46])


@pytest.mark.parametrize("values, expected", [([0.2, -0.25], -0.25), ([-0.25, 0.2], -0.25),
                                              ([7.7, -2.0, 3.1], 7.7), ([-2.0, 3.1, 7.7], 7.7)])
def test_largest_gate_figure_in_both_orders(values, expected):
    assert lock.largest(values) == pytest.approx(expected)


def test_gated_deck_drives_gate_through_the_logic_buffer(tmp_path):
    deck = small_deck(tmp_path)
    text = deck.lines("gated", 27, 4, 0.25, 4.1e-9, 40e-9, pulsed=True, start=2.9e-9, gate=(30e-9, 46.4e-9))
    assert "xb_gate gate_b gate vdd 0 sg13g2_buf_1" in text
    assert "vgate gate 0 pwl(0 0 3.000000e-08 0 3.003000e-08 {vdd} 4.640000e-08 {vdd} 4.643000e-08 0)" in text
    assert "pulse(0 {vdd} 2.900000e-09 30p" in text
    plain = deck.lines("pulsed", 27, 4, 0.25, 4.1e-9, 40e-9, pulsed=True)
    assert "vgate" not in plain and "xb_gate" not in plain
    with pytest.raises(ValueError):
        deck.lines("quiet", 27, 4, 0.25, 4.1e-9, 40e-9, pulsed=False, gate=(30e-9, 46.4e-9))
    with pytest.raises(ValueError):
        deck.lines("gated", 27, 4, 0.25, 4.1e-9, 40e-9, pulsed=True, gate=(46.4e-9, 30e-9))
    with pytest.raises(ValueError):
        deck.lines("gated", 27, 4, 0.25, 4.1e-9, 40e-9, pulsed=True, start=0.2e-9)


@pytest.mark.parametrize("taken", [0.04, -0.016])
def test_skipped_phase_known_lead(taken):
    time = np.arange(0, 10e-9, STEP)
    normal = 0.43 * np.sin(2 * np.pi * F_TANK * time)
    gated = 0.41 * np.sin(2 * np.pi * F_TANK * time + np.where(time > 5e-9, taken, 0.0))
    found = lock.skipped_phase(time, normal, time, gated, 8.05e-9)
    assert found == pytest.approx(taken, abs=2e-4)
    assert lock.skipped_phase(time, normal, time, gated, 4.05e-9) == pytest.approx(0.0, abs=2e-4)


def test_skipped_phase_of_missing_or_garbled_input_fails():
    time = np.arange(0, 10e-9, STEP)
    normal = np.sin(2 * np.pi * F_TANK * time)
    with pytest.raises(ValueError):
        lock.skipped_phase(time, normal, time, normal, 0.05e-9)
    with pytest.raises(ValueError):
        lock.skipped_phase(time, normal, time, np.zeros_like(time), 8e-9)
    with pytest.raises(ValueError):
        lock.skipped_phase(time, normal, time[:-1], normal, 8e-9)
    with pytest.raises(ValueError):
        lock.skipped_phase(time, np.where(time > 3e-9, np.nan, normal), time, normal, 8e-9)
    with pytest.raises(ValueError):
        lock.skipped_phase(time, normal, time, normal, np.nan)
