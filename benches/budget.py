#!/usr/bin/env python3
# Noise budget bench: ISF from charge kicks, device noise from .noise, injection shaping and jitter

import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import osc  # noqa: E402
from loiva import budget, corner, environment, fit, measure, tank, waves  # noqa: E402

MIDDLE_CODE = 128
KICKS = 32
KICK_SPACING = 10
KICK_LEAD = 4
KICK_SHARE = 0.01
READ_CYCLES = 2
BIAS_POINTS = 12
LOW_BAND = (1e4, 1e8)
LOW_POINTS_PER_DECADE = 2
CARRIER = budget.F_CARRIER
RESULTS = "budget_spectra.csv"
# The differential ISF's power lies in its first harmonic and the common-mode ISF's in its second, so each mode's
# white noise is read where it mixes down from.
WHITE_AT = {"diff": CARRIER, "common": 2 * CARRIER}
# Sources by the deck's top-level instance; rtune and the vtune source stand in for the DAC's output in the tank
# deck, so the DAC's own deck gives the tuning noise.
GROUPS = {
    "tank": ("xcoil", "xbank", "xvar", "xinj", "xsamp", "xquad", "xdiv2", "xbuf", "xb_band"),
    "tail": ("xbias",),
    "standin": ("rtune",),
}
# The oscillator core's devices go by their terminals, so schematic and extracted names both place: a device
# with a terminal on a tank node is the pair, any other is the tail, its filters and the enable.
CORE = "xosc"
CORE_TANK = ("outp", "outn")
PULSE_NODES = ("xpulsegen.refn", "xpulsegen.refd", "xpulsegen.start_n", "xpulsegen.stop_n", "xpulsegen.stop", "pulse")
PULSE_PERIOD = 1 / budget.F_REF
PULSE_FIRST = 0.5e-9
PULSE_LEAD = 2
# The pulse decks hold no LC, so their step need not match the tank decks'.
PULSE_STEP = 3e-12
PULSE_KICK = 3e-15
PULSE_OFFSETS = 3
PULSE_PATTERN = 4
PULSE_REPEAT = 5e-15
PULSE_MARGIN = 0.25
PULSE_SEARCH = 0.4e-9
PULSE_WHITE_AT = 1e9
# each timed node and the pulse edge whose time it sets
PULSE_EDGES = (("xpulsegen.refn", "rise"), ("xpulsegen.refd", "rise"), ("xpulsegen.start_n", "rise"),
               ("xpulsegen.stop_n", "fall"), ("xpulsegen.stop", "fall"), ("pulse", "rise"), ("pulse", "fall"))
ESTIMATE = ("every jitter and phase-noise figure of this bench is an estimate from simulated sensitivities (ISF "
            "from charge kicks) and device noise (.noise at the cycle's bias points), not a noisy simulation")


class Environment(environment.Environment):
    bench = "budget"

    def __init__(self):
        super().__init__()
        self.cpu = {}


class KickDeck(tank.Deck):
    """Tank deck with charge kicks: each kick a trapezoid of current, differential (into outp, out of outn) or
    common mode (into both), given as (time, kind) with kind "d" or "c"."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.kicks = None
        self.current = 0.0

    def body(self, tspc, toggle=None, temp=None):
        lines = super().body(tspc, toggle, temp)
        if not self.kicks:
            return lines
        edge = tank.MAX_STEP
        shapes = {}
        for time, kind in self.kicks:
            shapes.setdefault(kind, []).extend([(time - edge, 0.0), (time, self.current), (time + edge, self.current),
                                               (time + 2 * edge, 0.0)])
        lines += ["", "* charge kicks, each a trapezoid of current two steps long"]
        for kind, points in sorted(shapes.items()):
            wave = "pwl(0 0 " + " ".join(f"{time:.9e} {value:.6e}" for time, value in points) + ")"
            if kind == "d":
                lines.append(f"ikick_d outn outp {wave}")
            elif kind == "c":
                lines += [f"ikick_cp 0 outp {wave}", f"ikick_cn 0 outn {wave}"]
            else:
                raise ValueError(f"kick kind {kind!r} is neither d nor c")
        return lines


# model fit at the corner, as the loop bench takes it

def corner_parameters(env):
    try:
        return corner.corner_parameters(env.cpu)
    except RuntimeError as error:
        sys.exit(f"budget: {error}")


def lock_corner(parameters):
    """Suppression corner (Hz) at the middle of the lock range from the fitted per-pulse map's decay a period."""
    pulse_map = parameters.adler.pulse_map
    detune = (pulse_map.range_up() - pulse_map.range_down()) / 2
    lock = pulse_map.lock_point(detune)
    if lock is None:
        raise ValueError("the fitted map has no lock point at the middle of its range")
    decay = fit.decay_per_period(lambda theta: pulse_map.step(theta, detune), lock)
    return budget.corner_from_decay(decay, pulse_map.period), decay


def case_band(parameters):
    """Band nearest 24 x fref at mid-code in the model's tank table, and the tuning gain (Hz/V) there."""
    table = parameters.tank.cold
    axis = parameters.tank.vtune
    vtune = float(parameters.vdac.vtune[MIDDLE_CODE])
    at_middle = np.array([np.interp(vtune, axis, row) for row in table])
    band = int(np.argmin(np.abs(at_middle - CARRIER)))
    slopes = np.gradient(table[band], axis)
    gain = float(np.interp(vtune, axis, slopes))
    if not gain > 0:
        raise ValueError(f"the tank table's tuning gain in band {band} is not positive ({gain})")
    return band, gain, vtune


# kicks

def kick_plan(start, period):
    """Kick instants (s) and kinds: differential and common-mode kicks alternate, each kind at evenly spaced
    phases of the cycle taken in a scrambled order."""
    each = KICKS // 2
    order = [(index * 7) % each for index in range(each)]
    plan = []
    for index in range(KICKS):
        kind = "d" if index % 2 == 0 else "c"
        share = (order[index // 2] + (0.5 if kind == "c" else 0.0)) / each
        plan.append((start + (index * KICK_SPACING + share) * period, kind))
    return plan


def isf_from_kicks(env, sweep, case, start_state):
    """Unkicked and kicked runs from one settled state; returns the quiet run, both ISFs (rad/C), the kicks'
    charge and the tank's charge swing."""
    deck = sweep.deck
    estimate_stop = (KICK_LEAD + KICKS * KICK_SPACING + 2) / CARRIER

    # unkicked run
    print("running budget_quiet", flush=True)
    quiet = sweep.transient("budget_quiet", case, start_state, estimate_stop)
    frequency = measure.frequency(quiet["time"], quiet["v(outp)"] - quiet["v(outn)"], 0.5e-9, quiet["time"][-1])
    amplitude = measure.amplitude(quiet["time"], quiet["v(outp)"] - quiet["v(outn)"], 0.5e-9, quiet["time"][-1])
    period = 1 / frequency
    inductance = sum(coil_inductances(deck.text))
    q_max = budget.charge_swing(inductance, tank.trap_corrected(frequency, tank.MAX_STEP), amplitude)
    charge = KICK_SHARE * q_max
    plan = kick_plan(KICK_LEAD * period, period)
    if plan[-1][0] + 2 * period > quiet["time"][-1]:
        raise ValueError("the quiet run is too short for the kicks")

    # kicked run
    deck.kicks = plan
    deck.current = charge / (2 * tank.MAX_STEP)
    print(f"running budget_kicks ({KICKS} kicks of {charge * 1e15:.2f} fC)", flush=True)
    try:
        kicked = sweep.transient("budget_kicks", case, start_state, estimate_stop)
    finally:
        deck.kicks = None

    # phase steps against the unkicked run
    vd_quiet = quiet["v(outp)"] - quiet["v(outn)"]
    vd_kicked = kicked["v(outp)"] - kicked["v(outn)"]
    times, difference = budget.phase_difference(kicked["time"], vd_kicked, quiet["time"], vd_quiet)
    # each trapezoid's charge is centred half a step after its nominal instant
    centres = np.array([time + 0.5 * tank.MAX_STEP for time, _ in plan])
    steps = budget.kick_steps(times, difference, centres, READ_CYCLES * period)
    phases = budget.kick_phases(centres, quiet["time"], vd_quiet)
    kinds = np.array([kind for _, kind in plan])
    isf = {kind: budget.fit_isf(phases[kinds == kind], steps[kinds == kind], charge) for kind in ("d", "c")}
    rows = [(kind, phase, step / charge) for kind, phase, step in zip(kinds, phases, steps)]
    return quiet, isf, charge, q_max, amplitude, frequency, rows


def coil_inductances(text):
    """Inductances (H) inside loiva_coil."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(r"^\s*\.subckt\s+loiva_coil\b.*?^\s*\.ends", joined, re.M | re.I | re.S)
    if not body:
        raise ValueError("no subcircuit loiva_coil")
    values = []
    for line in body[0].splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("l"):
            values.append(spice_number(words[3]))
    if not values:
        raise ValueError("loiva_coil has no inductor")
    return values


def spice_number(word):
    found = re.match(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", word.lower())
    if not found:
        raise ValueError(f"not a number: {word}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(found[1]) * scale[found[2]]


# device noise at the cycle's bias points

def bias_points(quiet, frequency, count=BIAS_POINTS):
    """(phase, v(outp), v(outn)) at count evenly spaced phases of the last whole cycle of the quiet run."""
    time = quiet["time"]
    vd = quiet["v(outp)"] - quiet["v(outn)"]
    rises = measure.crossings(time, vd, 0.0, "rise")
    start, stop = rises[-2], rises[-1]
    points = []
    for index in range(count):
        instant = start + index * (stop - start) / count
        points.append((2 * np.pi * index / count, float(np.interp(instant, time, quiet["v(outp)"])),
                       float(np.interp(instant, time, quiet["v(outn)"]))))
    return points


def noise_deck(deck, temp, case, points, label):
    """Tank deck with outp and outn held at each bias point: .noise of the differential and common-mode
    short-circuit currents into the held nodes, over the offsets and where each mode's white noise mixes down
    from (WHITE_AT). KLU stays off, since it breaks .noise."""
    lines = deck.lines(label, temp, False)
    lines = [line for line in lines if not line.startswith(".option klu")]
    lines += ["", ".option sparse"]
    lines += [f".param {name}={value:.6g}" for name, value in deck.parameters(*case).items()]
    lines += [
        "",
        "* tank nodes held at the bias point; the sources take the short-circuit noise currents",
        f"vholdp outp 0 dc {points[0][1]:.9g}",
        f"vholdn outn 0 dc {points[0][2]:.9g}",
        "bdiff ndiff 0 v = 0.5 * (i(vholdp) - i(vholdn))",
        "bcommon ncommon 0 v = 0.5 * (i(vholdp) + i(vholdn))",
        "vnoise_in noise_in 0 dc 0 ac 1",
        "cnoise_in noise_in 0 1f",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
    ]
    for index, (_, outp, outn) in enumerate(points):
        lines += [f"alter vholdp dc = {outp:.9g}", f"alter vholdn dc = {outn:.9g}"]
        for mode in ("diff", "common"):
            lines += [
                f"noise v(n{mode}) vnoise_in dec {LOW_POINTS_PER_DECADE} {LOW_BAND[0]:.6g} {LOW_BAND[1]:.6g} 1",
                "setplot noise1", f"write {label}_{index}_{mode}_low.raw", "destroy all",
                f"noise v(n{mode}) vnoise_in lin 1 {WHITE_AT[mode]:.6g} {WHITE_AT[mode]:.6g} 1",
                "setplot noise1", f"write {label}_{index}_{mode}_carrier.raw", "destroy all",
            ]
        lines.append(f"echo bias point {index} done")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_groups(text):
    """Group of each device of loiva_osc in a netlist: 'tank' where a terminal is on outp or outn, else 'tail'."""
    found = re.search(r"^\.subckt\s+loiva_osc\b[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ValueError("the netlist has no loiva_osc")
    groups = {}
    for line in found.group(1).splitlines():
        words = line.split()
        if not words or words[0][0] not in "XxMm":
            continue
        if len(words) < 5:
            raise ValueError(f"loiva_osc: a device without its terminals: {line.strip()}")
        terminals = [word.lower() for word in words[1:4]]
        groups[f"{CORE}.{words[0].lower()}"] = "tank" if set(terminals) & set(CORE_TANK) else "tail"
    if "tank" not in groups.values() or "tail" not in groups.values():
        raise ValueError("loiva_osc: no pair or no tail device found")
    return groups


def group_of(device, core=None):
    """Group of a noise source; core is core_groups() of the netlist, for the devices of the oscillator core."""
    if device.startswith(CORE + "."):
        if core is None:
            return None
        name = ".".join(device.split(".")[:2])
        return core.get(name)
    for group, prefixes in GROUPS.items():
        for prefix in prefixes:
            if device == prefix or device.startswith(prefix + ".") or (prefix.endswith("band") and device.startswith(prefix)):
                return group
    return None


def tank_noise(env, sweep, case, points, isf):
    """Phase drive (rad^2/s) of each group: the white part at the carrier and the slow part at each offset of the
    low band, from the bias points' short-circuit currents weighted by the ISF there."""
    label = "budget_noise"
    print(f"running {label} ({len(points)} bias points)", flush=True)
    log, seconds = tank.run(env.folder, label, noise_deck(sweep.deck, sweep.temp, case, points, label))
    env.cpu[label] = seconds
    done = re.findall(r"^bias point (\d+) done$", log, re.M)
    if len(done) != len(points):
        raise tank.SimulationError(f"{label}: {len(done)} of {len(points)} bias points ran")
    phases = np.array([point[0] for point in points])
    gamma = {kind: isf[kind](phases) for kind in ("d", "c")}
    readings = {}
    for band in ("low", "carrier"):
        for mode in ("diff", "common"):
            per_point = [budget.device_totals(budget.read_noise(env.folder / f"{label}_{index}_{mode}_{band}.raw"))
                         for index in range(len(points))]
            readings[(band, mode)] = per_point
    frequencies = budget.read_noise(env.folder / f"{label}_0_diff_low.raw")["frequency"]
    devices = sorted(readings[("carrier", "diff")][0])
    core = core_groups(env.netlist.read_text())
    unknown = [device for device in devices if group_of(device, core) is None]
    if unknown:
        raise ValueError(f"noise sources in no group: {unknown[:8]}")
    drives = {}
    for group in GROUPS:
        members = [device for device in devices if group_of(device, core) == group]
        if not members:
            raise ValueError(f"no noise source in group {group}")

        def matrix(band, mode, column=0):
            return np.array([[point[device][column] for device in members] for point in readings[(band, mode)]])

        white = budget.white_drive(gamma["d"], gamma["c"], matrix("carrier", "diff"), matrix("carrier", "common"))
        slow = np.array([budget.slow_drive(gamma["d"], gamma["c"], matrix("low", "diff", column),
                                           matrix("low", "common", column)).sum()
                         for column in range(len(frequencies))])
        drives[group] = (float(white.sum()), slow)
        largest = members[int(np.argmax(white))]
        # current densities at the tank, the cycle's rms over the bias points
        density = {(band, mode): math.sqrt(np.mean(np.sum(matrix(band, mode) ** 2, axis=1)))
                   for band in ("carrier", "low") for mode in ("diff", "common")}
        print(f"budget: {group} noise from {len(members)} sources: differential {density[('carrier', 'diff')] * 1e12:.3f} "
              f"pA/rtHz at {WHITE_AT['diff'] / 1e9:g} GHz and {density[('low', 'diff')] * 1e12:.3f} pA/rtHz at "
              f"{frequencies[0]:.0f} Hz, common mode {density[('carrier', 'common')] * 1e12:.3f} pA/rtHz at "
              f"{WHITE_AT['common'] / 1e9:g} GHz and {density[('low', 'common')] * 1e12:.3f} pA/rtHz at "
              f"{frequencies[0]:.0f} Hz; white drive {white.sum():.4g} rad^2/s (largest {largest}), slow drive at "
              f"{frequencies[0]:.0f} Hz {slow[0]:.4g} rad^2/s", flush=True)
        if group != "standin":
            print(f"noise_{group}_diff_pa_rthz = {density[('carrier', 'diff')] * 1e12:.4f}")
            print(f"noise_{group}_common_pa_rthz = {density[('carrier', 'common')] * 1e12:.4f}")
    return frequencies, drives


# pulse generator and injector driver timing

def pulse_deck(deck, temp, title, stop, kicks=(), holds=None, outputs=None):
    """Pulse generator driving the injector and both front ends, the tank nodes held at the tank's common mode,
    the reference through 50 ohm with real edges. kicks are (node, time) charge kicks. holds, one (reference
    volts, node volts) pair an instant, turn the deck into .noise of the short-circuit current into the node
    PULSE_NODES[output] at each instant, with every timed node held, in place of a transient."""
    connect = {"ref": "ref", "rstn": "vdd", "inj_en": "vdd", "gate": "0", "samp_en": "vdd", "pulse": "pulse", "pulse_b": "pulse_b",
               "trkc": "trkc", "trkq": "trkq", "dclk": "dclk", "clk62": "clk62", "vdd": "vdd", "vss": "0"}
    lines = [f"* Loiva pulse generator {title}", f'.include "{deck.header}"', f'.include "{deck.netlist}"',
             f".temp {temp:g}", "", "vdd vdd 0 {vdd}"]
    if holds is None:
        lines += [f"vref ref_source 0 pulse(0 {{vdd}} {PULSE_FIRST:.6e} {tank.EDGE:.3e} {tank.EDGE:.3e} "
                  f"{PULSE_PERIOD / 2 - tank.EDGE:.6e} {PULSE_PERIOD:.6e})", "rref ref_source ref 50"]
    else:
        # ref itself is held, so the source resistor's noise, which the reference floor carries, stays out
        lines.append(f"vref ref 0 dc {holds[0][0]:.9g}")
    lines += [
        tank.instance("xpulsegen", "loiva_pulsegen", deck.port_list("loiva_pulsegen"), connect),
        tank.instance("xinj", "loiva_inj", deck.port_list("loiva_inj"),
                      {"outp": "outp", "outn": "outn", "pulse": "pulse", "pulse_b": "pulse_b", "vss": "0"}),
        "* The tank nodes sit at the tank's common mode; its swing is left out.",
        f"vtankp outp 0 {tank.TANK_COMMON_MODE}",
        f"vtankn outn 0 {tank.TANK_COMMON_MODE}",
    ]
    for label, (inp, inn, trk, out) in {"xsamp": ("outn", "outp", "trkc", "samp"),
                                        "xquad": ("outp", "outn", "trkq", "quad")}.items():
        sampler = {"inp": inp, "inn": inn, "trk": trk, "clk": "dclk", "q": out, "vdd": "vdd", "vss": "0"}
        sampler |= {f"t{bit}": "0" for bit in range(7)}
        lines.append(tank.instance(label, "loiva_sampler", deck.port_list("loiva_sampler"), sampler))
    lines += tank.wire_loads(deck.top, {"pulse", "pulse_b", "trkc", "trkq", "dclk", "clk62", "samp", "quad"})

    # noise at held instants
    if holds is not None:
        if outputs is None or len(outputs) != len(holds):
            raise ValueError("each held instant needs its output node")
        lines += ["", ".option sparse", "* every timed node held at one instant; each source takes its node's noise"]
        lines += [f"vhold{index} {node} 0 dc {volts:.9g}" for index, (node, volts) in
                  enumerate(zip(PULSE_NODES, holds[0][1]))]
        lines += [f"hout{index} nout{index} 0 vhold{index} 1" for index in range(len(PULSE_NODES))]
        lines += ["vnoise_in noise_in 0 dc 0 ac 1", "cnoise_in noise_in 0 1f", "", ".control", "set num_threads=1"]
        for point, ((reference, volts), output) in enumerate(zip(holds, outputs)):
            lines.append(f"alter vref dc = {reference:.9g}")
            lines += [f"alter vhold{index} dc = {value:.9g}" for index, value in enumerate(volts)]
            lines += [f"noise v(nout{output}) vnoise_in lin 1 {PULSE_WHITE_AT:.6g} {PULSE_WHITE_AT:.6g}",
                      "let density = onoise_spectrum", f"echo point {point} density = $&density", "destroy all"]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    # transient with kicks
    edge = PULSE_STEP
    current = PULSE_KICK / (2 * edge)
    for index, (node, time) in enumerate(kicks):
        lines.append(f"ikick{index} 0 {node} pwl(0 0 {time - edge:.9e} 0 {time:.9e} {current:.6e} "
                     f"{time + edge:.9e} {current:.6e} {time + 2 * edge:.9e} 0)")
    saves = ["ref", *PULSE_NODES]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves),
              f"tran {PULSE_STEP:.6e} {stop:.6e} 0 {PULSE_STEP:.6e}", "rusage time tranpoints",
              f"wrdata {title}.txt " + " ".join(f"v({name})" for name in saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transitions(quiet, vdd, start):
    """The timed transitions of the first pulse from start: (node, 10 % instant, 90 % instant) of each node's
    swing through the supply's middle nearest the pulse edge that it times (PULSE_EDGES)."""
    time = quiet["time"]
    edges = {}
    for kind in ("rise", "fall"):
        found = measure.crossings(time, quiet["v(pulse)"], vdd / 2, kind)
        found = found[found >= start]
        if not len(found):
            raise ValueError(f"no pulse {kind} after {start:.4e} s")
        edges[kind] = found[0]
    if edges["fall"] <= edges["rise"]:
        raise ValueError("the pulse falls before it rises")
    found = []
    for node, kind in PULSE_EDGES:
        wave = quiet[f"v({node})"]
        anchor = edges[kind]
        middles = measure.crossings(time, wave, vdd / 2)
        middles = middles[np.abs(middles - anchor) < PULSE_SEARCH]
        if not len(middles):
            raise ValueError(f"{node} does not switch near the pulse {kind} at {anchor:.4e} s")
        middle = middles[np.argmin(np.abs(middles - anchor))]
        # 10 % and 90 % of the node's own swing around the transition; the pulse does not reach the supply
        near = np.abs(time - middle) < PULSE_SEARCH
        low, high = float(np.min(wave[near])), float(np.max(wave[near]))
        ends = []
        for share in (0.1, 0.9):
            each = measure.crossings(time, wave, low + share * (high - low))
            each = each[np.abs(each - middle) < PULSE_SEARCH]
            if not len(each):
                raise ValueError(f"{node} does not reach {share:.0%} of its swing near {middle:.4e} s")
            ends.append(each[np.argmin(np.abs(each - middle))])
        found.append((node, min(ends), max(ends)))
    return found


def pulse_timing(env, deck, temp, vdd):
    """Variance (s^2) of the pulse centre from the timed nodes' white noise, at the pulse generator's bias points:
    the centre's shift per unit charge from kicks, one a reference period, read against an unkicked run, and
    each node's short-circuit noise current at the kick's instant from .noise with every timed node held there."""
    start = PULSE_FIRST + PULSE_LEAD * PULSE_PERIOD

    # unkicked run over two cycles of the divide by four, whose load on the reference repeats every fourth pulse
    label = "budget_pulse_quiet"
    print(f"running {label}", flush=True)
    stop = start + (2 * PULSE_PATTERN + 0.5) * PULSE_PERIOD
    env.cpu[label] = tank.run(env.folder, label, pulse_deck(deck, temp, label, stop))[1]
    quiet = waves.read_wrdata(env.folder / f"{label}.txt")
    reference = budget.pulse_centres(quiet["time"], quiet["v(pulse)"], vdd / 2, start - PULSE_PERIOD / 4)
    if len(reference) < 2 * PULSE_PATTERN:
        raise ValueError(f"{len(reference)} pulses in the unkicked run, {2 * PULSE_PATTERN} expected")
    repeat = reference[PULSE_PATTERN:2 * PULSE_PATTERN] - reference[:PULSE_PATTERN] - PULSE_PATTERN * PULSE_PERIOD
    if np.max(np.abs(repeat)) > PULSE_REPEAT:
        raise ValueError(f"the unkicked pulses do not repeat every {PULSE_PATTERN} periods "
                         f"({np.max(np.abs(repeat)) * 1e15:.1f} fs)")
    found = transitions(quiet, vdd, start - PULSE_PERIOD / 4)
    plan = []
    for index, (node, low, high) in enumerate(found):
        margin = PULSE_MARGIN * (high - low)
        plan += [(index, node, time) for time in np.linspace(low - margin, high + margin, PULSE_OFFSETS)]
    kicks = [(node, time + period * PULSE_PERIOD) for period, (_, node, time) in enumerate(plan)]

    # kicked run, one kick a period, against the unkicked pulse of the same divider state
    label = "budget_pulse_kicks"
    print(f"running {label} ({len(kicks)} kicks of {PULSE_KICK * 1e15:.1f} fC)", flush=True)
    stop = start + (len(plan) + 0.5) * PULSE_PERIOD
    env.cpu[label] = tank.run(env.folder, label, pulse_deck(deck, temp, label, stop, kicks))[1]
    result = waves.read_wrdata(env.folder / f"{label}.txt")
    kicked = budget.pulse_centres(result["time"], result["v(pulse)"], vdd / 2, start - PULSE_PERIOD / 4)
    if len(kicked) < len(plan):
        raise ValueError(f"{len(kicked)} pulses in the kicked run, {len(plan)} expected")
    periods = np.arange(len(plan))
    unkicked = reference[periods % PULSE_PATTERN] + (periods - periods % PULSE_PATTERN) * PULSE_PERIOD
    sensitivity = (kicked[:len(plan)] - unkicked) / PULSE_KICK

    # noise at every kick instant, all timed nodes held at their unkicked values
    holds = [(float(np.interp(time, quiet["time"], quiet["v(ref)"])),
              [float(np.interp(time, quiet["time"], quiet[f"v({node})"])) for node in PULSE_NODES])
             for _, _, time in plan]
    outputs = [PULSE_NODES.index(node) for _, node, _ in plan]
    label = "budget_pulse_noise"
    print(f"running {label} ({len(holds)} instants)", flush=True)
    log, seconds = tank.run(env.folder, label, pulse_deck(deck, temp, label, 0, holds=holds, outputs=outputs))
    env.cpu[label] = seconds
    read = {int(point): float(value) for point, value in re.findall(r"^point (\d+) density = (\S+)$", log, re.M)}
    if sorted(read) != list(range(len(holds))):
        raise tank.SimulationError(f"{label}: densities of {len(read)} of {len(holds)} instants")
    density = np.array([read[index] ** 2 for index in range(len(holds))])

    # variance of the centre, transition by transition
    variance = 0.0
    for index, (node, low, high) in enumerate(found):
        chosen = [row for row, entry in enumerate(plan) if entry[0] == index]
        part = budget.timing_variance([plan[row][2] for row in chosen], sensitivity[chosen], density[chosen])
        variance += part
        largest = float(np.max(np.abs(sensitivity[chosen]))) * PULSE_KICK
        print(f"budget: pulse centre from {node} over {(high - low) * 1e12:.1f} ps: {math.sqrt(part) * 1e15:.2f} fs rms, "
              f"largest shift {largest * 1e12:.3f} ps a kick, noise up to "
              f"{math.sqrt(density[chosen].max()) * 1e12:.2f} pA/rtHz", flush=True)
    return variance


# tuning DAC noise

def vdac_noise(env, deck, temp, label="budget_vdac"):
    """Output noise density (V^2/Hz) of the tuning DAC at mid-code over the low band."""
    text = deck.transfer(label, temp, codes=[MIDDLE_CODE])
    head = text[:text.index(".control")]
    if "vcode code 0 0\n" not in head:
        raise ValueError("the DAC deck has no code source to set")
    head = head.replace("vcode code 0 0\n", f"vcode code 0 {MIDDLE_CODE + 0.5}\n")
    lines = [head, ".option sparse", "vnoise_in noise_in 0 dc 0 ac 1", "cnoise_in noise_in 0 1f", ".control",
             "set num_threads=1", "set filetype=ascii",
             f"noise v(vtune) vnoise_in dec {2 * LOW_POINTS_PER_DECADE} {LOW_BAND[0]:.6g} {LOW_BAND[1]:.6g} 1",
             "setplot noise1", f"write {label}.raw", ".endc", ".end"]
    print(f"running {label}", flush=True)
    log, seconds = tank.run(env.folder, label, "\n".join(lines) + "\n")
    env.cpu[label] = seconds
    vectors = budget.read_noise(env.folder / f"{label}.raw")
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2


# budget

def main():
    env = Environment()
    print(f"budget: {ESTIMATE} ({env.source}, tank deck and model fit at {env.corner})", flush=True)

    # corner from the per-pulse map of the model fit
    parameters = corner_parameters(env)
    corner, decay = lock_corner(parameters)
    band, gain, vtune = case_band(parameters)
    print(f"budget: per-pulse map decays to {decay:.4f} of a phase error a reference period at the middle of the "
          f"range, fc = {corner / 1e6:.3f} MHz; band {band} at code {MIDDLE_CODE}, vtune {vtune * 1e3:.1f} mV, "
          f"tuning gain {gain / 1e6:.1f} MHz/V", flush=True)

    # settled tank, injection off
    deck = KickDeck(env.header, env.netlist, env.vdd, reduced=True)
    sweep = osc.Sweep(env, deck, env.temp, parameters.vdac.vtune, name="budget")
    case = sweep.case(band, MIDDLE_CODE)
    sweep.settle(case)
    start_state = sweep.states[case]

    # ISF from charge kicks
    quiet, isf, charge, q_max, amplitude, frequency, rows = isf_from_kicks(env, sweep, case, start_state)
    for kind, name in (("d", "differential"), ("c", "common-mode")):
        each = isf[kind]
        print(f"budget: {name} ISF Gamma_rms {each.rms * q_max:.4f}, Gamma_dc {each.dc * q_max:+.4f}, harmonics "
              + ", ".join(f"{math.hypot(*each.coefficients[1 + 2 * k:3 + 2 * k]) * q_max:.4f}" for k in range(budget.ISF_HARMONICS))
              + f", fit residual {each.residual * q_max:.4f} (q_max {q_max * 1e12:.4f} pC)", flush=True)

    # device noise at the bias points
    points = bias_points(quiet, frequency)
    frequencies, drives = tank_noise(env, sweep, case, points, isf)
    tune_frequencies, tune_density = vdac_noise(env, deck, env.temp)
    for offset, name in ((1e4, "10khz"), (1e6, "1mhz")):
        level = math.sqrt(float(budget.on_grid(tune_frequencies, tune_density, np.array([offset]))[0]))
        print(f"noise_vdac_{name}_nv_rthz = {level * 1e9:.3f}")
    env.cpu["tank_runs"] = sweep.cpu
    timing = pulse_timing(env, deck, env.temp, env.vdd)
    print(f"budget: pulse centre {math.sqrt(timing) * 1e15:.2f} fs rms a pulse from the pulse generator and injector "
          f"driver's white noise", flush=True)

    # phase noise by source, shaped, on one offset grid
    grid = budget.offset_grid()
    own = budget.own_shaping(grid, corner)
    followed = budget.followed_shaping(grid, corner)
    spectra = {}
    free = {}
    for group in ("tank", "tail"):
        white, slow = drives[group]
        drive = white + budget.on_grid(frequencies, slow, grid)
        free[group] = budget.free_running(drive, grid)
        spectra[group] = free[group] * own
    free["vdac"] = budget.tuning_phase(gain, budget.on_grid(tune_frequencies, tune_density, grid), grid)
    spectra["vdac"] = free["vdac"] * own
    spectra["pulsegen"] = budget.sampled_timing_phase(timing, budget.F_REF, grid) * followed
    spectra["reference"] = budget.reference_phase(grid) * followed
    total = sum(spectra.values())

    # figures
    figures = {name: budget.jitter(grid, spectrum) for name, spectrum in spectra.items()}
    figures["total"] = budget.jitter(grid, total)
    print("budget: the pulse generator's flicker noise and the tank's swing at the injector are not in this estimate",
          flush=True)
    print(f"budget: jitter 10 kHz to 100 MHz {figures['total'] * 1e15:.1f} fs rms (estimate, {env.source})", flush=True)
    print(f"jitter_ps = {figures['total'] * 1e12:.5f}")
    for name in ("tank", "tail", "vdac", "pulsegen", "reference"):
        print(f"jitter_{name}_ps = {figures[name] * 1e12:.5f}")
    print(f"pulse_centre_fs = {math.sqrt(timing) * 1e15:.3f}")
    print(f"fc_mhz = {corner / 1e6:.4f}")
    print(f"decay_per_period = {decay:.5f}")
    print(f"gamma_rms = {isf['d'].rms * q_max:.4f}")
    print(f"gamma_dc = {isf['d'].dc * q_max:.5f}")
    print(f"gamma_common_rms = {isf['c'].rms * q_max:.4f}")
    print(f"gamma_common_dc = {isf['c'].dc * q_max:.5f}")
    print(f"charge_swing_pc = {q_max * 1e12:.4f}")
    print(f"kick_charge_fc = {charge * 1e15:.4f}")
    print(f"tank_swing_mv = {amplitude * 1e3:.1f}")
    print(f"tuning_gain_mhz_per_v = {gain / 1e6:.2f}")
    for offset, name in ((1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz")):
        index = int(np.argmin(np.abs(grid - offset)))
        print(f"phase_noise_{name}_dbc = {budget.ssb_dbc(total[index]):.2f}")
    print(f"cpu_s = {sum(env.cpu.values()):.0f}")

    # results for the plot
    with open(env.folder / RESULTS, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# Loiva phase noise by source at {env.corner}, an estimate from ISF kicks and .noise "
                         f"({env.source}); fc {corner / 1e6:.3f} MHz; jitter {figures['total'] * 1e15:.1f} fs rms"])
        names = ["tank", "tail", "vdac", "pulsegen", "reference"]
        writer.writerow(["offset_hz", *(f"{name}_dbc" for name in names), "total_dbc",
                         *(f"{name}_free_dbc" for name in ("tank", "tail", "vdac"))])
        for index, offset in enumerate(grid[::10]):
            at = index * 10
            writer.writerow([f"{offset:.6e}", *(f"{budget.ssb_dbc(spectra[name][at]):.3f}" for name in names),
                             f"{budget.ssb_dbc(total[at]):.3f}",
                             *(f"{budget.ssb_dbc(free[name][at]):.3f}" for name in ("tank", "tail", "vdac"))])
    with open(env.folder / "budget_isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "phase_rad", "gamma"])
        for kind, phase, value in rows:
            writer.writerow([kind, f"{phase:.5f}", f"{value * q_max:.5f}"])


if __name__ == "__main__":
    try:
        main()
    except (tank.SimulationError, ValueError) as error:
        sys.exit(f"budget: {error}")
