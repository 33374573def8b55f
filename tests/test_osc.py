"""Oscillator bench tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("osc_bench", ROOT / "benches" / "osc.py")
osc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(osc)

CELLS = """* stand-ins for the kit cells that the loads use
.subckt sg13g2_inv_2 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends sg13g2_inv_2
.subckt sg13g2_inv_4 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XP0 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends sg13g2_inv_4
.subckt sg13g2_nand2_1 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN0 Y A net1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends sg13g2_nand2_1
"""


# front-end toggling

def test_toggle_period_walks_five_twelfths_of_a_cycle():
    period = osc.toggle_period(6e9)
    assert period == pytest.approx(24.4166667 / 6e9, rel=1e-6)
    phases = np.sort((np.arange(12) * period * 6e9) % 1)
    assert np.allclose(np.diff(phases), 1 / 12)


def test_toggle_period_rejects_a_bad_tank_or_walk():
    with pytest.raises(ValueError):
        osc.toggle_period(0)
    with pytest.raises(ValueError):
        osc.toggle_period(6e9, walk=0)
    with pytest.raises(ValueError):
        osc.toggle_period(6e9, walk=1.5)


def test_toggle_deck_retimes_only_the_front_end_drive(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + "".join((ROOT / "circuits" / f"loiva_{name}.sp").read_text() + "\n"
                                       for name in ("sampler", "buf", "div2", "inj")))
    deck = osc.ToggleDeck(tmp_path / "header.spice", netlist, 1.2)
    default = deck.body(False, 4.2e-9)
    assert [line for line in default if line.startswith("vtrk")][0].endswith(" 4.000000e-09)")
    deck.toggle_period = 4.07e-9
    retimed = deck.body(False, 4.2e-9)
    changed = [(old, new) for old, new in zip(default, retimed) if old != new]
    assert len(changed) == 1 and changed[0][1].startswith("vtrk trk_drive 0 pulse(")
    assert changed[0][1].endswith(" 2.600e-09 4.070000e-09)")
    assert deck.body(False) == tank_body_without_toggle(tmp_path, netlist)


def tank_body_without_toggle(tmp_path, netlist):
    return osc.tank.Deck(tmp_path / "header.spice", netlist, 1.2).body(False)


def test_toggle_deck_without_a_single_drive_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    deck = osc.ToggleDeck(tmp_path / "header.spice", netlist, 1.2)
    deck.toggle_period = 4.07e-9
    monkeypatch.setattr(osc.tank.Deck, "body", lambda self, tspc, toggle=None, temp=None: ["vdd vdd 0 {vdd}"])
    with pytest.raises(ValueError):
        deck.body(False, 4.2e-9)
