#!/usr/bin/env python3
# Wire capacitance of nets in an extracted netlist

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([afpnum]?)f?$", re.I)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_capacitors(path):
    """Capacitors of a netlist as (node, node, farads), continuation lines joined."""
    text = Path(path).read_text().replace("\n+", " ")
    capacitors = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("$")[0].split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}:{number}: capacitor with no value")
        capacitors.append((words[1], words[2], farads(words[3])))
    if not capacitors:
        raise ValueError(f"{path}: no capacitor")
    return capacitors


def totals(capacitors, ground="VSS"):
    """Total and ground capacitance of every net; a coupling counts fully on both nets."""
    total, to_ground = Counter(), Counter()
    for first, second, value in capacitors:
        total[first] += value
        total[second] += value
        if second == ground:
            to_ground[first] += value
        if first == ground:
            to_ground[second] += value
    return total, to_ground


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args()

    print(f"net_capacitance.py: reading {args.netlist}")
    total, to_ground = totals(read_capacitors(args.netlist), args.ground)
    missing = [net for net in args.nets if net not in total]
    if missing:
        sys.exit(f"net_capacitance.py: no capacitor on {' '.join(missing)}")
    for net in args.nets:
        print(f"{net:16s} total {total[net] * 1e15:8.2f} fF   to {args.ground} {to_ground[net] * 1e15:8.2f} fF")


if __name__ == "__main__":
    main()
