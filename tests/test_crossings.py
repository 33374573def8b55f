"""Crossing report tests"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "crossings_runs"
GARBLED = Path(__file__).parent / "cases" / "crossings_garbled.md"

spec = importlib.util.spec_from_file_location("crossings_report", ROOT / "crossings" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def run_report(root, out, benches=("buf", "lock"), crossings=("cold", "hot"), notes=None):
    return report.main([str(root), "--corners", str(CASES / "corners.toml"), "--crossings", *crossings,
                        "--benches", *benches, "--source", str(root / "source.txt"), "--out", str(out),
                        "--notes", str(notes or root / "no_notes")])


@pytest.fixture
def runs(tmp_path):
    # copy the cases so that a test can garble its own
    root = tmp_path / "build"
    shutil.copytree(CASES, root)
    return root


def test_known_table():
    # read every row of a met run, names from the log in the table's order
    run = report.read_run(CASES, "buf", "cold")
    assert [row.name for row in run.rows] == ["buf_swing", "buf_duty_low", "buf_duty_high"]
    assert [row.figure for row in run.rows] == ["97.25", "48.6", "51.4"]
    assert [row.limit for row in run.rows] == ["at least 90", "at least 47", "at most 53"]
    assert {row.verdict for row in run.rows} == {"met"}
    assert run.exit_code == 0 and run.stops == []


def test_missed_rows(tmp_path):
    # report both missed duty rows as missed, and the met swing as met
    run = report.read_run(CASES, "buf", "hot")
    assert [row.verdict for row in run.rows] == ["met", "missed", "missed"]
    out = tmp_path / "crossings.md"
    assert run_report(CASES, out) == 0
    text = out.read_text()
    assert "| buf | buf_duty_low | at least 47 | 45.2 | % | missed on the schematic |" in text
    assert "| buf | buf_swing | at least 90 | 93.1 | % | met on the schematic |" in text
    assert "- buf at hot, buf_duty_high: 54.8 % (at most 53) at hot" in text
    assert "- lock at hot, lock_down: -3.2 MHz (at least 4) at hot" in text
    assert "buf at cold" not in text


def test_stopped_bench(tmp_path):
    # keep a stopped bench's rows as not measured, with its error
    run = report.read_run(CASES, "lock", "cold")
    assert [row.verdict for row in run.rows] == ["not measured", "not measured"]
    assert run.stops == ["the command of bench lock exited with 1: lock: no lock at any detuning; "
                         "see build/run_cross_lock_cold/spec/lock/cold/command.log"]
    out = tmp_path / "crossings.md"
    assert run_report(CASES, out) == 0
    text = out.read_text()
    assert "The lock bench stopped at cold: the command of bench lock exited with 1: lock: no lock" in text
    assert "- lock at cold, lock_up, lock_down not measured: the command of bench lock exited with 1" in text
    assert "lock bench stopped at hot" not in text and "buf bench stopped" not in text
    assert "started on commit 0123456789abcdef0123456789abcdef01234567 and ended on 89abcdef" in text
    assert "`?? benches/extra.py`" in text and "`circuits/loiva_buf.sp`" in text
    assert text.index("## cold") < text.index("## hot")


def test_figures_line():
    # a bench's figure list is no stop, an error line is
    assert report.figures_line("range_up_mhz=11.209, held_mv=-0.15..0.23 and 4 more")
    assert not report.figures_line("the command of bench lock exited with 1: lock: no lock")
    assert report.read_run(CASES, "lock", "hot").stops == []


def test_crossing_order(tmp_path):
    # follow the order of the names given, not the file's
    out = tmp_path / "crossings.md"
    assert run_report(CASES, out, crossings=("hot", "cold")) == 0
    text = out.read_text()
    assert text.index("## hot") < text.index("## cold")
    assert "ff transistors, 1.14 V, 125 C, passives res bcs, cap bcs, hbt bcs." in text


def test_missing_table(runs, tmp_path):
    (runs / "run_cross_lock_hot" / "spec" / "table.md").unlink()
    out = tmp_path / "crossings.md"
    assert run_report(runs, out) == 1
    assert not out.exists()


def test_missing_run(tmp_path):
    assert run_report(CASES, tmp_path / "crossings.md", benches=("buf", "osc")) == 1


def test_missing_crossing(tmp_path):
    assert run_report(CASES, tmp_path / "crossings.md", crossings=("cold", "warm")) == 1


def test_unfinished_log(runs, tmp_path):
    log = runs / "run_cross_buf_cold.log"
    log.write_text(log.read_text().replace("exit 0\n", ""))
    assert run_report(runs, tmp_path / "crossings.md") == 1


def test_garbled_table(runs):
    shutil.copy(GARBLED, runs / "run_cross_buf_hot" / "spec" / "table.md")
    with pytest.raises(report.ReportError, match="unknown status"):
        report.read_run(runs, "buf", "hot")


@pytest.mark.parametrize("old, new, message", [
    ("| Worst |", "| Value |", "no specification table"),
    ("| 45.2 | % | hot |", "| 4x5.2 | % | hot |", "could not convert"),
    ("| % | hot | 45.2 | 45.2 |", "| % | hot | 45.2 |", "7 cells"),
])
def test_garbled_cells(runs, old, new, message):
    table = runs / "run_cross_buf_hot" / "spec" / "table.md"
    table.write_text(table.read_text().replace(old, new, 1))
    with pytest.raises(report.ReportError, match=message):
        report.read_run(runs, "buf", "hot")


def test_log_disagrees(runs):
    # a log whose row lines do not match the table fails
    log = runs / "run_cross_buf_hot.log"
    log.write_text(log.read_text().replace("row buf_duty_low, missed", "row buf_duty_low, met"))
    with pytest.raises(report.ReportError, match="buf_duty_low"):
        report.read_run(runs, "buf", "hot")
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "buf_swing" not in line) + "\n")
    with pytest.raises(report.ReportError, match="3 table rows against 2"):
        report.read_run(runs, "buf", "hot")


def test_exit_zero_with_miss(runs):
    log = runs / "run_cross_buf_hot.log"
    log.write_text(log.read_text().replace("exit 1", "exit 0"))
    with pytest.raises(report.ReportError, match="exit 0"):
        report.read_run(runs, "buf", "hot")


def test_notes(runs, tmp_path):
    # link the crossing notes from the report's folder
    notes = tmp_path / "doc" / "notes"
    notes.mkdir(parents=True)
    (notes / "crossings-lock.md").write_text("# Lock at the crossings\n")
    (notes / "other.md").write_text("# Other\n")
    out = tmp_path / "doc" / "crossings.md"
    assert run_report(runs, out, notes=notes) == 0
    text = out.read_text()
    assert "[crossings-lock](notes/crossings-lock.md)" in text and "other" not in text


@pytest.mark.parametrize("old, new", [
    ("end 89abcdef0123456789abcdef0123456789abcdef\n", ""),
    ("commit 0123", "commit 0x23"),
    ("changed circuits", "chnged circuits"),
])
def test_garbled_source(runs, tmp_path, old, new):
    source = runs / "source.txt"
    source.write_text(source.read_text().replace(old, new))
    out = tmp_path / "crossings.md"
    assert run_report(runs, out) == 1
    assert not out.exists()
