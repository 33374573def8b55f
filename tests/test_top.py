"""Top-level deck tests"""

import pytest

from loiva import top

TOP = """* small top
.subckt loiva_top ref a vdd vss
xdrive ref mid vdd vss loiva_drive $ a driver
xload mid a
+ vdd vss loiva_load
xbuffer a_b a vdd vss sg13g2_buf_1
xw_mid mid vss cparasitic c=5f $ wire
.ends loiva_top
"""

CELLS = """* cells
.subckt loiva_drive in out vdd vss
.ends
.subckt loiva_load inp o vdd vss
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
"""


@pytest.fixture
def say(capsys):
    def report(text):
        with capsys.disabled():
            print(f"  top: {text}")

    return report


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "loiva_top.sp"
    path.write_text(TOP)
    return top.Netlist(path)


def ports_of(cell):
    return top.cell_ports(CELLS, cell)


def test_netlist_elements(netlist, say):
    assert netlist.ports == ["ref", "a", "vdd", "vss"]
    assert [element.name for element in netlist.elements] == ["xdrive", "xload", "xbuffer", "xw_mid"]
    assert netlist.elements[1].nodes == ["mid", "a", "vdd", "vss"]
    assert netlist.elements[3].cell == "cparasitic"
    say("loiva_top read with a continuation line, comments and a parameter")


def test_part_cuts_and_holds(netlist, say):
    text, cut, held = netlist.part(["loiva_drive"], ports_of)
    assert cut == ["mid"]
    assert held == ["mid"]
    assert text.splitlines()[0] == ".subckt loiva_top_part ref a vdd vss mid"
    assert "xdrive" not in text and "xload" in text
    # a dropped element whose pin on the cut node is an input holds nothing
    text, cut, held = netlist.part(["loiva_load", "sg13g2_*"], ports_of)
    assert cut == ["mid"]
    assert held == []
    say("a dropped driver's net is held, a dropped load's input net is not")


def test_part_refuse(netlist, say):
    with pytest.raises(ValueError, match="keep some"):
        netlist.part(["loiva_drive", "loiva_load", "sg13g2_*", "cparasitic"], ports_of)
    with pytest.raises(ValueError, match="keep some"):
        netlist.part(["loiva_none"], ports_of)
    with pytest.raises(ValueError, match="ports"):
        netlist.part(["loiva_drive"], lambda cell: ["in", "out"])
    say("a part that keeps or drops nothing, and a port count that does not match, are refused")


@pytest.mark.parametrize(
    "name, text, words",
    [
        ("no top", "* x\n.subckt other a\n.ends\n", "one .subckt loiva_top"),
        ("no ends", "* x\n.subckt loiva_top a\nx1 a b cell\n", "no .ends"),
        ("empty", "* x\n.subckt loiva_top a\n.ends\n", "empty"),
    ],
)
def test_netlist_garbled(tmp_path, say, name, text, words):
    path = tmp_path / "garbled.sp"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        top.Netlist(path)
    say(f"loiva_top {name} refused")


def test_cell_text(say):
    assert top.cell_ports(CELLS, "sg13g2_buf_1") == ["X", "A", "VDD", "VSS"]
    assert top.cell_lines("* c\n.subckt coil a b\nl1 a m 1n\nr1 m b 1\n.ends\n", "coil") == ["l1 a m 1n", "r1 m b 1"]
    with pytest.raises(ValueError, match="no .subckt"):
        top.cell_ports(CELLS, "loiva_none")
    with pytest.raises(ValueError, match="no complete"):
        top.cell_lines("* c\n.subckt coil a b\nl1 a m 1n\n", "coil")
    say("cell ports and body read, a missing or unterminated cell refused")


def test_operating_point(say):
    log = "xtop.outp = 4.5e-01\nvdd = 1.2\nl.xtop.xcoil.lplus#branch = -1e-3\nnoise = abc\n"
    values = top.operating_point(log, "op")
    assert values == {"xtop.outp": 0.45, "vdd": 1.2, "l.xtop.xcoil.lplus#branch": -1e-3}
    with pytest.raises(RuntimeError, match="no operating point"):
        top.operating_point("vdd = 1.2\n", "op")
    say("operating point read, a log without the top level's nodes refused")


def test_hold_sources(say):
    # a 3.2 kOhm divider at 0.439 V draws 137 uA, so a 1 kOhm hold needs a 0.576 V source
    values = {"vhold_vtune#branch": -0.439 / 3200, "vhold_pulse_b#branch": 2e-6}
    sources = top.hold_sources(values, ["vtune", "pulse_b"], {"vtune": 0.439, "pulse_b": 1.2}, 1e3)
    assert sources["vtune"] == pytest.approx(0.576188, abs=1e-6)
    assert sources["vtune"] * 3200 / (3200 + 1e3) == pytest.approx(0.439, abs=1e-9)
    # a node that pushes current into its hold gets a lower source
    assert sources["pulse_b"] == pytest.approx(1.198, abs=1e-9)
    with pytest.raises(RuntimeError, match="no current of vhold_vbp"):
        top.hold_sources(values, ["vtune", "vbp"], {"vtune": 0.439, "vbp": 0.63})
    say("hold sources raised by a drawn current, lowered by a pushed one, a missing current refused")


def test_statistics(say):
    log = "Total analysis time (seconds) = 12.5\nTransient timepoints = 4321\n"
    assert top.statistics(log, "run") == (12.5, 4321)
    with pytest.raises(RuntimeError, match="no run statistics"):
        top.statistics("Total analysis time (seconds) = 12.5\n", "run")
    say("run statistics read, a log without them refused")


def test_run_failure(tmp_path, say):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        top.run(tmp_path, "broken", "* broken deck\nr1 a 0\n.end\n")
    say("a deck that ngspice rejects raises")


def test_singular_matrix_inside_a_completed_stepping_is_no_failure(say):
    stepped = ("Note: Starting dynamic gmin stepping\n"
               "Warning: singular matrix:  check nodes n.xtop.xdiv4.xa2n.nsg13_lv_nmos#GP and vdd#branch\n\n"
               "Note: Dynamic gmin stepping completed\n")
    assert top.failures(stepped) == []
    assert top.failures("Warning: singular matrix:  check nodes a and b\n") != []
    unfinished = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes a and b\n"
                  "Warning: Dynamic gmin stepping failed\n")
    assert len(top.failures(unfinished)) == 1
    retried = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes a and b\n"
               "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert len(top.failures(retried)) == 1
    assert len(top.failures(stepped + "Error: no such vector v(x)\n")) == 1
    assert len(top.failures(stepped + "Warning: singular matrix:  check nodes c and d\n")) == 1
    say("a singular matrix that a completed stepping overcame passes; one outside it, in a stepping that fails "
        "or before another stepping, fails")
