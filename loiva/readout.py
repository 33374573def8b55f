"""Figures of the whole transistor deck's runs"""

import numpy as np

from loiva import measure
from loiva.model import F_REF, HARMONIC

F_TARGET = HARMONIC * F_REF
T_REF = 1 / F_REF
T_CARRIER = 1 / F_TARGET
PHASE_INTERVAL = (1e-9, 3e-9)
# The tank's ringing after a pulse has died to e^-2 by 1 ns, and the next pulse's edge comes 0.5 ns after 3.5 ns.
DETUNING_INTERVAL = (1e-9, 3.5e-9)
SIDEBANDS = (("62", F_REF / 4), ("125", F_REF / 2), ("187", 3 * F_REF / 4))
DECISION_PERIOD = 4


def differential(result, plus, minus):
    """outp - outn of a run's saved tank nodes."""
    return result[f"v(xtop.{plus})"] - result[f"v(xtop.{minus})"]


def word_at(result, name, bits, time, level):
    """The word on the saved lines name0, name1.. at time, each line read against level."""
    index = min(len(result["time"]) - 1, int(np.searchsorted(result["time"], time)))
    return sum(int(result[f"v({name}{bit})"][index] > level) << bit for bit in range(bits))


def counts_moved(before, after, bits=8):
    """Signed change of a counter's low bits, taken the short way round."""
    span = 1 << bits
    moved = (after - before) % span
    return (moved + span // 2) % span - span // 2


def decisions(time, samp, quad, clocks, level, settle=T_REF / 2):
    """samp, quad and e = samp XOR quad of each comparator decision, read settle after its clock edge.

    e high steps the tracking code down, e low steps it up.
    """
    moments = np.asarray(clocks, dtype=float) + settle
    samp = measure.values_at(time, samp, moments) > level
    quad = measure.values_at(time, quad, moments) > level
    return samp, quad, samp ^ quad


def period_frequencies(time, vdiff, edges):
    """Frequency (Hz) over each reference period between successive edges."""
    if len(edges) < 2:
        raise ValueError("period frequencies need at least two edges")
    return [measure.frequency(time, vdiff, early, late) for early, late in zip(edges[:-1], edges[1:])]


def relock(times, phases, floor):
    """Time constant (s) of the relock after a phase step, from the changes between successive phases.

    The change from one pulse to the next decays as the error does, whatever phase the loop settles at,
    so the time constant needs no settled phase. phases are in degrees on the half-cycle circle. Returns
    the time constant, the settled phase that the decay heads for (the last phase plus the rest of the
    geometric series of changes) and the number of changes fitted.
    """
    times = np.asarray(times, dtype=float)
    phases = np.unwrap(np.asarray(phases, dtype=float), period=180.0)
    if times.shape != phases.shape or times.ndim != 1:
        raise ValueError("times and phases differ in shape")
    if len(times) < 2:
        raise ValueError("a relock needs at least two phases")
    changes = np.diff(phases)
    middles = (times[1:] + times[:-1]) / 2
    tau = measure.decay_time_constant(middles, changes, floor)
    ratio = np.exp(-(times[-1] - times[-2]) / tau)
    settled = phases[-1] + changes[-1] * ratio / (1 - ratio)
    return dict(tau=tau, settled=float((settled + 90.0) % 180.0 - 90.0), changes=len(changes))


def output(result):
    """ckp - ckn, the buffer's full-swing output."""
    return result["v(ckp)"] - result["v(ckn)"]


def read_loop(result, decks, vdd, entry, cycles, predicted_held=None):
    """Figures of the read cycles after the entry; a run that is not locked gives no phase or spur figure.

    Returns the figures and the failures. A run with too few pulses, or whose waves cannot be read,
    raises ValueError.
    """
    time = result["time"]
    vdiff = decks.differential(result)
    level = vdd / 2
    centres = measure.pulse_centres(time, result[f"v({decks.pulse})"], level, 0.0, time[-1])
    if len(centres) < entry + cycles + 1:
        raise ValueError(f"{len(centres)} pulses in the run, {entry + cycles + 1} needed")
    read = centres[entry:entry + cycles]
    window = (centres[entry] + T_CARRIER / 4, centres[entry + cycles] + T_CARRIER / 4)
    figures = {}
    failures = []

    # count, then the locked figures
    count = measure.cycle_count(time, vdiff, window)
    figures["count"] = count
    figures["entry_ns"] = window[0] * 1e9
    figures["start_phase_deg"] = measure.phase_deg(time, vdiff, centres[:1], F_TARGET)[0]
    phases = measure.phase_deg(time, vdiff, read, F_TARGET)
    if count != cycles * HARMONIC:
        failures.append(f"{count} oscillator cycles in {cycles} reference cycles, not {cycles * HARMONIC}")
    else:
        figures["phase_pp_deg"] = measure.phase_pp_deg(time, vdiff, read, F_TARGET)
        figures["phase_mean_deg"] = float(np.mean(np.unwrap(phases, period=180.0)))
        offsets = [offset for _, offset in SIDEBANDS] + [F_REF]
        sidebands = measure.sidebands_dbc(time, vdiff, window[0], offsets, F_REF, cycles, HARMONIC)
        figures["spur_dbc"] = measure.sidebands_dbc(time, output(result), window[0], [F_REF], F_REF, cycles,
                                                    HARMONIC)[0]
        figures["tank_spur_dbc"] = sidebands[-1]
        figures["tank_pm_spur_dbc"] = measure.pm_sideband_dbc(time, vdiff, window[0], F_REF, F_REF, cycles,
                                                              HARMONIC)
        figures["subharmonic_dbc"] = max(sidebands[:-1])
        for (name, _), value in zip(SIDEBANDS, sidebands[:-1]):
            figures[f"sideband_{name}_dbc"] = value
    figures["detuning_mhz"] = measure.detuning_hz(time, vdiff, read, F_TARGET, *DETUNING_INTERVAL) / 1e6
    figures["power_mw"] = measure.power_mw(time, [result["i(vdd)"]], vdd, *window)
    figures["ckp_duty_pct"] = measure.duty_cycle_pct(time, result["v(ckp)"], level, *window)

    # decisions
    clocks = measure.crossings(time, result[f"v({decks.centre_clock})"], level, "rise")
    clocks = clocks[(clocks >= window[0]) & (clocks < window[1])]
    if len(clocks) != cycles // DECISION_PERIOD:
        failures.append(f"{len(clocks)} centre sampler decisions in the read cycles, not {cycles // DECISION_PERIOD}")
    if len(clocks):
        samp, quad, error = decisions(time, result["v(samp)"], result["v(quad)"], clocks, level)
        for index, (moment, high) in enumerate(zip(clocks, error)):
            print(f"decision {index}: {moment * 1e9:.3f} ns, samp {int(samp[index])} quad {int(quad[index])}, "
                  f"{'down' if high else 'up'}", flush=True)
        if decks.hold:
            held = (measure.values_at(time, result[f"v({decks.hold[0]})"], clocks)
                    - measure.values_at(time, result[f"v({decks.hold[1]})"], clocks))
            for index, value in enumerate(held):
                print(f"decision {index}: held {value * 1e3:+.2f} mV", flush=True)
            figures["held_mean_mv"] = float(np.mean(held)) * 1e3
            if predicted_held is not None:
                figures["held_error_mv"] = measure.largest_error(held, np.full(len(held), predicted_held)) * 1e3
        figures["decisions"] = len(clocks)
        figures["decisions_up"] = int(np.count_nonzero(~error))
        figures["decisions_down"] = int(np.count_nonzero(error))

    # logic
    figures["track_move_counts"] = counts_moved(word_at(result, "integ", 8, window[0], 0.5),
                                                word_at(result, "integ", 8, window[1], 0.5))
    figures["dac_code_end"] = word_at(result, "dac", 8, window[1], vdd / 2)
    return figures, failures


def read_step(result, decks, vdd, samples, floor):
    """Phase between pulses after the reference step, which the run's first pulse meets, and its relock.

    samples is the number of pulses read; the pulse after them closes the cycle count. A run that slipped
    or has too few pulses raises ValueError.
    """
    time = result["time"]
    vdiff = decks.differential(result)
    centres = measure.pulse_centres(time, result[f"v({decks.pulse})"], vdd / 2, 0.0, time[-1])
    if len(centres) < samples + 1:
        raise ValueError(f"{len(centres)} pulses in the step run, {samples + 1} expected")
    centres = centres[:samples + 1]
    count = measure.cycle_count(time, vdiff, [centres[0] + T_CARRIER / 4, centres[-1] + T_CARRIER / 4])
    if count != samples * HARMONIC:
        raise ValueError(f"{count} oscillator cycles in {samples} reference cycles, so the run slipped")
    centres = centres[:-1]
    phases = measure.interval_phase_deg(time, vdiff, centres, F_TARGET, *PHASE_INTERVAL)
    found = relock(centres, phases, floor)
    errors = np.unwrap((phases - found["settled"] + 90.0) % 180.0 - 90.0, period=180.0)
    for index, (moment, error) in enumerate(zip(centres, errors)):
        print(f"after step pulse {index}: {moment * 1e9:.3f} ns, phase {phases[index]:+.2f} deg, "
              f"{error:+.2f} deg from the settled phase", flush=True)
    return dict(found, first=float(errors[0]), count=len(errors), phases=phases)
