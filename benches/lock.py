#!/usr/bin/env python3
# Injection lock: per-pulse map, lock range, hold instants and the gated detector

import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loiva import lock  # noqa: E402
from loiva.measure import crossings, frequency  # noqa: E402

BAND_GUESS = 8
BAND_STEP = 50e6
VTUNE = 0.25
PROBE_STOP = 2.5e-9
PROBE_FROM = 1.5e-9
MAP_PULSES = 13
END_PULSES = 8
ENDS = (-40.0, 125.0)
LAST_EDGE = 0.45e-9
QUIET_MARGIN = 0.015
DETECTOR_CODES = 2
LOCK_PULSES = 6
GATE_DELAY = 0.3e-9


def environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        sys.exit(f"lock: signoff environment incomplete ({error})")
    for path in (header, netlist):
        if not path.is_file():
            sys.exit(f"lock: missing {path}")
    return header, netlist, folder, vdd, temp


def simulate(folder, label, text, tally):
    print(f"running {label}", flush=True)
    try:
        result, seconds, points = lock.run(folder, label, text)
    except lock.SimulationError as error:
        sys.exit(f"lock: {error}")
    tally.append((seconds, points))
    return result


def resting(deck, folder, temp, tally):
    """Node voltages of the quiet deck's operating point, which hold the resting samplers' cut nets."""
    label = f"rest_{temp:+.0f}"
    print(f"running {label}", flush=True)
    try:
        held, seconds = lock.operating_point(folder, label, deck.operating_point(label, temp, BAND_GUESS, VTUNE))
    except lock.SimulationError as error:
        sys.exit(f"lock: {error}")
    tally.append((seconds, 0))
    return held


def map_stop(tref, pulses):
    """End of a map run: just past the fall of its last pulse, which only marks the last step."""
    return lock.FIRST_PULSE + (pulses - 1) * tref + LAST_EDGE


def tank_frequency(result):
    """Free-running frequency of a quiet tank over the probe's window."""
    vd = result["v(outp)"] - result["v(outn)"]
    return frequency(result["time"], vd, PROBE_FROM, PROBE_STOP)


def measure_map(deck, folder, vdd, temp, pulses, tally):
    """Per-pulse map and held voltages at one temperature, nearest band to 6.0 GHz."""
    held = resting(deck, folder, temp, tally)
    label = f"probe_{temp:+.0f}_b{BAND_GUESS}"
    first = tank_frequency(simulate(folder, label, deck.lines(label, temp, BAND_GUESS, VTUNE, 4e-9, PROBE_STOP,
                                                              pulsed=False, held=held), tally))
    band = min(15, max(0, BAND_GUESS + round((first - lock.F_NOMINAL) / BAND_STEP)))

    # The quiet deck starts as the probe does, so its own first nanoseconds give the tank frequency.
    tag = f"{temp:+.0f}"
    guess = lock.reference_period(first - (band - BAND_GUESS) * BAND_STEP)
    quiet_stop = map_stop(guess, pulses) + QUIET_MARGIN * (pulses - 1) * guess
    reference = simulate(folder, f"quiet_{tag}", deck.lines(f"quiet_{tag}", temp, band, VTUNE, guess, quiet_stop,
                                                            pulsed=False, held=held), tally)
    f_tank = tank_frequency(reference)
    tref = lock.reference_period(f_tank)
    stop = map_stop(tref, pulses)
    if stop > reference["time"][-1]:
        # quiet deck again, long enough for the map
        reference = simulate(folder, f"quiet_{tag}_again", deck.lines(f"quiet_{tag}_again", temp, band, VTUNE, tref,
                                                                      stop, pulsed=False, held=held), tally)
    pulsed = simulate(folder, f"pulsed_{tag}", deck.lines(f"pulsed_{tag}", temp, band, VTUNE, tref, stop,
                                                          pulsed=True), tally)
    time = pulsed["time"]
    vd = pulsed["v(outp)"] - pulsed["v(outn)"]
    reference_vd = reference["v(outp)"] - reference["v(outn)"]
    edges = lock.pulse_edges(time, pulsed["v(pulse)"], vdd / 2, lock.FIRST_PULSE - 0.3e-9)
    if len(edges) < pulses:
        sys.exit(f"lock: {len(edges)} pulses at {tag} C, {pulses} expected")
    edges = edges[:pulses]
    theta, g, period = lock.per_pulse_map(time, vd, reference_vd, edges, reference_time=reference["time"])
    harmonics = lock.HARMONICS if len(theta) >= 2 * lock.HARMONICS + 4 else 2
    coefficients, residual = lock.fit_map(theta, g, harmonics)
    up, down, theta_mid, push = lock.lock_range(coefficients)

    # held voltages in the frame of outp - outn; the centre sampler reads outn - outp
    tank = lock.tank_amplitude(reference["time"], reference_vd, lock.FIRST_PULSE, stop)
    centre = -lock.read_held(time, pulsed["v(xsamp.hold_p)"], pulsed["v(xsamp.hold_n)"], edges[:-1])
    quad = lock.read_held(time, pulsed["v(xquad.hold_p)"], pulsed["v(xquad.hold_n)"], edges[:-1])
    centre_fit = lock.held_phase(theta, centre)
    quad_fit = lock.held_phase(theta, quad)
    skew, skew_volts = lock.hold_skew(theta_mid, centre_fit, tank)

    omega = 2 * np.pi / period
    sources = lock.FIRST_SOURCE + tref * np.arange(pulses)
    lag = float(np.mean(edges.mean(axis=1) - sources))
    quiet_rises = crossings(reference["time"], reference_vd, 0.0, "rise")
    table = folder / f"map_{tag}.csv"
    rows = ["theta_rad,g_rad,centre_held_v,quad_held_v"]
    rows += [f"{a:.6f},{b:.6f},{c:.6f},{d:.6f}" for a, b, c, d in zip(theta, g, centre, quad)]
    table.write_text("\n".join(rows) + "\n")
    widths = (edges[:, 1] - edges[:, 0]) * 1e12
    return dict(temp=temp, band=band, f_tank=f_tank, tref=tref, period=period, coefficients=coefficients,
                residual=residual, up=up, down=down, theta_mid=theta_mid, push=push, tank=tank,
                zero_ps=-theta_mid / omega * 1e12, centre_ps=centre_fit[1] / omega * 1e12,
                quad_ps=quad_fit[1] / omega * 1e12, skew_ps=skew / omega * 1e12, skew_mv=skew_volts * 1e3,
                quad_delay_ps=(quad_fit[1] - centre_fit[1]) / omega * 1e12, gain=centre_fit[0] / tank,
                width_ps=float(np.mean(widths)), points=len(theta), centre_fit=centre_fit, quad_fit=quad_fit,
                lag=lag, quiet_rises=quiet_rises, quiet_time=reference["time"], quiet_vd=reference_vd)


def lock_runs(deck, folder, vdd, result, detuning, tally):
    """Centre held voltages and the envelope in lock at one detuning (Hz), with and without gating.

    detuning is the quiet tank's over the gated frame. The first pulse lands at the map's lock point, found
    on the quiet deck's zero crossings. In the gated run the logic raises gate one reference period and a
    half after the first sampling pulse, plus its own delay, and holds it for one clk62 cycle, so the pulse
    before the second sampling pulse is skipped. The run without gating starts the same way, so the gated
    step is read at one pulse of two runs that share their start, against the phase that the skipped pulse
    would have taken, in MHz of detuning. In settled lock that equals the free-running detuning, and it
    stays right where the bench's lock is still settling. Held voltages are tank-referred.
    """
    # The quiet tank drifts as its tail settles, so the reference is set by its frequency over the gated frame.
    guess = lock.HARMONIC / (result["f_tank"] - detuning)
    frame = lock.FIRST_SOURCE + result["lag"] + (LOCK_PULSES - 3) * guess
    f_frame = frequency(result["quiet_time"], result["quiet_vd"], frame, frame + 2 * guess)
    tref = lock.HARMONIC / (f_frame - detuning)
    nominal = result["f_tank"] - lock.HARMONIC / tref
    theta = lock.lock_point(result["coefficients"], nominal) % (2 * np.pi)
    centres = result["quiet_rises"] + theta / (2 * np.pi) * result["period"]
    first = centres[centres >= lock.FIRST_SOURCE + result["lag"]]
    if len(first) == 0:
        sys.exit(f"lock: the quiet deck at {result['temp']:+.0f} C has no lock phase after the first pulse")
    start = float(first[0]) - result["lag"]
    skipped = LOCK_PULSES - 1
    rise = start + (skipped - 3 + 0.5) * tref + GATE_DELAY
    stop = start + result["lag"] + (LOCK_PULSES - 1) * tref + LAST_EDGE

    held, edges, tanks = {}, {}, {}
    for kind, gate in (("gated", (rise, rise + 4 * tref)), ("normal", None)):
        label = f"{kind}_{result['temp']:+.0f}_{detuning / 1e6:+.2f}"
        run = simulate(folder, label, deck.lines(label, result["temp"], result["band"], VTUNE, tref, stop,
                                                 pulsed=True, start=start, gate=gate), tally)
        time = run["time"]
        found = lock.pulse_edges(time, run["v(pulse)"], vdd / 2, start)
        spacing = np.round(np.diff(found[:, 0]) / tref, 2)
        expected = [1.0] * (LOCK_PULSES - 1)
        if gate is not None:
            expected[skipped - 2:skipped] = [2.0]
        if len(spacing) != len(expected) or np.any(np.abs(spacing - expected) > 0.1):
            sys.exit(f"lock: {label} fired pulses {list(spacing)} periods apart, not {expected}")
        held[kind] = -lock.read_held(time, run["v(xsamp.hold_p)"], run["v(xsamp.hold_n)"], found) / result["gain"]
        edges[kind] = found
        tanks[kind] = (time, run["v(outp)"] - run["v(outn)"])
        if gate is None:
            before, after = lock.envelope_step(*tanks[kind], found[skipped - 1:skipped])

    quiet = frequency(result["quiet_time"], result["quiet_vd"], edges["gated"][-2].mean(), edges["gated"][-1].mean())
    taken = lock.skipped_phase(*tanks["normal"], *tanks["gated"], edges["normal"][-1, 0])
    return dict(nominal=nominal, free=quiet - lock.HARMONIC / tref, detuning=taken / (2 * np.pi * tref),
                normal=held["normal"][-1], gated=held["gated"][-1], before=before[0], after=after[0],
                am=lock.envelope_change_pct(before, after)[0])


def gating(deck, folder, vdd, result, tally):
    """Gated less normal centre held voltage at the detector's detunings either side of zero, its slope and zero."""
    runs = [lock_runs(deck, folder, vdd, result, side * DETECTOR_CODES * lock.CODE_STEP, tally) for side in (-1, 1)]
    slope, zero = lock.gate_step([run["detuning"] for run in runs], [run["normal"] for run in runs],
                                 [run["gated"] for run in runs])
    return dict(temp=result["temp"], runs=runs, slope=slope, zero=zero)


def report_gating(gate):
    tag = f"{gate['temp']:+.0f}C"
    for run in gate["runs"]:
        print(f"gate at {tag}, {run['detuning'] / 1e6:+.3f} MHz taken by the skipped pulse (free-running "
              f"{run['free'] / 1e6:+.3f} over the frame, {run['nominal'] / 1e6:+.2f} at the start): normal "
              f"{run['normal'] * 1e3:+.2f} mV, gated {run['gated'] * 1e3:+.2f} mV, gated - normal "
              f"{(run['gated'] - run['normal']) * 1e3:+.2f} mV (tank-referred), envelope {run['before'] * 1e3:.1f} to "
              f"{run['after'] * 1e3:.1f} mV across a pulse ({run['am']:+.2f} %)")
    print(f"gate at {tag}: {gate['slope'] * 1e9:+.3f} mV/MHz, zero at {gate['zero'] / 1e6:+.3f} MHz")


def report(result, main):
    tag = f"{result['temp']:+.0f}C"
    print(f"map at {tag}: band {result['band']}, tank {result['f_tank'] / 1e9:.4f} GHz, "
          f"{result['points']} pulses, pulse {result['width_ps']:.1f} ps, fit residual {result['residual']:.4f} rad")
    names = ["c"] + [f"{kind}{m}" for m in range(1, (len(result["coefficients"]) - 1) // 2 + 1) for kind in "ab"]
    print("map coefficients (rad): " + ", ".join(f"{name} {value:+.4f}"
                                                 for name, value in zip(names, result["coefficients"])))
    if main:
        up, down = lock.gated_lock_range(result["coefficients"])
        print(f"range_up_ungated_mhz = {result['up'] / 1e6:.3f}")
        print(f"range_down_ungated_mhz = {result['down'] / 1e6:.3f}")
        print(f"range_up_mhz = {up / 1e6:.3f}")
        print(f"range_down_mhz = {down / 1e6:.3f}")
        print(f"push_rad = {result['push']:.4f}")
        print(f"map_amplitude_rad = {np.hypot(*result['coefficients'][1:3]):.4f}")
        print(f"zero_ps = {result['zero_ps']:.2f}")
        print(f"tank_v = {result['tank']:.4f}")
    print(f"hold_centre_ps = {result['centre_ps']:.2f}")
    print(f"hold_quad_ps = {result['quad_ps']:.2f}")
    print(f"skew_ps = {result['skew_ps']:.2f}")
    print(f"skew_mv = {abs(result['skew_mv']):.1f}")
    print(f"quad_delay_ps = {result['quad_delay_ps']:.2f}")


def detector(results):
    """Decisions 2 codes either side of the lock centre at each temperature, with the corner's trim.

    Returns the count of wrong decisions, the detector's zero at each temperature end placed (half
    lock ranges) and the reasons that the others can't be placed.
    """
    corner = results[0]
    null = lock.centre_null(corner["coefficients"], corner["centre_fit"])
    print(f"detector trim at {corner['temp']:+.0f}C nulls {null * 1e3:+.2f} mV of centre held voltage")
    wrong = 0
    for result in results:
        tag = f"{result['temp']:+.0f}C"
        centre, half = lock.lock_centre(result["coefficients"])
        for side in lock.detector_sides(result["coefficients"], result["centre_fit"], result["quad_fit"], null,
                                        DETECTOR_CODES, lock.CODE_STEP):
            name = "fast" if side["side"] > 0 else "slow"
            verdict = "right" if side["wrong"] == 0 else f"wrong ({side['wrong']})"
            print(f"detector at {tag}, {DETECTOR_CODES} LSB {name}: detuning {side['detuning'] / 1e6:+.3f} MHz "
                  f"(centre {centre / 1e6:+.3f}, half range {half / 1e6:.3f}), theta {side['theta']:+.4f} rad, "
                  f"centre held {side['centre'] * 1e3:+.2f} mV after trim, quad held {side['quad'] * 1e3:+.2f} mV, "
                  f"samp {side['samp']} quad {side['quad_bit']} e {side['e']}: {verdict}")
            wrong += side["wrong"]
    by_temp = {round(result["temp"]): result for result in results}
    zeros, failures = {}, []
    for end, name in zip(ENDS, ("cold", "hot")):
        result = by_temp[round(end)]
        try:
            zeros[name] = lock.detector_zero(result["coefficients"], result["centre_fit"], null)
        except ValueError as error:
            failures.append(f"{result['temp']:+.0f}C: {error}")
    return wrong, zeros, failures


def main():
    header, netlist, folder, vdd, temp = environment()
    deck = lock.MapDeck(header, netlist, vdd)
    tally = []
    began = clock.process_time()

    # map and gated detector at the corner and at the temperature ends the corner does not sit at, the
    # temperatures at once, one thread each, every ngspice run on one thread
    runs = [(temp, MAP_PULSES)] + [(end, END_PULSES) for end in ENDS if abs(end - temp) > 1]

    def at(run):
        result = measure_map(deck, folder, vdd, *run, tally)
        try:
            return result, gating(deck, folder, vdd, result, tally)
        except ValueError as error:
            sys.exit(f"lock: gated runs at {result['temp']:+.0f} C: {error}")

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        done = list(pool.map(at, runs))
    results = [result for result, _ in done]
    gates = [gate for _, gate in done]
    for index, result in enumerate(results):
        report(result, index == 0)
    for gate in gates:
        report_gating(gate)
    gate_by_temp = {round(gate["temp"]): gate for gate in gates}
    print(f"gate_mv_per_mhz = {gates[0]['slope'] * 1e9:.3f}")
    for end, name in zip(ENDS, ("cold", "hot")):
        print(f"gate_mv_per_mhz_{name} = {gate_by_temp[round(end)]['slope'] * 1e9:.3f}")
        print(f"gate_zero_mhz_{name} = {gate_by_temp[round(end)]['zero'] / 1e6:.3f}")
    print(f"gate_zero_mhz = {lock.largest([gate['zero'] for gate in gates]) / 1e6:.3f}")
    print(f"am_pct = {lock.largest([run['am'] for gate in gates for run in gate['runs']]):.2f}")

    by_temp = {round(result["temp"]): result for result in results}
    cold, hot = by_temp[round(ENDS[0])], by_temp[round(ENDS[1])]
    print(f"hold_drift_ps = {abs(hot['skew_ps'] - cold['skew_ps']):.2f}")
    try:
        wrong, zeros, failures = detector(results)
    except ValueError as error:
        wrong, zeros, failures = None, {}, [f"detector check: {error}"]
    if wrong is not None:
        print(f"detector_wrong = {wrong}")
    for name, zero in zeros.items():
        print(f"detector_zero_end_{name} = {zero:.4f}")
    if not failures:
        print(f"detector_zero_end = {abs(lock.largest(list(zeros.values()))):.4f}")
    seconds = sum(seconds for seconds, _ in tally)
    points = sum(points for _, points in tally)
    print(f"steps = {points}")
    print(f"cpu_s = {seconds + clock.process_time() - began:.0f}")
    if failures:
        sys.exit("lock: " + "; ".join(failures))


if __name__ == "__main__":
    main()
