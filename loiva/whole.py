"""Whole and partial top-level decks of the closed loop"""

from pathlib import Path

import numpy as np

from loiva import measure, top, waves
from loiva.logic import cosim_lines
from loiva.readout import F_TARGET, T_CARRIER, T_REF, differential
from loiva.start import quiet_state

STEPS_PER_CYCLE = 100
MAX_STEP = 1 / (F_TARGET * STEPS_PER_CYCLE)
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
HOLD_NODES = ("hold_p", "hold_n")
OBSERVED_BITS = 8


class DeckError(RuntimeError):
    """A deck that cannot be built, run or read."""


def logic_levels(start, enables=ENABLES):
    """DC sources for the logic's outputs at the start's band, code and trim."""
    levels = {f"band{bit}": (start.band >> bit) & 1 for bit in range(4)}
    levels |= {f"dac{bit}": (start.code >> bit) & 1 for bit in range(8)}
    levels |= {f"trim{bit}": ((start.trim & 0x7F) >> bit) & 1 for bit in range(7)}
    levels |= enables
    levels["gate"] = 0
    return [f"vlogic_{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in levels.items()]


def reference_source(edges, period=T_REF):
    """PWL reference with 30 ps edges, low before the first rising edge and high for half a period after each;
    edges are rising-edge start times."""
    if not period > 2 * RISE:
        raise ValueError(f"reference period {period} too short for its edges")
    if any(later - earlier < period / 2 + RISE for earlier, later in zip(edges, edges[1:])):
        raise ValueError("reference edges closer than half a period")
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge, 0), (edge + RISE, 1), (edge + period / 2, 1), (edge + period / 2 + RISE, 0)]
    text = " ".join(f"{time:.9e} {'{vdd}' if high else 0}" for time, high in points)
    return f"vref ref_source 0 pwl({text})"


def bench_lines(env, cell, ports, edges, reset, track, logic, temperature=None, period=T_REF):
    """Supplies, reference, reset, tracking enable and the top level with its output loads; a temperature (C)
    other than the header's follows its include."""
    return [
        f'.include "{env.header}"',
        *([] if temperature is None else [f".temp {temperature:g}"]),
        f'.include "{env.netlist}"',
        cell,
        "",
        "* supply and 20 uA reference current",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 20u",
        "",
        "* reference through 50 ohm and the SoC driver, on a supply of its own",
        reference_source(edges, period),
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
    """Node voltages of an operating point, without branch currents or device internals."""
    return {name: value for name, value in values.items() if "#" not in name and "[" not in name}


def initial_lines(values):
    return [f".ic v({node})={value:.9g}" for node, value in sorted(values.items())]


def control(stop, saves, label, start=0.0, raw=False):
    """One transient at the bench's one maximum step, written as wrdata or as an ascii raw file."""
    lines = [
        f"tran {MAX_STEP:.6e} {stop:.9e} {start:.9e} {MAX_STEP:.6e}",
        "rusage totiter traniter tranpoints trancuriters time",
    ]
    if raw:
        lines += ["set filetype=ascii", f"write {label}.raw"]
    else:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {label}.txt {' '.join(saves)}"]
    return [".control", "set num_threads=1", *lines, ".endc", ".end"]


def first_edge(crossing, phase_deg, delay, earliest):
    """First reference edge that puts a pulse centre where a tank zero crossing comes phase_deg later.

    crossing is the tank deck's first rising zero crossing after its quiet instant and delay the reference
    edge to pulse centre delay. Whole carrier cycles keep the rising crossing, so the run starts at the
    model's lock point and not at the other one, and the first centre lands no earlier than earliest.
    """
    lead = phase_deg / 360 / F_TARGET
    count = 0
    while crossing + count * T_CARRIER - lead - delay < earliest:
        count += 1
    return crossing + count * T_CARRIER - lead - delay


def half_point(low, high, nodes):
    """Operating point at code + 1/2: the tuning nodes halfway between code and code + 1, the rest at code.

    The sigma-delta dithers the DAC between the two codes, and the DAC's 130 ns output pole averages them,
    so vtune and the varactor's tap sit at the mean of their two levels, while the DAC's switches follow
    the dither within a clock.
    """
    missing = [node for node in nodes if node not in low or node not in high]
    if missing:
        raise ValueError(f"tuning nodes missing from an operating point: {missing}")
    point = dict(low)
    for node in nodes:
        point[node] = (low[node] + high[node]) / 2
    return point


class Decks:
    """The top level's decks at one temperature, the header's where temperature is None."""

    def __init__(self, env, top_path=top.TOP, temperature=None):
        self.env = env
        self.temperature = temperature
        self.top_path = Path(top_path)
        self.netlist = top.Netlist(self.top_path)
        self.top_ports = [("0" if port == "vss" else port) for port in self.netlist.ports] + ["loiva_top"]
        cells = env.netlist.read_text()
        self.ports_of = lambda cell: top.cell_ports(cells, cell)
        injector = self.netlist.instances("loiva_inj")
        samplers = self.netlist.instances("loiva_sampler")
        if len(injector) != 1 or len(samplers) != 2:
            raise DeckError(f"expected one injector and two samplers in loiva_top, found {len(injector)} and "
                            f"{len(samplers)}")
        self.pulse = "xtop." + top.pins(injector[0], top.cell_ports(cells, "loiva_inj"))["pulse"]
        sampler_ports = top.cell_ports(cells, "loiva_sampler")
        trims = [port for port in sampler_ports if port.startswith("t") and port[1:].isdigit()]
        centre = [element for element in samplers
                  if any(top.pins(element, sampler_ports)[pin] not in top.GROUND for pin in trims)]
        if len(centre) != 1:
            raise DeckError("cannot tell the centre sampler from the quadrature one")
        self.centre = centre[0].name
        self.centre_clock = "xtop." + top.pins(centre[0], sampler_ports)["clk"]
        sampler_nets = {word for line in top.cell_lines(cells, "loiva_sampler") for word in line.split()}
        self.hold = None
        if set(HOLD_NODES) <= sampler_nets:
            self.hold = [f"xtop.{self.centre}.{node}" for node in HOLD_NODES]
        coil = self.netlist.instances("loiva_coil")
        if len(coil) != 1:
            raise DeckError("expected one coil in loiva_top")
        self.coil = coil[0].name
        coil_pins = top.pins(coil[0], self.ports_of("loiva_coil"))
        self.tank_p, self.tank_n = coil_pins["tp"], coil_pins["tn"]

        # tuning nodes: vtune and the varactor's own nodes
        varactor = self.netlist.instances("loiva_var")
        if len(varactor) != 1:
            raise DeckError("expected one varactor in loiva_top")
        self.varactor = varactor[0].name
        self.vtune = "xtop." + top.pins(varactor[0], self.ports_of("loiva_var"))["vtune"]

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
            raise DeckError(f"expected two coil windings, found {len(self.windings)}")

    def simulate(self, label, text, transient=True):
        try:
            return self.env.simulate(label, text, transient)
        except RuntimeError as error:
            raise DeckError(str(error)) from error

    def operating_point(self, start, label="op", enables=ENABLES):
        """Every node of the whole deck with the logic's outputs held at their presets.

        With start.half the tuning nodes sit halfway to code + 1, from a second operating point there.
        """
        low = self.static_point(start, label, enables)
        if not start.half:
            return low
        if start.code >= 255:
            raise DeckError("half an LSB above code 255 leaves the DAC")
        above = type(start)(**{**vars(start), "code": start.code + 1, "half": False})
        high = self.static_point(above, f"{label}_above", enables)
        return half_point(low, high, self.tuning_nodes(low))

    def tuning_nodes(self, op):
        """vtune and the varactor's own nodes in an operating point."""
        return [name for name in node_values(op) if name == self.vtune or name.startswith(f"xtop.{self.varactor}.")]

    def static_point(self, start, label, enables):
        lines = [f"* Loiva top level operating point, band {start.band} code {start.code}"]
        lines += bench_lines(self.env, f'.include "{self.top_path}"', self.top_ports, [1.0], 1.0, 1.0,
                             logic_levels(start, enables), self.temperature)
        lines += [".option itl1=1000", ".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
        log = self.simulate(label, "\n".join(lines) + "\n", transient=False)
        try:
            return top.operating_point(log, label)
        except RuntimeError as error:
            raise DeckError(str(error)) from error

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
        lines += bench_lines(self.env, part.text, part.instance(), [1.0], 1.0, 1.0, logic_levels(start),
                             self.temperature)
        lines += part.holds(op, sources)
        lines += ["", "* operating point, tank kicked apart", *initial_lines(values), ""]
        lines += control(TANK_STOP, [], label, start=TANK_STOP - TANK_WINDOW, raw=True)
        self.simulate(label, "\n".join(lines) + "\n")
        data = waves.read_raw(self.env.folder / f"{label}.raw", ["time", f"v({plus})", f"v({minus})"])
        time = data["time"]
        vdiff = data[f"v({plus})"] - data[f"v({minus})"]
        half = time[0] + (time[-1] - time[0]) / 2
        try:
            free = measure.frequency(time, vdiff, time[0], time[-1])
            swing = measure.amplitude(time, vdiff, time[0], time[-1])
            early = measure.frequency(time, vdiff, time[0], half)
            late = measure.frequency(time, vdiff, half, time[-1])
        except ValueError as error:
            raise DeckError(f"tank deck ({error})") from error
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
        lines += bench_lines(self.env, part.text, part.instance(), [1.0], 1.0, 1.0, logic_levels(start),
                             self.temperature)
        lines += part.stiff_holds(op)
        lines += [".option itl1=1000", ".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
        log = self.simulate(label, "\n".join(lines) + "\n", transient=False)
        try:
            values = top.operating_point(log, label)
            return top.hold_sources(values, part.held, {node: op[f"xtop.{node}"] for node in part.held})
        except RuntimeError as error:
            raise DeckError(str(error)) from error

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
                             logic_levels(start), self.temperature)
        lines += part.holds(op)
        lines += ["", "* operating point", *initial_lines(values), ""]
        lines += control(first + PULSE_STOP, saves, label)
        self.simulate(label, "\n".join(lines) + "\n")
        result = waves.read_wrdata(self.env.folder / f"{label}.txt", ["time", *saves])
        time = result["time"]
        try:
            centres = measure.pulse_centres(time, result[f"v({self.pulse})"], self.env.vdd / 2, first, time[-1])
        except ValueError as error:
            raise DeckError(f"no pulse in the pulse deck ({error})") from error
        if len(centres) != 1:
            raise DeckError(f"the pulse deck gave {len(centres)} pulses, not one")
        return centres[0] - first

    def whole(self, label, start, op, tank, delay, stop_pulses, step_deg=0.0, earliest=EARLIEST_CENTRE,
              enables=ENABLES, period=T_REF, tracking=True):
        """The whole top level with the logic in d_cosim, started from the tank deck's state.

        The first pulse centre lands where the tank's zero crossing sits start.phase_deg later, and every
        reference edge comes step_deg of a 6 GHz cycle later than that, one reference period (s) apart. The
        run ends a quarter carrier cycle after pulse stop_pulses. Without tracking the integrator holds the
        preset code for the whole run.
        """
        first = first_edge(tank["crossing"], start.phase_deg, delay, earliest)
        edges = [first + step_deg / 360 / F_TARGET + index * period for index in range(stop_pulses + 1)]
        centres = [edge + delay for edge in edges]
        stop = centres[stop_pulses] + T_CARRIER / 4 + 50e-12
        reset = first + RESET_AFTER
        # The preset logic loads its code at the first two clk62 edges after reset and tracks from the third.
        track = reset if tracking else 1.0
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
        lines = [f"* Loiva whole top level {label}, band {start.band} code {start.code}"
                 f"{' + 1/2' if start.half else ''} trim {start.trim}"]
        lines += bench_lines(self.env, f'.include "{self.top_path}"', self.top_ports, edges, reset, track,
                             logic(start, enables), self.temperature, period)
        lines += ["", "* tank deck state at its quiet instant, the rest at the operating point",
                  *initial_lines(values), ""]
        lines += control(stop, saves, label)
        self.simulate(label, "\n".join(lines) + "\n")
        result = waves.read_wrdata(self.env.folder / f"{label}.txt", ["time", *saves])
        return dict(result=result, edges=edges, centres=centres, track=track, reset=reset, stop=stop)

    def probe(self, start, op, tank, delay, periods):
        """The whole deck with the injector off and the front ends toggling from the first reference edge,
        placed as the run places its pulses, for periods reference periods.

        Its operating point is taken with the injector's enable low, and its tuning nodes come from op.
        """
        enables = {**ENABLES, "inj_en": 0}
        point = self.static_point(start, "probe_op", enables)
        point.update({node: op[node] for node in self.tuning_nodes(op)})
        return self.whole("probe", start, point, tank, delay, periods, enables=enables)

    def differential(self, result):
        return differential(result, self.tank_p, self.tank_n)


def logic(start, enables=ENABLES, library=None):
    """The logic in d_cosim driving the DAC; band, trim and enables held by the bench at the same presets.

    d_cosim holds its outputs low until its first evaluation, about 0.1 ns into the run. The band and
    enable lines would carry that glitch into the bank and the tail and throw the tank off its start
    phase, so the logic's copies of those presets go to observation nets. The preset wrapper passes
    them through unchanged. With start.half the wrapper dithers the DAC between code and code + 1.
    """
    extra = {} if library is None else dict(library=library)
    lines = cosim_lines(band=start.band, dac=start.code, trim=start.trim, enables=enables, half=start.half, **extra)
    held = [f"band{bit}" for bit in range(4)] + [f"trim{bit}" for bit in range(7)] + list(enables)
    output = False
    for index, line in enumerate(lines):
        if line.startswith("alogic_out"):
            output = True
        elif not line.startswith("+"):
            output = False
        if output:
            lines[index] = " ".join(f"logic_{word}" if word in held else word for word in line.split())
    sources = [line for line in logic_levels(start, enables) if not line.split()[1].startswith("dac")]
    return lines + ["", "* presets that the logic passes through", *sources]
