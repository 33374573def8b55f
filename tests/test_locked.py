"""Locked whole-top run tests"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from loiva import whole
from loiva.start import Start

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"


@pytest.fixture
def say(capsys):
    def report(text):
        with capsys.disabled():
            print(f"  locked: {text}")

    return report


def reference_times(line):
    words = line.split("(")[1].rstrip(")").split()
    return [float(word) for word in words[0::2]], words[1::2]


# reference period
def test_reference_source_at_another_period(say):
    times, levels = reference_times(whole.reference_source([1e-9, 4.999e-9], period=3.999e-9))
    # high for half the period after each edge
    assert times[:9] == pytest.approx([0.0, 1e-9, 1.03e-9, 2.9995e-9, 3.0295e-9, 4.999e-9, 5.029e-9, 6.9985e-9,
                                       7.0285e-9])
    assert levels[:5] == ["0", "0", "{vdd}", "{vdd}", "0"]
    times, _ = reference_times(whole.reference_source([1e-9], period=8e-9))
    assert times[3] == pytest.approx(5e-9)
    # edges half a long period apart overlap their own high time
    with pytest.raises(ValueError, match="closer"):
        whole.reference_source([1e-9, 4e-9], period=8e-9)
    with pytest.raises(ValueError, match="short"):
        whole.reference_source([1e-9], period=50e-12)
    say("reference high for half of a 3.999 ns or 8 ns period, overlapping edges and a period too short refused")


# temperature
def test_bench_lines_put_the_temperature_after_the_header(say):
    env = SimpleNamespace(header="header.spice", netlist="cells.spice")
    lines = whole.bench_lines(env, "* top", ["ref", "loiva_top"], [1e-9], 1e-9, 1e-9, [], temperature=-40.0)
    assert lines[:3] == ['.include "header.spice"', ".temp -40", '.include "cells.spice"']
    lines = whole.bench_lines(env, "* top", ["ref", "loiva_top"], [1e-9], 1e-9, 1e-9, [])
    assert not any(line.startswith(".temp") for line in lines)
    say("a deck's own temperature follows the header's include, and none is written without one")


# the whole deck's text
class Written(RuntimeError):
    pass


def written_deck(tmp_path, **options):
    """The whole deck's text at band 6 code 128, its simulation stopped before it runs."""
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in sorted(CIRCUITS.glob("loiva_*.sp"))
                               if path.name != "loiva_top.sp"))
    texts = []

    def simulate(label, text, transient=True):
        texts.append(text)
        raise Written(label)

    env = SimpleNamespace(netlist=cells, header=tmp_path / "header.spice", folder=tmp_path, vdd=1.2, simulate=simulate)
    decks = whole.Decks(env, temperature=options.pop("temperature", None))
    start = Start(band=6, code=128, trim=0, phase_deg=10.0, source="map")
    tank = {"crossing": 0.1e-9, "state": {inner: 0.6 for _, _, inner in decks.windings}}
    with pytest.raises(whole.DeckError):
        decks.whole("locked", start, {}, tank, 0.05e-9, 4, **options)
    return texts[0]


def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


def test_whole_deck_without_tracking_at_its_own_period(tmp_path, say):
    text = written_deck(tmp_path, period=3.999e-9, tracking=False, temperature=125.0)
    assert ".temp 125" in text.splitlines()
    times, levels = reference_times(source_line(text, "vref"))
    rises = [time for time, level, before in zip(times[1:], levels[1:], levels) if level != "0" and before == "0"]
    assert [later - earlier for earlier, later in zip(rises, rises[1:])] == pytest.approx([3.999e-9] * 4)
    # tracking enable rises only after a second, long after the run
    track = source_line(text, "vtrack")
    assert "pwl(0 0 1.000000000e+00 0" in track
    say("five reference edges 3.999 ns apart at 125 C, the tracking enable held low through the run")


def test_whole_deck_tracks_by_default(tmp_path, say):
    text = written_deck(tmp_path)
    assert not any(line.startswith(".temp") for line in text.splitlines())
    times, levels = reference_times(source_line(text, "vref"))
    rises = [time for time, level, before in zip(times[1:], levels[1:], levels) if level != "0" and before == "0"]
    assert [later - earlier for earlier, later in zip(rises, rises[1:])] == pytest.approx([4e-9] * 4)
    track = float(source_line(text, "vtrack").split("(")[1].split()[2])
    assert track == pytest.approx(rises[0] - whole.RISE + whole.RESET_AFTER)
    say("by default 4 ns edges, the header's temperature and tracking from the reset release")
