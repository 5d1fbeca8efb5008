"""Datasheet plot inputs"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots  # noqa: E402

PlotError = datasheet_plots.PlotError


def write_point(folder, bench, point, corner, vdd, temp, logs):
    run = folder / "sim" / "spec" / bench / point
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run at {corner}, {vdd} V, {temp} C, res wcs, cap wcs, hbt wcs\n.end\n")
    for name, text in logs.items():
        (run / name).write_text(text)
    return run


def test_access_sweep_is_sorted_by_value(tmp_path):
    print("reading six access runs written out of order")
    times = {(1.32, 105): 2.9, (1.08, 105): 3.6, (1.2, 105): 3.1, (1.2, -40): 2.6, (1.08, -40): 3.0, (1.32, -40): 2.4}
    for (vdd, temp), access in times.items():
        write_point(tmp_path, "access", f"tt_temp_{temp}_vdd_{vdd}", "tt", vdd, temp,
                    {"run.log": f"t_access_ns         =  {access:.6e}\n"})
    corner, table = datasheet_plots.load_access_sweep(tmp_path)
    assert corner == "tt"
    assert list(table) == [-40.0, 105.0]
    assert table[-40.0] == [(1.08, 3.0), (1.2, 2.6), (1.32, 2.4)]
    assert table[105.0] == [(1.08, 3.6), (1.2, 3.1), (1.32, 2.9)]


def test_access_sweep_at_two_corners_fails(tmp_path):
    print("refusing access runs at tt and ss together")
    write_point(tmp_path, "access", "tt", "tt", 1.2, 27, {"run.log": "t_access_ns = 2.3\n"})
    write_point(tmp_path, "access", "ss", "ss", 1.08, -40, {"run.log": "t_access_ns = 3.9\n"})
    with pytest.raises(PlotError, match="several corners"):
        datasheet_plots.load_access_sweep(tmp_path)


def test_energy_split_of_each_mode(tmp_path):
    print("splitting the read energy of both modes into F and H")
    log = "e_fast_pj = 2.5\ne_le_pj = 1.8\nf_pj = 1.1\nh_pj = 1.4\nle_to_fast_ratio = 0.72\n"
    write_point(tmp_path, "energy", "tt", "tt", 1.2, 27, {"run.log": log})
    energy = datasheet_plots.load_energy(tmp_path)
    assert energy["fast"] == pytest.approx((1.1, 1.4))
    assert energy["le"] == pytest.approx((1.1, 0.7))


@pytest.mark.parametrize("log", [
    "e_fast_pj = 2.5\ne_le_pj = 1.8\nf_pj = 0.8\nh_pj = 1.4e-3\n",
    "e_fast_pj = 1.8\ne_le_pj = 2.5\nf_pj = 1.1\nh_pj = 0.7\n",
], ids=["fast_not_f_plus_h", "modes_swapped"])
def test_energy_that_does_not_add_up_fails(tmp_path, log):
    print("refusing an energy log whose F and H do not give both reads")
    write_point(tmp_path, "energy", "tt", "tt", 1.2, 27, {"run.log": log})
    with pytest.raises(PlotError, match="not f_pj"):
        datasheet_plots.load_energy(tmp_path)


def test_energy_without_h_fails(tmp_path):
    print("refusing an energy log without h_pj")
    log = "e_fast_pj = 2.5\ne_le_pj = 1.8\nf_pj = 1.1\n"
    write_point(tmp_path, "energy", "tt", "tt", 1.2, 27, {"run.log": log})
    with pytest.raises(PlotError):
        datasheet_plots.load_energy(tmp_path)


def test_standby_points_by_temperature(tmp_path):
    print("reading a standby run at 105 C and a long-stop run at 27 C")
    write_point(tmp_path, "standby", "ff", "ff", 1.32, 105,
                {"post.log": "i_standby_ua = 1.7228\nvddp_settled_v = 0.0756\n"})
    write_point(tmp_path, "standby_settle", "ff_temp_27.0", "ff", 1.32, 27,
                {"post.log": "i_standby_ua = 0.12\nvddp_settled_v = 0.2\n"})
    corner, vdd, points = datasheet_plots.load_standby(tmp_path)
    assert (corner, vdd) == ("ff", 1.32)
    assert points == [(27.0, 0.12, 0.2), (105.0, 1.7228, 0.0756)]


def test_standby_at_one_temperature_twice_fails(tmp_path):
    print("refusing two standby runs at 105 C")
    for bench in ("standby", "standby_settle"):
        write_point(tmp_path, bench, "ff", "ff", 1.32, 105, {"post.log": "i_standby_ua = 1.7\nvddp_settled_v = 0.07\n"})
    with pytest.raises(PlotError, match="two standby runs"):
        datasheet_plots.load_standby(tmp_path)


def test_samples_and_their_statistic(tmp_path):
    print("mean minus 3 sigma of three samples")
    for index, value in enumerate([120.0, 100.0, 110.0]):
        write_point(tmp_path, "cell_snm", f"fs_temp_105_vdd_1.08_sample_{index}", "fs", 1.08, 105,
                    {"run.log": f"bisect_measured = 1.07\nhs_snm_mv = {value:.10e}\n"})
    where, values = datasheet_plots.load_samples(tmp_path, "cell_snm", "hs_snm_mv")
    assert where == ("fs", 1.08, 105.0)
    assert sorted(values) == [100.0, 110.0, 120.0]
    assert datasheet_plots.mean_minus_3sigma(values) == pytest.approx(80.0)
    assert datasheet_plots.mean_minus_3sigma(np.array([100.0, 130.0])) == pytest.approx(115 - 3 * 15 * np.sqrt(2))


def test_samples_at_two_conditions_fail(tmp_path):
    print("refusing samples taken at two temperatures")
    write_point(tmp_path, "cell_wm", "a", "sf", 1.08, -40, {"run.log": "wm_mv = 200\n"})
    write_point(tmp_path, "cell_wm", "b", "sf", 1.08, 105, {"run.log": "wm_mv = 250\n"})
    with pytest.raises(PlotError, match="2 conditions"):
        datasheet_plots.load_samples(tmp_path, "cell_wm", "wm_mv")


def test_limits_of_the_specification():
    print("reading the cell and standby limits from the locked limits")
    limits = datasheet_plots.read_limits(ROOT / "signoff" / "sram32x8.limits.toml")
    assert datasheet_plots.spec_min(limits, "cell_snm.hs_snm_mv") == 50
    assert datasheet_plots.spec_min(limits, "cell_wm.wm_mv") == 100
    assert sorted(datasheet_plots.standby_limits(limits)) == [(85.0, 2.0, "stretch 2 uA"), (105.0, 5.0, "limit 5 uA")]


@pytest.mark.parametrize("text, message", [
    ("t_access_ns = failed\n", "not a number"),
    ("t_access_ns = nan\n", "is nan"),
    ("t_access_ns = 2.3\nt_access_ns = 2.3\n", "found 2"),
    ("rise_q0 = 1e-9\n", "found 0"),
])
def test_garbled_figure_fails(tmp_path, text, message):
    print(f"refusing the log {text!r}")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(PlotError, match=message):
        datasheet_plots.read_figure(tmp_path / "run.log", "t_access_ns")


def test_missing_inputs_fail(tmp_path):
    print("refusing a missing log, deck, bench and title line")
    with pytest.raises(PlotError, match="does not exist"):
        datasheet_plots.read_figure(tmp_path / "run.log", "t_access_ns")
    with pytest.raises(PlotError, match="no run of the energy bench"):
        datasheet_plots.load_energy(tmp_path)
    run = write_point(tmp_path, "energy", "tt", "tt", 1.2, 27, {})
    (run / "run.sp").write_text("Read energy of the two modes\n")
    with pytest.raises(PlotError, match="first line"):
        datasheet_plots.conditions(run)
    (run / "run.sp").unlink()
    with pytest.raises(PlotError, match="does not exist"):
        datasheet_plots.conditions(run)


def test_waveform_and_its_read_cycle(tmp_path):
    print("reading a waveform file, the read1 cycle and the clock's 50 % crossing")
    run = write_point(tmp_path, "access_waves", "ss", "ss", 1.08, -40, {"run.log": "t_access_ns = 3.87\n"})
    names = ["time"] + list(datasheet_plots.WAVES)
    points = [(0.0, 0.0), (24.0e-9, 0.0), (24.2e-9, 1.08), (28.0e-9, 1.08), (28.2e-9, 0.0)]
    rows = [" ".join(f"{value:.6e}" for value in [time] + [level] * 5) for time, level in points]
    (run / "read_waves.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    data = datasheet_plots.load_read_waves(tmp_path, ROOT / "benches" / "stim" / "access.csv")
    assert (data["edge_ns"], data["period_ns"], data["t_access_ns"]) == (24.0, 8.0, 3.87)
    assert data["clock_ns"] == pytest.approx(24.1)
    assert data["conditions"] == ("ss", 1.08, -40.0)
    assert list(data["waves"]["v(q7)"]) == [level for _, level in points]


def test_rising_crossing_skips_falling_edges():
    print("finding the rise through 0.6 V after a fall and an earlier rise")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-9
    values = np.array([0.0, 1.2, 1.2, 0.0, 0.0, 1.2])
    assert datasheet_plots.rising_crossing(time, values, 0.6, 1.5e-9) == pytest.approx(4.5e-9)
    assert datasheet_plots.rising_crossing(time, values, 0.3, 0.0) == pytest.approx(0.25e-9)
    with pytest.raises(PlotError, match="no rise"):
        datasheet_plots.rising_crossing(time, values, 0.6, 4.6e-9)


def test_waveform_without_a_signal_fails(tmp_path):
    print("refusing a waveform file without SAE1")
    run = write_point(tmp_path, "access_waves", "ss", "ss", 1.08, -40, {"run.log": "t_access_ns = 3.9\n"})
    names = ["time", "v(clk)", "v(xdut.xcore.wl15)", "v(xdut.xcore.rwlb3_1)", "v(q7)"]
    rows = [" ".join(f"{value:.6e}" for value in [time] + [0.0] * 4) for time in (0.0, 1e-9)]
    (run / "read_waves.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(PlotError, match="sae1"):
        datasheet_plots.load_read_waves(tmp_path, ROOT / "benches" / "stim" / "access.csv")


def test_command_fails_on_an_empty_folder(tmp_path, capsys):
    print("running the command on an empty folder")
    assert datasheet_plots.main([str(tmp_path), "--out", str(tmp_path / "plots")]) == 2
    assert "no run of the access_waves bench" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_plot_stimulus_is_current(tmp_path):
    print("comparing benches/plots/stim with a fresh generation")
    import plot_stimulus
    plot_stimulus.generate(tmp_path)
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == ["standby_settle.csv", "standby_settle.sp", "standby_settle_preset.sp"]
    for name in names:
        assert (ROOT / "benches" / "plots" / "stim" / name).read_text() == (tmp_path / name).read_text(), name


def test_long_standby_schedule(tmp_path):
    print("checking the long stop and the wake-up of the standby_settle schedule")
    sys.path.insert(0, str(ROOT / "benches"))
    import measure
    import plot_stimulus
    import standby_check
    plot_stimulus.generate(tmp_path)
    rows = measure.read_schedule(tmp_path / "standby_settle.csv")
    assert standby_check.standby_span_ns(rows) == (24.0, 200024.0)
    assert [row["op"] for row in rows] == ["idle"] * 14
    assert sum(1 for row in rows if row["t_rise_ns"] > 200000) == 11
