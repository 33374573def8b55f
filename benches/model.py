#!/usr/bin/env python3
# Behavioural loop bench

import argparse
import dataclasses
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import osc  # noqa: E402
from loiva import fit, lock, measure, model, tank, waves  # noqa: E402

TEMPERATURE_ENDS = (-40.0, 125.0)
# half the logic's clock: d_cosim cannot step back, and a step that ngspice rejects after the logic has run on
# leaves the logic out of step with the deck (doc/notes/model-cosim-step.md)
MAX_STEP = 8e-9
SAMPLE = 100e-9
RAMP = 10e-3
RAMP_STOP = 12.2e-3
SETTLE = 20e-6
UNTRIMMED_OFFSET = 30e-3
PAST_RANGE = 1.2
LOSS_WAIT = 10e-6
BAND_TOLERANCE = 2e6
MIDDLE_CODE = 128
TIE_CODES = 4
SEGMENT = 1e-3
WANDER = 100e-6
CURVE_BANDS = 2
BAND_POINTS = (15, 10, 5, 0)
CURVE_CODES = (0, 64, 128, 192, 255)
FIRST_EDGE = 0.5e-9
PULSES = 14
QUIET_PERIODS = 3
ENABLE_EDGE = 50e-12
VDAC_POLE = 1e6
TRIM_STEP = 2e-3
# The band-search placement's held curves at the typical corner alone, where the locked bench checks the
# drift rows' held curves against the whole top level on transistors.
SEARCH_CORNERS = ("tt",)
# Locked tank decks: pulses after the quiet periods, the last pulses read, and the largest spread of the centre
# front end's held voltage over them. Started at its map's lock point, a run at tt settles within a few pulses,
# but at ss, -40 C, in band 5 at code 192, 7.7 MHz from 24 x fref, the held voltage still moved 0.2 mV a pulse
# after 24 pulses, 2.8 mV over the last 6.
TANK_LOCKED_PULSES = 32
TANK_LOCKED_READ = 6
TANK_LOCKED_SPREAD = 1e-3
OFFSETS = (("plus", UNTRIMMED_OFFSET), ("minus", -UNTRIMMED_OFFSET))
# model runs at once, one thread each
MODEL_THREADS = 10
# Each front end's instance and the sign that takes its held voltage to the frame of outp - outn: the centre
# front end reads outn - outp, as wired in loiva_top.
FRONT_ENDS = {"centre": ("xsamp", -1.0), "quad": ("xquad", 1.0)}


# Environment
class Environment:
    def __init__(self, case=None, bench="model"):
        self.case = case
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            if case is None:
                self.header = Path(os.environ["SIGNOFF_HEADER"])
                self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
                self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            sys.exit(f"{bench}: signoff environment incomplete ({error})")
        if case is None:
            for path in (self.header, self.netlist):
                if not path.is_file():
                    sys.exit(f"{bench}: missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = 0.0


class Share:
    """One thread's view of the environment, with CPU seconds of its own."""

    def __init__(self, env):
        self.__dict__.update(vars(env))
        self.cpu = 0.0


class Lines:
    """Standard output that writes whole lines at once, so that the lines that several threads print never mix."""

    def __init__(self, stream):
        self.stream = stream
        self.guard = threading.Lock()
        self.pending = threading.local()

    def write(self, text):
        *lines, rest = (getattr(self.pending, "text", "") + text).split("\n")
        self.pending.text = rest
        if lines:
            with self.guard:
                self.stream.write("".join(line + "\n" for line in lines))
        return len(text)

    def flush(self):
        with self.guard:
            self.stream.flush()


def whole_lines():
    """Standard output as Lines, once."""
    if not isinstance(sys.stdout, Lines):
        sys.stdout = Lines(sys.stdout)


def run(env, parameters, stimulus, label):
    try:
        result = model.run(parameters, stimulus, env.folder, label)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        sys.exit(f"model: {error}")
    env.cpu += result.seconds
    return result


# Worst code placement
def candidates(parameters, temperature, shift):
    """(distance from mid-code, band, code) of each band whose nearest code reaches 24 x fref within the band
    tolerance, nearest mid-code first; band search keeps the first."""
    codes = np.arange(256)
    found = []
    for band in range(16):
        detune = np.array([parameters.detune(band, code, temperature) for code in codes]) + shift
        code = int(np.argmin(np.abs(detune)))
        if abs(detune[code]) <= BAND_TOLERANCE:
            found.append((abs(code - MIDDLE_CODE), band, code))
    return sorted(found)


def band_search_placement(parameters, temperature):
    """Band and code that band search keeps at a temperature with no tank shift."""
    found = candidates(parameters, temperature, 0.0)
    if not found:
        raise ValueError(f"no band reaches 24 x fref at {temperature:g} C")
    return found[0][1], found[0][2]


def curve_code(code):
    """The curve code nearest a code."""
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} is outside the DAC")
    return min(CURVE_CODES, key=lambda each: abs(each - code))


def with_offset(parameters, samplers, offset):
    """The parameters with samplers whose centre front end carries offset (V) more of untrimmed offset."""
    moved = dataclasses.replace(samplers, centre_offset=tuple(value + offset for value in samplers.centre_offset))
    return dataclasses.replace(parameters, samplers=moved)


def worst_shift(parameters, start, end):
    """Tank shift (Hz) that leaves the code as far toward the end that the drift drives it as band search allows.

    The shift stands for a spread of the tank's centre frequency and moves every band alike. A placement
    counts only where its band is nearer mid-code than any other by a few codes, since band search judges
    the bands by their counts at mid-code and can take either of two that nearly tie.
    """
    found = candidates(parameters, start, 0.0)
    if not found:
        raise ValueError(f"no band reaches 24 x fref at {start:g} C")
    _, band, code = found[0]
    drift = parameters.detune(band, code, end) - parameters.detune(band, code, start)
    toward = -np.sign(drift)
    step = abs(parameters.detune(max(band - 1, 0), MIDDLE_CODE, start) - parameters.detune(min(band + 1, 15), MIDDLE_CODE, start))
    best = None
    for shift in np.linspace(-step, step, 241):
        found = candidates(parameters, start, shift)
        if not found or (len(found) > 1 and found[1][0] - found[0][0] < TIE_CODES):
            continue
        score = toward * (found[0][2] - MIDDLE_CODE)
        if best is None or score > best[0]:
            best = (score, shift, found[0][1:])
    if best is None:
        raise ValueError("no tank shift gives a clear band choice")
    return best[1], best[2], toward


# Figures from waves
def window(result, start, stop):
    time = result.waves["time"]
    return (time >= start) & (time <= stop)


def slips(phase, lock_point):
    """Changes of lock point, a half cycle apart, in a phase trace."""
    index = np.round((phase - lock_point) / np.pi)
    return int(np.count_nonzero(np.diff(index)))


def rises(level):
    high = level > 0.5
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def ramp(env, parameters, start, end, label, placement="worst"):
    """Cold start at one temperature end, then the 165 C ramp from lock, with the code placed worst by a tank shift
    or, with placement "search", where band search places it with no tank shift. A ramp that never locks
    returns None."""
    if placement == "worst":
        shift, (band, code), _ = worst_shift(parameters, start, end)
    elif placement == "search":
        shift = 0.0
        band, code = band_search_placement(parameters, start)
    else:
        raise ValueError(f"no placement {placement}")
    print(f"{label}: tank shifted {shift / 1e6:.2f} MHz, band search expected to keep band {band} code {code}", flush=True)
    up, down = parameters.lock_range()
    middle = (up - down) / 2
    half = (up + down) / 2

    # The ramp starts where lock first rises, through a latch on the logic's lock output.
    stimulus = model.Stimulus(
        stop=RAMP_STOP, logic=model.Sequence(), max_step=MAX_STEP, sample=SAMPLE,
        temperature=None, frequency_offset=[(0.0, shift)], start_phase=np.pi / 3,
        ramp=(start, end, RAMP), stop_after_lock=RAMP + SETTLE,
    )
    result = run(env, parameters, stimulus, label)
    waves = result.waves
    time = waves["time"]
    ramping = waves["v(ramp_on)"] > 0.5
    if not ramping.any():
        print(f"{label}: never locked, so the ramp never started; at the end of the run the sequencer is in state "
              f"{waves['v(state)'][-1]:.0f} with fail {waves['v(fail)'][-1]:.0f}, band {waves['v(band)'][-1]:.0f}, "
              f"code {waves['v(code)'][-1]:.1f}, trim {waves['v(trim)'][-1]:.0f}", flush=True)
        return None
    began = time[np.argmax(ramping)]
    done = began + RAMP
    if done > time[-1]:
        sys.exit(f"model: {label} locked at {began * 1e6:.0f} us, too late for the whole ramp")
    inside = window(result, began, done)
    first = int(np.argmax(inside))
    print(f"{label}: locked at {began * 1e6:.1f} us in band {waves['v(band)'][first]:.0f} code {waves['v(code)'][first]:.1f}"
          f" trim {waves['v(trim)'][first]:.0f}", flush=True)

    detune = waves["v(detune)"][inside] * 1e6
    centring = np.abs(detune - middle) / half
    slipped = max(slips(waves["v(phase)"][inside], waves["v(phase)"][first]), rises(waves["v(lol)"][inside]))
    figures = {"detune_max": float(centring.max()), "slips": slipped,
               "code_start": float(waves["v(code)"][first]), "code_end": float(waves["v(code)"][inside][-1])}

    # spur estimate 20 log(df / fref) along the ramp, worst in each millisecond
    segments = []
    for index in range(int(round(RAMP / SEGMENT))):
        part = window(result, began + index * SEGMENT, began + (index + 1) * SEGMENT)
        worst = np.max(np.abs(waves["v(detune)"][part])) * 1e6
        segments.append(20 * np.log10(max(worst, 1.0) / parameters.reference))
    figures["spur"] = segments

    # tracking dither: the worst 100 us of phase wander along the ramp, each window's drift taken off
    figures["wander_s"] = measure.wander_pp_s(time, waves["v(phase)"], began, done,
                                              model.HARMONIC * parameters.reference, window=WANDER)
    return figures


def loss_of_lock(env, parameters, temperature, sign, label):
    """Cold start at a temperature, then, once locked, a tank step to 20 % past the lock range; time to the flag."""
    up, down = parameters.lock_range()
    middle = (up - down) / 2
    target = PAST_RANGE * (up if sign > 0 else -down)
    stimulus = model.Stimulus(stop=RAMP_STOP, logic=model.Sequence(), max_step=MAX_STEP, sample=SAMPLE,
                              temperature=[(0.0, temperature)], start_phase=np.pi / 3,
                              kick=(SETTLE, target - middle), stop_after_lock=SETTLE + LOSS_WAIT)
    result = run(env, parameters, stimulus, label)
    waves = result.waves
    time = waves["time"]
    if not np.any(waves["v(ramp_on)"] > 0.5):
        print(f"{label}: the cold start never locked", flush=True)
        return {"lock_us": None, "reached": 0.0, "delay_us": None, "band": 0, "code": 0, "trim": 0}
    locked = time[np.argmax(waves["v(ramp_on)"] > 0.5)]
    step = locked + SETTLE
    before_step = int(np.searchsorted(time, step)) - 1
    reached = float((waves["v(detune)"][before_step] * 1e6 + target - middle) / (up if sign > 0 else down))
    flagged = (time > step) & (waves["v(lol)"] > 0.5)
    before = window(result, locked, step)
    if np.any(waves["v(lol)"][before] > 0.5):
        sys.exit(f"model: {label} raised loss of lock before the step")
    delay = (time[np.argmax(flagged)] - step) if flagged.any() else None
    return {"lock_us": locked * 1e6, "reached": abs(reached), "delay_us": None if delay is None else delay * 1e6,
            "band": float(waves["v(band)"][before_step]), "code": float(waves["v(code)"][before_step]),
            "trim": float(waves["v(trim)"][before_step])}


# Block fits
def tank_table(env, deck, temp, transfer):
    """Frequencies over band and tuning voltage at one temperature, in the simulator's frame at the tank bench's step.

    A few bands are run at mid-code and 1 / f^2, which is linear in the bank's capacitance, is fitted over the band
    code for band search. The bands nearest 24 x fref are run over the whole curve, and the others take the shape of
    the nearest of them, scaled as f cubed. The vtune axis is the corner temperature's DAC output at each code,
    so the DAC's own drift is carried in the table.
    """
    sweep = osc.Sweep(env, deck, temp, transfer, name=f"model_t{osc.label_of(temp)}")
    # down the bank, so that every run gains amplitude and settles quickly
    sweep.settle(sweep.case(BAND_POINTS[0], MIDDLE_CODE))
    points = osc.band_chains(sweep, BAND_POINTS, (MIDDLE_CODE,))
    bands = np.arange(16)
    inverse = np.polyfit(BAND_POINTS, [points[(band, MIDDLE_CODE)] ** -2 for band in BAND_POINTS], 2)
    middle = np.polyval(inverse, bands) ** -0.5
    target = model.HARMONIC * model.F_REF
    near = sorted(int(band) for band in sorted(bands, key=lambda band: abs(middle[band] - target))[:CURVE_BANDS])
    curves = osc.band_chains(sweep, near, CURVE_CODES)
    for band in near:
        middle[band] = curves[(band, MIDDLE_CODE)]
    rows = np.zeros((16, len(CURVE_CODES)))
    for band in bands:
        nearest = min(near, key=lambda other: abs(other - band))
        shape = np.array([curves[(nearest, code)] for code in CURVE_CODES])
        rows[band] = middle[band] + (shape - curves[(nearest, MIDDLE_CODE)]) * (middle[band] / curves[(nearest, MIDDLE_CODE)]) ** 3
    print(f"model: tank at {temp:g} C, bands {BAND_POINTS} at mid-code, curves of bands {near}", flush=True)

    # back to the simulator's own frame, which the loop decks share at this step
    readings = {**points, **curves}
    return simulator_frame(rows), sweep, {case: simulator_frame(value) for case, value in readings.items()}


def simulator_frame(frequency):
    """Frequency as the trapezoidal rule at the tank bench's step runs it."""
    step = tank.MAX_STEP
    return np.arctan(np.pi * np.asarray(frequency) * step) / (np.pi * step)


def pulsed_deck(deck, sweep, case, label, period, stop, injected, first_edge=FIRST_EDGE, inject_from=None,
                holds=False):
    """Tank deck with the pulse generator running and the front ends toggling; the injector is driven by the
    pulse, or held off for the unpulsed reference. inject_from (s) holds the pulse generator's inj_en low until
    then. holds saves the front ends' hold nodes."""
    ic = tank.shifted(*sweep.states[case], sweep.ops[case], sweep.pairs)
    saves = ["outp", "outn", "pulse"]
    if holds:
        saves += [f"{instance}.{node}" for instance, _ in FRONT_ENDS.values() for node in ("hold_p", "hold_n")]
    text = deck.transient(label, sweep.temp, case, stop, 0.0, ic, saves)
    pulsegen = tank.instance("xpulsegen", "loiva_pulsegen", deck.port_list("loiva_pulsegen"),
                             {"ref": "ref", "rstn": "vdd", "inj_en": "vdd" if inject_from is None else "inj_en", "gate": "0",
                              "samp_en": "vdd", "pulse": "pulse", "pulse_b": "pulse_b", "trkc": "trkc",
                              "trkq": "trkq", "dclk": "dclk", "clk62": "clk62", "vdd": "vdd", "vss": "0"})
    injector = tank.instance("xinj", "loiva_inj", deck.port_list("loiva_inj"),
                             {"outp": "outp", "outn": "outn", "pulse": "pulse", "pulse_b": "pulse_b", "vss": "0"})
    enable = [] if inject_from is None else [
        f"vinj_en inj_en 0 pwl(0 0 {inject_from:.6e} 0 {inject_from + ENABLE_EDGE:.6e} {{vdd}})"]
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "xinj" and injected:
            line = injector
        elif words and words[0] in ("xsamp", "xquad"):
            line = " ".join({"trk": "trkc" if words[0] == "xsamp" else "trkq"}.get(word, word) for word in words)
        elif words and words[0] == "vtrk":
            continue
        elif line.strip() == ".control":
            lines += [
                "* reference through 50 ohm with real edges, and the pulse generator",
                f"vref ref_source 0 pulse(0 {{vdd}} {first_edge:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})",
                "rref ref_source ref 50",
                *enable,
                pulsegen,
                *tank.wire_loads(deck.top, {"pulse", "pulse_b", "dclk", "clk62"}),
                "",
            ]
        lines.append(line)
    return "\n".join(lines) + "\n"


def per_pulse(env, deck, sweep, band, code, free, prefix="model"):
    """Per-pulse map from pulsed runs of the tank with the pulse generator and injector. Each run's reference walks
    the tank's phase over the half cycle, and further runs fill the gaps that the first one leaves
    (loiva/fit.py cover).

    The front ends toggle from the first reference edge, and the injector starts only after QUIET_PERIODS, since
    the loads' coupling nodes take a few ns to settle after the restart and the tank drifts meanwhile. The phase
    that each pulse takes is read against the tank's own frequency over the last two quiet periods.
    """
    case = sweep.case(band, code)
    sweep.prepare([case])

    # a short quiet run for the first walk's period, the front ends toggling
    period = (model.HARMONIC - fit.GOLDEN_SHARE / 2) / free
    label = f"{prefix}_unpulsed"
    stop = FIRST_EDGE + 2.2 * period
    log, seconds = tank.run(env.folder, label, pulsed_deck(deck, sweep, case, label, period, stop, False))
    env.cpu += seconds
    result = waves.read_wrdata(env.folder / f"{label}.txt")
    estimate = measure.frequency(result["time"], result["v(outp)"] - result["v(outn)"], FIRST_EDGE + period,
                                 result["time"][-1])
    runs = []

    def pulsed(start, rotation):
        """One pulsed run; start, the first pulse's phase, is set by delaying the reference from the first run's."""
        period = (model.HARMONIC - rotation / 2) / estimate
        delay = 0.0 if start is None else reference_delay(start, anchor_of(runs[0]), period, np.pi)
        label = f"{prefix}_pulses{len(runs) + 1}"
        print(f"running {label}", flush=True)
        edge = FIRST_EDGE + delay
        inject_from = edge + (QUIET_PERIODS - 0.25) * period
        stop = edge + (QUIET_PERIODS + PULSES) * period + 0.3e-9
        text = pulsed_deck(deck, sweep, case, label, period, stop, True, edge, inject_from, holds=True)
        log, seconds = tank.run(env.folder, label, text)
        env.cpu += seconds
        result = waves.read_wrdata(env.folder / f"{label}.txt")
        time = result["time"]
        injected = result["v(outp)"] - result["v(outn)"]
        edges = lock.pulse_edges(time, result["v(pulse)"], env.vdd / 2, start=inject_from)
        if len(edges) < PULSES or edges[0][0] > inject_from + period:
            raise ValueError(f"{label}: {len(edges)} pulses after the injector's enable, {PULSES} expected")
        toggling = measure.frequency(time, injected, edge + (QUIET_PERIODS - 2) * period, edge + QUIET_PERIODS * period)

        # The quiet tank runs at the toggling frequency, anchored at the last zero before the first pulse.
        zeros = measure.crossings(time, injected, 0.0, "rise")
        anchor = zeros[zeros < edges[0][0]][-1]
        reference = np.sin(2 * np.pi * toggling * (time - anchor))
        theta, correction, _ = lock.per_pulse_map(time, injected, reference, edges)
        swing = measure.amplitude(time, injected, edge + (QUIET_PERIODS - 2) * period, edges[0][0])
        held = {name: held_at(result, name, edges[:len(theta)]) for name in FRONT_ENDS}
        runs.append(dict(theta=theta, swing=swing, toggling=toggling, period=period, held=held))
        print(f"{label}: {seconds:.0f} s, {tank.time_points(log)} time points, quiet tank {toggling / 1e6:.3f} MHz "
              f"({estimate / 1e6:.3f} MHz in the short run)", flush=True)
        return theta, correction

    theta, correction, walks = fit.cover(pulsed, report=lambda line: print(f"{prefix}: {line}", flush=True))
    if prefix == "model":
        print(f"map_walks = {walks}")
        print(f"quiet_mhz = {runs[0]['toggling'] / 1e6:.3f}")
    held = {name: np.concatenate([run["held"][name] for run in runs]) for name in FRONT_ENDS}
    if any(len(values) != len(theta) for values in held.values()):
        raise ValueError("the held voltages do not pair with the map's pulses")
    return theta, correction, runs[0]["swing"], runs[0]["toggling"], held, anchor_of(runs[0])


def anchor_of(run):
    """The first walk's first phase (rad), reference period (s) and quiet tank frequency (Hz), which place the
    first pulse of a later run on the same deck."""
    return dict(theta=float(run["theta"][0]), period=run["period"], toggling=run["toggling"])


def reference_delay(start, anchor, period, cycle=2 * np.pi):
    """Delay (s) of the reference's first edge after FIRST_EDGE that puts the first pulse of a run at period (s)
    at the tank phase start (rad), modulo cycle, on the deck of anchor (anchor_of).

    The tank phase at the first pulse grows with the delay, and with QUIET_PERIODS times the change of period
    from the first walk's. A cycle of pi serves the map, which repeats every half cycle; the held voltages do not.
    """
    values = (start, anchor["theta"], anchor["period"], anchor["toggling"], period, cycle)
    if not (np.all(np.isfinite(values)) and anchor["toggling"] > 0 and period > 0 and cycle > 0):
        raise ValueError(f"no reference delay from a phase of {start}, a period of {period} and {anchor}")
    omega = 2 * np.pi * anchor["toggling"]
    lead = omega * QUIET_PERIODS * (period - anchor["period"])
    return float(np.mod(start - anchor["theta"] - lead, cycle) / omega)


def held_at(result, name, edges):
    """Held voltage of the front end name at each pulse, read as the lock bench reads it, in the frame of
    outp - outn."""
    label, sign = FRONT_ENDS[name]
    return sign * lock.read_held(result["time"], result[f"v({label}.hold_p)"], result[f"v({label}.hold_n)"], edges)


def hold_instants(theta, held, middle, frequency):
    """Where the front ends hold, from their held voltages against theta.

    The centre's held voltage is fitted with its first and third harmonics (loiva/fit.py fit_held), and the model
    takes the sine that meets it and its slope at the lock point in the middle of the range, where the loop
    decides; the quad front end only names the lock point, so its first harmonic (loiva/lock.py held_phase)
    serves. Each hold instant is after the pulse centre (rad and s). The centre's first harmonic, as the lock
    bench fits it, is returned for comparison.
    """
    if middle is None or not np.isfinite(middle) or not frequency > 0:
        raise ValueError(f"no lock point ({middle}) or tank frequency ({frequency}) for the hold instants")
    omega = 2 * np.pi * frequency
    first = {name: lock.held_phase(theta, held[name]) for name in FRONT_ENDS}
    first_residuals = {name: float(np.sqrt(np.mean((held[name] - first[name][2]
                                                     - first[name][0] * np.sin(np.asarray(theta) + first[name][1])) ** 2)))
                       for name in FRONT_ENDS}
    centre = fit.fit_held(theta, held["centre"])
    amplitude, phase = centre.sine_at(middle)
    phase = float(np.angle(np.exp(1j * phase)))
    return dict(
        middle=middle,
        first=first,
        first_residuals=first_residuals,
        centre_fit=centre,
        amplitude=amplitude,
        centre_phase=phase,
        quad_phase=first["quad"][1],
        centre_offset=centre.offset,
        quad_offset=first["quad"][2],
        centre_s=phase / omega,
        quad_s=first["quad"][1] / omega,
        zero_s=-middle / omega,
        skew_s=float(np.angle(np.exp(1j * (middle + phase)))) / omega,
        skew_v=centre.odd(middle),
        first_centre_s=first["centre"][1] / omega,
        first_skew_v=first["centre"][0] * np.sin(middle + first["centre"][1]),
    )


def measured_samplers(holds, middle=None):
    """Samplers that hold where the front ends were measured to (hold_instants), holds being those figures at each
    temperature (C); one temperature serves the whole range. The model's held voltages are in the frame of
    outp - outn, and the centre comparator reads outn - outp, so the centre's held offset enters its decision with
    the opposite sign.

    The model runs one per-pulse map, the corner's, whose lock point in the middle of the range is middle (rad),
    while each temperature's held curve was measured against its own map. Each curve is moved by the difference of
    the two middles, so that at the model's middle it holds what that temperature holds at its own: the held
    voltage and slope where the loop decides, which set how far the trimmed loop sits from the middle.
    """
    temperatures = sorted(holds)
    if not temperatures:
        raise ValueError("no hold instants measured")
    found = [holds[temperature] for temperature in temperatures]
    moves = [0.0 if middle is None else each["middle"] - middle for each in found]
    if not np.all(np.isfinite(moves)):
        raise ValueError(f"no finite lock point to place the held curves on ({middle})")
    if len(temperatures) == 1:
        temperatures, found, moves = list(TEMPERATURE_ENDS), found * 2, moves * 2
    return model.Samplers(amplitude=[each["amplitude"] for each in found],
                          centre_phase=[each["centre_phase"] + move for each, move in zip(found, moves)],
                          quad_phase=[each["quad_phase"] + move for each, move in zip(found, moves)],
                          centre_offset=[-each["centre_offset"] for each in found],
                          quad_offset=[each["quad_offset"] for each in found],
                          trim_step=TRIM_STEP, temperatures=temperatures)


def report_holds(holds, swing, suffix=""):
    """The hold figures of one temperature, suffix naming it."""
    centre = holds["centre_fit"]
    amplitudes = [np.hypot(*centre.coefficients[1 + 2 * index:3 + 2 * index]) for index in range(len(centre.harmonics))]
    print(f"model{suffix}: centre front end's held voltage in the frame of outp - outn: offset {centre.offset * 1e3:+.2f} mV, "
          + ", ".join(f"harmonic {k} {amplitude * 1e3:.1f} mV" for k, amplitude in zip(centre.harmonics, amplitudes))
          + f", fit residual {centre.residual * 1e3:.2f} mV rms (schematic, tank deck)", flush=True)
    for name, (amplitude, phase, offset) in holds["first"].items():
        print(f"model{suffix}: {name} front end's first harmonic {amplitude * 1e3:.1f} mV sin(theta {np.degrees(phase):+.2f} deg) "
              f"{offset * 1e3:+.2f} mV, fit residual {holds['first_residuals'][name] * 1e3:.2f} mV rms", flush=True)
    print(f"model{suffix}: the centre holds as {holds['amplitude'] * 1e3:.1f} mV sin(theta {np.degrees(holds['centre_phase']):+.2f} deg)"
          f" at the middle of the range, {np.degrees(holds['middle']):.2f} deg", flush=True)
    print(f"model_hold_centre_ps{suffix} = {holds['centre_s'] * 1e12:.2f}")
    print(f"model_hold_quad_ps{suffix} = {holds['quad_s'] * 1e12:.2f}")
    print(f"model_hold_zero_ps{suffix} = {holds['zero_s'] * 1e12:.2f}")
    print(f"model_hold_skew_ps{suffix} = {holds['skew_s'] * 1e12:.2f}")
    print(f"model_hold_skew_mv{suffix} = {holds['skew_v'] * 1e3:.1f}")
    print(f"model_hold_gain{suffix} = {holds['amplitude'] / swing:.3f}")
    print(f"model_hold_centre_offset_mv{suffix} = {holds['centre_offset'] * 1e3:.2f}")
    print(f"model_hold_quad_offset_mv{suffix} = {holds['quad_offset'] * 1e3:.2f}")
    print(f"model_hold_residual_mv{suffix} = {centre.residual * 1e3:.2f}")
    print(f"model_hold_first_harmonic_centre_ps{suffix} = {holds['first_centre_s'] * 1e12:.2f}")
    print(f"model_hold_first_harmonic_skew_mv{suffix} = {holds['first_skew_v'] * 1e3:.1f}")


def case_free(sweep, readings, placed, name):
    """Band, curve code and idle frequency of a per-pulse case at placed (band, code), at the curve code nearest
    it. A band that the temperature's readings did not run over the curve codes is run first, on the sweep."""
    band = int(placed[0])
    if not all((band, code) in readings for code in CURVE_CODES):
        readings.update({case: float(simulator_frame(value))
                         for case, value in osc.band_chains(sweep, [band], CURVE_CODES).items()})
    code = curve_code(placed[1])
    free = readings[(band, code)]
    print(f"{name}: per-pulse case band {band} code {code}, {free / 1e6:.2f} MHz idle in the simulator's frame",
          flush=True)
    return band, code, free


def walked_case(env, deck, sweep, band, code, free, name, on_map=None):
    """Per-pulse map and hold instants from a per-pulse run at band and code, the held curve read at the middle of
    the lock range of that run's own map and its value there taken from a locked tank deck (held_at_lock). name
    labels the runs and figures; on_map, a function, is called with the case's band, code and map before its
    locked tank deck runs. The sweep is only read, so the cases of one temperature run at once."""
    theta, correction, swing, toggling, held, anchor = per_pulse(env, deck, sweep, band, code, free, prefix=name)
    pulse_map = fit.fit_map(theta, correction, 1 / model.F_REF)
    middle = pulse_map.lock_point((pulse_map.range_up() - pulse_map.range_down()) / 2)
    print(f"{name}: per-pulse map from {len(theta)} pulses, {swing * 1e3:.0f} mV of tank swing, lock range "
          f"+{pulse_map.range_up() / (2e6 * np.pi):.2f} / -{pulse_map.range_down() / (2e6 * np.pi):.2f} MHz, lock point "
          f"at its middle {np.degrees(middle):.1f} deg", flush=True)
    if on_map is not None:
        on_map(dict(band=band, code=code, map=pulse_map))
    holds = hold_instants(theta, held, middle, toggling)
    report_holds(holds, swing, name[len("model"):])
    plan = locked_plan(deck, sweep, band, code, pulse_map, toggling, anchor, name)
    return dict(band=band, code=code, map=pulse_map, holds=held_at_lock(env, plan, holds))


# Locked tank decks
def settled_tail(values, count, spread):
    """The last count of values, their mean and spread, and whether the spread stays within spread."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or count < 2 or len(values) < count:
        raise ValueError(f"{np.size(values)} held voltages, {max(count, 2)} needed for a settled one")
    tail = values[-count:]
    if not np.all(np.isfinite(tail)):
        raise ValueError("a held voltage that is not finite")
    found = float(np.ptp(tail))
    return dict(held=tail, mean=float(np.mean(tail)), spread=found, settled=found <= spread)


def with_locked_held(holds, locked):
    """The hold figures (hold_instants) with the centre's offset set so that its curve holds locked (V, outp -
    outn) at the middle of the range. The odd part and its slope stay the walk's, and the walk's own value there
    is kept as walk_held."""
    if locked is None or not np.isfinite(locked):
        raise ValueError(f"no locked held voltage ({locked})")
    walk = holds["centre_offset"] + holds["skew_v"]
    return {**holds, "centre_offset": float(locked - holds["skew_v"]), "walk_held": float(walk),
            "locked_held": float(locked)}


def locked_plan(deck, sweep, band, code, pulse_map, toggling, anchor, name):
    """The decks of a tank deck locked at the middle of the lock range of pulse_map, from the walks' deck at band
    and code, written at once from the sweep's state, so that they run the same on any thread.

    The reference period sets the quiet tank's detuning from 24 x fref to the map's middle of the range, and the
    first pulse lands at the map's lock point there (anchor, from the first walk). The second deck has the
    reference half a tank cycle later, for a run that locked at the other lock point.
    """
    up, down = pulse_map.range_up() / (2 * np.pi), pulse_map.range_down() / (2 * np.pi)
    middle = (up - down) / 2
    theta = pulse_map.lock_point(2 * np.pi * middle)
    if theta is None:
        sys.exit(f"model: {name}: the map has no lock point at {middle / 1e6:+.3f} MHz")
    period = model.HARMONIC / (toggling - middle)
    delay = reference_delay(theta, anchor, period)
    case = sweep.case(band, code)
    sweep.prepare([case])
    runs = []
    for attempt in range(2):
        label = f"{name}_locked{attempt + 1}"
        edge = FIRST_EDGE + delay + attempt * 0.5 / toggling
        inject_from = edge + (QUIET_PERIODS - 0.25) * period
        stop = edge + (QUIET_PERIODS + TANK_LOCKED_PULSES) * period + 0.3e-9
        text = pulsed_deck(deck, sweep, case, label, period, stop, True, edge, inject_from, holds=True)
        runs.append(dict(label=label, text=text, inject_from=inject_from, phase=np.degrees(theta) + 180 * attempt))
    return dict(name=name, middle=middle, period=period, runs=runs)


def locked_tank(env, plan):
    """The centre front end's held voltage (held_at) in the tank deck of plan (locked_plan). A run whose quad front
    end holds a negative voltage at its last pulse has locked at the other lock point, a half cycle away, and the
    second deck runs. A second run there, or a held voltage that has not settled, stops the bench."""
    name, middle = plan["name"], plan["middle"]
    cpu = 0.0
    for attempt, deck_run in enumerate(plan["runs"]):
        label = deck_run["label"]
        print(f"running {label}: {TANK_LOCKED_PULSES} pulses at {middle / 1e6:+.3f} MHz of detuning, first pulse at "
              f"{deck_run['phase']:.1f} deg", flush=True)
        try:
            log, seconds = tank.run(env.folder, label, deck_run["text"])
            result = waves.read_wrdata(env.folder / f"{label}.txt")
            edges = lock.pulse_edges(result["time"], result["v(pulse)"], env.vdd / 2, start=deck_run["inject_from"])
            if len(edges) < TANK_LOCKED_PULSES:
                raise ValueError(f"{len(edges)} pulses after the injector's enable, {TANK_LOCKED_PULSES} expected")
            centre = held_at(result, "centre", edges[:TANK_LOCKED_PULSES])
            quad = held_at(result, "quad", edges[:TANK_LOCKED_PULSES])
        except (tank.SimulationError, ValueError, KeyError) as error:
            sys.exit(f"model: {label}: {error}")
        env.cpu += seconds
        cpu += seconds
        print(f"{label}: {seconds:.0f} s, centre held " + " ".join(f"{value * 1e3:.1f}" for value in centre)
              + f" mV at each pulse, quad {quad[-1] * 1e3:+.1f} mV at the last", flush=True)
        if quad[-1] > 0:
            break
        print(f"{label}: quad holds a negative voltage, so the run locked at the other lock point", flush=True)
    else:
        sys.exit(f"model: {name}: both locked tank decks locked at the other lock point, a half cycle from the map's")
    found = settled_tail(centre, TANK_LOCKED_READ, TANK_LOCKED_SPREAD)
    if not found["settled"]:
        sys.exit(f"model: {name}: the locked tank deck's centre held voltage spreads {found['spread'] * 1e3:.2f} mV "
                 f"over its last {TANK_LOCKED_READ} pulses, more than {TANK_LOCKED_SPREAD * 1e3:g} mV")
    return dict(found, runs=attempt + 1, cpu=cpu, middle=middle, reference=1 / plan["period"])


def held_at_lock(env, plan, holds):
    """The hold figures with the centre's curve meeting the held voltage of the locked tank deck of plan
    (locked_plan) at the middle of the range, and the figures of that deck, labelled by the plan's name."""
    name = plan["name"]
    locked = locked_tank(env, plan)
    found = with_locked_held(holds, locked["mean"])
    suffix = name[len("model"):]
    print(f"{name}: the centre front end holds {found['walk_held'] * 1e3:+.2f} mV at the middle of the range on the "
          f"walks' curve and {found['locked_held'] * 1e3:+.2f} mV in lock, so its curve's offset moves to "
          f"{found['centre_offset'] * 1e3:+.2f} mV", flush=True)
    print(f"walk_held_mv{suffix} = {found['walk_held'] * 1e3:.2f}")
    print(f"tank_locked_held_mv{suffix} = {found['locked_held'] * 1e3:.2f}")
    print(f"tank_locked_difference_mv{suffix} = {(found['locked_held'] - found['walk_held']) * 1e3:+.2f}")
    print(f"tank_locked_spread_mv{suffix} = {locked['spread'] * 1e3:.3f}")
    print(f"tank_locked_pulses{suffix} = {TANK_LOCKED_PULSES}")
    print(f"tank_locked_runs{suffix} = {locked['runs']}")
    print(f"tank_locked_cpu_s{suffix} = {locked['cpu']:.1f}")
    return found


def measured(env, corner_only=False, reduced=True, found=None, ends=True, on_placement=None, on_map=None):
    """Model parameters from short decks of the blocks at this corner.

    corner_only fits the tank at the corner's temperature alone, with no temperature slope, and takes the
    centre's held curve from the walks alone, for benches that settle at that temperature and run no drift
    ramp. Otherwise each held curve takes its value at the lock point from a locked tank deck (held_at_lock).
    reduced puts the tank loads in as their input stages. found, a dict, receives the band-search placement's
    cases and samplers (run_cases). ends=False leaves out the ends' worst placements, which the drift ramps
    alone use. on_placement, a function, is called with the band-search placement's band and curve code as soon as it
    is known, before its per-pulse cases run; on_map with each per-pulse case's key and map (run_cases).
    """
    deck = tank.Deck(env.header, env.netlist, env.vdd, reduced=reduced)
    temps = [env.temp] if corner_only else sorted({env.temp, *TEMPERATURE_ENDS})
    transfers = {}
    for temp in temps:
        transfers[temp], seconds = osc.transfer_at(env, deck, temp)
        env.cpu += seconds
    corner = transfers[env.temp]
    vtune_axis = corner[list(CURVE_CODES)]
    tables = {}
    sweeps = {}
    readings = {}
    table_temps = [env.temp] if corner_only else list(TEMPERATURE_ENDS)
    with ThreadPoolExecutor(max_workers=len(table_temps)) as pool:
        built = dict(zip(table_temps, pool.map(lambda temp: tank_table(Share(env), deck, temp, transfers[temp]),
                                               table_temps)))
    for temp, (table, sweep, reading) in built.items():
        tables[temp], sweeps[temp], readings[temp] = table, sweep, reading
    if corner_only:
        table = tables[env.temp]
        tank_model = model.Tank(vtune_axis, table, table.copy(), TEMPERATURE_ENDS)
    else:
        tank_model = model.Tank(vtune_axis, tables[TEMPERATURE_ENDS[0]], tables[TEMPERATURE_ENDS[1]], TEMPERATURE_ENDS)
        share = (env.temp - TEMPERATURE_ENDS[0]) / (TEMPERATURE_ENDS[1] - TEMPERATURE_ENDS[0])
        table = tables[TEMPERATURE_ENDS[0]] * (1 - share) + tables[TEMPERATURE_ENDS[1]] * share

    # per-pulse map at the corner temperature, in the band and code nearest 24 x fref
    sweep = sweeps.get(env.temp)
    if sweep is None:
        sweep = osc.Sweep(env, deck, env.temp, corner, name="model_corner")
        sweep.settle(sweep.case(BAND_POINTS[1], MIDDLE_CODE))
        sweeps[env.temp] = sweep
    vdac = model.Vdac(corner, VDAC_POLE)
    target = model.HARMONIC * model.F_REF
    band, index = np.unravel_index(np.argmin(np.abs(table - target)), table.shape)
    code = CURVE_CODES[index]
    # A case that the corner's own table ran keeps that run's reading and state. A second run after the table's
    # last case would start from a code far above it and read several MHz high before the loads settle.
    free = readings.get(env.temp, {}).get((int(band), code))
    if free is None:
        free = float(simulator_frame(sweep.frequency(int(band), code)))
    print(f"model: per-pulse case band {band} code {code}, {free / 1e6:.2f} MHz idle in the simulator's frame, "
          f"{table[band, index] / 1e6:.2f} MHz in the table", flush=True)
    print(f"case_band = {band}")
    print(f"case_code = {code}")
    print(f"case_table_mhz = {table[band, index] / 1e6:.3f}")
    print(f"case_idle_mhz = {free / 1e6:.3f}")
    theta, correction, swing, toggling, held, anchor = per_pulse(env, deck, sweep, int(band), code, free)
    cpu_counted = sum(each.cpu for each in sweeps.values())
    env.cpu += cpu_counted

    # The front ends toggle in every state after bias, so their shift of the tank joins the table.
    shift = toggling - free
    tank_model.cold += shift
    tank_model.hot += shift
    print(f"model: front ends toggling move the tank {shift / 1e6:+.2f} MHz from idle (schematic, tank deck)", flush=True)
    print(f"front_end_shift_mhz = {shift / 1e6:.3f}")
    pulse_map = fit.fit_map(theta, correction, 1 / model.F_REF)
    adler = fit.fit_model(pulse_map)
    middle = pulse_map.lock_point((pulse_map.range_up() - pulse_map.range_down()) / 2)
    print(f"model: per-pulse map from {len(theta)} pulses in band {band} code {code}, "
          f"{swing * 1e3:.0f} mV of tank swing, lock point at the middle of the range {np.degrees(middle):.1f} deg",
          flush=True)
    print("map coefficients (rad): " + ", ".join(f"{value:+.4f}" for value in pulse_map.coefficients), flush=True)

    # hold instants of both front ends at the corner's temperature, and for the drift ramps at both ends
    holds = {env.temp: hold_instants(theta, held, middle, toggling)}
    report_holds(holds[env.temp], swing)
    corner_key = (env.temp, int(band), code)
    cases = {corner_key: dict(band=int(band), code=code, map=pulse_map, holds=holds[env.temp])}
    readings.setdefault(env.temp, {})[(int(band), code)] = free
    if not corner_only:
        # the corner's locked tank deck, beside the other temperatures' cases
        corner_plan = locked_plan(deck, sweep, int(band), code, pulse_map, toggling, anchor, "model")
        corner_share = Share(env)
        corner_pool = ThreadPoolExecutor(max_workers=1)
        corner_locked = corner_pool.submit(held_at_lock, corner_share, corner_plan, holds[env.temp])
        # At an end other than the corner's, the front ends are run where the ramp from that end starts, since the
        # trim is found there.
        provisional = model.Parameters(tank=tank_model, vdac=vdac, samplers=model.Samplers(), adler=adler)
        plan = {temp: [] for temp in sorted({env.temp, *TEMPERATURE_ENDS})}
        for start, end in (TEMPERATURE_ENDS, TEMPERATURE_ENDS[::-1]) if ends else ():
            if start != env.temp:
                _, placed, _ = worst_shift(provisional, start, end)
                plan[start].append((placed, f"model_t{osc.label_of(start)}"))
        search = None
        if found is not None:
            placed = band_search_placement(provisional, TEMPERATURE_ENDS[0])
            search = (placed[0], curve_code(placed[1]))
            print(f"model_search: band search keeps band {placed[0]} code {placed[1]} at {TEMPERATURE_ENDS[0]:g} C with "
                  f"no tank shift; per-pulse cases at band {search[0]} code {search[1]} at "
                  + ", ".join(f"{temp:g}" for temp in plan) + " C", flush=True)
            for temp in plan:
                plan[temp].append((search, f"model_search_t{osc.label_of(temp)}"))
            if on_placement is not None:
                on_placement(*search)
        with corner_pool:
            run_cases(env, deck, sweeps, readings, cases, plan, on_map)
            holds[env.temp] = corner_locked.result()
        env.cpu += corner_share.cpu
        cases[corner_key]["holds"] = holds[env.temp]
        for start, end in (TEMPERATURE_ENDS, TEMPERATURE_ENDS[::-1]) if ends else ():
            if start != env.temp:
                placed = plan[start][0][0]
                holds[start] = cases[(start, int(placed[0]), curve_code(placed[1]))]["holds"]
        if found is not None:
            at = {temp: cases[(temp, *search)] for temp in plan}
            samplers = measured_samplers({temp: case["holds"] for temp, case in at.items()}, middle)
            found.update(dict(samplers=samplers, band=search[0], code=search[1], cases=at, middle=middle))
        env.cpu += sum(each.cpu for each in sweeps.values()) - cpu_counted
    print("model: the samplers take the measured hold instants at " + ", ".join(f"{temp:g}" for temp in sorted(holds))
          + " C", flush=True)
    samplers = measured_samplers(holds, middle)
    return model.Parameters(tank=tank_model, vdac=vdac, samplers=samplers, adler=adler, label=env.corner)


def run_cases(env, deck, sweeps, readings, cases, plan, on_map=None):
    """Per-pulse cases (walked_case) at each temperature of plan, {temp: [((band, code), name), ...]}, into cases,
    keyed (temp, band, curve code). A case already in cases is reused. First each temperature's bands not yet run
    over the curve codes run in order on its own sweep, the temperatures at once; then every new case runs at
    once, one thread each, every ngspice run on one thread. on_map, a function, is called with each case's key
    and a dict of its band, code and map: at once for a case already in cases, and for a new one as soon as its
    map is fitted."""
    if on_map is not None:
        for key, case in list(cases.items()):
            on_map(key, case)

    def placed_at(temp):
        new = []
        for placed, name in plan[temp]:
            key = (temp, int(placed[0]), curve_code(placed[1]))
            if key in cases or key in [entry[0] for entry in new]:
                print(f"{name}: the per-pulse case at band {key[1]} code {key[2]} is the one already run at {temp:g} C",
                      flush=True)
                continue
            band, code, free = case_free(sweeps[temp], readings.setdefault(temp, {}), placed, name)
            sweeps[temp].prepare([sweeps[temp].case(band, code)])
            new.append((key, band, code, free, name))
        return new

    def walk(entry):
        key, band, code, free, name = entry
        share = Share(env)
        mapped = None if on_map is None else (lambda case: on_map(key, case))
        return walked_case(share, deck, sweeps[key[0]], band, code, free, name, mapped), share.cpu

    temps = [temp for temp in plan if plan[temp]]
    if not temps:
        return
    before = sum(sweeps[temp].cpu for temp in temps)
    with ThreadPoolExecutor(max_workers=len(temps)) as pool:
        new = [entry for entries in pool.map(placed_at, temps) for entry in entries]
    spent = 0.0
    if new:
        with ThreadPoolExecutor(max_workers=len(new)) as pool:
            walked = list(pool.map(walk, new))
        for (key, *_), (case, _) in zip(new, walked):
            cases[key] = case
        spent = sum(cpu for _, cpu in walked)
    env.cpu += spent
    print(f"cases_cpu_s = {spent + sum(sweeps[temp].cpu for temp in temps) - before:.1f}")


def loss_delay(losses):
    """The slowest loss-of-lock flag (us) over the steps whose cold start locked, named up_* and down_* for the
    two directions; None where such a step raised no flag. Each direction needs one step that locked."""
    for direction in ("up", "down"):
        runs = [found for name, found in losses.items() if name.split("_")[0] == direction]
        if not any(found["lock_us"] is not None for found in runs):
            raise ValueError(f"no {direction} step's cold start locked")
    delays = [found["delay_us"] for found in losses.values() if found["lock_us"] is not None]
    if any(delay is None for delay in delays):
        return None
    return max(delays)


def ramp_plan(corner, samplers, search_samplers):
    """The drift ramps to run: (name, placement, start, end, offset, samplers), each ramp from each temperature
    end placed worst with both signs of the untrimmed offset, and at the corners that run the band-search
    placement the rising ramp placed there on its own samplers."""
    plan = []
    directions = ((TEMPERATURE_ENDS[0], TEMPERATURE_ENDS[1], "rising"), (TEMPERATURE_ENDS[1], TEMPERATURE_ENDS[0], "falling"))
    for sign, offset in OFFSETS:
        for start, end, direction in directions:
            plan.append((f"{direction}_worst_{sign}", "worst", start, end, offset, samplers))
    if corner in SEARCH_CORNERS:
        if search_samplers is None:
            raise ValueError(f"no band-search samplers at {corner}")
        start, end, direction = directions[0]
        for sign, offset in OFFSETS:
            plan.append((f"{direction}_search_{sign}", "search", start, end, offset, search_samplers))
    return plan


def main():
    parser = argparse.ArgumentParser(description="behavioural loop bench")
    parser.add_argument("--case", help="a parameter set (tests/cases/model_*.toml) in place of the block benches")
    arguments = parser.parse_args()
    whole_lines()
    env = Environment(arguments.case)

    # parameters at this corner
    search = {}
    if arguments.case:
        print(f"model: parameters from {arguments.case}, not from this corner's block benches", flush=True)
        parameters = model.load_case(arguments.case)
        if env.corner in SEARCH_CORNERS:
            print("model: the band-search ramps take the parameter set's samplers", flush=True)
            search["samplers"] = parameters.samplers
    else:
        parameters = measured(env, found=search if env.corner in SEARCH_CORNERS else None)
    fit_cpu = env.cpu
    up, down = parameters.lock_range()
    print(f"model: lock range +{up / 1e6:.2f} / -{down / 1e6:.2f} MHz, pull fit residual "
          f"{parameters.adler.pulse_map.residual * 1e3:.2f} mrad, rate fit residual {parameters.adler.residual * 1e3:.2f} mrad",
          flush=True)

    # loss of lock each way at the corner's temperature after a cold start, and the drift ramps from each
    # temperature end, each with either sign of the untrimmed offset, several runs at once
    try:
        plan = ramp_plan(env.corner, parameters.samplers, search.get("samplers"))
    except ValueError as error:
        sys.exit(f"model: {error}")
    steps = [(f"{name}_{sign}", direction, untrimmed) for sign, untrimmed in OFFSETS
             for name, direction in (("up", 1), ("down", -1))]

    def loss_task(step):
        share = Share(env)
        name, direction, untrimmed = step
        found = loss_of_lock(share, with_offset(parameters, parameters.samplers, untrimmed), env.temp, direction,
                             f"loss_{name}")
        return found, share.cpu

    def ramp_task(entry):
        share = Share(env)
        name, placement, start, end, untrimmed, samplers = entry
        print(f"ramp_{name}: {placement} placement, {start:g} to {end:g} C, {untrimmed * 1e3:+.0f} mV of untrimmed "
              "offset", flush=True)
        found = ramp(share, with_offset(parameters, samplers, untrimmed), start, end, f"ramp_{name}", placement)
        return found, share.cpu

    with ThreadPoolExecutor(max_workers=MODEL_THREADS) as pool:
        loss_futures = pool.map(loss_task, steps)
        ramp_futures = pool.map(ramp_task, plan)
        loss_runs = list(loss_futures)
        ramp_runs = list(ramp_futures)
    losses = {name: found for (name, *_), (found, _) in zip(steps, loss_runs)}
    env.cpu += sum(cpu for _, cpu in loss_runs)
    ramp_cpu = sum(cpu for _, cpu in ramp_runs)
    env.cpu += ramp_cpu

    for name, found in losses.items():
        if found["lock_us"] is None:
            continue
        flag = "none" if found["delay_us"] is None else f"{found['delay_us']:.3f} us"
        print(f"loss_{name}: locked at {found['lock_us']:.1f} us in band {found['band']:.0f} code {found['code']:.1f} "
              f"trim {found['trim']:.0f}; stepped to {found['reached']:.2f} of the range; flag after {flag}", flush=True)
    ramps = {}
    for (name, *_), (found, _) in zip(plan, ramp_runs):
        ramps[name] = found
        if found is None:
            continue
        print(f"ramp_{name}: code {found['code_start']:.1f} to {found['code_end']:.1f}, largest |dw - middle| / wL "
              f"{found['detune_max']:.3f}, {found['slips']} slips", flush=True)
        print(f"drift_detune_max_{name} = {found['detune_max']:.4f}")
        print(f"drift_slips_{name} = {found['slips']}")
        print(f"dither_pp_ps_{name} = {found['wander_s'] * 1e12:.4f}")
        for index, spur in enumerate(found["spur"]):
            print(f"spur_{name}_ms{index + 1}_dbc = {spur:.1f}")

    # figures, all from the model
    print("model: every figure below comes from the behavioural model fitted at this corner", flush=True)
    print(f"lock_up_mhz = {up / 1e6:.3f}")
    print(f"lock_down_mhz = {down / 1e6:.3f}")
    started = [found for name, found in losses.items() if name.startswith("up_") and found["lock_us"] is not None]
    if started:
        print(f"cold_start_us = {started[0]['lock_us']:.1f}")
    missing = [name for name, found in ramps.items() if found is None]
    print(f"drift_failures = {len(missing)}")
    if missing:
        # A ramp that never started has no drift, slips or dither to give, and the other ramps alone are not the row.
        print(f"model: no drift, slip, spur or dither figure, since the {', '.join(missing)} ramp"
              f"{'s' if len(missing) > 1 else ''} never locked", flush=True)
    else:
        print(f"drift_detune_max = {max(found['detune_max'] for found in ramps.values()):.4f}")
        print(f"drift_slips = {sum(found['slips'] for found in ramps.values())}")
        print(f"drift_spur_max_dbc = {max(max(found['spur']) for found in ramps.values()):.1f}")
        print(f"model: tracking dither is deterministic, the worst 100 us of phase wander in TRACK along all "
              f"{len(ramps)} ramps, sampled every 100 ns, apart from the random jitter estimate", flush=True)
        print(f"dither_pp_ps = {max(found['wander_s'] for found in ramps.values()) * 1e12:.4f}")
    try:
        delay = loss_delay(losses)
    except ValueError as error:
        print(f"model: no lol figure, since {error}", flush=True)
    else:
        unlocked = [name for name, found in losses.items() if found["lock_us"] is None]
        if unlocked:
            print(f"model: the cold start before the {', '.join(unlocked)} step never locked, so lol_us comes from "
                  "the other offset's step each way", flush=True)
        if delay is None:
            print(f"model: no loss-of-lock flag within {LOSS_WAIT * 1e6:.0f} us of a step", flush=True)
            print(f"lol_us = {LOSS_WAIT * 1e6:.1f}")
        else:
            print(f"lol_us = {delay:.3f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"ramp_cpu_s = {ramp_cpu:.1f}")
    print(f"model_cpu_s = {env.cpu:.1f}")


if __name__ == "__main__":
    main()
