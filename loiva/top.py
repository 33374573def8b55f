"""Top-level decks"""

import re
import subprocess
from pathlib import Path

from loiva import waves

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "loiva_top.sp"
GROUND = ("0", "vss")
WIRE_LOAD = "cparasitic"
HOLD_OHMS = 1e3
INPUT = re.compile(r"^(inp|inn|in|en|iref|ref|rstn|clk|trk|a|b|c|d|reset_b|vdd|vss|vbn|vbp|[dbt]\d+|\w+_en)$")
FAILURE = re.compile(
    r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|can't find|could not find|"
    r"no such vector",
    re.M,
)
SINGULAR = re.compile(r"singular matrix")
STEPPING_START = re.compile(r"^\s*Note: Starting (dynamic gmin|true gmin|source) stepping", re.I)
STEPPING_DONE = re.compile(r"^\s*Note: (Dynamic gmin|True gmin|Source) stepping completed", re.I)


class Element:
    def __init__(self, name, nodes, cell, line):
        self.name = name
        self.nodes = nodes
        self.cell = cell
        self.line = line


class Netlist:
    """loiva_top as a list of elements, from which a part can be cut to run alone."""

    def __init__(self, path=TOP):
        path = Path(path)
        lines = _logical_lines(path.read_text())
        header = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+loiva_top\s", line, re.I)]
        if len(header) != 1:
            raise ValueError(f"{path}: expected one .subckt loiva_top, found {len(header)}")
        first = header[0]
        ends = [index for index in range(first, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)]
        if not ends:
            raise ValueError(f"{path}: loiva_top has no .ends")
        self.ports = lines[first].split()[2:]
        self.elements = []
        for line in lines[first + 1:ends[0]]:
            element = _element(line)
            if element:
                self.elements.append(element)
        if not self.elements:
            raise ValueError(f"{path}: loiva_top is empty")

    def instances(self, cell):
        return [element for element in self.elements if element.cell == cell]

    def part(self, drop, ports_of, name="loiva_top_part"):
        """A subcircuit of the elements whose cell is not in drop, and the nodes cut from the dropped ones.

        drop holds cell names, or prefixes ending in '*'; ports_of(cell) gives a cell's port names. The cut
        nodes become extra ports after the top level's own. The returned holds are the cut nodes that a
        dropped element drives (a pin that is not an input), which a deck holds at their operating point.
        """
        def dropped(cell):
            return any(cell == pattern or (pattern.endswith("*") and cell.startswith(pattern[:-1]))
                       for pattern in drop)

        kept = [element for element in self.elements if not dropped(element.cell)]
        gone = [element for element in self.elements if dropped(element.cell)]
        if not kept or not gone:
            raise ValueError("a part must keep some elements and drop some")
        kept_nodes = {node for element in kept for node in element.nodes}
        gone_nodes = {node for element in gone for node in element.nodes}
        self.kept = [element.name for element in kept]
        cut = sorted((kept_nodes & gone_nodes) - set(self.ports) - set(GROUND))
        driven = set()
        for element in gone:
            if element.cell == WIRE_LOAD:
                continue
            for pin, node in pins(element, ports_of(element.cell)).items():
                if not INPUT.match(pin.lower()):
                    driven.add(node)
        lines = [f".subckt {name} {' '.join(self.ports + cut)}"]
        lines += [element.line for element in kept]
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n", cut, [node for node in cut if node in driven]


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _element(line):
    code = re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].split()
    if not code or code[0].startswith("."):
        return None
    name = code[0].lower()
    plain = [token for token in code if "=" not in token]
    if name.startswith("x"):
        return Element(name, plain[1:-1], plain[-1], line)
    return Element(name, plain[1:3], name[0], line)


def failures(log):
    """Lines of an ngspice log that mark a failed run.

    A singular matrix inside a gmin or source stepping that completes is a step that ngspice went on from to a
    converged solution, so it is no failure; one anywhere else, or in a stepping that never completes, is.
    """
    bad = []
    stepping = None
    for line in log.splitlines():
        if STEPPING_START.search(line):
            bad += stepping or []
            stepping = []
        elif STEPPING_DONE.search(line):
            stepping = None
        elif FAILURE.search(line):
            bad.append(line)
        elif SINGULAR.search(line):
            (bad if stepping is None else stepping).append(line)
    return bad + (stepping or [])


def run(folder, label, text):
    """Run one deck with ngspice in folder; returns its log. Any error raises."""
    folder = Path(folder)
    path = folder / f"{label}.sp"
    path.write_text(text)
    print(f"running {label}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(log)
    bad = failures(log)
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {label}: {bad[:3] or done.returncode}")
    return log


class Runs:
    """Whole-top decks run in self.folder, with each transient's CPU seconds and time points in self.cpu and
    self.points, by label."""

    def simulate(self, label, text, transient=True):
        log = run(self.folder, label, text)
        if transient:
            self.cpu[label], self.points[label] = statistics(log, label)
        return log


def statistics(log, label):
    """CPU seconds and accepted time points of a transient."""
    seconds = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    points = re.search(r"Transient timepoints = (\S+)", log)
    if not seconds or not points:
        raise RuntimeError(f"no run statistics in {label}.log")
    return float(seconds[1]), int(points[1])


def operating_point(log, label):
    """Node voltages and branch currents from 'print all' after an op."""
    found = dict(re.findall(r"^([\w.#:\[\]]+) = (\S+)$", log, re.M))
    values = {}
    for name, value in found.items():
        try:
            values[name.lower()] = float(value)
        except ValueError:
            continue
    if not any(name.startswith("xtop.") for name in values):
        raise RuntimeError(f"no operating point in {label}.log")
    return values


def hold_sources(values, nodes, volts, ohms=HOLD_OHMS):
    """Source voltages that hold each cut node at volts[node] through ohms against the part's DC load there.

    values is the part's operating point with every cut node on a stiff source vhold_NODE, whose branch
    current is negative where the part draws current from the node.
    """
    sources = {}
    for node in nodes:
        key = f"vhold_{node}#branch"
        if key not in values:
            raise RuntimeError(f"no current of vhold_{node} in the part's operating point")
        sources[node] = volts[node] - ohms * values[key]
    return sources


def snapshot(path):
    """Node voltages and inductor currents at the last point of an ascii raw file."""
    data = waves.read_raw(path)
    return {name.lower(): float(values[-1]) for name, values in data.items() if name != "time"}, data


def cell_ports(netlist_text, cell):
    """Port names of a subcircuit in a netlist's text."""
    for line in _logical_lines(netlist_text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no .subckt {cell} in the netlist")


def pins(element, ports):
    """Map of an instance's pin names to its nets."""
    if len(element.nodes) != len(ports):
        raise ValueError(f"{element.name} has {len(element.nodes)} nodes, {element.cell} has {len(ports)} ports")
    return dict(zip(ports, element.nodes))


def cell_lines(netlist_text, cell):
    """The logical lines inside a subcircuit of a netlist's text."""
    lines = _logical_lines(netlist_text)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            body = []
            for inner in lines[index + 1:]:
                if inner.lower().startswith(".ends"):
                    return body
                body.append(inner)
    raise ValueError(f"no complete .subckt {cell} in the netlist")
