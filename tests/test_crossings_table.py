"""Corner crossing table"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import crossings_table  # noqa: E402

ACCESS_LOG = ("Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n"
              "rise_q0             =  1.812345e-09 targ=  1.70e-07 trig=  1.68e-07\n"
              "t_access_ns         =  2.258150e+00\n"
              "wl_to_rwlb          =  3.101000e-10 targ=  1.70e-07 trig=  1.69e-07\n"
              "t_wl_to_rwlb_ns     =  3.101000e-01\n")


def write_run(folder, run, run_log, status=0, cpu="158.11 1.06"):
    bench = run.split("/")[0]
    log = folder / f"{run}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"row access_time, met\nsignoff sim exit status {status}\ncpu_seconds {cpu}\n")
    if run_log is not None:
        sim = folder / run / "spec" / bench / "ss_temp_105.0_vdd_1.32"
        sim.mkdir(parents=True)
        (sim / "run.log").write_text(run_log)


def test_access_run_is_read(tmp_path):
    print("reading an access run at ss, 1.32 V, 105 C")
    write_run(tmp_path, "access/ss_1.32_105", ACCESS_LOG)
    row = crossings_table.read_run(tmp_path, "access/ss_1.32_105")
    assert row["error"] == ""
    assert (row["corner"], row["vdd"], row["temp"]) == ("ss", 1.32, 105.0)
    assert row["figures"] == {"t_access_ns": pytest.approx(2.25815), "t_wl_to_rwlb_ns": pytest.approx(0.3101)}
    assert row["cpu_s"] == pytest.approx(159.17)


def test_cold_point_and_printed_figure(tmp_path):
    print("reading a cell run at ff, 1.08 V, -40 C")
    write_run(tmp_path, "cell_wm/ff_1.08_-40", "bisection step 7: vn 0.25 passes\nwm_mv = 2.5312500000e+02\n")
    row = crossings_table.read_run(tmp_path, "cell_wm/ff_1.08_-40")
    assert row["error"] == ""
    assert (row["corner"], row["vdd"], row["temp"]) == ("ff", 1.08, -40.0)
    assert row["figures"] == {"wm_mv": pytest.approx(253.125)}


@pytest.mark.parametrize("run_log", [
    "",
    "t_access_ns = failed\nt_wl_to_rwlb_ns = 3.1e-01\n",
    "t_access_ns = 2.2e+00\n",
    "t_access_ns = 2.2e+00\nt_access_ns = 2.3e+00\nt_wl_to_rwlb_ns = 3.1e-01\n",
    "t_access_ns = nan\nt_wl_to_rwlb_ns = 3.1e-01\n",
])
def test_missing_or_garbled_figure_is_an_error(tmp_path, run_log):
    print(f"reading a garbled access log: {run_log!r}")
    write_run(tmp_path, "access/ss_1.32_105", run_log)
    assert crossings_table.read_run(tmp_path, "access/ss_1.32_105")["error"]


def test_failed_run_keeps_its_figures_and_is_an_error(tmp_path):
    print("reading a run whose signoff sim exited with status 1")
    write_run(tmp_path, "access/ss_1.32_105", ACCESS_LOG, status=1)
    row = crossings_table.read_run(tmp_path, "access/ss_1.32_105")
    assert row["figures"]["t_access_ns"] == pytest.approx(2.25815)
    assert "status 1" in row["error"]


def test_run_without_its_logs_is_an_error(tmp_path):
    print("reading runs whose logs are missing")
    assert crossings_table.read_run(tmp_path, "access/ss_1.32_105")["error"]
    write_run(tmp_path, "column_read/ss_1.32_105", None)
    assert crossings_table.read_run(tmp_path, "column_read/ss_1.32_105")["error"]


@pytest.mark.parametrize("run", ["access/ss_1.32", "noisebench/ss_1.32_105", "access/ss_high_105"])
def test_badly_named_run_is_refused(run):
    with pytest.raises(crossings_table.CrossingError):
        crossings_table.split_run(run)


def test_main_writes_the_table_and_fails_on_one_bad_run(tmp_path, capsys):
    print("collecting one good and one failed run")
    write_run(tmp_path, "access/ss_1.32_105", ACCESS_LOG)
    write_run(tmp_path, "column_read/ss_1.32_105", "t_read_ns = failed\n", status=1)
    status = crossings_table.main([str(tmp_path), "access/ss_1.32_105", "column_read/ss_1.32_105"])
    assert status == 1
    table = (tmp_path / "table.rst").read_text()
    assert "t_access_ns 2.258" in table and "t_wl_to_rwlb_ns 0.3101" in table
    assert "status 1" in capsys.readouterr().err


def test_main_passes_when_every_run_gave_its_figures(tmp_path):
    write_run(tmp_path, "column_read/ss_1.32_105", "t_read_ns = 1.017150e-01\n")
    assert crossings_table.main([str(tmp_path), "column_read/ss_1.32_105"]) == 0
    assert "t_read_ns 0.1017" in (tmp_path / "table.rst").read_text()


def test_core_run_is_read():
    print("reading a core run and one whose split did not print")
    import tempfile
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        write_run(folder, "core_read/fs_1.08_-40", "split_at_trip_mv = 1.830000e+02\nworst_column = 1.400000e+01\n")
        row = crossings_table.read_run(folder, "core_read/fs_1.08_-40")
        assert row["error"] == ""
        assert row["figures"] == {"split_at_trip_mv": pytest.approx(183.0)}
        write_run(folder, "core_read/sf_1.08_-40", "far_split_at_trip_mv = 2.191000e+02\n")
        assert "split_at_trip_mv" in crossings_table.read_run(folder, "core_read/sf_1.08_-40")["error"]
