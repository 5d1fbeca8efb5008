"""Wire capacitance of nets in an extracted netlist"""

import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))
import net_capacitance  # noqa: E402

DECK = """* array, extracted by Magic
.subckt array SAE1 WL0 VSS
X1 a SAE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 SAE1 VSS 2.5e-15
Cw1 SAE1 WL0 1.5f
Cw2 WL0
+ VSS 0.25e-15
C3 VSS SAE1 1e-15
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "array.spice"
    path.write_text(text)
    return path


def test_known_totals(tmp_path):
    print("summing a coupling on both nets and ground on one, in both node orders")
    total, to_ground = net_capacitance.totals(net_capacitance.read_capacitors(write(tmp_path, DECK)))
    assert total["SAE1"] == pytest.approx(5.0e-15)
    assert to_ground["SAE1"] == pytest.approx(3.5e-15)
    assert total["WL0"] == pytest.approx(1.75e-15)
    assert to_ground["WL0"] == pytest.approx(0.25e-15)


def test_units():
    print("reading values with and without a unit")
    assert net_capacitance.farads("57f") == pytest.approx(57e-15)
    assert net_capacitance.farads("1.2p") == pytest.approx(1.2e-12)
    assert net_capacitance.farads("3.1e-16") == pytest.approx(0.31e-15)


def test_garbled_value_fails(tmp_path):
    print("a capacitor value that is no number must fail")
    with pytest.raises(ValueError):
        net_capacitance.read_capacitors(write(tmp_path, ".subckt a X VSS\nC1 X VSS big\n.ends\n"))


def test_netlist_without_capacitors_fails(tmp_path):
    print("a netlist with no capacitor must fail")
    with pytest.raises(ValueError):
        net_capacitance.read_capacitors(write(tmp_path, ".subckt a X VSS\n.ends\n"))


def test_missing_input_fails(tmp_path):
    print("a missing netlist and an unknown net must fail")
    missing = subprocess.run([sys.executable, str(TOOLS / "net_capacitance.py"), str(tmp_path / "none.spice"), "SAE1"],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    unknown = subprocess.run([sys.executable, str(TOOLS / "net_capacitance.py"), str(write(tmp_path, DECK)), "SAE9"],
                             capture_output=True, text=True)
    assert unknown.returncode != 0
    assert "SAE9" in unknown.stderr
