"""Sequencer reset test"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import seq_reset  # noqa: E402

RTL = ROOT / "rtl" / "sram_seq.sv"
LE_RESET = "            le       <= 1'b0;\n"


def run_figures(rtl, folder):
    return seq_reset.read_figures(seq_reset.run(rtl, folder))


def test_clean_rtl_has_no_unknown_output(tmp_path):
    figures = run_figures(RTL, tmp_path)
    assert figures == {"checks": seq_reset.LEAST_CHECKS, "failures": 0, "unknown_outputs": 0}


def test_register_without_reset_is_counted(tmp_path):
    # le left out of reset is unknown at the check before the first edge, at the
    # three edges in reset and at the release, and loads ~fast at the next edge
    text = RTL.read_text()
    assert text.count(LE_RESET) == 1
    faulty = tmp_path / "sram_seq_le_unreset.sv"
    faulty.write_text(text.replace(LE_RESET, ""))
    figures = run_figures(faulty, tmp_path)
    assert figures["unknown_outputs"] == 5


def test_main_fails_on_rtl_that_does_not_compile(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module sram_seq (input logic clk);\n")
    assert seq_reset.main(["--rtl", str(broken), "--folder", str(tmp_path)]) == 1


def test_main_passes_on_clean_rtl(tmp_path, capsys):
    assert seq_reset.main(["--folder", str(tmp_path)]) == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out


def test_figures_are_read():
    text = "reset while active\nchecks = 18\nfailures = 1\nunknown_outputs = 3\n"
    assert seq_reset.read_figures(text) == {"checks": 18, "failures": 1, "unknown_outputs": 3}


@pytest.mark.parametrize("text", [
    "",
    "checks = 18\nfailures = 0\n",
    "checks = 18\nfailures = 0\nunknown_outputs = x\n",
    "checks = 18\nfailures = 0\nunknown_outputs = -1\n",
    "checks = 18\nfailures = 0\nunknown_outputs = 0\nunknown_outputs = 0\n",
    "checks = 4\nfailures = 0\nunknown_outputs = 0\n",
])
def test_missing_garbled_or_short_output_fails(text):
    with pytest.raises(seq_reset.ResetTestError):
        seq_reset.read_figures(text)
