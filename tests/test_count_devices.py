"""Transistor count through the hierarchy"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import count_devices  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return path


def test_known_hierarchy(tmp_path):
    print("counting a two-level hierarchy with a continued line")
    path = write(tmp_path, """* cells
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u $ comment sg13_lv_nmos
.ends
.subckt pair A Y VDD VSS
x1 A m VDD VSS inv
x2 m
+ Y VDD VSS inv
XD VSS m VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
""")
    subcircuits = count_devices.read_subcircuits([path])
    memo = {}
    assert count_devices.count("pair", subcircuits, memo) == 5
    assert memo["inv"] == 2


def test_missing_subcircuit_fails(tmp_path):
    print("a reference to an unknown subcircuit must fail")
    path = write(tmp_path, ".subckt top A\nx1 A nothing\n.ends\n")
    with pytest.raises(SystemExit):
        count_devices.count("top", count_devices.read_subcircuits([path]), {})


def test_macro_core_is_counted():
    print("counting the macro core")
    files = sorted((count_devices.ROOT / "cells").glob("*.sp")) + sorted((count_devices.ROOT / "cells" / "levels").glob("*.sp"))
    subcircuits = count_devices.read_subcircuits(files)
    memo = {}
    total = count_devices.count("core", subcircuits, memo)
    # 16 columns of 16 cells of 6, four block peripheries of 9, precharge, write driver and
    # sense amplifier, and the replica column of 16 tied cells and four peripheries of 11
    assert memo["array"] == 16 * (4 * (4 * 6 + 9) + 3 + 12 + 11) + 4 * (4 * 6 + 11) + 3
    assert total > memo["array"]
