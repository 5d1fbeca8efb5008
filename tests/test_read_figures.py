"""Figures of the sense and local-bitline margin benches, run on values whose answer is known."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def run_control(folder, script, settings):
    """Run one control include after the given settings. Returns (exit code, printed figures, output)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = ["figure test", "vdummy a 0 0", "rdummy a 0 1k", ".control", "set num_threads=1", "op"]
    lines += [f"set {name} = {value}" for name, value in settings.items()]
    lines += [".endc", f".include {BENCHES / script}"]
    lines += [".control", 'echo "sense_level = $sense_level"', 'echo "split_less = $split_less"', ".endc"]
    lines += [".end"]
    deck = folder / "figure_test.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder)})
    output = done.stdout + done.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", output)}
    return done.returncode, figures, output


def test_sense_levels_take_the_lower_level_and_the_smaller_split(tmp_path):
    print("checking the sense levels in both orders")
    for high_one, high_zero, split_one, split_zero in [(1.14, 1.12, 0.80, 0.78), (1.12, 1.14, 0.78, 0.80)]:
        code, figures, _ = run_control(tmp_path, "sense_levels.ctl", {
            "split_one": split_one, "split_zero": split_zero, "high_one": high_one, "high_zero": high_zero})
        assert code == 0
        assert figures["sense_level"] == pytest.approx(1.12)
        assert figures["split_less"] == pytest.approx(0.78)


def test_sense_figures_known_offset_and_margin(tmp_path):
    print("checking the offset sign and the margin")
    base = {"split_one": 0.80, "split_zero": 0.78, "split_less": 0.78, "sense_level": 1.12, "bisect_result": 1.07}
    code, figures, _ = run_control(tmp_path, "sense_figures.ctl", {**base, "favours_one": 1})
    assert code == 0
    assert figures["sa_offset_mv"] == pytest.approx(-50.0)
    assert figures["sense_margin_mv"] == pytest.approx(730.0)
    assert figures["split_one_mv"] == pytest.approx(800.0)
    assert figures["split_zero_mv"] == pytest.approx(780.0)
    code, figures, _ = run_control(tmp_path, "sense_figures.ctl", {**base, "favours_one": 0})
    assert code == 0
    assert figures["sa_offset_mv"] == pytest.approx(50.0)
    assert figures["sense_margin_mv"] == pytest.approx(730.0)


def test_lbl_figures_keep_the_higher_low_side(tmp_path):
    print("checking the local bitline margin in both orders")
    for lblb_max, lbl_max in [(0.009, 0.012), (0.012, 0.009)]:
        code, figures, _ = run_control(tmp_path, "lbl_figures.ctl", {
            "read_threshold": 0.523, "lblb_max": lblb_max, "lbl_max": lbl_max})
        assert code == 0
        assert figures["low_lbl_max_mv"] == pytest.approx(12.0)
        assert figures["lbl_margin_mv"] == pytest.approx(511.0)


def test_lbl_figures_negative_margin(tmp_path):
    print("checking a low side above the threshold")
    code, figures, _ = run_control(tmp_path, "lbl_figures.ctl", {
        "read_threshold": 0.2, "lblb_max": 0.3, "lbl_max": 0.05})
    assert code == 0
    assert figures["lbl_margin_mv"] == pytest.approx(-100.0)


@pytest.mark.parametrize("script, settings", [
    ("sense_levels.ctl", {"split_one": 0.8, "split_zero": 0.78, "high_one": 1.14}),
    ("sense_levels.ctl", {"split_one": 0.8, "split_zero": "x", "high_one": 1.14, "high_zero": 1.12}),
    ("sense_figures.ctl", {"split_one": 0.8, "split_zero": 0.78, "split_less": 0.78, "sense_level": 1.12,
                           "favours_one": 1}),
    ("sense_figures.ctl", {"split_one": 0.8, "split_zero": 0.78, "split_less": 0.78, "sense_level": "volts",
                           "favours_one": 1, "bisect_result": 1.07}),
    ("lbl_figures.ctl", {"read_threshold": 0.523, "lblb_max": 0.009}),
    ("lbl_figures.ctl", {"read_threshold": "none", "lblb_max": 0.009, "lbl_max": 0.012}),
])
def test_missing_or_garbled_input_fails(tmp_path, script, settings):
    print(f"checking that {script} rejects {settings}")
    code, _, output = run_control(tmp_path, script, settings)
    assert code != 0
    assert "Error: " in output
