"""Sequencer bench around the macro model"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from seq_reset import read_counts  # noqa: E402

RTL = ROOT / "rtl" / "sram_seq.sv"
MODEL = ROOT / "model" / "sram32x8_model.sv"
TESTBENCH = ROOT / "tests" / "sram32x8_model_tb.sv"
TOP = "sram32x8_model_tb"
FIGURES = ("checks", "failures")

# The testbench makes 4,445 checks. Fewer means it stopped early.
LEAST_CHECKS = 4445


class BenchError(RuntimeError):
    pass


def read_figures(text):
    """checks and failures from the testbench's output."""
    return read_counts(text, FIGURES, LEAST_CHECKS, BenchError)


def run(rtl, folder, parameters=()):
    """Compile the RTL, the model and the testbench, run them and return the output.

    parameters holds NAME=VALUE overrides of the testbench's parameters, which it
    passes down to the model.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"

    # Compile
    overrides = []
    for parameter in parameters:
        if not re.fullmatch(r"[A-Za-z]\w*=[-+0-9.eE]+", parameter):
            raise BenchError(f"unreadable parameter override: {parameter!r}")
        overrides.append(f"-P{TOP}.{parameter}")
    print(f"compiling {rtl} with the model and its testbench", flush=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-s", TOP, *overrides, "-o", str(image),
         str(rtl), str(MODEL), str(TESTBENCH)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    if compiled.stderr.strip():
        raise BenchError(f"iverilog warned:\n{compiled.stderr}")

    # Simulate
    print("running the testbench", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (folder / f"{TOP}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed:\n{simulated.stdout}{simulated.stderr}")
    return simulated.stdout


def report(text):
    """Print the testbench's output with its figures last."""
    figures = read_figures(text)
    figure_line = re.compile(rf"^({'|'.join(FIGURES)}) = ")
    for line in text.splitlines():
        if not figure_line.match(line):
            print(line)
    print(f"checks = {figures['checks']}")
    print(f"failures = {figures['failures']}", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="sequencer RTL")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_bench")),
                        help="work folder")
    parser.add_argument("--parameter", action="append", default=[], metavar="NAME=VALUE",
                        help="override a model parameter (ns, pJ, uA)")
    options = parser.parse_args(argv)
    try:
        report(run(options.rtl.resolve(), options.folder, options.parameter))
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
