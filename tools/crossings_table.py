#!/usr/bin/env python3
# Corner crossing table

import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = {
    "access": ["t_access_ns", "t_wl_to_rwlb_ns"],
    "column_read": ["t_read_ns"],
    "core_read": ["split_at_trip_mv"],
    "cell_snm": ["hs_snm_mv"],
    "cell_wm": ["wm_mv"],
}
STATUS = re.compile(r"^signoff sim exit status (\d+)$", re.M)
CPU = re.compile(r"^cpu_seconds ([0-9.]+) ([0-9.]+)$", re.M)


class CrossingError(ValueError):
    pass


def read_figure(text, name, source):
    """The number on the single ngspice line 'name = value' of a run log."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if len(values) != 1:
        raise CrossingError(f"{source}: expected one '{name} = ...' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise CrossingError(f"{source}: {name} is '{values[0]}', not a number") from None
    if not math.isfinite(value):
        raise CrossingError(f"{source}: {name} is {values[0]}")
    return value


def split_run(run):
    """Bench, corner, supply and temperature of a run named BENCH/CORNER_VDD_TEMP."""
    bench, _, point = run.partition("/")
    parts = point.split("_")
    if bench not in FIGURES or len(parts) != 3:
        raise CrossingError(f"run '{run}' is not named BENCH/CORNER_VDD_TEMP with a known bench")
    corner, vdd, temp = parts
    try:
        return bench, corner, float(vdd), float(temp)
    except ValueError:
        raise CrossingError(f"run '{run}' has no numeric supply or temperature") from None


def read_run(folder, run):
    """One row of the table: the run's point, exit status, CPU seconds and figures, or the error."""
    bench, corner, vdd, temp = split_run(run)
    row = {"run": run, "bench": bench, "corner": corner, "vdd": vdd, "temp": temp,
           "status": None, "cpu_s": None, "figures": {}, "error": ""}
    log = Path(folder) / f"{run}.log"
    errors = []
    try:
        if not log.is_file():
            raise CrossingError(f"{log} does not exist")
        text = log.read_text(errors="replace")
        status = STATUS.findall(text)
        if len(status) != 1:
            raise CrossingError(f"{log}: no single exit status line")
        row["status"] = int(status[0])
        if row["status"] != 0:
            errors.append(f"signoff sim exited with status {row['status']}")
        cpu = CPU.findall(text)
        if len(cpu) == 1:
            row["cpu_s"] = float(cpu[0][0]) + float(cpu[0][1])

        # Read the figures from the simulator's own log
        logs = sorted((Path(folder) / run / "spec" / bench).glob("*/run.log"))
        if len(logs) != 1:
            raise CrossingError(f"{Path(folder) / run}: expected one run.log, found {len(logs)}")
        text = logs[0].read_text(errors="replace")
        for name in FIGURES[bench]:
            try:
                row["figures"][name] = read_figure(text, name, logs[0])
            except CrossingError as error:
                errors.append(str(error))
    except CrossingError as error:
        errors.append(str(error))
    row["error"] = "; ".join(errors)
    return row


def table_lines(rows):
    """An RST list table of the rows, one figure a cell."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Corner", "     - VDD (V)", "     - Temp (C)", "     - Figures",
             "     - CPU (s)", "     - Result"]
    for row in rows:
        figures = ", ".join(f"{name} {value:.4g}" for name, value in row["figures"].items()) or "none"
        cpu = f"{row['cpu_s']:.0f}" if row["cpu_s"] is not None else "unknown"
        lines += [f"   * - {row['bench']}", f"     - {row['corner']}", f"     - {row['vdd']:g}",
                  f"     - {row['temp']:g}", f"     - {figures}", f"     - {cpu}",
                  f"     - {row['error'] or 'ran'}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Collect the figures of the corner crossing runs.")
    parser.add_argument("folder", help="folder of the runs (build/crossings)")
    parser.add_argument("runs", nargs="+", help="runs, each as BENCH/CORNER_VDD_TEMP")
    parser.add_argument("--out", help="also write the table to this file (default FOLDER/table.rst)")
    arguments = parser.parse_args(argv)

    try:
        rows = []
        for run in arguments.runs:
            print(f"reading {run}", file=sys.stderr)
            rows.append(read_run(arguments.folder, run))
    except CrossingError as error:
        print(f"crossings_table: error: {error}", file=sys.stderr)
        return 2

    text = "\n".join(table_lines(rows)) + "\n"
    print(text, end="")
    out = Path(arguments.out) if arguments.out else Path(arguments.folder) / "table.rst"
    out.write_text(text)

    failed = [row for row in rows if row["error"]]
    for row in failed:
        print(f"crossings_table: {row['run']}: {row['error']}", file=sys.stderr)
    print(f"{len(rows) - len(failed)} of {len(rows)} runs gave every figure", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
