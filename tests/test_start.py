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
                                 reference=model.F_REF, samplers=SimpleNamespace(trim_step=2e-3))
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


@pytest.mark.parametrize("slope, cases", [
    (0.2, [(1.1, 95, 0.1), (-1.1, 106, 0.1), (0.04, 100, 0.04), (-0.04, 101, 0.16)]),
    (-0.2, [(1.1, 106, -0.1), (-1.1, 95, -0.1), (0.04, 101, -0.16), (-0.04, 100, -0.04)]),
])
def test_zero_code(say, slope, cases):
    parameters = linear(mhz_per_code=slope)
    # The read sits at code + 1/2, so the zero lies detuning / slope codes below that, and the start is the
    # whole code nearest the zero, read half an LSB above it.
    for detuning, code, expected in cases:
        assert start.zero_code(parameters, 8, 100, detuning * 1e6, 27.0) == pytest.approx(
            (code, slope * 1e6, expected * 1e6))
    with pytest.raises(ValueError, match="outside the DAC"):
        start.zero_code(parameters, 8, 100, 60e6, 27.0)
    with pytest.raises(ValueError, match="no code step"):
        start.zero_code(parameters, 8, 100, float("nan"), 27.0)
    say(f"at {slope:+.1f} MHz a code, readings of +-1.1 and +-0.04 MHz at 100 + 1/2 move the code to "
        f"{', '.join(str(code) for _, code, _ in cases)}; a zero off the DAC and a garbled reading refused")


class SawtoothDecks:
    """Whole-deck runs whose tank runs detuning(code) between pulses, pulled back at each pulse, and whose centre
    sampler holds 101 mV + 10 mV a code above 95, decided 0.2 ns after every fourth pulse from pulse 1."""

    def __init__(self, detuning):
        self.detuning = detuning
        self.env = SimpleNamespace(vdd=1.2)
        self.pulse = "xtop.pulse"
        self.centre_clock = "xtop.dclk"
        self.hold = ["xtop.xsamp.hold_p", "xtop.xsamp.hold_n"]
        self.runs = []

    def differential(self, result):
        return result["v(xtop.outp)"] - result["v(xtop.outn)"]

    def operating_point(self, begin):
        return {}

    def tank(self, begin, op):
        return {}

    def pulse_delay(self, begin, op):
        return 0.3e-9

    def whole(self, label, begin, op, tank, delay, pulses):
        self.runs.append((label, begin.code, pulses))
        detuning = self.detuning(begin.code)
        period = 1 / model.F_REF
        time = np.arange(0.0, 0.6e-9 + (pulses + 0.2) * period, 1 / F_CARRIER / 100)
        centres = 0.6e-9 + np.arange(pulses + 1) * period
        phase = 2 * np.pi * detuning * time
        for centre in centres:
            phase -= 2 * np.pi * detuning * period * np.clip((time - centre + 20e-12) / 40e-12, 0.0, 1.0)
        vdiff = 0.5 * np.sin(2 * np.pi * F_CARRIER * time + phase)
        pulse = np.where(np.min(np.abs(time[:, None] - centres[None, :]), axis=1) < 17e-12, 1.2, 0.0)
        clock = np.zeros_like(time)
        for centre in centres[1::4]:
            clock[(time >= centre + 0.2e-9) & (time < centre + 1.2e-9)] = 1.2
        held = 0.101 + 0.01 * (begin.code - 95)
        return dict(result={"time": time, "v(xtop.outp)": vdiff / 2, "v(xtop.outn)": -vdiff / 2,
                            "v(xtop.pulse)": pulse, "v(xtop.dclk)": clock,
                            "v(xtop.xsamp.hold_p)": np.full_like(time, 0.5 + held / 2),
                            "v(xtop.xsamp.hold_n)": np.full_like(time, 0.5 - held / 2)})


def test_zero_on_deck(say):
    parameters = linear()
    # the deck's zero lies at code 95.3 and its slope is 10 % above the table's 0.2 MHz a code
    decks = SawtoothDecks(lambda code: (code + 0.5 - 95.3) * 0.22e6)
    begin = start.Start(8, 100, 0, 0.0, "model", half=True)
    asked = []

    def phase_at(detuning):
        asked.append(detuning)
        return 10.0 + detuning / 1e6

    found, placed, expected, held = start.zero_on_deck(decks, parameters, 27.0, begin, start.place(decks, begin),
                                                       1.0e6, phase_at)
    assert found.code == 95 and found.half
    # each run starts at the phase for the detuning expected at its code
    assert asked == pytest.approx([1.0e6, (100.5 - 95.3) * 0.22e6 - 5 * 0.2e6], abs=1e3)
    assert found.phase_deg == pytest.approx(10.0 + asked[-1] / 1e6)
    assert expected == pytest.approx(0.2 * 0.22e6, rel=1e-3)
    assert [code for _, code, _ in decks.runs] == [100, 95]
    assert all(pulses == start.DETUNING_SKIP + start.DETUNING_READ for _, _, pulses in decks.runs)
    # 101 mV held at 2 mV a trim code: the threshold rests at codes 50 and 51, and the search ends on the lower
    assert held == pytest.approx(0.101, abs=1e-9) and found.trim == 50
    say(f"a deck whose zero lies at 95.3 found at 95 + 1/2 in two short runs, {expected / 1e6:+.3f} MHz expected, "
        f"trim {found.trim} for {held * 1e3:.0f} mV held")

    # a deck without the centre sampler's hold nodes gives no held voltage
    decks = SawtoothDecks(lambda code: 0.0)
    decks.hold = None
    with pytest.raises(ValueError, match="no centre decision"):
        start.detuning_probe(decks, begin, start.place(decks, begin), "detuning")

    # a zero near code + 1/2 that the table's step misjudges: the search returns to a code already read
    decks = SawtoothDecks(lambda code: (code + 0.5 - 95.643) * 0.35e6)
    begin = start.Start(8, 96, 0, 0.0, "model", half=True)
    found, _, expected, held = start.zero_on_deck(decks, parameters, 27.0, begin, start.place(decks, begin), 0.0, lambda detuning: 0.0)
    assert [code for _, code, _ in decks.runs] == [96, 95]
    assert found.code == 96 and expected == pytest.approx((96.5 - 95.643) * 0.35e6, rel=1e-3)
    assert held == pytest.approx(0.111, abs=1e-9) and found.trim == 55
    say(f"a deck 1.75 times steeper than the table returns to 96 + 1/2 and keeps its reading, "
        f"{expected / 1e6:+.3f} MHz")

    # a deck that keeps moving is left at the last move after the runs allowed, and one that leaves the DAC fails
    decks = SawtoothDecks(lambda code: (code + 0.5 - 80.0) * 0.5e6)
    begin = start.Start(8, 100, 0, 0.0, "model", half=True)
    found, _, _, held = start.zero_on_deck(decks, parameters, 27.0, begin, start.place(decks, begin), 0.0, lambda detuning: 0.0)
    assert [code for _, code, _ in decks.runs] == [100, 49, 126] and found.code == 10
    # the last run's held voltage, clipped to the trim's range
    assert held == pytest.approx(0.411, abs=1e-9) and found.trim == 63
    decks = SawtoothDecks(lambda code: (code + 0.5 - 80.0) * 0.6e6)
    with pytest.raises(ValueError, match="outside the DAC"):
        start.zero_on_deck(decks, parameters, 27.0, begin, start.place(decks, begin), 0.0, lambda detuning: 0.0)
    say(f"a deck 2.5 times steeper than the table stops after {start.DETUNING_PROBES} runs at code {found.code}, "
        "one 3 times steeper leaves the DAC and fails")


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
