"""Tests of the per-pulse map fit"""

import numpy as np
import pytest

from loiva import fit

PERIOD = 4e-9
PHASES = np.linspace(0.0, np.pi, 24, endpoint=False)


def fitted(strength, offset=0.0, sign=1.0):
    pulse_map = fit.fit_map(PHASES, sign * strength * np.sin(2 * PHASES) + offset, PERIOD)
    return pulse_map, fit.fit_model(pulse_map)


def mhz(omega):
    return omega / (2e6 * np.pi)


# settling a period
def test_decays_as_the_pulses_not_as_a_plain_pull():
    print("fitting K = 0.2")
    pulse_map, model = fitted(0.2)
    lock = pulse_map.lock_point(0.0)
    decay = fit.decay_per_period(lambda theta: model.flow(theta, 0.0), lock)
    assert decay == pytest.approx(0.6, abs=0.005)
    plain = fit.Model(pulse_map, np.array([1.0]), 0.0)
    assert fit.decay_per_period(lambda theta: plain.flow(theta, 0.0), lock) == pytest.approx(np.exp(-0.4), abs=0.005)


def test_decay_follows_twice_the_strength():
    print("fitting K = 0.4")
    pulse_map, model = fitted(0.4)
    decay = fit.decay_per_period(lambda theta: model.flow(theta, 0.0), pulse_map.lock_point(0.0))
    assert decay == pytest.approx(0.2, abs=0.01)


# lock range and lock point
def test_lock_range_is_the_strength_over_the_period():
    pulse_map, model = fitted(0.2)
    assert mhz(pulse_map.range_up()) == pytest.approx(0.2 / (2 * np.pi * PERIOD) / 1e6, rel=1e-3)
    assert mhz(pulse_map.range_down()) == pytest.approx(7.958, abs=0.01)
    assert model.parameters()["pull_s2"] == pytest.approx(0.05, rel=1e-6)


def test_fast_oscillator_locks_ahead_of_the_pulse():
    pulse_map, model = fitted(0.2)
    detune = 0.5 * pulse_map.range_up()
    expected = 0.5 * np.arcsin(0.5)
    assert pulse_map.lock_point(detune) == pytest.approx(expected, abs=1e-3)
    theta = np.array(0.0)
    for _ in range(40):
        theta = model.flow(theta, detune)
    assert float(theta) == pytest.approx(expected, abs=1e-3)
    assert pulse_map.lock_point(-detune) == pytest.approx(-expected, abs=1e-3)


def test_inverted_correction_moves_the_lock_point_a_quarter_cycle():
    pulse_map, model = fitted(0.2, sign=-1.0)
    theta = np.array(0.3)
    for _ in range(60):
        theta = model.flow(theta, 0.0)
    assert float(theta) == pytest.approx(np.pi / 2, abs=1e-3)


def test_uneven_range_in_both_orders():
    up, _ = fitted(0.2, offset=0.05)
    down, _ = fitted(0.2, offset=-0.05)
    assert mhz(up.range_up()) == pytest.approx(0.25 / (2 * np.pi * PERIOD) / 1e6, rel=1e-3)
    assert mhz(up.range_down()) == pytest.approx(0.15 / (2 * np.pi * PERIOD) / 1e6, rel=1e-3)
    assert mhz(down.range_up()) == pytest.approx(mhz(up.range_down()), rel=1e-6)
    assert mhz(down.range_down()) == pytest.approx(mhz(up.range_up()), rel=1e-6)


def test_outside_the_range_there_is_no_lock_point():
    pulse_map, _ = fitted(0.2)
    assert pulse_map.lock_point(1.01 * pulse_map.range_up()) is None


# bad input
@pytest.mark.parametrize("theta, correction, period", [
    (PHASES[:5], 0.2 * np.sin(2 * PHASES[:5]), PERIOD),
    (PHASES[:12], 0.2 * np.sin(2 * PHASES[:12]), PERIOD),
    (PHASES, np.where(PHASES > 1, np.nan, 0.2 * np.sin(2 * PHASES)), PERIOD),
    (PHASES, 0.2 * np.sin(2 * PHASES[:-1]), PERIOD),
    (PHASES, 0.2 * np.sin(2 * PHASES), 0.0),
])
def test_bad_maps_fail(theta, correction, period):
    with pytest.raises(ValueError):
        fit.fit_map(theta, correction, period)


# walk of the per-pulse runs
TANK_ERROR = 2 * np.pi * 3e6 * PERIOD
TT_LIKE = (0.015, 0.26, 0.0, 0.03, 0.5)
FF_LIKE = (0.12, 0.45, -0.2, 0.10, 0.3)
STRONG = (0.12, 0.55, 0.0, 0.15, 1.0)


def synthetic(shape, scale):
    mean, first, first_phase, second, second_phase = shape
    return lambda theta: scale * (mean + first * np.sin(2 * theta + first_phase) + second * np.sin(4 * theta + second_phase))


def pulsed_runs(correction, start, offset, pulses=14):
    """Stand-in for the bench's pulsed runs: the first pulse at start unless a run asks for another phase."""
    calls = []

    def run(first, rotation):
        calls.append(rotation)
        theta = fit.walk(correction, start if first is None else first, rotation, pulses, offset)
        return theta, correction(theta)
    return run, calls


def test_walk_steps_back_by_the_rotation_less_the_correction():
    theta = fit.walk(lambda phase: 0.1 + 0 * phase, 1.0, 0.25, 4, 0.02)
    assert np.allclose(np.diff(theta), -np.pi * 0.25 + 0.02 - 0.1)
    assert theta[0] == 1.0 and len(theta) == 3


def test_walk_offset_is_read_back_with_its_sign():
    correction = synthetic(TT_LIKE, 1.0)
    theta = fit.walk(correction, 0.4, 0.3, 10, -0.05)
    assert fit.walk_offset(theta, correction(theta), 0.3) == pytest.approx(-0.05, abs=1e-9)


def test_largest_gap_of_known_phases():
    assert np.degrees(fit.largest_gap(np.radians([0.0, 30.0, 100.0]))) == pytest.approx(80.0)
    assert np.degrees(fit.largest_gap(np.radians([170.0, 190.0, 260.0]))) == pytest.approx(90.0)


def test_first_walk_clears_the_lock_range_that_stalled_the_old_walk():
    # the committed circuits' map at tt holds the old 0.2 rad walk at a fixed point
    correction = synthetic(TT_LIKE, 1.0)
    stalled = fit.walk(correction, 1.0, 0.2 / np.pi, 14)
    assert fit.largest_gap(stalled) > np.pi / 2
    run, calls = pulsed_runs(correction, 1.0, 0.0)
    theta, _, walks = fit.cover(run, report=lambda line: None)
    assert walks == 1 and calls == [fit.GOLDEN_SHARE]
    assert fit.largest_gap(theta) <= fit.GAP_LIMIT


@pytest.mark.parametrize("shape", [TT_LIKE, FF_LIKE, STRONG], ids=["tt", "ff", "strong"])
def test_every_gap_under_the_limit_over_map_and_tank_spread(shape):
    print(f"covering {shape} scaled 0.8 to 1.2, tank 3 MHz either way")
    for scale in (0.8, 1.0, 1.2):
        correction = synthetic(shape, scale)
        for offset in (-TANK_ERROR, 0.0, TANK_ERROR):
            for start in np.linspace(0.0, np.pi, 4, endpoint=False):
                run, calls = pulsed_runs(correction, start, offset)
                theta, corrections, walks = fit.cover(run, report=lambda line: None)
                assert len(calls) == walks <= fit.WALKS
                assert fit.largest_gap(theta) <= fit.GAP_LIMIT
                assert np.allclose(corrections, correction(theta))


def test_a_tank_held_at_one_phase_fails_loudly():
    # pulses that pin the phase near 0.3 rad whatever the reference does
    calls = []

    def run(first, rotation):
        calls.append(rotation)
        theta = 0.3 + 0.05 * np.sin(np.arange(13.0))
        return theta, np.full(13, 0.1)
    with pytest.raises(ValueError, match="gap"):
        fit.cover(run, report=lambda line: None)
    assert len(calls) == fit.WALKS


def test_a_run_without_points_fails():
    with pytest.raises(ValueError):
        fit.cover(lambda start, rotation: (np.zeros(1), np.zeros(1)), report=lambda line: None)


# held voltage
HELD_PHASES = np.linspace(0.0, 2 * np.pi, 14, endpoint=False) + 0.1


def test_held_fit_recovers_a_flattened_sine():
    held = 4e-3 + 0.28 * np.sin(HELD_PHASES - 0.01) + 0.012 * np.sin(3 * HELD_PHASES + 0.5)
    found = fit.fit_held(HELD_PHASES, held)
    assert found.offset == pytest.approx(4e-3)
    assert found.residual == pytest.approx(0.0, abs=1e-12)
    middle = np.radians(-10.5)
    expected = 0.28 * np.sin(middle - 0.01) + 0.012 * np.sin(3 * middle + 0.5)
    assert found.odd(middle) == pytest.approx(expected)
    assert found.slope(middle) == pytest.approx(0.28 * np.cos(middle - 0.01) + 0.036 * np.cos(3 * middle + 0.5))
    amplitude, phase = found.sine_at(middle)
    assert amplitude * np.sin(middle + phase) == pytest.approx(expected)
    assert amplitude * np.cos(middle + phase) == pytest.approx(found.slope(middle))


def test_held_fit_of_a_plain_sine_gives_its_phase_at_any_point():
    found = fit.fit_held(HELD_PHASES, 0.25 * np.sin(HELD_PHASES + 0.3))
    for theta in (-1.0, 0.2, 2.5):
        amplitude, phase = found.sine_at(theta)
        assert amplitude == pytest.approx(0.25)
        assert np.angle(np.exp(1j * (phase - 0.3))) == pytest.approx(0.0, abs=1e-9)
    # the other sign holds half a cycle away
    amplitude, phase = fit.fit_held(HELD_PHASES, -0.25 * np.sin(HELD_PHASES + 0.3)).sine_at(0.2)
    assert np.angle(np.exp(1j * (phase - 0.3 - np.pi))) == pytest.approx(0.0, abs=1e-9)


def test_held_fit_refuses_bad_input():
    held = np.sin(HELD_PHASES)
    with pytest.raises(ValueError):
        fit.fit_held(HELD_PHASES[:-1], held)
    with pytest.raises(ValueError):
        fit.fit_held(HELD_PHASES, np.where(HELD_PHASES > 3, np.nan, held))
    with pytest.raises(ValueError):
        fit.fit_held(HELD_PHASES[:6], held[:6])
    with pytest.raises(ValueError):
        fit.fit_held(np.full(14, 0.3), held)
    with pytest.raises(ValueError):
        fit.fit_held(HELD_PHASES, held, harmonics=(1, 2))
