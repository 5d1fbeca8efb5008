#!/usr/bin/env python3
# Read-back check of Q

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, environment, environment_number, fail, next_rise_ns,  # noqa: E402
                     read_schedule, read_wrdata)

SAMPLE_BEFORE_NS = 0.1
Q_COLUMNS = [f"v(q{bit})" for bit in range(8)]


def resolve_address(text, quarter):
    if text.startswith("q*8+"):
        if quarter is None:
            raise MeasureError("the schedule takes A[4:3] from quarter, but SIGNOFF_QUARTER is not set")
        return int(quarter) * 8 + int(text[4:])
    return int(text)


def check(rows, waves, vdd, quarter=None):
    """Return (bit errors, smallest margin in V, report lines) for every read of the schedule."""
    time = waves["time"]
    threshold = vdd / 2
    errors = 0
    margin = None
    lines = []
    checked = 0

    for index, row in enumerate(rows):
        if row["op"] != "read":
            continue
        address = resolve_address(row["address"], quarter)

        # Sample every Q bit just before the next rising edge
        sample_ns = next_rise_ns(rows, index) - SAMPLE_BEFORE_NS
        sample = sample_ns * 1e-9
        if sample < time[0] or sample > time[-1]:
            raise MeasureError(f"read of 0x{address:02x} is sampled at {sample_ns:.3f} ns, outside the data "
                               f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
        levels = [float(np.interp(sample, time, waves[column])) for column in Q_COLUMNS]
        value = sum(1 << bit for bit, level in enumerate(levels) if level > threshold)
        smallest = min(abs(level - threshold) for level in levels)
        margin = smallest if margin is None else min(margin, smallest)

        # Compare with the memory model
        expected = row["expected"].strip().lower()
        if expected in ("", "x"):
            lines.append(f"read 0x{address:02x}: 0x{value:02x}, expected unknown, not counted")
            continue
        try:
            wanted = int(expected, 16)
        except ValueError:
            raise MeasureError(f"row {row['index']} has the expected byte '{row['expected']}'") from None
        wrong = bin(value ^ wanted).count("1")
        errors += wrong
        checked += 1
        note = f", {wrong} bits wrong" if wrong else ""
        lines.append(f"read 0x{address:02x}: 0x{value:02x}, expected 0x{wanted:02x}{note}")

    if checked == 0:
        raise MeasureError("the schedule has no read with a known expected byte")
    return errors, margin, lines


def main():
    parser = argparse.ArgumentParser(description="Count wrong Q bits of a run against its schedule.")
    parser.add_argument("name", help="schedule name, as in benches/stim/NAME.csv")
    parser.add_argument("--stim", default="benches/stim", help="stimulus folder (default benches/stim)")
    parser.add_argument("--file", default="q.txt", help="wrdata file in the run folder (default q.txt)")
    arguments = parser.parse_args()

    try:
        rows = read_schedule(Path(arguments.stim) / f"{arguments.name}.csv")
        vdd = environment_number("SIGNOFF_VDD")
        quarter = None
        if os.environ.get("SIGNOFF_QUARTER") is not None:
            quarter = int(environment_number("SIGNOFF_QUARTER"))
        path = Path(environment("SIGNOFF_DIR")) / arguments.file
        waves = read_wrdata(path, Q_COLUMNS)
        reads = sum(row["op"] == "read" for row in rows)
        print(f"checking {reads} reads of {arguments.name} in {path} ({len(waves['time'])} points)")
        errors, margin, lines = check(rows, waves, vdd, quarter)
    except MeasureError as error:
        fail("read_check", error)

    for line in lines:
        print(line)
    print(f"bit_errors = {errors}")
    print(f"q_margin_mv = {margin * 1e3:.1f}")


if __name__ == "__main__":
    main()
