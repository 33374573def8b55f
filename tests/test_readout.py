"""Whole-deck figure tests"""

from types import SimpleNamespace

import numpy as np
import pytest

from loiva import readout

F_CARRIER = 6e9
PERIOD = 4e-9
VDD = 1.2
STEP = 1e-12
WIDTH = 35e-12
FIRST = 1e-9
F_REF = 250e6


@pytest.fixture
def say(capsys):
    def report(text):
        with capsys.disabled():
            print(f"  readout: {text}")

    return report


DECKS = SimpleNamespace(pulse="xtop.pulse", centre_clock="xtop.dclk", hold=["xtop.xsamp.hold_p", "xtop.xsamp.hold_n"],
                        differential=lambda result: readout.differential(result, "outp", "outn"))


def run(pulses, phase_of, extra=None, detuning=0.0, depth=0.0):
    """A tank at 24 x fref whose phase (deg, positive when its crossing comes after the pulse centre) is
    phase_of(n) between pulse n and pulse n + 1, moving over 40 ps at each pulse.

    A detuning (Hz) adds a sawtooth: the carrier phase rises at 2 pi detuning between pulses and each pulse
    takes one period's rise back. depth adds amplitude modulation at fref to the tank, which the buffer's
    limiting output (ckp, ckn) does not carry.
    """
    time = np.arange(0.0, FIRST + pulses * PERIOD + 0.2e-9, STEP)
    centres = FIRST + np.arange(pulses) * PERIOD
    phase = np.full_like(time, phase_of(0)) - 360.0 * detuning * (time - FIRST)
    for index, centre in enumerate(centres[1:], start=1):
        ramp = np.clip((time - centre + 20e-12) / 40e-12, 0.0, 1.0)
        phase += ramp * (phase_of(index) - phase_of(index - 1) + 360.0 * detuning * PERIOD)
    carrier = np.sin(2 * np.pi * F_CARRIER * time - np.radians(phase))
    vdiff = 0.6 * (1 + depth * np.cos(2 * np.pi * F_REF * time)) * carrier
    pulse = np.zeros_like(time)
    for centre in centres:
        pulse[np.abs(time - centre) < WIDTH / 2] = VDD
    limited = VDD / 2 * np.tanh(carrier / 0.3)
    result = {"time": time, "v(xtop.outp)": vdiff / 2, "v(xtop.outn)": -vdiff / 2, "v(xtop.pulse)": pulse,
              "v(ckp)": VDD / 2 + limited, "v(ckn)": VDD / 2 - limited}
    result.update(extra(time, centres) if extra else {})
    return result


# small pieces
def test_counts_and_words(say):
    assert readout.counts_moved(250, 3) == 9
    assert readout.counts_moved(3, 250) == -9
    assert readout.counts_moved(100, 100) == 0
    time = np.array([0.0, 1e-9, 2e-9])
    result = {"time": time, **{f"v(dac{bit})": np.array([0.0, 1.2 * ((133 >> bit) & 1), 0.0]) for bit in range(8)}}
    assert readout.word_at(result, "dac", 8, 1e-9, 0.6) == 133
    assert readout.word_at(result, "dac", 8, 0.0, 0.6) == 0
    with pytest.raises(KeyError):
        readout.word_at(result, "integ", 8, 1e-9, 0.5)
    say("a counter's move either way across its wrap, a word read from its lines, a missing line refused")


def test_decisions(say):
    time = np.arange(0.0, 20e-9, 0.1e-9)
    samp = np.where(time < 10e-9, VDD, 0.0)
    quad = np.full_like(time, 0.0)
    clocks = [1e-9, 11e-9]
    high, low, error = readout.decisions(time, samp, quad, clocks, VDD / 2)
    assert list(high) == [True, False] and list(low) == [False, False]
    # e = samp XOR quad: high steps down
    assert list(error) == [True, False]
    _, _, error = readout.decisions(time, samp, np.full_like(time, VDD), clocks, VDD / 2)
    assert list(error) == [False, True]
    with pytest.raises(ValueError, match="outside"):
        readout.decisions(time, samp, quad, [19e-9], VDD / 2)
    say("each decision's sign read half a period after its clock, the quad decision inverting it")


def test_period_frequencies(say):
    time = np.arange(0.0, 9e-9, 0.5e-12)
    vdiff = np.sin(2 * np.pi * 6.0012e9 * time)
    found = readout.period_frequencies(time, vdiff, [0.5e-9, 4.5e-9, 8.5e-9])
    assert found == pytest.approx([6.0012e9, 6.0012e9], abs=2e3)
    with pytest.raises(ValueError, match="two edges"):
        readout.period_frequencies(time, vdiff, [0.5e-9])
    say("frequency over each reference period, 1.2 MHz off 6 GHz, a single edge refused")


# relock
@pytest.mark.parametrize("settled, size", [(10.0, 20.0), (-40.0, -25.0), (85.0, 20.0)])
def test_relock_known_decay(say, settled, size):
    tau = 6e-9
    times = np.arange(5) * PERIOD + 2e-9
    phases = settled + size * np.exp(-np.arange(5) * PERIOD / tau)
    phases = (phases + 90.0) % 180.0 - 90.0
    found = readout.relock(times, phases, 0.5)
    assert found["tau"] == pytest.approx(tau, rel=1e-6)
    assert found["settled"] == pytest.approx((settled + 90.0) % 180.0 - 90.0, abs=1e-6)
    assert found["changes"] == 4
    say(f"{tau * 1e9:.0f} ns relock settling at {settled:+.0f} deg from {size:+.0f} deg found without the settled phase")


def test_relock_refused(say):
    times = np.arange(5) * PERIOD
    with pytest.raises(ValueError, match="shrink"):
        readout.relock(times, 10.0 + 20.0 * np.exp(np.arange(5) * PERIOD / 6e-9) * 0.1, 0.5)
    # a relock that overshoots at every pulse has no single time constant
    with pytest.raises(ValueError, match="one sign"):
        readout.relock(times, 20.0 * (-0.5) ** np.arange(5), 0.5)
    with pytest.raises(ValueError, match="one sign"):
        readout.relock(times[:3], [30.0, 20.0, 15.0], 0.5)
    with pytest.raises(ValueError):
        readout.relock(times, [30.0, np.nan, 10.0, 5.0, 2.0], 0.5)
    with pytest.raises(ValueError, match="shape"):
        readout.relock(times, [30.0, 20.0], 0.5)
    say("a growing, an overshooting, a short, a garbled and a mismatched relock refused")


def test_read_step(say):
    tau = 7e-9
    samples = 6
    size, settled = -24.0, 12.0

    def phase_of(index):
        return settled + size * np.exp(-index * PERIOD / tau)

    result = run(samples + 1, phase_of)
    found = readout.read_step(result, DECKS, VDD, samples, 0.5)
    assert found["tau"] == pytest.approx(tau, rel=0.01)
    assert found["settled"] == pytest.approx(settled, abs=0.1)
    assert found["first"] == pytest.approx(size, abs=0.1)
    assert found["count"] == samples
    with pytest.raises(ValueError, match="pulses in the step run"):
        readout.read_step(result, DECKS, VDD, samples + 1, 0.5)

    # a slip of half a cycle between two pulses
    slipped = run(samples + 1, lambda index: phase_of(index) + (180.0 if index >= 3 else 0.0))
    with pytest.raises(ValueError, match="slipped"):
        readout.read_step(slipped, DECKS, VDD, samples, 0.5)
    say(f"transistor relock of {tau * 1e9:.0f} ns read from the run's own phases; too few pulses and a slip refused")


# loop figures
def loop_waves(samp_level, quad_level, held_mv):
    def extra(time, centres):
        clocks = centres[2::4] + 1.5e-9
        dclk = np.zeros_like(time)
        for clock in clocks:
            dclk[(time >= clock) & (time < clock + 1e-9)] = VDD
        waves = {"v(xtop.dclk)": dclk, "i(vdd)": np.full_like(time, -10e-3),
                 "v(samp)": np.full_like(time, samp_level), "v(quad)": np.full_like(time, quad_level),
                 "v(xtop.xsamp.hold_p)": np.full_like(time, 0.5 + held_mv / 2e3),
                 "v(xtop.xsamp.hold_n)": np.full_like(time, 0.5 - held_mv / 2e3)}
        integ = np.where(time < 30e-9, 250, 3)
        waves |= {f"v(integ{bit})": ((integ >> bit) & 1).astype(float) for bit in range(8)}
        waves |= {f"v(dac{bit})": np.full_like(time, VDD * ((140 >> bit) & 1)) for bit in range(8)}
        return waves

    return extra


def test_read_loop(say):
    result = run(15, lambda index: 3.0, loop_waves(VDD, 0.0, -25.0))
    figures, failures = readout.read_loop(result, DECKS, VDD, 2, 12, predicted_held=-20e-3)
    assert failures == []
    assert figures["count"] == 288
    assert figures["phase_pp_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["phase_mean_deg"] == pytest.approx(3.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-6)
    assert figures["ckp_duty_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["spur_dbc"] < -100 and figures["subharmonic_dbc"] < -100
    assert figures["tank_spur_dbc"] < -100 and figures["tank_pm_spur_dbc"] < -100
    assert figures["detuning_mhz"] == pytest.approx(0.0, abs=1e-3)
    assert (figures["decisions"], figures["decisions_up"], figures["decisions_down"]) == (3, 0, 3)
    assert figures["held_mean_mv"] == pytest.approx(-25.0, abs=1e-6)
    assert figures["held_error_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["track_move_counts"] == 9
    assert figures["dac_code_end"] == 140

    # both samplers low: e = 0 steps up at every decision
    figures, failures = readout.read_loop(run(15, lambda index: 3.0, loop_waves(0.0, 0.0, -25.0)), DECKS, VDD, 2, 12)
    assert figures["decisions_up"] == 3 and "held_error_mv" not in figures

    # a slip: no phase or spur figure, and a failure
    slipped = run(15, lambda index: 3.0 + (180.0 if index >= 8 else 0.0), loop_waves(VDD, 0.0, -25.0))
    figures, failures = readout.read_loop(slipped, DECKS, VDD, 2, 12)
    assert "spur_dbc" not in figures and "phase_pp_deg" not in figures
    assert any("oscillator cycles" in failure for failure in failures)
    with pytest.raises(ValueError, match="pulses in the run"):
        readout.read_loop(run(10, lambda index: 3.0, loop_waves(VDD, 0.0, -25.0)), DECKS, VDD, 2, 12)
    say("12 locked cycles: 288 counts, 12 mW, three decisions down, held 5 mV off; "
        "decisions up, a slip and a short run caught")


@pytest.mark.parametrize("detuning", [3.8e6, -3.8e6, 1.9e6])
def test_read_loop_detuning(say, detuning):
    result = run(15, lambda index: 3.0, loop_waves(VDD, 0.0, -25.0), detuning=detuning)
    figures, failures = readout.read_loop(result, DECKS, VDD, 2, 12)
    assert failures == []
    assert figures["detuning_mhz"] == pytest.approx(detuning / 1e6, rel=0.01)
    sawtooth = 20 * np.log10(abs(detuning) / F_REF)
    assert figures["tank_pm_spur_dbc"] == pytest.approx(sawtooth, abs=0.1)
    assert figures["tank_spur_dbc"] == pytest.approx(sawtooth, abs=0.3)
    assert figures["spur_dbc"] == pytest.approx(sawtooth, abs=0.3)
    say(f"sawtooth of {detuning / 1e6:+.1f} MHz: detuning {figures['detuning_mhz']:+.3f} MHz, output "
        f"{figures['spur_dbc']:.2f}, tank {figures['tank_spur_dbc']:.2f}, phase-only {figures['tank_pm_spur_dbc']:.2f} "
        f"dBc against {sawtooth:.2f}")


def test_read_loop_amplitude_only(say):
    depth = 0.04
    result = run(15, lambda index: 3.0, loop_waves(VDD, 0.0, -25.0), depth=depth)
    figures, failures = readout.read_loop(result, DECKS, VDD, 2, 12)
    assert failures == []
    assert figures["tank_spur_dbc"] == pytest.approx(20 * np.log10(depth / 2), abs=0.05)
    assert figures["tank_pm_spur_dbc"] < -80 and figures["spur_dbc"] < -80
    assert abs(figures["detuning_mhz"]) < 0.01

    # amplitude and phase together: the output and the phase-only reading keep the phase's share alone
    result = run(15, lambda index: 3.0, loop_waves(VDD, 0.0, -25.0), detuning=1.0e6, depth=depth)
    figures, failures = readout.read_loop(result, DECKS, VDD, 2, 12)
    sawtooth = 20 * np.log10(1.0e6 / F_REF)
    assert figures["tank_pm_spur_dbc"] == pytest.approx(sawtooth, abs=0.1)
    assert figures["spur_dbc"] == pytest.approx(sawtooth, abs=0.3)
    assert figures["tank_spur_dbc"] > sawtooth + 10
    say(f"4 % amplitude modulation: tank {figures['tank_spur_dbc']:.2f} dBc, output {figures['spur_dbc']:.2f} and "
        f"phase-only {figures['tank_pm_spur_dbc']:.2f} dBc for a 1 MHz sawtooth under it")


def test_read_loop_missing_output(say):
    result = run(15, lambda index: 3.0, loop_waves(VDD, 0.0, -25.0))
    del result["v(ckn)"]
    with pytest.raises(KeyError):
        readout.read_loop(result, DECKS, VDD, 2, 12)
    say("a run without ckn refused")
