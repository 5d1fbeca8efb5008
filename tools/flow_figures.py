"""Sequencer flow figures"""

import argparse
import math
import re
import sys
from pathlib import Path

INTEGER = re.compile(r"[0-9]+")
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")

# OpenSTA reports an unconstrained design with slack of about 1e30
LARGEST_SLACK_NS = 1e3


class FigureError(ValueError):
    pass


def read_value(text, name, pattern, source):
    """The value of the single line 'name = value' in text."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(values) != 1:
        raise FigureError(f"{source}: expected one '{name} = ...' line, found {len(values)}")
    value = values[0].strip()
    if not pattern.fullmatch(value):
        raise FigureError(f"{source}: unreadable {name}: {value!r}")
    return value


def read_route(text, source="route check"):
    """Violations of the routed design, from the log of flow/extract.tcl."""
    open_nets = int(read_value(text, "open_nets", INTEGER, source))
    if open_nets:
        raise FigureError(f"{source}: {open_nets} nets have no wires")
    return int(read_value(text, "route_violations", INTEGER, source))


def read_slack(text, source):
    """Setup and hold slack in ns, from the log of flow/timing.tcl at one corner."""
    slack = {}
    for check in ("setup", "hold"):
        value = float(read_value(text, f"{check}_slack_ns", NUMBER, source))
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise FigureError(f"{source}: {check} slack of {value} ns, so no path is timed")
        slack[check] = value
    return slack


def worst_slack(by_corner):
    """Least setup and hold slack over the corners, each with the corner that set it."""
    if not by_corner:
        raise FigureError("no corner was timed")
    worst = {}
    for check in ("setup", "hold"):
        corner = min(by_corner, key=lambda name: by_corner[name][check])
        worst[check] = (by_corner[corner][check], corner)
    return worst


def read_log(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="log of flow/extract.tcl")
    parser.add_argument("--timing", required=True, action="append", metavar="CORNER=LOG",
                        help="log of flow/timing.tcl at one corner")
    options = parser.parse_args(argv)

    try:
        # Read each corner
        by_corner = {}
        for entry in options.timing:
            corner, separator, path = entry.partition("=")
            if not separator or not corner or not path:
                raise FigureError(f"--timing {entry}: expected CORNER=LOG")
            if corner in by_corner:
                raise FigureError(f"corner {corner} given twice")
            by_corner[corner] = read_slack(read_log(path), path)
            print(f"{corner}: setup slack {by_corner[corner]['setup']:.4f} ns, "
                  f"hold slack {by_corner[corner]['hold']:.4f} ns")

        # Take the worst corner and the route check
        worst = worst_slack(by_corner)
        violations = read_route(read_log(options.route), options.route)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"route_violations = {violations}")
    print(f"worst setup at {worst['setup'][1]}, worst hold at {worst['hold'][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
