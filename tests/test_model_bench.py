"""Model bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
from model_bench import ModelBenchError  # noqa: E402


def stages(*values):
    return {name: value for (name, _), value in zip(model_bench.STAGES, values)}


def test_expand_inlines_includes_and_root(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "inner.sp").write_text("* inner\nr1 a b 1k\n")
    (tmp_path / "lib" / "rooted.sp").write_text("c1 a 0 1f\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include lib/inner.sp\n.INCLUDE '$ROOT/lib/rooted.sp'\n.end\n")
    lines = model_bench.expand(deck, tmp_path, keep_title=False)
    assert "Title line" not in lines
    assert "r1 a b 1k" in lines and "c1 a 0 1f" in lines
    assert lines[-1] == ".end"
    assert not any(line.lower().startswith(".include") for line in lines)
    assert model_bench.expand(deck, tmp_path)[0] == "Title line"


def test_expand_fails_on_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include lib/absent.sp\n")
    with pytest.raises(ModelBenchError, match="missing"):
        model_bench.expand(deck, tmp_path)


def test_expand_fails_on_include_loop(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include deck.sp\n")
    with pytest.raises(ModelBenchError, match="loop"):
        model_bench.expand(deck, tmp_path)


def test_read_values_known_answer():
    text = ("t_capture           =  3.613656e-10 targ=  3.52e-09 trig=  3.15e-09\n"
            "q_end               =  1.200000e+00\n")
    assert model_bench.read_values(text, ["t_capture", "q_end"]) == {"t_capture": 3.613656e-10, "q_end": 1.2}


@pytest.mark.parametrize("text", [
    "q_end = 1.2\n",                              # missing
    "t_capture = 1e-10\nt_capture = 2e-10\n",     # twice
    "t_capture = failed\n",                       # garbled
])
def test_read_values_fails(text):
    with pytest.raises(ModelBenchError):
        model_bench.read_values(text, ["t_capture"])


def test_worst_read_picks_longer_chain_in_both_orders():
    short = stages(0.3e-9, 0.5e-9, 0.5e-9, 0.3e-9, 0.2e-9, 0.1e-9)
    long = stages(0.3e-9, 0.5e-9, 0.5e-9, 0.3e-9, 0.3e-9, 0.1e-9)
    assert model_bench.worst_read({1: long, 0: short}) == (1, long)
    assert model_bench.worst_read({1: short, 0: long}) == (0, long)


def test_worst_read_fails_without_reads():
    with pytest.raises(ModelBenchError):
        model_bench.worst_read({})


def test_access_error_known_answers():
    assert model_bench.access_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model_bench.access_error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model_bench.access_error_pct(4.0, 2.0) == pytest.approx(100.0)
    assert model_bench.access_error_pct(2.0, 4.0) == pytest.approx(50.0)


@pytest.mark.parametrize("model_ns, transistor_ns", [(2.0, 0.0), (0.0, 2.0), (2.0, -1.0)])
def test_access_error_fails_on_nonpositive_time(model_ns, transistor_ns):
    with pytest.raises(ModelBenchError):
        model_bench.access_error_pct(model_ns, transistor_ns)


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1


def test_split_energy_known_answer():
    fixed, columns = model_bench.split_energy(2.58, 1.89)
    assert columns == pytest.approx(1.38)
    assert fixed == pytest.approx(1.20)
    # half the columns cost half of H
    assert fixed + columns / 2 == pytest.approx(1.89)


def test_split_energy_fails_on_swapped_modes():
    with pytest.raises(ModelBenchError, match="not below"):
        model_bench.split_energy(1.89, 2.58)


@pytest.mark.parametrize("fast_pj, le_pj", [(0.0, 1.0), (2.0, -1.0), (3.0, 0.5)])
def test_split_energy_fails_on_impossible_energies(fast_pj, le_pj):
    with pytest.raises(ModelBenchError):
        model_bench.split_energy(fast_pj, le_pj)


def test_run_deck_places_settings_after_the_deck(tmp_path, monkeypatch):
    source = tmp_path / "bench.sp"
    source.write_text("Bench title\n.param data=1\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(model_bench, "run_ngspice", lambda deck, log: "x = 2.5\n")
    blocks = (tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "std.spice", 1.08)
    values = model_bench.run_deck(tmp_path, blocks, source, "probe", ["x"], [".param data=0"], keep_title=False)
    assert values == {"x": 2.5}
    lines = (tmp_path / "probe.sp").read_text().splitlines()
    assert "Bench title" not in lines
    assert lines[1:4] == [f".include {path}" for path in blocks[:3]]
    assert lines.index(".param data=0") > lines.index(".param data=1")
    assert lines[-2:] == [".param vdd=1.08", ".end"]
    assert lines.count(".end") == 1
