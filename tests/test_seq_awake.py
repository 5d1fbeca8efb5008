"""Awake state of the sequencer's gates"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import seq_netlist  # noqa: E402

GATES = """.subckt sram_seq clk en fast sleep rstn le iso hdr_n ready VDD VSS
x_1_ iso _01_ VDD VSS sg13g2_inv_1
x_2_ hdr_n clk _02_ rstn VDD VSS sg13g2_dfrbpq_1
x_3_ _01_ clk _03_ rstn VDD VSS sg13g2_dfrbpq_1
x_4_ le clk _04_ rstn VDD VSS sg13g2_dfrbpq_1
.ends sram_seq
"""
SMALL_AWAKE = {"iso": 1, "hdr_n": 0, "le": "start_le"}

BENCH = """`timescale 1ns / 1ps
module awake_tb;
    logic clk = 0, en = 0, fast = 1, sleep = 0, rstn = 0;
    wire le, iso, hdr_n, ready;
    sram_seq dut (.*);
    always #4 clk = ~clk;
    initial begin
        #6 rstn = 1;
        repeat (7) @(posedge clk);
        #1 $display("iso=%b hdr_n=%b stopping=%b count=%b le=%b ready=%b",
                    dut.iso, dut.hdr_n, dut.stopping, dut.count, dut.le, ready);
        @(posedge clk);
        #1 $display("next edge: iso=%b ready=%b", dut.iso, ready);
        $finish;
    end
endmodule
"""


def test_flop_levels_direct_and_inverted():
    print("mapping a register held directly and one held inverted")
    levels = seq_netlist.flop_levels(GATES, SMALL_AWAKE)
    assert levels == {"x_2_": (0, False), "x_3_": (1, True), "x_4_": ("start_le", False)}


def test_awake_lines_swap_the_latch_nodes():
    print("checking the initial conditions of each flop")
    lines = seq_netlist.awake_text(GATES, path="xdut.xseq.xlogic", awake=SMALL_AWAKE).splitlines()
    assert all(line.startswith("*") for line in lines[:2])

    # iso high is held as a low Q on its flop, which drives the inverter
    assert lines[2:] == [
        ".ic v(xdut.xseq.xlogic.x_2_.net5)=0 v(xdut.xseq.xlogic.x_2_.net2)={vdd}",
        ".ic v(xdut.xseq.xlogic.x_3_.net5)=0 v(xdut.xseq.xlogic.x_3_.net2)={vdd}",
        ".ic v(xdut.xseq.xlogic.x_4_.net5)={vdd*start_le} v(xdut.xseq.xlogic.x_4_.net2)={vdd*(1-start_le)}"]


def test_unknown_flop_fails():
    print("a flop that holds no register of the awake state must fail")
    with pytest.raises(seq_netlist.AwakeError, match="x_9_"):
        seq_netlist.flop_levels(GATES.replace(".ends", "x_9_ _07_ clk _05_ rstn VDD VSS sg13g2_dfrbpq_1\n.ends"),
                                SMALL_AWAKE)


def test_missing_register_fails():
    print("a register of the awake state that no flop holds must fail")
    with pytest.raises(seq_netlist.AwakeError, match="stopping"):
        seq_netlist.flop_levels(GATES, dict(SMALL_AWAKE, stopping=0))


def test_awake_state_is_the_rtl_before_the_last_wake_up_edge(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    print("running the RTL through reset and seven wake-up edges in Icarus")
    (tmp_path / "awake_tb.sv").write_text(BENCH)
    image = tmp_path / "awake.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "sram_seq.sv"),
                               str(tmp_path / "awake_tb.sv")], capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    match = re.search(r"iso=(\w) hdr_n=(\w) stopping=(\w) count=(\w+) le=(\w) ready=(\w)", run.stdout)
    assert match, run.stdout
    iso, hdr_n, stopping, count, le, ready = match.groups()
    print(run.stdout.strip())
    awake = seq_netlist.AWAKE
    assert (int(iso), int(hdr_n), int(stopping)) == (awake["iso"], awake["hdr_n"], awake["stopping"])
    assert [int(bit) for bit in reversed(count)] == [awake[f"count_{bit}_"] for bit in range(3)]
    assert le == "0" and ready == "0"
    assert "next edge: iso=0 ready=1" in run.stdout


def test_kit_flop_has_the_latch_nodes():
    print("checking the kit's flop for the nodes that the initial conditions name")
    if not seq_netlist.STDCELL_SPICE.exists():
        pytest.fail(f"{seq_netlist.STDCELL_SPICE} is missing")
    seq_netlist.check_flop_nodes()
