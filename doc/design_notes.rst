Design notes
============

Each entry is a failure met while the macro was designed, with its cause and the fix.

Busy latch did not set
----------------------

The first whole-macro run captured EN but never started an access. The start pulse
(160 ps) reached the busy latch, but the latch node itself drove about 20 um of timer
gates and rose only to 0.27 V before the pulse ended. The latch node now drives only its
own NAND and one inverter, a buffered copy (``busyi``) drives the timer's gates, and the
clock delay that sets the pulse width is loaded so that the pulse is about 250 ps at tt.

Operating point of the whole macro
----------------------------------

With 512 cell nodes preset by ``.ic``, the operating point of the whole macro needed
dynamic gmin stepping and took about two minutes of the run. The transient now starts
from the preset (``uic``) with every other node discharged, which is also a power-up
with RSTN low. The sequencer holds iso high through it.

Step capped by the print step
-----------------------------

A transient step of 10 ps capped every internal step, and 70 ns of the macro took 11
minutes. The benches use a 1 ns print step with a 10 ns maximum step (50 ns in standby,
where the clock stops), and the clock and inputs' own breakpoints keep the edges.

Measures and a second analysis
------------------------------

A deck with ``.meas`` lines and ``run`` in its ``.control`` ran the analysis twice in
batch mode. Decks that measure with ``.meas`` now leave the run to the ``.tran`` line;
decks that write waveforms for a post script keep ``run`` and have no ``.meas``.

Idle cycles cost as much as accesses
------------------------------------

An idle cycle took about 45 time points because the capture gate clocked all fifteen
input latches and the timer's clock delay on every edge. The address latches now open
only when EN is high and the data latches only on writes, and the clock delay is gated
by the captured EN. This also lowers the fixed part of the read energy.

iso must not clear WE in mid-write
----------------------------------

Clearing the captured WE with iso would drop WWL and the write-driver enables as soon as
RSTN falls in a write, with the wordline still high, which is the write-driver release
hazard. WE is therefore not cleared by iso; no access can start while iso is high, and a
running one ends through the timer's own end-of-access path.

Sequencer outputs at time zero
------------------------------

d_cosim starts its outputs at 0, so iso was low at the first time point although reset
sets it. A gate on RSTN (``sg13g2_nand2b_1`` in ``benches/lib/sequencer.sp``) holds iso
high while RSTN is low. A missing Icarus image, or a path with capitals (ngspice lowers
the case of ``sim_args``), leaves ngspice hung rather than stopped, so every bench needs
``make rtl`` first.
The benches now run the synthesised gates instead (``make seqnet``), whose reset
flip-flops set iso directly, so the hold gate and the Icarus image are gone from them.

Timestep too small at ss
------------------------

With reltol at its default of 1e-3, the access bench at ss, 1.08 V, -40 C stopped with
"timestep too small" 2.7 ns into the run, and with a node shunt of 1 TOhm added it stopped
in the first read, while RWLB fell. Trapezoidal integration and a doubled truncation
tolerance failed at the same read. Tightening reltol to 5e-4 let the run finish (3.71 ns
against 3.60 ns at 1e-4) for about 15 % more iterations than 1e-3, so every bench runs
with reltol = 5e-4.

Pattern runs stopped under d_cosim
----------------------------------

The clean-clone CI run stopped five pattern runs with "timestep too small" while the
sequencer still ran as RTL through d_cosim: pattern_fast at ss and fs for block rows 2 and 3,
and pattern_le at fs for block row 3. ngspice can reject a time point after Icarus has
already acted on it, and Icarus cannot take the event back, so these stops need not come
from the circuit. With the sequencer as synthesised kit gates, all five runs finish at
reltol = 5e-4 with no bit error (``signoff sim signoff/sram32x8.toml pattern_fast --corner ss
--at quarter=2`` and likewise). The iterations and CPU seconds are ngspice's own count
with two to three other pattern runs sharing the machine.

============  =======  ==========  ===========  ==========  ===========
Row           Corner   Block row   Bit errors   Iterations  CPU seconds
============  =======  ==========  ===========  ==========  ===========
pattern_fast  ss       2           0            27,295      713
pattern_fast  ss       3           0            27,387      721
pattern_fast  fs       2           0            26,613      693
pattern_fast  fs       3           0            26,734      720
pattern_le    fs       3           0            28,446      769
============  =======  ==========  ===========  ==========  ===========

Capture latches at power-up
---------------------------

The transient starts from the array preset with every other node at 0 V, so each capture
latch powers up with both of its nodes rising together behind VDDP. At ss, 1.08 V, -40 C the
minimum-size keeper hardly conducts near the latch's trip point, and the A[0] and A[3]
latches still sat at 0.37 V against 0.65 to 0.75 V 3 ns into the run, with the row decoder's
gates conducting from rail to rail meanwhile. No access reads these latches before they
capture again, because iso clears EN. A clear of the WE, address and data latches while iso
is high and the access timer is idle was tried. It did not cure the stops at reltol = 1e-3
described below, and with it pattern_fast at ss for block row 3 stopped at 277 ns at
reltol = 5e-4, a run that finishes without it. The clear was therefore withdrawn.

Looser reltol still stops
-------------------------

The five runs were repeated with reltol = 1e-3 in a scratch copy of the configuration.
Three of them stop with "timestep too small":

============  =======  ==========  ==================================================
Row           Corner   Block row   Result at reltol = 1e-3
============  =======  ==========  ==================================================
pattern_fast  ss       2           stops at 3.0 ns, while the latches above resolve
pattern_fast  ss       3           stops in a write at 146.4 ns, 2.4 ns after the edge
pattern_fast  fs       2           0 bit errors, 22,417 iterations (26,613 at 5e-4)
pattern_fast  fs       3           stops in a write at 273.8 ns, 1.8 ns after the edge
pattern_le    fs       3           0 bit errors, 24,574 iterations (28,446 at 5e-4)
============  =======  ==========  ==================================================

With the capture clear in, the stops fell at the same point of other writes, at 130.2 ns
at ss for block row 2 and at 137.8 ns at fs for block row 3, and a deck with the Sparse
solver stopped at the same point of a later write. Two of these stops
were rerun with every node saved (fs at 137.8 ns, and ss at 122.3 ns with iso itself
clearing the latches). In both, the last time point falls as the access timer's replica
go (RGOR) rises and the replica block's RWLB starts to fall. RGOR couples the replica RWLB
up to 70 mV above VDDP while neither of its drivers holds it, the floating replica read
bitline sits up to 120 mV above VDDP, and stack nodes are coupled down to -0.37 V, but no
two drivers fight. Every one of these stops names node ``xbclk.net1``, the first unknown of
the matrix after the two supplies. That node sits still inside the testbench's clock
buffer, so the whole solution failed to converge at once rather than one node. No node or
device has been found that causes it, so the benches keep reltol = 5e-4, and a move to
1e-3 to save CI time is not safe.

Because a small change to the circuit moved a stop into a run that finished before, the
pattern runs sit close to the limit of what the solver accepts. Read every CI log of the
pattern rows for this stop after any change to the cells or benches.

Write margin of the first cell
------------------------------

The first cell sizing (pull-up 0.3/0.2 um) gave a nominal write margin of only 169 mV at
sf, -40 C, 1.08 V. Halving the pull-up width and lengthening it to 0.3 um raised it to
252 mV while the half-select margin stayed near 190 mV. The local bitline's junction
capacitance sets the half-select margin and the strength of WR sets the write margin, so
MASK is minimum and WR is four times the access device.

Bench traps met on the way
--------------------------

An expression with spaces inside braces (``{t_wl_rise + wl_pulse}``) hid the parameter
from signoff's scan of the deck, which then reported that the deck never used it. The
benches write such expressions without spaces. An included file whose first line is
``.control`` had its control block run before the deck's own, so every included control
file starts with a title comment. In the sequencer's Icarus testbench, RSTN set low in its
declaration gave no falling edge at time 0, so every output stayed unknown until the first
clock edge; the testbench drives it low after ``#0``.

Hold repair and standby current
-------------------------------

The stock flow's hold repair put seven delay cells on the routed sequencer, most on input
paths, because the SDC allows a 0.1 ns minimum input delay. They raise the sequencer's
standby current at ff, 1.32 V, 105 C from 0.58 uA (synthesised) to 0.94 uA (routed), about
a fifth of the macro's standby limit. The minimum input delay is still open.

CI time of the whole-macro runs
-------------------------------

A pattern run took 17 CPU-minutes when it shared the machine with a few other runs and
about 19 when eight ran together, against about 28 ms an iteration for a run nearly alone.
The PSP instances of some 3,500 transistors do not fit the shared cache, so eight runs slow
each other. The forty pattern runs then take about 95 minutes of CI on eight cores, which
leaves little room for the rest. The energy bench therefore reads from its preset instead
of writing its data first, the cell bisections stop at a resolution of about 8 mV (SNM)
and 6 mV (write margin) with a 0.1 ns print step (a quarter less time a sample, 4 mV
from the 20 ps result on one sample).

Where the iterations of an access go
------------------------------------

The smoke bench at tt (sequencer as gates, old start-up) took 10,945 Newton iterations
over 2,467 time points, of which 543 (22 %) were rejected. The accepted points of each
8 ns cycle, counted from the run's output, fall into three groups: about 19 in the first
0.5 ns after the rising clock edge, about 25 around the falling edge where the inputs
change, and about 70 more in the 3.5 ns of an access. An idle cycle therefore costs about
55 points and an access cycle about 125. The clock and input ramps are 100 ps PWL segments,
and ngspice restarts at first order with a step of a tenth of the last one at each corner,
so every edge begins with steps of about 1 ps.

Raising the iteration limit per point (itl4 = 20) left the count unchanged, so the
rejections are truncation-error rejections, not Newton failures. Loosening abstol to
1e-10 or vntol to 1e-5 changed the count by less than 1 %. reltol = 1e-3 cut it by 18 %
and trapezoidal integration by 18 %, but both stopped with "timestep too small" in other
runs: reltol = 1e-3 in pattern_fast at tt (quarter 0, as SAE rose in a read) and in
pattern_fast at ss (quarter 2, in the first nanoseconds), trapezoidal integration in
pattern_fast at ss (quarter 2, at 155 ns). A larger truncation tolerance (trtol 10 or 14)
stopped in the smoke bench's first writes. Sources with smooth tanh edges in place of the
PWL ramps stopped in the first nanoseconds.

The node that ngspice names with these stops is not their cause. It was always the
internal node of the first buffer of the harness, and moving another buffer ahead of it
in the netlist moved the name to that buffer at the same time point. Each stop began
with a step of normal size (50 ps in a read, 1.5 ns in an idle stretch) whose iteration
failed, and every smaller step then failed too. The cause is still open. The benches keep
gear integration with reltol = 5e-4, which finished every run of the committed circuit
tried with the sequencer as gates, and the start-up shrank to one reset cycle and eight wake-up edges on the fast
clock (pattern_fast 344 ns instead of 368 ns, pattern_le 1,730 ns instead of 2,250 ns).

Standby run stopped after the wake-up
-------------------------------------

With the sequencer in the loop as RTL (d_cosim), the standby run at ff stopped with
"timestep too small" at 6.51 us after 48 CPU-minutes. The stop was not at the header's
turn-on but within the eighth read after the clock restarted (address 7). A short debug
deck with the RTL sequencer (eight bytes written, a 6 us stop, the eight bytes read, run
through ``signoff sim`` at ff and not kept in the project) stopped in the same read, 1.25 ns
after its clock edge, and ngspice named no node ("cause unrecorded"). The same deck with the
sequencer as kit gates read all eight bytes back, and so did the whole bench
(``signoff sim signoff/sram32x8.toml standby --corner ff``). A stop that names no node points at the
event-driven part of the simulation rather than at a circuit node, which agrees with the
design review's finding that Icarus cannot undo a time point that ngspice rejects after a
digital event. The gate-level sequencer is the fix, and the header is unchanged.

The wake-up itself converges at ff. In a debug deck with an 8 us stop, VDDP rises from 80 mV to 90 % of VDD within 0.3 ns
of the header's gate crossing half supply, and the current from VDD peaks at 6.2 mA. A
soft start would limit that peak on a real supply grid, but the simulation does not need
one.

A debug run that paused the transient with ``stop when`` and ``resume``, to print the CPU
time of each phase, stopped at 191 ns with "trouble with node xbclk.net1" (the clock
driver of the testbench), where the same deck without the pause went on. The benches
print ``rusage all`` once, after the run.

Cost of the standby run
-----------------------

VDDP and the leakage-charged internal nodes settle smoothly once the clock stops, so the
stop costs little: at the 50 ns step limit it takes about 27 accepted time points a
microsecond. With 32 writes before the stop and 32 reads after it, the run at ff took
56,838 iterations and 1,643 CPU-seconds (13,004 time points, 3,130 of them rejected) on a
machine shared with about eight other runs, and the 64 accesses were 82 % of its accepted
time points (writes 40 %, reads 42 %, about 125 points and 760 iterations each). The bench
now holds its 32 address-unique bytes from the array preset and only reads them after the
stop. The run then took 31,912 iterations and 854 CPU-seconds at 105 C and 32,528 and
910 at 85 C (``signoff sim signoff/sram32x8.toml standby --corner ff``, which runs both).

The clock stops for 14 us because V(VDDP) and the current are steady about 5.7 us after
the header turns off at 105 C and 10.2 us after it at 85 C, where the leakage is half as
large, and the current is then averaged over one more microsecond.

The post script counts the current as settled only when V(VDDP) has moved less than 1 mV
over the previous 1 us and the mean current over that 1 us agrees with the mean over the
following 1 us within 2 % (10 nA at least). The first such window before SLEEP falls is
taken. It fails when none is found.

Drawn column
------------

``layout/column.py`` draws one column with klayout.db, from the kit's layers: the sense
amplifier at the foot, the precharge and the write driver above it, and the four local
blocks. You build it with ``make layout`` (``build/gds/column.gds``) and check it with
``signoff run signoff/column.toml``. LVS compares it with ``layout/column_leaves.sp``,
which is the column of the design built from the leaf cells without the estimated wire
capacitors, because the layout brings its own wires.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
   * - Column pitch
     - 3.6
   * - Column height
     - 79.92
   * - Bitcell
     - 3.6 x 2.32
   * - Block periphery, sense amplifier, precharge, write driver (height)
     - 6.0, 9.2, 2.6, 7.0

Cells are mirrored about every row boundary, so two cells share one supply rail and well
tie, and the wordline strap alternates between the two edges, where the mirrored column
beside shares it. Metal1 is used inside the cells, Metal2 for the local bitlines and the
cells' supplies, Metal3 for the horizontal lines and Metal4 for six vertical tracks (WBL,
VDDP, WWL, VSS, VDD, WBLB). The read bitlines run on Metal5, above the gaps left for them
in Metal4, because on Metal4 between their neighbours they carried 33 fF each, most of it
to WBL and VDDP.

The sense amplifier's input pair is a cross quad of two rows (x1 A tail B x2 over x2 B
tail A x1) between dummy poly lines on field oxide, so each input device has one finger in
each row and x1 and x2 get the same junctions. Its latch and resets are drawn in two
mirrored halves on shared gates, with dummy poly lines outside and between the halves,
and SOP and SON leave on the two outer Metal4 tracks. The dummies form no device, so LVS
sees none. The links that join x1 and x2 across the rows cross each other, so each runs
half on Metal2 and half on Metal3, mirrored. Extraction gives 2.43 and 2.47 fF of wiring
on SOP and SON, and 2.19 and 2.18 fF on x1 and x2. With the two Metal2-Metal3 vias of
these links 0.22 um apart, Magic merged them into one cut and shorted x1 to x2 in LVS,
although KLayout's DRC and connectivity saw them apart. They are now 0.41 um apart.

Only WL and BLK run to the edges and join the neighbouring columns. WWL, RWLB, PCHB, WEN
and SAE belong to one byte half, and adjacent columns hold different halves, so these
lines stop short of both edges. The array therefore needs a second track or an odd-column
variant for them. D, SOP and SON are pins at the foot, on Metal4 tracks that the blocks
use for WWL, WBL and WBLB.

.. list-table::
   :header-rows: 1

   * - Check (``signoff run signoff/column.toml``)
     - Result
   * - DRC, kit deck
     - clean (a tile of three mirrored columns, checked with the kit's deck outside
       signoff, is clean too)
   * - LVS
     - match (165 transistors in the layout, split devices merged)
   * - Read delay, extracted, tt / ss / ff / sf / fs
     - 0.104 / 0.258 / 0.048 / 0.173 / 0.131 ns (row limit 0.75 ns)

The read delay runs from RWLB falling at the column's pin to a 120 mV split of the read
bitlines, for row 12 in the block farthest from the sense amplifier. The column is 80 um
tall, against about 26 um behind the schematic's wire estimates. Extraction (capacitance
only) gives 13 fF on each read bitline, 11.5 fF on each write bitline and 3.9 fF on each
local bitline, against 4, 4 and 2.4 fF in the schematic, and the read delay at ss rises
from 0.10 ns on the schematic without wire loads to 0.26 ns.

.. figure:: column_layout.png

   The column on its side, foot at the left, written by
   ``python layout/column.py build/gds --png doc/column_layout.png`` with the kit's
   KLayout colours.

Pattern run at ss, block row 1
------------------------------

In the clean-clone CI run of 2026-12-22 (17:12), pattern_fast at ss for block row 1
stopped with "timestep too small" at 221.331 ns, 1.3 ns after the falling clock edge of
the write to address 14, as the next write's address arrives. The other 39 pattern runs
read back with 0 bit errors. The same deck rerun alone stopped at the same time point to
the last digit, so the stop is repeatable. Variants of that deck, each run once outside
CI:

.. list-table::
   :header-rows: 1

   * - Variant
     - Result
   * - reltol = 3e-4
     - finished, 0 bit errors, 33,001 iterations (24 % more than the run's neighbours)
   * - largest step 1 ns instead of 10 ns
     - stopped later, at 306.3 ns
   * - a pull-down on each block's head-switch node ``cs`` (a node that floats between
       0.3 and 0.7 V in unselected blocks)
     - stopped at 3.0 ns, in the first settling from the discharged start

The stop moves with the step sequence rather than with a node of the circuit, as the
stops listed above did. The row stays on the pending list with this run until its cause
is found.

Sense path with mismatch
------------------------

Three project rows check the read path of the far block with mismatch. The sense and
local-bitline margins run a column-level deck (``benches/lib/read_column.sp``): the access
timer started by one clock edge, the four block drivers, the wordline drivers of row 12 and
of the replica wordline, the replica column, and a column whose block 3 holds the read cell
and the inverse data in its other three cells. The idle blocks keep their periphery and
wire, which load the read bitlines. The other seven columns of the half are lumped onto
RWLB as head gates and read buffers, and the other sense amplifiers and precharges onto SAE
and PCHB as gates. SAE is therefore timed by the real replica path at each corner. The
timer's replica of the decoder drives both wordline drivers, so WL12 and the replica
wordline rise together as the replica is built to. The read cell's data is a parameter and
both values are read in each sample. Each bench adds the column's sense amplifier and
output latch itself.

Note that the deck keeps the schematic's estimated wire loads (4 fF on each read bitline,
2.4 fF on each local bitline), while the extracted column has about 13 fF and 3.9 fF.

The sense margin is the read bitline split as SAE crosses half supply, less the magnitude
of the sense amplifier's input offset, for the smaller split of the two data values. The
deck holds two circuits and switches between them with a parameter in an ``.if`` block
(``alterparam`` and ``reset``). The first is the column read, run once for each data value.
The second holds the sense amplifier and output latch alone. Each input comes from a kit
buffer supplied at the level of the read bitline that stays high (the lower of the two
reads), and SAE comes from a kit buffer loaded with the half's other SAE gates. Its 10 to
90 % edge is 143 ps, against 153 to 157 ps for the timer's SAE in the column read at ss
and fs. One read with equal inputs shows which value the sense amplifier favours, and the
supply of the favoured input's buffer is then lowered by ten bisection steps until the
output flips (1.2 mV resolution). The steps change that source with ``alter`` and skip the
netlist parse, so they cost about 0.1 s each. INP less INN at the flip is printed as the
offset. The sense amplifier and output latch are placed outside the ``.if`` block, so both
circuits use the same instances with the same mismatch draw. This was checked once by
printing DELVTO and FACTUO of all eleven sense amplifier devices in both circuits of an fs
sample.

Note that the read bitline that stays high is about 60 mV above VDDP when SAE fires (1.14 V
at ss with a 1.08 V supply), and the sense amplifier's inputs are held there. The cause of
this rise was not traced.

The local-bitline margin is the read buffer's threshold (100 nA W/L, taken on a device of
the read buffer's size with its own mismatch draw, gate ramped through the run) less the
highest level of the local bitline that must stay low, over the whole read of either data
value. The read noise margin reuses the half-select bench with RWLB falling 0.9 ns after
WL rises and a 1.8 ns wordline pulse, the slow corner's timing from the column deck.

The figures below come from ``signoff sim signoff/sram32x8.toml BENCH --corner X
--samples 50 --seed 1 -j 2`` runs of 2026-12-22, one at a time, in the run folders named in
the table. The processor time of a sample is the user and system time of the sense margin
runs over 50 samples, and the wall time times two cores over 50 samples for the others.
Other jobs shared the machine during these runs, so the times read a little high.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Limit (mV)
     - CPU-s a sample
     - Run folder
   * - sense_margin
     - ss
     - 1,090.9
     - 35.6
     - 984.0
     - at least 0
     - 9.2
     - ``build/runs/sense_margin_ss_mc50b``
   * - sense_margin
     - fs
     - 1,053.9
     - 39.4
     - 935.6
     - at least 0
     - 8.3
     - ``build/runs/sense_margin_fs_mc50b``
   * - lbl_margin
     - ss
     - 516.6
     - 19.1
     - 459.4
     - at least 0
     - 6.8
     - ``build/runs/lbl_margin_ss_mc50``
   * - lbl_margin
     - sf
     - 479.5
     - 19.1
     - 422.2
     - at least 0
     - 6.8
     - ``build/runs/lbl_margin_sf_mc50``
   * - lbl_margin
     - fs
     - 280.6
     - 20.2
     - 220.0
     - at least 0
     - 7.2
     - ``build/runs/lbl_margin_fs_mc50``
   * - read_snm
     - sf
     - 263.0
     - 12.8
     - 224.7
     - at least 50
     - 3.4
     - ``build/runs/read_snm_sf_mc50``
   * - read_snm
     - fs
     - 187.5
     - 8.4
     - 162.4
     - at least 50
     - 2.5
     - ``build/runs/read_snm_fs_mc50``

Every row is met at every corner. The read noise margin is bisected in steps of 7.8 mV, so
its sigma at fs is close to that resolution. The parts of the sense margin are listed here.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split, read of a 1 (mV)
     - Split, read of a 0 (mV)
     - Offset, mean and sigma (mV)
     - Offset, least and greatest (mV)
   * - ss
     - 1,141.0 (sigma 1.4)
     - 1,140.8 (sigma 1.7)
     - -4.6 and 61.0
     - -144.4 and 105.7
   * - fs
     - 1,106.0 (sigma 5.5)
     - 1,105.6 (sigma 7.0)
     - -3.9 and 63.7
     - -152.0 and 117.2

The margin is wide because the low read bitline is fully discharged when SAE fires. In the
nominal run at ss (``build/runs/sense_margin_ss_nom``), RBLB crosses half supply 0.32 ns
after RWLB falls, and SAE rises 0.57 ns after it because the SAE gate and its driver take
about 0.4 ns after the replica read bitline trips. The offset, however, is large for an
input pair of 1 um by 0.2 um, whose threshold mismatch is about 9 mV per device by the
kit's mismatch coefficients. The likely cause is that the input pair, with both gates
above the supply, is driven into triode as soon as SAE rises, so the mismatch of the latch
devices above it reaches the input with little gain. No run has checked this yet. The
3 sigma offset at this common mode is about 190 mV, so if SAE is ever moved earlier to gain
access time, the split at SAE must stay above that.
