"""Band coverage bench tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cover_bench", ROOT / "benches" / "cover.py")
cover = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cover)


def bands(top=6.40e9, step=45e6, span=150e6, count=16):
    low = top - span - step * np.arange(count)
    return low, low + span


def test_margin_and_overlap_known_answer():
    low, high = bands()
    margin, overlap = cover.cover_figures(low, high)
    # lowest 6.25 - 0.675 = 5.575 GHz (275 MHz below 5.85), highest 6.40 GHz (250 MHz above 6.15)
    assert margin == pytest.approx(250e6, abs=1)
    assert overlap == pytest.approx(105e6, abs=1)


def test_margin_takes_the_low_end_when_it_is_the_smaller():
    low, high = bands(step=35e6)
    margin, _ = cover.cover_figures(low, high)
    # lowest 6.25 - 0.525 = 5.725 GHz, 125 MHz below 5.85; highest still 250 MHz above 6.15
    assert margin == pytest.approx(125e6, abs=1)


def test_range_missed_at_the_top_is_negative():
    low, high = bands(top=6.10e9)
    margin, _ = cover.cover_figures(low, high)
    assert margin == pytest.approx(-50e6, abs=1)


def test_gap_between_bands_is_a_negative_overlap():
    low, high = bands(step=200e6)
    _, overlap = cover.cover_figures(low, high)
    assert overlap == pytest.approx(-50e6, abs=1)


def test_swapped_dac_ends_fail():
    low, high = bands()
    with pytest.raises(ValueError):
        cover.cover_figures(high, low)


def test_missing_band_fails():
    low, high = bands()
    high[3] = np.nan
    with pytest.raises(ValueError):
        cover.cover_figures(low, high)


def test_unequal_lists_fail():
    low, high = bands()
    with pytest.raises(ValueError):
        cover.cover_figures(low, high[:-1])


def test_incomplete_environment_exits(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        cover.Environment()


def test_undrawn_blocks_follow_the_drawn_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt loiva_osc outp outn ct vbp osc_en vdd vss\n.ends loiva_osc\n")
    path = cover.with_undrawn(netlist, tmp_path, ("loiva_coil", "loiva_var"))
    text = path.read_text()
    assert text.index(".subckt loiva_osc") < text.index(".subckt loiva_coil") < text.index(".subckt loiva_var")
    print("  cover: the coil and varactor schematics follow the drawn cells")


def test_undrawn_block_already_drawn_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT loiva_coil tp tn ct vss\n.ends\n")
    with pytest.raises(ValueError):
        cover.with_undrawn(netlist, tmp_path, ("loiva_coil",))


def test_undrawn_block_without_a_file_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(FileNotFoundError):
        cover.with_undrawn(netlist, tmp_path, ("loiva_nothing",))
