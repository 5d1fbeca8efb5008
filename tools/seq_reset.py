"""Sequencer reset test"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sram_seq.sv"
TESTBENCH = ROOT / "tests" / "sram_seq_reset_tb.sv"
FIGURES = ("checks", "failures", "unknown_outputs")

# The testbench makes 18 checks. Fewer means it stopped early.
LEAST_CHECKS = 18


class ResetTestError(RuntimeError):
    pass


def read_counts(text, names, least_checks, error):
    """Counts printed once each as 'name = N' by a testbench, with at least least_checks checks."""
    figures = {}
    for name in names:
        values = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(values) != 1:
            raise error(f"expected one '{name} = ...' line, found {len(values)}")
        if not re.fullmatch(r"[0-9]+", values[0].strip()):
            raise error(f"unreadable {name}: {values[0].strip()!r}")
        figures[name] = int(values[0])
    if figures["checks"] < least_checks:
        raise error(f"only {figures['checks']} of {least_checks} checks ran")
    return figures


def read_figures(text):
    """checks, failures and unknown_outputs from the testbench's output."""
    return read_counts(text, FIGURES, LEAST_CHECKS, ResetTestError)


def run(rtl, folder):
    """Compile the RTL with the reset testbench, run it and return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sram_seq_reset_tb.vvp"

    # Compile
    print(f"compiling {rtl} with the reset testbench", flush=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "sram_seq_reset_tb", "-o", str(image),
         str(rtl), str(TESTBENCH)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # Simulate
    print("running the reset testbench", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    print(simulated.stdout, end="", flush=True)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp failed:\n{simulated.stderr}")
    return simulated.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="sequencer RTL")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_reset")),
                        help="work folder")
    options = parser.parse_args(argv)
    try:
        read_figures(run(options.rtl.resolve(), options.folder))
    except (ResetTestError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
