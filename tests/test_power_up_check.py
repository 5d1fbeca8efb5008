"""Wordline check of the power-up bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "power_up_check.py"
VDD = 1.2
LINES = [f"v(xdut.xcore.wl{row})" for row in range(16)] + [
    "v(xdut.xcore.rwl)", "v(xdut.xcore.wwl0)", "v(xdut.xcore.wwl1)"]
GRID = np.linspace(0.0, 300e-9, 3001)


def bump(centre_ns, height, width_ns=4.0):
    """A triangle of the given height at centre_ns."""
    return height * np.clip(1 - np.abs(GRID * 1e9 - centre_ns) / (width_ns / 2), 0, None)


def waves(release_ns=150.0, rstn_high=VDD, bumps=()):
    """RSTN rising at release_ns, VDD ramped over 100 ns, every line at 0 V but the bumps."""
    edge = [0, release_ns - 0.05, release_ns + 0.05, 300]
    data = {"v(rstn)": np.interp(GRID * 1e9, edge, [0, 0, rstn_high, rstn_high]),
            "v(vdd)": np.interp(GRID * 1e9, [0, 100, 300], [0, VDD, VDD])}
    for name in LINES:
        data[name] = np.zeros_like(GRID)
    for name, centre_ns, height in bumps:
        data[name] = data[name] + bump(centre_ns, height)
    return data


def write_lines(folder, data, drop=(), garble=False):
    names = ["time"] + [name for name in data if name not in drop]
    columns = [GRID] + [data[name] for name in names[1:]]
    with open(folder / "lines.txt", "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for index, row in enumerate(zip(*columns)):
            text = " " + " ".join(f"{value: .8e}" for value in row) + " \n"
            if garble and index == 500:
                text = text.replace("e", "x", 1)
            handle.write(text)


def run_check(folder, vdd=VDD, drop_environment=()):
    env = dict(os.environ)
    env.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)})
    for name in drop_environment:
        env.pop(name, None)
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    print(result.stdout + result.stderr)
    return result


def peak(result):
    assert result.returncode == 0
    return float(re.search(r"^wl_peak_mv = (\S+)$", result.stdout, re.M).group(1))


def test_peak_before_the_release_only(tmp_path):
    print("a 80 mV bump on WL3 before RSTN rises, and a larger one on WWL1 after")
    write_lines(tmp_path, waves(bumps=[("v(xdut.xcore.wl3)", 40.0, 0.08), ("v(xdut.xcore.wwl1)", 200.0, 0.3)]))
    result = run_check(tmp_path)
    assert peak(result) == pytest.approx(80.0, abs=0.5)
    assert "v(xdut.xcore.wl3)" in result.stdout
    assert "150.00 ns" in result.stdout


@pytest.mark.parametrize("first, second", [(0.05, 0.07), (0.07, 0.05)])
def test_highest_line_in_both_orders(tmp_path, first, second):
    print(f"WL0 peaks at {first * 1e3:.0f} mV and WWL0 at {second * 1e3:.0f} mV")
    write_lines(tmp_path, waves(bumps=[("v(xdut.xcore.wl0)", 30.0, first), ("v(xdut.xcore.wwl0)", 60.0, second)]))
    result = run_check(tmp_path)
    assert peak(result) == pytest.approx(70.0, abs=0.5)
    winner = "v(xdut.xcore.wwl0)" if second > first else "v(xdut.xcore.wl0)"
    assert winner in result.stdout


def test_line_rising_into_the_release_counts_up_to_it(tmp_path):
    print("the replica wordline ramps to 400 mV across the release at 150 ns")
    data = waves()
    data["v(xdut.xcore.rwl)"] = np.interp(GRID * 1e9, [0, 140, 160, 300], [0, 0, 0.4, 0.4])
    write_lines(tmp_path, data)
    assert peak(run_check(tmp_path)) == pytest.approx(200.0, abs=2.0)


def test_release_threshold_follows_vdd(tmp_path):
    print("RSTN reaching 0.62 V counts as high at 1.2 V and not at 1.32 V")
    write_lines(tmp_path, waves(rstn_high=0.62, bumps=[("v(xdut.xcore.wl7)", 200.0, 0.1)]))
    assert peak(run_check(tmp_path)) == pytest.approx(0.0, abs=0.5)
    assert run_check(tmp_path, vdd=1.32).returncode != 0


@pytest.mark.parametrize("case", ["missing line", "rstn never rises", "rstn high at start", "garbled",
                                  "no file", "no vdd"])
def test_bad_input_fails(tmp_path, case):
    print(f"bad input: {case}")
    data = waves()
    if case == "rstn never rises":
        data["v(rstn)"] = np.zeros_like(GRID)
    if case == "rstn high at start":
        data["v(rstn)"] = np.full_like(GRID, VDD)
    if case != "no file":
        write_lines(tmp_path, data, drop=("v(xdut.xcore.wwl1)",) if case == "missing line" else (),
                    garble=case == "garbled")
    result = run_check(tmp_path, drop_environment=("SIGNOFF_VDD",) if case == "no vdd" else ())
    assert result.returncode != 0
    assert "wl_peak_mv" not in result.stdout


# Schedule and array imbalance of the power-up

sys.path.insert(0, str(ROOT / "tools"))
import stimulus  # noqa: E402


@pytest.mark.parametrize("name, hold", [("power_up", 150), ("power_up_slow", 1150)])
def test_power_up_schedule_holds_the_clock_and_rstn(tmp_path, name, hold):
    print(f"generating the {name} schedule")
    stimulus.generate(tmp_path)
    text = (tmp_path / f"{name}.sp").read_text()
    assert f".param stim_hold={hold}n" in text
    assert f"v_rstn rstn_src 0 pwl(0n 0 {hold + 11.95:g}n 0 {hold + 12.05:g}n {{vdd}})" in text
    assert f"v_clk clk_src 0 pwl(0n 0 {hold + 7.95:g}n 0 {hold + 8.05:g}n {{vdd}}" in text
    rows = [line.split(",") for line in (tmp_path / f"{name}.csv").read_text().splitlines()
            if line and not line.startswith(("#", "index"))]
    reads = [(row[4], row[6]) for row in rows if row[3] == "read"]
    assert reads == [("0", "0xe0"), ("1", "0xc1"), ("30", "0x3e"), ("31", "0x1f")]


def test_slow_power_up_keeps_the_array_preset(tmp_path):
    print("comparing the array presets of the two power-up schedules")
    stimulus.generate(tmp_path)
    assert (tmp_path / "power_up_slow_preset.sp").read_text().splitlines()[1:] == \
        (tmp_path / "power_up_preset.sp").read_text().splitlines()[1:]


def test_power_up_imbalance_touches_every_cell_once(tmp_path):
    print("checking the power-up imbalance of the array")
    stimulus.generate(tmp_path)
    lines = [line for line in (tmp_path / "power_up_preset.sp").read_text().splitlines()
             if line.startswith(".ic")]
    matches = [re.match(r"\.ic v\((.*)_(q|qb)\)=0\.005$", line) for line in lines]
    cells = [match.group(1) for match in matches]
    assert len(cells) == 256 and len(set(cells)) == 256
    sides = [match.group(2) for match in matches]
    assert 64 < sides.count("q") < 192
    assert lines == stimulus.imbalance_lines()[1:]
