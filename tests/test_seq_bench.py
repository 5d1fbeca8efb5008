"""Sequencer bench around the macro model"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import seq_bench  # noqa: E402

RTL = ROOT / "rtl" / "sram_seq.sv"
MODEL = ROOT / "model" / "sram32x8_model.sv"
LAST_WAKE_COUNT = "localparam logic [2:0] LastWakeCount = 3'd7;"


def run_figures(rtl, folder, parameters=()):
    text = seq_bench.run(rtl, folder, parameters)
    return text, seq_bench.read_figures(text)


def patched_rtl(folder, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    patched = folder / "sram_seq_patched.sv"
    patched.write_text(text.replace(old, new))
    return patched


def test_clean_rtl_passes_every_check(tmp_path):
    text, figures = run_figures(RTL, tmp_path)
    assert figures == {"checks": seq_bench.LEAST_CHECKS, "failures": 0}
    assert "access time = 2.084 ns" in text
    assert "ERROR" not in text


def test_wake_up_one_edge_early_is_counted(tmp_path):
    # iso and ready fail at the seventh edge of each of the five wake-ups, and Q
    # too after the cut read, where it already shows the unknown byte. The read
    # offered at that edge does not start, because iso was still high before it.
    rtl = patched_rtl(tmp_path, LAST_WAKE_COUNT, LAST_WAKE_COUNT.replace("3'd7", "3'd6"))
    text, figures = run_figures(rtl, tmp_path)
    assert figures == {"checks": seq_bench.LEAST_CHECKS, "failures": 11}
    assert text.count("edge 7 at") == 11
    assert "iso = 0, expected 1" in text


def test_reset_into_low_energy_mode_is_counted(tmp_path):
    rtl = patched_rtl(tmp_path, "            le       <= 1'b0;\n", "            le       <= 1'b1;\n")
    text, figures = run_figures(rtl, tmp_path)
    assert figures["failures"] > 0
    assert "power-up at" in text and "le = 1, expected 0" in text


def test_overridden_access_time_moves_the_read_checks(tmp_path):
    # TQ up by 1 ns moves Q by 1 ns, and the bench samples around the new time
    text, figures = run_figures(RTL, tmp_path, ["TQ=1.139"])
    assert "access time = 3.084 ns" in text
    assert figures["failures"] == 0


def test_access_longer_than_the_cycle_is_counted(tmp_path):
    # The end of an access moves to 8.649 ns, past the next edge at 8 ns
    text, figures = run_figures(RTL, tmp_path, ["TRecover=7.0"])
    assert "ERROR timing violation" in text
    assert figures["failures"] > 0


def test_model_parameters_are_set_at_its_own_root(tmp_path):
    probe = tmp_path / "probe.sv"
    probe.write_text("`timescale 1ns / 1ps\n"
                     "module probe;\n"
                     "    initial #1 $display(\"TAccess = %.3f\", sram32x8_model.TAccess);\n"
                     "endmodule\n")
    image = tmp_path / "probe.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-s", "sram32x8_model", "-s", "probe",
         "-P", "sram32x8_model.TSense=0.5", "-o", str(image), str(RTL), str(MODEL), str(probe)],
        capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stderr, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert "TAccess = 2.257" in run.stdout


def test_main_fails_on_rtl_that_does_not_compile(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module sram_seq (input logic clk);\n")
    assert seq_bench.main(["--rtl", str(broken), "--folder", str(tmp_path)]) == 1


def test_main_fails_on_a_garbled_parameter(tmp_path):
    assert seq_bench.main(["--folder", str(tmp_path), "--parameter", "TQ=fast"]) == 1


def test_main_prints_the_figures_last(tmp_path, capsys):
    assert seq_bench.main(["--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == [f"checks = {seq_bench.LEAST_CHECKS}", "failures = 0"]


def test_figures_are_read():
    text = "random accesses\nchecks = 4445\nfailures = 3\n"
    assert seq_bench.read_figures(text) == {"checks": 4445, "failures": 3}


@pytest.mark.parametrize("text", [
    "",
    "checks = 4445\n",
    "failures = 0\n",
    "FAIL watchdog at 2000000.000 ns\nfailures = 1\n",
    "checks = 4445\nfailures = x\n",
    "checks = 4445\nfailures = -1\n",
    "checks = 4445\nfailures = 0\nfailures = 0\n",
    "checks = 12\nfailures = 0\n",
])
def test_missing_garbled_or_short_output_fails(text):
    with pytest.raises(seq_bench.BenchError):
        seq_bench.read_figures(text)
