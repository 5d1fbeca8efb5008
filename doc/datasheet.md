# sram32x8 datasheet

sram32x8 is a 256-bit static RAM (32 bytes of 8 bits) on IHP SG13G2 with sg13_lv devices, for a single supply of 1.08 to 1.32 V and -40 to 105 C. It is made for always-on logic that keeps a few configuration bytes and counters through long idle periods. You clock it at 125 MHz in fast mode or at 20 MHz in low-energy mode, and in standby you stop the clock while the macro turns its own periphery off and holds the array.

## Design

The array holds 16 rows of 16 cells, interleaved two to one, so that a row carries two bytes. Bit b of a byte sits in column 2b + A[0], and the row is A[4:1]. Four cells of a column form a block that shares one local bitline pair, so each column has four blocks, and A[4:3] selects the block row.

The cells are written differentially through the write bitlines. A read is differential as well, with no boosted wordline. Between accesses the local bitline pair rests at 0 V. When the wordline rises, the selected cell raises one side of the pair, a head switch then powers a cross-coupled pMOS pair that pulls that side to the full periphery supply, and the two read buffers of the block, footed on the block's read wordline (RWLB), discharge one of the two read bitlines. A latch-type sense amplifier with no offset trim resolves the read bitline pair, and the byte is selected and latched onto Q.

Every edge inside an access is timed by replicas and detectors rather than by fixed delays. The wordline rises once a far-end detector has seen the block line (BLK) low, RWLB falls a replica delay after the replica wordline is seen high, and the sense amplifier is enabled (SAE) when a replica read bitline, driven by a block that always stores 1, crosses half supply. The wordline then falls, and the block lines and precharge return only after the replica wordline has fallen.

A row-half-selected cell, on the active row but in the unaddressed byte, only shares charge with its own short local bitline at 0 V, which is what the half-select noise margin below measures.

An always-on sequencer on VDD owns the mode and the standby. The rest of the periphery runs on VDDP behind a pMOS header switch, and an isolation signal (iso) holds every wordline low, clears the periphery's state and holds Q at 0 while VDDP is not valid.

The macro contains no feedback amplifier and no self-biased block, so it has no loop to make stable and no bias point to start. The sense amplifier is a clocked latch that is reset whenever SAE is low, the header is a switch driven from the always-on sequencer, and every other block is static CMOS logic, latches or the bitcells. VDDP's start-up through the header is shown by three benches. The standby bench wakes the macro from the collapsed VDDP at ff, 1.32 V, 105 C and reads all 32 bytes back, the wake-up bench starts with VDDP up, iso high and the timer forced busy in a write at ss and ff, and the power-up bench ramps VDD from 0 V with RSTN low at ss and ff, turns the header on in the wake-up sequence and then writes and reads four bytes.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | A rising edge starts an access when EN is high |
| EN | in | Access enable, captured at the rising edge. An edge with EN low is an idle edge. EN is ignored while READY is low |
| WE | in | 1 writes D, 0 reads, captured at the rising edge |
| A[4:0] | in | Byte address. A[4:3] is the block row, A[2:1] the row in the block, A[0] the byte half |
| D[7:0] | in | Write data, captured at the rising edge |
| Q[7:0] | out | Read data, latched and held until the next read, 0 while READY is low |
| FAST | in | 1 selects fast mode, 0 low-energy mode. The mode changes at an idle edge only |
| SLEEP | in | Standby request, seen at an idle edge |
| RSTN | in | Asynchronous reset of the sequencer, active low |
| READY | out | The periphery is powered and accesses are accepted |
| VDD, VSS | supply | 1.08 to 1.32 V. VDDP is internal |

Every input and output is on VDD. The benches drive each input through a sg13g2_buf_2 cell and load each output with a sg13g2_buf_4 input and 10 fF, and the figures below hold for those edges and loads.

## Modes

| Mode | Pins | Clock | Columns precharged and sensed | Byte selection |
|---|---|---|---|---|
| Fast | FAST = 1 | 125 MHz | all 16 | after the sense latches |
| Low energy | FAST = 0 | 20 MHz | the 8 columns of the addressed byte | by sensing only that byte |
| Standby | SLEEP = 1 at an idle edge | stopped | none, VDDP off | Q at 0, READY low |

In low-energy mode the unaddressed byte's precharge stays on and its RWLB and SAE stay idle, so its read bitlines never move. Its cells still see the half-select disturbance of every access to their row.

The sequencer samples FAST only at idle edges, so to change the mode you hold EN low for one rising edge with the new FAST level. The mode that applies to an access is the one sampled at the last idle edge before it. After reset the macro is in fast mode.

## Timing

Inputs are captured by latches that are open while CLK is low and no access runs. You must hold EN, WE, A and D stable from one falling clock edge to the next. The capture latches close a few gate delays after CLK rises, so an input that changes shortly after the rising edge can be captured, and the access then reads or writes the wrong byte or writes the wrong data. The benches change their inputs at the falling clock edge, which meets this, and run each mode at exactly its clock period below, with a 50 % duty cycle. Other periods have not been simulated.

| Parameter | Value |
|---|---|
| Clock period, fast mode | 8 ns (125 MHz) |
| Clock period, low-energy mode | 50 ns (20 MHz) |
| Access time, CLK rising to Q valid, fast mode | 4.0 ns at most at ss, 1.08 V, -40 C (the specification's limit) |
| Q after a read | holds the data until the next read replaces it |
| Clock edges from SLEEP seen to header off | 1 |
| Clock edges from the first wake-up edge to READY high | 8 (64 ns at 125 MHz) |

### Standby and wake-up

To enter standby, hold SLEEP high at an idle edge. The sequencer raises iso and drops READY at that edge, and turns the header off at the next rising edge, after which you may stop the clock. If SLEEP and EN are both high at an edge, the access is done first and SLEEP waits for the next idle edge. Once READY has fallen, the header turns off at the next edge even if SLEEP has fallen again, and the wake-up below follows.

To wake the macro, run the clock with SLEEP low. The first rising edge turns the header on, and READY rises at exactly the eighth rising edge after it, which leaves VDDP 64 ns to settle at 125 MHz. Accesses are accepted from the edge after READY has risen. The array keeps its data through standby.

### Reset and power-up

A low level on RSTN starts the same wake-up at once, with the header on, READY low and fast mode selected. The eighth rising edge after RSTN rises ends it. Power the macro up with RSTN low, so that it starts isolated with every wordline held low. If SLEEP is high at an edge of the wake-up, the header turns off at the next edge, so a power-up with SLEEP high settles in standby. RSTN does not clear the array. A reset during a read leaves the stored data intact, and the contents after power-up are unknown.

Every state element on VDDP has a defined state while iso is high: the busy latch of the access timer clears once the replica wordline is low, and the WE, address and data latches clear once the timer is idle, so an access that iso cuts still ends in order. Note that the power-up has been simulated only with a 20 ns VDD ramp, and only with solver settings tighter than those of the other benches. A run with a 1 us ramp stopped with "timestep too small" at 660 ns at ss, so a slower ramp is not covered yet (item power_up_latches of the pending list).

## Results

The figures below come from the clean-clone CI run of 2026-12-24 (started 00:18, commit e07bfc2), which ended in `SIGNOFF OPEN`. They are from the macro with the sixteen extracted columns, before the core was drawn. The figures of the drawn core, from the clean-clone CI run of 2026-12-24 (started 06:19, commit 6b075c8), are in the README's results table; the tables and plots below are not yet redrawn from that run (item datasheet_core_run of the pending list). "Extracted column" means the whole macro on transistors with the drawn column extracted, its wire capacitance included, and every other block from its schematic with estimated wire loads, the links of the per-half lines across the other half's columns among them. "Schematic" means the schematic cells with the extracted loads of the drawn column, and "column deck" the read path of the far column (the access timer, block and row drivers, the replica column and one column) with every other column's load lumped. The mismatch rows are mean minus 3 sigma of 50 samples with fixed seeds.

### Function

| Figure | Limit | Value | Source | Corner | Run |
|---|---|---|---|---|---|
| Bit errors, a few bytes written and read in each mode | 0 | 0 | extracted column | tt | CI run |
| Bit errors, checkerboard and inverse, fast mode | 0 | 0 in all 20 runs | extracted column | tt, ss, ff, sf, fs, block rows 0 to 3 | CI run |
| Bit errors, checkerboard and inverse, low-energy mode | 0 | 0 in 19 of 20 runs. The run at sf for block row 0 stopped with "timestep too small" and gave no figure | extracted column | tt, ss, ff, sf, fs, block rows 0 to 3 | CI run |
| Bit errors, read interrupted by RSTN, row read back | 0 | 0 | extracted column | tt, ss | CI run |
| Bit errors, wake-up from a forced bad timer state | 0 | 0 (every cell probed, 3 bytes read back) | extracted column | ss, ff | CI run |
| Bit errors, power-up with RSTN low, then writes and reads | 0 | 0 | extracted column | ss, ff | CI run |
| Highest wordline while RSTN is low in power-up | 300 mV at most | 172 mV (ss), 125 mV (ff) | extracted column | ss, ff | CI run |
| Write driver release after the wordline falls | 0 ps at least | 1,196 ps (ss), 536 ps (ff), 979 ps (fs, -40 C) | extracted column | ss, ff, fs cold | CI run |
| Written node after a write of 1 and of 0 through the real WWL, far cell | 0.972 V at least | 1.08 V | extracted column | fs, 1.08 V, -40 C | CI run |
| DRC and LVS of the drawn column | clean, match | clean, match (165 drawn devices, 158 merged) | layout | | CI run, column configuration |

The stopped pattern run is a simulator failure (a diverged Newton iteration) and not a read error. In the clean-clone CI runs of the drawn core (2026-12-24, started 06:19, commit 6b075c8, and 2026-12-25, started 02:03, commit 546e87b) no pattern run stopped and all 40 read back with 0 bit errors.

### Timing

| Figure | Limit | Value | Source | Corner | Run |
|---|---|---|---|---|---|
| Access time, CLK to the last Q bit, fast mode | 4.0 ns at most | 3.536 ns | extracted column | ss, 1.08 V, -40 C | CI run |
| Access time, stretch row for 10 % margin | 3.6 ns at most | 3.536 ns | extracted column | ss, 1.08 V, -40 C | CI run |
| Replica wordline high to RWLB low | | 0.716 ns | extracted column | ss, 1.08 V, -40 C | CI run |
| Drawn column alone, RWLB fall to a 120 mV read bitline split, far block | 0.75 ns at most | 0.258 ns at ss | extracted column | every corner | CI run, column configuration |
| Sequencer setup and hold slack, 5 % derate | 0 ns at least | 4.68 ns and 0.097 ns | routed gates | slow and fast | CI run |

### Cell and read margins

| Figure | Limit | Value | Source | Corner | Run |
|---|---|---|---|---|---|
| Half-select static noise margin | 50 mV at least | 123 mV | schematic | worst of sf and fs at 1.08 and 1.32 V, -40 and 105 C, found at fs, 1.08 V, 105 C | CI run |
| Bitline write margin, WL and WWL through their drivers with the timer's edges | 100 mV at least | 173 mV | schematic | same sweep, worst at sf, 1.08 V, -40 C | CI run |
| Read static noise margin | 50 mV at least | 171 mV (sf), 132 mV (fs) | schematic | sf, fs | CI run |
| Read bitline split at SAE less the sense amplifier's offset | 0 mV at least | 237 mV (ss), 262 mV (fs) | column deck | ss, fs | CI run |
| Local bitline margin at the read buffer | 0 mV at least | 451 mV (ss), 414 mV (sf), 220 mV (fs) | column deck | ss, sf, fs | CI run |

The read bitline split of the far column as SAE rises is 476 mV at ss in the whole macro (access bench) and 442 mV in the column deck, which therefore errs 7 % low (pending item sense_deck_agreement). The half-select margin still opens the row for a fixed 1.0 ns (pending item cell_snm_pulse).

### Standby, energy and power

| Figure | Limit | Value | Source | Corner | Run |
|---|---|---|---|---|---|
| Standby current from VDD, clock stopped, header off | 5 uA at most | 1.73 uA, VDDP settled at 68 mV | extracted column | ff, 1.32 V, 105 C | CI run |
| Standby current, stretch row | 2 uA at most | 0.90 uA | extracted column | ff, 1.32 V, 85 C | CI run |
| Bit errors, 32 bytes read back after standby | 0 | 0 | extracted column | ff | CI run |
| Read energy, fast mode | | 2.67 pJ (F 1.20 pJ, H 1.47 pJ) | extracted column | tt | CI run |
| Read energy, low-energy mode | | 1.93 pJ (F + H/2) | extracted column | tt | CI run |
| Low-energy read energy over fast | 0.80 at most | 0.724 | extracted column | tt | CI run |
| Power, fast mode, a write and a read in alternate cycles at 125 MHz | 1.2 mW at most | 0.300 mW | extracted column | tt | CI run |

The standby current includes the sequencer's gates and the Q drivers, which stay on VDD. H is the part of a read that scales with the columns sensed and F the rest, both from the two read energies, because a low-energy read senses half the columns: H = 2 (E_fast - E_le) and F = E_fast - H. H is larger than what the column periphery's supply draws (0.73 pJ in a fast read), because the per-half SAE, PCHB and read-gate drivers on the other supplies halve as well.

## Plots

The plots are drawn by `make plots` (`tools/datasheet_plots.py`) from the runs named below. The runs of the plot benches and of the access sweep were made on 2026-12-24 (start times in UTC) on the circuits and benches of the CI run (commit e07bfc2), and the energy, standby and write margin plots read the CI run's own folders.

![Read waveform at ss](plots/read_waveform.png)

A fast-mode read of 0xFF from address 31, the farthest row and column, at ss, 1.08 V and -40 C with the drawn column extracted, from `signoff sim benches/plots/plots.toml access_waves --corner ss` (01:55), which runs the access bench with these waveforms written and measures the same 3.536 ns as the CI run.

![Access time against supply and temperature](plots/access_time.png)

The fast-mode access time at tt from nine runs of the access bench with the drawn column's flat schematic in place of its extraction, `signoff sim signoff/sram32x8.toml access --corner tt --schematic --at vdd=1.08,1.2,1.32 --at temp=-40,27,105` (01:55). The schematic column carries no wire capacitance, so these times are shorter than the extracted column's (2.090 ns at tt, 1.2 V, 27 C in the CI run).

![Read energy in both modes](plots/read_energy.png)

The read energy of each mode split into F and H from the two read energies, from the CI run's energy bench at tt with the drawn column extracted. The low-energy read is F + H/2 by the definition of the split.

![Standby current against temperature](plots/standby_current.png)

The settled standby current at ff and 1.32 V with the drawn column extracted. The points at 85 and 105 C are those of the CI run's standby bench. At 27 and 55 C, VDDP is still falling at the end of that bench's 14 us clock stop, so those points come from `signoff sim benches/plots/plots.toml standby_settle --corner ff` at 27 C and at 55 C (01:55), the same bench with a 200 us stop and no read-back, in which VDDP settles 84 us and 30 us into the stop.

![Half-select noise margin](plots/hs_snm_histogram.png)

The half-select static noise margin of 50 mismatch samples at its worst corner (fs, 1.08 V, 105 C), from `signoff sim signoff/sram32x8.toml cell_snm --corner fs --at vdd=1.08 --at temp=105 --samples 50` (01:55), which gives exactly the CI run's 50 samples at that corner. The deck's bisection resolves 7.8 mV, so the samples fall on a few levels.

![Write margin](plots/wm_histogram.png)

The bitline write margin of the CI run's 50 mismatch samples at its worst corner (sf, 1.08 V, -40 C), with WL and WWL driven through their drivers with the access timer's edges. The deck's bisection resolves 5 mV.

![Drawn column](column_layout.png)

The drawn column of four blocks with its precharge, write driver and sense amplifier, written by `layout/column.py` with its `--png` option, which passes DRC and LVS in the CI run.

![Drawn core](plots/core_layout.png)

The drawn core, written by `layout/core.py` with its `--png` option: the replica column at the left, next to the row drivers, then the sixteen columns, mirrored in pairs so that neighbours share wells and rails, with the foot (sense amplifiers, precharge, write drivers) at the bottom. Every line that crosses the array runs as a straight Metal3 track, the per-half lines as one track a half, and a Metal5 VSS shield stands between the read bitlines of every two neighbours.

## Area

| | Drawn core of sram32x8 | The kit's compiled RM_IHPSG13_1P_256x8_c3_bm_bist |
|---|---|---|
| Bits | 256 | 2,048 |
| What the area holds | the sixteen columns and the replica column with their precharge, write drivers and sense amplifiers; not the capture latches, row decoder and drivers, access timer, output latches, header or sequencer | the whole macro, periphery included |
| Size | 61.74 x 80.47 um (drawn extent) | 236.8 x 74.1 um (its LEF) |
| Area | 4,968 um2 | 17,547 um2 |
| Bits per um2 | 0.0515 | 0.117 |

The core's figure is signoff's `array.area_um2` (`signoff run signoff/core.toml`, 2026-12-24). The kit's macro is 2.3 times as dense with its periphery included. The core pays for its low-energy read with nine block-periphery devices for every four cells (masks, write and read devices, head switch and cross-coupled pair), a 3.6 um column pitch that carries the write and read bitline pairs, and the replica column.

## Behavioural model

`model/sram32x8_model.sv` is a real-number SystemVerilog model of the whole macro for your system simulations. It runs the sequencer's RTL, as the transistor macro runs its gates, around a core that stores the array, cuts an access when iso rises and loses the periphery's state while the header is off. Its access time is the sum of six stage delays, and it adds the energy of every access and gives the standby current. All of them are parameters, and their defaults are the typical-corner figures, kept in `model/sram32x8_defaults.svh` (compile with `iverilog -I model`). The model bench sets them at each corner from block simulations of that corner and compares the model's access time with the whole macro's.

| Parameter | Stage or figure | tt | ss |
|---|---|---|---|
| TCapture | CLK to BLK low: capture, timer start, block decode | 0.365 ns | 0.592 ns |
| TWordline | BLK low to the replica wordline high at the far end | 0.526 ns | 0.834 ns |
| TReplica | replica wordline high to RWLB low | 0.417 ns | 0.702 ns |
| TSense | RWLB low to SAE, through the replica read bitline | 0.285 ns | 0.523 ns |
| TLatch | SAE to the output latch, latch decision and byte select | 0.295 ns | 0.527 ns |
| TQ | output latch to Q at half supply in its load | 0.163 ns | 0.266 ns |
| EFixedPj | F, the part of a read that does not scale with the columns sensed | 1.179 pJ | 0.904 pJ |
| EColumnsPj | H, sensing all 16 columns | 1.502 pJ | 1.214 pJ |
| EWritePj | a write | 1.956 pJ | 1.517 pJ |
| IStandbyUa | standby current, header off | 0.015 uA | 0.001 uA |

The delays come from a read-path deck of the far column (the capture latches, timer, decoders and drivers, the replica column, the drawn and extracted column 15 with its sense amplifier, and the output latch and Q driver of bit 7, with the other fifteen columns lumped as their gate and extracted wire loads), reading a 1 and a 0, of which the slower read is taken. The energies and the standby current come from decks of the whole shared periphery and sequencer with one bit slice standing for all eight. F and H are taken from the read energies in the two modes, because a low-energy read senses half the columns, so the model's low-energy read is F + H/2.

| Corner | Model access time | Whole macro | Error | Model's low-energy over fast read energy |
|---|---|---|---|---|
| tt | 2.050 ns | 2.090 ns | 1.9 % | 0.720 |
| ss | 3.444 ns | 3.536 ns | 2.6 % | 0.713 |
| ff | 1.434 ns | 1.463 ns | 2.0 % | 0.728 |
| sf | 2.666 ns | 2.731 ns | 2.4 % | 0.716 |
| fs | 2.631 ns | 2.709 ns | 2.9 % | 0.722 |

The specification's agreement limit is 10 % at every corner. The figures come from the model bench in the CI run, with the drawn column extracted in the whole macro, and the defaults in `model/sram32x8_defaults.svh` are its tt figures. At ff the model's standby current is 1.746 uA against the whole macro's 1.729 uA. The model is 29 to 92 ps faster than the macro at every corner. Its low-energy ratio at tt, 0.720, is within 0.6 % of the energy bench's 0.724.
