"""Cell probe at the end of a run, on logs whose answer is known"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cell_check  # noqa: E402
from measure import MeasureError  # noqa: E402

PROBES = [(31, 0, 1), (31, 1, 0), (0, 7, 1)]


def log(levels):
    return "".join(f"cell_{address}_{bit}          =  {level:e}\n" for (address, bit, _), level in zip(PROBES, levels))


def test_every_cell_holding_its_level():
    errors, margin, lines = cell_check.check(PROBES, log([1.08, 0.0, 1.05]), 1.08)
    assert errors == 0 and lines == []
    assert margin == pytest.approx(0.51)


def test_lost_cells_are_counted_either_way():
    # a 1 read low and a 0 read high each count once
    errors, _, lines = cell_check.check(PROBES, log([0.1, 1.0, 1.05]), 1.08)
    assert errors == 2 and len(lines) == 2
    errors, _, _ = cell_check.check(PROBES, log([1.08, 1.0, 1.05]), 1.08)
    assert errors == 1


def test_level_near_half_supply_sets_the_margin():
    errors, margin, _ = cell_check.check(PROBES, log([0.56, 0.0, 1.08]), 1.08)
    assert errors == 0
    assert margin == pytest.approx(0.02)


@pytest.mark.parametrize("text", [
    "cell_31_0 = 1.0\ncell_31_1 = 0.0\n",                                   # one missing
    "cell_31_0 = 1.0\ncell_31_0 = 1.0\ncell_31_1 = 0.0\ncell_0_7 = 1.0\n",  # twice
    "cell_31_0 = failed\ncell_31_1 = 0.0\ncell_0_7 = 1.0\n",                # garbled
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        cell_check.check(PROBES, text, 1.08)


def test_project_probe_list_matches_the_preset():
    probes = cell_check.read_probes(ROOT / "benches" / "stim" / "wakeup_cells.csv")
    assert len(probes) == 256
    # address 5 holds 0x45 = 0b01000101
    byte = sum(expected << bit for address, bit, expected in probes if address == 5)
    assert byte == 0x45


def test_garbled_probe_list_fails(tmp_path):
    path = tmp_path / "x_cells.csv"
    path.write_text("address,bit,node,expected\n5,0,xdut.n,2\n")
    with pytest.raises(MeasureError):
        cell_check.read_probes(path)
    path.write_text("address,bit,expected\n5,0,1\n")
    with pytest.raises(MeasureError):
        cell_check.read_probes(path)


def test_main_fails_without_log(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cell_check.py"), "wakeup"], cwd=ROOT,
                          capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_VDD": "1.08", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "does not exist" in done.stderr
