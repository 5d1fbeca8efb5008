"""Sequencer RTL in Icarus"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sram_seq.sv", ROOT / "tests" / "sram_seq_tb.sv"]
FIGURES = ("checks", "failures", "unknown_outputs")

# The testbench makes 91 checks. Fewer means it stopped early.
LEAST_CHECKS = 91

FIGURE_LINE = re.compile(r"(\w+) = (\S+)")


def read_figures(text, names=FIGURES):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match and match[1] in names:
            if not re.fullmatch(r"\d+", match[2]):
                raise ValueError(f"unreadable figure: {line.strip()}")
            figures[match[1]] = int(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return figures


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")

    # Compile the RTL with its testbench
    image = tmp_path_factory.mktemp("sram_seq") / "sram_seq_tb.vvp"
    print("compiling the sequencer testbench")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "sram_seq_tb", "-o", str(image),
         *map(str, SOURCES)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr

    # Run it
    print("running the sequencer testbench")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_bench_passes(bench_output):
    figures = read_figures(bench_output)
    assert figures["failures"] == 0
    assert figures["checks"] >= LEAST_CHECKS


def test_no_unknown_output_after_reset(bench_output):
    assert read_figures(bench_output)["unknown_outputs"] == 0


def test_figures_are_read():
    text = "accesses\nchecks = 91\nfailures = 2\nunknown_outputs = 0\n"
    assert read_figures(text) == {"checks": 91, "failures": 2, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "",
    "checks = 91\nfailures = 0\n",
    "checks = 91\nfailures = x\nunknown_outputs = 0\n",
    "checks = 91\nfailures = -1\nunknown_outputs = 0\n",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        read_figures(text)
