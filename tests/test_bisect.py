"""Threshold bisection of the cell margin benches, run on decks whose threshold is known."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BISECT = Path(__file__).resolve().parents[1] / "benches" / "bisect.ctl"

# A DC level against a fixed reference: the trial passes while the level is below it.
LEVEL_CIRCUIT = """
.param level = 0
vlevel a 0 {level}
rlevel a 0 1k
vref ref 0 0.3137
rref ref 0 1k
.tran 1n 10n
"""

# A source of amplitude A charging 1 pF through 1 kOhm: at t = RC the node is at A (1 - 1/e),
# so it stays below 0.5 V up to A = 0.5 / (1 - 1/e) = 0.79100.
RC_CIRCUIT = """
.param amplitude = 0
vstep in 0 pwl(0 0 1p {amplitude})
rcharge in c 1k
ccharge c 0 1p
.ic v(c)=0
.options reltol=1e-6
.tran 1p 3n
"""

SETTINGS = {
    "bisect_param": "level",
    "bisect_low": "-0.25",
    "bisect_high": "0.55",
    "bisect_steps": "12",
    "bisect_trial": '"v(ref) - v(a)"',
    "bisect_at": "5n",
}


def run_bisection(folder, circuit, settings, inline=False):
    """Run the bisection on a deck built as the benches build theirs. Returns (exit code, output, result)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = ["bisection test", circuit, ".control", "set num_threads=1"]
    lines += [f"set {name} = {value}" for name, value in settings.items()]
    lines += [".endc"]
    # The signoff tool reads included files into the deck; plain ngspice includes them itself.
    lines += [BISECT.read_text()] if inline else [f".include {BISECT}"]
    lines += [".control", 'echo "bisect_result = $bisect_result"', ".endc", ".end"]
    deck = folder / "bisect_test.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder)})
    output = done.stdout + done.stderr
    found = re.findall(r"(?m)^bisect_result = (\S+)\s*$", output)
    result = float(found[-1]) if found and re.fullmatch(r"[-+.\deE]+", found[-1]) else None
    print(f"exit {done.returncode}, result {result}")
    return done.returncode, output, result


def assert_fails(code, output, result):
    assert result is None, f"a figure was left behind: {result}"
    assert code != 0, "ngspice exited normally"
    assert re.search(r"(?m)^Error: bisection", output), output[-2000:]


@pytest.mark.parametrize("inline", [False, True], ids=["included", "inlined"])
def test_level_threshold(tmp_path, inline):
    code, output, result = run_bisection(tmp_path, LEVEL_CIRCUIT, SETTINGS, inline)
    resolution = 0.8 / 2 ** 12
    assert code == 0, output[-2000:]
    assert result is not None
    assert 0.3137 - resolution <= result <= 0.3137


def test_step_count_sets_resolution(tmp_path):
    code, output, result = run_bisection(tmp_path, LEVEL_CIRCUIT, SETTINGS | {"bisect_steps": "3"})
    assert code == 0, output[-2000:]
    assert result == pytest.approx(0.25)
    assert len(re.findall(r"(?m)^bisection step \d+:", output)) == 3


@pytest.mark.parametrize("time_ns", [1, 2])
def test_transient_threshold_at_the_given_time(tmp_path, time_ns):
    settings = SETTINGS | {"bisect_param": "amplitude", "bisect_low": "0", "bisect_high": "1.5",
                           "bisect_trial": '"0.5 - v(c)"', "bisect_at": f"{time_ns}n"}
    code, output, result = run_bisection(tmp_path, RC_CIRCUIT, settings)
    assert code == 0, output[-2000:]
    assert result == pytest.approx(0.5 / (1 - math.exp(-time_ns)), abs=2e-3)


def test_negative_threshold(tmp_path):
    circuit = LEVEL_CIRCUIT.replace("vref ref 0 0.3137", "vref ref 0 -0.1234")
    code, output, result = run_bisection(tmp_path, circuit, SETTINGS)
    assert code == 0, output[-2000:]
    assert -0.1234 - 0.8 / 2 ** 12 <= result <= -0.1234


@pytest.mark.parametrize("reference", [0.3137, -0.1234])
def test_source_threshold(tmp_path, reference):
    circuit = LEVEL_CIRCUIT.replace("vref ref 0 0.3137", f"vref ref 0 {reference}")
    settings = SETTINGS | {"bisect_param": "level_source", "bisect_source": "vlevel"}
    code, output, result = run_bisection(tmp_path, circuit, settings)
    assert code == 0, output[-2000:]
    assert reference - 0.8 / 2 ** 12 <= result <= reference
    assert "Reset re-loads" not in output


def test_missing_source_fails(tmp_path):
    settings = SETTINGS | {"bisect_source": "vnowhere"}
    assert_fails(*run_bisection(tmp_path, LEVEL_CIRCUIT, settings))


def test_swapped_sign_fails(tmp_path):
    assert_fails(*run_bisection(tmp_path, LEVEL_CIRCUIT, SETTINGS | {"bisect_trial": '"v(a) - v(ref)"'}))


def test_threshold_above_range_fails(tmp_path):
    circuit = LEVEL_CIRCUIT.replace("vref ref 0 0.3137", "vref ref 0 0.9")
    assert_fails(*run_bisection(tmp_path, circuit, SETTINGS))


def test_threshold_below_range_fails(tmp_path):
    circuit = LEVEL_CIRCUIT.replace("vref ref 0 0.3137", "vref ref 0 -0.5")
    assert_fails(*run_bisection(tmp_path, circuit, SETTINGS))


@pytest.mark.parametrize("missing", sorted(SETTINGS))
def test_missing_setting_fails(tmp_path, missing):
    settings = {name: value for name, value in SETTINGS.items() if name != missing}
    assert_fails(*run_bisection(tmp_path, LEVEL_CIRCUIT, settings))


@pytest.mark.parametrize("name, value", [("bisect_low", "x"), ("bisect_high", "0,55"), ("bisect_steps", "ten"),
                                         ("bisect_steps", "2.5"), ("bisect_steps", "0"), ("bisect_high", "-0.5")])
def test_garbled_setting_fails(tmp_path, name, value):
    assert_fails(*run_bisection(tmp_path, LEVEL_CIRCUIT, SETTINGS | {name: value}))


def test_trial_outside_the_run_fails(tmp_path):
    assert_fails(*run_bisection(tmp_path, LEVEL_CIRCUIT, SETTINGS | {"bisect_at": "50n"}))


def test_unknown_node_fails(tmp_path):
    assert_fails(*run_bisection(tmp_path, LEVEL_CIRCUIT, SETTINGS | {"bisect_trial": '"v(ref) - v(nowhere)"'}))
