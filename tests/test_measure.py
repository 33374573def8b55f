"""Measurement tests"""

from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

from loiva.measure import (
    amplitude,
    crossings,
    frequency,
    phase_deg,
    phase_pp_deg,
    power_mw,
    pulse_centres,
    spur_dbc,
)
from loiva.waves import read_wrdata

CASES = Path(__file__).parent / "cases"
SAMPLE = CASES / "measure_wrdata_rc.txt"
F0 = 6e9
FREF = 250e6


@pytest.fixture
def say(capsys):
    def report(text):
        with capsys.disabled():
            print(f"  measure: {text}")

    return report


def jittered_time(stop, step, seed):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step * 1.2) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def sine_crossings(period, delay):
    t = np.arange(0, 3e-9, 0.25e-12)
    return t, np.sin(2 * np.pi * (t - delay) / period)


# wrdata reader


def test_read_sample(say):
    waves = read_wrdata(SAMPLE, ["v(in)", "v(out)", "i(v1)"])
    assert list(waves) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert len(waves["time"]) == 67
    assert waves["time"][-1] == pytest.approx(4e-9, rel=1e-12)
    # source current against the resistor drop keeps the columns in order
    expected = -(waves["v(in)"] - waves["v(out)"]) / 1e3
    assert np.allclose(waves["i(v1)"], expected, atol=1e-12)
    say("wrdata sample read, 4 vectors of 67 points, current matches resistor drop")


@pytest.mark.parametrize(
    "name, text, words",
    [
        ("empty", "", "empty"),
        ("header only", " time v(a)\n", "no data"),
        ("short row", " time v(a)\n 0 1\n 1e-9\n", "columns"),
        ("long row", " time v(a)\n 0 1\n 1e-9 2 3\n", "columns"),
        ("every row short", " time v(a) v(b)\n 0 1\n 1e-9 2\n", "columns"),
        ("word", " time v(a)\n 0 1\n 1e-9 abc\n", "non-number"),
        ("nan", " time v(a)\n 0 1\n 1e-9 nan\n", "non-finite"),
        ("time repeats", " time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n", "does not rise"),
        ("time falls", " time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n", "does not rise"),
        ("name repeats", " time v(a) v(a)\n 0 1 2\n", "repeated"),
    ],
)
def test_read_garbled(tmp_path, say, name, text, words):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        read_wrdata(path)
    say(f"wrdata {name} refused")


def test_read_missing(tmp_path, say):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(ValueError, match="missing vectors"):
        read_wrdata(SAMPLE, ["v(out)", "v(nothere)"])
    say("wrdata missing file and missing vector refused")


# crossings


def test_crossings_edges(say):
    t = np.array([0.0, 1.0, 3.0, 4.0, 6.0])
    v = np.array([-1.0, 1.0, -1.0, 1.0, -1.0])
    assert np.allclose(crossings(t, v, 0.5, "rise"), [0.75, 3.75])
    assert np.allclose(crossings(t, v, 0.5, "fall"), [1.5, 4.5])
    assert np.allclose(crossings(t, v, 0.5), [0.75, 1.5, 3.75, 4.5])
    assert np.allclose(crossings(t, -v, -0.5, "rise"), [1.5, 4.5])
    say("crossings rise, fall and both at level 0.5 on a nonuniform triangle")


def test_crossings_refuse(say):
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError, match="edge"):
        crossings(t, t, 0.5, "up")
    with pytest.raises(ValueError, match="shape"):
        crossings(t, t[:2])
    with pytest.raises(ValueError, match="non-finite"):
        crossings(t, [0.0, np.nan, 1.0])
    with pytest.raises(ValueError, match="rise strictly"):
        crossings([0.0, 2.0, 1.0], t)
    say("crossings refuse a bad edge, unequal lengths, nan and falling time")


# amplitude


@pytest.mark.parametrize("growing", [True, False])
def test_amplitude_smallest_part(say, growing):
    t = np.linspace(0, 4e-9, 40001)
    envelope = np.where(t < 2e-9, 0.2, 0.5) if growing else np.where(t < 2e-9, 0.5, 0.2)
    v = 0.6 + envelope * np.sin(2 * np.pi * F0 * t)
    assert amplitude(t, v, 0.0, 4e-9) == pytest.approx(0.2, rel=1e-3)
    assert amplitude(t, v, 0.0, 4e-9, parts=1) == pytest.approx(0.5, rel=1e-3)
    say(f"amplitude takes the smaller half of a {'growing' if growing else 'dying'} sine: 0.2 V")


def test_amplitude_refuse(say):
    t = np.linspace(0, 1e-9, 11)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="fewer than 2 points"):
        amplitude(t, v, 0.0, 1e-9, parts=20)
    with pytest.raises(ValueError, match="leaves the data"):
        amplitude(t, v, 0.0, 2e-9)
    with pytest.raises(ValueError):
        amplitude(t, v, 0.0, 1e-9, parts=0)
    say("amplitude refuses a part with one point, a window past the data and no parts")


# frequency


@pytest.mark.parametrize("stop", [4.02e-9, 4.1e-9])
def test_frequency_offset_sine(say, stop):
    t = jittered_time(5e-9, 1 / F0 / 100, seed=1)
    v = 0.6 + np.sin(2 * np.pi * F0 * t + 0.4)
    measured = frequency(t, v, 0.13e-9, stop)
    assert measured == pytest.approx(F0, rel=2e-5)
    say(f"frequency of a sine with offset, window to {stop * 1e9:.2f} ns: {measured / 1e9:.6f} GHz")


def test_frequency_window(say):
    t = np.linspace(0, 8e-9, 64001)
    chirp = np.where(t < 4e-9, 5e9 * t, 5e9 * 4e-9 + 6e9 * (t - 4e-9))
    v = np.sin(2 * np.pi * chirp)
    assert frequency(t, v, 0.1e-9, 3.9e-9) == pytest.approx(5e9, rel=1e-5)
    assert frequency(t, v, 4.1e-9, 7.9e-9) == pytest.approx(6e9, rel=1e-5)
    say("frequency reads 5 GHz and 6 GHz from the two halves of a stepped sine")


def test_frequency_least_crossings(say):
    t = np.linspace(0, 1e-9, 10001)
    v = np.sin(2 * np.pi * F0 * (t - 10e-12))
    # crossings at 10 ps plus whole half periods of 83.3 ps
    assert frequency(t, v, 0.0, 0.27e-9) == pytest.approx(F0, rel=1e-6)
    with pytest.raises(ValueError, match="3 zero crossings"):
        frequency(t, v, 0.0, 0.25e-9)
    say("frequency takes 4 crossings and refuses 3")


def test_frequency_refuse(say):
    t = np.linspace(0, 1e-9, 1001)
    v = np.sin(2 * np.pi * 1.2e9 * t)
    with pytest.raises(ValueError, match="crossings"):
        frequency(t, v, 0.0, 1e-9)
    with pytest.raises(ValueError, match="empty window"):
        frequency(t, v, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError, match="leaves the data"):
        frequency(t, v, 0.0, 2e-9)
    say("frequency refuses 2 crossings, an empty window and a window past the data")


# pulse centres


def trapezoid_pulses(count):
    points = [(0.0, 0.0)]
    for k in range(count):
        start = 1e-9 + 4e-9 * k
        # 200 ps rise, 500 ps fall
        points += [(start, 0.0), (start + 0.2e-9, 1.2), (start + 1.0e-9, 1.2), (start + 1.5e-9, 0.0)]
    points.append((4e-9 * count + 1e-9, 0.0))
    t, v = np.array(points).T
    return t, v


def test_pulse_centres(say):
    t, v = trapezoid_pulses(4)
    expected = 1e-9 + 4e-9 * np.arange(4) + (0.1e-9 + 1.25e-9) / 2
    assert np.allclose(pulse_centres(t, v, 0.6, 0.0, t[-1]), expected, rtol=0, atol=1e-18)
    # pulse cut by the window end is left out
    assert np.allclose(pulse_centres(t, v, 0.6, 0.0, 14.0e-9), expected[:3], rtol=0, atol=1e-18)
    say("pulse centres of unequal edges at 0.675 ns after each start, cut pulse left out")


def test_pulse_centres_refuse(say):
    t, v = trapezoid_pulses(2)
    with pytest.raises(ValueError, match="no complete pulse"):
        pulse_centres(t, v, 1.5, 0.0, t[-1])
    with pytest.raises(ValueError, match="no complete pulse"):
        pulse_centres(t, v, 0.6, 1.2e-9, 4.5e-9)
    say("pulse centres refuse a level above the pulse and a window without a whole pulse")


# phase


def centres_at(phases, delay):
    half = 0.5 / F0
    crossing = delay + half * (4 + 6 * np.arange(len(phases)))
    return crossing - np.asarray(phases) / (360 * F0)


@pytest.mark.parametrize(
    "phases, expected",
    [
        ([21.6, -21.6, 43.2, 75.6], [21.6, -21.6, 43.2, 75.6]),
        ([108.0, -100.0, 89.0], [-72.0, 80.0, 89.0]),
    ],
)
def test_phase_deg(say, phases, expected):
    t, v = sine_crossings(1 / F0, 37e-12)
    measured = phase_deg(t, v, centres_at(phases, 37e-12), F0)
    assert np.allclose(measured, expected, atol=0.01)
    say(f"phase {phases} read as {np.round(measured, 2).tolist()} degrees")


@pytest.mark.parametrize(
    "phases, expected",
    [
        ([10.0, 30.0, 20.0], 20.0),
        ([30.0, 10.0, 20.0], 20.0),
        ([80.0, 88.0, 96.0, 104.0], 24.0),
        ([104.0, 96.0, 88.0, 80.0], 24.0),
        ([0.0, 60.0, 120.0, 180.0, 240.0], 240.0),
        ([0.0, -60.0, -120.0, -180.0, -240.0], 240.0),
    ],
)
def test_phase_pp_deg(say, phases, expected):
    t, v = sine_crossings(1 / F0, 37e-12)
    measured = phase_pp_deg(t, v, centres_at(phases, 37e-12), F0)
    assert measured == pytest.approx(expected, abs=0.02)
    say(f"phase peak-to-peak of {phases}: {measured:.2f} degrees")


def test_phase_refuse(say):
    t, v = sine_crossings(1 / F0, 37e-12)
    with pytest.raises(ValueError, match="one side"):
        phase_deg(t, v, [1e-15], F0)
    with pytest.raises(ValueError, match="half a cycle"):
        dead = np.where((t > 1e-9) & (t < 2e-9), 0.1, v)
        phase_deg(t, dead, [1.5e-9], F0)
    with pytest.raises(ValueError, match="at least 2"):
        phase_pp_deg(t, v, centres_at([10.0], 37e-12), F0)
    with pytest.raises(ValueError, match="non-empty"):
        phase_deg(t, v, [], F0)
    with pytest.raises(ValueError, match="positive"):
        phase_deg(t, v, [1e-9], 0.0)
    say("phase refuses a centre at the edge, a dead oscillator, one centre, none, and f0 = 0")


# spur


def spur_trace(upper, lower):
    t = jittered_time(50e-9, 1 / F0 / 150, seed=2)
    v = (
        np.cos(2 * np.pi * F0 * t)
        + upper * np.cos(2 * np.pi * (F0 + FREF) * t + 0.3)
        + lower * np.cos(2 * np.pi * (F0 - FREF) * t + 1.1)
        + 0.2
    )
    return t, v


@pytest.mark.parametrize(
    "upper, lower, expected",
    [
        (1e-3, 3e-4, -60.0),
        (3e-4, 1e-3, -60.0),
        (1e-2, 0.0, -40.0),
        (0.0, 1e-2, -40.0),
    ],
)
def test_spur_sidebands(say, upper, lower, expected):
    t, v = spur_trace(upper, lower)
    measured = spur_dbc(t, v, 3.3e-9)
    assert measured == pytest.approx(expected, abs=0.02)
    say(f"spur with sidebands {upper:g} above and {lower:g} below: {measured:.3f} dBc")


def test_spur_phase_modulation(say):
    t = jittered_time(50e-9, 1 / F0 / 150, seed=3)
    index = 0.02
    v = np.cos(2 * np.pi * F0 * t + index * np.sin(2 * np.pi * FREF * t))
    expected = 20 * np.log10(jv(1, index) / jv(0, index))
    measured = spur_dbc(t, v, 9e-9)
    assert measured == pytest.approx(expected, abs=0.02)
    say(f"spur of 0.02 rad phase modulation: {measured:.3f} dBc, Bessel ratio {expected:.3f}")


def test_spur_refuse(say):
    t, v = spur_trace(1e-3, 0.0)
    with pytest.raises(ValueError, match="leaves the data"):
        spur_dbc(t, v, 15e-9)
    with pytest.raises(ValueError, match="not at the carrier"):
        spur_dbc(t, v, 3.3e-9, n_harmonic=12)
    with pytest.raises(ValueError, match="whole number"):
        spur_dbc(t, v, 3.3e-9, cycles=2.5)
    say("spur refuses a window past the data, a missing carrier and a fractional cycle count")


# power


def test_power_ramp(say):
    t = jittered_time(10e-9, 0.1e-9, seed=4)
    delivering = -(1e-3 + 1e-3 * t / 10e-9)
    absorbing = np.full_like(t, 0.2e-3)
    # mean of the ramp over 2.5 to 7.3 ns is its value at 4.9 ns
    expected = 1.2 * (1e-3 + 1e-3 * 4.9 / 10 - 0.2e-3) * 1e3
    measured = power_mw(t, [delivering, absorbing], 1.2, 2.5e-9, 7.3e-9)
    assert measured == pytest.approx(expected, rel=1e-9)
    assert power_mw(t, [delivering], 1.2, 2.5e-9, 7.3e-9) == pytest.approx(1.2 * 1.49, rel=1e-9)
    say(f"power of a ramp and an absorbing source: {measured:.6f} mW")


def test_power_ripple(say):
    t = jittered_time(10e-9, 0.01e-9, seed=5)
    current = -1e-3 * (1 + 0.5 * np.sin(2 * np.pi * t / 4e-9))
    measured = power_mw(t, [current], 1.2, 1e-9, 9e-9)
    assert measured == pytest.approx(1.2, rel=1e-4)
    say(f"power of a rippled 1 mA over two ripple periods: {measured:.6f} mW")


def test_power_refuse(say):
    t = np.linspace(0, 1e-9, 11)
    current = np.full_like(t, -1e-3)
    with pytest.raises(ValueError, match="empty window"):
        power_mw(t, [current], 1.2, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError, match="leaves the data"):
        power_mw(t, [current], 1.2, -0.1e-9, 0.5e-9)
    with pytest.raises(ValueError, match="no supply current"):
        power_mw(t, [], 1.2, 0.1e-9, 0.5e-9)
    with pytest.raises(ValueError, match="shape"):
        power_mw(t, [current[:5]], 1.2, 0.1e-9, 0.5e-9)
    with pytest.raises(ValueError, match="positive"):
        power_mw(t, [current], 0.0, 0.1e-9, 0.5e-9)
    with pytest.raises(ValueError, match="non-finite"):
        power_mw(t, [np.where(t > 0.5e-9, np.nan, current)], 1.2, 0.1e-9, 0.5e-9)
    say("power refuses an empty window, one past the data, no current, a short current, vdd 0, nan")
