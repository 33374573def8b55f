"""Locked whole-top run tests"""

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from loiva import whole
from loiva.start import Start
from test_model import parameters, synthetic_holds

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


# bench figures
def locked_bench():
    import importlib.util

    path = ROOT / "benches" / "locked.py"
    spec = importlib.util.spec_from_file_location("locked_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# locked whole-top runs
def test_locked_reference_puts_the_detuning_at_the_middle():
    module = locked_bench()
    # 6002 MHz free-running with the middle of the range 0.9 MHz above 24 x fref
    reference = module.locked_reference(6002e6, 0.9e6)
    assert reference == pytest.approx(6001.1e6 / 24)
    assert 6002e6 - 24 * reference == pytest.approx(0.9e6)
    assert 6002e6 - 24 * module.locked_reference(6002e6, -0.9e6) == pytest.approx(-0.9e6)
    for free, middle in ((float("nan"), 0.9e6), (0.0, 0.9e6), (6002e6, None), (6002e6, float("inf"))):
        with pytest.raises((ValueError, TypeError)):
            module.locked_reference(free, middle)


def held_trace(levels):
    """Hold nodes that step to each of levels (V, plus - minus) 40 ps after each of the pulses."""
    time = np.linspace(0.0, 4e-9 * (len(levels) + 1), 40001)
    centres = 2e-9 + 4e-9 * np.arange(len(levels))
    edges = np.stack([centres - 15e-12, centres + 15e-12], axis=1)
    difference = np.zeros_like(time)
    for centre, level in zip(centres, levels):
        difference[time >= centre + 40e-12] = level
    return time, 0.5 + difference / 2, 0.5 - difference / 2, edges


def test_settled_held_reads_the_last_pulses():
    module = locked_bench()
    time, plus, minus, edges = held_trace([0.05, 0.08, 0.1, 0.1002, 0.1008, 0.1004, 0.1010])
    found = module.settled_held(time, plus, minus, edges, count=4, spread=1.5e-3)
    assert found["held"] == pytest.approx([0.1002, 0.1008, 0.1004, 0.1010])
    assert found["mean"] == pytest.approx(0.1006)
    assert found["spread"] == pytest.approx(0.8e-3)
    assert found["settled"]
    # five pulses spread 1 mV, inside 1.5 mV and outside 0.9 mV; six take in one that still moves
    found = module.settled_held(time, plus, minus, edges, count=5, spread=1.5e-3)
    assert found["spread"] == pytest.approx(1.0e-3) and found["settled"]
    assert not module.settled_held(time, plus, minus, edges, count=5, spread=0.9e-3)["settled"]
    found = module.settled_held(time, plus, minus, edges, count=6, spread=1.5e-3)
    assert found["spread"] == pytest.approx(21.0e-3) and not found["settled"]
    # the other sign reads the other sign
    found = module.settled_held(time, minus, plus, edges, count=4, spread=1.5e-3)
    assert found["mean"] == pytest.approx(-0.1006)


def test_settled_held_refuses_too_few_pulses_or_a_short_trace():
    module = locked_bench()
    time, plus, minus, edges = held_trace([0.1, 0.1, 0.1])
    with pytest.raises(ValueError):
        module.settled_held(time, plus, minus, edges, count=4)
    with pytest.raises(ValueError):
        module.settled_held(time, plus, minus, edges, count=1)
    with pytest.raises(ValueError):
        module.settled_held(time, plus, minus, edges + 20e-9, count=3)
    broken = plus.copy()
    broken[-2000:] = np.nan
    with pytest.raises(ValueError):
        module.settled_held(time, broken, minus, edges, count=3)


def test_model_held_is_the_transistor_frame():
    module = locked_bench()
    holds = synthetic_holds(centre_phase=-0.3, middle=0.2, offset=5e-3)
    found = parameters(0.0)
    found.samplers = module.model_bench.measured_samplers({-40.0: holds, 125.0: synthetic_holds(-0.1, 0.2, -2e-3)}, 0.1)
    # at the model's middle the centre holds what it holds at its own, 5 - 19.97 mV in outp - outn, and hold_p -
    # hold_n reads it with the other sign
    assert module.model_held(found, 0.1, -40.0) == pytest.approx(-(5e-3 + 0.2 * np.sin(-0.1)))
    assert module.model_held(found, 0.1, 125.0) == pytest.approx(-(-2e-3 + 0.2 * np.sin(0.1)))
    assert module.model_held(found, 0.1, 42.5) == pytest.approx(
        (module.model_held(found, 0.1, -40.0) + module.model_held(found, 0.1, 125.0)) / 2)


def test_largest_difference_picks_the_worst_either_order():
    module = locked_bench()
    locked = {-40.0: 0.1106, 27.0: 0.0935, 125.0: 0.0645}
    modelled = {-40.0: 0.0729, 27.0: 0.0981, 125.0: 0.0656}
    assert module.largest_difference(locked, modelled) == pytest.approx(0.0377)
    assert module.largest_difference(modelled, locked) == pytest.approx(0.0377)
    assert module.largest_difference({27.0: 0.09, 125.0: 0.05}, {27.0: 0.08, 125.0: 0.07}) == pytest.approx(0.02)
    assert module.largest_difference({27.0: 0.08, 125.0: 0.07}, {27.0: 0.09, 125.0: 0.05}) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        module.largest_difference({27.0: 0.09}, {125.0: 0.09})
    with pytest.raises(ValueError):
        module.largest_difference({}, {})
    with pytest.raises(ValueError):
        module.largest_difference({27.0: float("nan")}, {27.0: 0.09})
