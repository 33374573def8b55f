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
