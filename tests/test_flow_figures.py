"""Sequencer flow figures"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import flow_figures  # noqa: E402

ROUTE_LOG = "open_nets = 0\n[INFO DRT-0033] Metal1 shape region query size = 6262.\nroute_violations = 3\n"


def timing_log(setup, hold):
    return f"Found 1 unannotated drivers.\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


def write_logs(folder, slow, fast, route=ROUTE_LOG):
    (folder / "route.log").write_text(route)
    (folder / "slow.log").write_text(timing_log(*slow))
    (folder / "fast.log").write_text(timing_log(*fast))
    return ["--route", str(folder / "route.log"),
            "--timing", f"slow={folder / 'slow.log'}", "--timing", f"fast={folder / 'fast.log'}"]


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_slack_is_read():
    assert flow_figures.read_slack(timing_log("4.6771", "-0.0972"), "slow") == {
        "setup": 4.6771, "hold": -0.0972}


def test_route_violations_are_read():
    assert flow_figures.read_route(ROUTE_LOG) == 3


def test_worst_is_taken_in_both_orders():
    first = {"slow": {"setup": 1.0, "hold": 0.4}, "fast": {"setup": 5.0, "hold": 0.1}}
    second = {"fast": {"setup": 5.0, "hold": 0.1}, "slow": {"setup": 1.0, "hold": 0.4}}
    for by_corner in (first, second):
        worst = flow_figures.worst_slack(by_corner)
        assert worst == {"setup": (1.0, "slow"), "hold": (0.1, "fast")}


def test_negative_slack_is_the_worst():
    worst = flow_figures.worst_slack({"slow": {"setup": -0.2, "hold": 0.3},
                                      "fast": {"setup": 0.2, "hold": -0.3}})
    assert worst == {"setup": (-0.2, "slow"), "hold": (-0.3, "fast")}


def test_main_prints_the_worst(tmp_path, capsys):
    arguments = write_logs(tmp_path, slow=("4.6771", "0.3824"), fast=("5.6362", "0.0972"))
    assert flow_figures.main(arguments) == 0
    assert figures(capsys.readouterr().out) == {
        "setup_slack_ns": "4.6771", "hold_slack_ns": "0.0972", "route_violations": "3"}


def test_main_prints_the_worst_with_corners_swapped(tmp_path, capsys):
    arguments = write_logs(tmp_path, slow=("5.6362", "0.0972"), fast=("4.6771", "0.3824"))
    assert flow_figures.main(arguments) == 0
    assert figures(capsys.readouterr().out) == {
        "setup_slack_ns": "4.6771", "hold_slack_ns": "0.0972", "route_violations": "3"}


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = nan\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.1 ns\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 1.0e+30\nhold_slack_ns = 0.1\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.read_slack(text, "slow")


@pytest.mark.parametrize("text", [
    "",
    "open_nets = 0\n",
    "route_violations = 0\n",
    "open_nets = 2\nroute_violations = 0\n",
    "open_nets = 0\nroute_violations = many\n",
])
def test_missing_garbled_or_open_route_fails(text):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.read_route(text)


def test_main_fails_on_a_missing_log(tmp_path):
    arguments = write_logs(tmp_path, slow=("1.0", "0.1"), fast=("2.0", "0.2"))
    (tmp_path / "fast.log").unlink()
    assert flow_figures.main(arguments) == 1


def test_main_fails_on_a_bad_timing_argument(tmp_path):
    arguments = write_logs(tmp_path, slow=("1.0", "0.1"), fast=("2.0", "0.2"))
    assert flow_figures.main(arguments[:2] + ["--timing", "slow"]) == 1
