"""Settled start and placement tests"""

from types import SimpleNamespace

import numpy as np
import pytest

from loiva import model, start

F_CARRIER = 6e9


@pytest.fixture
def say(capsys):
    def report(text):
        with capsys.disabled():
            print(f"  start: {text}")

    return report


def linear(mhz_per_code=0.2, band_step_mhz=40.0):
    """A tank 0.2 MHz a code from 24 x fref at code 128 of band 8, 40 MHz a band, through a 2 mV a code DAC."""
    vtune = np.array([0.0, 0.6])
    slope = mhz_per_code * 1e6 / 2e-3
    rows = np.array([[model.HARMONIC * model.F_REF + (band - 8) * band_step_mhz * 1e6 - slope * 0.256,
                      model.HARMONIC * model.F_REF + (band - 8) * band_step_mhz * 1e6 + slope * (0.6 - 0.256)]
                     for band in range(16)])
    parameters = SimpleNamespace(tank=model.Tank(vtune, rows, rows), vdac=model.Vdac(np.arange(256) * 2e-3),
                                 reference=model.F_REF)
    parameters.detune = lambda band, code, temperature: start.detune(parameters, band, code, temperature)
    return parameters


# tank table
def test_detune_at_half_a_code(say):
    parameters = linear()
    assert start.detune(parameters, 8, 128, 27.0) == pytest.approx(0.0, abs=1.0)
    assert start.detune(parameters, 8, 138, 27.0) == pytest.approx(2.0e6, rel=1e-9)
    assert start.detune(parameters, 8, 138, 27.0, half=True) == pytest.approx(2.1e6, rel=1e-9)
    assert start.detune(parameters, 9, 118, 27.0) == pytest.approx(38.0e6, rel=1e-9)
    with pytest.raises(ValueError, match="outside"):
        start.detune(parameters, 8, 255, 27.0, half=True)
    with pytest.raises(ValueError, match="outside"):
        start.detune(parameters, 8, 256, 27.0)
    say("detuning at a code and half a code above it, a code beyond the DAC refused")


def test_centre_code(say):
    parameters = linear()
    parameters.lock_range = lambda: (10e6, 6e6)
    # the middle of +10 / -6 MHz is +2 MHz, ten codes above band 8's zero
    assert start.centre_code(parameters, 27.0) == (8, 138)
    parameters.lock_range = lambda: (6e6, 10e6)
    assert start.centre_code(parameters, 27.0) == (8, 118)
    say("the code at the middle of a lopsided range, either way round")


def test_recentred_code(say):
    parameters = linear()
    # the whole deck runs 1 MHz fast, so the code moves 5 down to keep the model's detuning
    assert start.recentred_code(parameters, 8, 100, 1e6, 27.0, True) == 95
    assert start.recentred_code(parameters, 8, 100, -1e6, 27.0, True) == 105
    assert start.recentred_code(parameters, 8, 100, 0.0, 27.0, False) == 100
    say("a fast whole deck moves the code down, a slow one up")


# quiet instant
def test_quiet_state(say):
    time = np.arange(0.0, 0.5e-9, 0.05e-12)
    phase = 2 * np.pi * F_CARRIER * time
    data = {"time": time, "v(p)": 0.3 * np.sin(phase), "v(n)": -0.3 * np.sin(phase),
            "v(a)": 0.2 * np.cos(phase), "v(b)": np.zeros_like(time), "v(c)": 0.1 * np.cos(phase + 0.3)}
    vdiff = data["v(p)"] - data["v(n)"]
    state, moment, residual, crossing = start.quiet_state(data, [("v(a)", "v(b)"), ("v(c)", "v(b)")], vdiff)
    # the windings' larger voltage is smallest between the two cosines' zeros
    assert residual < 0.2 * 0.16
    assert abs(np.cos(2 * np.pi * F_CARRIER * moment)) < 0.16
    assert state["v(p)"] == pytest.approx(0.3 * np.sin(2 * np.pi * F_CARRIER * moment), abs=1e-6)
    assert moment < crossing <= moment + 1 / F_CARRIER
    # a rising crossing of vdiff, the one the model counts its phase from
    assert np.cos(2 * np.pi * F_CARRIER * crossing) > 0.99
    assert moment >= time[-1] - 1 / F_CARRIER - 1 / (2 * F_CARRIER)
    with pytest.raises(ValueError, match="too few"):
        start.quiet_state({"time": time[:200], "v(a)": data["v(a)"][:200], "v(b)": data["v(b)"][:200]},
                          [("v(a)", "v(b)")], vdiff[:200])
    say(f"quiet instant with {residual * 1e3:.1f} mV left on the windings, in the last carrier cycle; "
        "a window of too few crossings refused")


# held voltage
def test_transistor_held(say):
    parameters = SimpleNamespace(tank=SimpleNamespace(temperatures=(-40.0, 125.0)),
                                 samplers=model.Samplers(centre_offset=(-2e-3, -4e-3)))
    # -40.9 mV in the frame of outp - outn reads +40.9 mV on the centre sampler, less its offset at 27 C
    offset = -2e-3 - 2e-3 * 67 / 165
    assert start.transistor_held(parameters, -40.9e-3, 27.0) == pytest.approx(40.9e-3 + offset, abs=1e-12)
    assert start.transistor_held(parameters, 10e-3, -40.0) == pytest.approx(-12e-3, abs=1e-12)
    with pytest.raises(TypeError):
        start.transistor_held(parameters, None, 27.0)
    say("the model's held voltage turned to the centre sampler's outn - outp, its offset taken at the temperature")


def test_start_phase_turns_the_model_sign_and_wraps(say):
    assert start.start_phase_deg(0.2) == pytest.approx(-np.degrees(0.2))
    assert start.start_phase_deg(-0.2) == pytest.approx(np.degrees(0.2))
    assert start.start_phase_deg(-3.3) == pytest.approx(np.degrees(3.3) - 360.0)
    with pytest.raises(ValueError):
        start.start_phase_deg(float("nan"))
    say("start phase: the model's sign turned, wrapped into a half turn either way; no lock point refused")
