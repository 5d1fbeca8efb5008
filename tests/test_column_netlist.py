"""The flat column netlist: names as the extraction gives them, and the committed file current."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import column_netlist  # noqa: E402


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_known_flattening(tmp_path):
    print("flattening a two-level column")
    write(tmp_path, "leaf.sp", """* leaf
.subckt leaf A Y VSS
XN1 Y A mid VSS sg13_lv_nmos w=1u l=0.13u $ first of the stack
XN2 mid A VSS VSS sg13_lv_nmos w=2u
+ l=0.13u
.ends
""")
    source = write(tmp_path, "top.sp", """* top
.include leaf.sp
.subckt column IN OUT VSS
xb0 IN n1 VSS leaf
xb1 n1 OUT VSS leaf
.ends
""")
    devices = column_netlist.flatten("column", column_netlist.read_subcircuits(source), ["IN", "OUT", "VSS"])
    assert [(name, nodes) for name, nodes, *_ in devices] == [
        ("xb0_XN1", ["n1", "IN", "xb0_mid", "VSS"]),
        ("xb0_XN2", ["xb0_mid", "IN", "VSS", "VSS"]),
        ("xb1_XN1", ["OUT", "n1", "xb1_mid", "VSS"]),
        ("xb1_XN2", ["xb1_mid", "n1", "VSS", "VSS"]),
    ]
    assert devices[0][3:] == (["w=1u", "l=0.13u"], "first of the stack")
    assert devices[1][3] == ["w=2u", "l=0.13u"]


def test_missing_subcircuit_fails(tmp_path):
    print("an instance of an unknown block must fail")
    source = write(tmp_path, "top.sp", ".subckt column A\nx1 A nothing\n.ends\n")
    with pytest.raises(column_netlist.NetlistError, match="no subcircuit nothing"):
        column_netlist.flatten("column", column_netlist.read_subcircuits(source), ["A"])


def test_wrong_port_count_fails(tmp_path):
    print("an instance with a net too few must fail")
    source = write(tmp_path, "top.sp", ".subckt leaf A B\nXN A B A A sg13_lv_nmos w=1u l=1u\n.ends\n"
                                       ".subckt column A\nx1 A leaf\n.ends\n")
    with pytest.raises(column_netlist.NetlistError, match="1 nets for the 2 ports"):
        column_netlist.flatten("column", column_netlist.read_subcircuits(source), ["A"])


def test_committed_column_is_current():
    print("comparing cells/column.sp with a fresh flattening of the leaves")
    text, count = column_netlist.column_text(column_netlist.SOURCE)
    assert count == 4 * (4 * 6 + 9) + 3 + 12 + 11
    assert column_netlist.TARGET.read_text() == text
    assert " xb3_x3_q xb3_x3_qb " in text


def test_committed_array_is_current():
    print("comparing cells/levels/array.sp with a fresh flattening of the core's leaves")
    source, target, title = column_netlist.DRAWN["array"]
    text, count = column_netlist.column_text(source, "array", title)
    assert count == 16 * (4 * (4 * 6 + 9) + 3 + 12 + 11) + 4 * (4 * 6 + 11) + 3
    assert target.read_text() == text
    assert " xcol15_xb3_x3_q xcol15_xb3_x3_qb " in text
    assert " RRBL xrep_xr3_lbl RWLBR3 " in text
