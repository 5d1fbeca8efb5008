"""Sequencer standby current"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
TOP = "sram_seq"
PORTS = ("clk", "en", "fast", "sleep", "rstn", "le", "iso", "hdr_n", "ready")
SUPPLIES = ("VDD", "VSS")

# Output pins of the kit's cells. Every other pin must be connected.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "GCLK", "L_HI", "L_LO"}

# Stimulus at 125 MHz: rising edges at 10 ns + 8 ns * k, inputs moved 6 ns after an edge
PERIOD_NS = 8.0
FIRST_EDGE_NS = 10.0
RSTN_RELEASE_NS = 5.0
EDGES = 10
SLEEP_EDGE = 8
EDGE_NS = 0.1

# The wake-up ends at edge 8, so ready is sampled before the sleep request is seen.
READY_SAMPLE_NS = FIRST_EDGE_NS + (SLEEP_EDGE - 0.5) * PERIOD_NS

# Settled standby is measured in two halves, well after the clock stops.
# The inner nodes of stacked transistors charge by leakage alone, so at 27 C
# the current is still 4% high 2 us after the last edge and within 0.2% after
# 10 us. The step grows to 20 ns once the clock has stopped.
WINDOW_NS = (10e3, 15e3, 20e3)
MAX_STEP_NS = 20.0
SETTLED_TOLERANCE = 0.01

# Outputs in standby: isolated, header off, fast mode kept
STANDBY_LEVELS = {"le": 0, "iso": 1, "hdr_n": 1, "ready": 0}
LEVEL_TOLERANCE = 0.1


class StandbyError(RuntimeError):
    pass


# Verilog netlist

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\s*\d+\s*\])?"


def net_name(text):
    """A net reference as one string: an escaped name loses its backslash, a bit keeps its index."""
    text = text.strip()
    if not re.fullmatch(NAME, text):
        raise StandbyError(f"unsupported net expression: {text!r}")
    if text.startswith("\\"):
        return text[1:].strip()
    return re.sub(r"\s+", "", text)


def parse_netlist(text, top=TOP):
    """Ports, vector names, assignments and instances of a flat gate-level module."""
    text = strip_comments(text)
    match = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise StandbyError(f"no module {top} in the netlist")
    ports = [net_name(port) for port in match[1].split(",") if port.strip()]
    vectors = set()
    assigns = []
    instances = []
    for statement in match[2].split(";"):
        statement = statement.strip()
        if not statement:
            continue
        declaration = re.fullmatch(r"(input|output|inout|wire)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*(.*)", statement, re.S)
        if declaration:
            if declaration[2]:
                vectors.update(net_name(name) for name in declaration[3].split(","))
            continue
        assign = re.fullmatch(r"assign\s+(.*?)\s*=\s*(.*)", statement, re.S)
        if assign:
            assigns.append((net_name(assign[1]), net_name(assign[2])))
            continue
        instance = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\((.*)\)", statement, re.S)
        if not instance:
            raise StandbyError(f"unsupported statement: {statement[:80]!r}")
        pins = {}
        for pin, net in re.findall(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)", instance[3]):
            if pin in pins:
                raise StandbyError(f"pin {pin} of {instance[2]} is connected twice")
            pins[pin] = net_name(net) if net.strip() else None
        instances.append((instance[1], instance[2].lstrip("\\"), pins))
    for net in [net for pair in assigns for net in pair] + [net for _, _, pins in instances for net in pins.values()]:
        if net in vectors:
            raise StandbyError(f"whole vector {net} used as one net")
    return ports, assigns, instances


def read_subcircuits(text):
    """Port lists of the .subckt lines in a SPICE library, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    return {match[1].lower(): match[2].split()
            for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I)}


def spice_names(names):
    """A SPICE-safe name for each net, unique without regard to case."""
    chosen = {}
    taken = set()
    for name in names:
        base = re.sub(r"[^A-Za-z0-9_]", "_", name)
        candidate = base
        suffix = 1
        while candidate.lower() in taken or candidate.lower() in {"0", "vdd", "vss"}:
            suffix += 1
            candidate = f"{base}_{suffix}"
        taken.add(candidate.lower())
        chosen[name] = candidate
    return chosen


def to_spice(verilog, subcircuits, top=TOP):
    """The netlist as a SPICE subcircuit with supply ports VDD and VSS, and its port list."""
    ports, assigns, instances = parse_netlist(verilog, top)

    # Merge assigned nets, keeping a port's name
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in assigns:
        left, right = find(left), find(right)
        if left != right:
            if right in ports and left not in ports:
                left, right = right, left
            parent[right] = left

    # Name every net once
    nets = list(ports)
    for _, _, pins in instances:
        nets.extend(net for net in pins.values() if net is not None)
    nets.extend(net for pair in assigns for net in pair)
    names = spice_names(dict.fromkeys(list(ports) + [find(net) for net in nets]))
    instance_names = spice_names(name for _, name, _ in instances)

    lines = [f".subckt {top} {' '.join(names[port] for port in ports)} {' '.join(SUPPLIES)}"]

    # Join ports that one assignment tied together
    groups = {}
    for port in ports:
        groups.setdefault(find(port), []).append(port)
    for members in groups.values():
        for port in members[1:]:
            lines.append(f"vtie_{names[port]} {names[port]} {names[members[0]]} 0")

    # Place each cell with its pins in the library's order
    for cell, instance, pins in instances:
        order = subcircuits.get(cell.lower())
        if order is None:
            raise StandbyError(f"cell {cell} of {instance} has no SPICE subcircuit")
        unknown = [pin for pin in pins if pin not in order]
        if unknown:
            raise StandbyError(f"{instance} ({cell}) has no pin {unknown[0]}")
        nodes = []
        for pin in order:
            net = pins.get(pin)
            if net is not None:
                nodes.append(names[find(net)])
            elif pin in SUPPLIES:
                nodes.append(pin)
            elif pin in OUTPUT_PINS:
                nodes.append(f"nc_{instance_names[instance]}_{pin}")
            else:
                raise StandbyError(f"input {pin} of {instance} ({cell}) is not connected")
        lines.append(f"x{instance_names[instance]} {' '.join(nodes)} {cell}")
    lines.append(f".ends {top}")
    return [names[port] for port in ports], "\n".join(lines) + "\n"


# Deck

def pwl(points):
    return "pwl(" + " ".join(f"{time:.4g}n {level}" for time, level in points) + ")"


def clock_points():
    points = [(0.0, "0")]
    for edge in range(EDGES):
        rise = FIRST_EDGE_NS + edge * PERIOD_NS
        fall = rise + PERIOD_NS / 2
        points += [(rise, "0"), (rise + EDGE_NS, "{vdd}"), (fall, "{vdd}"), (fall + EDGE_NS, "0")]
    return points


def step_points(time_ns, rising):
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return [(0.0, low), (time_ns, low), (time_ns + EDGE_NS, high)]


def write_deck(folder, header, netlist, ports):
    """The standby deck: reset, wake-up, sleep handshake, clock stopped."""
    sleep_ns = FIRST_EDGE_NS + (SLEEP_EDGE - 1) * PERIOD_NS + 6.0
    sources = {
        "clk": pwl(clock_points()),
        "rstn": pwl(step_points(RSTN_RELEASE_NS, rising=True)),
        "en": "dc 0",
        "fast": "dc {vdd}",
        "sleep": pwl(step_points(sleep_ns, rising=True)),
    }
    loads = {"le": "sg13g2_buf_2", "iso": "sg13g2_buf_4", "hdr_n": "sg13g2_buf_2", "ready": "sg13g2_buf_2"}
    reasons = {
        "le": "the mode line's buffer in the macro",
        "iso": "iso's buffer to every wordline driver and Q clamp",
        "hdr_n": "the header's own gate driver",
        "ready": "one pin load outside the macro",
    }
    if sorted(ports) != sorted(PORTS):
        raise StandbyError(f"netlist ports {ports} are not the sequencer's {list(PORTS)}")

    lines = [
        "* Sequencer standby current",
        f".include {header}",
        f".include {STDCELL_SPICE}",
        f".include {netlist}",
        ".option klu method=gear reltol=1e-4",
        "",
        "* Supplies",
        "* The sequencer has its own source. Drivers and loads sit on another.",
        "vseq vdd_seq 0 {vdd}",
        "vdrive vdd_drive 0 {vdd}",
        "",
        "* Inputs through the kit's buffers",
    ]
    for port, source in sources.items():
        lines.append(f"v{port} {port}_source 0 {source}")
        lines.append(f"xdrive_{port} {port} {port}_source vdd_drive 0 sg13g2_buf_2 $ a typical driving gate")
    lines += ["", "* Sequencer"]
    lines.append(f"xseq {' '.join(ports)} vdd_seq 0 {TOP}")
    lines += ["", "* Next stages"]
    for port, cell in loads.items():
        lines.append(f"xload_{port} {port}_load {port} vdd_drive 0 {cell} $ {reasons[port]}")
    start, middle, stop = WINDOW_NS
    lines += [
        "",
        f".tran 0.1n {stop:g}n 0 {MAX_STEP_NS:g}n",
        f".meas tran i_first avg i(vseq) from={start:g}n to={middle:g}n",
        f".meas tran i_second avg i(vseq) from={middle:g}n to={stop:g}n",
        f".meas tran v_ready_awake find v(ready) at={READY_SAMPLE_NS:g}n",
    ]
    lines += [f".meas tran v_{port}_standby find v({port}) at={stop:g}n" for port in STANDBY_LEVELS]
    lines += [".end", ""]
    deck = folder / "seq_standby.sp"
    deck.write_text("\n".join(lines))
    return deck


def read_measures(text):
    """name = value lines of ngspice's .meas output."""
    measures = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text, re.M):
        try:
            measures[name.lower()] = float(value)
        except ValueError:
            continue
    return measures


def standby_current_ua(measures, vdd):
    """Mean supply current of the settled standby state in uA, after the checks of that state."""
    needed = ["i_first", "i_second", "v_ready_awake"] + [f"v_{port}_standby" for port in STANDBY_LEVELS]
    missing = [name for name in needed if name not in measures]
    if missing:
        raise StandbyError(f"measures missing: {', '.join(missing)}")

    # Check the handshake: awake first, then every output at its standby level
    if abs(measures["v_ready_awake"] - vdd) > LEVEL_TOLERANCE * vdd:
        raise StandbyError(f"ready was {measures['v_ready_awake']:.3f} V before the sleep request, so the wake-up did not end")
    for port, level in STANDBY_LEVELS.items():
        value = measures[f"v_{port}_standby"]
        if abs(value - level * vdd) > LEVEL_TOLERANCE * vdd:
            raise StandbyError(f"{port} is {value:.3f} V in standby, expected {level * vdd:.3f} V")

    # ngspice counts a source's current into its positive node, so a load draws a negative one
    first, second = -measures["i_first"], -measures["i_second"]
    mean = (first + second) / 2
    if mean <= 0:
        raise StandbyError(f"supply current of {mean:.4g} A is not drawn from the supply")
    if abs(first - second) > SETTLED_TOLERANCE * mean:
        raise StandbyError(f"current moved from {first:.4g} A to {second:.4g} A, so standby has not settled")
    return mean * 1e6


# Runs

def synthesise(folder):
    """The gate netlist of the flow's own synthesis."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise StandbyError("FLOW_HOME is not set")
    work = folder / "synth"
    shutil.rmtree(work, ignore_errors=True)
    print("synthesising the sequencer", flush=True)
    run = subprocess.run(
        ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={work}", "synth"],
        capture_output=True, text=True, env=os.environ | {"TMPDIR": "/tmp"}, timeout=600)
    (folder / "synth.log").write_text(run.stdout + run.stderr)
    netlist = work / "results" / "ihp-sg13g2" / TOP / "base" / "1_2_yosys.v"
    if run.returncode != 0 or not netlist.exists():
        raise StandbyError(f"synthesis failed (log: {folder / 'synth.log'})")
    return netlist


def own_header(folder, process, vdd, temp):
    header = folder / "header.spice"
    header.write_text(f"* {process}, {vdd} V, {temp} C\n.lib cornerMOSlv.lib mos_{process}\n"
                      f".temp {temp}\n.param vdd={vdd}\n")
    return header


def simulate(folder, deck):
    if shutil.which("ngspice") is None:
        raise StandbyError("ngspice is not installed")
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    print("running ngspice", flush=True)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=1800)
    log = run.stdout + run.stderr
    (folder / "seq_standby.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted", log, re.M | re.I):
        raise StandbyError(f"ngspice failed (log: {folder / 'seq_standby.log'})")
    return log


def measure(folder, spice, ports, header, vdd):
    """Standby current in uA of a sequencer subcircuit at the header's corner."""
    deck = write_deck(folder, header, spice, ports)
    return standby_current_ua(read_measures(simulate(folder, deck)), vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="gate netlist; by default the flow's synthesis is run")
    parser.add_argument("--folder", type=Path, help="work folder")
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS", "tt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    options = parser.parse_args(argv)

    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR") or
                                    ROOT / "build" / "seq_standby" / f"{options.process}_{options.vdd:g}v_{options.temp:g}c")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # Convert the gate netlist
        netlist = options.netlist.resolve() if options.netlist else synthesise(folder)
        print(f"converting {netlist}", flush=True)
        try:
            verilog = netlist.read_text()
        except OSError as error:
            raise StandbyError(f"cannot read {netlist}: {error.strerror}") from error
        ports, subcircuit = to_spice(verilog, read_subcircuits(STDCELL_SPICE.read_text()))
        spice = folder / f"{TOP}.spice"
        spice.write_text(f"* {TOP} from {netlist.name}\n" + subcircuit)
        cells = subcircuit.count("\nx")
        print(f"{cells} cells", flush=True)

        # Simulate the corner
        # signoff gives its models and corner in SIGNOFF_HEADER, and a plain run writes its own.
        header = os.environ.get("SIGNOFF_HEADER")
        header = Path(header) if header else own_header(folder, options.process, options.vdd, options.temp)
        current = measure(folder, spice, ports, header, options.vdd)
    except (StandbyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"i_seq_standby_ua = {current:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
