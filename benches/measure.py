# Readers for the testbench post scripts

import csv
import os
import sys
from pathlib import Path

import numpy as np

SCHEDULE_COLUMNS = ["index", "t_rise_ns", "period_ns", "op", "address", "data", "expected",
                    "fast", "sleep", "rstn"]


class MeasureError(Exception):
    pass


def fail(script, error):
    print(f"{script}: error: {error}", file=sys.stderr)
    sys.exit(2)


def environment(name):
    value = os.environ.get(name)
    if value is None or value.strip() == "":
        raise MeasureError(f"environment variable {name} is not set")
    return value


def environment_number(name):
    value = environment(name)
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} is '{value}', not a number") from None


def read_wrdata(path, columns):
    """Return {name: array} for time and the wanted columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Check the header written by wr_vecnames
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line is not a header starting with 'time'")
    wanted = ["time"] + [name.lower() for name in columns]
    for name in wanted:
        if name not in names:
            raise MeasureError(f"{path}: column {name} is missing (header: {' '.join(names)})")

    # Parse every row, refusing short, long or non-numeric lines
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {name: table[:, names.index(name)] for name in wanted}


def read_schedule(path):
    """Return the rows of a stimulus csv, times in ns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist; run python3 tools/stimulus.py")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [name for name in SCHEDULE_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise MeasureError(f"{path}: columns missing: {', '.join(missing)}")

    rows = []
    for number, row in enumerate(reader, start=1):
        try:
            row["t_rise_ns"] = float(row["t_rise_ns"])
            row["period_ns"] = float(row["period_ns"])
            row["sleep"] = int(row["sleep"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: row {number} is garbled: {row}") from None
        if row["op"] not in ("idle", "write", "read"):
            raise MeasureError(f"{path}: row {number} has the unknown op '{row['op']}'")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no cycles")
    return rows


def next_rise_ns(rows, index):
    if index + 1 < len(rows):
        return rows[index + 1]["t_rise_ns"]
    return rows[index]["t_rise_ns"] + rows[index]["period_ns"]
