"""Whole-deck writing tests"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from loiva import top, whole
from loiva.start import Start

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

TOP = """* small top
.subckt loiva_top ref a vdd vss
xdrive ref mid vdd vss loiva_drive $ a driver
xload mid a
+ vdd vss loiva_load
xw_mid mid vss cparasitic c=5f $ wire
.ends loiva_top
"""

CELLS = """* cells
.subckt loiva_drive in out vdd vss
.ends
.subckt loiva_load inp o vdd vss
.ends
"""


@pytest.fixture
def say(capsys):
    def report(text):
        with capsys.disabled():
            print(f"  whole: {text}")

    return report


# logic levels
def test_logic_levels(say):
    lines = whole.logic_levels(Start(band=5, code=130, trim=-3, phase_deg=0.0, source="given"))
    levels = {line.split()[1]: line.split()[3] for line in lines}
    high, low = "{vdd}", "{0}"
    assert [levels[f"band{bit}"] for bit in range(4)] == [high, low, high, low]
    assert [levels[f"dac{bit}"] for bit in range(8)] == [low, high, low, low, low, low, low, high]
    # -3 in seven-bit two's complement is 1111101
    assert [levels[f"trim{bit}"] for bit in range(7)] == [high, low] + [high] * 5
    assert levels["inj_en"] == high and levels["tspc_en"] == low
    lines = whole.logic_levels(Start(5, 130, 0, 0.0, "given"), {**whole.ENABLES, "inj_en": 0})
    assert "vlogic_inj_en inj_en 0 {0}" in lines
    say("band 5, code 130 and trim -3 on their lines, the injector's enable low for the probe")


def test_start_refused(say):
    for band, code, trim, half in ((16, 0, 0, False), (0, 256, 0, False), (0, 0, 64, False), (0, 255, 0, True)):
        with pytest.raises(ValueError):
            Start(band, code, trim, 0.0, "given", half=half)
    assert Start(3, 100, 0, 0.0, "given", half=True).label() == "100 + 1/2"
    say("a band, code or trim out of range and half above code 255 refused")


# reference
def test_reference_source(say):
    line = whole.reference_source([1e-9, 5e-9])
    words = line.split("(")[1].rstrip(")").split()
    times = [float(word) for word in words[0::2]]
    assert times[:5] == pytest.approx([0.0, 1e-9, 1.03e-9, 3e-9, 3.03e-9])
    assert words[1::2][:5] == ["0", "0", "{vdd}", "{vdd}", "0"]
    with pytest.raises(ValueError, match="closer"):
        whole.reference_source([1e-9, 2e-9])
    say("reference edges with 30 ps rises, edges closer than half a period refused")


def test_first_edge(say):
    # rising crossings at 0.1 ns + k / 6 ns; a 30 degree lead moves the edge 13.9 ps earlier
    edge = whole.first_edge(0.1e-9, 0.0, 0.05e-9, 0.25e-9)
    assert edge == pytest.approx(0.1e-9 + 2 / 6e9 - 0.05e-9, abs=1e-15)
    edge = whole.first_edge(0.1e-9, 30.0, 0.05e-9, 0.25e-9)
    assert edge == pytest.approx(0.1e-9 + 2 / 6e9 - 30 / 360 / 6e9 - 0.05e-9, abs=1e-15)
    # the crossing then comes 30 degrees after the pulse centre
    centre = edge + 0.05e-9
    assert 360 * 6e9 * (0.1e-9 + 2 / 6e9 - centre) == pytest.approx(30.0, abs=1e-6)
    # whole cycles only: half a cycle later would meet the earliest centre at the falling crossing
    edge = whole.first_edge(0.1e-9, 0.0, 0.05e-9, 0.12e-9)
    assert edge == pytest.approx(0.1e-9 + 1 / 6e9 - 0.05e-9, abs=1e-15)
    # a lock point past the falling crossing: the centre 170 degrees after the rising crossing
    edge = whole.first_edge(0.1e-9, -170.0, 0.05e-9, 0.25e-9)
    assert 360 * 6e9 * (edge + 0.05e-9 - 0.1e-9) % 360 == pytest.approx(170.0, abs=1e-6)
    say("first edge puts the tank's rising crossing 30 degrees after the pulse centre, whole cycles only")


def test_half_point(say):
    low = {"xtop.vtune": 0.300, "xtop.xvar.tap": 0.120, "xtop.dac0_b": 0.0}
    high = {"xtop.vtune": 0.302, "xtop.xvar.tap": 0.121, "xtop.dac0_b": 1.2}
    point = whole.half_point(low, high, ["xtop.vtune", "xtop.xvar.tap"])
    assert point == pytest.approx({"xtop.vtune": 0.301, "xtop.xvar.tap": 0.1205, "xtop.dac0_b": 0.0})
    with pytest.raises(ValueError, match="missing"):
        whole.half_point(low, {"xtop.vtune": 0.302}, ["xtop.vtune", "xtop.xvar.tap"])
    say("tuning nodes halfway to code + 1, the DAC's switches at code, a missing node refused")


# deck text
def test_part_names_and_holds(tmp_path, say):
    path = tmp_path / "loiva_top.sp"
    path.write_text(TOP)
    part = whole.Part(top.Netlist(path), ["loiva_drive"], lambda cell: top.cell_ports(CELLS, cell))
    assert part.instance() == ["ref", "a", "vdd", "0", "part_mid", "loiva_top_part"]
    assert part.name("xtop.mid") == "part_mid"
    assert part.name("xtop.xload.inner") == "xtop.xload.inner"
    assert part.name("xtop.xdrive.inner") is None
    assert part.name("ref") == "ref"
    lines = part.holds({"xtop.mid": 0.6, "ref": 0.0}, {"mid": 0.65})
    assert "vhold_mid hold_mid 0 0.65" in lines
    assert "rfloat_ref ref float_ref 1000" in lines
    with pytest.raises(KeyError):
        part.holds({"ref": 0.0})
    say("a part's cut node held at its raised source, a port it leaves unused on a resistor, a missing node refused")


def test_control(say):
    lines = whole.control(10e-9, ["v(a)"], "run")
    assert lines[2] == f"tran {whole.MAX_STEP:.6e} 1.000000000e-08 0.000000000e+00 {whole.MAX_STEP:.6e}"
    assert whole.MAX_STEP == pytest.approx(1 / 600e9)
    assert "wrdata run.txt v(a)" in lines
    assert "write run.raw" in whole.control(10e-9, [], "run", raw=True)
    say("one transient at 100 steps a 6 GHz cycle, written as wrdata or raw")


def test_node_values(say):
    values = {"xtop.outp": 0.4, "l.xtop.xcoil.l1#branch": 1e-3, "@m.x1[id]": 1e-6}
    assert whole.node_values(values) == {"xtop.outp": 0.4}
    assert whole.initial_lines({"b": 0.2, "a": 0.1}) == [".ic v(a)=0.1", ".ic v(b)=0.2"]
    say("branch currents and device internals left out of the start values")


def test_logic_keeps_presets_on_the_bench(tmp_path, say):
    library = tmp_path / "loiva_cosim.so"
    library.write_text("")
    start = Start(band=2, code=77, trim=1, phase_deg=0.0, source="given", half=True)
    lines = whole.logic(start, library=library)
    text = "\n".join(lines)
    assert "logic_band0" in text and "logic_inj_en" in text and "logic_trim6" in text
    assert "logic_dac" not in text and " dac0" in text
    sources = lines[lines.index("* presets that the logic passes through") + 1:]
    assert all(not line.split()[1].startswith("dac") for line in sources)
    assert len(sources) == 4 + 7 + 5 + 1
    assert "vlogic_gate gate 0 {0}" in sources
    # half the code: the preset wrapper's last input is high
    inputs = text.split("alogic_in")[1].split("]")[0]
    assert inputs.split()[-1] == "vdd"
    with pytest.raises(FileNotFoundError):
        whole.logic(start, library=tmp_path / "none.so")
    say("the logic drives the DAC alone, band, trim and enables stay on bench sources; half passed; no library refused")


# the real top level
def test_decks_find_the_top_level(tmp_path, say):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in sorted(CIRCUITS.glob("loiva_*.sp"))
                               if path.name != "loiva_top.sp"))
    decks = whole.Decks(SimpleNamespace(netlist=cells))
    assert decks.pulse == "xtop.pulse"
    assert decks.centre == "xsamp"
    assert decks.centre_clock == "xtop.dclk"
    assert decks.hold == ["xtop.xsamp.hold_p", "xtop.xsamp.hold_n"]
    assert (decks.tank_p, decks.tank_n) == ("outp", "outn")
    assert decks.vtune == "xtop.vtune"
    assert len(decks.windings) == 2
    op = {"xtop.vtune": 0.3, "xtop.xvar.tap": 0.1, "xtop.xvar.leg": 0.05, "xtop.xvdac.pgate": 0.5,
          "l.xtop.xcoil.l1#branch": 1e-3}
    assert sorted(decks.tuning_nodes(op)) == ["xtop.vtune", "xtop.xvar.leg", "xtop.xvar.tap"]
    say("pulse, centre sampler, its clock and hold nodes, tank, windings and tuning nodes found in loiva_top")
