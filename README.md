# sram32x8

sram32x8 is a 256-bit static RAM macro (32 bytes) on IHP SG13G2 for the always-on management domain of an optical-link transceiver. It uses the differential local-bitline (8T) scheme: four cells of a column share a local bitline pair that rests at 0 V, and a head switch with a cross-coupled pMOS pair pulls the side that the cell raises to full VDDP, so the read buffers see a full-swing gate without a boosted wordline. Every edge inside an access is timed by replicas. A FAST pin selects fast mode (125 MHz, all 16 columns sensed, byte selected after the latch) or low-energy mode (20 MHz, only the addressed byte's columns sensed). In standby the clock stops and the periphery sits behind a header switch with the array held.

The circuits are hand-written SPICE on sg13_lv devices (`cells/`), the access sequencer is SystemVerilog (`rtl/sram_seq.sv`), which the transistor benches run as its synthesised gates on the kit's standard cells, and every bench is a plain ngspice deck (`benches/`). The core, that is the sixteen columns of four blocks with their precharge, write drivers and sense amplifiers and the replica column, is drawn by `layout/core.py` from the column's leaves in `layout/column.py`, with straight tracks for every line that crosses the array. It is signed off on its own in `signoff/core.toml` (DRC, LVS and a read-split row) and simulated extracted, with its wire and coupling capacitance, in every bench of the macro. The single column is also signed off on its own in `signoff/column.toml`.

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
 |               -> write enables -> WWL drivers, one a half  |  WWL[1:0] (NOR with iso)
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

Inputs are captured by latches that are open while CLK is low and no access runs, so they must be stable from one falling clock edge to the next, because an input that changes shortly after the rising edge can still be captured. Standby is entered by holding SLEEP high at an idle edge: READY falls at that edge and the header turns off at the next one, after which the clock may stop. To wake up, run the clock with SLEEP low; READY rises at the eighth rising edge.

## Results

Every figure below names the run that made it. "CI run" is the clean-clone run of `.ci/run` on 2026-12-24 (started 06:19, commit 6b075c8), whose table is `build/signoff/sram32x8/spec/table.md`. Every figure of the macro comes from transistors with the drawn core extracted (the sixteen columns and the replica column with their tracks, wire and coupling capacitance included, the couplings under 0.1 fF between columns lumped to ground) and the other blocks from their schematics with estimated wire loads; signoff's own line says "met on the schematic" because those other blocks have no layout. The cell, read-noise and column-deck rows run schematic cells with the extracted loads of the drawn core.

| Figure | Limit | Value | Corner | Source and run |
|---|---|---|---|---|
| smoke.bit_errors | 0 | 0 | tt | extracted core, CI run |
| pattern_fast.bit_errors | 0 | 0 in all 20 runs | every corner, block rows 0 to 3 | extracted core, CI run |
| pattern_le.bit_errors | 0 | 0 in all 20 runs (no run stopped) | every corner, block rows 0 to 3 | extracted core, CI run |
| access.t_access_ns | at most 4.0 | 3.594 (406 ps of margin) | ss, 1.08 V, -40 C | extracted core, CI run |
| access.t_access_ns, stretch | at most 3.6 | 3.594 | ss, 1.08 V, -40 C | extracted core, CI run |
| access.split_at_sae_mv | | 425 (read bitline split of the far column as SAE rises) | ss | extracted core, CI run |
| core_read.split_at_trip_mv | at least 120 | 183 (smallest of the 16 columns, opposite data in neighbours) | ss | extracted core, CI run, `signoff/core.toml` |
| cell_snm.hs_snm_mv | at least 50, mean - 3 sigma | 118.5 (fs, 105 C, 1.08 V) | worst of sf/fs, 1.08/1.32 V, -40/105 C | schematic cell, CI run, 50 samples each |
| cell_wm.wm_mv, through the real WWL | at least 100, mean - 3 sigma | 172.5 (sf, -40 C, 1.08 V) | worst of sf/fs, 1.08/1.32 V, -40/105 C | schematic cell with the timer's WL and WWL edges, CI run, 50 samples each |
| write_release.written_node_v (project row cold_fs_write) | at least 0.972 V | 1.08 V | fs, 1.08 V, -40 C | extracted core, CI run |
| standby.i_standby_ua | at most 5 | 1.80 | ff, 1.32 V, 105 C | extracted core, CI run |
| standby.bit_errors | 0 | 0 (32 address-unique bytes) | ff | extracted core, CI run |
| standby.i_standby_ua, stretch | at most 2 | 0.94 | ff, 85 C | extracted core, CI run |
| energy.le_to_fast_ratio | at most 0.80 | 0.723 (2.14 against 2.96 pJ a read) | tt | extracted core, CI run |
| energy.f_pj and energy.h_pj | | F 1.32 pJ, H 1.64 pJ | tt | extracted core, CI run |
| power.p_fast_mw | at most 1.2 | 0.333 | tt | extracted core, CI run |
| model.access_error_pct | at most 10 | 1.3 to 2.8 (worst at fs) | every corner | model against the whole macro with the extracted core, CI run |
| seq_reset, seq_bench | 0 | 0 unknown outputs, 0 failures | RTL | CI run |
| seq_flow setup / hold slack (ns) | at least 0 | 4.68 / 0.097 | slow and fast, 5 % derate | CI run |
| seq_flow.route_violations | 0 | 0 | | CI run |
| reset_read.bit_errors (project row) | 0 | 0 | tt, ss | extracted core, CI run |
| write_release.release_margin_ps (project row) | at least 0 | 566 (ff) to 1,274 (ss) | ss, ff | extracted core, CI run |
| wakeup.bit_errors (project row) | 0 | 0 | ss, ff | extracted core, CI run |
| power_up.bit_errors (project row) | 0 | 0 | ss, ff | extracted core, CI run |
| power_up.wl_peak_mv (project row) | at most 300 | 189.8 (ss), 130.8 | ss, ff | extracted core, CI run |
| sense_margin.sense_margin_mv (project row) | at least 0, mean - 3 sigma | 196.6 (ss, the worse corner) | ss, fs | column deck with the core's loads, CI run, 50 samples each |
| lbl_margin.lbl_margin_mv (project row) | at least 0, mean - 3 sigma | 219.3 (fs, the worst corner) | ss, sf, fs | column deck with the core's loads, CI run, 50 samples each |
| read_snm.read_snm_mv (project row) | at least 50, mean - 3 sigma | 126.3 (fs, the worse corner) | sf, fs | schematic cell, CI run, 50 samples each |
| column_read.t_read_ns | at most 0.75 | met at every corner | every corner | extracted column, CI run, `signoff/column.toml` |
| Core DRC and LVS | clean, match | clean, match (2,671 devices), area 4,968 um2 | | CI run, `signoff/core.toml` |
| Column DRC and LVS | clean, match | clean, match | | CI run, `signoff/column.toml` |

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row applies: the sense amplifier is a clocked latch reset while SAE is low, the header is a switch, and everything else is static CMOS logic, latches and cells. VDDP's start-up through the header is shown by the standby bench (wake-up from the collapsed VDDP at ff, then all 32 bytes read back), the wake-up bench (ss and ff) and the power-up bench (VDD ramped from 0 V with RSTN low at ss and ff, the header turned on in the wake-up sequence, then four bytes written and read back).

Three of the four planted circuit and logic faults are caught in the CI run: WWL decoded without A[0] fails smoke_tt, le loaded at every edge fails the sequencer bench, and the odd half's SAE pull-up drawn at 0.8 um instead of 8 um fails access_time and moves the model's sense stage. The fourth, the Q pull-up drawn at 0.16 um instead of 1.6 um, is not caught: the patched access at ss reads in 3.864 ns on the drawn core (`signoff sim` on a patched copy, 2026-12-24), under the 4.0 ns limit, so it stays in as a listed miss (`signoff/pending`). The planted layout faults fail LVS: a bitcell without its way up to LBLB in the column (`signoff/column.toml`) and column 15's via to the SAE1 track in the core (`signoff/core.toml`), both in the CI run.

A read's energy is split into F, the part that does not scale with the columns sensed, and H, the part that does, from the two read energies: a low-energy read senses half the columns, so E_fast = F + H and E_le = F + H/2, which gives H = 2 (E_fast - E_le) and F = E_fast - H. The energy bench prints both (`f_pj`, `h_pj`), the model bench takes the same split from its block decks, and the model charges F + H or F + H/2 a read. H is larger than the column periphery supply's share (0.73 pJ), because the per-half SAE, PCHB and read-gate drivers on the other supply groups also halve.

The model bench (`tools/model_bench.py`) gives the model its access time at each corner. It runs the read-path deck `benches/model/read_path.sp` (the capture latches, timer, decoders, drivers, replica column, the drawn column 15 with its sense amplifier, and the output latch and Q driver of bit 7, with the other fifteen columns lumped as their gate and extracted wire loads) for a 1 and a 0, takes the six stage delays of the slower read as the model's parameters, and takes the energies and the standby current from three more block decks (`benches/model/energy_read.sp` in each mode, `energy_write.sp` and `standby.sp`, the shared periphery and sequencer whole with one bit slice standing for all eight). F and H come from the two read energies, because a low-energy read senses half the columns. It then simulates a read of the model in Icarus in each mode and a standby, and compares the model's access time with the whole macro's access bench run at the same corner (`doc/design_notes.rst`, "Behavioural model and its read path").

The behavioural model (`model/sram32x8_model.sv`) runs the sequencer's RTL, as the transistor macro runs its gates, around a real-number core whose delays, read and write energies and standby current are parameters. Its defaults are typical-corner figures, and the access time is the sum of the six delays from CLK to Q (2.084 ns with the defaults, which are the figures of the model bench at tt on the drawn core, `signoff sim signoff/sram32x8.toml model --corner tt`, 2026-12-24, 06:00, kept in `model/sram32x8_defaults.svh`). The sequencer's self-checking bench (`tests/sram32x8_model_tb.sv`) drives the model's pins in 8 ns fast-mode and 50 ns low-energy cycles and checks every read against its own copy of the array, and le, iso, hdr_n, READY, Q and the standby current at every edge. It writes and reads back all 32 bytes in each mode, runs 400 random cycles with a fixed seed and mode changes, enters standby by the handshake with the clock stopped, and cuts a read and a write with RSTN. Run it with `make seq-bench`. The bench's parameters are passed down to the model, so `iverilog -I model -P sram32x8_model_tb.TQ=0.2` sets one for a run (the defaults of the model and both benches are in `model/sram32x8_defaults.svh`), and `tools/seq_bench.py --parameter TQ=0.2` does the same.

The whole sign-off run (`signoff run signoff/sram32x8.toml`, every row at every corner) writes its table to `build/signoff/sram32x8/spec/table.md`. Rows that are not met yet, and parts that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

The macro has 3,993 transistors on the schematic: 3,560 in the core (`python3 tools/count_devices.py core`), of which 2,671 are in the drawn array of sixteen columns and the replica column, 5 in the header and 428 in the sequencer (408 in its 38 synthesised kit cells, 20 in the kit buffers on its outputs). The drawn core holds some devices as fingers (2,787 extracted devices against 2,671), so the benches, which run the extracted core, simulate 4,109.

## Simulation cost

ngspice runs one thread a simulation with KLU, gear integration and reltol = 5e-4 (`[spice]` in `signoff/sram32x8.toml`). Looser settings are cheaper but stop with "timestep too small": a Newton iteration over one large step into a self-timed event diverges, because the kit's compiled PSP model applies no voltage limiting, and ngspice cannot recover from the diverged iterate (`doc/design_notes.rst`, "Cause of the stops"). Even at 5e-4 such a stop hits a few runs in sixty. The figures below are from the CI run, with eight runs sharing the machine; CPU seconds are ngspice's transient analysis time, and the stopped runs are left out of the medians.

| Bench | Runs | Iterations a run | CPU seconds a run |
|---|---|---|---|
| smoke (8 accesses, 11 cycles) | tt | 8,914 | 262 |
| access (4 accesses, 6 cycles) | ss | 4,413 | 120 |
| pattern_fast (32 accesses, 34 cycles) | 20 | median 26,713 | median 709 |
| pattern_le (32 accesses, 34 cycles) | 20 | median 30,739 | median 806 |
| standby (32 reads, 45 cycles, 14 us clock stop) | ff at 105 C and 85 C | 31,280 and 31,994 | 890 and 911 |
| energy (16 reads, 19 cycles) | tt | 16,471 | 467 |
| power (16 accesses, 18 cycles) | tt | 15,623 | 441 |
| wakeup (3 reads and a probe of every cell, 13 cycles, full wake-up) | ss, ff | 5,854 and 5,671 | 157 and 152 |
| reset_read (3 reads, 14 cycles) | tt, ss | 6,599 and 6,251 | 172 and 165 |
| power_up (20 ns ramp, full start-up, 4 writes, 4 reads) | ss, ff | 18,849 and 17,112 | 537 and 470 |
| model (two read-path decks, four energy and standby decks, the whole macro's access) | every corner | | 262 in all at tt (`signoff sim`, 2026-12-24) |
| sense_margin, lbl_margin (one sample, column deck) | 100 and 150 | 4,194 (sense_margin, nominal at ss) | 10.6 and 9.1 to 10.3 (`signoff sim`, 2026-12-24) |
| cell_wm (one sample, with the access timer's write first) | 400 | | 5.1 to 6.3 (`signoff sim`, 2026-12-24) |
| cell_snm, read_snm (one sample) | 500 in all | | 2.2 to 2.7 (median wall time, CI run of 2026-12-22) |

The drawn core changed the cost of an access as below, from two pattern runs of block row 0 side by side on the same machine (`signoff sim signoff/sram32x8.toml pattern_fast --at quarter=0`, 2026-12-24; 32 accesses a run). With Magic's netlist of the core a run took 2 to 4 % more iterations but 19 % more CPU time, because 1,527 couplings under 0.1 fF between nets of different columns raised the circuit matrix's fill-in from 12,164 to 69,426 entries and the factorisation time 3.8-fold. The macro's benches therefore run Magic's netlist with those couplings lumped to VSS on both nets (`make extract`, `tools/lump_couplings.py`), which keeps every net's capacitance and every coupling of 0.1 fF or more, and brings the fill-in to 22,530 (`doc/design_notes.rst`, "Cost of the extracted core").

| Corner | Sixteen extracted columns (commit ad65320) | Drawn core, Magic's netlist |
|---|---|---|
| tt | 907 iterations, 32.7 CPU-s an access | 925 iterations, 39.0 CPU-s an access |
| ss | 829 iterations, 29.7 CPU-s an access | 859 iterations, 35.3 CPU-s an access |

Every bench but wakeup and power_up starts with the sequencer's flops as the reset and seven wake-up edges leave them, and runs only the eighth wake-up edge before its first access (`doc/design_notes.rst`, "Start at the last wake-up edge"). That cut the iterations of those benches by 8 % (pattern runs) to 37 % (access) against the CI run of 2026-12-22. A fast-mode access cycle costs about 110 accepted time points at about six Newton iterations each (rejected points included), and a transistor evaluation about 7 us, so one access of the whole macro costs about 700 iterations and 19 CPU-seconds. The first 8 ns of a run, where the discharged periphery settles under the harness's step bound, cost about 300 time points (`doc/design_notes.rst`, "Where the iterations of an access go"). A run that stops with "timestep too small" costs up to twice a finished one.

## Use

You need ngspice 45, Icarus Verilog (the sequencer's own tests), Yosys (the sequencer's gates), a Python with the klayout module (the drawn column and core), Python 3 with numpy and pytest, matplotlib for `make plots` only, the IHP SG13G2 PDK under `$PDK_ROOT`, and the `signoff` command, which is this project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the macro's main simulation at the typical corner (two bytes written and read back in each mode) and print what it read back:

```
make sim
```

Run the tests (the project's own tests, then `signoff run` on each configuration in `signoff/`):

```
make test
```

`.ci/run` installs what it needs and calls `make test`.

Run each block's shortest bench at the crossings of supply and temperature that the specification's ranges allow (outside CI, 34 runs, about 50 CPU-minutes; the table goes to `build/crossings/table.rst`):

```
make -j2 crossings
```

Draw the datasheet's plots into `doc/plots/` from a folder that holds the `signoff sim` runs which the datasheet names (install matplotlib first with `python3 -m pip install matplotlib`):

```
make plots PLOT_RUNS=FOLDER
```

`cells/column.sp` and `cells/levels/array.sp` are the drawn column's and core's flat schematics, generated from `layout/column_leaves.sp` and `layout/core_leaves.sp` by `make colnet`, and `benches/stim/` and the core deck's cell preset `layout/core_read_preset.sp` are generated by `make stim`, `benches/plots/stim/` by `python3 tools/plot_stimulus.py` and `doc/plots/` by `make plots`; all are committed.

## CI time

The clean-clone run of `.ci/run` on this 8-core machine (2026-12-24, started 06:19, commit 6b075c8, `../shared` beside it, empty HOME) took 110 minutes and exited 0. The column's and the core's configurations ended in SIGNOFF PASS, and the macro's in SIGNOFF OPEN with all 25 specification items met and 3 of 4 planted faults caught; `make sim` read back every byte in its fresh clone. The specification rows took 104 minutes (6,236 s) and the faults 3.7 minutes. The last landed run (2026-12-24, started 00:18, commit e07bfc2) took 95 minutes (5,716 s), so this run is 16 % longer, against the 10 % that this change allows (listed as `ci_time` in `signoff/pending`). The pattern runs took 2 to 4 % more iterations than in that run but 10 to 48 % more CPU time; the fast-mode runs, which shared the machine with the tests and `make sim` at the start, took the most. The same circuit of commit ad65320 took 34 % more CPU time in a run on this machine at 05:10 than in that CI run, so the machine's own speed moved about as much as the change did (`doc/design_notes.rst`, "Cost of the extracted core").

| Bench, per access (32 a run, mean of block rows 0 to 3) | Run of 00:18, sixteen extracted columns | Run of 06:19, drawn core |
|---|---|---|
| pattern_fast, tt | 905 iterations, 24.3 CPU-s | 926 iterations, 35.1 CPU-s |
| pattern_fast, ss | 833 iterations, 21.9 CPU-s | 863 iterations, 32.4 CPU-s |
| pattern_le, tt | 964 iterations, 25.5 CPU-s | 972 iterations, 28.1 CPU-s |
| pattern_le, ss | 978 iterations, 25.5 CPU-s | 995 iterations, 29.3 CPU-s |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf circuits, one subcircuit a file, and the drawn column's flat schematic; `cells/levels/` holds the lblock of the cell benches, the replica column of the column decks, the drawn core's flat schematic (`array.sp`) and the macro core |
| `benches/` | ngspice decks, the harness and the sequencer's gate-level subcircuit in `benches/lib/`, generated stimulus in `benches/stim/`, the datasheet's plot runs and their configuration in `benches/plots/` |
| `rtl/` | Access sequencer |
| `model/` | Behavioural model of the macro |
| `layout/` | The drawn column (`column.py`) and core (`core.py`), their leaf-level schematics for LVS and their read benches |
| `flow/` | OpenROAD flow of the sequencer on the kit's stock platform |
| `tools/` | Stimulus generators, device count, sequencer gate netlist, column and core netlists, net capacitance of an extracted netlist, crossings table, datasheet plots and checks |
| `tests/` | pytest tests, Icarus testbenches, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configurations (macro, core, column), the locked limits, the pending list |
| `doc/` | Datasheet and its plots, design review, design notes, sequencer guide |
