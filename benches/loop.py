#!/usr/bin/env python3
# Closed loop on transistors, started in lock

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loiva import measure, top, waves  # noqa: E402
from loiva.logic import cosim_lines  # noqa: E402

F_REF = 250e6
HARMONIC = 24
F_TARGET = HARMONIC * F_REF
STEPS_PER_CYCLE = 100
MAX_STEP = 1 / (F_TARGET * STEPS_PER_CYCLE)
T_REF = 1 / F_REF
T_CARRIER = 1 / F_TARGET
READ_CYCLES = 12
ENTRY_PULSES = 2
RISE = 30e-12
RESET_AFTER = 1.0e-9
EARLIEST_CENTRE = 0.25e-9
TANK_STOP = 40e-9
TANK_WINDOW = 2e-9
TANK_KICK = 0.03
PULSE_STOP = 0.8e-9
ENABLES = dict(bias_en=1, osc_en=1, inj_en=1, samp_en=1, tspc_en=0)
# The tank deck keeps the core blocks only, which runs about four times faster than with every tank load.
# The loads' coupled inputs start from their operating point and settle within the entry.
TANK_DROP = ("loiva_pulsegen", "loiva_div12", "loiva_div4", "loiva_div2", "loiva_buf", "loiva_sampler", "loiva_vdac",
             "sg13g2_*")
PULSE_KEEP = ("loiva_pulsegen", "loiva_inj", "loiva_sampler", top.WIRE_LOAD)
STEP_DEG = 30.0
STEP_BEFORE = 2
STEP_AFTER_DEFAULT = 8
STEP_AFTER_LEAST = 4
STEP_FLOOR = 1.0
PHASE_INTERVAL = (1e-9, 3e-9)
HOLD_NODES = ("hold_p", "hold_n")
OBSERVED_BITS = 8
PRESET_OFFSET = 2
START_ERROR_DEG = 60.0
MODEL_SETTLE = 300e-6
MODEL_SETTLED_CODES = 0.25
MODEL_AVERAGE = 20e-6
MODEL_HOLD = 1e-6
MODEL_STEP_READ = 60e-9
MODEL_SAMPLE = 0.1e-9
MODEL_CODE_TIE = 2e6
PROBE_LEAD = 7.0e-9
PROBE_FROM = 3.0e-9


class Environment:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
            self.temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
        except (KeyError, ValueError) as error:
            sys.exit(f"loop: signoff environment incomplete ({error})")
        for path in (self.header, self.netlist):
            if not path.is_file():
                sys.exit(f"loop: missing {path}")
        self.cpu = {}
        self.points = {}

    def simulate(self, label, text, transient=True):
        try:
            log = top.run(self.folder, label, text)
            if transient:
                self.cpu[label], self.points[label] = top.statistics(log, label)
        except RuntimeError as error:
            sys.exit(f"loop: {error}")
        return log


class Start:
    """Codes, trim and phase the transistor run starts from."""

    def __init__(self, band, code, trim, phase_deg, source, held=None, tau=None):
        self.band = band
        self.code = code
        self.trim = trim
        self.phase_deg = phase_deg
        self.source = source
        self.held = held
        self.tau = tau


def logic_levels(start):
    levels = {f"band{bit}": (start.band >> bit) & 1 for bit in range(4)}
    levels |= {f"dac{bit}": (start.code >> bit) & 1 for bit in range(8)}
    levels |= {f"trim{bit}": ((start.trim & 0x7F) >> bit) & 1 for bit in range(7)}
    levels |= ENABLES
    return [f"vlogic_{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in levels.items()]


def reference_source(edges):
    """PWL reference with 30 ps edges, low before the first rising edge; edges are rising-edge start times."""
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge, 0), (edge + RISE, 1), (edge + T_REF / 2, 1), (edge + T_REF / 2 + RISE, 0)]
    text = " ".join(f"{time:.9e} {'{vdd}' if high else 0}" for time, high in points)
    return f"vref ref_source 0 pwl({text})"


def bench_lines(env, cell, ports, edges, reset, track, logic):
    """Supplies, reference, reset, tracking enable and the top level with its output loads."""
    return [
        f'.include "{env.header}"',
        f'.include "{env.netlist}"',
        cell,
        "",
        "* supply and 20 uA reference current",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 20u",
        "",
        "* reference through 50 ohm and the SoC driver, on a supply of its own",
        reference_source(edges),
        "rref ref_source ref_in 50",
        "vdd_soc vdd_soc 0 {vdd}",
        "xref_driver ref ref_in vdd_soc 0 sg13g2_buf_2",
        "",
        "* reset release and tracking enable",
        f"vrstn rstn_source 0 pwl(0 0 {reset:.9e} 0 {reset + RISE:.9e} {{vdd}})",
        "rrstn rstn_source rstn 50",
        f"vtrack track_en 0 pwl(0 0 {track:.9e} 0 {track + RISE:.9e} {{vdd}})",
        "",
        "* top level, outputs loaded by the next stage",
        f"xtop {' '.join(ports)}",
        "cckp ckp 0 100f",
        "cckn ckn 0 100f",
        "",
        *logic,
        "",
    ]


class Part:
    """A piece of the top level run alone, its cut nodes held at their operating point through a resistor."""

    def __init__(self, netlist, drop, ports_of):
        self.text, self.cut, self.held = netlist.part(drop, ports_of)
        self.kept = set(netlist.kept)
        self.nets = {node for element in netlist.elements if element.name in self.kept for node in element.nodes}
        self.wired = {node for element in netlist.elements
                      if element.name in self.kept and element.cell != top.WIRE_LOAD for node in element.nodes}
        self.ports = [("0" if port == "vss" else port) for port in netlist.ports]

    def instance(self):
        return self.ports + [f"part_{node}" for node in self.cut] + ["loiva_top_part"]

    def name(self, node):
        """The name of an operating-point node in this part's deck, or None where the part lacks it."""
        if not node.startswith("xtop."):
            return node
        inner = node[len("xtop."):]
        head = inner.split(".", 1)[0]
        if "." in inner:
            return node if head in self.kept else None
        if inner in self.cut:
            return f"part_{inner}"
        return node if inner in self.nets else None

    def holds(self, op, sources=None):
        """Each cut node through a resistor to a source at its operating point, or at sources[node] where
        top.hold_sources has raised it by the part's DC load on the node."""
        sources = sources or {}
        lines = ["* nodes that the missing blocks drive, held at their operating point"]
        for node in self.held:
            volts = sources.get(node, op[f"xtop.{node}"])
            lines.append(f"rhold_{node} part_{node} hold_{node} {top.HOLD_OHMS:g}")
            lines.append(f"vhold_{node} hold_{node} 0 {volts:.9g}")
            lines.append(f".ic v(hold_{node})={volts:.9g}")
        # A port that nothing in the part uses would float behind its bench source.
        return lines + self.floating(op, self.nets)

    def stiff_holds(self, op):
        lines = ["* nodes that the missing blocks drive, on stiff sources at their operating point"]
        lines += [f"vhold_{node} part_{node} 0 {op[f'xtop.{node}']:.9g}" for node in self.held]
        # A port on a wire load alone has no DC path in an operating point.
        return lines + self.floating(op, self.wired)

    def floating(self, op, used):
        """Each port outside used, through a resistor to a source at its operating point."""
        lines = []
        for port in self.ports:
            if port not in used and port not in ("0", "vdd"):
                lines.append(f"rfloat_{port} {port} float_{port} {top.HOLD_OHMS:g}")
                lines.append(f"vfloat_{port} float_{port} 0 {op[port]:.9g}")
        return lines


def node_values(values):
    return {name: value for name, value in values.items() if "#" not in name and "[" not in name}


def initial_lines(values):
    return [f".ic v({node})={value:.9g}" for node, value in sorted(values.items())]


def control(stop, saves, label, start=0.0, raw=False):
    lines = [
        f"tran {MAX_STEP:.6e} {stop:.9e} {start:.9e} {MAX_STEP:.6e}",
        "rusage totiter traniter tranpoints trancuriters time",
    ]
    if raw:
        lines += ["set filetype=ascii", f"write {label}.raw"]
    else:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {label}.txt {' '.join(saves)}"]
    return [".control", "set num_threads=1", *lines, ".endc", ".end"]


def quiet_state(data, windings, vdiff):
    """Every vector at the instant when the larger of the coil's winding voltages is smallest.

    A forced operating point shorts each winding, so the whole deck starts cleanly only where the windings
    carry no voltage. The instant is searched on a 0.1 ps grid over the last full carrier cycle of the
    window. Returns the state, the instant, the residual winding voltage and the first zero crossing of
    vdiff after the instant.
    """
    time = data["time"]
    crossings = measure.crossings(time, vdiff)
    if len(crossings) < 4:
        sys.exit("loop: the tank deck's window holds too few zero crossings")
    grid = np.arange(crossings[-3], crossings[-1], 0.1e-12)
    voltage = np.zeros_like(grid)
    for outer, inner in windings:
        voltage = np.maximum(voltage, np.abs(np.interp(grid, time, data[outer] - data[inner])))
    moment = float(grid[int(np.argmin(voltage))])
    state = {name: float(np.interp(moment, time, values)) for name, values in data.items() if name != "time"}
    following = crossings[crossings > moment]
    return state, moment, float(voltage.min()), float(following[0])


class Decks:
    def __init__(self, env, top_path=top.TOP):
        self.env = env
        self.top_path = Path(top_path)
        self.netlist = top.Netlist(self.top_path)
        self.top_ports = [("0" if port == "vss" else port) for port in self.netlist.ports] + ["loiva_top"]
        cells = env.netlist.read_text()
        self.ports_of = lambda cell: top.cell_ports(cells, cell)
        injector = self.netlist.instances("loiva_inj")
        samplers = self.netlist.instances("loiva_sampler")
        if len(injector) != 1 or len(samplers) != 2:
            sys.exit(f"loop: expected one injector and two samplers in loiva_top, found {len(injector)} and {len(samplers)}")
        self.pulse = "xtop." + top.pins(injector[0], top.cell_ports(cells, "loiva_inj"))["pulse"]
        sampler_ports = top.cell_ports(cells, "loiva_sampler")
        trims = [port for port in sampler_ports if port.startswith("t") and port[1:].isdigit()]
        centre = [element for element in samplers
                  if any(top.pins(element, sampler_ports)[pin] not in top.GROUND for pin in trims)]
        if len(centre) != 1:
            sys.exit("loop: cannot tell the centre sampler from the quadrature one")
        self.centre = centre[0].name
        self.centre_clock = "xtop." + top.pins(centre[0], sampler_ports)["clk"]
        sampler_nets = {word for line in top.cell_lines(cells, "loiva_sampler") for word in line.split()}
        self.hold = None
        if set(HOLD_NODES) <= sampler_nets:
            self.hold = [f"xtop.{self.centre}.{node}" for node in HOLD_NODES]
        coil = self.netlist.instances("loiva_coil")
        if len(coil) != 1:
            sys.exit("loop: expected one coil in loiva_top")
        self.coil = coil[0].name
        coil_pins = top.pins(coil[0], self.ports_of("loiva_coil"))
        self.tank_p, self.tank_n = coil_pins["tp"], coil_pins["tn"]

        # windings as (pin end, inner end) in the whole deck's names
        self.windings = []
        for line in top.cell_lines(cells, "loiva_coil"):
            words = line.split()
            if words[0].lower().startswith("l"):
                ends = [f"xtop.{coil_pins[node]}" if node in coil_pins else f"xtop.{self.coil}.{node}"
                        for node in words[1:3]]
                if ends[1] in (f"xtop.{net}" for net in coil_pins.values()):
                    ends.reverse()
                self.windings.append((f"l.xtop.{self.coil}.{words[0].lower()}", *ends))
        if len(self.windings) != 2:
            sys.exit(f"loop: expected two coil windings, found {len(self.windings)}")

    def operating_point(self, start):
        """Every node of the whole deck with the logic's outputs held at their presets."""
        lines = [f"* Loiva top level operating point, band {start.band} code {start.code}"]
        lines += bench_lines(self.env, f'.include "{self.top_path}"', self.top_ports, [1.0], 1.0, 1.0, logic_levels(start))
        lines += [".option itl1=1000", ".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
        log = self.env.simulate("op", "\n".join(lines) + "\n", transient=False)
        try:
            return top.operating_point(log, "op")
        except RuntimeError as error:
            sys.exit(f"loop: {error}")

    def tank(self, start, op):
        """Oscillator, coil, bank, varactor, bias and injector, kicked and run until the slow nodes settle.

        Returns every node at the tank deck's quiet instant under its name in the whole deck, the time to
        the next zero crossing, the tank's free-running frequency and swing, and its frequency drift over
        the window.
        """
        part = Part(self.netlist, TANK_DROP, self.ports_of)
        plus, minus = part.name(f"xtop.{self.tank_p}"), part.name(f"xtop.{self.tank_n}")
        sources = self.hold_sources(part, start, op, "tank_op")
        values = {}
        for node, value in node_values(op).items():
            name = part.name(node)
            # Both ends of a coil winding held apart would drive amperes through it in the forced operating point.
            if name and not name.startswith(f"xtop.{self.coil}."):
                values[name] = value + {plus: TANK_KICK, minus: -TANK_KICK}.get(name, 0.0)
        label = "tank"
        lines = [f"* Loiva tank deck, band {start.band} code {start.code}"]
        lines += bench_lines(self.env, part.text, part.instance(), [1.0], 1.0, 1.0, logic_levels(start))
        lines += part.holds(op, sources)
        lines += ["", "* operating point, tank kicked apart", *initial_lines(values), ""]
        lines += control(TANK_STOP, [], label, start=TANK_STOP - TANK_WINDOW, raw=True)
        self.env.simulate(label, "\n".join(lines) + "\n")
        try:
            data = waves.read_raw(self.env.folder / f"{label}.raw", ["time", f"v({plus})", f"v({minus})"])
        except ValueError as error:
            sys.exit(f"loop: {error}")
        time = data["time"]
        vdiff = data[f"v({plus})"] - data[f"v({minus})"]
        half = time[0] + (time[-1] - time[0]) / 2
        try:
            free = measure.frequency(time, vdiff, time[0], time[-1])
            swing = measure.amplitude(time, vdiff, time[0], time[-1])
            early = measure.frequency(time, vdiff, time[0], half)
            late = measure.frequency(time, vdiff, half, time[-1])
        except ValueError as error:
            sys.exit(f"loop: tank deck ({error})")
        windings = [(f"v({part.name(outer)})", f"v({part.name(inner)})") for _, outer, inner in self.windings]
        raw, moment, residual, crossing = quiet_state(data, windings, vdiff)
        state = {}
        for name, value in raw.items():
            if not name.startswith("v(") or "#" in name:
                continue
            node = name[2:-1]
            if node.startswith("part_"):
                node = f"xtop.{node[len('part_'):]}"
            elif node.startswith(("hold_", "float_")):
                continue
            state[node] = value
        return dict(state=state, crossing=crossing - moment, residual=residual, free=free, swing=swing,
                    drift=late - early)

    def hold_sources(self, part, start, op, label):
        """Hold sources that keep the part's cut nodes at the whole deck's operating point.

        The tuning DAC is a current source into the varactor's 3.2 kOhm divider. Held through the plain
        resistor at its operating-point voltage, vtune would sit at three quarters of its level, and the
        whole deck, which starts from the tank deck's state, would keep that error for the DAC's 130 ns pole.
        """
        lines = [f"* Loiva {label}, band {start.band} code {start.code}"]
        lines += bench_lines(self.env, part.text, part.instance(), [1.0], 1.0, 1.0, logic_levels(start))
        lines += part.stiff_holds(op)
        lines += [".option itl1=1000", ".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
        log = self.env.simulate(label, "\n".join(lines) + "\n", transient=False)
        try:
            values = top.operating_point(log, label)
            return top.hold_sources(values, part.held, {node: op[f"xtop.{node}"] for node in part.held})
        except RuntimeError as error:
            sys.exit(f"loop: {error}")

    def pulse_delay(self, start, op):
        """Delay from the first reference edge to the first pulse centre."""
        part = Part(self.netlist, [element.cell for element in self.netlist.elements
                                   if not any(element.cell == keep for keep in PULSE_KEEP)], self.ports_of)
        values = {part.name(node): value for node, value in node_values(op).items()}
        values = {node: value for node, value in values.items() if node}
        first = 0.3e-9
        edges = [first]
        label = "pulse"
        saves = [f"v({self.pulse})", "v(ref)"]
        lines = [f"* Loiva pulse generator deck, band {start.band} code {start.code}"]
        lines += bench_lines(self.env, part.text, part.instance(), edges, first + RESET_AFTER, 1.0,
                             logic_levels(start))
        lines += part.holds(op)
        lines += ["", "* operating point", *initial_lines(values), ""]
        lines += control(first + PULSE_STOP, saves, label)
        self.env.simulate(label, "\n".join(lines) + "\n")
        result = waves.read_wrdata(self.env.folder / f"{label}.txt", ["time", *saves])
        time = result["time"]
        try:
            centres = measure.pulse_centres(time, result[f"v({self.pulse})"], self.env.vdd / 2, first, time[-1])
        except ValueError as error:
            sys.exit(f"loop: no pulse in the pulse deck ({error})")
        if len(centres) != 1:
            sys.exit(f"loop: the pulse deck gave {len(centres)} pulses, not one")
        return centres[0] - first

    def whole(self, label, start, op, tank, delay, stop_pulses, step_at=None, step_deg=0.0, earliest=EARLIEST_CENTRE):
        """The whole top level with the logic in d_cosim, started from the tank deck's state.

        The first pulse centre lands where the tank's zero crossing sits start.phase_deg later. From pulse
        step_at on, the reference edges come step_deg of a 6 GHz cycle later.
        """
        # The whole deck's loads hold the tank near 24 x fref, well below the tank deck's own frequency.
        half = 0.5 / F_TARGET
        lead = start.phase_deg / 360 / F_TARGET
        crossing = 0
        while tank["crossing"] + crossing * half - lead - delay < earliest:
            crossing += 1
        first = tank["crossing"] + crossing * half - lead - delay
        edges = [first + index * T_REF for index in range(stop_pulses + 1)]
        if step_at is not None:
            edges = [edge + (step_deg / 360 / F_TARGET if index >= step_at else 0.0) for index, edge in enumerate(edges)]
        centres = [edge + delay for edge in edges]
        stop = centres[stop_pulses] + T_CARRIER / 4 + 50e-12
        reset = first + RESET_AFTER
        # The preset logic loads its code at the first two clk62 edges after reset and tracks from the third.
        track = reset
        values = {node: value for node, value in node_values(op).items()}
        values.update(tank["state"])
        # A forced operating point shorts each winding. Holding its tank end at the inner end's voltage and
        # leaving the inner end free drives the tank deck's winding current through the series resistor.
        for _, outer, inner in self.windings:
            values[outer] = values.pop(inner)
        # The MIM's series node sits 55 mOhm from its top plate, so it follows the plate.
        values = {node: value for node, value in values.items() if not node.endswith(".1")}
        # The logic's bridges drive the DAC lines, and they hold their outputs low in the operating point.
        for bit in range(8):
            values.pop(f"dac{bit}", None)
        saves = [f"v(xtop.{self.tank_p})", f"v(xtop.{self.tank_n})", f"v({self.pulse})", "i(vdd)", "v(samp)",
                 "v(quad)", "v(clk62)", "v(ckp)", "v(ckn)", f"v({self.centre_clock})", "v(track_en)"]
        saves += [f"v(integ{bit})" for bit in range(OBSERVED_BITS)] + [f"v(dac{bit})" for bit in range(8)]
        saves += [f"v({node})" for node in self.hold or []]
        lines = [f"* Loiva whole top level {label}, band {start.band} code {start.code} trim {start.trim}"]
        lines += bench_lines(self.env, f'.include "{self.top_path}"', self.top_ports, edges, reset, track,
                             logic(start))
        lines += ["", "* tank deck state at its quiet instant, the rest at the operating point",
                  *initial_lines(values), ""]
        lines += control(stop, saves, label)
        self.env.simulate(label, "\n".join(lines) + "\n")
        try:
            result = waves.read_wrdata(self.env.folder / f"{label}.txt", ["time", *saves])
        except ValueError as error:
            sys.exit(f"loop: {error}")
        return dict(result=result, edges=edges, centres=centres, track=track, reset=reset, stop=stop)


def logic(start):
    """The logic in d_cosim driving the DAC; band, trim and enables held by the bench at the same presets.

    d_cosim holds its outputs low until its first evaluation, about 0.1 ns into the run. The band and
    enable lines would carry that glitch into the bank and the tail and throw the tank off its start
    phase, so the logic's copies of those presets go to observation nets. The preset wrapper passes
    them through unchanged.
    """
    lines = cosim_lines(band=start.band, dac=start.code, trim=start.trim, enables=ENABLES)
    held = [f"band{bit}" for bit in range(4)] + [f"trim{bit}" for bit in range(7)] + list(ENABLES)
    output = False
    for index, line in enumerate(lines):
        if line.startswith("alogic_out"):
            output = True
        elif not line.startswith("+"):
            output = False
        if output:
            lines[index] = " ".join(f"logic_{word}" if word in held else word for word in line.split())
    sources = [line for line in logic_levels(start) if not line.split()[1].startswith("dac")]
    return lines + ["", "* presets that the logic passes through", *sources]


def differential(result, decks):
    return result[f"v(xtop.{decks.tank_p})"] - result[f"v(xtop.{decks.tank_n})"]


def integrator_low_byte(result, time):
    index = min(len(result["time"]) - 1, int(np.searchsorted(result["time"], time)))
    return sum(int(result[f"v(integ{bit})"][index] > 0.5) << bit for bit in range(OBSERVED_BITS))


def dac_code(result, time, vdd):
    index = min(len(result["time"]) - 1, int(np.searchsorted(result["time"], time)))
    return sum(int(result[f"v(dac{bit})"][index] > vdd / 2) << bit for bit in range(8))


def read_loop(env, decks, run, predicted_held=None):
    """Figures of the 12 read cycles; a run that is not locked gives no phase or spur figure."""
    result = run["result"]
    time = result["time"]
    vdiff = differential(result, decks)
    level = env.vdd / 2
    try:
        centres = measure.pulse_centres(time, result[f"v({decks.pulse})"], level, 0.0, time[-1])
    except ValueError as error:
        sys.exit(f"loop: no pulses in the run ({error})")
    if len(centres) < ENTRY_PULSES + READ_CYCLES + 1:
        sys.exit(f"loop: {len(centres)} pulses in the run, {ENTRY_PULSES + READ_CYCLES + 1} needed")
    read = centres[ENTRY_PULSES:ENTRY_PULSES + READ_CYCLES]
    window = (centres[ENTRY_PULSES] + T_CARRIER / 4, centres[ENTRY_PULSES + READ_CYCLES] + T_CARRIER / 4)
    figures = {}
    failures = []

    # count, then the locked figures
    count = measure.cycle_count(time, vdiff, window)
    figures["count"] = count
    figures["entry_ns"] = window[0] * 1e9
    figures["start_phase_deg"] = measure.phase_deg(time, vdiff, centres[:1], F_TARGET)[0]
    phases = measure.phase_deg(time, vdiff, read, F_TARGET)
    if count != READ_CYCLES * HARMONIC:
        failures.append(f"{count} oscillator cycles in {READ_CYCLES} reference cycles, not {READ_CYCLES * HARMONIC}")
    else:
        figures["phase_pp_deg"] = measure.phase_pp_deg(time, vdiff, read, F_TARGET)
        figures["phase_mean_deg"] = float(np.mean(np.unwrap(phases, period=180.0)))
        offsets = [F_REF / 4, F_REF / 2, 3 * F_REF / 4, F_REF]
        sidebands = measure.sidebands_dbc(time, vdiff, window[0], offsets, F_REF, READ_CYCLES, HARMONIC)
        figures["spur_dbc"] = sidebands[-1]
        figures["subharmonic_dbc"] = max(sidebands[:-1])
        for offset, value in zip(("62", "125", "187"), sidebands[:-1]):
            figures[f"sideband_{offset}_dbc"] = value
    figures["power_mw"] = measure.power_mw(time, [result["i(vdd)"]], env.vdd, *window)
    figures["ckp_duty_pct"] = measure.duty_cycle_pct(time, result["v(ckp)"], level, *window)

    # decisions
    clocks = measure.crossings(time, result[f"v({decks.centre_clock})"], level, "rise")
    clocks = clocks[(clocks >= window[0]) & (clocks < window[1])]
    if len(clocks) != READ_CYCLES // 4:
        failures.append(f"{len(clocks)} centre sampler decisions in the read cycles, not {READ_CYCLES // 4}")
    if len(clocks):
        settled = clocks + T_REF / 2
        samp = measure.values_at(time, result["v(samp)"], settled) > level
        quad = measure.values_at(time, result["v(quad)"], settled) > level
        error = samp ^ quad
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
    moved = (integrator_low_byte(result, window[1]) - integrator_low_byte(result, window[0])) % 256
    figures["track_move_counts"] = (moved + 128) % 256 - 128
    figures["dac_code_end"] = dac_code(result, window[1], env.vdd)
    return figures, failures


def read_step(env, decks, run, step_at):
    """Phase between pulses before and after the reference step, and the transistors' time constant."""
    result = run["result"]
    time = result["time"]
    vdiff = differential(result, decks)
    try:
        centres = measure.pulse_centres(time, result[f"v({decks.pulse})"], env.vdd / 2, 0.0, time[-1])
    except ValueError as error:
        sys.exit(f"loop: no pulses in the run ({error})")
    if len(centres) < len(run["centres"]) - 1:
        sys.exit(f"loop: {len(centres)} pulses in the step run, {len(run['centres']) - 1} expected")
    centres = centres[ENTRY_PULSES:len(run["centres"])]
    count = measure.cycle_count(time, vdiff, [centres[0] + T_CARRIER / 4, centres[-1] + T_CARRIER / 4])
    if count != (len(centres) - 1) * HARMONIC:
        raise ValueError(f"{count} oscillator cycles in {len(centres) - 1} reference cycles, so the run slipped")
    centres = centres[:-1]
    phases = measure.interval_phase_deg(time, vdiff, centres, F_TARGET, *PHASE_INTERVAL)
    before = step_at - ENTRY_PULSES
    settled = float(np.mean(phases[:before]))
    errors = np.unwrap(phases[before:] - settled, period=180.0)
    for index, (moment, error) in enumerate(zip(centres[before:], errors)):
        print(f"after step pulse {index}: {moment * 1e9:.3f} ns, phase error {error:+.2f} deg", flush=True)
    tau = measure.decay_time_constant(centres[before:], errors, max(STEP_FLOOR, abs(errors[0]) * np.exp(-3)))
    return dict(settled=settled, first=float(errors[0]), tau=tau, count=len(errors))


def centre_code(parameters, temperature):
    """Band and code whose free-running detuning is nearest the middle of the lock range, preferring a code
    nearer mid-range."""
    up, down = parameters.lock_range()
    middle = (up - down) / 2
    best = None
    for band in range(16):
        detunes = np.array([parameters.detune(band, code, temperature) for code in range(256)]) - middle
        code = int(np.argmin(np.abs(detunes)))
        key = (round(abs(detunes[code]) / MODEL_CODE_TIE), abs(code - 128))
        if best is None or key < best[0]:
            best = (key, band, code)
    return best[1], best[2]


def model_settle(parameters, folder, temperature, cpu=None):
    """Settle the model from codes 2 LSB off with a 60 degree phase error, then hold the code 1 LSB above.

    Returns the settled start with the phase and the held voltage that the model predicts at code + 1,
    and the model's time constant for the 30 degree reference step.
    """
    from loiva import model

    band, guess = centre_code(parameters, temperature)
    preset = min(255, guess + PRESET_OFFSET)
    settle = model.Stimulus(stop=MODEL_SETTLE, logic=model.Preset(band=band, dac=preset, trim=0, track_start=0.1e-6),
                            temperature=[(0.0, temperature)], start_phase=np.radians(START_ERROR_DEG))
    result = model.run(parameters, settle, folder, "model_settle")
    if cpu is not None:
        cpu["model_settle"] = result.seconds
    time = result.waves["time"]
    tail = time >= MODEL_SETTLE - MODEL_AVERAGE
    before = (time >= MODEL_SETTLE - 2 * MODEL_AVERAGE) & ~tail
    level = float(np.mean(result.waves["v(code)"][tail]))
    if abs(level - float(np.mean(result.waves["v(code)"][before]))) > MODEL_SETTLED_CODES:
        raise RuntimeError(f"the model's code still moves at the end of its settle run ({level:.2f})")
    code = int(round(level))
    print(f"model: band {band}, preset {preset}, settled code {code}, "
          f"theta {np.degrees(np.mean(result.waves['v(phase)'][tail])):.2f} deg", flush=True)

    # hold the code 1 LSB above the settled one, then step the reference
    step_time = MODEL_HOLD
    hold = model.Stimulus(stop=MODEL_HOLD + MODEL_STEP_READ, logic=model.Preset(band=band, dac=code + 1, trim=0),
                          temperature=[(0.0, temperature)], sample=MODEL_SAMPLE, max_step=MODEL_SAMPLE,
                          start_phase=float(np.mean(result.waves["v(phase)"][tail])),
                          reference_phase=[(0.0, 0.0), (step_time, 0.0), (step_time + 1e-12, -np.radians(STEP_DEG))])
    held = model.run(parameters, hold, folder, "model_step")
    if cpu is not None:
        cpu["model_step"] = held.seconds
    theta = held.at("v(phase)", step_time - PHASE_INTERVAL[1])
    predicted = held.at("v(held_centre)", step_time - PHASE_INTERVAL[1])
    samples = step_time + np.arange(1, MODEL_STEP_READ / T_REF) * T_REF + sum(PHASE_INTERVAL) / 2 - T_REF
    errors = np.degrees(np.array([held.at("v(phase)", moment) for moment in samples]) - theta)
    tau = measure.decay_time_constant(samples, errors, max(STEP_FLOOR, abs(errors[0]) * np.exp(-3)))
    phase = (-np.degrees(theta) + 90.0) % 180.0 - 90.0
    return Start(band, code, 0, phase, "model", held=predicted, tau=tau)


def corner_parameters(env):
    """Model parameters from the block decks at this corner, as the model bench measures them, with the tank
    fitted at the corner's temperature alone, since this bench settles there and runs no drift ramp."""
    import importlib.util

    path = ROOT / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    bench = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(path.parent))
    try:
        spec.loader.exec_module(bench)
        model_env = bench.Environment()
        parameters = bench.measured(model_env, corner_only=True)
    except (AttributeError, ImportError, RuntimeError, ValueError) as error:
        sys.exit(f"loop: the model's fit at this corner failed ({error!r})")
    env.cpu["model_fit"] = model_env.cpu
    return parameters



def probe_frequency(decks, start, op, tank, delay):
    """Free-running frequency of the whole deck at the start code, before its first pulse."""
    run = decks.whole("probe", start, op, tank, delay, 0, earliest=PROBE_LEAD)
    result = run["result"]
    vdiff = differential(result, decks)
    try:
        return measure.frequency(result["time"], vdiff, PROBE_FROM, run["edges"][0])
    except ValueError as error:
        sys.exit(f"loop: the probe's frequency cannot be read ({error})")


def recentre(decks, parameters, temperature, settled, preset, op, tank, delay):
    """Move the start code by the whole deck's offset from the model's tank table.

    The model's table comes from the tank decks, and the whole deck runs some MHz away from them, which
    is more than the lock range leaves. The whole deck's free-running frequency at the start code gives
    the offset, and the code is moved so that the whole deck's detuning equals the model's settled one.
    """
    measured = probe_frequency(decks, preset, op, tank, delay) - F_TARGET
    offset = measured - parameters.detune(preset.band, preset.code, temperature)
    wanted = parameters.detune(settled.band, settled.code, temperature)
    detunes = np.array([parameters.detune(settled.band, code, temperature) for code in range(255)]) + offset
    code = int(np.argmin(np.abs(detunes - wanted)))
    print(f"probe: whole deck {measured / 1e6:+.3f} MHz from 24 x fref at code {preset.code}, "
          f"{offset / 1e6:+.3f} MHz from the model's table; settled code {settled.code} moves to {code}", flush=True)
    return Start(settled.band, code, settled.trim, settled.phase_deg, settled.source, settled.held, settled.tau), offset


def main():
    parser = argparse.ArgumentParser(description="Closed loop on transistors, started in lock")
    parser.add_argument("mode", choices=("loop", "step"))
    parser.add_argument("--start", nargs=4, type=float, metavar=("BAND", "CODE", "TRIM", "PHASE"),
                        help="settled state to start from in place of the model's, for runs by hand")
    parser.add_argument("--model-case", type=Path, help="model parameter set in place of the corner's fit")
    parser.add_argument("--top", type=Path, default=top.TOP, help="top-level netlist, for runs by hand")
    parser.add_argument("--fit", action="store_true", help="fit the model at the corner even with --start")
    arguments = parser.parse_args()
    env = Environment()
    try:
        decks = Decks(env, arguments.top)
    except ValueError as error:
        sys.exit(f"loop: the top level does not match its cells ({error})")
    settled = None
    if arguments.start:
        band, code, trim, phase = arguments.start
        settled = Start(int(band), int(code), int(trim), phase, "given")
    parameters = None
    if arguments.model_case:
        from loiva import model
        parameters = model.load_case(arguments.model_case)
    elif arguments.fit or not arguments.start:
        parameters = corner_parameters(env)
    if parameters is not None:
        try:
            modelled = model_settle(parameters, env.folder, env.temperature, env.cpu)
        except (RuntimeError, ValueError) as error:
            sys.exit(f"loop: model settle failed ({error})")
        print(f"model: settled band {modelled.band} code {modelled.code}, phase {modelled.phase_deg:.2f} deg, "
              f"held {modelled.held * 1e3:.2f} mV at code + 1, step time constant {modelled.tau * 1e9:.3f} ns",
              flush=True)
        settled = settled or modelled
        settled.held, settled.tau = modelled.held, modelled.tau
    if settled is None:
        sys.exit("loop: no settled state, since the model is not fitted at this corner yet")
    preset = Start(settled.band, settled.code + 1, settled.trim, settled.phase_deg, settled.source)
    print(f"start: band {preset.band}, code {preset.code} (settled {settled.code} + 1), trim {preset.trim}, "
          f"phase {preset.phase_deg:.2f} deg, from the {settled.source} state", flush=True)

    op = decks.operating_point(preset)
    tank = decks.tank(preset, op)
    delay = decks.pulse_delay(preset, op)
    offset = None
    if parameters is not None and not arguments.start:
        settled, offset = recentre(decks, parameters, env.temperature, settled, preset, op, tank, delay)
        if settled.code + 1 != preset.code:
            preset = Start(settled.band, settled.code + 1, settled.trim, settled.phase_deg, settled.source)
            print(f"start: band {preset.band}, code {preset.code} (recentred {settled.code} + 1)", flush=True)
            op = decks.operating_point(preset)
            tank = decks.tank(preset, op)
            delay = decks.pulse_delay(preset, op)
    print(f"tank deck: {tank['free'] / 1e6:.3f} MHz free-running, {tank['swing']:.3f} V swing, "
          f"{tank['drift'] / 1e6:.3f} MHz drift over its window; pulse delay {delay * 1e12:.1f} ps", flush=True)

    if arguments.mode == "loop":
        run = decks.whole(arguments.mode, preset, op, tank, delay, ENTRY_PULSES + READ_CYCLES)
        try:
            figures, failures = read_loop(env, decks, run, settled.held)
        except ValueError as error:
            sys.exit(f"loop: the run's figures cannot be read ({error})")
    else:
        step_at = ENTRY_PULSES + STEP_BEFORE
        after = STEP_AFTER_DEFAULT
        if settled.tau is not None:
            after = max(STEP_AFTER_LEAST, int(np.ceil(3 * settled.tau / T_REF)) + 1)
        run = decks.whole(arguments.mode, preset, op, tank, delay, step_at + after + 1, step_at, STEP_DEG)
        try:
            step = read_step(env, decks, run, step_at)
        except ValueError as error:
            sys.exit(f"loop: the step response cannot be read ({error})")
        figures = dict(transistor_tau_ns=step["tau"] * 1e9, transistor_first_deg=step["first"],
                       settled_phase_deg=step["settled"], samples=step["count"])
        failures = []
        if settled.tau is None:
            failures.append("the model's side of the step is not available")
        else:
            figures["model_tau_ns"] = settled.tau * 1e9
            figures["error_pct"] = 100 * abs(settled.tau - step["tau"]) / step["tau"]
    if offset is not None:
        figures["model_offset_mhz"] = offset / 1e6
    figures["tank_free_mhz"] = tank["free"] / 1e6
    figures["tank_drift_mhz"] = tank["drift"] / 1e6
    figures["start_residual_mv"] = tank["residual"] * 1e3
    figures["pulse_delay_ps"] = delay * 1e12
    figures["cpu_s"] = env.cpu[arguments.mode]
    figures["points"] = env.points[arguments.mode]
    figures["setup_cpu_s"] = sum(seconds for label, seconds in env.cpu.items()
                                 if label != arguments.mode and not label.startswith("model"))
    figures["setup_points"] = sum(points for label, points in env.points.items() if label != arguments.mode)
    figures["model_cpu_s"] = sum(seconds for label, seconds in env.cpu.items() if label.startswith("model"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failures:
        for failure in failures:
            print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
