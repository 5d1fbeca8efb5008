"""Behavioural model against the transistors"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
READ_PATH = ROOT / "benches" / "model" / "read_path.sp"
ENERGY_READ = ROOT / "benches" / "model" / "energy_read.sp"
ENERGY_WRITE = ROOT / "benches" / "model" / "energy_write.sp"
STANDBY = ROOT / "benches" / "model" / "standby.sp"
ACCESS_BENCH = ROOT / "benches" / "access.sp"
MODEL = ROOT / "model" / "sram32x8_model.sv"
MODEL_BENCH = ROOT / "model" / "sram32x8_access_tb.sv"
SEQUENCER = ROOT / "rtl" / "sram_seq.sv"

# Stages of the access, in the order of the timing chain, and the model parameter of each
STAGES = (
    ("t_capture", "TCapture"),
    ("t_wordline", "TWordline"),
    ("t_replica", "TReplica"),
    ("t_sense", "TSense"),
    ("t_latch", "TLatch"),
    ("t_q", "TQ"),
)

MODEL_FIGURES = ("model_access_ns", "model_fast_read_pj", "model_le_read_pj", "model_le_to_fast_ratio",
                 "model_standby_ua")

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)


class ModelBenchError(RuntimeError):
    pass


def expand(path, root, keep_title=True, seen=()):
    """The deck at path with every .include inlined and $ROOT replaced by root."""
    path = Path(path)
    if not path.is_file():
        raise ModelBenchError(f"missing deck or include: {path}")
    if path in seen:
        raise ModelBenchError(f"include loop at {path}")
    lines = path.read_text().splitlines()
    if not keep_title:
        lines = lines[1:]
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        name = match.group(1).replace("$ROOT", str(root))
        target = Path(name) if Path(name).is_absolute() else Path(root) / name
        out.append(f"* {name}")
        out.extend(expand(target, root, True, seen + (path,)))
    return out


def read_values(text, names):
    """Each named figure printed once by ngspice as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise ModelBenchError(f"expected one '{name} = ...' line, found {len(found)}")
        if not re.fullmatch(NUMBER, found[0]):
            raise ModelBenchError(f"unreadable {name}: {found[0]!r}")
        values[name] = float(found[0])
    return values


def worst_read(reads):
    """The stage delays of the read whose chain is the longest, from {data: {stage: seconds}}."""
    if not reads:
        raise ModelBenchError("no read path results")
    totals = {data: sum(stages[name] for name, _ in STAGES) for data, stages in reads.items()}
    data = max(totals, key=totals.get)
    return data, reads[data]


def split_energy(fast_pj, le_pj):
    """F and H of a read from its energy in both modes: a low-energy read senses half the columns."""
    if not fast_pj > 0 or not le_pj > 0:
        raise ModelBenchError(f"read energies must be positive: fast {fast_pj}, low-energy {le_pj}")
    if not le_pj < fast_pj:
        raise ModelBenchError(f"the low-energy read ({le_pj} pJ) is not below the fast read ({fast_pj} pJ)")
    columns = 2.0 * (fast_pj - le_pj)
    fixed = fast_pj - columns
    if fixed <= 0:
        raise ModelBenchError(f"the fixed part of a read comes out at {fixed} pJ")
    return fixed, columns


def access_error_pct(model_ns, transistor_ns):
    """Magnitude of the model's access-time error against the transistors, in percent."""
    if not transistor_ns > 0 or not model_ns > 0:
        raise ModelBenchError(f"access times must be positive: model {model_ns}, transistors {transistor_ns}")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


def run_ngspice(deck, log):
    """Run one deck in batch mode from the project's root and return its output."""
    if shutil.which("ngspice") is None:
        raise ModelBenchError("ngspice is not installed")
    print(f"running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise ModelBenchError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line or "Timestep too small" in line:
            raise ModelBenchError(f"ngspice reported '{line.strip()}' on {deck.name}, see {log}")
    return text


def header_lines(header, netlist, stdcells):
    return [f".include {header}", f".include {netlist}", f".include {stdcells}"]


def run_deck(folder, blocks, source, name, figures, settings=(), keep_title=True):
    """Figures of one deck, run after the corner's header, netlist and standard cells.

    blocks is (header, netlist, stdcells, vdd); settings are lines placed after the deck,
    where they override its own .param lines.
    """
    header, netlist, stdcells, vdd = blocks
    deck = folder / f"{name}.sp"
    body = [f"Model bench deck {name}"] + header_lines(header, netlist, stdcells)
    body += [line for line in expand(source, ROOT, keep_title) if line.strip().lower() != ".end"]
    body += list(settings) + [f".param vdd={vdd}", ".end"]
    deck.write_text("\n".join(body) + "\n")
    text = run_ngspice(deck, folder / f"{name}.log")
    return read_values(text, figures)


def read_path(folder, blocks, data):
    """Stage delays of one read of the far column, in seconds."""
    names = [name for name, _ in STAGES]
    values = run_deck(folder, blocks, READ_PATH, f"read_path_{data}", names + ["q_end"], [f".param data={data}"])
    vdd = blocks[3]
    if (values["q_end"] > vdd / 2) != bool(data):
        raise ModelBenchError(f"the read path read {values['q_end']:.3f} V at Q for data {data}")
    return {name: values[name] for name in names}


def transistor_access(folder, blocks):
    """Access time of the whole macro in ns, from the access bench's own deck."""
    return run_deck(folder, blocks, ACCESS_BENCH, "access", ["t_access_ns"], keep_title=False)["t_access_ns"]


def model_access(folder, parameters):
    """Access time, read energies and standby current of the behavioural model, from a run in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelBenchError(f"{tool} is not installed")
    image = folder / "model_access.vvp"
    overrides = [f"-Psram32x8_access_tb.{name}={value!r}" for name, value in parameters.items()]
    print("compiling the model with its access bench", flush=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-s", "sram32x8_access_tb", *overrides, "-o", str(image),
         str(SEQUENCER), str(MODEL), str(MODEL_BENCH)],
        capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise ModelBenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    print("running the model's access bench", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "model_access.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ModelBenchError(f"vvp failed (exit {simulated.returncode})")
    if re.search(r"^FAIL", simulated.stdout, re.M):
        raise ModelBenchError("the model's access bench failed:\n" + simulated.stdout)
    return read_values(simulated.stdout, MODEL_FIGURES)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelBenchError("not set: " + ", ".join(missing))
    stdcells = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise ModelBenchError(f"missing the kit's standard cells: {stdcells}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "stdcells": stdcells,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        env = environment()
        folder = env["folder"]
        folder.mkdir(parents=True, exist_ok=True)

        blocks = (env["header"], env["netlist"], env["stdcells"], env["vdd"])

        # Stage delays from the read path, both data values
        reads = {data: read_path(folder, blocks, data) for data in (1, 0)}
        data, stages = worst_read(reads)
        parameters = {parameter: round(stages[name] * 1e9, 4) for name, parameter in STAGES}
        for name, parameter in STAGES:
            print(f"{name}_ns = {parameters[parameter]:.4f}")
        print(f"read_path_worst_data = {data}")

        # Energy of a read in each mode, of a write, and the standby current
        reads_pj = {}
        for le in (0, 1):
            values = run_deck(folder, blocks, ENERGY_READ, f"energy_read_le{le}", ["e_fixed_pj", "e_columns_pj"],
                              [f".param le={le}"])
            reads_pj[le] = values["e_fixed_pj"] + values["e_columns_pj"]
        fixed_pj, columns_pj = split_energy(reads_pj[0], reads_pj[1])
        write_pj = run_deck(folder, blocks, ENERGY_WRITE, "energy_write", ["e_write_pj"])["e_write_pj"]
        standby = run_deck(folder, blocks, STANDBY, "standby", ["i_standby_ua", "v_vddp_mv"])
        parameters.update({"EFixedPj": round(fixed_pj, 4), "EColumnsPj": round(columns_pj, 4),
                           "EWritePj": round(write_pj, 4), "IStandbyUa": round(standby["i_standby_ua"], 5)})
        print(f"block_fast_read_pj = {reads_pj[0]:.4f}")
        print(f"block_le_read_pj = {reads_pj[1]:.4f}")
        print(f"e_fixed_pj = {fixed_pj:.4f}")
        print(f"e_columns_pj = {columns_pj:.4f}")
        print(f"e_write_pj = {write_pj:.4f}")
        print(f"i_standby_ua = {standby['i_standby_ua']:.5f}")
        print(f"v_vddp_mv = {standby['v_vddp_mv']:.1f}")

        # Model and transistors
        model = model_access(folder, parameters)
        model_ns = model["model_access_ns"]
        for name in MODEL_FIGURES[1:]:
            print(f"{name} = {model[name]:.4f}")
        transistor_ns = transistor_access(folder, blocks)
        print(f"model_access_ns = {model_ns:.4f}")
        print(f"transistor_access_ns = {transistor_ns:.4f}")
        print(f"access_error_pct = {access_error_pct(model_ns, transistor_ns):.3f}")
    except ModelBenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
