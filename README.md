# sram32x8

sram32x8 is a 256-bit static RAM macro (32 bytes) on IHP SG13G2 for the always-on management domain of an optical-link transceiver. It uses the differential local-bitline (8T) scheme: four cells of a column share a local bitline pair that rests at 0 V, and a head switch with a cross-coupled pMOS pair pulls the side that the cell raises to full VDDP, so the read buffers see a full-swing gate without a boosted wordline. Every edge inside an access is timed by replicas. A FAST pin selects fast mode (125 MHz, all 16 columns sensed, byte selected after the latch) or low-energy mode (20 MHz, only the addressed byte's columns sensed). In standby the clock stops and the periphery sits behind a header switch with the array held.

The circuits are hand-written SPICE on sg13_lv devices (`cells/`), the access sequencer is SystemVerilog (`rtl/sram_seq.sv`), and every bench is a plain ngspice deck (`benches/`).

## Block diagram

```
 CLK EN WE A[4:0] D[7:0] FAST SLEEP RSTN        Q[7:0] READY
   |   |  |   |      |     |     |    |           ^     ^
   |   |  |   |      |   +-+-----+----+-----------|-----+   always-on (VDD)
   |   |  |   |      |   | access sequencer (SV)  |         le, iso, hdr_n, READY
   |   |  |   |      |   +--+---------------------+
   v   v  v   v      v      |  hdr_n -> header switch: VDD -> VDDP
 +------------------------------------------------------------+  periphery (VDDP)
 | input capture -> row decoder (static NAND) -> WL drivers   |  WL[15:0] (NOR with iso)
 |               -> block decode -> BLK[3:0], RWLB[3:0][1:0]  |
 | access timer: BLK-low detect -> WL -> WL-high detect ->    |
 |   replica delay -> RWLB -> replica RBL -> SAE -> WL off    |
 +-------------+---------------------------------+------------+
               v                                 v
   array: 16 columns + 1 replica column, 4 blocks each, 4 cells a block
               |  RBL/RBLB, WBL/WBLB per column
   column periphery: precharge, write driver, latch sense amplifier
               v
   2:1 byte select after the latch -> output latch -> Q (VDD, clamped by iso)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | A rising edge starts an access when EN is high |
| EN | in | Access enable, captured at the rising edge; ignored while READY is low |
| WE | in | 1 writes D, 0 reads |
| A[4:0] | in | Byte address: A[4:3] block row, A[2:1] row in the block, A[0] byte half |
| D[7:0] | in | Write data |
| Q[7:0] | out | Read data, held until the next read, 0 while isolated |
| FAST | in | 1 fast mode, 0 low-energy mode; takes effect at an idle edge (EN low) |
| SLEEP | in | Standby request, seen at an idle edge |
| RSTN | in | Asynchronous reset of the sequencer, active low |
| READY | out | Periphery powered and accesses accepted |
| VDD, VSS | supply | 1.08 to 1.32 V |

Inputs are captured by latches that are open while CLK is low and no access runs, so they must be stable from the falling clock edge to the rising edge. Standby is entered by holding SLEEP high at an idle edge: READY falls at that edge and the header turns off at the next one, after which the clock may stop. To wake up, run the clock with SLEEP low; READY rises at the eighth rising edge.

## Results

Every figure below is from the schematic (no layout is drawn yet) and names the run that made it. "signoff sim" runs are single benches at one corner made while the design was built; their logs stay under `build/`.

| Figure | Limit | Value | Corner | Run |
|---|---|---|---|---|
| smoke.bit_errors | 0 | 0 | tt | `signoff sim signoff/sram32x8.toml smoke --corner tt` |
| pattern_fast.bit_errors | 0 | 0 in 36 of 40 runs (all of tt, ff and sf); no figure at ss and fs for block rows 2 and 3 | every corner, block rows 0 to 3 | clean-clone CI run (`signoff run signoff/sram32x8.toml`) |
| pattern_le.bit_errors | 0 | 0 in 39 of 40 runs; no figure at fs for block row 3 | every corner, block rows 0 to 3 | clean-clone CI run |
| access.t_access_ns | at most 4.0 | 3.62 | ss, 1.08 V, -40 C | `signoff sim ... access --corner ss` |
| access.t_wl_to_rwlb_ns | | 0.95 | ss | same run |
| cell_snm.hs_snm_mv | at least 50, mean - 3 sigma | 157 | worst of sf/fs, 1.08/1.32 V, -40/105 C | `signoff sim ... cell_snm --corner sf,fs`, 50 samples each, 10 bisection steps |
| cell_wm.wm_mv | at least 100, mean - 3 sigma | 193 | worst of sf/fs, 1.08/1.32 V, -40/105 C | `signoff sim ... cell_wm --corner sf,fs`, 50 samples each, 11 bisection steps |
| standby.i_standby_ua | at most 5 | 1.72, V(VDDP) 80 mV | ff, 1.32 V, 105 C | `signoff sim ... standby --corner ff` |
| standby.bit_errors | 0 | 0 | ff, 1.32 V, 105 C | same run |
| standby.i_standby_ua (stretch) | at most 2 | 0.90, V(VDDP) 79 mV | ff, 1.32 V, 85 C | same run |
| energy.le_to_fast_ratio | at most 0.80 | 0.759 (1.43 against 1.88 pJ a read) | tt | `signoff sim ... energy --corner tt` |
| energy F and H, fast mode | | F 1.39 pJ, H 0.49 pJ | tt | same run |
| power.p_fast_mw | at most 1.2 | 0.202 | tt | `signoff sim ... power --corner tt` |
| seq_reset.unknown_outputs | 0 | 0 | RTL | `signoff sim ... seq_reset` |
| seq_flow setup / hold slack (ns) | at least 0 | 4.68 / 0.097 | slow and fast, 5 % derate | `signoff sim ... seq_flow` |
| seq_flow.route_violations | 0 | 0 | | same run |

The energy groups of a fast read are registers and timer 0.87 pJ, decoder with WL and BLK 0.24 pJ, column periphery 0.49 pJ and output latches 0.05 pJ; the rest of the 1.88 pJ is the array, the Q drivers and the sequencer's pin buffers on VDD. The synthesised sequencer, which runs as RTL in the benches, draws 0.58 uA in standby at ff, 1.32 V, 105 C (`tools/seq_standby_current.py`, run outside CI).

The whole sign-off run (`signoff run signoff/sram32x8.toml`, every row at every corner) writes its table to `build/signoff/sram32x8/spec/table.md`. Rows that are not met yet, and parts that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

The macro has 3,518 transistors: 3,471 in the core (`python3 tools/count_devices.py core`), 5 in the header and 42 in the sequencer's kit-cell pin buffers. The sequencer's own logic runs as RTL through d_cosim in the transistor benches.

## Simulation cost

ngspice runs one thread a simulation with KLU, gear integration and reltol = 5e-4 (`[spice]` in `signoff/sram32x8.toml`). A looser reltol of 1e-3 stopped with "timestep too small" at ss (see `doc/design_notes.rst`).

| Bench | Corner | Iterations | CPU seconds | Run |
|---|---|---|---|---|
| smoke (8 accesses, 22 cycles) | tt | 11,106 | 363 | `signoff sim ... smoke --corner tt` |
| access (4 accesses, 17 cycles) | ss | 6,553 | 223 | `signoff sim ... access --corner ss` |
| pattern_fast (32 accesses, 45 cycles) | tt | 29,406 | 1,036 | `signoff sim ... pattern_fast --corner tt --at quarter=3` |
| pattern_fast | ff / sf | 28,007 / 29,892 | 1,077 / 1,163 | `signoff sim ... pattern_fast pattern_le --corner ss,ff,sf,fs --at quarter=3` |
| pattern_le (32 accesses, 45 cycles) | tt | 31,409 | 1,104 | `signoff sim ... pattern_le --corner tt --at quarter=0` |
| pattern_le | ss / ff / sf | 31,670 / 29,815 / 32,157 | 1,203 / 1,163 / 1,242 | the same run of four corners |
| energy (24 accesses, 38 cycles; the bench now reads from the preset and has 16 accesses in 30 cycles) | tt | 24,594 | 969 | `signoff sim ... energy --corner tt` |
| power (16 accesses, 29 cycles) | tt | 17,078 | 706 | `signoff sim ... power --corner tt` |
| standby (64 accesses, 89 cycles, 14 us clock stop) | ff, 105 C / 85 C | 56,838 / 57,829 | 1,643 / 1,704 | `signoff sim ... standby --corner ff` |
| cell_snm, cell_wm (one sample) | sf, fs | | about 5 | 400 samples each took 73 CPU-minutes in all |

An access costs about 830 iterations and 29 CPU-seconds at tt, and about 900 iterations and 34 CPU-seconds at ss, each taken from a pattern run less its 13 idle cycles at about 220 iterations each. These runs shared the machine with seven to nine other ngspice runs, which slows each iteration from about 28 ms (smoke, nearly alone) to 35 to 40 ms, because the PSP models' instance data do not fit the shared cache. The pattern runs dominate CI.

## Use

You need ngspice 45 with d_cosim (ivlng), Icarus Verilog, Python 3 with numpy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and the `signoff` command, which is this project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the macro's main simulation at the typical corner (two bytes written and read back in each mode) and print what it read back:

```
make sim
```

Run the tests (the project's own tests, then `signoff run` on each configuration in `signoff/`):

```
make test
```

`.ci/run` installs what it needs and calls `make test`.

## CI time

The clean-clone run of `.ci/run` on this 8-core machine (2026-12-22) ended in `SIGNOFF OPEN` after 125 minutes: 119 minutes for the specification rows, of which the forty pattern runs took about 97, and 6 minutes for the planted fault. That is over CI's limit of 120 minutes. The three commits after that run make the energy bench read from its preset instead of writing first, shorten the cell bisections, and give the standby bench (which does not finish yet) 10 minutes instead of 20; they take an estimated 10 minutes off the tail, which leaves CI at about 115 minutes, still close to its limit. The next step is to cut the cost of a pattern run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf circuits, one subcircuit a file; `cells/levels/` holds lblock, column, replica column and core |
| `benches/` | ngspice decks, the harness and sequencer co-simulation in `benches/lib/`, generated stimulus in `benches/stim/` |
| `rtl/` | Access sequencer |
| `flow/` | OpenROAD flow of the sequencer on the kit's stock platform |
| `tools/` | Stimulus generator, device count, sequencer checks |
| `tests/` | pytest tests, Icarus testbenches, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits, the pending list |
| `doc/` | Design review, design notes, sequencer guide |
