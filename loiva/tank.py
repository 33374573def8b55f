"""Tank decks and tank measurements"""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from loiva import measure, waves

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "loiva_top.sp"
F_NOMINAL = 6.0e9
STEPS_PER_CYCLE = 100
MAX_STEP = 1 / (F_NOMINAL * STEPS_PER_CYCLE)
CODES = 256
PLACEMENT_CODES = (0, 128, 255)
DIVIDE = 96
RATE_TOLERANCE = 0.05
BUFFER_LOAD = "100f"
TUNE_RESISTANCE = 100
TUNE_CAPACITANCE = "20p"
TANK_COMMON_MODE = 0.45
ENABLE_EDGE = 50e-12
F_REF = 250e6
EDGE = 30e-12
TRACK_TIME = 2.6e-9
SAMPLER_TRACK = 0
LOADS = {"xsamp": "loiva_sampler", "xquad": "loiva_sampler", "xdiv2": "loiva_div2", "xbuf": "loiva_buf"}
LOAD_INPUTS = {"loiva_sampler": ("inp", "inn"), "loiva_div2": ("inp", "inn"), "loiva_buf": ("inp", "inn")}
LOAD_DEPTH = {"loiva_sampler": 0, "loiva_div2": 1, "loiva_buf": 1}
STAGE = "_input"


class SimulationError(RuntimeError):
    """An ngspice run that failed or left a result that can't be read."""


# netlist reading

def subckt_ports(text, name):
    """Port names of subcircuit name in a SPICE text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined, re.M | re.I)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    ports = [word for word in found[1].split() if "=" not in word]
    if not ports:
        raise ValueError(f"subcircuit {name} has no ports")
    return [port.lower() for port in ports]


def instance(label, name, ports, connect):
    """One instance line, every port named in connect; an unknown port is an error."""
    missing = [port for port in ports if port not in connect]
    if missing:
        raise ValueError(f"{label}: no connection for ports {missing} of {name}")
    return f"{label} {' '.join(connect[port] for port in ports)} {name}"


def wire_loads(top_text, nets):
    """The estimated wire loads of loiva_top on the nets a deck has."""
    lines = []
    for line in top_text.splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[3].lower() == "cparasitic" and words[1] in nets:
            if words[2].lower() != "vss":
                raise ValueError(f"wire load not to vss: {line}")
            lines.append(" ".join([words[0], words[1], "0", *words[3:]]))
    return lines


def band_drivers(top_text, bits=4):
    """Instance lines of loiva_top that drive the bank's bit lines band{bit}_b from the logic's band{bit}, with
    vss as the deck's ground. Each bit line must have one driver, a cell between band{bit}, band{bit}_b and the
    supplies."""
    bodies = subckt_bodies(top_text)
    if "loiva_top" not in bodies:
        raise ValueError("no subcircuit loiva_top")
    drivers = []
    for bit in range(bits):
        line_net, logic_net = f"band{bit}_b", f"band{bit}"
        found = []
        for line in bodies["loiva_top"][1]:
            words = line.split()
            nets = [word.lower() for word in words[1:] if "=" not in word][:-1]
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            if line_net in nets and model not in ("cparasitic", "loiva_bank"):
                found.append((words, nets))
        if len(found) != 1:
            raise ValueError(f"{line_net}: {len(found)} drivers in loiva_top, expected one")
        words, nets = found[0]
        if sorted(nets) != sorted([line_net, logic_net, "vdd", "vss"]):
            raise ValueError(f"{line_net}: the driver {words[0]} is not between {logic_net} and {line_net}")
        drivers.append(" ".join("0" if word.lower() == "vss" else word for word in words))
    return drivers


def inductors(text, name):
    """(node, node) pairs of the inductors inside subcircuit name."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\b.*?^\s*\.ends", joined, re.M | re.I | re.S)
    if not body:
        raise ValueError(f"no subcircuit {name}")
    return [tuple(line.split()[1:3]) for line in body[0].splitlines() if re.match(r"\s*l\w*\s", line, re.I)]


# reduced loads

MOSFET = re.compile(r"sg13_(lv|hv)_[np]mos$")
RAILS = {"vdd", "vss", "0"}


def subckt_bodies(text):
    """Ports and device lines of every subcircuit in a SPICE text, comments dropped; the first definition of a
    name wins."""
    bodies = {}
    current = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        line = re.split(r"[;$]", line)[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            current = None if name in bodies else name
            if current:
                bodies[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif key == ".ends":
            current = None
        elif current and not key.startswith("."):
            bodies[current][1].append(line)
    return bodies


def terminals(line, bodies, roles_of=None):
    """(label, nets, roles) of one device line. A role is gate for a MOSFET gate or a cell pin that reaches only
    gates inside the cell, and channel for every other terminal."""
    words = [word for word in line.split() if "=" not in word]
    label = words[0].lower()
    if label[0] in "rcl":
        if len(words) < 4:
            raise ValueError(f"device line too short: {line}")
        return label, [word.lower() for word in words[1:3]], ["channel", "channel"]
    if label[0] != "x" or len(words) < 3:
        raise ValueError(f"device of an unknown kind: {line}")
    model = words[-1].lower()
    nets = [word.lower() for word in words[1:-1]]
    if MOSFET.match(model):
        if len(nets) != 4:
            raise ValueError(f"MOSFET without four terminals: {line}")
        return label, nets, ["channel", "gate", "channel", "channel"]
    if model in bodies:
        roles = (roles_of or pin_roles)(bodies, model)
        if len(roles) != len(nets):
            raise ValueError(f"{label}: {len(nets)} nets for the {len(roles)} ports of {model}")
        return label, nets, roles
    return label, nets, ["channel"] * len(nets)


def pin_roles(bodies, name, seen=()):
    """Role of each port of subcircuit name: gate where every device terminal on it inside is a gate."""
    if name in seen:
        raise ValueError(f"subcircuit {name} contains itself")
    ports, lines = bodies[name]
    inner = [terminals(line, bodies, lambda bodies, model: pin_roles(bodies, model, (*seen, name))) for line in lines]
    return ["channel" if any(role == "channel" and net == port for _, nets, roles in inner
                             for net, role in zip(nets, roles)) else "gate" for port in ports]


def input_stage(bodies, name, inputs, depth=1):
    """Devices of subcircuit name that load its inputs, and the nets where the rest of it was cut off.

    From the inputs every device that shares a channel or passive path with a kept net is kept, up to the gates
    of the next devices; those gated devices are kept too. depth repeats this beyond the gated devices' channels.
    A net that a kept cell drives is held by that cell, so the gates on it alone keep no device. Nets of kept
    devices that also reach dropped devices, and that no kept cell drives, are returned as cut nets, which a deck
    holds at their operating point. Ports other than the inputs and the supplies are never crossed.
    """
    if name not in bodies:
        raise ValueError(f"no subcircuit {name}")
    ports, lines = bodies[name]
    if not inputs or any(net not in ports for net in inputs):
        raise ValueError(f"inputs {inputs} are not ports of {name}")
    devices = [terminals(line, bodies) for line in lines]
    cells = {index for index, line in enumerate(lines)
             if [word for word in line.split() if "=" not in word][-1].lower() in bodies}
    stop = (set(ports) - set(inputs)) | RAILS
    region = set(inputs)
    kept = set()
    frontier = list(inputs)
    for level in range(depth + 1):
        queue = list(frontier)
        while queue:
            net = queue.pop()
            for index, (_, nets, roles) in enumerate(devices):
                if not any(each == net and role == "channel" for each, role in zip(nets, roles)):
                    continue
                kept.add(index)
                for other, role in zip(nets, roles):
                    if role == "channel" and other not in region and other not in stop:
                        region.add(other)
                        queue.append(other)
        driven = {net for index in kept & cells for net, role in zip(*devices[index][1:]) if role == "channel"}
        gated = [index for index, (_, nets, roles) in enumerate(devices) if index not in kept
                 and any(role == "gate" and net in region - driven for net, role in zip(nets, roles))]
        kept.update(gated)
        frontier = []
        if level < depth:
            for index in gated:
                for net, role in zip(*devices[index][1:]):
                    if role == "channel" and net not in region and net not in stop:
                        region.add(net)
                        frontier.append(net)
    used = {net for index in kept for net in devices[index][1]}
    dropped = {net for index, device in enumerate(devices) if index not in kept for net in device[1]}
    driven = {net for index in kept & cells for net, role in zip(*devices[index][1:]) if role == "channel"}
    cut = sorted((used & dropped) - set(ports) - RAILS - driven)
    return [lines[index] for index in sorted(kept)], cut


def reduced_subckt(bodies, name, inputs, depth=1, suffix=STAGE):
    """Subcircuit text of the input stage of name, with each cut net held by a source at a parameter tie_NET,
    and its port list (the ports that its devices use, in the original order)."""
    kept, cut = input_stage(bodies, name, inputs, depth)
    ports = bodies[name][0]
    used = {net for line in kept for net in terminals(line, bodies)[1]}
    ports = [port for port in ports if port in used]
    lines = [f".subckt {name}{suffix} {' '.join(ports)} " + " ".join(f"tie_{net}=0" for net in cut), *kept]
    lines += [f"vtie_{net} {net} 0 {{tie_{net}}}" for net in cut]
    lines.append(f".ends {name}{suffix}")
    return "\n".join(lines), ports, cut


# deck

def band_bits(band):
    if not 0 <= band < 16:
        raise ValueError(f"band {band} is not 0 to 15")
    return [(band >> bit) & 1 for bit in range(4)]


class Deck:
    """Tank deck: coil, core, bank, varactor, vdac and bias, with every tank load of loiva_top, whole or, with
    reduced, as its input stage. The band bits reach the bank through loiva_top's own drivers and wire loads, or,
    with ideal_bits, from ideal sources on the bit lines."""

    def __init__(self, header, netlist, vdd, top=TOP, reduced=False, ideal_bits=False):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.text = self.netlist.read_text()
        self.top = Path(top).read_text()
        self.ports = {}
        self.reduced = reduced
        self.ideal_bits = ideal_bits
        self.stages = {}
        self.ties = {}

    def stage(self, name):
        """Input stage of load block name: its subcircuit text, ports and cut nets."""
        if name not in self.stages:
            self.stages[name] = reduced_subckt(subckt_bodies(self.text), name, LOAD_INPUTS[name], LOAD_DEPTH[name])
        return self.stages[name]

    def reduced_loads(self, tspc):
        """Load instances that a reduced deck replaces by their input stages. The TSPC stages hang on div2's
        output, so a deck with them keeps div2 whole."""
        if not self.reduced:
            return {}
        return {label: name for label, name in LOADS.items() if not (tspc and name == "loiva_div2")}

    def hold(self, temp, operating_point):
        """Cut-net voltages of every reduced load at temp, from an operating point of the whole deck."""
        found = {}
        for label, name in LOADS.items():
            nets = self.stage(name)[2]
            missing = [net for net in nets if f"{label}.{net}" not in operating_point]
            if missing:
                raise ValueError(f"operating point lacks {label} nets {missing}")
            found[label] = {net: operating_point[f"{label}.{net}"] for net in nets}
        self.ties[temp] = found

    def load(self, label, connect, reduced, temp):
        """Instance line of one tank load, whole or as its input stage with its cut nets held."""
        name = LOADS[label]
        if label not in reduced:
            return instance(label, name, self.port_list(name), connect)
        if temp not in self.ties:
            raise ValueError(f"no cut-net voltages of the reduced loads at {temp} C")
        _, ports, _ = self.stage(name)
        held = " ".join(f"tie_{net}={volts:.9g}" for net, volts in self.ties[temp][label].items())
        return f"{instance(label, name + STAGE, ports, connect)} {held}".rstrip()

    def port_list(self, name):
        if name not in self.ports:
            self.ports[name] = subckt_ports(self.text, name)
        return self.ports[name]

    def sampler(self, label, inp, inn, q, reduced=(), temp=None):
        connect = {"inp": inp, "inn": inn, "trk": "trk", "clk": "0", "q": q, "vdd": "vdd", "vss": "0"}
        connect |= {f"t{bit}": "0" for bit in range(7)}
        return self.load(label, connect, reduced, temp)

    def injector(self):
        """The injector held off: its pulse low and, where it has one, the complement high."""
        connect = {"outp": "outp", "outn": "outn", "pulse": "0", "pulse_b": "vdd", "vss": "0"}
        return instance("xinj", "loiva_inj", self.port_list("loiva_inj"), connect)

    def band_lines(self):
        """Band bits as logic levels, through loiva_top's drivers or, with ideal_bits, straight on the bit lines."""
        if self.ideal_bits:
            return ["* band bits from ideal sources on the bit lines",
                    *(f"vband{bit} band{bit}_b 0 {{band{bit}}}" for bit in range(4))]
        return ["* band bits from the logic through loiva_top's drivers",
                *(f"vband{bit} band{bit} 0 {{band{bit}}}" for bit in range(4)), *band_drivers(self.top)]

    def body(self, tspc, toggle=None, temp=None):
        """Circuit lines; tspc adds the TSPC stages and the logic input on div62, toggle (s) drives both
        front ends' trk from that time through a kit inverter at the reference rate."""
        reduced = self.reduced_loads(tspc)
        lines = [
            "* supply, reference current and enables",
            "vdd vdd 0 {vdd}",
            "iref vdd iref 20u",
            "vbias_en bias_en 0 {vdd}",
            "vosc_en osc_en 0 {vdd}",
            "vtspc_en tspc_en 0 {tspc_en}",
            *(["vtrk trk 0 {trk}"] if toggle is None else [
                "* front-end drive, track then hold at every reference period",
                f"vtrk trk_drive 0 pulse({{vdd}} 0 {toggle:.6e} {EDGE:.3e} {EDGE:.3e} {TRACK_TIME:.3e} {1 / F_REF:.6e})",
                "xtrk_driver trk trk_drive vdd 0 sg13g2_inv_4",
            ]),
            "",
            *self.band_lines(),
            "",
            "* tuning voltage at the DAC's output for the code, with its pole capacitance",
            "vtune tune_source 0 {vtune}",
            f"rtune tune_source vtune {TUNE_RESISTANCE}",
            f"ctune vtune 0 {TUNE_CAPACITANCE}",
            "",
            "* bias and tank",
            "xbias iref bias_en vbn vbp vdd 0 loiva_bias",
            "xcoil outp outn ct 0 loiva_coil",
            "xosc outp outn ct vbp osc_en vdd 0 loiva_osc",
            "xbank outp outn band0_b band1_b band2_b band3_b vdd 0 loiva_bank",
            "xvar outp outn vtune 0 loiva_var",
            "",
            "* tank loads, injector held off",
            *(["* Loads marked input stage keep the devices that reach the tank, their cut nets held at the",
               "* whole deck's operating point."] if reduced else []),
            self.injector(),
            self.sampler("xsamp", "outn", "outp", "samp", reduced, temp),
            self.sampler("xquad", "outp", "outn", "quad", reduced, temp),
            self.load("xdiv2", {"inp": "outp", "inn": "outn", "vbn": "vbn", "o": "div3g", "vdd": "vdd", "vss": "0"},
                      reduced, temp),
            self.load("xbuf", {"inp": "outp", "inn": "outn", "vbn": "vbn", "ckp": "ckp", "ckn": "ckn", "vdd": "vdd",
                               "vss": "0"}, reduced, temp),
        ]
        # an output that a reduced load no longer drives gets no load of its own
        driven = {word for line in lines if line.startswith("x") for word in line.split()[1:]}
        lines += [f"c{net} {net} 0 {BUFFER_LOAD}" for net in ("ckp", "ckn") if net in driven]
        nets = {"outp", "outn", "ct", "vtune", "vbn", "vbp", "div3g", "samp", "quad", "trk"} & (driven | {"trk"})
        nets |= {f"band{bit}_b" for bit in range(4)}
        if tspc:
            lines += [
                "xdiv12 div3g tspc_en div250 vdd 0 loiva_div12",
                "xdiv4 div250 tspc_en div62 vdd 0 loiva_div4",
                "xlogic div62_b div62 vdd 0 sg13g2_inv_1",
            ]
            nets |= {"div250", "div62"}
        lines += ["", "* estimated wire loads", *wire_loads(self.top, nets)]
        if reduced:
            lines += ["", "* input stages of the reduced loads"]
            lines += [self.stage(name)[0] for name in dict.fromkeys(reduced.values())]
        return lines

    def supply(self):
        """The deck's own supply, which overrides the corner's in the header."""
        return f".param vdd={self.vdd:g}"

    def parameters(self, band, vtune, tspc_en=0):
        values = {f"band{bit}": level * self.vdd for bit, level in enumerate(band_bits(band))}
        values |= {"vtune": vtune, "tspc_en": tspc_en * self.vdd, "trk": SAMPLER_TRACK * self.vdd}
        return values

    def lines(self, title, temp, tspc, toggle=None):
        head = [f"* Loiva tank {title}", f'.include "{self.header}"', f'.include "{self.netlist}"', self.supply()]
        if temp is not None:
            head.append(f".temp {temp:g}")
        if tspc:
            # The TSPC storage nodes hang on leakage alone, so their operating point needs more Newton steps.
            head.append(".option itl1=1000")
        return head + [""] + self.body(tspc, toggle, temp)

    def transfer(self, title, temp, load=True, codes=None):
        """Deck that prints the tuning DAC's output at every code, or at the given codes, with the varactor on a
        quiet tank as its load."""
        lines = [f"* Loiva tuning DAC {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                 self.supply()]
        if temp is not None:
            lines.append(f".temp {temp:g}")
        lines += [
            "",
            "* supply and reference current",
            "vdd vdd 0 {vdd}",
            "iref vdd iref 20u",
            "vbias_en bias_en 0 {vdd}",
            "",
            "* code bits as logic levels of a swept code",
            "* The sweep runs on half codes, so that floor() never meets a rounding edge.",
            "vcode code 0 0",
            *(f"bdac{bit} dac{bit}_b 0 v = {{vdd}} * (floor(v(code) / {2 ** bit}) - 2 * floor(v(code) / {2 ** (bit + 1)}))"
              for bit in range(8)),
            "",
            "* bias and DAC",
            "xbias iref bias_en vbn vbp vdd 0 loiva_bias",
            "xvdac " + " ".join(f"dac{bit}_b" for bit in range(8)) + " vtune vbp vdd 0 loiva_vdac",
            *wire_loads(self.top, {"vtune", "vbn", "vbp"}),
        ]
        if load:
            lines += ["", "* varactor load on the tank common mode", f"vtank tank 0 {TANK_COMMON_MODE}",
                      "xvar tank tank vtune 0 loiva_var"]
        lines += [
            "",
            ".control",
            "set num_threads=1",
            # The sweep runs down from the top code. Swept up, two mismatch samples left the physical solution,
            # one of them for about 1 V from code 14 on, which no current of the DAC can give.
            *([f"dc vcode {CODES - 0.5} 0.5 -1", "print v(vtune)"] if codes is None else
              [line for code in codes for line in (f"dc vcode {code + 0.5} {code + 0.5} 1", "let tune = v(vtune)",
                                                   f"echo transfer {code} $&tune")]),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def operating_points(self, title, temp, cases, tspc=False, toggle=None):
        """Deck that prints every node voltage for each (band, vtune, tspc_en) case.

        The sources are altered between the cases, so each operating point starts from the one before it.
        """
        lines = self.lines(title, temp, tspc, toggle)
        lines += ["", *(f".param {name}={value:.6g}" for name, value in self.parameters(*cases[0]).items())]
        lines += ["", ".control", "set num_threads=1"]
        sources = {f"band{bit}": f"vband{bit}" for bit in range(4)} | {"vtune": "vtune", "tspc_en": "vtspc_en"}
        if toggle is None:
            sources["trk"] = "vtrk"
        for index, case in enumerate(cases):
            for name, value in self.parameters(*case).items():
                if name in sources:
                    lines.append(f"alter {sources[name]} dc = {value:.6g}")
            lines += ["op", f"echo case {index}", "print all", "destroy all"]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def transient(self, title, temp, case, stop, start, ic, saves, tspc=False, state_after=None, nodes=(),
                  tspc_rise=None, toggle=None, tspc_fall=None):
        """Deck of one transient from the node voltages ic; prints the state at the last rising zero of the tank
        after state_after and writes saves from start. tspc_rise turns the TSPC stages on at that time, and
        tspc_fall off again."""
        lines = self.lines(title, temp, tspc, toggle)
        if tspc_rise is not None:
            edge = f"pwl(0 0 {tspc_rise:.6e} 0 {tspc_rise + ENABLE_EDGE:.6e} {{vdd}}"
            if tspc_fall is not None:
                if tspc_fall <= tspc_rise + ENABLE_EDGE:
                    raise ValueError("the TSPC enable falls before it has risen")
                edge += f" {tspc_fall:.6e} {{vdd}} {tspc_fall + ENABLE_EDGE:.6e} 0"
            edge += ")"
            lines = [f"vtspc_en tspc_en 0 {edge}" if line.startswith("vtspc_en ") else line for line in lines]
        lines += ["", *(f".param {name}={value:.6g}" for name, value in self.parameters(*case).items())]
        lines += ["", "* settled state"]
        lines += [f".ic v({node})={volts:.9g}" for node, volts in ic.items()]
        lines += [
            "",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "save " + " ".join(sorted(set(saves) | set(nodes) | {"outp", "outn"})),
            f"tran {MAX_STEP:.6e} {stop:.6e} {start:.6e} {MAX_STEP:.6e}",
            "rusage time tranpoints",
            f"wrdata {title}.txt " + " ".join(f"v({name})" for name in saves),
        ]
        if state_after is not None:
            lines += [
                "let vd = v(outp) - v(outn)",
                "let zero = -1",
                f"meas tran zero when vd=0 rise=last from={state_after:.6e}",
                "if zero > 0",
                "echo state_time = $&zero",
                *(f"meas tran node find v({node}) at=$&zero\necho state {node} = $&node" for node in nodes),
                "end",
            ]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"


# running

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|can't find|could not find"
                   r"|no such vector|failed", re.M)
# ngspice goes on to source stepping when gmin stepping fails; only an abort after that is a failure.
STEPPING = re.compile(r"^\s*Warning: (Dynamic|True) gmin stepping failed\s*$")


def failures(log):
    """Lines of an ngspice log that mark a failed run."""
    return [line.strip() for line in log.splitlines() if ERROR.search(line) and not STEPPING.match(line)]


def run(folder, label, text):
    """Run a deck in folder; returns its log and the CPU seconds of ngspice. Any ngspice error raises.

    The CPU seconds are this run's own, read when it is reaped, so runs on other threads add nothing to them.
    """
    folder = Path(folder)
    path = folder / f"{label}.sp"
    path.write_text(text)
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        log = out.read() + err.read()
    (folder / f"{label}.log").write_text(log)
    bad = failures(log)
    if process.returncode != 0 or bad:
        raise SimulationError(f"{label}: ngspice failed: {bad[:3] or process.returncode}")
    return log, usage.ru_utime + usage.ru_stime


def parse_operating_points(log, count):
    """Node voltages of each case printed by an operating_points deck."""
    parts = re.split(r"^case (\d+)$", log, flags=re.M)
    cases = {}
    for index in range(1, len(parts), 2):
        number = int(parts[index])
        found = re.findall(r"^([\w.#]+) = (\S+)$", parts[index + 1], re.M)
        cases[number] = {name.lower(): float(value) for name, value in found
                         if "#" not in name and not name.endswith("#branch") and not name.startswith("n.")}
    if sorted(cases) != list(range(count)) or any(len(nodes) < 10 for nodes in cases.values()):
        raise SimulationError(f"operating points: expected {count} cases, read {sorted(cases)}")
    return [cases[index] for index in range(count)]


def parse_transfer(log, codes=None):
    """vtune (V) at every code, or at the given codes, from a transfer deck's printed sweeps."""
    found = {}
    if codes is not None:
        found = {int(code): float(volts) for code, volts in re.findall(r"^transfer (\d+) (\S+)$", log, re.M)}
        missing = [code for code in codes if code not in found]
        if missing or len(found) != len(codes):
            raise SimulationError(f"DAC transfer: codes {missing} missing")
        return np.array([found[code] for code in codes])
    for _, sweep, volts in re.findall(r"^(\d+)\s+(\S+)\s+(\S+)\s*$", log, re.M):
        try:
            code = float(sweep) - 0.5
            found[int(round(code))] = float(volts)
        except ValueError:
            continue
        if abs(code - round(code)) > 1e-6:
            raise SimulationError(f"DAC transfer: a sweep point at {sweep} is not a half code")
    codes = list(range(CODES))
    missing = [code for code in codes if code not in found]
    if missing or len(found) != len(codes):
        raise SimulationError(f"DAC transfer: read codes {sorted(found)[:8]}..., expected {len(codes)} codes")
    return np.array([found[code] for code in codes])


def time_points(log):
    """Accepted time points of the transients in a log."""
    found = re.findall(r"Transient timepoints = (\d+)", log)
    if not found:
        raise SimulationError("no time point count in the log")
    return sum(int(value) for value in found)


def parse_state(log):
    """Node voltages printed at the snapshot instant of a transient deck."""
    found = dict(re.findall(r"^state ([\w.]+) = (\S+)$", log, re.M))
    when = re.search(r"^state_time = (\S+)$", log, re.M)
    if not when or not found:
        raise SimulationError("no settled state in the log")
    return {node: float(volts) for node, volts in found.items()}


def state_nodes(operating_point):
    """Nodes that carry a state: every circuit node but the supply and the sources' own nodes."""
    return sorted(node for node in operating_point if node not in ("vdd", "0"))


def shifted(state, reference, target, coil_pairs):
    """The settled state moved to another case: each node keeps its swing and takes the new case's DC.

    The operating point that ngspice finds with the .ic values shorts each inductor, and the run starts with the
    current that this gives. So the tank-side node of each inductor takes its inner node's voltage and the inner
    node is left free, which gives the inductor the current that its series resistor carried at the snapshot.
    The snapshot is taken at a zero crossing of the tank, where the coil's differential voltage is small.
    """
    moved = {node: volts + target[node] - reference[node] for node, volts in state.items()
             if node in reference and node in target}
    if len(moved) < len(state) * 0.9:
        raise ValueError("settled state and operating points name different nodes")
    moved |= {node: volts for node, volts in target.items() if node not in moved and node in state_nodes(target)}
    for outer, inner in coil_pairs:
        if outer not in moved or inner not in moved:
            raise ValueError(f"inductor nodes {outer}, {inner} missing from the state")
        moved[outer] = moved.pop(inner)
    return moved


# measurements

def trap_corrected(frequency, step):
    """Frequency (Hz) before the trapezoidal rule's lowering, which maps w to (2/h) atan(w h / 2)."""
    if step <= 0 or frequency <= 0 or frequency * step >= 0.25:
        raise ValueError("frequency and step must be positive, with at least 4 steps a cycle")
    return math.tan(math.pi * frequency * step) / (math.pi * step)


def tank_frequency(result, start, stop, step=MAX_STEP):
    """Trap-corrected oscillator frequency (Hz) and smallest amplitude (V) of v(outp) - v(outn)."""
    time = result["time"]
    vd = result["v(outp)"] - result["v(outn)"]
    swing = measure.amplitude(time, vd, start, stop)
    if swing < 0.1:
        raise ValueError(f"the oscillator is not running ({swing:.3f} V)")
    return trap_corrected(measure.frequency(time, vd, start, stop), step), swing


def chain_counts(time, fast, middle, slow, level, start, stop):
    """Cycles of fast in each whole period of middle, and rising edges of middle in each interval between
    successive edges of slow, between start and stop (s).

    middle is the divider chain's output before its last stage and slow the chain's output, both starting from
    their reset state at start. The first edge of slow comes from that state and the first periods of middle
    can be short, so the periods of middle (between successive edges of one polarity) are counted from the
    second edge of slow on.
    """
    window = (time >= start) & (time <= stop)
    time, fast, middle, slow = time[window], fast[window], middle[window], slow[window]
    slow_edges = measure.crossings(time, slow, level)
    middle_rises = measure.crossings(time, middle, level, "rise")
    counts = [int(np.count_nonzero((middle_rises > first) & (middle_rises <= last)))
              for first, last in zip(slow_edges[:-1], slow_edges[1:])]
    periods = []
    if len(slow_edges) < 2:
        return periods, counts
    rises = measure.crossings(time, fast, 0.0, "rise")
    for edge in ("rise", "fall"):
        edges = measure.crossings(time, middle, level, edge)
        edges = edges[edges > slow_edges[1]]
        for first, last in zip(edges[:-1], edges[1:]):
            inside = rises[(rises >= first) & (rises < last)]
            if len(inside) < 2:
                raise ValueError("no oscillator edges between two divided edges")
            periods.append((last - first) / np.mean(np.diff(inside)))
    return periods, counts


def divider_errors(periods, counts, ratio=DIVIDE, last_stage=4):
    """Periods before the last stage that are not ratio / last_stage input cycles within half a cycle, and
    intervals between output edges that do not hold last_stage / 2 of them; fewer than two of either count as
    one error each. Where every period is within half a cycle, a mean period off by more than RATE_TOLERANCE
    cycles is one error.

    A chain that divides holds its mean period within about a hundredth of a cycle, since its edges keep
    their delay from the input's. One whose first stage slips now and then can keep every single period within
    half a cycle while its mean is off by a tenth of one.
    """
    target = ratio / last_stage
    errors = sum(1 for period in periods if abs(period - target) > 0.5)
    if len(periods) >= 2 and errors == 0:
        errors += abs(float(np.mean(periods)) - target) > RATE_TOLERANCE
    errors += sum(1 for count in counts if count != last_stage // 2)
    errors += (len(periods) < 2) + (len(counts) < 2)
    return errors


def band_table(low, high):
    """Per-band figures from the frequencies at the DAC's low and high ends (Hz, band 0 first).

    Band 0 is the highest band. Returns the span of each band, the overlap of each band with the next one down,
    and the step from each band to the next one down at equal code.
    """
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != high.shape or low.ndim != 1 or len(low) < 2:
        raise ValueError("low and high must be equal lists of at least two bands")
    if np.any(high <= low):
        raise ValueError(f"the DAC span is not positive in bands {list(np.flatnonzero(high <= low))}")
    span = high - low
    overlap = high[1:] - low[:-1]
    step = np.maximum(low[:-1] - low[1:], high[:-1] - high[1:])
    if np.any(step <= 0):
        raise ValueError("a higher band code did not lower the frequency")
    return span, overlap, step


def placement_sides(ends, codes=PLACEMENT_CODES):
    """Both placement sides of one band (Hz), low and high, from its frequencies at the DAC's low, middle and high
    codes at the two temperature ends: ends is {temperature: {code: frequency}}.

    Band search leaves the code up to half a band step either side of mid-code, and tracking then follows the
    drift from either temperature end to the other. The high side is f(high, hot) - f(middle, cold) and the low
    side f(middle, hot) - f(low, cold); where the tank runs faster hot, the same with the temperatures swapped.
    Each side is the smaller of its two orders, which is the swapped one wherever the drift changes sign.
    """
    if len(ends) != 2:
        raise ValueError(f"placement needs two temperature ends, got {sorted(ends)}")
    low_code, middle_code, high_code = codes
    tables = []
    for temp in sorted(ends, key=float):
        table = ends[temp]
        missing = [code for code in codes if code not in table]
        if missing:
            raise ValueError(f"no frequency at codes {missing} at {temp} C")
        values = {code: float(table[code]) for code in codes}
        if not all(math.isfinite(value) and value > 0 for value in values.values()):
            raise ValueError(f"frequencies at {temp} C are not all finite and positive: {values}")
        if not values[low_code] < values[middle_code] < values[high_code]:
            raise ValueError(f"frequencies at {temp} C do not rise with the code: {values}")
        tables.append(values)
    cold, hot = tables
    high = min(hot[high_code] - cold[middle_code], cold[high_code] - hot[middle_code])
    low = min(hot[middle_code] - cold[low_code], cold[middle_code] - hot[low_code])
    return low, high


def step_to_next(step, band):
    """Step (Hz) from band to the next band down, from band_table's steps; the last band takes the step above it."""
    step = np.asarray(step, float)
    if step.ndim != 1 or len(step) < 1 or not 0 <= band <= len(step):
        raise ValueError(f"no step for band {band} among {len(step)} steps")
    value = float(step[min(band, len(step) - 1)])
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"step {value} of band {band} is not positive")
    return value


def span_margins(bands, step):
    """Placement sides and margin of each band: bands is {band: {temperature: {code: frequency}}} and step
    band_table's steps. The margin is the smaller side less half the step to the next band. Returns
    {band: (low side, high side, margin)} and the band of the smallest margin."""
    if not bands:
        raise ValueError("no band to place")
    found = {}
    for band, ends in bands.items():
        low, high = placement_sides(ends)
        found[band] = (low, high, min(low, high) - step_to_next(step, band) / 2)
    return found, min(found, key=lambda band: found[band][2])


def code_curve(tune_points, frequencies, tune_codes):
    """Frequency at every code from a few (vtune, frequency) points and the DAC's vtune at every code."""
    tune_points, frequencies, tune_codes = (np.asarray(value, float) for value in (tune_points, frequencies, tune_codes))
    order = np.argsort(tune_points)
    tune_points, frequencies = tune_points[order], frequencies[order]
    if len(tune_points) < 4 or np.any(np.diff(tune_points) <= 0):
        raise ValueError("at least four distinct tuning points needed")
    if tune_codes.min() < tune_points[0] - 1e-6 or tune_codes.max() > tune_points[-1] + 1e-6:
        raise ValueError("the DAC range runs outside the tuning points")
    from scipy.interpolate import PchipInterpolator
    return PchipInterpolator(tune_points, frequencies)(tune_codes)


def largest_step(curve):
    """Largest frequency step between adjacent codes and the code below it."""
    curve = np.asarray(curve, float)
    if len(curve) < 2 or not np.all(np.isfinite(curve)):
        raise ValueError("a curve of at least two finite points needed")
    steps = np.abs(np.diff(curve))
    index = int(np.argmax(steps))
    return float(steps[index]), index


def coil_pairs(deck_text, connect=("outp", "outn", "ct", "0"), label="xcoil", name="loiva_coil"):
    """(tank-side node, inner node) of each coil inductor, in the deck's node names."""
    ports = subckt_ports(deck_text, name)
    mapping = dict(zip(ports, connect))
    pairs = []
    for first, second in inductors(deck_text, name):
        first, second = first.lower(), second.lower()
        if first in mapping and second not in mapping:
            pairs.append((mapping[first], f"{label}.{second}"))
        elif second in mapping and first not in mapping:
            pairs.append((mapping[second], f"{label}.{first}"))
        else:
            raise ValueError(f"inductor between {first} and {second} has no single port end")
    if not pairs:
        raise ValueError(f"{name} has no inductor")
    return pairs


def nonlinearity(transfer):
    """Differential and integral nonlinearity (LSB) of a DAC transfer, the LSB being the end-point average."""
    transfer = np.asarray(transfer, float)
    if transfer.ndim != 1 or len(transfer) < 3 or not np.all(np.isfinite(transfer)):
        raise ValueError("a transfer of at least three finite codes needed")
    lsb = (transfer[-1] - transfer[0]) / (len(transfer) - 1)
    if lsb <= 0:
        raise ValueError("the DAC output does not rise from the first code to the last")
    steps = np.diff(transfer) / lsb
    line = transfer[0] + lsb * np.arange(len(transfer))
    return steps - 1, (transfer - line) / lsb, lsb


def phase_sideband_dbc(time, vd, start, stop, offset):
    """Phase-modulation sideband at offset (Hz) from a free-running carrier, against the carrier (dBc), and the
    carrier frequency (Hz).

    Every zero crossing of vd is half a cycle. A straight line and a sine at offset are fitted together to the
    phase over the whole offset periods in [start, stop], and a peak phase deviation b gives a sideband of b / 2.
    """
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start!r} to {stop!r} leaves the data")
    zeros = measure.crossings(time, vd)
    zeros = zeros[(zeros >= start) & (zeros <= stop)]
    periods = int((stop - start) * offset)
    if periods < 1:
        raise ValueError("the window holds no whole period of the offset")
    zeros = zeros[zeros < start + periods / offset]
    if len(zeros) < 8 * periods:
        raise ValueError(f"{len(zeros)} zero crossings are too few to read the phase at {offset:g} Hz")
    phase = np.pi * np.arange(len(zeros))
    angle = 2 * np.pi * offset * zeros
    basis = np.column_stack([np.ones_like(zeros), zeros - zeros[0], np.sin(angle), np.cos(angle)])
    (_, slope, sine, cosine), *_ = np.linalg.lstsq(basis, phase, rcond=None)
    deviation = math.hypot(sine, cosine)
    return 20 * math.log10(max(deviation / 2, 1e-12)), slope / (2 * np.pi)


def toggle_figures(result, toggle, settle, periods=3, offset=F_REF):
    """Sideband (dBc) at offset and frequency shift (Hz) of a tank whose sampler front ends start toggling at
    toggle (s), against the same tank idle over the offset period before it.

    The toggling window holds whole offset periods from toggle + settle.
    """
    time = result["time"]
    vd = result["v(outp)"] - result["v(outn)"]
    window = 1 / offset
    if toggle - window < time[0]:
        raise ValueError("the run holds less than an offset period before the toggling starts")
    idle = tank_frequency(result, toggle - window, toggle)[0]
    start = toggle + settle
    sideband, carrier = phase_sideband_dbc(time, vd, start, start + periods * window, offset)
    return sideband, trap_corrected(carrier, MAX_STEP) - idle
