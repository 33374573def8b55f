"""Finger merge tests"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parent.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u pre_layout=0
X1 vss a vss vss sg13_lv_nmos ad=2p pd=6u as=0 ps=0 w=3u l=1u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=1p pd=5u as=2p ps=7u w=5u l=0.13u pre_layout=0
X3 a b rhigh l=8u w=0.5u b=0
X4 a g b vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u pre_layout=0
Cw0 a b 1e-15
.ends
"""


def test_merge_fingers():
    text = merge_fingers.merge(NETLIST)
    devices = [line for line in text.splitlines() if "sg13_lv_nmos" in line]
    assert len(devices) == 2
    pair = devices[0].split()
    assert pair[:6] == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    params = dict(word.split("=") for word in pair[6:])
    assert (params["w"], params["ng"], params["ad"], params["as"], params["ps"]) == ("15u", "3", "3p", "4p", "17u")
    assert "X3 a b rhigh l=8u w=0.5u b=0" in text and "Cw0 a b 1e-15" in text
    assert text.index("X3") < text.index("Cw0") < text.index(".ends")
    print("  merge: three fingers with drain and source either way become one ng=3 device; others unchanged")


def test_merge_refuses():
    with pytest.raises(ValueError, match="already multi-finger"):
        merge_fingers.merge(NETLIST.replace("w=3u l=1u", "w=3u l=1u ng=2"))
    with pytest.raises(ValueError, match="four terminals"):
        merge_fingers.merge(NETLIST.replace("X1 vss a vss vss", "X1 vss a vss"))
    with pytest.raises(ValueError, match="not a number"):
        merge_fingers.merge(NETLIST.replace("ad=2p", "ad=2q"))
    with pytest.raises(ValueError, match="after the last"):
        merge_fingers.merge(NETLIST.replace(".ends", ""))
    print("  merge: a multi-finger device, a missing terminal, a garbled number and no .ends refused")
