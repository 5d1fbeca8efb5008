#!/usr/bin/env python3
# Standby current of the macro

import argparse
import sys
from collections import deque
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, environment, fail, read_schedule, read_wrdata  # noqa: E402

WINDOW_S = 1e-6
SETTLED_V = 1e-3
AGREE_FRACTION = 0.02
AGREE_FLOOR_A = 10e-9
VDDP = "v(xdut.vddp)"
CURRENT_NAMES = ["i(v_vdd)", "v_vdd#branch"]


def standby_span_ns(rows):
    """Header-off edge (the edge after the one that first sees SLEEP) and the fall of SLEEP before the restart."""
    for index, row in enumerate(rows):
        if row["sleep"]:
            if index + 2 >= len(rows):
                raise MeasureError("the schedule ends before the clock restarts after SLEEP")
            restart = rows[index + 2]
            return rows[index + 1]["t_rise_ns"], restart["t_rise_ns"] - restart["period_ns"] / 2
    raise MeasureError("the schedule never raises SLEEP")


def settled_times(time, vddp, start):
    """Every sample time t >= start + 1 us at which V(VDDP) spanned less than 1 mV over [t - 1 us, t]."""
    highest, lowest = deque(), deque()
    first = int(np.searchsorted(time, start))
    oldest = first
    for index in range(first, len(time)):
        while highest and vddp[highest[-1]] <= vddp[index]:
            highest.pop()
        highest.append(index)
        while lowest and vddp[lowest[-1]] >= vddp[index]:
            lowest.pop()
        lowest.append(index)
        if time[index] < start + WINDOW_S:
            continue

        # Drop samples older than the window, and add the interpolated value at its start
        begin = time[index] - WINDOW_S
        while time[oldest] < begin:
            oldest += 1
        while highest[0] < oldest:
            highest.popleft()
        while lowest[0] < oldest:
            lowest.popleft()
        edge = float(np.interp(begin, time, vddp))
        span = max(vddp[highest[0]], edge) - min(vddp[lowest[0]], edge)
        if span < SETTLED_V:
            yield float(time[index])


def settle_time(time, vddp, start):
    """First sample time t >= start + 1 us at which V(VDDP) spanned less than 1 mV over [t - 1 us, t]."""
    for settled in settled_times(time, vddp, start):
        return settled
    raise MeasureError(f"V(VDDP) never stays within {SETTLED_V * 1e3:g} mV for {WINDOW_S * 1e6:g} us "
                       f"after the header turns off at {start * 1e9:.1f} ns")


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points))
    return float(area / (stop - start))


def agree(first, second):
    return abs(second - first) <= max(AGREE_FRACTION * max(abs(first), abs(second)), AGREE_FLOOR_A)


def measure(waves, current_name, header_off, wake=None):
    """Return (start, mean current, mean V(VDDP), mean current of the window before) of the first steady window.

    A window [t, t + 1 us] counts once V(VDDP) spanned less than 1 mV over [t - 1 us, t] and the mean
    current of [t - 1 us, t] agrees with its own within 2 % (10 nA at least). Both windows end by wake,
    the fall of SLEEP, or by the end of the data.
    """
    time, vddp = waves["time"], waves[VDDP]
    if header_off < time[0] or header_off > time[-1]:
        raise MeasureError(f"the header turns off at {header_off * 1e9:.1f} ns, outside the data")
    end = time[-1] if wake is None else min(wake, time[-1])

    # Current drawn from the supply is positive, so the source's own current is negated
    current = -waves[current_name]

    settled = None
    for start in settled_times(time, vddp, header_off):
        settled = start if settled is None else settled
        if start + WINDOW_S > end:
            break
        before = window_mean(time, current, start - WINDOW_S, start)
        mean = window_mean(time, current, start, start + WINDOW_S)
        if agree(before, mean):
            return start, mean, window_mean(time, vddp, start, start + WINDOW_S), before

    if settled is None:
        raise MeasureError(f"V(VDDP) never stays within {SETTLED_V * 1e3:g} mV for {WINDOW_S * 1e6:g} us "
                           f"after the header turns off at {header_off * 1e9:.1f} ns")
    if settled + WINDOW_S > end:
        raise MeasureError(f"the 1 us window from {settled * 1e6:.3f} us runs past the data or the wake "
                           f"(end {end * 1e6:.3f} us)")
    raise MeasureError(f"V(VDDP) settles at {settled * 1e6:.3f} us, but the mean current of two 1 us windows "
                       f"in a row never agrees within {AGREE_FRACTION * 100:g} % before {end * 1e6:.3f} us")


def main():
    parser = argparse.ArgumentParser(description="Measure the settled standby current of the macro.")
    parser.add_argument("name", nargs="?", help="schedule name, as in benches/stim/NAME.csv")
    parser.add_argument("--header-off-ns", type=float, help="time of the header-off edge, in place of the schedule")
    parser.add_argument("--stim", default="benches/stim", help="stimulus folder (default benches/stim)")
    parser.add_argument("--file", default="standby.txt", help="wrdata file in the run folder (default standby.txt)")
    arguments = parser.parse_args()
    if arguments.name is None and arguments.header_off_ns is None:
        parser.error("give a schedule name or --header-off-ns")

    try:
        wake = None
        if arguments.header_off_ns is not None:
            header_off = arguments.header_off_ns
        else:
            header_off, wake = standby_span_ns(read_schedule(Path(arguments.stim) / f"{arguments.name}.csv"))
        path = Path(environment("SIGNOFF_DIR")) / arguments.file
        header = path.read_text(errors="replace").split("\n", 1)[0].lower().split() if path.is_file() else []
        current_name = next((name for name in CURRENT_NAMES if name in header), CURRENT_NAMES[0])
        waves = read_wrdata(path, [VDDP, current_name])
        span = "" if wake is None else f", SLEEP falls at {wake:.1f} ns"
        print(f"header off at {header_off:.1f} ns{span}, reading {path} ({len(waves['time'])} points)")
        settled, current, level, before = measure(waves, current_name, header_off * 1e-9,
                                                  None if wake is None else wake * 1e-9)
    except MeasureError as error:
        fail("standby_check", error)

    print(f"steady from {settled * 1e6:.3f} us: {before * 1e6:.4f} uA over the 1 us before, "
          f"{current * 1e6:.4f} uA over the 1 us after")
    print(f"i_standby_ua = {current * 1e6:.4f}")
    print(f"vddp_settled_v = {level:.4f}")


if __name__ == "__main__":
    main()
