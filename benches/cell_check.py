#!/usr/bin/env python3
# Stored level of every cell at the end of a run

import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, environment, environment_number, fail  # noqa: E402

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


def read_probes(path):
    """Return (address, bit, expected level) of every probed cell, from a generated csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist; run python3 tools/stimulus.py")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["address", "bit", "node", "expected"]:
        raise MeasureError(f"{path}: unexpected header {reader.fieldnames}")
    probes = []
    for number, row in enumerate(reader, start=1):
        try:
            probe = (int(row["address"]), int(row["bit"]), int(row["expected"]))
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: row {number} is garbled: {row}") from None
        if probe[2] not in (0, 1):
            raise MeasureError(f"{path}: row {number} expects the level {probe[2]}")
        probes.append(probe)
    if not probes:
        raise MeasureError(f"{path}: no cells")
    return probes


def check(probes, log_text, vdd):
    """Return (wrong cells, smallest distance from half supply in V, report lines)."""
    threshold = vdd / 2
    errors = 0
    margin = None
    lines = []
    for address, bit, expected in probes:
        name = f"cell_{address}_{bit}"
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log_text, re.M)
        if len(found) != 1:
            raise MeasureError(f"expected one '{name} = ...' line in the run's log, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise MeasureError(f"unreadable {name}: {found[0]!r}")
        level = float(found[0])
        margin = abs(level - threshold) if margin is None else min(margin, abs(level - threshold))
        if int(level > threshold) != expected:
            errors += 1
            lines.append(f"cell of address 0x{address:02x} bit {bit}: {level:.3f} V, expected {expected}")
    return errors, margin, lines


def main():
    parser = argparse.ArgumentParser(description="Count cells that lost their stored level in a run.")
    parser.add_argument("name", help="schedule name, as in benches/stim/NAME_cells.csv")
    parser.add_argument("--stim", default="benches/stim", help="stimulus folder (default benches/stim)")
    parser.add_argument("--log", default="run.log", help="ngspice output in the run folder (default run.log)")
    arguments = parser.parse_args()

    try:
        probes = read_probes(Path(arguments.stim) / f"{arguments.name}_cells.csv")
        vdd = environment_number("SIGNOFF_VDD")
        path = Path(environment("SIGNOFF_DIR")) / arguments.log
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
        print(f"checking the stored level of {len(probes)} cells in {path}")
        errors, margin, lines = check(probes, path.read_text(errors="replace"), vdd)
    except MeasureError as error:
        fail("cell_check", error)

    for line in lines:
        print(line)
    print(f"bit_errors = {errors}")
    print(f"cell_margin_mv = {margin * 1e3:.1f}")


if __name__ == "__main__":
    main()
