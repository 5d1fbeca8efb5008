#!/usr/bin/env python3
# Wordlines at power-up

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, environment, environment_number, fail, read_wrdata  # noqa: E402

RSTN = "v(rstn)"
VDD = "v(vdd)"
LINES = ([f"v(xdut.xcore.wl{row})" for row in range(16)]
         + ["v(xdut.xcore.rwl)", "v(xdut.xcore.wwl0)", "v(xdut.xcore.wwl1)"])


def release_time(time, rstn, vdd):
    """Time at which RSTN first rises through half supply."""
    high = rstn > vdd / 2
    if high[0]:
        raise MeasureError("RSTN is already high at the first time point")
    if not high.any():
        raise MeasureError("RSTN never rises through half supply")
    index = int(np.argmax(high))
    fraction = (vdd / 2 - rstn[index - 1]) / (rstn[index] - rstn[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def highest_line(waves, names, end):
    """Highest voltage of any of the lines from the start up to end, with the line and its time."""
    time = waves["time"]
    inside = time <= end
    best = None
    for name in names:
        values = waves[name]

        # Take the samples inside, and the value at the end itself
        times = np.append(time[inside], end)
        levels = np.append(values[inside], np.interp(end, time, values))
        index = int(np.argmax(levels))
        if best is None or levels[index] > best[0]:
            best = (float(levels[index]), name, float(times[index]))
    return best


def main():
    parser = argparse.ArgumentParser(description="Highest wordline and WWL voltage while RSTN is low.")
    parser.add_argument("--file", default="lines.txt", help="wrdata file in the run folder (default lines.txt)")
    arguments = parser.parse_args()

    try:
        vdd = environment_number("SIGNOFF_VDD")
        path = Path(environment("SIGNOFF_DIR")) / arguments.file
        waves = read_wrdata(path, [RSTN, VDD] + LINES)
        print(f"checking {len(LINES)} lines in {path} ({len(waves['time'])} points)")
        release = release_time(waves["time"], waves[RSTN], vdd)
        level, name, when = highest_line(waves, LINES, release)
    except MeasureError as error:
        fail("power_up_check", error)

    supply = float(np.interp(release, waves["time"], waves[VDD]))
    print(f"RSTN rises at {release * 1e9:.2f} ns, with VDD at {supply:.3f} V")
    print(f"highest line while RSTN is low: {name}, {level * 1e3:.1f} mV at {when * 1e9:.2f} ns")
    print(f"wl_peak_mv = {level * 1e3:.1f}")


if __name__ == "__main__":
    main()
