"""Pulling tests"""

import numpy as np
import pytest

from loiva.pulling import (
    adler_phase,
    line_levels,
    measure_pulling,
    pulled_waveform,
    slip_times,
)

INJECTION_HZ = 1e6
RATE = 64e6


@pytest.fixture
def say(capsys):
    def report(text):
        with capsys.disabled():
            print(f"  pulling: {text}")

    return report


def adler_case(detuning_hz, lock_hz, duration=1e-3):
    t, theta = adler_phase(detuning_hz, lock_hz, duration, RATE)
    return t, pulled_waveform(t, theta, INJECTION_HZ)


def test_slip_times(say):
    times = np.linspace(0, 1e-3, 1001)
    slips = slip_times(times, 0.3 - 2 * np.pi * 12.5e3 * times)
    assert np.allclose(slips, np.arange(1, 13) / 12.5e3, rtol=0, atol=1e-12)
    say("slips of a falling phase ramp every 80 us")


def test_line_levels(say):
    t = np.arange(0, 1e-3, 1 / RATE)
    v = 0.5 * np.cos(2 * np.pi * 1.0123e6 * t) + 0.05 * np.cos(2 * np.pi * 1.3377e6 * t + 1.0)
    levels = line_levels(t, v, 0.0, 0.9e-3, [1.0123e6, 1.3377e6])
    assert levels[1] - levels[0] == pytest.approx(-20.0, abs=0.01)
    say(f"two tones off the bins 20 dB apart read {levels[0] - levels[1]:.3f} dB apart")


def test_adler_locked_phase(say):
    _, theta = adler_phase(50e3, 60e3, 0.2e-3, RATE)
    assert theta[-1] == pytest.approx(np.arcsin(50 / 60), abs=1e-6)
    say(f"Adler phase settles at {theta[-1]:.6f} rad, arcsin(5/6)")


@pytest.mark.parametrize(
    "detuning_hz, lock_hz, beat_hz, ratio",
    [
        (100e3, 60e3, 80e3, 1 / 3),
        (-100e3, 60e3, 80e3, 1 / 3),
        (100e3, 80e3, 60e3, 1 / 2),
    ],
)
def test_pulled(say, detuning_hz, lock_hz, beat_hz, ratio):
    result = measure_pulling(*adler_case(detuning_hz, lock_hz), INJECTION_HZ)
    step = -20 * np.log10(ratio)
    assert not result.locked
    assert result.beat_hz == pytest.approx(beat_hz, rel=1e-4)
    assert np.allclose(np.diff(result.comb_db), -step, atol=0.01)
    assert result.comb_step_db == pytest.approx(step, abs=0.01)
    # edge line at the injection stands ratio / (1 - ratio^2) from the main line
    assert result.injection_db == pytest.approx(20 * np.log10(ratio / (1 - ratio**2)), abs=0.01)
    say(
        f"detuning {detuning_hz / 1e3:g} kHz, lock {lock_hz / 1e3:g} kHz: beat "
        f"{result.beat_hz / 1e3:.4f} kHz, comb step {result.comb_step_db:.4f} dB"
    )


def test_closed_form_comb(say):
    t = np.arange(0, 0.6e-3, 1 / RATE)
    ratio, beat_hz = 0.2, 50e3
    turn = np.exp(2j * np.pi * beat_hz * t)
    theta = np.angle((turn - ratio) / (1 - ratio * turn))
    result = measure_pulling(t, pulled_waveform(t, theta, INJECTION_HZ), INJECTION_HZ, steps=2)
    assert result.beat_hz == pytest.approx(beat_hz, rel=1e-5)
    assert result.comb_step_db == pytest.approx(20 * np.log10(5), abs=0.01)
    assert result.injection_db == pytest.approx(20 * np.log10(0.2 / 0.96), abs=0.01)
    say(f"closed-form comb of ratio 0.2: step {result.comb_step_db:.4f} dB, 13.98 expected")


def test_locked(say):
    result = measure_pulling(*adler_case(50e3, 60e3), INJECTION_HZ)
    assert result.locked
    assert result.beat_hz is None and result.comb_step_db is None
    say("detuning 50 kHz inside a 60 kHz lock range reported as locked")


def test_refuse(say):
    with pytest.raises(ValueError, match="whole beats"):
        measure_pulling(*adler_case(100e3, 60e3, duration=0.1e-3), INJECTION_HZ)
    with pytest.raises(ValueError, match="not settled"):
        measure_pulling(*adler_case(60.1e3, 60e3, duration=0.2e-3), INJECTION_HZ)
    t = np.arange(0, 1e-4, 1 / RATE)
    with pytest.raises(ValueError, match="does not oscillate"):
        measure_pulling(t, np.full_like(t, 0.3), INJECTION_HZ)
    with pytest.raises(ValueError, match="non-finite"):
        measure_pulling(t, np.where(t > 5e-5, np.nan, np.sin(t)), INJECTION_HZ)
    say("pulling refuses a short record, an unsettled phase, a flat line and nan")
