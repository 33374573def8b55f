"""Crossing report"""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|not measured)(?: on the [a-z ]+)?(?: \(stretch\))?")
ROW_LINE = re.compile(r"row (\w+), (.+?): (.*)")
EXIT_LINE = re.compile(r"exit (\d+)")
FIGURE = re.compile(r"\w+=\S+")


class ReportError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    limit: str
    figure: str
    unit: str
    where: str
    status: str
    verdict: str
    printed: str


@dataclass
class Run:
    bench: str
    crossing: str
    rows: list
    stops: list
    exit_code: int


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise ValueError(f"not a table line: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """Rows of a spec/table.md as (about, limit, figure, unit, where, status, verdict)."""
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    try:
        if len(lines) < 3 or cells(lines[0]) != HEADER or set("".join(cells(lines[1]))) != {"-"}:
            raise ValueError("no specification table")
        rows = []
        for line in lines[2:]:
            row = cells(line)
            if len(row) != len(HEADER):
                raise ValueError(f"{len(row)} cells in {line!r}")
            about, limit, figure, unit, where, _, _, status = row
            found = STATUS.fullmatch(status)
            if not found:
                raise ValueError(f"unknown status {status!r}")
            verdict = found.group(1)
            if verdict != "not measured":
                float(figure)
            rows.append((about, limit, figure, unit, where, status, verdict))
    except ValueError as error:
        raise ReportError(f"{path}: {error}") from None
    return rows


def figures_line(text):
    """True for a bench's list of printed figures (name=value, ..., and N more)."""
    text = re.sub(r" and \d+ more$", "", text)
    return all(FIGURE.fullmatch(item) for item in text.split(", "))


def read_log(path, bench, crossing):
    """Row lines, stop lines and exit code of a run's log; a bench's figure list is not a stop."""
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    rows, stops, exit_code = [], [], None
    for line in path.read_text().splitlines():
        if found := ROW_LINE.fullmatch(line):
            rows.append(found.groups())
        elif line.startswith(f"{bench} {crossing}: "):
            text = line[len(bench) + len(crossing) + 3:]
            if not figures_line(text):
                stops.append(text)
        elif found := EXIT_LINE.fullmatch(line):
            exit_code = int(found.group(1))
    if exit_code is None:
        raise ReportError(f"{path}: no exit line, so the run did not finish")
    return rows, stops, exit_code


def read_run(root, bench, crossing):
    """One bench at one crossing, its table's rows named by the log's row lines in the same order."""
    folder = root / f"run_cross_{bench}_{crossing}"
    table = read_table(folder / "spec" / "table.md")
    printed, stops, exit_code = read_log(root / f"run_cross_{bench}_{crossing}.log", bench, crossing)
    if len(printed) != len(table):
        raise ReportError(f"{folder}: {len(table)} table rows against {len(printed)} row lines in the log")
    rows = []
    for (about, limit, figure, unit, where, status, verdict), (name, logged, text) in zip(table, printed):
        if logged != status:
            raise ReportError(f"{folder}: row {name} is {status!r} in the table and {logged!r} in the log")
        rows.append(Row(name, about, limit, figure, unit, where, status, verdict, text))
    if exit_code == 0 and any(row.verdict != "met" for row in rows if "stretch" not in row.status):
        raise ReportError(f"{folder}: exit 0 with a binding row not met")
    return Run(bench, crossing, rows, stops, exit_code)


def read_corners(path, names):
    """The named crossings' [[corner]] entries, in the order given."""
    try:
        corners = {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text())["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no corners ({error})") from None
    missing = [name for name in names if name not in corners]
    if missing:
        raise ReportError(f"{path}: no corner {', '.join(missing)}")
    return [corners[name] for name in names]


def read_source(path):
    """Commit and tree status at the start of the runs, and the commit and changed sources at their end."""
    if not Path(path).is_file():
        raise ReportError(f"{path}: missing")
    source = {"commit": None, "status": [], "end": None, "changed": []}
    for line in Path(path).read_text().splitlines():
        key, _, value = line.partition(" ")
        if key not in source or not value:
            raise ReportError(f"{path}: unread line {line!r}")
        if isinstance(source[key], list):
            source[key].append(value)
        else:
            source[key] = value
    for key in ("commit", "end"):
        if not source[key] or not re.fullmatch(r"[0-9a-f]{40}", source[key]):
            raise ReportError(f"{path}: no {key} commit")
    return source


def describe(corner):
    passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
    return f"{corner['process']} transistors, {corner['vdd']:.2f} V, {corner['temp']} C, passives {passives}"


def render(corners, runs, source, notes):
    lines = [
        "# Block benches at the crossings",
        "",
        "<!-- Generated by crossings/report.py from the run folders of make crossings (build/run_cross_*). -->",
        "",
        "The locked corners move process, supply, temperature and the passives together. The crossings "
        "below take them apart, within the specification's ranges (1.14 to 1.26 V, -40 to 125 C), and run "
        "each block's shortest bench once at each of them: osc (tank, bank, varactor, tuning DAC range, "
        "divider), lock (pulse generator, injector, samplers' hold), sampler_timing (the sampler), buf "
        "(output buffer) and the drawn core's cover bench. The crossings are not part of CI. You run them "
        "with `make crossings`, which writes this page. Each row is judged against the limit of its "
        "[[spec]] row, as signoff printed it in the run's spec/table.md.",
        "",
        f"The runs started on commit {source['commit']} and ended on {source['end']}.",
    ]
    if source["status"]:
        lines.append("At the start, the sources that the benches read had these changes against it: "
                     + ", ".join(f"`{entry}`" for entry in source["status"]) + ".")
    else:
        lines.append("At the start, the sources that the benches read were clean.")
    if source["changed"]:
        lines.append("At the end, these sources differed from the start commit: "
                     + ", ".join(f"`{entry}`" for entry in source["changed"]) + ".")
    else:
        lines.append("At the end, none of them differed from the start commit.")
    misses = []
    for corner in corners:
        lines += ["", f"## {corner['name']}", "", describe(corner) + ".", "",
                  "| Bench | Row | Limit | Figure | Unit | Status |", "|---|---|---|---|---|---|"]
        for run in runs[corner["name"]]:
            for row in run.rows:
                lines.append(f"| {run.bench} | {row.name} | {row.limit} | {row.figure} | {row.unit} | {row.status} |")
                if row.verdict == "missed":
                    misses.append(f"- {run.bench} at {run.crossing}, {row.name}: {row.printed}")
            unmeasured = [row for row in run.rows if row.verdict == "not measured"]
            if unmeasured:
                reason = "; ".join(run.stops) or unmeasured[0].printed
                misses.append(f"- {run.bench} at {run.crossing}, {', '.join(row.name for row in unmeasured)} "
                              f"not measured: {reason}")
        for run in runs[corner["name"]]:
            for stop in run.stops:
                lines += ["", f"The {run.bench} bench stopped at {run.crossing}: {stop}"]
    lines += ["", "## Misses and stops", ""]
    lines += misses if misses else ["Every row was met at every crossing."]
    if notes:
        lines += ["", "What was seen at the misses is in " + ", ".join(notes) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, help="folder that holds the run folders")
    parser.add_argument("--crossings", nargs="+", required=True)
    parser.add_argument("--corners", default="crossings/corners.toml", help="their [[corner]] entries")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--source", required=True, help="commit and status recorded at the start")
    parser.add_argument("--notes", type=Path, default=Path("doc/notes"), help="folder of the crossings-*.md notes")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.corners, args.crossings)
        source = read_source(args.source)
        runs = {}
        for corner in corners:
            print(f"reading {corner['name']}")
            runs[corner["name"]] = [read_run(args.root, bench, corner["name"]) for bench in args.benches]
    except ReportError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    notes = [f"[{path.stem}]({os.path.relpath(path, args.out.parent)})" for path in sorted(args.notes.glob("crossings-*.md"))]
    args.out.write_text(render(corners, runs, source, notes))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
