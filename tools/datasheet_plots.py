#!/usr/bin/env python3
# Datasheet plots

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, read_schedule, read_wrdata  # noqa: E402

WAVES = {
    "v(clk)": "CLK",
    "v(xdut.xcore.wl15)": "WL15",
    "v(xdut.xcore.rwlb3_1)": "RWLB3_1",
    "v(xdut.xcore.sae1)": "SAE1",
    "v(q7)": "Q7",
}
ENERGY_FIGURES = ["e_fast_pj", "e_le_pj", "f_pj", "h_pj"]
DECK_TITLE = re.compile(r"^\* run at (\w+), (-?[0-9.]+) V, (-?[0-9.]+) C\b")
SIZE_IN = (6.4, 4.0)
DPI = 100
SOFTWARE = "tools/datasheet_plots.py (make plots)"


class PlotError(Exception):
    pass


# Run folders and their figures

def run_points(folder, *benches):
    """Every run folder of these benches in the signoff sim output folders directly under folder."""
    points = sorted(path for bench in benches for path in Path(folder).glob(f"*/spec/{bench}/*") if path.is_dir())
    if not points:
        raise PlotError(f"{folder}: no run of the {' or '.join(benches)} bench (no spec/{benches[0]}/* folder)")
    return points


def conditions(point):
    """Corner, supply in V and temperature in C from the title line of a run's deck."""
    deck = Path(point) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck} does not exist")
    lines = deck.read_text(errors="replace").splitlines()
    match = DECK_TITLE.match(lines[0]) if lines else None
    if match is None:
        raise PlotError(f"{deck}: the first line is not '* run at CORNER, VDD V, TEMP C'")
    return match.group(1), float(match.group(2)), float(match.group(3))


def read_figure(path, name):
    """The number on the single line 'name = value' of a log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"), re.M)
    if len(values) != 1:
        raise PlotError(f"{path}: expected one '{name} = ...' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise PlotError(f"{path}: {name} is '{values[0]}', not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is {values[0]}")
    return value


def rising_crossing(time, values, level, after):
    """First time after a given time at which values rise through level, interpolated."""
    for first in np.flatnonzero((values[:-1] < level) & (values[1:] >= level)):
        fraction = (level - values[first]) / (values[first + 1] - values[first])
        crossing = float(time[first] + fraction * (time[first + 1] - time[first]))
        if crossing >= after:
            return crossing
    raise PlotError(f"no rise through {level:g} V after {after * 1e9:g} ns")


def single_point(folder, bench):
    points = run_points(folder, bench)
    if len(points) != 1:
        raise PlotError(f"{folder}: {len(points)} runs of the {bench} bench where one is expected")
    return points[0]


# Inputs of each plot

def load_read_waves(folder, schedule_path):
    point = single_point(folder, "access_waves")
    try:
        waves = read_wrdata(point / "read_waves.txt", list(WAVES))
        rows = read_schedule(schedule_path)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    reads = [row for row in rows if row.get("window") == "read1"]
    if len(reads) != 1:
        raise PlotError(f"{schedule_path}: expected one cycle in window read1, found {len(reads)}")
    where = conditions(point)
    edge_ns = reads[0]["t_rise_ns"]
    try:
        clock_ns = 1e9 * rising_crossing(waves["time"], waves["v(clk)"], where[1] / 2, (edge_ns - 1) * 1e-9)
    except PlotError as error:
        raise PlotError(f"{point / 'read_waves.txt'}: CLK has {error}") from None
    return {
        "conditions": where,
        "waves": waves,
        "edge_ns": edge_ns,
        "clock_ns": clock_ns,
        "period_ns": reads[0]["period_ns"],
        "t_access_ns": read_figure(point / "run.log", "t_access_ns"),
    }


def load_access_sweep(folder):
    """{temperature: [(supply, access time in ns), ...] in rising supply}, all at one corner."""
    corners = set()
    table = {}
    for point in run_points(folder, "access"):
        corner, vdd, temp = conditions(point)
        corners.add(corner)
        curve = table.setdefault(temp, {})
        if vdd in curve:
            raise PlotError(f"{folder}: two access runs at {corner}, {vdd} V, {temp} C")
        curve[vdd] = read_figure(point / "run.log", "t_access_ns")
    if len(corners) != 1:
        raise PlotError(f"{folder}: access runs at several corners ({', '.join(sorted(corners))})")
    return corners.pop(), {temp: sorted(curve.items()) for temp, curve in sorted(table.items())}


def load_energy(folder):
    point = single_point(folder, "energy")
    figures = {name: read_figure(point / "run.log", name) for name in ENERGY_FIGURES}
    fixed, columns = figures["f_pj"], figures["h_pj"]
    if abs(figures["e_fast_pj"] - fixed - columns) > 1e-3 * figures["e_fast_pj"]:
        raise PlotError(f"{point}/run.log: e_fast_pj is not f_pj + h_pj")
    if abs(figures["e_le_pj"] - fixed - columns / 2) > 1e-3 * figures["e_le_pj"]:
        raise PlotError(f"{point}/run.log: e_le_pj is not f_pj + h_pj/2")
    return {
        "conditions": conditions(point),
        "fast": (fixed, columns),
        "le": (fixed, columns / 2),
    }


def load_standby(folder):
    """Standby current in uA and settled V(VDDP) in V at each temperature, all at one corner."""
    corners = set()
    points = {}
    for point in run_points(folder, "standby", "standby_settle"):
        corner, vdd, temp = conditions(point)
        corners.add((corner, vdd))
        if temp in points:
            raise PlotError(f"{folder}: two standby runs at {temp} C")
        points[temp] = (read_figure(point / "post.log", "i_standby_ua"),
                        read_figure(point / "post.log", "vddp_settled_v"))
    if len(corners) != 1:
        raise PlotError(f"{folder}: standby runs at several corners or supplies")
    corner, vdd = corners.pop()
    return corner, vdd, sorted((temp, current, vddp) for temp, (current, vddp) in points.items())


def load_samples(folder, bench, figure):
    """Conditions and every sample's figure of a mismatch run at one corner."""
    points = run_points(folder, bench)
    where = {conditions(point) for point in points}
    if len(where) != 1:
        raise PlotError(f"{folder}: {bench} runs at {len(where)} conditions where one is expected")
    values = np.array([read_figure(point / "run.log", figure) for point in points])
    if len(values) < 2:
        raise PlotError(f"{folder}: {bench} has {len(values)} sample, too few for a sigma")
    return where.pop(), values


def mean_minus_3sigma(values):
    return float(np.mean(values) - 3 * np.std(values, ddof=1))


def read_limits(limits_path):
    path = Path(limits_path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None


def spec_min(limits, figure):
    """The lower limit of the specification's row for figure."""
    rows = [row for row in limits.get("spec", []) if row.get("figure") == figure and "min" in row]
    if len(rows) != 1:
        raise PlotError(f"limits: expected one row with a min for {figure}, found {len(rows)}")
    return float(rows[0]["min"])


def standby_limits(limits):
    """(temperature, max in uA, label) of every standby current row."""
    corner_temps = {corner["name"]: corner["temp"] for corner in limits.get("corner", [])}
    marks = []
    for row in limits.get("spec", []):
        if row.get("figure") != "standby.i_standby_ua" or "max" not in row:
            continue
        temp = row.get("at", {}).get("temp")
        if temp is None:
            corners = row.get("corners", [])
            if len(corners) != 1 or corners[0] not in corner_temps:
                raise PlotError(f"limits: row {row.get('name')} names no single corner with a temperature")
            temp = corner_temps[corners[0]]
        kind = "stretch" if row.get("stretch") else "limit"
        marks.append((float(temp), float(row["max"]), f"{kind} {row['max']:g} uA"))
    if not marks:
        raise PlotError("limits: no row for standby.i_standby_ua")
    return marks


# Figures

def where_text(corner, vdd, temp):
    return f"{corner}, {vdd:g} V, {temp:g} C"


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": SOFTWARE})
    print(f"wrote {path} ({path.stat().st_size / 1000:.0f} kB)")


def plot_read_waves(plt, data, path):
    waves = data["waves"]
    time_ns = waves["time"] * 1e9
    start = data["edge_ns"] - 0.5
    stop = data["edge_ns"] + 0.75 * data["period_ns"]
    shown = (time_ns >= start) & (time_ns <= stop)

    figure, axes = plt.subplots(len(WAVES), 1, sharex=True, figsize=SIZE_IN)
    for axis, (name, label) in zip(axes, WAVES.items()):
        axis.plot(time_ns[shown], waves[name][shown], linewidth=1.2)
        axis.set_ylabel(f"{label}\n(V)", rotation=0, ha="right", va="center", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.set_ylim(-0.15, 1.45)
        axis.set_yticks([0, 1])
        for marker in (data["clock_ns"], data["clock_ns"] + data["t_access_ns"]):
            axis.axvline(marker, color="grey", linestyle=":", linewidth=1)
    axes[-1].set_xlabel("Time (ns)")
    axes[0].set_title(f"Read of 0xFF at address 31, {where_text(*data['conditions'])}, "
                      f"access time {data['t_access_ns']:.2f} ns (dotted)", fontsize=9)
    save(figure, path)
    plt.close(figure)


def plot_access_sweep(plt, corner, table, path):
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for temp, curve in table.items():
        supply, access = zip(*curve)
        axis.plot(supply, access, marker="o", label=f"{temp:g} C")
    axis.set_xlabel("Supply VDD (V)")
    axis.set_ylabel("Access time, CLK to Q (ns)")
    axis.set_title(f"Fast-mode access time at {corner}", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(title="Temperature")
    save(figure, path)
    plt.close(figure)


def plot_energy(plt, data, path):
    modes = ["Fast (125 MHz)", "Low energy (20 MHz)"]
    fixed = [data["fast"][0], data["le"][0]]
    column = [data["fast"][1], data["le"][1]]
    figure, axis = plt.subplots(figsize=SIZE_IN)
    axis.bar(modes, fixed, width=0.5, label="F, every read")
    axis.bar(modes, column, width=0.5, bottom=fixed, label="H, with the columns sensed")
    for index, (low, high) in enumerate(zip(fixed, column)):
        axis.text(index, low / 2, f"{low:.2f}", ha="center", va="center", color="white")
        axis.text(index, low + high / 2, f"{high:.2f}", ha="center", va="center", color="white")
        axis.text(index, low + high, f"{low + high:.2f} pJ", ha="center", va="bottom")
    axis.set_ylabel("Supply energy per read (pJ)")
    axis.set_ylim(0, 1.15 * max(low + high for low, high in zip(fixed, column)))
    ratio = (fixed[1] + column[1]) / (fixed[0] + column[0])
    axis.set_title(f"Read energy at {where_text(*data['conditions'])}, low-energy over fast {ratio:.3f}",
                   fontsize=10)
    axis.legend(loc="upper right")
    save(figure, path)
    plt.close(figure)


def plot_standby(plt, corner, vdd, points, limits, path):
    temps, currents, vddp = zip(*points)
    figure, axis = plt.subplots(figsize=SIZE_IN)
    axis.semilogy(temps, currents, marker="o", label="I(VDD) in standby")
    for temp, current, level in points:
        axis.annotate(f"{current:.3g} uA\nVDDP {1000 * level:.0f} mV", (temp, current),
                      textcoords="offset points", xytext=(-8, 8), ha="right", fontsize=7)
    for temp, limit, label in limits:
        axis.plot([temp], [limit], marker="v", color="red", linestyle="none")
        axis.annotate(label, (temp, limit), textcoords="offset points", xytext=(-6, 0),
                      ha="right", va="center", fontsize=7, color="red")
    ticks = [value for value in (0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10)
             if min(currents) / 2 <= value <= 2 * max(limit for _, limit, _ in limits)]
    axis.set_yticks(ticks, [f"{value:g}" for value in ticks])
    axis.minorticks_off()
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Standby current (uA)")
    axis.set_xlim(min(temps) - 15, max(temps) + 10)
    axis.set_title(f"Standby current at {corner}, {vdd:g} V, clock stopped, header off", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    save(figure, path)
    plt.close(figure)


def plot_histogram(plt, where, values, limit, label, path):
    statistic = mean_minus_3sigma(values)
    levels = np.unique(values)
    step = float(np.min(np.diff(levels))) if len(levels) > 1 else 1.0
    edges = np.arange(levels[0] - step / 2, levels[-1] + step, step)

    figure, axis = plt.subplots(figsize=SIZE_IN)
    axis.hist(values, bins=edges, edgecolor="black", linewidth=0.5)
    axis.axvline(limit, color="red", linestyle="--", label=f"specification's limit {limit:g} mV")
    axis.axvline(statistic, color="black", linestyle=":", label=f"mean - 3 sigma {statistic:.0f} mV")
    axis.set_xlim(min(limit, statistic, levels[0]) - 3 * step, levels[-1] + 3 * step)
    axis.set_xlabel(f"{label} (mV)")
    axis.set_ylabel("Samples")
    axis.set_title(f"{label}, {len(values)} mismatch samples at {where_text(*where)}", fontsize=10)
    axis.legend(loc="upper left", fontsize=8)
    save(figure, path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a folder of signoff sim runs")
    parser.add_argument("runs", help="folder holding the signoff sim output folders")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "sram32x8.limits.toml"))
    parser.add_argument("--schedule", default=str(ROOT / "benches" / "stim" / "access.csv"))
    args = parser.parse_args(argv)

    # Read every input before drawing, so a bad one leaves no partial set
    try:
        if not Path(args.runs).is_dir():
            raise PlotError(f"{args.runs} is not a folder")
        print(f"reading the runs under {args.runs}")
        waves = load_read_waves(args.runs, args.schedule)
        access_corner, access = load_access_sweep(args.runs)
        energy = load_energy(args.runs)
        standby_corner, standby_vdd, standby = load_standby(args.runs)
        snm_where, snm = load_samples(args.runs, "cell_snm", "hs_snm_mv")
        wm_where, wm = load_samples(args.runs, "cell_wm", "wm_mv")
        limits = read_limits(args.limits)
        snm_limit = spec_min(limits, "cell_snm.hs_snm_mv")
        wm_limit = spec_min(limits, "cell_wm.wm_mv")
        standby_marks = standby_limits(limits)
    except PlotError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 2

    try:
        import matplotlib
    except ImportError:
        print("datasheet_plots: error: matplotlib is not installed (python3 -m pip install matplotlib)",
              file=sys.stderr)
        return 2
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw the figures
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_read_waves(plt, waves, out / "read_waveform.png")
    plot_access_sweep(plt, access_corner, access, out / "access_time.png")
    plot_energy(plt, energy, out / "read_energy.png")
    plot_standby(plt, standby_corner, standby_vdd, standby, standby_marks, out / "standby_current.png")
    plot_histogram(plt, snm_where, snm, snm_limit, "Half-select SNM", out / "hs_snm_histogram.png")
    plot_histogram(plt, wm_where, wm, wm_limit, "Write margin", out / "wm_histogram.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
