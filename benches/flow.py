#!/usr/bin/env python3
# Loiva logic: checks of the stock flow's routed result
#
# Reads what flow/run_flow.sh left in build/flow (make flow): the detailed router's DRC report and log,
# the routed design for antenna violations and unrouted nets, and the routed netlist with the flow's SPEF,
# timed by OpenSTA one corner at a time (slow, then fast) with a 5 % derate. Every report must be found
# and parsed, or the bench exits 1.

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_OUT = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
NICKNAME = "loiva"
SDC = ROOT / "flow" / "constraint.sdc"
CONFIG = ROOT / "flow" / "config.mk"
LIB_DIR = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / PLATFORM / "lib"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
TIMEOUT_S = 600
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    """A report that is missing or can't be parsed."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"unparsed number {text!r} for {what}") from None


def last_match(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise BenchError(f"no {what} found")
    return found[-1]


# Parsers
def drc_report_count(text):
    """Violations in the detailed router's DRC report (empty when clean): one 'violation type:' and one bbox each."""
    if not text.strip():
        return 0
    kinds = len(re.findall(r"^\s*violation type:", text, re.M))
    boxes = len(re.findall(r"^\s*bbox\s*=", text, re.M))
    if kinds == 0 or kinds != boxes:
        raise BenchError(f"garbled DRC report: {kinds} violation types, {boxes} boxes")
    return kinds


def route_log_count(text):
    """The detailed router's last violation count in its log; the route must have finished."""
    if "Design has unrouted nets" in text:
        raise BenchError("the route log says the design has unrouted nets")
    found = last_match(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", text, "violation count in the route log")
    value = number(found, "route log violations")
    if value != int(value) or value < 0:
        raise BenchError(f"unparsed violation count {found!r} in the route log")
    return int(value)


def check_text(text):
    """Antenna violations and unrouted nets from the bench's own OpenROAD check of the final design."""
    nets = last_match(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", text, "antenna net count")
    unrouted = last_match(r"^unrouted_nets = (\S+)$", text, "unrouted net count")
    signal = last_match(r"^signal_nets = (\S+)$", text, "signal net count")
    counts = {}
    for name, value in (("antenna", nets), ("unrouted", unrouted), ("signal", signal)):
        figure = number(value, name)
        if figure != int(figure) or figure < 0:
            raise BenchError(f"unparsed {name} count {value!r}")
        counts[name] = int(figure)
    if counts["signal"] == 0:
        raise BenchError("the final design has no signal nets")
    return counts["antenna"], counts["unrouted"]


def section(text, start, end, what):
    """The lines between two marker lines."""
    found = re.search(rf"^{start}$\n(.*?)^{end}$", text, re.M | re.S)
    if not found:
        raise BenchError(f"no {what} section found")
    return found[1]


def unannotated_drivers(text):
    """Driver pins that report_parasitic_annotation -report_unannotated lists, checked against its own counts."""
    found = re.search(r"^Found (\d+) unannotated drivers\.$\n((?:^ \S+$\n)*)^Found (\d+) partially unannotated drivers\.$",
                      text, re.M)
    if not found:
        raise BenchError("no parasitic annotation report found")
    pins = found[2].split()
    if len(pins) != int(found[1]):
        raise BenchError(f"annotation report counts {found[1]} unannotated drivers and lists {len(pins)}")
    if int(found[3]) != 0:
        raise BenchError(f"{found[3]} drivers partially annotated from the SPEF")
    return set(pins)


def sta_slacks(text):
    """Worst setup and hold slack (ns) of one corner's OpenSTA run; every driver of a load annotated from the
    SPEF, no SPEF warning, check_setup clean. Returns (setup, hold, electrical violators)."""
    if not re.search(r"^sta_done$", text, re.M):
        raise BenchError("the OpenSTA run did not finish")
    spef = re.findall(r"^Warning.*\.spef line \d+.*$", text, re.M)
    if spef:
        raise BenchError(f"{len(spef)} SPEF warnings, first: {spef[0]}")
    floating = set(re.findall(r"^floating_output (\S+)$", text, re.M))
    loaded = sorted(unannotated_drivers(text) - floating)
    if loaded:
        raise BenchError(f"{len(loaded)} loaded drivers without parasitics, first {loaded[0]}")
    slacks = {}
    for kind in ("setup", "hold"):
        value = number(last_match(rf"^{kind}_slack_ns = (\S+)$", text, f"{kind} slack"), f"{kind} slack")
        if abs(value) > 1e6:
            raise BenchError(f"no constrained {kind} path (slack {value})")
        slacks[kind] = value
    electrical = section(text, "electrical_start", "electrical_done", "electrical check")
    violators = len(re.findall(r"\(VIOLATED\)|VIOLATED", electrical))
    if electrical.strip() and violators == 0:
        raise BenchError(f"unparsed electrical check: {electrical.strip()[:200]}")
    setup_check = section(text, "check_setup_start", "check_setup_done", "check_setup").strip()
    if setup_check:
        raise BenchError(f"check_setup is not clean: {setup_check[:300]}")
    return slacks["setup"], slacks["hold"], violators


def worst(*values):
    """The worse (lower) of slacks."""
    if not values:
        raise BenchError("no slack to judge")
    return min(values)


def power_mw(text):
    """Total power in mW from an OpenSTA report_power table (in W)."""
    found = last_match(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$", text,
                       "power report's total row")
    internal, switching, leakage, total = (number(v, "power") for v in found)
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise BenchError(f"power report's total {total} W is not its parts' sum")
    return 1000 * total


def cell_figures(text):
    """Standard cells and their area (um^2) from the flow's final metrics (fill cells aside)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"garbled metrics: {error}") from None
    figures = []
    for key in ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"):
        if key not in metrics:
            raise BenchError(f"no {key} in the final metrics")
        value = metrics[key]
        if not isinstance(value, (int, float)) or value <= 0:
            raise BenchError(f"unparsed {key}: {value!r}")
        figures.append(value)
    return int(figures[0]), float(figures[1])


# Runs
def flow_top():
    """The top named in flow/config.mk."""
    return last_match(r"^FLOW_TOP\s*:?=\s*(\w+)\s*$", read(CONFIG), "FLOW_TOP in flow/config.mk")


def run_tool(command, script, work, name):
    tool = shutil.which(command[0])
    if tool is None:
        raise BenchError(f"{command[0]} is not on PATH")
    (work / f"{name}.tcl").write_text(script)
    try:
        done = subprocess.run([tool, *command[1:], str(work / f"{name}.tcl")], capture_output=True, text=True,
                              timeout=TIMEOUT_S, cwd=work)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} timed out after {TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    (work / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{name} exited {done.returncode}: {output[-600:]}")
    return output


def check_design(odb, netlist, work):
    """Antenna check and unrouted nets of the final design; writes its netlist with every cell that has signal
    pins (antenna diodes too, which the flow's own 6_final.v leaves out), fill cells aside."""
    script = f"""read_db {odb}
check_antennas
set signal 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net isSpecial] || [$net getSigType] ne "SIGNAL"}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  incr signal
  if {{[$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
puts "signal_nets = $signal"
puts "unrouted_nets = $unrouted"
set fills {{}}
foreach lib [[ord::get_db] getLibs] {{
  foreach master [$lib getMasters] {{
    set signals 0
    foreach mterm [$master getMTerms] {{
      if {{[$mterm getSigType] ni {{POWER GROUND}}}} {{ incr signals }}
    }}
    if {{$signals == 0}} {{ lappend fills [$master getName] }}
  }}
}}
write_verilog -remove_cells $fills {netlist}
"""
    output = run_tool(["openroad", "-no_init", "-no_splash", "-exit"], script, work, "check")
    if not Path(netlist).is_file():
        raise BenchError("the check wrote no netlist")
    return check_text(output)


def time_corner(corner, netlist, spef, top, work):
    script = f"""read_liberty {LIB_DIR / LIBERTY[corner]}
read_verilog {netlist}
link_design {top}
read_sdc {SDC}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early {DERATE_EARLY}
set_timing_derate -late {DERATE_LATE}
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical *] {{
  if {{[get_property $pin direction] ne "output"}} continue
  set net [get_nets -quiet -of_objects $pin]
  if {{$net eq "" || [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] < 2}} {{
    puts "floating_output [get_full_name $pin]"
  }}
}}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
puts "electrical_start"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical_done"
puts "check_setup_start"
check_setup -verbose
puts "check_setup_done"
puts "sta_done"
"""
    return sta_slacks(run_tool(["sta", "-no_init", "-no_splash", "-exit"], script, work, f"sta_{corner}"))


def main():
    out = (Path(sys.argv[1]) if len(sys.argv) > 1 else FLOW_OUT).resolve()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = out / "results" / PLATFORM / NICKNAME / "base"
    reports = out / "reports" / PLATFORM / NICKNAME / "base"
    logs = out / "logs" / PLATFORM / NICKNAME / "base"
    try:
        top = flow_top()
        print(f"top: {top}", flush=True)
        report_count = drc_report_count(read(reports / "5_route_drc.rpt"))
        log_count = route_log_count(read(logs / "5_2_route.log"))
        if report_count != log_count:
            raise BenchError(f"DRC report lists {report_count} violations, the route log {log_count}")
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise BenchError(f"missing result {results / name}")
        netlist = work / "routed.v"
        netlist.unlink(missing_ok=True)
        antenna, unrouted = check_design(results / "6_final.odb", netlist, work)
        print(f"drc_violations = {log_count}", flush=True)
        print(f"antenna_violations = {antenna}", flush=True)
        print(f"unrouted_nets = {unrouted}", flush=True)
        print(f"violations = {log_count + antenna + unrouted}", flush=True)
        for corner in ("slow", "fast"):
            setup, hold, electrical = time_corner(corner, netlist, results / "6_final.spef", top, work)
            print(f"setup_slack_{corner}_ns = {setup:.3f}", flush=True)
            print(f"hold_slack_{corner}_ns = {hold:.3f}", flush=True)
            print(f"slack_{corner}_ns = {worst(setup, hold):.3f}", flush=True)
            print(f"electrical_violations_{corner} = {electrical}", flush=True)
        print(f"power_mw = {power_mw(read(reports / '6_power_typ.rpt')):.3f}", flush=True)
        cells, area = cell_figures(read(logs / "6_report.json"))
        print(f"cells = {cells}", flush=True)
        print(f"area_um2 = {area:.0f}", flush=True)
    except BenchError as error:
        print(f"flow bench failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
