"""Measurement tests"""

from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

from loiva.measure import (
    amplitude,
    crossing_phase,
    crossings,
    cycle_count,
    decay_time_constant,
    detuning_hz,
    duty_cycle_pct,
    frequency,
    interval_phase_deg,
    largest_error,
    phase_deg,
    phase_pp_deg,
    pm_sideband_dbc,
    power_mw,
    pulse_centres,
    sidebands_dbc,
    spur_dbc,
    values_at,
    wander_pp_s,
)
from loiva.waves import read_raw, read_wrdata

CASES = Path(__file__).parent / "cases"
SAMPLE = CASES / "measure_wrdata_rc.txt"
RAW = CASES / "waves_raw_lc.raw"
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


# ascii raw reader


def test_read_raw_sample(say):
    waves = read_raw(RAW, ["time", "v(a)", "i(l.xc.l1)", "v(xc.m)"])
    assert list(waves) == ["time", "v(a)", "i(l.xc.l1)", "v(xc.m)"]
    assert len(waves["time"]) == 17
    assert waves["time"][0] == pytest.approx(1.05872e-11, rel=1e-9)
    assert waves["time"][-1] == pytest.approx(2e-11, rel=1e-12)
    # the winding current through its 0.1 ohm resistor gives the inner node
    assert np.allclose(waves["v(xc.m)"], 0.1 * waves["i(l.xc.l1)"], rtol=1e-9)
    say("raw sample read, 4 vectors of 17 points, inner node matches the winding current")


@pytest.mark.parametrize(
    "name, change, words",
    [
        ("no values", lambda text: text.split("Values:")[0], "not an ascii raw"),
        ("short data", lambda text: text[: text.rindex("\n 16")], "numbers, expected"),
        ("word", lambda text: text.replace("9.915824922134551e-03", "abc", 1), "non-number"),
        ("count", lambda text: text.replace("No. Variables: 4", "No. Variables: 5"), "count"),
        ("order", lambda text: text.replace("\n 1\t", "\n 7\t", 1), "out of order"),
    ],
)
def test_read_raw_garbled(tmp_path, say, name, change, words):
    path = tmp_path / "garbled.raw"
    path.write_text(change(RAW.read_text()))
    with pytest.raises(ValueError, match=words):
        read_raw(path)
    say(f"raw {name} refused")


def test_read_raw_missing(tmp_path, say):
    with pytest.raises(ValueError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
    with pytest.raises(ValueError, match="missing vectors"):
        read_raw(RAW, ["v(nothere)"])
    say("raw missing file and missing vector refused")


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


# sidebands over 12 cycles


def sideband_trace(levels, phase_step=0.0):
    """Carrier at 24 x fref with a sideband pair of each given amplitude at each offset."""
    t = jittered_time(60e-9, 1 / F0 / 150, seed=5)
    v = np.cos(2 * np.pi * F0 * t) + 0.1
    for offset, (upper, lower) in levels.items():
        v += upper * np.cos(2 * np.pi * (F0 + offset) * t + 0.4) + lower * np.cos(2 * np.pi * (F0 - offset) * t + 2.0)
    return t, v


@pytest.mark.parametrize("upper, lower", [(1e-2, 3e-3), (3e-3, 1e-2)])
def test_sideband_62_5(say, upper, lower):
    t, v = sideband_trace({62.5e6: (upper, lower)})
    measured = sidebands_dbc(t, v, 2.1e-9, [62.5e6, 125e6, 187.5e6, 250e6])
    assert measured[0] == pytest.approx(-40.0, abs=0.02)
    assert all(value < -100 for value in measured[1:])
    say(f"sideband at 62.5 MHz, {upper:g} above and {lower:g} below: {measured[0]:.3f} dBc, others under -100")


def test_sidebands_each_offset(say):
    levels = {62.5e6: (1e-3, 0), 125e6: (0, 3.16e-3), 187.5e6: (2e-2, 0), 250e6: (0, 1e-2)}
    t, v = sideband_trace(levels)
    measured = sidebands_dbc(t, v, 5.0e-9, list(levels))
    assert measured == pytest.approx([-60.0, -50.0, -33.98, -40.0], abs=0.03)
    say(f"sidebands at 62.5, 125, 187.5 and 250 MHz: {', '.join(f'{value:.2f}' for value in measured)} dBc")


def test_sidebands_refuse(say):
    t, v = sideband_trace({62.5e6: (1e-2, 0)})
    with pytest.raises(ValueError, match="whole bin"):
        sidebands_dbc(t, v, 2.1e-9, [50e6])
    with pytest.raises(ValueError, match="whole bin"):
        sidebands_dbc(t, v, 2.1e-9, [62.5e6], cycles=10)
    with pytest.raises(ValueError, match="no sideband"):
        sidebands_dbc(t, v, 2.1e-9, [])
    with pytest.raises(ValueError, match="leaves the data"):
        sidebands_dbc(t, v, 15e-9, [62.5e6])
    with pytest.raises(ValueError, match="not at the carrier"):
        sidebands_dbc(t, v, 2.1e-9, [62.5e6], n_harmonic=12)
    say("sidebands refuse an offset off the bins, 10 cycles at 62.5 MHz, no offset, a short trace, no carrier")


# detuning between pulses


def sawtooth(detuning, pulses=14, period=4e-9, first=1e-9):
    """A carrier at F0 whose phase rises at 2 pi detuning between pulses and steps back over 40 ps at each."""
    t = jittered_time(first + pulses * period, 1 / F0 / 100, seed=7)
    centres = first + np.arange(pulses) * period
    phase = 2 * np.pi * detuning * (t - first)
    for centre in centres:
        phase -= 2 * np.pi * detuning * period * np.clip((t - centre + 20e-12) / 40e-12, 0.0, 1.0)
    return t, np.sin(2 * np.pi * F0 * t + phase + 0.4), centres


def test_crossing_phase(say):
    t = jittered_time(3e-9, 1 / F0 / 100, seed=8)
    times, phase = crossing_phase(t, np.sin(2 * np.pi * (F0 + 5e6) * t), F0, 0.5e-9, 2.5e-9)
    assert np.polyfit(times, phase, 1)[0] == pytest.approx(2 * np.pi * 5e6, rel=1e-3)
    assert phase[0] == 0.0 and len(times) == 24
    held = np.where(np.abs(t - 1.5e-9) < 0.6 / F0, 0.5, np.sin(2 * np.pi * F0 * t))
    with pytest.raises(ValueError, match="half a cycle"):
        crossing_phase(t, held, F0, 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError, match="at least 2"):
        crossing_phase(t, np.sin(2 * np.pi * F0 * t), F0, 0.5e-9, 0.55e-9)
    say("carrier phase rising 2 pi x 5 MHz a second; a lost cycle and a window of one crossing refused")


@pytest.mark.parametrize("detuning", [3.8e6, -3.8e6, 1.9e6, -0.3e6])
def test_detuning_sawtooth(say, detuning):
    t, v, centres = sawtooth(detuning)
    measured = detuning_hz(t, v, centres[:12], F0, 1e-9, 3.5e-9)
    assert measured == pytest.approx(detuning, rel=0.005)
    say(f"sawtooth of {detuning / 1e6:+.1f} MHz between pulses read as {measured / 1e6:+.4f} MHz")


def test_detuning_refuse(say):
    t, v, centres = sawtooth(1e6)
    with pytest.raises(ValueError, match="4 needed"):
        detuning_hz(t, v, centres[:12], F0, 1e-9, 1.2e-9)
    with pytest.raises(ValueError, match="end after"):
        detuning_hz(t, v, centres[:12], F0, 3e-9, 1e-9)
    with pytest.raises(ValueError, match="leaves the data"):
        detuning_hz(t, v, centres, F0, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        detuning_hz(t, np.where(t > 20e-9, np.nan, v), centres[:12], F0, 1e-9, 3.5e-9)
    say("detuning refuses a short interval, a reversed one, one past the data and a garbled trace")


# phase-only sideband


@pytest.mark.parametrize("index", [0.1, 0.02])
def test_pm_sideband_known(say, index):
    t = jittered_time(60e-9, 1 / F0 / 150, seed=9)
    v = np.cos(2 * np.pi * F0 * t + index * np.sin(2 * np.pi * FREF * t + 0.8))
    expected = 20 * np.log10(jv(1, index) / jv(0, index))
    measured = pm_sideband_dbc(t, v, 5.1e-9, FREF)
    assert measured == pytest.approx(expected, abs=0.02)
    say(f"phase modulation of {index:g} rad at 250 MHz: {measured:.3f} dBc, Bessel ratio {expected:.3f}")


def test_pm_sideband_sawtooth(say):
    for detuning in (3.8e6, -1.9e6):
        t, v, centres = sawtooth(detuning)
        measured = pm_sideband_dbc(t, v, centres[1] + 0.04e-9, FREF)
        assert measured == pytest.approx(20 * np.log10(abs(detuning) / FREF), abs=0.1)
        say(f"sawtooth of {detuning / 1e6:+.1f} MHz: phase-only sideband {measured:.2f} dBc")


def test_pm_sideband_amplitude_only(say):
    t = jittered_time(60e-9, 1 / F0 / 150, seed=10)
    v = (1 + 0.1 * np.cos(2 * np.pi * FREF * t + 0.3)) * np.cos(2 * np.pi * F0 * t)
    spectrum = sidebands_dbc(t, v, 5.1e-9, [FREF])[0]
    measured = pm_sideband_dbc(t, v, 5.1e-9, FREF)
    assert spectrum == pytest.approx(20 * np.log10(0.05), abs=0.02)
    assert measured < spectrum - 60
    say(f"10 % amplitude modulation: spectrum sideband {spectrum:.2f} dBc, phase-only {measured:.1f} dBc")


def test_pm_sideband_refuse(say):
    t, v, centres = sawtooth(1e6)
    with pytest.raises(ValueError, match="whole bin"):
        pm_sideband_dbc(t, v, 1.1e-9, 100e6)
    with pytest.raises(ValueError, match="leaves the data"):
        pm_sideband_dbc(t, v, 20e-9, FREF)
    with pytest.raises(ValueError, match="half a cycle"):
        pm_sideband_dbc(t, np.where(np.abs(t - 20e-9) < 0.6 / F0, 0.5, v), 1.1e-9, FREF)
    with pytest.raises(ValueError, match="whole number"):
        pm_sideband_dbc(t, v, 1.1e-9, FREF, cycles=0)
    say("phase-only sideband refuses an offset off the bins, a short trace, a lost crossing and no cycles")


# cycle count


def locked_trace(slip_at=None, slip=1.0, cycles=14):
    """Tank at 24 x fref locked to pulses at every reference period; a slip adds `slip` cycles over one period."""
    t = np.arange(0, cycles / FREF, 1 / F0 / 100)
    phase = 2 * np.pi * F0 * t
    if slip_at is not None:
        ramp = np.clip((t - slip_at) * FREF, 0, 1)
        phase -= 2 * np.pi * slip * ramp
    centres = np.arange(1, cycles) / FREF
    return t, np.sin(phase), centres


def test_cycle_count_locked(say):
    t, v, centres = locked_trace()
    anchors = [centres[0] + 0.25 / F0, centres[12] + 0.25 / F0]
    assert cycle_count(t, v, anchors) == 288
    say("12 locked reference cycles count 288")


@pytest.mark.parametrize("slip, expected", [(1.0, 287), (-1.0, 289), (0.5, 287.5)])
def test_cycle_count_slip(say, slip, expected):
    t, v, centres = locked_trace(slip_at=6 / FREF, slip=slip)
    anchors = [centres[0] + 0.25 / F0, centres[12] + 0.25 / F0]
    assert cycle_count(t, v, anchors) == expected
    say(f"a slip of {slip:+g} cycle counts {expected}")


def test_cycle_count_refuse(say):
    t, v, centres = locked_trace()
    with pytest.raises(ValueError, match="first and a later"):
        cycle_count(t, v, [centres[3], centres[1]])
    with pytest.raises(ValueError, match="first and a later"):
        cycle_count(t, v, [centres[1]])
    with pytest.raises(ValueError, match="leaves the data"):
        cycle_count(t, v, [centres[1], 1e-6])
    say("count refuses reversed or single anchors and a window past the data")


# duty cycle


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_duty_cycle(say, duty):
    t = np.arange(0, 3e-9, 0.5e-12)
    v = np.where((t * F0) % 1 < duty, 1.2, 0.0)
    measured = duty_cycle_pct(t, v, 0.6, 0.1e-9, 2.9e-9)
    assert measured == pytest.approx(100 * duty, abs=0.1)
    say(f"duty cycle of {100 * duty:.0f} % measured {measured:.2f} %")


def test_duty_cycle_refuse(say):
    t = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(ValueError, match="rising crossings"):
        duty_cycle_pct(t, np.full_like(t, 1.2), 0.6, 0.1e-9, 2.9e-9)
    with pytest.raises(ValueError, match="non-finite"):
        duty_cycle_pct(t, np.where(t > 1e-9, np.nan, 0.0), 0.6, 0.1e-9, 2.9e-9)
    say("duty cycle refuses a flat line and a nan")


# held voltage against prediction


def test_values_at(say):
    t = np.array([0.0, 1.0, 2.0])
    assert np.allclose(values_at(t, np.array([0.0, 2.0, 0.0]), [0.25, 1.5]), [0.5, 1.0])
    with pytest.raises(ValueError, match="outside"):
        values_at(t, np.zeros(3), [2.5])
    say("values at interpolate and refuse a time past the data")


@pytest.mark.parametrize(
    "measured, expected",
    [
        ([0.021, 0.020, 0.035], 15e-3),
        ([0.035, 0.020, 0.021], 15e-3),
        ([0.021, 0.005, 0.020], 15e-3),
        ([0.005, 0.021, 0.020], 15e-3),
    ],
)
def test_largest_error_either_sign(say, measured, expected):
    assert largest_error(measured, [0.020, 0.020, 0.020]) == pytest.approx(expected, abs=1e-12)
    say(f"held {measured} against 20 mV: largest error {1e3 * expected:.0f} mV")


def test_largest_error_refuse(say):
    with pytest.raises(ValueError, match="against"):
        largest_error([0.02, 0.02], [0.02])
    with pytest.raises(ValueError, match="non-empty"):
        largest_error([], [])
    with pytest.raises(ValueError, match="non-finite"):
        largest_error([np.nan], [0.0])
    say("largest error refuses unequal lengths, empty input and nan")


# decay time constant


@pytest.mark.parametrize("tau, sign", [(4e-9, 1), (12e-9, -1)])
def test_decay_time_constant(say, tau, sign):
    times = np.arange(8) / FREF
    errors = sign * 30.0 * np.exp(-times / tau)
    measured = decay_time_constant(times, errors, 0.3)
    assert measured == pytest.approx(tau, rel=1e-6)
    say(f"decay of {tau * 1e9:.0f} ns from {sign * 30:+.0f} deg measured {measured * 1e9:.4f} ns")


def test_decay_time_constant_per_pulse(say):
    # a per-pulse correction with K = 0.2 leaves 0.6 of the error each period
    times = np.arange(6) / FREF
    errors = 30.0 * 0.6 ** np.arange(6)
    measured = decay_time_constant(times, errors, 0.3)
    assert measured == pytest.approx(-1 / FREF / np.log(0.6), rel=1e-6)
    say(f"0.6 a period gives {measured * 1e9:.3f} ns")


def test_decay_time_constant_stops(say):
    # a disturbance of the other sign after the settling, or samples under the floor, are left out
    times = np.arange(7) / FREF
    errors = np.array([-20.0, -10.0, -5.0, -2.5, 3.0, 4.0, 2.0])
    assert decay_time_constant(times, errors, 1.0) == pytest.approx(-1 / FREF / np.log(0.5), rel=1e-6)
    errors = np.array([20.0, 10.0, 5.0, 2.5, 0.5, 0.9, 0.2])
    assert decay_time_constant(times, errors, 1.0) == pytest.approx(-1 / FREF / np.log(0.5), rel=1e-6)
    say("decay stops at a sign change or the floor")


def test_decay_time_constant_refuse(say):
    times = np.arange(5) / FREF
    with pytest.raises(ValueError, match="only 1"):
        decay_time_constant(times, [30.0, -10.0, 3.0, -1.0, 0.3], 0.1)
    with pytest.raises(ValueError, match="shrink"):
        decay_time_constant(times, [30.0, 31.0, 20.0, 10.0, 5.0], 0.1)
    with pytest.raises(ValueError, match="only 2"):
        decay_time_constant(times, [30.0, 10.0, 0.01, 0.01, 0.01], 0.1)
    with pytest.raises(ValueError, match="differ"):
        decay_time_constant(times, [30.0, 20.0], 0.1)
    with pytest.raises(ValueError, match="non-finite"):
        decay_time_constant(times, [30.0, np.nan, 3.0, 1.0, 0.3], 0.1)
    say("decay refuses an overshoot at once, growth, two samples above the floor, unequal lengths and nan")


# phase between pulses


@pytest.mark.parametrize("phase", [-30.0, 12.0, 80.0])
def test_interval_phase(say, phase):
    t = jittered_time(20e-9, 1 / F0 / 120, seed=7)
    v = np.sin(2 * np.pi * F0 * (t - phase / 360 / F0))
    centres = np.array([4e-9, 8e-9, 12e-9])
    measured = interval_phase_deg(t, v, centres, F0, 1e-9, 3e-9)
    assert measured == pytest.approx([phase] * 3, abs=0.05)
    say(f"phase {phase:+.0f} deg between pulses measured {measured[0]:+.3f} deg")


def test_interval_phase_ramp(say):
    # 2 MHz fast: the phase ramps 1.44 deg a ns, and the mean over 1 to 3 ns is the value at 2 ns
    t = jittered_time(12e-9, 1 / F0 / 120, seed=8)
    v = np.sin(2 * np.pi * (F0 + 2e6) * t)
    measured = interval_phase_deg(t, v, np.array([4e-9]), F0, 1e-9, 3e-9)
    expected = -360 * 2e6 * 6e-9
    assert measured[0] == pytest.approx(expected, abs=0.05)
    say(f"ramping phase read at the interval's middle: {measured[0]:.3f} deg, expected {expected:.3f}")


def test_interval_phase_refuse(say):
    t = np.arange(0, 10e-9, 1 / F0 / 100)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="leaves the data"):
        interval_phase_deg(t, v, np.array([9e-9]), F0, 1e-9, 3e-9)
    with pytest.raises(ValueError, match="zero crossings in the interval"):
        interval_phase_deg(t, np.where(t > 4e-9, 1.0, v), np.array([4e-9]), F0, 1e-9, 3e-9)
    with pytest.raises(ValueError, match="must end after"):
        interval_phase_deg(t, v, np.array([4e-9]), F0, 3e-9, 1e-9)
    say("interval phase refuses a window past the data, a flat trace and a reversed interval")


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


# phase wander


@pytest.mark.parametrize("order", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_wander_worst_window_after_drift(say, order):
    t = np.arange(0, 200e-6, 100e-9)
    amplitude_rad = np.where(t < 100e-6, order[0], order[1])
    phase = 0.3 + 40.0 * t + amplitude_rad * np.sin(2 * np.pi * 1e6 * t)
    expected = 2 * max(order) / (2 * np.pi * F0)
    assert wander_pp_s(t, phase, 0.0, 200e-6, F0) == pytest.approx(expected, rel=0.02)
    one = wander_pp_s(t, phase, 0.0, 100e-6, F0)
    assert one == pytest.approx(2 * order[0] / (2 * np.pi * F0), rel=0.02)
    say(f"wander: the worst of two windows after a drift is taken off, {expected * 1e15:.1f} fs, in either order")


def test_wander_refuse(say):
    t = np.arange(0, 100e-6, 10e-6)
    phase = np.zeros_like(t)
    with pytest.raises(ValueError, match="fewer than"):
        wander_pp_s(t, phase, 0.0, 90e-6, F0, window=45e-6)
    with pytest.raises(ValueError, match="no whole window"):
        wander_pp_s(t, phase, 0.0, 50e-6, F0)
    with pytest.raises(ValueError, match="non-finite"):
        wander_pp_s(t, np.where(t > 50e-6, np.nan, 0.0), 0.0, 90e-6, F0, window=90e-6, least=2)
    with pytest.raises(ValueError, match="f0"):
        wander_pp_s(t, phase, 0.0, 90e-6, 0.0, window=90e-6, least=2)
    say("wander refuses a thin window, a span under one window, a missing sample and no frequency")
