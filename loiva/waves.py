"""Waveform files"""

from pathlib import Path

import numpy as np


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into name -> array.

    The first column is the scale (time for a transient) and must rise strictly.
    names, if given, lists vectors that must be present.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{path}: empty file or empty header")
    header = lines[0].split()
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated vector name in header {header}")
    table = _table(path, lines[1:], len(header))
    _check_scale(path, header[0], table[:, 0])
    waves = {name: table[:, column].copy() for column, name in enumerate(header)}
    missing = [name for name in (names or []) if name not in waves]
    if missing:
        raise ValueError(f"{path}: missing vectors {missing}; present {header}")
    return waves


def _table(path, rows, columns):
    rows = [row for row in rows if row.strip()]
    if not rows:
        raise ValueError(f"{path}: header but no data rows")
    try:
        table = np.loadtxt(rows, ndmin=2, comments=None)
    except ValueError:
        table = None
    if table is None or table.shape[1] != columns:
        _find_bad_row(path, rows, columns)
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])
        raise ValueError(f"{path}: non-finite value in data row {row + 1}")
    return table


def _find_bad_row(path, rows, columns):
    for number, row in enumerate(rows, start=1):
        fields = row.split()
        if len(fields) != columns:
            raise ValueError(f"{path}: data row {number} has {len(fields)} columns, header has {columns}")
        for field in fields:
            try:
                float(field)
            except ValueError as error:
                raise ValueError(f"{path}: data row {number} holds a non-number ({field!r})") from error
    raise ValueError(f"{path}: unreadable data")


def _check_scale(path, name, scale):
    steps = np.diff(scale)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(
            f"{path}: {name} does not rise at data row {index + 2} "
            f"({scale[index]!r} then {scale[index + 1]!r})"
        )


def read_raw(path, names=None):
    """Read an ngspice ascii raw file (set filetype=ascii, write) into name -> array.

    Names are as ngspice writes them (v(node), i(l.name)); the scale is the first variable and must
    rise strictly. names, if given, lists vectors that must be present.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith(("\t", " ")))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: not an ascii raw file ({error})") from error
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data is not read here")
    header = [line.split() for line in lines[start:start + count]]
    if len(header) != count or any(len(row) < 3 or row[0] != str(index) for index, row in enumerate(header)):
        raise ValueError(f"{path}: variable list does not match its count {count}")
    vector_names = [row[1] for row in header]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} numbers, expected {points} points of {count} variables")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise ValueError(f"{path}: holds a non-number ({error})") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    table = table[:, 1:]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    if points > 1:
        _check_scale(path, vector_names[0], table[:, 0])
    data = {name: table[:, column].copy() for column, name in enumerate(vector_names)}
    missing = [name for name in (names or []) if name not in data]
    if missing:
        raise ValueError(f"{path}: missing vectors {missing}")
    return data
