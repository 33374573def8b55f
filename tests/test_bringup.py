"""Bring-up bench: report parser and expectations."""

import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bringup  # noqa: E402
import logic as logic_bench  # noqa: E402
from loiva import fit, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
CLOCK = 16e-9
RELEASE = 20e-9


def report(name):
    return bringup.parse_report((CASES / f"bringup_{name}.log").read_text())


def case_values(**changes):
    data = tomllib.loads((CASES / "bringup_cases.toml").read_text())
    values = dict(data["model"], name="test")
    values.update(changes)
    return values


def loop(**changes):
    return logic_bench.parameters(model, fit, case_values(**changes), {})


def deck(band=2, mean_code=137.1, trim=4, state=6, stop=1410e-6, fail_from=None):
    """A deck sampled every 100 ns whose DAC dithers between two codes around mean_code."""
    time = np.arange(0.0, stop, 0.1e-6)
    low = np.floor(mean_code)
    share = mean_code - low
    code = low + (np.arange(len(time)) * share % 1.0 + share >= 1.0)
    states = np.full(len(time), state)
    if fail_from is not None:
        half = len(time) // 2
        states[:half] = fail_from
        states[half:] = 7
    return bringup.Deck(time, np.full(len(time), band), code, np.full(len(time), trim), states, CLOCK, RELEASE)


def edited(name, old, new):
    text = (CASES / f"bringup_{name}.log").read_text()
    assert text.count(old) == 1
    return bringup.parse_report(text.replace(old, new))


# Parser
def test_lock_report_known_answer():
    events = report("lock")
    assert [event["event"] for event in events] == ["start", "lock", "done"]
    lock = events[1]
    assert lock["cycle"] == 87366
    assert (lock["band"], lock["integer"], lock["fraction"], lock["trim"], lock["polls"]) == (2, 137, 203, 4, 29114)
    assert events[0]["window"] == 6144 and events[0]["control"] == "0x0000"
    assert events[-1]["result"] == "lock"


def test_fail_report_known_answer():
    events = report("fail")
    failed = events[1]
    assert failed["cause"] == "band"
    assert (failed["error"], failed["count"], failed["window"], failed["state"]) == (23, 6121, 6144, 7)
    assert events[-1]["result"] == "fail"


def test_garbled_report_fails():
    with pytest.raises(bringup.ReportError):
        report("garbled")


def test_missing_done_fails():
    with pytest.raises(bringup.ReportError):
        report("missing")


def test_empty_report_fails():
    with pytest.raises(bringup.ReportError):
        bringup.parse_report("Circuit: * Loiva model lock\nTotal analysis time (seconds) = 1\n")


def test_repeated_key_fails():
    with pytest.raises(bringup.ReportError):
        edited("lock", "band=2 integer", "band=2 band=3 integer")


def test_missing_field_fails():
    events = edited("lock", " fraction=203", "")
    with pytest.raises(bringup.ReportError):
        bringup.check_lock(events, deck(), 2, 137.0)


# Model expectations
def test_centre_known_answer():
    # band 2 runs from 5900 MHz at code 0 at 0.73 MHz a code, so 6000 MHz lies at code 136.99
    band, code = bringup.centre(loop(), 27.0)
    assert band == 2
    assert code == pytest.approx(100.0 / 0.73, abs=0.02)


def test_centre_keeps_the_band_nearest_mid_span_either_way():
    # with band 0 at 6050 MHz, bands 1, 2 and 3 reach 6000 MHz at codes 20.5, 109.6 and 198.6
    band, code = bringup.centre(loop(band_zero_mhz=6050.0), 27.0)
    assert band == 2
    assert code == pytest.approx(80.0 / 0.73, abs=0.02)
    # with band 0 at 6080 MHz, bands 2 and 3 reach it at codes 68.5 and 157.5
    band, code = bringup.centre(loop(band_zero_mhz=6080.0), 27.0)
    assert band == 3
    assert code == pytest.approx(115.0 / 0.73, abs=0.02)


def test_least_error_known_answer():
    # the top band ends at 6030 + 0.73 x 255 = 6216.15 MHz, 23.85 MHz short of 24 x 260 MHz
    error = bringup.least_error(loop(reference_hz=260e6), 27.0, 6144)
    assert error == pytest.approx(6144 * 23.85 / 6240, abs=0.01)
    assert bringup.least_error(loop(reference_hz=260e6), 27.0, 1536) == pytest.approx(error / 4, abs=0.01)


# Lock expectations
def test_lock_passes():
    figures, problems = bringup.check_lock(report("lock"), deck(), 2, 137.0)
    assert problems == []
    assert figures["code"] == pytest.approx(137 + 203 / 2048)
    assert figures["lock_us"] == pytest.approx((RELEASE + 87367 * CLOCK) * 1e6)


def test_wrong_band_caught():
    _, problems = bringup.check_lock(report("lock"), deck(band=3), 2, 137.0)
    assert any("deck 3" in problem for problem in problems)
    _, problems = bringup.check_lock(report("lock"), deck(), 3, 137.0)
    assert any("model 3" in problem for problem in problems)


def test_code_one_off_caught():
    _, problems = bringup.check_lock(report("lock"), deck(mean_code=138.1), 2, 137.0)
    assert len(problems) == 1 and "deck" in problems[0]
    _, problems = bringup.check_lock(report("lock"), deck(mean_code=136.1), 2, 137.0)
    assert len(problems) == 1 and "deck" in problems[0]
    _, problems = bringup.check_lock(report("lock"), deck(), 2, 139.0)
    assert len(problems) == 1 and "model" in problems[0]


def test_swapped_integer_and_fraction_caught():
    events = edited("lock", "integer=137 fraction=203", "integer=203 fraction=137")
    _, problems = bringup.check_lock(events, deck(), 2, 137.0)
    assert len(problems) == 2


def test_trim_sign_caught():
    _, problems = bringup.check_lock(report("lock"), deck(trim=-4), 2, 137.0)
    assert problems == ["trim read 4, deck -4"]
    # 0x7c is -4 in seven bits
    events = edited("lock", "trim=4 ", "trim=124 ")
    _, problems = bringup.check_lock(events, deck(trim=-4), 2, 137.0)
    assert problems == []


def test_lock_outside_track_caught():
    _, problems = bringup.check_lock(report("lock"), deck(state=5), 2, 137.0)
    assert any("not TRACK" in problem for problem in problems)


def test_failure_in_place_of_lock_caught():
    _, problems = bringup.check_lock(report("fail"), deck(), 2, 137.0)
    assert problems and "no lock" in problems[0] and "band" in problems[0]


# Failure expectations
def test_fail_passes():
    figures, problems = bringup.check_fail(report("fail"), deck(band=0, state=7, fail_from=3, stop=1300e-6), 23.48)
    assert problems == []
    assert figures["error"] == 23


def test_error_twice_the_model_caught():
    events = edited("fail", "error=23", "error=47")
    _, problems = bringup.check_fail(events, deck(state=7, fail_from=3, stop=1300e-6), 23.48)
    assert len(problems) == 1 and "least error" in problems[0]
    _, problems = bringup.check_fail(report("fail"), deck(state=7, fail_from=3, stop=1300e-6), 46.96)
    assert len(problems) == 1 and "least error" in problems[0]


def test_other_cause_caught():
    events = edited("fail", "cause=band", "cause=centre_limit")
    _, problems = bringup.check_fail(events, deck(state=7, fail_from=3, stop=1300e-6), 23.48)
    assert problems == ["cause centre_limit, not band"]


def test_fail_from_centre_caught():
    _, problems = bringup.check_fail(report("fail"), deck(state=7, fail_from=5, stop=1300e-6), 23.48)
    assert problems == ["deck did not enter FAIL from BAND"]


def test_lock_in_place_of_failure_caught():
    _, problems = bringup.check_fail(report("lock"), deck(), 23.48)
    assert problems and "no failure" in problems[0]


def test_report_after_the_run_fails():
    with pytest.raises(bringup.BenchError):
        bringup.check_lock(report("lock"), deck(stop=1000e-6), 2, 137.0)
