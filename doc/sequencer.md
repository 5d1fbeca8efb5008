# Access sequencer

The access sequencer is the always-on control of the macro. It powers the periphery through the header switch, isolates it while VDDP is not valid, and sets the read mode. It is written in SystemVerilog (rtl/sram_seq.sv) and stays on VDD with the cells, while the rest of the periphery sits on VDDP behind the header.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | Clock. Every state change except reset happens at a rising edge |
| en | in | Access enable. An edge with en low is an idle edge |
| fast | in | Mode pin, 1 for fast mode and 0 for low-energy mode |
| sleep | in | Standby request |
| rstn | in | Asynchronous reset, active low |
| le | out | Low-energy mode, the inverse of fast as sampled at the last idle edge |
| iso | out | Isolation of the periphery. While it is high no access starts or continues |
| hdr_n | out | Gate of the header pMOS. 0 powers the periphery |
| ready | out | Accesses are accepted. It is always the inverse of iso |

## Registers

| Register | Reset | Function |
|---|---|---|
| le | 0 | Mode, loaded at idle edges only |
| iso | 1 | Isolation |
| hdr_n | 0 | Header off |
| stopping | 0 | The header turns off at the next edge |
| count[2:0] | 0 | Edges since the header turned on |

## Operation

In the active state (iso low) every rising edge with en high is an access. At an idle edge le takes the inverse of fast, so the mode never changes while an access starts.

Standby is entered by a handshake. When sleep is high at an idle edge, iso rises and ready falls at that edge, and the header turns off at the next rising edge. You may stop the clock after that second edge. If sleep and en are both high at an edge, the access wins and sleep waits for the next idle edge. Once iso has risen, the header turns off at the next edge even if sleep has fallen again, and the wake-up below follows.

To leave standby, run the clock with sleep low. The first rising edge turns the header on (hdr_n falls), and iso falls and ready rises at exactly the eighth rising edge after it, which leaves VDDP 64 ns to settle at 125 MHz.

A low level on rstn puts the sequencer into the same wake-up at once, with the header on, iso high and le at fast mode. A VDD power-up with rstn low therefore starts isolated. The eighth rising edge after rstn rises ends the wake-up. If sleep is high at an edge of the wake-up, the header turns off at the next edge, so a power-up with sleep high settles in standby.

## Gate netlist in the transistor benches

The transistor benches run the sequencer as its synthesised gates on the kit's standard cells. tools/seq_netlist.py runs Yosys on rtl/sram_seq.sv (38 cells, 7 of them sg13g2_dfrbpq_1 flip-flops) and writes the SPICE subcircuit build/rtl/sram_seq_gates.sp. Build it before any run:

```
make seqnet
```

The subcircuit `sequencer` in benches/lib/sequencer.sp places those gates on VDD, with kit buffers on LE, ISO, HDRN and READY. Its ports are CLK, EN, FAST, SLEEP, RSTN, LE, ISO, HDRN, READY, VDD and VSS, and a bench includes it as `$ROOT/benches/lib/sequencer.sp`. The pins load the synthesised gates directly, and the sequencer's own current shows in every supply measurement of VDD, standby included. The reset flip-flops clear at the first time point of a bench because every bench starts with rstn low.

## Verification

The Icarus testbench (tests/sram_seq_tb.sv) checks every output after every edge through reset, wake-up with en toggling, accesses, mode changes, the standby handshake with sleep and en high together and the clock stopped right after the second edge, wake-up from standby, sleep withdrawn or raised during wake-up, and reset in each state. It prints `checks`, `failures` and `unknown_outputs`, and counts an unknown value on any output at any time after reset. Run it with:

```
make test-rtl
```

A second testbench (tests/sram32x8_model_tb.sv) runs the sequencer inside the behavioural model of the macro and keeps its own reference of the sequencer's state and of the array. At every edge it compares le, iso, hdr_n and ready with that reference, and every read is checked just before and just after the model's access time. The reference takes le from fast only at idle edges, counts the eight edges of every wake-up, and leaves a byte unknown when RSTN cuts a write to it. tools/seq_bench.py compiles and runs it and prints `checks` and `failures`. Run it with:

```
make seq-bench
```

## Demo

benches/seq_demo.sp drives the sequencer from PWL sources through sg13g2_buf_2 cells at 125 MHz. It runs reset, wake-up, three accesses, a mode change, the standby handshake with the clock stopped, and the wake-up from standby, in 500 ns. Run it at one corner through signoff with:

```
signoff sim signoff/sram32x8.toml seq_demo --corner tt
```

This needs a bench entry named seq_demo with deck benches/seq_demo.sp in that configuration. For a plain ngspice run at the typical corner, use:

```
make demo
```

The target copies the kit's .spiceinit and the gate netlist into build/seq_demo, exports PDK=ihp-sg13g2, writes a wrapper deck with `.lib cornerMOSlv.lib mos_tt`, the standard cells, `.param vdd=1.2`, `.temp 27` and gear integration, and includes a copy of the bench without its title line, because ngspice reads the first line of an included file as a device.

Results of `make demo` on the gate netlist at the typical corner (2026-12-22). The other corners have not been run on the gates yet.

| Figure | tt |
|---|---|
| ready_after_rstn_ns | 62.46 |
| wake_from_standby_ns | 64.06 |
| ready_edge_delay_ps | 390 |
| le_edge_delay_ps | 292 |
| iso_edge_delay_ps | 356 |
| hdrn_edge_delay_ps | 359 |
| iso_ready_wake_skew_ps | -41 |
| Transient iterations | 10,018 |

The edge delays are measured from the clock edge named in the deck, so each one shows that the output moved at that edge. ISO now falls 41 ps before READY rises at the end of a wake-up, because both come from the same flip-flop. With trapezoidal integration the demo stopped with "timestep too small" at a falling clock edge.
