#!/usr/bin/env python3
# Stimulus schedules of the testbenches

import argparse
import csv
import io
import os
import random
from dataclasses import dataclass, field
from pathlib import Path

FAST_PERIOD_NS = 8.0
LOW_ENERGY_PERIOD_NS = 50.0
EDGE_NS = 0.1
STANDBY_STOP_NS = 14000.0
POWER_UP_HOLD_NS = 150.0
POWER_UP_SLOW_RAMP_NS = 1000.0
START_IMBALANCE_V = 0.005
POWER_UP_SEED = 8
WAKEUP_READS = [31, 30, 0]
PROBE_BEFORE_STOP_NS = 1.0
CAPTURE_LATCHES = ["en", "we"] + [f"a{bit}" for bit in range(5)] + [f"d{bit}" for bit in range(8)]

CSV_COLUMNS = ["index", "t_rise_ns", "period_ns", "op", "address", "data", "expected",
               "fast", "sleep", "rstn", "window"]

PINS = (["clk", "en", "we"] + [f"a{bit}" for bit in range(5)] + [f"d{bit}" for bit in range(8)]
        + ["fast", "sleep", "rstn"])


@dataclass
class Cycle:
    period_ns: float
    op: str = "idle"
    address: int | None = None
    data: int | None = None
    fast: int = 1
    sleep: int = 0
    rstn: int = 1
    window: str = ""
    stop_before_ns: float = 0.0  # clock held low this long before the cycle
    rstn_fall_ns: float | None = None  # RSTN falls this long after the cycle's rising edge
    check: bool = True  # a read whose data the schedule expects


@dataclass
class Schedule:
    name: str
    cycles: list
    quarter: bool = False
    preset: dict = field(default_factory=dict)
    hold_ns: float = 0.0  # clock held low and inputs at their first levels this long before the first cycle
    discharged: bool = False  # the run starts from 0 V, with only the power-up imbalance of the cells
    ready: bool = False  # the sequencer starts at its last wake-up edge instead of in reset
    probe_cells: bool = False  # every cell's stored level is measured at the end of the run


def format_ns(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def format_byte(value):
    return f"0x{value:02x}"


# Cycle builders

def idle(period_ns, fast, **extra):
    return Cycle(period_ns, fast=fast, **extra)


def write(address, data, period_ns, fast, **extra):
    return Cycle(period_ns, "write", address, data, fast=fast, **extra)


def read(address, period_ns, fast, **extra):
    return Cycle(period_ns, "read", address, fast=fast, **extra)


def start_up(fast):
    # Hold RSTN for one cycle, then give the sequencer its eight wake-up edges
    # Only the benches of the reset and the wake-up themselves run it. The others start
    # with the sequencer's flops at the seventh wake-up edge (ready_start).
    # The start-up always runs on the fast clock, because the wake-up only counts
    # edges and a 50 ns start-up would cost each low-energy run 500 ns of idle.
    cycles = [idle(FAST_PERIOD_NS, fast, rstn=0)]
    cycles += [idle(FAST_PERIOD_NS, fast) for _ in range(8)]
    return cycles


def ready_start(fast):
    # The eighth wake-up edge alone. iso stays high over the first 8 ns, while the
    # discharged periphery settles, and clears the captured EN and WE, the timer and
    # the output latches as it does in a full wake-up.
    return [idle(FAST_PERIOD_NS, fast)]


def checkerboard(address):
    return 0xFF if ((address >> 1) ^ address) & 1 else 0x00


def standby_byte(address):
    return (((~address) & 7) << 5) | address


def rotate_left(value, count):
    count %= 8
    return ((value << count) | (value >> (8 - count))) & 0xFF


# Schedules

def smoke():
    fast, slow = FAST_PERIOD_NS, LOW_ENERGY_PERIOD_NS
    cycles = ready_start(1)
    cycles += [write(0x1F, 0x35, fast, 1), write(0x1E, 0xC9, fast, 1),
               read(0x1F, fast, 1), read(0x1E, fast, 1)]

    # Change mode at an idle edge
    cycles.append(idle(slow, 0))

    # Write the inverse so that every read moves Q
    cycles += [write(0x1F, 0xCA, slow, 0), write(0x1E, 0x36, slow, 0),
               read(0x1F, slow, 0), read(0x1E, slow, 0)]
    return Schedule("smoke", cycles, ready=True)


def pattern(name, fast):
    period = FAST_PERIOD_NS if fast else LOW_ENERGY_PERIOD_NS
    addresses = range(8)
    cycles = ready_start(fast)
    cycles += [write(a, checkerboard(a), period, fast) for a in addresses]
    cycles += [read(a, period, fast) for a in addresses]
    cycles += [write(a, checkerboard(a) ^ 0xFF, period, fast) for a in reversed(addresses)]
    cycles += [read(a, period, fast) for a in reversed(addresses)]
    preset = {a: checkerboard(a) ^ 0xFF for a in addresses}
    return Schedule(name, cycles, quarter=True, preset=preset, ready=True)


def access():
    period = FAST_PERIOD_NS
    cycles = ready_start(1)
    cycles += [write(0x1F, 0xFF, period, 1), read(0x1F, period, 1, window="read1"),
               write(0x1F, 0x00, period, 1), read(0x1F, period, 1, window="read2")]
    return Schedule("access", cycles, ready=True)


def standby(stop_ns=STANDBY_STOP_NS):
    period = FAST_PERIOD_NS
    cycles = ready_start(1)

    # Enter standby, iso at the first edge and the header off at the second
    # Every byte holds a value unique to its address from the preset, which saves 32
    # writes that would cost as much as the reads after the stop.
    cycles += [idle(period, 1, sleep=1), idle(period, 1, sleep=1)]

    # Restart the clock with SLEEP low and wait for READY
    cycles.append(idle(period, 1, stop_before_ns=stop_ns))
    cycles += [idle(period, 1) for _ in range(9)]
    cycles += [read(a, period, 1) for a in range(32)]
    return Schedule("standby", cycles, preset={a: standby_byte(a) for a in range(32)}, ready=True)


def energy():
    fast, slow = FAST_PERIOD_NS, LOW_ENERGY_PERIOD_NS
    data = {a: rotate_left(0x55, a) for a in range(8)}
    cycles = ready_start(1)

    # The preset holds the data, so the run spends no writes
    cycles += [read(a, fast, 1, window="fast") for a in range(8)]
    cycles.append(idle(slow, 0))
    cycles += [read(a, slow, 0, window="le") for a in range(8)]
    return Schedule("energy", cycles, preset=dict(data), ready=True)


def power():
    period = FAST_PERIOD_NS
    cycles = ready_start(1)
    for a in range(8):
        cycles += [write(a, rotate_left(0x55, a), period, 1, window="power"),
                   read(a, period, 1, window="power")]
    return Schedule("power", cycles, ready=True)


def reset_read():
    period = FAST_PERIOD_NS
    cycles = ready_start(1)

    # Reset in the middle of a read of row 15, with its wordline up
    cycles.append(read(0x1E, period, 1, rstn_fall_ns=1.5, check=False))
    cycles.append(idle(period, 1, rstn=0))

    # Wake up again and read the whole row
    cycles += [idle(period, 1) for _ in range(8)]
    cycles += [read(0x1E, period, 1), read(0x1F, period, 1)]
    return Schedule("reset_read", cycles, preset={a: standby_byte(a) for a in range(32)}, ready=True)


def write_release():
    period = FAST_PERIOD_NS
    cycles = ready_start(1)

    # Write a 1 and then a 0 into every cell of address 31, far row and far column
    cycles += [write(0x1F, 0xFF, period, 1, window="write1"), write(0x1F, 0x00, period, 1, window="write2"),
               read(0x1F, period, 1)]
    return Schedule("write_release", cycles, ready=True)


def wakeup():
    # Read the forced write's address, its row partner and one byte of another row, then
    # probe every cell at the end of the run for a byte that the wake-up changed
    period = FAST_PERIOD_NS
    cycles = start_up(1)
    cycles += [read(a, period, 1) for a in WAKEUP_READS]
    return Schedule("wakeup", cycles, preset={a: standby_byte(a) for a in range(32)}, probe_cells=True)


def power_up(name="power_up", ramp_ns=0.0):
    period = FAST_PERIOD_NS

    # Hold RSTN low and the clock stopped while VDD ramps, then start up
    # Both halves of the first and the last row get address-unique bytes, and every
    # read moves some Q bits.
    addresses = [0x00, 0x01, 0x1E, 0x1F]
    cycles = start_up(1)
    cycles += [write(a, standby_byte(a), period, 1) for a in addresses]
    cycles += [read(a, period, 1) for a in addresses]
    return Schedule(name, cycles, hold_ns=ramp_ns + POWER_UP_HOLD_NS, discharged=True)


def power_up_slow():
    # The same start-up after a 1 us ramp, the clock and RSTN held as long after its end
    return power_up("power_up_slow", POWER_UP_SLOW_RAMP_NS)


def all_schedules():
    return [smoke(), pattern("pattern_fast", 1), pattern("pattern_le", 0), access(),
            standby(), energy(), power(), reset_read(), write_release(), wakeup(), power_up(),
            power_up_slow()]


# Timing

def close(schedule):
    # Add a last idle edge, so the last read has a rising edge to be sampled before
    last = schedule.cycles[-1]
    return schedule.cycles + [idle(last.period_ns, last.fast, sleep=last.sleep)]


def rise_times(cycles, hold_ns=0.0):
    rises = []
    time = hold_ns + cycles[0].period_ns
    for index, cycle in enumerate(cycles):
        if index:
            previous = cycles[index - 1]
            if cycle.stop_before_ns > 0:
                time += previous.period_ns / 2 + cycle.stop_before_ns
            else:
                time += previous.period_ns
        rises.append(time)
    return rises


def input_change_times(cycles, rises):
    # Inputs move at the falling clock edge before the cycle, so they share its breakpoints.
    # After a stopped clock they move half a period before the restart instead, to keep SLEEP
    # high through the whole standby.
    times = [0.0]
    for index in range(1, len(cycles)):
        cycle, previous = cycles[index], cycles[index - 1]
        if cycle.stop_before_ns > 0:
            times.append(rises[index] - cycle.period_ns / 2)
        else:
            times.append(rises[index - 1] + previous.period_ns / 2)
    return times


def pin_levels(cycles, quarter):
    levels = []
    address, data = 0, 0
    for cycle in cycles:
        if cycle.op != "idle":
            address = cycle.address
        if cycle.op == "write":
            data = cycle.data
        level = {"en": int(cycle.op != "idle"), "we": int(cycle.op == "write"),
                 "fast": cycle.fast, "sleep": cycle.sleep, "rstn": cycle.rstn}
        for bit in range(3 if quarter else 5):
            level[f"a{bit}"] = (address >> bit) & 1
        for bit in range(8):
            level[f"d{bit}"] = (data >> bit) & 1
        levels.append(level)
    return levels


# Memory model

def expected_reads(schedule, cycles):
    memory = dict(schedule.preset)
    expected = []
    for cycle in cycles:
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
            expected.append(None)
        elif cycle.op == "read":
            expected.append(memory.get(cycle.address, "x") if cycle.check else "x")
        else:
            expected.append(None)
    return expected


# Writers

def level_token(bit):
    return "{vdd}" if bit else "0"


def pwl_source(pin, points):
    tokens = [f"{format_ns(time)}n {level_token(bit)}" for time, bit in points]
    lines = []
    for start in range(0, len(tokens), 6):
        lines.append(" ".join(tokens[start:start + 6]))
    text = f"v_{pin} {pin}_src 0 pwl(" + lines[0]
    for line in lines[1:]:
        text += "\n+ " + line
    return text + ")"


def edge_points(changes, initial):
    # Centre each 100 ps edge on its nominal time
    points = [(0.0, initial)]
    level = initial
    for time, bit in changes:
        if bit == level:
            continue
        points += [(time - EDGE_NS / 2, level), (time + EDGE_NS / 2, bit)]
        level = bit
    return points


def clock_points(cycles, rises):
    changes = []
    for cycle, rise in zip(cycles, rises):
        changes += [(rise, 1), (rise + cycle.period_ns / 2, 0)]
    return edge_points(changes, 0)


def windows(cycles, rises):
    spans = {}
    for cycle, rise in zip(cycles, rises):
        if not cycle.window:
            continue
        start, _ = spans.get(cycle.window, (rise, rise))
        spans[cycle.window] = (start, rise + cycle.period_ns)
    return spans


def banner(comment, name):
    return (f"{comment} Generated by tools/stimulus.py (schedule {name}). Do not edit this file.\n"
            f"{comment} Change the schedule in tools/stimulus.py and run python3 tools/stimulus.py.\n")


def cell_node(address, bit):
    row, half = address >> 1, address & 1
    return f"xdut.xcore.xarr.xcol{2 * bit + half}_xb{row >> 2}_x{row & 3}"


def preset_lines(schedule):
    """Initial conditions of every cell: the schedule's preset, else 0."""
    lines = ["* array preset"]
    for address in range(32):
        key = address & 7 if schedule.quarter else address
        value = schedule.preset.get(key, 0)
        for bit in range(8):
            one = (value >> bit) & 1
            node = cell_node(address, bit)
            lines.append(f".ic v({node}_q)={level_token(one)} v({node}_qb)={level_token(1 - one)}")
    return lines + capture_lean_lines() + (awake_lines(schedule) if schedule.ready else [])


def awake_lines(schedule):
    """Sequencer flops as the seventh wake-up edge leaves them, in the first cycle's mode."""
    start_le = 1 - schedule.cycles[0].fast
    return ["* sequencer one edge before the end of its wake-up",
            f".param start_le={start_le}",
            ".include $ROOT/build/rtl/sram_seq_awake.sp"]


def capture_lean_lines():
    """Capture latches leaning a few mV to their cleared state at the start."""
    # From the discharged start every capture latch rises exactly balanced, and they all
    # resolve together about 3 ns in, where one large step made the Newton iteration
    # diverge at ss. On silicon mismatch decides each latch early in the ramp.
    lines = ["* capture latches leaning to their cleared state"]
    for latch in CAPTURE_LATCHES:
        lines.append(f".ic v(xdut.xcore.{latch}_lb)={START_IMBALANCE_V:g}")
    return lines


def spice_text(schedule):
    cycles = close(schedule)
    rises = rise_times(cycles, schedule.hold_ns)
    changes = input_change_times(cycles, rises)
    levels = pin_levels(cycles, schedule.quarter)
    stop = rises[-1] + cycles[-1].period_ns

    out = [banner("*", schedule.name).rstrip("\n")]
    out.append(f"* {len(cycles)} cycles, {format_ns(stop)} ns")
    out.append(f".param stim_stop={format_ns(stop)}n")
    if schedule.hold_ns:
        out.append(f".param stim_hold={format_ns(schedule.hold_ns)}n")
    for name, (start, end) in windows(cycles, rises).items():
        out.append(f".param window_{name}_start={format_ns(start)}n window_{name}_stop={format_ns(end)}n")
    out.append("")

    out.append(pwl_source("clk", clock_points(cycles, rises)))
    for pin in PINS[1:]:
        if schedule.quarter and pin == "a3":
            out.append("v_a3 a3_src 0 dc {vdd*(quarter-2*floor(quarter/2))}")
            continue
        if schedule.quarter and pin == "a4":
            out.append("v_a4 a4_src 0 dc {vdd*floor(quarter/2)}")
            continue
        pin_changes = [(time, level[pin]) for time, level in zip(changes[1:], levels[1:])]
        if pin == "rstn":
            pin_changes = sorted(pin_changes + [(rise + cycle.rstn_fall_ns, 0)
                                                for cycle, rise in zip(cycles, rises)
                                                if cycle.rstn_fall_ns is not None])
        points = edge_points(pin_changes, levels[0][pin])
        if len(points) == 1:
            out.append(f"v_{pin} {pin}_src 0 dc {level_token(points[0][1])}")
        else:
            out.append(pwl_source(pin, points))
    return "\n".join(out) + "\n"


def probe_rows(schedule):
    """Address, bit, cell node and expected level of every cell, for the probe at the end."""
    rows = []
    for address in range(32):
        value = schedule.preset.get(address, 0)
        for bit in range(8):
            rows.append((address, bit, f"{cell_node(address, bit)}_q", (value >> bit) & 1))
    return rows


def probe_text(schedule):
    """Control-block measures of every cell's stored node, 1 ns before the run ends."""
    cycles = close(schedule)
    rises = rise_times(cycles, schedule.hold_ns)
    at_ns = rises[-1] + cycles[-1].period_ns - PROBE_BEFORE_STOP_NS
    lines = [banner("*", schedule.name).rstrip("\n"), f"* stored level of every cell at {format_ns(at_ns)} ns"]
    for address, bit, node, _ in probe_rows(schedule):
        lines.append(f"meas tran cell_{address}_{bit} find v({node}) at={format_ns(at_ns)}n")
    return "\n".join(lines) + "\n"


def probe_save_text(schedule):
    """Control-block save of every cell's stored node, for the measures after the run."""
    lines = [banner("*", schedule.name).rstrip("\n")]
    nodes = [f"v({node})" for _, _, node, _ in probe_rows(schedule)]
    for start in range(0, len(nodes), 8):
        lines.append("save " + " ".join(nodes[start:start + 8]))
    return "\n".join(lines) + "\n"


def probe_csv_text(schedule):
    buffer = io.StringIO()
    buffer.write(banner("#", schedule.name))
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["address", "bit", "node", "expected"])
    for row in probe_rows(schedule):
        writer.writerow(row)
    return buffer.getvalue()


def imbalance_lines():
    """A few mV on one node of every cell, the side drawn at random with a fixed seed."""
    # Cells that ramp up exactly balanced all resolve at one time point and stop the
    # solver, where mismatch and noise on silicon decide each cell early in the ramp.
    draw = random.Random(POWER_UP_SEED)
    lines = ["* power-up imbalance of the array"]
    for address in range(32):
        for bit in range(8):
            node = cell_node(address, bit)
            side = "q" if draw.random() < 0.5 else "qb"
            lines.append(f".ic v({node}_{side})={START_IMBALANCE_V:g}")
    return lines


def preset_text(schedule):
    lines = imbalance_lines() if schedule.discharged else preset_lines(schedule)
    return "\n".join([banner("*", schedule.name).rstrip("\n")] + lines) + "\n"


def address_text(address, quarter):
    if address is None:
        return ""
    return f"q*8+{address}" if quarter else str(address)


def csv_text(schedule):
    cycles = close(schedule)
    rises = rise_times(cycles, schedule.hold_ns)
    expected = expected_reads(schedule, cycles)

    buffer = io.StringIO()
    buffer.write(banner("#", schedule.name))
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(CSV_COLUMNS)
    for index, (cycle, rise, value) in enumerate(zip(cycles, rises, expected)):
        if value is None:
            expected_text = ""
        else:
            expected_text = value if value == "x" else format_byte(value)
        writer.writerow([index, format_ns(rise), format_ns(cycle.period_ns), cycle.op,
                         address_text(cycle.address, schedule.quarter),
                         format_byte(cycle.data) if cycle.op == "write" else "",
                         expected_text, cycle.fast, cycle.sleep, cycle.rstn, cycle.window])
    return buffer.getvalue()


def generate(directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for schedule in all_schedules():
        (directory / f"{schedule.name}.sp").write_text(spice_text(schedule))
        (directory / f"{schedule.name}.csv").write_text(csv_text(schedule))
        (directory / f"{schedule.name}_preset.sp").write_text(preset_text(schedule))
        if schedule.probe_cells:
            (directory / f"{schedule.name}_cells_save.sp").write_text(probe_save_text(schedule))
            (directory / f"{schedule.name}_cells.sp").write_text(probe_text(schedule))
            (directory / f"{schedule.name}_cells.csv").write_text(probe_csv_text(schedule))
        cycles = close(schedule)
        reads = sum(cycle.op == "read" for cycle in cycles)
        stem = os.path.relpath(directory / schedule.name)
        print(f"wrote {stem}.sp and {stem}.csv: {len(cycles)} cycles, {reads} reads")


def main():
    parser = argparse.ArgumentParser(description="Write the testbench stimulus files.")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "benches" / "stim"),
                        help="output folder (default benches/stim)")
    generate(parser.parse_args().out)


if __name__ == "__main__":
    main()
