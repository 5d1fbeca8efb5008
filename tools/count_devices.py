#!/usr/bin/env python3
# Transistor count of a subcircuit, through the hierarchy

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_DEVICE = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)


def read_subcircuits(paths):
    subcircuits, name = {}, None
    for path in paths:
        text = Path(path).read_text().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                subcircuits[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0].lower() == "x":
                cell = [word for word in words[1:] if "=" not in word][-1]
                subcircuits[name].append(cell.lower())
    return subcircuits


def count(name, subcircuits, memo):
    if KIT_DEVICE.match(name):
        return 1
    if name not in subcircuits:
        raise SystemExit(f"no subcircuit {name}")
    if name not in memo:
        memo[name] = sum(count(cell, subcircuits, memo) for cell in subcircuits[name])
    return memo[name]


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "core"
    files = sorted((ROOT / "cells").glob("*.sp")) + sorted((ROOT / "cells" / "levels").glob("*.sp"))
    subcircuits = read_subcircuits(files)
    memo = {}
    total = count(top.lower(), subcircuits, memo)
    for name in sorted(memo):
        print(f"{name:16s} {memo[name]:6d}")
    print(f"transistors in {top} = {total}")


if __name__ == "__main__":
    main()
