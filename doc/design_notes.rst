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
stops listed above did.

Cause of the stops
------------------

The stops were traced with a debugging wrapper around the kit's compiled PSP model,
loaded into ngspice ahead of the model (outside the project, not committed). It reports,
for every Newton iteration, the largest terminal voltage that any transistor is evaluated
at and whether any residual is not finite. Two stopped runs were traced.

.. list-table::
   :header-rows: 1

   * - Run
     - Last good point and the step that failed
     - First iterate out of range
   * - pattern_fast, ss, block row 1, reltol = 5e-4 (the CI stop)
     - 221.331 ns, a step of 0.35 ns over the end of the write to address 14 as the next
       address arrives
     - iteration 6 of that step: the internal node of the pMOS stack of the WWL driver of
       the other half at 11.4 V, then the write drivers' stack nodes, the block heads'
       ``cs`` nodes and the cells' access devices
   * - pattern_fast, ss, block row 2, reltol = 1e-3
     - 2.999 ns, a step of 0.41 ns while the A[3] capture latch still resolves from its
       power-up state
     - iteration 3 of that step: the keeper stack node of the A[3] capture latch at
       4.5 V, then the row decoder and the block drivers at hundreds of volts

In both runs the Newton iteration of one large step diverges. The PSP model as compiled
for ngspice applies no voltage limiting, so a stack node with a fraction of a femtofarad
takes an update of volts in one iteration when the device beside it turns on within the
step, and the iterates run away to 1e12 V within ten iterations, where the model returns
NaN. ngspice then retries the time point from that NaN iterate instead of the last
accepted solution, so every smaller step fails as well (101 iterations each, because
ngspice raises the iteration limit to 100 whatever itl4 says) and the run ends with
"timestep too small". The node that it names is the first unknown of the matrix because
every unknown is NaN by then. This is why the stops move with the step sequence, why
neither a tighter iteration limit nor node shunts changed them, and why a tighter reltol,
which keeps the steps smaller near self-timed events, avoids them.

A smaller largest step does not cure it, because the divergence needs only a step that
starts just before a self-timed event. With the step bounded at 0.2 ns, pattern_fast at ss
stopped at 298.3 ns for block row 1 (reltol = 5e-4) and at 106.2 ns for block row 2
(reltol = 1e-3, where the first iterate out of range was the replica block's head node
as the replica RWLB fell), and pattern_fast at fs for block row 3 (reltol = 1e-3) still
stopped at 249.8 ns. A tighter reltol (3e-4) finished the CI stop, but it costs every run
about a quarter more iterations, and it only makes the divergence rarer.

After the drawn column and the faster SAE path came in, reset_read at ss stopped 3.08 ns
into the run in the same way (``build/runs/m_reset_read_ss``). The first iterate out of
range was the keeper stack node of the D[1] capture latch, over a 0.5 ns step while the
capture latches resolve from their power-up state, as in the stop of block row 2 above.
From the discharged start every capture latch rises exactly balanced and all of them tip
together, which never happens on silicon, where mismatch decides each latch early in the
ramp. Every bench preset therefore leans the capture latches 5 mV toward their cleared
state (QB high) at the start (``tools/stimulus.py``), as the power-up bench does for the
cells. With it, reset_read at ss finishes with 7,988 iterations, but pattern_fast at ss
for block row 1 then stopped at 2.89 ns, over a 0.46 ns step through the row decoder's
predecode and the D[6] capture latch. The harness (``benches/lib/harness.sp``) therefore
also holds a source whose corners lie every 0.1 ns over the first 6 ns. ngspice must land
on each corner, so no step over the settling of the discharged periphery exceeds 0.1 ns
(the corners now lie every 0.25 ns, see "Start at the last wake-up edge"). The source
drives nothing. With the lean and the bounded start, reset_read at ss and all
four pattern_fast runs at ss finish with 0 bit errors (``signoff sim`` of 2026-12-22,
``build/runs/c_pf_ss0`` to ``c_pf_ss3`` and ``c_rr_ss``), block row 1 among them, whose run
stopped at 221.3 ns in the CI run. The four pattern runs took 26,715 to 27,598 iterations.
Because a divergence needs only one unlucky step, any other run can still stop this way,
and every CI log of the transistor rows must be read for it.

The clean-clone CI run of 2026-12-22 (22:45) had no stop in any start-up, but four of its
sixty whole-macro runs stopped later in the same way: pattern_fast at sf for block row 1
(249.9 ns), pattern_le at ss for block row 3 (456.8 ns) and at fs for block row 0
(1,506.4 ns), and wakeup at ss (290.5 ns). The runs of pattern_le at ss for block row 3 and
of wakeup at ss had finished with 0 bit errors before the start-up changes, so these stops
too move with the step sequence and not with a change of the circuit. A stopped run costs
up to twice a finished one, because each of its last steps spends 100 iterations.

The stop of pattern_fast at sf for block row 1 was traced as above, on its CI deck rerun
unchanged (2026-12-22, ``build/runs/dbg5``). It stopped at 249.889 ns again, to the last
digit. The step that diverged was only 76 ps long, and its first iterate out of range was
the head node ``cs`` of a replica block at 2.1 V, as the replica RWLB fell. That is the
second traced stop to begin at a replica block's ``cs``, which floats while its RWLB is
high. A defined level for that node (a weak keeper to VDDP) is the next circuit change to
try against the stops in mid-run; the pull-down on ``cs`` tried before was judged on a run
that then stopped in its start-up, before the start-up was bounded.

The benches stay at reltol = 5e-4, under which 39 of the 40 pattern runs of the CI run of
2026-12-22 (17:12) and every other bench finished. The runs above were made on 2026-12-22 with ``signoff sim`` and
copies of the configuration and of ``benches/pattern_fast.sp`` that differed only in the
setting named.

Power-up with RSTN low
----------------------

``benches/power_up.sp`` ramps VDD from 0 V with RSTN low, releases RSTN once VDD has
settled, runs the start-up and then writes and reads back both halves of rows 0 and 15
(addresses 0, 1, 30 and 31, address-unique bytes). The supply source ramps linearly over
20 ns and reaches the macro and the pin drivers through a kit silicide resistor each
(about 10 Ohm) onto MIM decoupling. The drivers sit on the same ramped supply as the
macro, because in the always-on domain the logic that drives RSTN powers up with it, and
a driver on a rail of its own would hold every pin at a defined level that the macro
never sees at a real power-up. The clock is held low until 150 ns, and RSTN rises at
162 ns. ``benches/read_check.py`` counts the wrong Q bits, and
``benches/power_up_check.py`` prints the highest voltage of any WL, the replica WL or
WWL from the start of the run to the release of RSTN (``wl_peak_mv``).

The limit of ``wl_peak_mv`` is 300 mV. A bitcell with both local bitlines held at 0 V
(stronger than the MASK path that holds them in an unselected block) flips when a slow
WL ramp reaches 615 mV at ff, 1.08 V, 105 C, 694 mV at ff, 1.32 V, 105 C and 828 mV at
ss, 1.08 V, -40 C. At 300 mV its 1 node still sits within 15 mV of VDD. These levels come
from a scratch deck of one bitcell with a 2 us WL ramp, run once in ngspice and not kept
in the project.

The first runs stopped with "timestep too small", each one after a different group of
nodes left a balanced state at once. Every attempt was run at ss with
``signoff sim signoff/sram32x8.toml power_up --corner ss -j 1 --out build/runs/pu_ss``,
and the scratch copies ran its deck with every node saved:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - 100 ns ramp, project step limit (10 ns) and reltol (5e-4)
     - stopped at 43.9 ns (VDD 0.47 V) after 10 ns steps through the ramp, as the pin
       drivers started to switch
   * - same with a 1 ns step limit (scratch copy)
     - stopped at 92.1 ns (VDD 0.99 V). The address and data capture latches had powered
       up with both nodes near mid-supply and resolved in one step, all eight data
       latches together, while the row decoder conducted from rail to rail on them
   * - same with a clear of the WE, address and data latches while iso is high and the
       timer idle (scratch copy)
     - stopped at 79.2 ns. The access timer's busy latch had powered up near
       mid-supply too, and held the clear at mid-level
   * - 20 ns ramp, 1 ns step limit
     - stopped at 12.1 ns (ss) and 10.6 ns (ff), as the header turned on and VDDP rose
       from about 60 mV to VDD in 2 ns
   * - 20 ns ramp, 1 ns step limit, reltol = 1e-4
     - ff passed. ss stopped at 22.2 ns, just after the ramp, when all 256 cells left
       their balanced state (both nodes at 0.53 V) within the same 0.5 ns
   * - same with a 5 mV imbalance on one node of every cell
     - ss and ff passed (below)

Every cell of the netlist is exactly balanced, so a run from 0 V keeps it balanced until
the rounding of the solver tips all of them together. On silicon, mismatch and noise (a
few mV of kT/C on a cell node) decide each cell early in the ramp. The bench therefore
starts one node of every cell at 5 mV, the side drawn at random with a fixed seed by
``tools/stimulus.py`` (``benches/stim/power_up_preset.sp``), and keeps the 1 ns step
limit and reltol = 1e-4 of its own. The capture latches and the busy latch are cleared
while iso is high ("Power-up state of the VDDP latches"), and iso holds every WL and WWL
low.

With the drawn column extracted in the macro and the faster SAE path, the bench still
reads back every byte, but the wordline peak during the ramp rose from 114 to 291 mV at ss
and from 83 to 203 mV at ff (``signoff sim`` of 2026-12-22, ``build/runs/pu_ss_m`` and
``pu_ff_m``). At ss that leaves 9 mV to the row's 300 mV, against the 615 mV at which a
cell flips. The cause of the rise is not traced yet.

Corner crossings
----------------

The CI rows hold the macro at the five corners of its limits. ``make crossings`` runs the
shortest bench of each block once more, outside CI, at the crossings of supply and
temperature that those corners leave out: ss at 1.32 V and 105 C, ff at 1.08 V and
-40 C, and fs and sf at both ends of supply and temperature. The whole macro runs
``access`` (decode, timer, sense and output), the drawn column runs ``column_read`` on its
extracted netlist (``signoff/column.toml``), and the cell runs ``cell_snm`` and ``cell_wm``
without mismatch at the ss and ff crossings only, because their CI rows already sweep sf
and fs at both ends with mismatch. Each run is a ``signoff sim ... --corner X --at vdd=V
--at temp=T --samples 0 -j 1`` into ``build/crossings/BENCH/CORNER_VDD_TEMP``, and
``tools/crossings_table.py`` collects the figures into ``build/crossings/table.rst``. Use
``make -j2 crossings`` to keep two simulations at a time. It takes about 30 minutes on one
core.

The run of 2026-12-22 (``make -j1 crossings``, 21:08 to 21:36, ``build/crossings``) gave
every figure of its 24 runs, and every one meets the limit of its row. The access time is
at most 2.88 ns (fs, 1.08 V, -40 C) against the specification's 4.0 ns, the column's
read delay at most 0.173 ns (sf, 1.08 V, -40 C) against 0.75 ns, and the cell margins
without mismatch stay far above the mean-minus-3-sigma limits. CPU seconds are those of
the whole ``signoff sim`` command.

The target was run again after the drawn column came into the macro and the SAE path was
made faster (``make -j4 crossings``, 2026-12-23, 00:22 to 00:32, ``build/crossings``). All
24 runs gave every figure and every one meets the limit of its row. The access time is at
most 3.04 ns (fs, 1.08 V, -40 C), the column read delay at most 0.173 ns, and the cell
benches without mismatch give hs_snm 200 and 184.4 mV and wm 459.1 and 340 mV at the ss
and ff crossings. The table below is that run; the first run, on the schematic column
before that change, gave access times 0.07 to 0.16 ns shorter.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Temp (C)
     - t_access_ns
     - t_wl_to_rwlb_ns
     - t_read_ns (column)
     - CPU s (access, column)
   * - ss
     - 1.32
     - 105
     - 2.367
     - 0.609
     - 0.102
     - 199, 5
   * - ff
     - 1.08
     - -40
     - 2.326
     - 0.595
     - 0.108
     - 196, 5
   * - fs
     - 1.08
     - -40
     - 3.037
     - 0.780
     - 0.158
     - 189, 5
   * - fs
     - 1.08
     - 105
     - 2.941
     - 0.752
     - 0.131
     - 179, 7
   * - fs
     - 1.32
     - -40
     - 1.845
     - 0.475
     - 0.069
     - 200, 5
   * - fs
     - 1.32
     - 105
     - 1.983
     - 0.506
     - 0.064
     - 187, 5
   * - sf
     - 1.08
     - -40
     - 2.985
     - 0.772
     - 0.173
     - 183, 5
   * - sf
     - 1.08
     - 105
     - 2.878
     - 0.734
     - 0.150
     - 166, 5
   * - sf
     - 1.32
     - -40
     - 1.802
     - 0.467
     - 0.079
     - 231, 5
   * - sf
     - 1.32
     - 105
     - 1.933
     - 0.499
     - 0.075
     - 205, 5

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Temp (C)
     - hs_snm_mv (limit 50)
     - wm_mv (limit 100)
     - CPU s (each)
   * - ss
     - 1.32
     - 105
     - 246.9
     - 459.1
     - 3
   * - ff
     - 1.08
     - -40
     - 223.4
     - 340.0
     - 3

The target ran once more on the drawn core, with the core's own row added (``core_read`` on
``signoff/core.toml``, the smallest split of the sixteen columns at the replica's trip), after
the access margin work (``make -j3 crossings``, 2026-12-24, 06:00 to 06:20, ``build/crossings``).
All 34 runs gave every figure and every one meets the limit of its row. The access time is at
most 2.818 ns (fs, 1.08 V, -40 C), the core's split at least 164.3 mV (fs, 1.08 V, 105 C)
against 120 mV, and the column read delay at most 0.173 ns. The cell benches without mismatch
give hs_snm 192.2 and 176.6 mV and wm 453.1 and 330 mV at the ss and ff crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Temp (C)
     - t_access_ns
     - split_at_trip_mv (core)
     - t_read_ns (column)
   * - ss
     - 1.32
     - 105
     - 2.191
     - 202.7
     - 0.1017
   * - ff
     - 1.08
     - -40
     - 2.161
     - 169.7
     - 0.1076
   * - fs
     - 1.08
     - -40
     - 2.818
     - 183.5
     - 0.1584
   * - fs
     - 1.08
     - 105
     - 2.752
     - 164.3
     - 0.1305
   * - fs
     - 1.32
     - -40
     - 1.696
     - 210.3
     - 0.06904
   * - fs
     - 1.32
     - 105
     - 1.827
     - 188.4
     - 0.06382
   * - sf
     - 1.08
     - -40
     - 2.774
     - 170.4
     - 0.1732
   * - sf
     - 1.08
     - 105
     - 2.675
     - 165.5
     - 0.1502
   * - sf
     - 1.32
     - -40
     - 1.659
     - 207.2
     - 0.07938
   * - sf
     - 1.32
     - 105
     - 1.772
     - 195.3
     - 0.07472

The crossing of passives against transistors was not run. The corner keys ``res`` and
``cap`` of a configuration select only the kit's resistor and MIM models
(``cornerRES.lib``, ``cornerCAP.lib``), and no block of the macro uses them. Its
passives are the estimated wire capacitors of the schematics and the extracted
capacitance of the drawn column, which are plain capacitors that no corner moves. A
corner with res and cap opposite to the transistors would therefore simulate the same
netlist as the corner it copies, and a [[corner]] in a configuration in ``signoff/`` would
add runs to CI. The crossing stays open until the wire loads take a corner factor of
their own.

The two rows of the bench then pass (``signoff sim signoff/sram32x8.toml power_up --corner
ss -j 1 --out build/runs/pu_ss`` and likewise at ff, 2026-12-22, both runs together on the
shared machine). The highest line is a wordline in the ramp, before the sequencer's reset
has set iso, and every WL and WWL stays below 1 mV from the end of the ramp to the release
of RSTN.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit errors
     - wl_peak_mv (limit 300)
     - Where
     - Iterations
     - CPU seconds
   * - ss, 1.08 V, -40 C
     - 0
     - 114.2
     - WL0 at 14.6 ns, VDD about 0.79 V
     - 18,684
     - 472
   * - ff, 1.32 V, 105 C
     - 0
     - 83.1
     - WL0 at 8.2 ns, VDD about 0.54 V
     - 16,573
     - 434

A real supply ramps over microseconds. The 20 ns ramp keeps the run short, and a slower
ramp with the imbalance has not been run (the 100 ns ramp above stopped on the capture
latches before the imbalance was added). The bench costs about 8 CPU-minutes a corner, most of it in the 1 ns step limit and the
tighter reltol. The capture latches and the busy latch still power up at mid-supply in
this run, which the architecture's claim that iso clears every state element on VDDP does
not cover. A power-up preference for them (a skewed keeper or a clear from iso that
spares a running access) is open.

Drawn column in the macro
-------------------------

Every macro bench simulates the drawn column. ``signoff/sram32x8.toml`` lists ``column``
as a leaf cell with its layout, so signoff extracts ``build/gds/column.gds`` (capacitance
only) and runs that netlist in place of a schematic. With ``--schematic`` it runs
``cells/column.sp``, the flat form of ``layout/column_leaves.sp`` that
``tools/column_netlist.py`` writes (``make colnet``). The schematic is flat because the
extraction names a net inside a block by its path joined with underscores (``xb3_x3_q``),
and the array preset and the probes of ``write_release`` must find the cell nodes in
either view. The harness no longer includes the local block and column levels.
``cells/levels/lblock.sp`` is kept for the cell margin benches, which now load each local
bitline with the extracted 3.9 fF.

Once the column brings its own wires, the estimates that it replaces are removed, and the
replica column, which is not drawn, takes the extracted values so that it keeps tracking
a real column. The per-half lines (WWL, RWLB) keep their estimates in the core, because
the links between the columns of one half are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (estimate)
     - Now
   * - Read bitline, each of RBL and RBLB
     - 4 fF
     - 13.2 and 12.9 fF, extracted
   * - Write bitline, each of WBL and WBLB
     - 4 fF
     - 11.5 and 11.3 fF, extracted
   * - Local bitline, each of LBL and LBLB
     - 2.4 fF
     - 3.9 fF, extracted (cell margin benches: 3.9 fF)
   * - WL, one row
     - 8 fF for 17 columns
     - 1.42 fF in each drawn column, extracted, and 1.4 fF for the replica column
   * - BLK, one block row
     - 8 fF
     - 1.05 fF in each drawn column, extracted, and 1 fF for the replica column
   * - SAE, one half
     - none
     - 4.6 fF in each of its eight columns, extracted
   * - WWL, one half
     - 8 fF
     - 28 fF in each of its eight columns, extracted, and the 8 fF estimate for the links
   * - Replica read bitline (RRBL)
     - 4 fF
     - 13 fF
   * - Replica local bitline
     - 2.4 fF
     - 3.9 fF
   * - Replica wordline
     - 8 fF
     - 24 fF, as a real row across 16 drawn columns and the replica column

The first run on the extracted column missed the access row by 31 ps: 4.031 ns at ss,
1.08 V, -40 C, against 3.672 ns on the schematic of the previous commit (``signoff sim
signoff/sram32x8.toml access --corner ss``, 2026-12-22). The stages below come from a
scratch copy of the access bench with a measure on each stage of the first read
(address 31, block row 3, odd half), run at ss on this change and on a copy of the
previous commit. Its ``t_access_ns`` equals the access bench's. Times are from the rising clock edge at
half supply; the read bitline split is taken in column 1 as SAE rises.

.. list-table::
   :header-rows: 1

   * - Stage (ns)
     - Schematic before
     - Extracted, first run
     - Attempt 1
     - Attempt 2
     - Final
   * - Clock to BLK fall
     - 0.595
     - 0.631
     - 0.618
     - 0.616
     - 0.618
   * - Clock to WL rise
     - 1.411
     - 1.555
     - 1.507
     - 1.500
     - 1.502
   * - Clock to replica wordline rise
     - 1.370
     - 1.451
     - 1.485
     - 1.472
     - 1.475
   * - Replica wordline to RWLB fall (``t_wl_to_rwlb_ns``)
     - 0.951
     - 0.980
     - 1.015
     - 1.012
     - 1.015
   * - RWLB fall to RRBL at half supply
     - 0.164
     - 0.226
     - 0.195
     - 0.279
     - 0.196
   * - RRBL at half supply to SAE rise
     - 0.421
     - 0.505
     - 0.364
     - 0.344
     - 0.345
   * - SAE rise to SON fall
     - 0.174
     - 0.255
     - 0.243
     - 0.225
     - 0.221
   * - SON fall to the last Q edge
     - 0.594
     - 0.613
     - 0.617
     - 0.617
     - 0.622
   * - Access (``t_access_ns``)
     - 3.672
     - 4.031
     - 3.919
     - 3.950
     - 3.875
   * - Read bitline split at SAE (mV)
     - 1,093
     - 780
     - 564
     - 657
     - 531

The wordline, the SAE line and the sense amplifiers' outputs grew most, as their extracted
wires are several times the old estimates. The core also still carried its 8 fF wordline
and BLK estimates for 17 columns on top of the extracted wires. The read bitline itself
was not the limit: the real pair had split by 780 mV when SAE rose, because the detector
on RRBL and the SAE gates took 0.5 ns after RRBL reached half supply.

Attempt 1 cut the core's WL and BLK estimates to the replica column's share and raised the
replica wordline's wire to a real row's (24 fF), so the real wordline now rises 22 ps after
the replica wordline instead of 104 ps. In the access timer, the RRBL detector was doubled
(1.2/0.6 um) and SAE is now a NAND2 of the detector output and PCHB of that half, which is
AND(BUSY, rd, half) and settles long before RRBL trips, in place of a NAND4 of the same
terms. That gave 3.919 ns.

Attempt 2 added the SAE driver at 6/3 um (was 4/2 um) and eight read buffers in the
replica block instead of four. The eight buffers made RRBL slower, not faster, because the
replica's local bitline, which must swing through its head switch before the buffers
conduct, now carries twice the gate load. The access rose to 3.950 ns, and the replica
went back to four buffers with the larger SAE driver kept.

The final circuit (attempt 1 with the 6/3 um SAE driver) reads in 3.875 ns on the extracted
column and 3.725 ns on the schematic, whose column has no wire capacitance at all. The
local bitline pair of the read block had split by 461 mV when RWLB fell, and the read
bitline pair by 531 mV when SAE rose.

.. list-table::
   :header-rows: 1

   * - Run (``signoff sim signoff/sram32x8.toml``, 2026-12-22)
     - Result
     - Iterations
     - CPU seconds
   * - ``access --corner ss``, extracted (``build/runs/acc_ss_x``)
     - 3.875 ns, ``t_wl_to_rwlb_ns`` 1.015
     - 6,294
     - 189
   * - ``access --corner ss --schematic`` (``build/runs/acc_ss_s``)
     - 3.725 ns, ``t_wl_to_rwlb_ns`` 0.995
     - 6,390
     - 151
   * - ``smoke --corner tt``, extracted (``build/runs/smoke_tt_x``)
     - 0 bit errors
     - 10,613
     - 277
   * - ``pattern_fast --corner ss --at quarter=3``, extracted (``build/runs/pf_ss_q3_x``)
     - 0 bit errors
     - 26,355
     - 695
   * - ``write_release --corner ss`` and ``--corner ff``, extracted (``build/runs/wr_ss_x``,
       ``build/runs/wr_ff_x``)
     - release margin 1,149 and 515 ps, written node at the rail
     - not printed
     - 140 and 132

Each was one run on one thread, with one or two other runs of this change and the runs of
other work sharing the machine. Against the schematic before the change (smoke at tt
10,272 iterations and 282 s in the CI run, pattern_fast at ss for block row 3 27,387
iterations and 721 s, access at ss 6,252 iterations), the extracted column with its 930
capacitors costs no more iterations and no more time within the spread of a shared
machine. Two schematic runs of access at ss stopped with "timestep too small": the one
before attempt 1 at 91.2 ns, in the first read, and the one of attempt 2 early in the
run. The schematic runs of attempt 1 and of the final circuit finished.

In the clean-clone CI run of 2026-12-22 (22:45) the access time at ss is 3.875 ns on the
extracted column, 125 ps inside the specification's 4.0 ns, against 330 ps of margin on the
schematic before. The larger local bitline (3.9 fF against 2.4 fF) costs the cell margins:
the half-select margin fell from 153 to 123 mV (mean minus 3 sigma at fs, 105 C, 1.08 V),
while the write margin stayed at 192 mV. The whole macro now costs more a run, with 112
more devices and the bitlines' wire: pattern_le has a median of 32,092 iterations and 869
CPU-seconds against 30,389 and 757 before, and pattern_fast 27,538 and 713 against 26,721
and 734.

Sense path with mismatch
------------------------

Three project rows check the read path of the far block with mismatch. The sense and
local-bitline margins run a column-level deck (``benches/lib/read_column.sp``): the access
timer started by one clock edge, the row decoder, the four block drivers, the wordline
drivers of row 15 and of the replica wordline, the replica column, and a column whose block 3
holds the read cell and the inverse data in its other three cells. The idle blocks keep their
periphery and wire, which load the read bitlines. The other columns are lumped onto the lines
that they share, with the core's and the extracted column's loads (section "Column deck
against the macro"). SAE is therefore timed by the real replica path at each corner. The
read cell's data is a parameter and
both values are read in each sample. Each bench adds the column's sense amplifier and
output latch itself.

The deck carries the drawn column's extracted wire (13 fF on each read bitline, 11.5 fF on
each write bitline, 3.9 fF on each local bitline) and the access timer's faster SAE path
(section "Drawn column in the macro"). The 50-sample figures in the tables below were
taken before both changes, with 4 fF on the bitlines and 2.4 fF on the local bitlines. A
nominal run with the extracted loads at ss (``signoff sim ... sense_margin --corner ss
--samples 0``, 2026-12-22, ``build/runs/n_sense_margin_ss``) gives a split of 802 mV at SAE,
a 3 mV offset and a 799 mV margin, and the local-bitline margin at ss is 516 mV
(``build/runs/n_lbl_margin_ss``). The clean-clone CI run of 2026-12-22 (22:45) ran the
rows with the extracted loads, 50 samples a corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
   * - sense_margin
     - ss
     - 729.5
     - 69.9
     - 519.9
   * - sense_margin
     - fs
     - 622.4
     - 59.0
     - 445.5
   * - lbl_margin
     - ss
     - 514.9
     - 21.5
     - 450.3
   * - lbl_margin
     - sf
     - 478.0
     - 21.7
     - 413.1
   * - lbl_margin
     - fs
     - 282.7
     - 22.1
     - 216.3
   * - read_snm
     - sf
     - 221.6
     - 16.8
     - 171.1
   * - read_snm
     - fs
     - 154.4
     - 9.5
     - 125.8

The split at SAE for a read of a 1 averages 798 mV at ss and 691 mV at fs, and the sense
amplifier's offset has a sigma of 56 mV at ss and 63 mV at fs. The read noise margin fell
from 162 to 126 mV at fs with the larger local bitline load.

The sense margin is the read bitline split as SAE crosses half supply, less the magnitude
of the sense amplifier's input offset, for the smaller split of the two data values. The
deck holds two circuits and switches between them with a parameter in an ``.if`` block
(``alterparam`` and ``reset``). The first is the column read, run once for each data value.
The second holds the sense amplifier and output latch alone. Each input comes from a kit
buffer supplied at the level of the read bitline that stays high (the lower of the two
reads), and SAE comes from a kit buffer (sg13g2_buf_4) loaded with the half's other SAE
gates and the SAE wire. Its 10 to 90 % edge is 188 ps at ss and 183 ps at fs, against 167
and 162 ps for the timer's SAE in the column read (copies of the nominal runs with a measure
on the edge, 2026-12-23, ``build/runs/sm_ss_edge4`` and ``build/runs/sm_fs_edge4``). A sg13g2_buf_2 gave 345 ps at ss once the wire was added. One
read with equal inputs shows which value the sense amplifier favours, and the supply of the
favoured input's buffer is then lowered by ten bisection steps until the output flips
(1.2 mV resolution). The steps change that source with ``alter`` and skip the netlist parse,
so they cost about 0.1 s each. INP less INN at the flip is printed as the offset. The sense
amplifier and output latch are placed outside the ``.if`` block, so both circuits use the
same instances with the same mismatch draw. This was checked once by printing DELVTO and
FACTUO of all eleven sense amplifier devices in both circuits of an fs sample.

Note that the read bitline that stays high was about 60 mV above VDDP when SAE fired
(1.14 V at ss with a 1.08 V supply) before the deck kept the coupling between RBL and RBLB
(section "Column deck against the macro"), and the sense amplifier's inputs were held there.
The cause of this rise was not traced.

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

The first version of the sense margin bench bisected a series source on the sense
amplifier's input while the read bitline was already discharged, so its input pair sat
near cut-off and the "offset" it printed (672 mV at ss) measured how late the latch
resolved, not its input offset. It also ran nine column transients a sample, about 36
CPU-seconds. The offset is now bisected on the second, small circuit at the real common
mode, which costs about 8 CPU-seconds a sample.

The sense and local-bitline benches both run the same two column reads at ss and fs, once
each. One bench printing both figures would save about 600 CPU-seconds of CI, but it would
also run the sense part at sf and change the mismatch draws, so it was left for a later
change.

When the three parts of this work came together, two benches broke before any simulation
ran. The power-up preset still named the cells by the hierarchical path, which the
extracted column does not have, and the run gave no figure because ngspice warned of an
initial condition on an unknown node; the preset now uses the extracted names. The sense decks lost the write driver and the sense
amplifier when those left the list of leaf cells with the column; both are listed again.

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

Column deck against the macro
-----------------------------

The sense and local-bitline margin rows stand for the far column of the macro, so the column
deck (``benches/lib/read_column.sp``) carries the loads that the core and the drawn column put
on each line it drives. Its nominal split at SAE at ss was 802 mV against 531 mV in the whole
macro, because the wordline, the replica wordline and the block lines had 8 fF of wire each,
SAE had none, and the other columns' read bitlines were lumped at 56 and 64 fF. The deck now
reads row 15 of block row 3, as the access bench does, through the real row decoder, and takes
each wire from the extraction of one drawn column (``signoff run signoff/column.toml``,
``build/signoff/column/netlists/column.spice``) and each gate from the core's cells. It
carries the core as it will be once the per-half lines get a link of 11.4 fF for the eight
pitches of the other half that they cross (8 x 1.42 fF, a straight full-pitch Metal3 track)
and the replica wordline 34 separate access gates of 0.15 um. The access timer is the cell
itself, so the deck follows any change to it.

.. list-table::
   :header-rows: 1

   * - Line
     - Wire (fF)
     - Gates of the other columns
   * - WL15
     - 21.2 (16 x 1.24 and the replica column's 1.4)
     - in the lumped read blocks
   * - Replica wordline
     - 24
     - 34 access gates of 0.15 um, separate
   * - BLK0 to BLK2
     - 17.8 each (16 x 1.05 and 1)
     - 30 mask gates of 0.15 um, lumped
   * - BLK3
     - 17.8
     - in the lumped read blocks
   * - RWLB3 of each half
     - 27.5 (8 x 2.01 and the link)
     - in the lumped read blocks
   * - RWLB of the idle blocks
     - 27.5 each
     - none, as they stay high
   * - SAE, each half
     - 48.4 (8 x 4.63 and the link)
     - tails and reset devices of seven or eight sense amplifiers, lumped
   * - PCHB, each half
     - 21.2 (8 x 1.23 and the link)
     - precharges of the lumped read bitlines
   * - WEN, each half
     - 19.2 (8 x 0.97 and the link)
     - write driver inverters, lumped
   * - WWL, each half
     - 235.3 (8 x 27.99 and the link)
     - write access gates, 8 x 0.6 um a column, lumped
   * - RBL and RBLB of the read column
     - 10.6 and 10.3 to ground, 2.58 between them
     - its own four blocks, precharge and sense amplifier
   * - RBL and RBLB of the other columns, each half
     - seven or eight times the read column's
     - idle read buffers, sense amplifier inputs and precharges, lumped
   * - SOP and SON
     - 2.4 and 2.5
     - the output latch

Block 3 of the seven other columns of the read half is one lumped block whose devices are
seven times as wide (the read row's cell, the access devices of the other three cells, the
mask, write access, head switch, pair and read buffers) with seven times the local bitline
wire. The other half has one for its eight columns. Their read buffers thus turn on as their
own local bitlines rise, as in the macro, and load RWLB only then. The timer's ISOB carries the
isolation gates of the seven other output latches. The other lumped loads are one device a
line. A lump of 0.15 um gates is drawn 2.4 % wider, because one 5.1 um device draws 8.76 fC
at ss against 8.97 fC for 34 devices of 0.15 um (a transient of the gate ramped to 1.08 V,
2026-12-23).

Every coupling capacitance of the extraction goes to ground except the 2.58 fF between RBL
and RBLB, which pulls the high side down as the low side falls. The high read bitline is at
1.016 V as SAE rises in the deck, against 0.985 V (read of a 1) and 0.992 V (read of a 0) in
the macro, where VDDP behind the header is at 1.051 V at that time.

The figure compared is the smaller read bitline split of the two data values as SAE
crosses half supply. In the whole macro it is ``split_at_sae_mv`` of the access bench
(column 15, address 31, the reads of 0xFF and 0x00), printed on signoff's line and in
``spec/access/ss/run.log`` of the run folder. In the deck it is the smaller of
``split_one_mv`` and ``split_zero_mv`` in ``spec/sense_margin/ss/run.log`` of a nominal
sense margin run. To repeat the comparison, run:

::

   signoff sim signoff/sram32x8.toml access --corner ss -j 1 --out build/runs/acc_ss
   signoff sim signoff/sram32x8.toml sense_margin --corner ss --samples 0 -j 1 --out build/runs/sm_ss_nom

The runs below are of 2026-12-23 at ss. The macro ran the landed core, whose per-half lines
have no link yet (RWLB 4 fF, WWL 8 fF) and whose replica wordline has 4 x 1.7 um of gate. The
deck was also run with those loads, on a copy of its nominal netlist (``build/runs/sm_ss_today4``,
ngspice on the copy). The same copy of the macro's netlist with the link capacitance and the 34
gates added (``build/runs/acc_ss_links``) previews the merged core with the landed timer.

.. list-table::
   :header-rows: 1

   * - Run
     - Split, read of a 1 (mV)
     - Split, read of a 0 (mV)
     - Compared figure (mV)
   * - ``access --corner ss``, landed core (``build/runs/acc_ss``)
     - 531.7
     - 551.6
     - 531.7
   * - Column deck with the landed core's loads (``build/runs/sm_ss_today4``)
     - 536.5
     - 526.4
     - 526.4, 1.0 % under the macro
   * - ``sense_margin --corner ss --samples 0``, deck as committed (``build/runs/sm_ss_nom``)
     - 531.4
     - 521.4
     - 521.4
   * - Macro netlist with the merged core's loads, ngspice on a copy (``build/runs/acc_ss_links``)
     - 561.2
     - 580.8
     - 561.2, the deck as committed 7.1 % under it

With the same loads the deck's split is 1.0 % under the macro's, well within the 5 % that the
deck must keep. The preview of the merged core moves the two apart. The macro's split does
not respond to the two changes as their sum: with the 34 gates alone it is 529.1 mV, with the
link capacitance alone 533.2 mV, and with both 561.2 mV. The replica read bitline takes 342 ps
from RWLBR at half supply to RRBL at half supply in the landed macro, 341 and 350 ps with each
change alone, and 373 ps with both. The deck's takes 351 ps with the landed loads and 347 ps
with the merged ones. The comparison must be
repeated once the merged core and timer are in, and the replica read bitline's delay looked
at if the two still differ.

Three earlier forms of the deck were tried at ss (nominal runs, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Deck
     - Compared figure, merged loads (mV)
     - Compared figure, landed loads (mV)
   * - Every coupling to ground, row 12 driven by the timer's replica decoder, the other
       columns' read buffers with their gates at VDDP (``build/runs/sm_ss_nom1``)
     - 562.6
     -
   * - RBL to RBLB coupling kept (``build/runs/sm_ss_nom2``, ``build/runs/sm_ss_today``)
     - 490.8
     - 511.2
   * - The other columns' read block lumped with its own local bitlines
       (``build/runs/sm_ss_nom3``, ``build/runs/sm_ss_today3``)
     - 506.4
     - 515.1

In those forms the timer's replica decoder drove both the row's and the replica's wordline
drivers, so the replica wordline rose 88 ps later after BLK fell than in the macro. With the
real row decoder the stage delays follow the macro's within 31 ps, from copies of the nominal
runs with a measure on each stage (``build/runs/sm_today_tm4`` and ``build/runs/acc_ss_tm``):

.. list-table::
   :header-rows: 1

   * - Stage, landed loads (ps)
     - Deck
     - Macro
   * - BLK fall to replica wordline rise
     - 857
     - 858
   * - Replica wordline rise to WL rise
     - 36
     - 26
   * - RWLBR fall to RWLB fall
     - 127
     - 146
   * - RWLB fall to RBLB at half supply
     - 521
     - 490
   * - RWLBR fall to RRBL at half supply
     - 351
     - 342
   * - RRBL at half supply to SAE rise
     - 329
     - 345

The real row decoder and the lumped read blocks add 144 devices to the deck.

The 50-sample rows on this deck (``signoff sim signoff/sram32x8.toml BENCH --corner X
--samples 50 -j 2``, 2026-12-23, one row at a time, default seed) are all met:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Offset sigma (mV)
     - Wall seconds a sample
     - Run folder
   * - sense_margin
     - ss
     - 462.7
     - 61.2
     - 279.1
     - 40.5
     - 10.4
     - ``build/runs/sm_ss_mc50``
   * - sense_margin
     - fs
     - 481.9
     - 53.5
     - 321.5
     - 47.3
     - 10.7
     - ``build/runs/sm_fs_mc50``
   * - lbl_margin
     - ss
     - 517.2
     - 18.2
     - 462.6
     -
     - 9.7
     - ``build/runs/lbl_ss_mc50``
   * - lbl_margin
     - sf
     - 480.5
     - 18.2
     - 425.8
     -
     - 9.8
     - ``build/runs/lbl_sf_mc50``
   * - lbl_margin
     - fs
     - 286.9
     - 19.0
     - 229.8
     -
     - 8.8
     - ``build/runs/lbl_fs_mc50``

The wall seconds are the median of one sample with two samples running at once and other
work sharing the machine. The first form of this change, with the lumped read buffers and
without the row decoder, took 8.8 s a sample of sense_margin and 7.3 s of lbl_margin at ss in
the same conditions (runs of 2026-12-23 in the same folders, since replaced).

The sense margin fell from 520 to 279 mV at ss and from 446 to 321 mV at fs (mean - 3 sigma,
against the CI run of 2026-12-22), because the low read bitline is no longer fully
discharged when SAE fires. The split of a read of a 1 now has a sigma of 68 mV at ss and
54 mV at fs, as it follows the mismatch of the replica path that times SAE. The offset sigma
fell from 56 to 41 mV at ss and from 63 to 47 mV at fs, with the sense amplifier's inputs
held at about 1.02 V instead of 1.14 V. The local-bitline margin barely moved (its means
within 5 mV of the CI run's), and its sigma, which is the threshold device's, differs with
the new draw.

Start at the last wake-up edge
------------------------------

Every whole-macro bench used to begin with one reset cycle and eight wake-up edges on the
fast clock, from a discharged periphery. At tt that start took 755 of the 4,961 accepted
time points of a pattern_fast run (``signoff sim`` of 2026-12-23, ``build/runs/pf_tt``,
29,862 iterations): 311 in the first 8 ns, most of them forced by the step bound of the
harness, and about 48 for each idle edge. The reset and the wake-up are the subject of the
power-up, wake-up, reset-in-read and standby benches, so the other benches now skip them.
``tools/seq_netlist.py`` writes the initial conditions of the sequencer's seven flops as
the reset and seven wake-up edges leave them (iso still high, count at 7, le in the run's
mode), taken from the gate netlist: a register is found as a flop's Q or as the input of
the inverter that makes it, and both nodes of the flop's slave latch are set. A test runs
the RTL in Icarus through the same edges and compares. Each bench then runs the eighth
wake-up edge alone before its first access, so iso still clears the captured EN and WE, the
timer and the output latches while the periphery settles, as in a full wake-up.

Starting from an operating point instead, with the cells, the flops and the cleared
latches held by ``.ic`` and no ``uic``, was tried first. As in the first landing (see
"Operating point of the whole macro"), ngspice needed dynamic gmin stepping: at ss the
operating point took 339 iterations but 99 CPU-seconds of loading, about as much as the
start that it replaced (access at ss, ``signoff sim`` of 2026-12-23), and smoke at tt took
322 s against 315 s before. Its first version also held only the sequencer's flops, and
access at ss then gave no figure: with CLK low and no access, the output latches, the busy
latch and the address and data capture latches are bistable, and the measured read found
no rising Q, most likely because the operating point left the output latches at 1 (not
checked node by node). Holding them cleared was the next version, but the cost of the
operating point remained, so that start was dropped.

Sources with tanh edges in place of the PWL ramps, which set no breakpoints, were tried
again with the bounded start (pattern_fast at tt and ss, reltol 5e-4 and 1e-3, short decks
outside the project). All four runs stopped between 7.6 and 23.5 ns. A step of normal size
that spans a whole input edge makes the Newton iteration diverge as a self-timed event does,
so the inputs keep their PWL corners.

The step bound of the first 6 ns now has corners every 0.25 ns instead of every 0.1 ns.
The first 20 ns of pattern_fast at ss, sf and fs, all four block rows, started cleanly with
corners every 0.25 ns and every 0.5 ns and took about 330 and 430 iterations fewer than
with 0.1 ns, while without the bound two of the four runs at ss stopped at 2.7 ns (short
decks outside the project, 2026-12-23). The 0.25 ns spacing keeps the steps of the settling
below about 0.13 ns, a third of the 0.4 ns step that diverged.

With the new start (and the 0.1 ns bound), pattern_fast took 27,642 iterations at tt for
block row 0 and 25,422 at ss for block row 1, 7 to 8 % fewer, access at ss 4,507 instead
of 6,645 and smoke at tt 8,894 instead of 11,123 (``signoff sim`` of 2026-12-23,
``build/runs/n_*``). The saving is smaller than the 15 % of the points that the old start
took, because the first 8 ns still hold the settling of the discharged periphery. Every
figure of those runs met its limit (access 3.873 ns at ss, 0 bit errors in the pattern and
smoke runs that finished), but the change of the step sequence moved the stops: pattern_fast
at sf for block row 1 now stops at 41.9 ns and pattern_le at fs for block row 0 at
1,442.4 ns, while pattern_le at ss for block row 3, a stop of the last CI run, finished with
0 bit errors. A stopped run costs more than a finished one: the last steps evaluate the
model at NaN, which is slow, so pattern_le at fs for block row 0 took 1,473 CPU-seconds for
its 1,442 ns against about 860 for a whole run.

The clean-clone CI run of 2026-12-23 (started 03:34, commit b481364, with the 0.25 ns
bound) took 91 minutes against 93 for the run of 2026-12-22. Every bench that starts at the
last wake-up edge took fewer iterations (pattern_fast median 25,097 against 27,538,
pattern_le 29,645 against 32,092, access 4,172 against 6,645, standby 30,415 against
32,887), but an iteration cost 4 to 14 % more CPU time in this run, also in power_up, whose
iteration counts were the same to the last digit. Three pattern runs stopped: pattern_fast
at sf for block row 1 at 41.9 ns, and pattern_le at sf and at fs for block row 0 at
1,242.2 ns and 1,442.4 ns, the last two after 1,402 and 1,773 CPU-seconds. The wake-up run at
ss, which stopped in the run of 2026-12-22, finished with 0 bit errors.

Behavioural model and its read path
-----------------------------------

The model's access time is the sum of six stage delays, and each is measured at the corner
on a read-path deck (``benches/model/read_path.sp``) instead of the whole macro. The deck
holds the real capture latches, access timer, row and block decoders, wordline and block
drivers, the replica column, column 15 (drawn and extracted) with its sense amplifier, and
the output latch and Q driver of bit 7, behind the real header. The other fifteen columns
are lumped as gate loads of their devices and the wire capacitance that the extracted
column shows on each line. The deck has 1,042 transistors, its pin buffers and lumped loads
among them, against the macro's 4,008.

A first cut of the lumped loads left out the wire of the sense-enable lines (4.6 fF a
column) and took the read wordline's wire from the core's estimate. Its chain was 4 %
shorter than the macro's at tt, 0.28 ns from RWLB to SAE against 0.31 ns. With the
extracted wire of every line the stages agree within 15 ps at tt, except the latch stage
(0.30 ns against 0.32 ns).

.. list-table:: Model against the transistors (``signoff sim signoff/sram32x8.toml model``, 2026-12-23)
   :header-rows: 1

   * - Corner
     - Model (ns)
     - Whole macro (ns)
     - Error (%)
   * - tt
     - 2.235
     - 2.302
     - 2.9
   * - ss
     - 3.743
     - 3.873
     - 3.4
   * - ff
     - 1.568
     - 1.596
     - 1.8
   * - sf
     - 2.898
     - 2.983
     - 2.8
   * - fs
     - 2.861
     - 2.939
     - 2.6

At ss the model bench's run of the whole macro repeats the access bench's (about 120
CPU-seconds), because a command bench cannot read another bench's output and the access row
takes its figure from the access bench.

The model is faster than the macro at every corner, by 30 to 130 ps. The front of the chain
(CLK to BLK low, to the replica wordline and to RWLB) is 10 to 15 ps faster at tt in the
read-path deck, which has less clock load and less supply drop across the header than the
whole macro.

Wake-up bench reads three bytes
-------------------------------

The wake-up bench read all 32 address-unique bytes after the wake-up, and those reads took
about 80 % of its 28,000 iterations. The hazard that it covers is a write that the forced
timer state could make while iso is high, and a probe of every cell's stored node at the end
of the run shows such a write as directly as a read does. The bench now probes all 256 cells
(``benches/cell_check.py``) and reads back address 31, whose write is forced, its row
partner 30 and address 0. At ss and ff it took 5,466 and 5,482 iterations and found 0 wrong
cells and 0 bit errors, with every cell at least 540 mV from half supply (``signoff sim`` of
2026-12-23). The standby bench still reads all 32 bytes back, which also exercises the decode
of every address.

Findings of the datasheet runs
------------------------------

The runs for the datasheet's plots (2026-12-23, listed in the datasheet) showed three things
that no row judges. The access at ss meets its 4.0 ns with 3.873 ns, but not the plan's stage
budgets: read off the waveform, the replica delay from WL to RWLB is 1.015 ns against 0.50 ns
and SAE to Q 0.84 ns against 0.65 ns, while RWLB to SAE is 0.54 ns against 0.75 ns. The
standby bench's 14 us clock stop is too short below 85 C, where VDDP was still at 776 mV
(27 C) and 317 mV (55 C) at its end, so the datasheet's points at those temperatures come
from a plot bench with a 200 us stop. The half-select noise margin at sf, -40 C, 1.08 V
equals the read noise margin at sf in all 50 samples of the CI run, while the two differ at
fs. The likely reason is that both cells see the same charge sharing with a discharged local
bitline before RWLB falls, and that the minimum falls in that phase when cold; no run has
checked this.

CI run with the model bench
---------------------------

The clean-clone CI run of 2026-12-23 (started 07:58, commit 7259ef4), the first with the
model bench and the wake-up bench's cell probe, took 101 minutes and ended in
``SIGNOFF OPEN``. The same three pattern runs stopped at the same time points as in the run
of 03:34, since their decks did not change, and every other figure that both runs measured
was the same. The pattern runs took the same iterations but about 35 % more CPU time each
(pattern_fast median 916 against 677 CPU-seconds) with nothing else running on the machine.

Links across the array and access margin
----------------------------------------

The drawn columns of the two halves alternate, so every per-half line (WWL, RWLB of each
block row, SAE, PCHB and WEN) passes over the eight pitches of the other half: seven between
its own columns and one at the end towards the timer. The drawn column brings the wire over
its own pitch only, and the core adds the rest. You can read the per-pitch figure in the
extracted netlist of the column (``netlists/column.spice`` in any macro run folder, here
``build/runs/acc_ss_base``). A straight full-pitch Metal3 track such as WL has 1.42 fF a pitch
(BLK 1.05 fF), so each line gets 8 x 1.42 = 11.4 fF. The column's whole SAE net (4.6 fF,
its vertical Metal4 included) is more than one pitch of the link. The model decks (``benches/model/read_path.sp`` and ``macro_slice.sp``) take the same
links.

The replica wordline is now loaded like a real row, by 34 separate gates of 0.15 by 0.13 um
(the access devices of 16 columns and of the replica column). It had 4 x 1.7 um, a third more
gate than a row. The loads of the timer's replica delay are 0.15 um wide, as the cell's access
device is.

.. list-table::
   :header-rows: 1

   * - Net
     - Before
     - Now
   * - WWL, one half
     - 8 fF
     - 11.4 fF
   * - RWLB, one half of one block row
     - 4 fF
     - 11.4 fF
   * - SAE, PCHB and WEN, one half
     - none
     - 11.4 fF
   * - Replica wordline gates
     - 4 x 1.7 um
     - 34 x 0.15 um
   * - Replica delay loads
     - 16 x 0.2 um
     - 4 x 0.15 um (one stage, below)

The access bench now also measures the stages of its first read (address 31, block row 3,
odd half) from the rising clock edge at half supply, the local bitline split of column 1 when
RWLB falls and its read bitline split when SAE rises. Every run below is ``signoff sim
signoff/sram32x8.toml access --corner ss`` of 2026-12-23 on the extracted column. The
attempts ran on copies of the worktree, and the final circuit was run again in the worktree
with the same result.

.. list-table::
   :header-rows: 1

   * - Stage (ns)
     - Loads repaired
     - Attempt 1
     - Attempt 2
     - Final
   * - Clock to BLK fall
     - 0.616
     - 0.616
     - 0.616
     - 0.616
   * - Clock to WL rise
     - 1.504
     - 1.504
     - 1.499
     - 1.500
   * - Clock to replica wordline rise
     - 1.471
     - 1.471
     - 1.464
     - 1.464
   * - Replica wordline to RWLB fall (``t_wl_to_rwlb_ns``)
     - 0.976
     - 0.828
     - 0.851
     - 0.712
   * - RWLB fall to RRBL at half supply
     - 0.214
     - 0.228
     - 0.223
     - 0.227
   * - RRBL at half supply to SAE rise
     - 0.353
     - 0.353
     - 0.292
     - 0.292
   * - SAE rise to SON fall
     - 0.226
     - 0.226
     - 0.207
     - 0.207
   * - SON fall to the last Q edge
     - 0.620
     - 0.623
     - 0.622
     - 0.621
   * - Access (``t_access_ns``)
     - 3.859
     - 3.728
     - 3.659
     - 3.523
   * - Local bitline split at RWLB (mV)
     - 454
     - 446
     - 447
     - 431
   * - Read bitline split at SAE (mV)
     - 565
     - 582
     - 478
     - 477
   * - Run folder (``build/runs/``)
     - ``acc_ss_loads``
     - ``acc_ss_a1``
     - ``acc_ss_a2``
     - ``acc_ss_a3``, ``acc_ss_final``

The landed circuit read in 3.873 ns with ``t_wl_to_rwlb_ns`` 1.015 (``build/runs/acc_ss_base``).
The repaired loads alone gave 3.859 ns: the lighter replica loads bring RWLB 39 ps earlier,
and the links slow RRBL and SAE by a few picoseconds.

Attempt 1 cut the replica delay from five inverters to three. Attempt 2 also widened the RRBL
detector's pMOS from 1.2 to 2.4 um (it trips at 0.56 V at ss, against 0.55 V before, so the
gain is its drive), the SAE gate's nMOS pair from 1.5 to 3 um and the SAE driver from 6/3 to
8/4 um. The final circuit keeps attempt 2 and cuts the replica delay to one inverter with its
four loads. The local bitline split at RWLB fell only from 454 to 431 mV while the delay fell
from 0.98 to 0.71 ns, and the local-bitline margin is set by the read buffer's threshold, not
by that split. In nominal
runs of ``lbl_margin`` at fs the low local bitline peaks at 13.7 mV with the five-stage delay
and 13.4 mV with one stage (``build/runs/lbl_fs_nom_wt`` and ``lbl_fs_nom_C``), and in the
mismatch runs below it averages 8 mV at ss and 16 mV at fs.
The read bitline split at SAE fell from 565 to 477 mV, against a sense amplifier offset whose
3 sigma is about 170 mV at ss.

With the review's larger link estimates on a copy of the final circuit (37 fF on each SAE, PCHB
and WEN line and 15 fF on each RWLB, ``build/runs/acc_ss_review_loads``), the access at ss is
3.573 ns, ``t_wl_to_rwlb_ns`` 0.716, and the read bitline split at SAE 495 mV.

The project row ``access_time_margin`` (stretch) holds the access at ss to 3.6 ns, 10 %
inside the specification's limit. The final circuit meets it with 3.523 ns.

The mismatch rows ran on the final circuit with ``signoff sim signoff/sram32x8.toml BENCH
--corner X --samples 50 -j 2`` on 2026-12-23. The sense-margin deck (``benches/lib/read_column.sp``)
still carries its own estimates of the wordline, replica wordline and RWLB loads, so it does
not yet take the loads above.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Before (CI run)
     - Run folder (``build/runs/``)
   * - lbl_margin
     - ss
     - 518.8
     - 17.3
     - 466.8
     - 450.3
     - ``lbl_ss_mc50``
   * - lbl_margin
     - sf
     - 481.8
     - 17.5
     - 429.3
     - 413.1
     - ``lbl_sf_mc50``
   * - lbl_margin
     - fs
     - 286.7
     - 18.0
     - 232.6
     - 216.3
     - ``lbl_fs_mc50``
   * - sense_margin
     - ss
     - 614.4
     - 74.3
     - 391.6
     - 519.9
     - ``sense_ss_mc50``
   * - sense_margin
     - fs
     - 485.2
     - 58.3
     - 310.3
     - 445.5
     - ``sense_fs_mc50``

The split at SAE for a read of a 1 averages 695 mV at ss and 563 mV at fs in the deck, against
477 mV in the whole macro at ss. The split itself has a sigma of 80 mV at ss and 59 mV at fs
in the deck, and the offset sigma is 56 mV at ss and 63 mV at fs.

The access at the other corners ran once each on the final circuit (``signoff sim
signoff/sram32x8.toml access --corner X``, 2026-12-23), for the model bench's comparison at
every corner. The model bench ran at ss only (section "Planted fault of the model").

.. list-table::
   :header-rows: 1

   * - Corner
     - Access (ns)
     - Before (CI run)
     - ``t_wl_to_rwlb_ns``
     - Local bitline split at RWLB (mV)
     - Read bitline split at SAE (mV)
     - Run folder (``build/runs/``)
   * - ss
     - 3.523
     - 3.873
     - 0.712
     - 431
     - 477
     - ``acc_ss_final``
   * - tt
     - 2.089
     - 2.302
     - 0.419
     - 579
     - 503
     - ``acc_tt_final``
   * - ff
     - 1.460
     - 1.596
     - 0.292
     - 702
     - 478
     - ``acc_ff_final``
   * - sf
     - 2.726
     - 2.983
     - 0.550
     - 452
     - 422
     - ``acc_sf_final``
   * - fs
     - 2.705
     - 2.939
     - 0.536
     - 550
     - 477
     - ``acc_fs_final``

The write release holds with the new WEN and WWL links: ``write_release`` on the final circuit
gives a release margin of 1,216 ps at ss and 540 ps at ff, with the written node at the rail
(``signoff sim signoff/sram32x8.toml write_release --corner ss`` and ``--corner ff``,
2026-12-23, ``build/runs/wr_ss_final`` and ``wr_ff_final``), against 1,149 and 513 ps in the
CI run.

The replica path also ends the wordline of a write, so the earlier RWLB and SAE shorten the
write pulse. In a write at fs, 1.08 V, -40 C (``signoff sim signoff/sram32x8.toml
write_release --corner fs --at temp=-40`` on copies with measures of WL rise and of WWL at
90 %, 2026-12-23), the wordline is up for 1.52 ns against 1.75 ns on the landed circuit, and
WWL is above 90 % for the last 0.42 ns of it against 0.68 ns. Both values are still written to
the rail, with release margins of 971 and 930 ps (``build/runs/wr_fs_cold_final`` and
``wr_fs_cold_landed``). ``cell_wm`` drives WWL ideally for a fixed 1.0 ns and does not see this.

The access bench prints its cost with ``acct``. Each run below had one other run of this
work and the runs of other work beside it on the machine.

.. list-table::
   :header-rows: 1

   * - Run (access at ss)
     - Transient iterations
     - CPU seconds (transient analysis)
   * - Landed circuit (``acc_ss_base``)
     - 4,172
     - 110
   * - Loads repaired (``acc_ss_loads``)
     - 4,460
     - 120
   * - Final circuit (``acc_ss_a3`` and ``acc_ss_final``)
     - 4,442
     - 124 and 132
   * - Final circuit with the review's links (``acc_ss_review_loads``)
     - 4,333
     - 131

At the other corners the final circuit took 4,492 iterations and 112 s (tt), 4,153 and 105 s
(ff), 4,523 and 112 s (sf) and 4,055 and 105 s (fs).

Planted fault of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

With 477 ps of margin on the access time, the planted Q pull-up slip (1.6 um drawn as 0.16 um)
no longer fails the access row: a patched copy of the final circuit reads in 3.773 ns at ss
(``build/runs/acc_ss_fault_q``). That fault is replaced by a decimal slip in the odd half's
SAE pull-up (8 um drawn as 0.8 um, ``tests/faults/sae_driver_decimal_slip.patch``), which
reads in 4.162 ns at ss (``build/runs/acc_ss_fault_sae``). In the model bench at ss
(``signoff sim signoff/sram32x8.toml model --corner ss``, 2026-12-23) it moves the model's
sense stage from 0.523 to 0.951 ns and its latch stage from 0.527 to 0.770 ns, and the
model's access from 3.436 to 4.108 ns, 1.3 % from the patched macro
(``build/runs/model_ss_final`` and ``model_ss_fault_sae``). On the final circuit the model
is 2.5 % from the macro at ss. A second candidate, the replica block with one read buffer
instead of four, read in 3.671 ns and was not kept (``build/runs/acc_ss_fault_rep``).
Neither fault was run through ``signoff run``.

Not run
~~~~~~~

The read noise margin bench still fires RWLB 0.9 ns after WL, the slow corner's timing of
the column deck before this change; at ss the macro now fires it 0.71 ns after the replica
wordline. ``read_snm``, ``cell_wm``, ``smoke``, the pattern, standby, energy and power benches
and the model bench at corners other than ss were not run on this change.

Stopped pattern runs at a tighter reltol
----------------------------------------

The three pattern runs that stopped with "timestep too small" in the clean-clone CI runs of
2026-12-23 (03:34, commit b481364, and 07:58, commit 7259ef4, with the same pattern decks)
were rerun outside CI on commit 621f24a, whose decks are those of 7259ef4, with only
reltol tightened from 5e-4 to 2e-4. The runs used a copy of ``signoff/sram32x8.toml`` that
differs in that setting alone (``signoff sim COPY pattern_le --corner sf --at quarter=0
-j 1``), three runs sharing the machine with other work, on 2026-12-23 from 22:44.

.. list-table::
   :header-rows: 1

   * - Run
     - Stop in CI at 5e-4
     - Result at 2e-4
     - Iterations
     - CPU seconds
   * - pattern_fast, sf, block row 1
     - 41.9 ns
     - finished, 0 bit errors
     - 37,833
     - 1,043
   * - pattern_le, sf, block row 0
     - 1,242.2 ns
     - finished, 0 bit errors
     - 41,602
     - 1,137
   * - pattern_le, fs, block row 0
     - 1,442.4 ns
     - finished, 0 bit errors
     - 38,857
     - 1,066

The macro therefore reads back all 32 bytes with their inverse at those corners and block
rows. The stops are the simulator's: after a time step whose Newton iteration fails,
ngspice 45 retries from the diverged iterate, the OSDI devices have no predictor, and the
kit's compiled PSP model has no voltage limiting, so one diverged step ends the run (see
"Cause of the stops"). At 2e-4 a pattern run costs about 50 % more iterations (fast mode,
against the median of 25,097 at 5e-4) and 35 % more (low-energy mode, against 29,645), so
the setting does not fit CI's time for all forty runs, and no single run gets a setting of
its own. The pattern benches stay at 5e-4.

Write wordline driver
---------------------

Each write wordline (WWL0, WWL1) runs across the eight columns of its byte half and carries
about 275 fF: 27.99 fF of extracted Metal4 a column, the 11.4 fF link estimate between the
columns and the 64 write-access gates (XWR1, XWR2) of 0.6 um. The wordline driver cell that
drove it until now is sized for a wordline of about 30 fF and took WWL to 50 % in about
1.0 ns at ss, 1.08 V, -40 C, so WWL was only half up when WL opened. ``cells/wwl_driver.sp``
is a driver of its own: the NOR with iso as before, then a predriver and an output inverter
of 14/6 um, with an nMOS on ISO that holds WWL low while VDDP is collapsed. Its input load is
3.8 um of gate against the 4.5 um of the old driver, so the timer's WWLB gate is not slowed.

In a scratch deck at ss, 1.08 V, -40 C (the driver on 235 fF of wire and 38.4 um of gate,
WWLB from a copy of the timer's NAND3), WWL reaches 50 % 0.33 ns and 90 % 0.48 ns after WWLB
falls. The old driver does not reach 90 % within the 2 ns pulse of that deck. WWL falls
0.44 ns after WWLB rises, because the timer's NAND3 raises WWLB through one 0.8 um pMOS.
WL falls well before that, so the release of the write drivers is still timed by WL.

The write release bench was run on the final circuit with
``signoff sim signoff/sram32x8.toml write_release --corner ss --at temp=-40`` (2026-12-23,
``build/runs/wr_ss_final``): release margin 1,142 ps (1,149 ps in the CI run) and the written
node at 1.08 V. At ff (``--corner ff``, ``build/runs/wr_ff``) the margin is 511 ps (513 ps in
the CI run), and at fs, -40 C (``--corner fs --at temp=-40``, ``build/runs/wr_fs_cold_final``)
it is 925 ps with both written nodes at 1.08 V. The row ``cold_fs_write`` holds that written
level at 90 % of VDD at least.

Write margin through the real WWL
---------------------------------

``benches/cell_wm.sp`` now runs two circuits in each sample. The first is the access timer
started by one clock edge in a write of half 1, with the block drivers, the replica column
and the replica wordline load of the core, driving the cell's wordline driver from its
replica of the decoder path and the WWL driver from WWLB1. The deck takes the 50 % crossings
of WL and WWL from that run. The second circuit is the cell test, in which kit buffers drive
the same two drivers with PWL edges. Its first run at full drive measures the WL and WWL
edges that these inputs give, and every input edge is then moved by what its output edge
misses. This lines the edges up to within 1 ps in all 400 samples, because a buffer and
driver delay does not depend on when the edge comes. The bisection of the WBL level then
reruns the cell test with ``alter`` on the WBL source, without a reset. The cell under test,
its drivers and its loads sit outside the ``.if``, so they keep their mismatch draw in both
circuits.

The WL load is the access gates of 16 columns and 24 fF of wire, the extracted WL of sixteen
drawn columns and the replica column, where the deck had 10 fF before. The WWL load is the
other 62 write-access gates of the half and 235.3 fF of wire, lumped, so the far cell sees
no wire resistance. The check is taken 0.5 ns after WL falls, because the cell is cut off
from its local bitlines then.

The timer's WL pulse at the cell is 1.8 to 2.0 ns at 1.08 V and 1.13 to 1.22 ns at 1.32 V
(sample means), against the fixed 1.0 ns pulse of the old deck. WWL rises 0.49 to 0.51 ns
before WL at 1.08 V and 0.29 to 0.32 ns at 1.32 V, and falls 0.69 to 1.17 ns after it. In the
whole macro at fs, -40 C (``build/runs/wr_fs_cold_final``) WWL1 falls 1.00 ns after WL15,
against 1.17 ns in the deck's timer run. The deck's WL comes from the replica decoder path rather
than the row decoder, which accounts for part of the difference. The rise of WL and WWL is
not saved by the write release bench, so their lead was not compared with the macro.

Results of ``signoff sim signoff/sram32x8.toml cell_wm --samples 50 -j 2`` (2026-12-23,
``build/runs/wm_row``), mean minus 3 sigma:

=======  =====  =======  ============  =============  ==================
Corner   VDD    Temp     Mean (mV)     Sigma (mV)     Mean - 3 sigma
=======  =====  =======  ============  =============  ==================
sf       1.08   -40      245.5         23.9           173.8
sf       1.32   -40      384.8         24.5           311.3
sf       1.08   105      312.4         23.9           240.7
sf       1.32   105      454.0         24.3           381.1
fs       1.08   -40      330.2         22.2           263.5
fs       1.32   -40      467.1         23.3           397.4
fs       1.08   105      401.7         22.6           334.0
fs       1.32   105      543.3         23.6           472.4
=======  =====  =======  ============  =============  ==================

The worst case is 173.8 mV at sf, -40 C, 1.08 V, against 192 mV on the ideal WWL of the CI
run. These runs had the WWL driver's first ISO devices (0.3 and 0.5 um, "Power-up state of the
VDDP latches"). The worst point rerun on the final driver gave 173.4 mV
(``--corner sf --at vdd=1.08 --at temp=-40 --samples 50 -j 2``, ``build/runs/wm_worst_final``).

The 400 samples took about 21.5 minutes on two cores, and the 50 of the rerun 269
CPU-seconds, so a sample costs 5.4 to 6.5 CPU-seconds against about 2.5 before. The timer
run is about 2.5 seconds of it (a third of its Newton iterations go to the operating point,
which needs gmin stepping), the parse of the timer circuit about 0.8 and the two alignment
runs about 0.7. The row adds about 1,200 to 1,600 CPU-seconds to CI, more than the 1,000
that was aimed at.

Power-up state of the VDDP latches
----------------------------------

Every state element on VDDP now has a defined state while iso is high, and none of them is
cleared under a running access. The elements are:

==================================  ===========================================================
Element                             State while iso is high
==================================  ===========================================================
EN capture latch                    Cleared by ISO, as before
WE, address and data latches        Cleared by ``clr`` = NOR(isob, BUSY) (``cells/capture_clear.sp``),
                                    so only once the timer is idle
Access timer's busy latch           busyb pulled up through two pMOS in series on ISOB and the
                                    replica wordline (XL9, XL10), so BUSY powers up low
Output latches                      Cleared by ISOB, as before
Sense amplifiers                    Reset while SAE is low, which holds while BUSY is low
==================================  ===========================================================

The busy latch's pull-up conducts only once the replica wordline is low, the condition that
finn already waits for before it ends an access, so an access that iso cuts does not end any
earlier than before. ``clr`` stays low while BUSY is high, so the WE latch is spared in a
write that iso cuts. The clear of the capture latches that was tried and withdrawn before
("Capture latches at power-up") held its clear at mid-level because the busy latch itself had
no defined state. With the busy latch defined, ``clr`` rises with VDDP.

In the 1 us ramp at ss (below) every one of these nodes was at its cleared level as soon as
VDDP had risen (570 ns, VDDP 0.61 V): BUSY 1 mV, busyb and ``clr`` at VDDP, the captured A[3],
WE and D[0] at 0 V.

With these changes the power-up bench at its own settings (reltol = 1e-4, 1 ns step bound)
passed at ss with 0 bit errors and a wordline peak of 293.7 mV, on WWL1 at 15.74 ns as VDDP
jumps up behind the header (``signoff sim signoff/sram32x8.toml power_up --corner ss``,
2026-12-23, ``build/runs/pu_ss_clr_tight``; 18,664 iterations, 488 CPU-seconds, against
18,625 and 486 in the CI run). Both WWLs rose while the WLs stayed at 150 mV at most. The
coupling of VDDP's jump through the WWL driver's NOR pair lifted its enable node against a
0.3 um pull-down on ISO, which let the 14 um output pMOS conduct. That pull-down is now 1 um
and the ISO clamp on WWL 1.5 um. The rerun then gave 0 bit errors and a peak of 172.9 mV,
on WL9 at 14.62 ns, with 18,716 iterations and 509 CPU-seconds (``build/runs/pu_ss_fix``).
At ff it gave 0 bit errors and 127.6 mV on WWL0 (203 mV in the CI run), with 16,961
iterations and 432 CPU-seconds against 16,854 and 445 (``build/runs/pu_ff_fix``). The wake-up
bench at ss read 0 bit errors with 5,595 iterations and 142 CPU-seconds (``build/runs/wk_ss``,
before the change to the WWL driver's ISO devices), and the reset bench at ss 0 bit errors
with 6,074 iterations and 175 CPU-seconds (``build/runs/rr_ss``).

With the WWL driver alone, before the latches were given their state, the same run at ss
stopped with "timestep too small" at 17.5 ns, during the ramp (``build/runs/pu_ss_wwl``).

The bench does not pass at the project's settings. With reltol = 5e-4 and the 10 ns step
bound the run stopped with "timestep too small" at 9.48 ns at ss (VDD 0.51 V) and at 3.54 ns
at ff (VDD 0.23 V) (``build/runs/pu_ss_clr``, ``build/runs/pu_ff_clr``). In reruns of the same
decks with their lines saved, the step had doubled through the ramp (5.2 to 9.5 ns at ss) and
VDDP was still at 63 mV with the header off, so no element on VDDP had anything to do with
the stop. The bench therefore keeps its own settings. The cause is the one described in
"Cause of the stops", a diverged iterate after one large step while the always-on logic and
the pin drivers come out of subthreshold.

A 1 us ramp has a bench of its own, ``benches/power_up_slow.sp``, with the schedule
``power_up_slow`` (the clock and RSTN held until 1,150 ns). At ss and its own settings it
stopped at 660.5 ns (VDD 0.71 V, 185 CPU-seconds, ``build/runs/pus_ss_clr``). At that point
every VDDP latch was cleared, and the array cells, on VDD and preset only 5 mV off balance,
were still resolving together (a cell of column 0 at 0.28 and 0.44 V). A scratch copy of the
run with each cell's imbalance drawn between 5 and 50 mV (fixed seed) stopped at 640.5 ns
(``build/runs/exp_slow``), so the common resolution of the cells is not shown to be the
cause, and the stop is not traced yet. No row holds this bench yet, so it sits in a
configuration of its own outside CI (``signoff sim benches/power_up_slow.toml power_up_slow
--corner ss``).

Checks of the merged circuit
----------------------------

The write wordline driver, the crossing loads with the faster replica path, the column deck
and the power-up state of the VDDP latches were made apart and then merged. Each bench
below ran once on the merged circuit before the CI run, with ``signoff sim
signoff/sram32x8.toml BENCH -j 1`` on 2026-12-23 and 2026-12-24, seven runs sharing the
machine, in ``build/v/``.

.. list-table::
   :header-rows: 1

   * - Bench and point
     - Result
     - CPU seconds
   * - access, ss
     - 3.536 ns, ``t_wl_to_rwlb_ns`` 0.716, split at SAE 475.6 mV
     - 130
   * - pattern_fast, ss, block row 3
     - 0 bit errors
     - 715
   * - pattern_le, tt, block row 0
     - 0 bit errors
     - 810
   * - smoke, tt
     - 0 bit errors
     - 233
   * - power_up, ss and ff
     - 0 bit errors, wordline peak 171.9 and 124.5 mV
     - 514 and 468
   * - write_release, ss, ff and fs at -40 C
     - release margin 1,196, 536 and 979 ps, written node at the rail
     - 216, 215 and 108
   * - energy, tt
     - 2.665 and 1.931 pJ a read, ratio 0.724, F 1.196 and H 1.469 pJ
     - not timed
   * - model, tt
     - model 2.050 ns against 2.090 ns, 1.91 %
     - 262
   * - cell_wm, 50 samples at each of the eight points
     - mean - 3 sigma 172.6 mV at worst (sf, 1.08 V, -40 C), 262.4 at fs, 1.08 V, -40 C
     - 254 to 313 a point
   * - sense_margin, 50 samples, ss and fs
     - 236.8 and 262.5 mV
     - 532 and 541
   * - lbl_margin, 50 samples, ss, sf and fs
     - 451.1, 414.2 and 220.3 mV
     - 489, 514 and 455
   * - read_snm, 50 samples, sf and fs (read pulse 2.0 ns, RWLB 0.68 ns after WL)
     - 171.3 and 132.3 mV
     - not timed

The write and release runs at ss and ff also ran a second point at -40 C, because
``signoff sim`` runs every point that any row of a bench names, here the ``at`` of
``cold_fs_write``. At ss that point is the corner itself.

The sense margin fell from 279 mV (the column deck with the landed timer) to 237 mV at ss,
because the one-stage replica delay and the faster SAE path leave the low read bitline less
time: the macro's split at SAE is 476 mV against 531 mV before, and the deck's 3-sigma
offset is about 120 mV.

The planted Q pull-up slip (1.6 um drawn as 0.16 um) read in 3.773 ns at ss on a patched
copy, under the 4.0 ns limit, once the access had 464 ps of margin. It stays a fault entry
and is listed as a miss in ``signoff/pending``. The odd half's SAE pull-up drawn at 0.8 um
instead of 8 um reads in 4.162 ns and moves the model's sense stage from 0.523 to 0.951 ns
at ss, so it is the model-moving fault that the row catches
(``tests/faults/sae_driver_decimal_slip.patch``, see "Links across the array and access
margin").

CI run with the write wordline driver and the faster replica path
-----------------------------------------------------------------

The clean-clone CI run of 2026-12-24 (started 00:18, commit e07bfc2) took 94 minutes and
ended in ``SIGNOFF OPEN`` with exit 0. 24 of the 25 specification items were met, among
them every row that was met before, and 3 of the 4 faults were caught. Every figure that
the checks of the merged circuit above also measured came out the same.

All 20 pattern_fast runs finished with 0 bit errors, the run at sf for block row 1 among
them, which had stopped in both CI runs of 2026-12-23. Of the pattern_le runs, the one at sf
for block row 0 stopped with "timestep too small" again, now at 1,342.2 ns (1,242.2 ns
before), after 27,175 iterations and 1,495 CPU-seconds, and the run at fs for block row 0
finished. The Q pull-up fault escaped the access row, as the checks above predicted: its
patched copy read in 3.782 ns.

The run was 13 minutes longer than the last landed one (81 minutes, commit 621f24a). Its
pattern runs took a median of 709 and 806 CPU-seconds (fast and low-energy mode) against
916 and 915 in the CI run of 2026-12-23 (07:58), which took 101 minutes; the per-run costs
of the landed run are not at hand, so how much of the difference is the machine was not
measured. The new work adds about 1,400 CPU-seconds in the write margin's timer runs, 500
in the column deck, 130 for the second access-time fault, 110 for the cold fs write and
about 330 for ``make sim`` in its fresh clone.

The stopped run was rerun outside CI with only reltol tightened to 2e-4, on a copy of
``signoff/sram32x8.toml`` that differs in that setting alone (``signoff sim COPY pattern_le
--corner sf --at quarter=0 -j 1``, 2026-12-24, ``build/rerun2/pl_sf_q0``). It finished with 0
bit errors after 42,786 iterations and 1,084 CPU-seconds.

``make -j3 crossings`` was run again on the circuit of the CI run (2026-12-24, from 02:00, with
other runs sharing the machine). All 24 runs gave every figure and met their rows' limits
(``build/crossings/table.rst``). The slowest access at a crossing is 2.780 ns at fs, 1.08 V,
-40 C, the slowest extracted column read 0.173 ns at sf, 1.08 V, -40 C, and the nominal cell
margins are 184.4 mV (half-select, ff, 1.08 V, -40 C) and 330 mV (write, ff, 1.08 V, -40 C).

Loads shared after the CI run
-----------------------------

A reading of the change after the CI run found two copies that had drifted. The timer run of
``cell_wm`` still carried the landed replica wordline load (4 x 1.7 um of gate) and the old
8 fF estimates on BLK and WEN, while the core and the column deck had 34 gates of 0.15 um,
17.8 fF on each BLK and 19.2 fF on WEN. The replica wordline's 34 gates and 24 fF of wire
also stood in four places (the core, the column deck and both model decks). They are now one
subcircuit, ``replica_wordline_load`` in ``cells/levels/replica_column.sp``, which every one
of those decks instantiates, and ``cell_wm`` takes the column deck's BLK and WEN loads.

Reruns with ``signoff sim signoff/sram32x8.toml`` on 2026-12-24 (``build/dd2``) gave the CI
run's figures exactly for access at ss (3.536 ns) and for the model bench at ss (2.612 %),
so the subcircuit changes nothing there, and two samples of sense_margin at ss gave the
same values before and after (``build/dd``), so the column deck keeps its mismatch draws.
``cell_wm`` at all eight points (50 samples each) gave the same mean minus 3 sigma as the CI
run, 172.6 mV at sf, 1.08 V, -40 C, worst, because the bisection resolves 5 mV. The timer's
edges did move a little: in sample 1 at that point the wordline pulse is 1.678 ns against
1.688 ns, and WWL leads WL by 0.556 ns against 0.519 ns.

Drawn core
----------

``layout/core.py`` draws the core from the functions of ``layout/column.py``: the replica
column at the left, next to the row drivers, then columns 0 to 15 at the column pitch. Every
other slot is mirrored, so neighbours share their wells, well ties and wordline straps, and
the replica column shares them with column 0. ``make layout`` writes ``build/gds/array.gds``
(top cell ``array``) beside the column, and ``signoff/core.toml`` checks it against the
schematic ``array`` in ``layout/core_leaves.sp``. The columns are placed without their own
labels, because a column's SAE, WWL or RWLB label would name a different net in each half.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - Boundary (17 pitches x column height and the shields' bar)
     - 61.2 x 80.47 um, 4,925 um2
   * - Drawn extent (wordline straps 0.15 um past the left edge, the last column's well
       and tie 0.39 um past the right)
     - 61.74 x 80.47 um, 4,968 um2 (signoff's ``array.area_um2``, ``signoff run
       signoff/core.toml --only drawn``, 2026-12-24)
   * - Density, 256 bits
     - 0.0515 bits/um2

WL0 to WL15 and BLK0 to BLK3 are the columns' own Metal3 lines, which join at the abutted
edges. Every per-half line runs as two straight Metal3 tracks across the array, one for each
half, in bands that are free of Metal3 across the whole pitch, and each column taps its own
half's track only. SAE and WWL already have a vertical Metal4 track in the column, so a via
joins it to the track. RWLB, PCHB and WEN have only a local Metal3 segment, so a Metal4 stub
with a via at each end takes the segment to its track and passes under the other half's
track where it has to cross it. The RWLB stubs use the Metal4 gap below RBL, which is free
between the read taps, and the PCHB and WEN stubs use the place of the VDD track, which is
free between the sense amplifier's SAE strap and the first block. The tracks inside the
blocks keep at least 0.6 um from the wordlines.

.. list-table::
   :header-rows: 1

   * - Line
     - Tracks (y in um, half 0 / half 1)
     - Column's tap
   * - SAE0, SAE1
     - 5.32 / 6.73
     - via on the column's SAE Metal4 track
   * - PCHB0, PCHB1
     - 11.245 / 12.755
     - Metal4 stub from the precharge's segment (9.48)
   * - WEN0, WEN1
     - 15.07 / 15.61
     - Metal4 stub from the write driver's segment (17.75)
   * - WWL0, WWL1
     - 27.79 / 28.29 (in block 0)
     - via on the column's WWL Metal4 track
   * - RWLB{b}_0, RWLB{b}_1
     - block base + 7.05 / + 7.65
     - Metal4 stub from the block's segment (block base + 3.80)
   * - D0 to D7
     - 2.05, one short bar for each pair of columns
     - via on each column's D Metal4 track

VDD, VSS and VDDP are strapped on Metal3 in every block (VDDP at block base + 11.79, VSS at
+ 12.29 and + 14.13, VDD at + 13.63) and VSS once more at 16.555 over the periphery, with a via
on every column's Metal4 supply track. The VDDP straps pass over the replica column without
a via, because it runs from VDDPR. Pins are labelled in the top cell: the row-side lines on
Metal3 at the left edge (x = 0.15 um), and SOP, SON, D, VSS, VDDP, VDD and VDDPR on Metal4
and RRBL on Metal5 at the bottom edge (y = 0.15 um).

The replica column is built from the same bit cell and block periphery. Its cells tie q to
VDD and qb to VSS with two Metal1 bridges, so each holds a 1 and PU1 and PD2 are shorted, as
``replica_cell`` says. Its block periphery widens the read strip to four fingers of 0.3 um
(RWLB RRBL RWLB RRBL RWLB), all on LBL: the LBLB gate line is cut above the strip, and a poly
bar joins the four gates to the LBL contact, so the replica's read buffer is the full
4 x 0.3 um. WBL, WBLB and the write gates reach VSS through their Metal4 tracks and the VSS
strap. The precharge sits alone at the foot, at y = 0, because a precharge beside column 0's
would merge its n-well (VDDPR) with column 0's (VDDP). RBL and RBLB join on one Metal5
line: a short Metal5 bar takes every RBLB tap to the RBL line, so RRBL carries one line of
wire like a real read bitline (17.2 fF, against 22.1 fF with both lines). The subcircuits of
``layout/core_leaves.sp`` match this drawing unchanged.

.. figure:: plots/core_layout.png

   The core with the replica column at the left and the foot at the bottom, written by
   ``python layout/core.py build/gds --png doc/plots/core_layout.png`` with the kit's KLayout
   colours.

.. list-table::
   :header-rows: 1

   * - Check (``signoff run signoff/core.toml --only drawn,faults``, 2026-12-24, ``build/runs/core_drawn``)
     - Result
   * - DRC, kit deck
     - clean
   * - LVS
     - match, 2,671 devices and 86 ports
   * - Extracted wiring (``array.wiring_fF``)
     - 3,551 fF
   * - Planted fault ``tests/faults/core_track_via_missing.patch`` (column 15's via to the SAE1
       track left out)
     - caught by LVS: port SAE1 lacks the sense amplifier's SAE gates of column 15

Extraction gives the total capacitance below on each line (couplings counted in full, from
``python3 tools/net_capacitance.py build/runs/core_drawn/netlists/array.spice NET``). The macro
still simulates ``cells/levels/core.sp``, which puts the extracted column on each of a
line's eight columns and an estimate of 11.4 fF for its links. The last column gives that
sum, with the column's own figures from ``signoff extract signoff/column.toml column``
(2026-12-24, ``build/extracted/column.spice``).

.. list-table::
   :header-rows: 1

   * - Net
     - Drawn core
     - Macro today (8 extracted columns + 11.4 fF)
   * - SAE0, SAE1
     - 52.5, 51.2 fF
     - 48.4 fF
   * - PCHB0, PCHB1
     - 26.5, 26.7 fF
     - 21.2 fF
   * - WEN0, WEN1
     - 29.6, 30.6 fF
     - 19.2 fF
   * - RWLB0_0, RWLB3_1
     - 42.7, 44.4 fF
     - 27.5 fF
   * - WWL0, WWL1
     - 241.7, 241.1 fF
     - 235.3 fF
   * - WL0, WL1, WL3 (17 columns)
     - 24.1, 30.7, 21.8 fF
     - 16 x 1.3 to 1.9 fF + 1.4 fF
   * - RRBL
     - 17.2 fF
     - 13 fF

RWLB carries the largest excess, about 16 fF a line: each RWLB stub runs 3.3 to 3.9 um
between the WBL and VDDP tracks (about 0.8 and 1.2 fF a column), and the two halves' tracks
couple by 7.7 fF, which matters only in low-energy mode, where one of them falls alone. Each
RWLB stub also adds 0.08 fF to its column's RBL and none to RBLB (0.30 against 0.24 fF in
all).

The mirrored columns bring one coupling that no single column shows. The read bitlines of
two neighbours face each other across the shared edge, 1.35 um apart on Metal5 (RBL of
columns 2b and 2b + 1, RBLB of columns 2b + 1 and 2b + 2), and couple by 3.78 fF over the
column height, a quarter of each line's 15.9 fF. In fast mode, when a neighbour's line falls
and the facing line must stay high, the facing line is pulled down with it. In low-energy
mode the neighbours belong to the other half and stay precharged.

The first extracted runs showed the loss. With the core drawn unshielded, the access at ss
was 3.765 ns against 3.536 ns on the sixteen extracted columns, the far column's split at
SAE fell from 476 to 405 mV because the line that stays high dropped from 0.995 to 0.919 V,
and the sense amplifiers of the columns with an opposite neighbour resolved about 110 ps
later (``signoff sim signoff/sram32x8.toml access --corner ss``, 2026-12-24,
``build/v/acc_ss_x``). The core deck with opposite data in neighbours gave 180 mV at the
replica's trip in column 1 against 249 mV with equal data (``build/v/core_ss_alt`` and
``build/v/core_ss``). The core therefore carries a Metal5 VSS shield at every column edge and
at both outer edges, from the foot to a Metal5 bar above the blocks, where a via joins it to
each column's VSS track. The shields cut the coupling to about 0.2 fF and raise each read
bitline to about 20 fF. On the shielded core every column's split at the replica's trip is
the same for either neighbour (183 mV reading 1 and 207 mV reading 0 at ss,
``signoff sim signoff/core.toml core_read --corner ss``, ``build/v/core_ss_sh``), and the
access at ss is 3.656 ns with 439 mV at SAE (``build/v/acc_ss_sh``). DRC and LVS stay clean
(``signoff run signoff/core.toml --only drawn``, 2026-12-24). The shields and their bar add
0.55 um to the core's height.

Core deck
~~~~~~~~~

``layout/core_read.sp`` is the core's own row. Kit buffers (sg13g2_buf_8), stronger than the
macro's drivers, drive a fast-mode read of row 12 in block 3, the block farthest from the sense
amplifiers: the precharge lines rise, BLK3 falls, WL12 rises and RWLB3 of both halves and the
replica's RWLBR3 fall 0.5 ns later, the replica delay's budget. RRBL carries a kit inverter
for the timer's detector and every SOP and SON a kit inverter for the byte select. Row 12
holds 1 in the even columns and 0 in the odd ones (``layout/core_read_preset.sp``, written
by ``tools/core_preset.py``), so each read bitline that must stay high has a neighbour whose
facing line falls. The deck prints every column's split when RRBL crosses half supply, and
the row ``core_read_split`` holds the smallest of the sixteen at ss to at least 120 mV, the
split for which the replica's k = 4 read buffers are chosen.

Decks with the drawn core's loads
---------------------------------

The column deck (``benches/lib/read_column.sp``), the model's read path and slice
(``benches/model/read_path.sp``, ``benches/model/macro_slice.sp``), the timer run of
``cell_wm``, the replica column (``cells/levels/replica_column.sp``), the replica block
(``cells/replica.sp``) and the local block of the cell benches (``cells/levels/lblock.sp``) now
take their wire loads from the extracted core, the one with the Metal5 shields at every column
edge (``signoff extract signoff/core.toml array``, 2026-12-24,
``build/extracted/array.spice``, read with ``tools/net_capacitance.py``). Each figure is a net's
total with its couplings counted in full. Where a deck holds drawn columns
(``signoff extract signoff/column.toml column``, same day), its lump is the core's total less
what those columns carry.

Couplings go to ground, with three exceptions. RBL and RBLB keep their 2.58 fF as before. The
two halves' tracks of RWLB (7.69 fF), SAE (4.48 fF), PCHB (3.05 fF), WEN (8.65 fF) and WWL
(9.43 fF) are kept as coupling capacitors wherever a deck has both halves, because in fast
mode both tracks switch together and in low-energy mode one switches alone. RRBL keeps its
1.09 fF to each RWLBR, because the falling RWLBR of the read block pulls RRBL down as it starts
to discharge.

The column deck stands for column 14, the far column of half 0, and carries the core's
totals on every line.

.. list-table::
   :header-rows: 1

   * - Line
     - Before (fF)
     - Drawn core (fF)
   * - RBL, RBLB of the read column
     - 10.6, 10.3, and 2.58 between them
     - 17.8, 17.2, and 2.58 (totals 20.38, 19.77)
   * - RBL, RBLB of the other columns, half 0 (7) and half 1 (8)
     - 74.2, 72.1, 18.1 and 84.8, 82.4, 20.6
     - 124.6, 120.4, 18.0 and 142.4, 137.6, 20.6
   * - WBL, WBLB of the read column
     - 11.5, 11.3
     - 27.5, 25.8, each with 15.04 to the facing write bitline of a neighbour
   * - LBL, LBLB of a block (``lblock``)
     - 3.9, 3.9
     - 4.22, 4.16
   * - LBL, LBLB of the lumped blocks, 7 and 8 columns
     - 27.3 and 31.2
     - 29.5, 29.1 and 33.7, 33.1
   * - WL15
     - 21.2
     - 20.6
   * - BLK0 to BLK3
     - 17.8
     - 17.8
   * - RWLB3 of half 0 and half 1
     - 27.5 each
     - 35.1 and 36.8, with 7.69 between them
   * - RWLB of the idle blocks
     - 27.5
     - 42.8 (half 0), 44.5 to 44.8 (half 1)
   * - SAE0, SAE1
     - 48.4 each
     - 48.2 and 47.0, with 4.48 between them
   * - PCHB0, PCHB1
     - 21.2 each
     - 23.6 and 23.8, with 3.05 between them
   * - WEN0, WEN1
     - 19.2 each
     - 29.6, 30.6
   * - WWL0, WWL1
     - 235.3 each
     - 241.8, 241.2
   * - SOP, SON (sense_margin and lbl_margin)
     - 2.4, 2.5
     - 4.08, 4.13
   * - RRBL
     - 13
     - 19.6, with 1.09 to each of RWLBR0 to RWLBR3 (total 23.96)
   * - RWLBR0 to RWLBR3, RPCHB
     - none
     - 1.96 with the 1.09 to RRBL, 1.07
   * - LBL, LBLB of a replica block
     - 3.9, 3.9
     - 4.28, 4.06

The read path of the model holds the extracted column 15, and the slice holds 16 extracted
columns (two columns, each with m = 8), so their lumps are what the core adds to those.

.. list-table::
   :header-rows: 1

   * - Line
     - ``read_path.sp`` before / now (fF)
     - ``macro_slice.sp`` before / now (fF)
   * - WL15 (read path), each WL (slice)
     - 20 / 19.3
     - 1.4 / 0.41 to 1.43, none on WL5, WL9 and WL13, which carry about 1.1 fF less in the
       core than in 16 single columns
   * - BLK3, each BLK
     - 16.8 / 16.7
     - 1 / 1
   * - RWLB of half 1, half 0
     - 25.4, 27.4 / 34.8, 35.1 and 7.69 between them
     - 11.4 each / 19.1, 20.7 to 21.1 and 7.69 between them
   * - SAE1, SAE0
     - 43.8, 48.4 / 42.4, 48.2 and 4.48
     - 11.4 each / 9.9, 11.2 and 4.48
   * - PCHB1, PCHB0
     - 20, 21.2 / 22.5, 23.6 and 3.05
     - 11.4 each / 14, 13.8 and 3.05
   * - WEN1, WEN0
     - none / 29.7, 29.6
     - 11.4 each / 14.2, 13.2 and 8.65
   * - WWL1, WWL0
     - 11.4 each / 213.2, 241.8
     - 11.4 each / 7.9, 8.4 and 9.43
   * - RBL, RBLB of the other columns, odd and even half
     - 91, 91 and 104, 104 / 142.6, 138.5 and 163.1, 158.2
     -
   * - Added to each drawn column's RBL and RBLB
     - none / 7.18, 6.82 (column 15)
     - none / 7.19, 6.88
   * - Added to each drawn column's WBL and WBLB
     -
     - none / 1.0 to 1.3 to ground, and 15.04 (WBL) and 14.47 (WBLB) between the even and
       the odd column
   * - Added to SOP and SON
     - none / 0.33, 1.66 (column 15)
     - none / 1.65, 1.66
   * - Added to each local bitline and D
     -
     - none / 0.28 and 0.74

The internal nets of a drawn column take their lump by its flat name (``xcol15.rbl``), which
ngspice joins to the column's own node.

``cell_wm`` now stands for row 14, the heaviest row of the core (WL14 30.85 fF, of which
14.25 fF couples to WL13, which stays low), where it took row 12 with 24 fF before. Its WWL1
carries 241.2 fF instead of 235.3 fF and WEN1 30.6 fF instead of 19.2 fF. Its write and read
bitlines carry an inner column's wire (27.8, 25.8, 20.4 and 19.8 fF instead of 10, 10, 20 and
20 fF), although they are held by sources in this bench.

Agreement with the whole macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs below are of 2026-12-24. The "before" runs were made on a copy of the branch at commit
46f16e0 in ``build/base``, with the same command.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Now
     - Whole macro
   * - Column deck, split at SAE at ss, smaller of the two reads
       (``sense_margin --corner ss --samples 0``)
     - 464.7 mV, 5.9 % over (``build/runs/sm_ss_before``)
     - 427.7 mV, 2.5 % under (``build/runs/sm_ss_nom1``)
     - 438.9 mV (``access --corner ss``, ``build/runs/acc_ss``)
   * - Model's access time at ss (``model --corner ss``)
     - 3.461 ns from the stage delays, 5.3 % under (``build/runs/model_ss_before``)
     - 3.552 ns, 2.85 % under (``build/runs/model_ss``)
     - 3.656 ns (in the same model run)
   * - Model's access time at tt (``model --corner tt``)
     -
     - 2.117 ns, 2.05 % under (``build/runs/model_tt``)
     - 2.161 ns (in the same model run)
   * - ``cell_wm`` nominal at sf, 1.08 V, -40 C (``--samples 0``)
     - 245 mV, WL pulse 1.665 ns (``build/runs/wm_sf_cold_before``)
     - 245 mV, WL pulse 1.733 ns (``build/runs/wm_sf_cold_after``)
     -

The "before" model run stopped at its whole-macro access step with "unknown subckt array",
because the bench's cell list did not yet name the core, so its access error is taken against
``build/runs/acc_ss``. The bench now lists ``array``. The model's stage from RWLB to SAE is
617.8 ps at ss against 538.7 ps before, and the macro's is 601.0 ps (the read of 0xFF in
``build/runs/acc_ss``). Its read energies at ss rose from 2.119 to 2.324 pJ (fast) and from
1.512 to 1.643 pJ (low energy), and a write from 1.517 to 1.718 pJ. The model's defaults in
``model/sram32x8_defaults.svh`` were then the tt run's figures (access 2.117 ns against
2.051 ns before, F 1.252 pJ, H 1.690 pJ, write 2.208 pJ, standby 0.0148 uA). After the access
margin work (next section) the model bench was run once more at tt (``signoff sim
signoff/sram32x8.toml model --corner tt``, 2026-12-24, 06:00, ``build/v/model_tt``), and the
defaults are its figures: access 2.084 ns (the transistors' 2.130 ns, 2.1 % apart), F 1.295 pJ,
H 1.693 pJ, write 2.209 pJ, standby 0.0151 uA.

The cell benches share ``lblock``, so their local bitlines carry 4.22 and 4.16 fF now. The
nominal half-select margin at fs, 1.08 V, 105 C fell from 153.1 to 145.3 mV
(``build/runs/snm_fs_hot_before``, ``build/runs/snm_fs_hot_after``) and the read margin at fs
from 160.9 to 153.1 mV (``build/runs/rsnm_fs_before``, ``build/runs/rsnm_fs_after``).

Rows on the changed decks
~~~~~~~~~~~~~~~~~~~~~~~~~

The 20-sample runs below (``--samples 20 -j 2``, or ``-j 1`` for cell_snm, 2026-12-24, the
default seed) meet their rows. CI runs 50 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Run folder
   * - sense_margin
     - ss
     - 370.0
     - 48.1
     - 225.6
     - ``build/runs/sm_ss_mc20``
   * - lbl_margin
     - ss
     - 516.9
     - 19.7
     - 457.7
     - ``build/runs/lbl_ss_mc20``
   * - half_select_snm (cell_snm)
     - fs, 1.08 V, 105 C
     - 148.8
     - 9.0
     - 122.0
     - ``build/runs/snm_fs_hot_mc20``

The sense margin's offset sigma in that run is 45.6 mV. Not run: sense_margin at fs, lbl_margin
at sf and fs, read_snm and cell_wm with mismatch, and the model at ff, sf and fs.

Read of 0 against read of 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck's split agrees with the macro's read of 0xFF (436.1 against 438.9 mV, 0.6 % under),
but the macro's read of 0x00 splits 21 mV more (460.2 mV), and the deck's read of 0 splits
8 mV less than its read of 1. A copy of the macro's access deck with more nodes saved
(``build/runs/acc_trace``, ngspice on the copy) shows that the difference between the two
reads is not the data alone. Column 14, which reads a 0 in both, splits 453 mV in the first
read and 478 mV in the second. Its LBLB, which rises in both reads, is at 0.80 V 200 ps after
RWLB falls in the first read and at 0.83 V in the second. In the first read column 15 reads a
1, so its LBL rises beside column 14's low LBL, which faces it across the shared edge with
0.50 fF. That would slow column 14's cross-coupled pair, but it was not simulated on its own.
Column 15 is at the edge of the core, so its LBLB carries 3.96 fF against 4.22 fF on LBL, and
a read of 0 raises the lighter line. The deck with column 15's LBLB (3.96 fF) on a copy of its
netlist (``build/runs/sm_trace2``) splits 438.1 mV in the read of 0, 10.4 mV more, so the
split follows the rising local bitline's load closely.
The stage delays of the deck follow the macro's within 15 ps from BLK to SAE (BLK to the
replica wordline 849 against 857 ps, the replica wordline to RWLB 708 against 723 ps, RWLB
to RRBL at half supply 304 against 290 ps, RRBL to SAE 300 against 311 ps).

Two differences remain that the deck does not model. VDDP is a source at VDD in the deck,
while the macro's VDDP behind the header is at 1.064 V as RWLB falls and 1.046 V as SAE rises.
The deck's SAE also rises faster (10 to 90 % in 119 ps, with a 5 ps step bound, against 146 to
150 ps in the macro). The deck's split moves by about 5 mV with that step bound (431.0 and
422.3 mV against 436.1 and 427.7 mV), so figures closer than about 1 % are not resolved.

Access margin on the drawn core
-------------------------------

With the drawn core extracted, the access at ss read in 3.656 ns against 3.536 ns before, and
the project row ``access_time_margin`` (at most 3.6 ns) was missed. Every run below is
``signoff sim signoff/sram32x8.toml access --corner ss -j 1`` of 2026-12-24. The attempts
that changed the timer ran on copies of the worktree, with their folders under
``build/runs/``.

The last Q edge of a read of 1 comes from the output latch of bit 0 (column 1), not from the
column whose SON the stage figures take (column 15). Q7 rose 42 ps before Q0 at ss
(``acc_ss_base``). The cause is in the drawn core. Mirrored neighbours put their sense
amplifier output tracks on Metal4 0.45 um apart over the 7.3 um of the sense amplifier, so
SON of columns 2b and 2b + 1 couple by 1.56 fF, and SOP of columns 2b + 1 and 2b + 2 by as
much (``python3 tools/net_capacitance.py build/runs/acc_ss_base/netlists/array.spice SON15``).
That is a third of each output's 4.1 fF, against 2.5 fF on the column alone. The access bench
reads 0xFF at address 31 while address 30 holds 0x00, so neighbours resolve opposite values,
and the falling output of one latch pulls down the output that must stay high in the next.
Column 15 has no SOP neighbour and resolves faster. A probe copy of the landed deck with the
latch and output nodes saved (``build/runs/probe_base``) gave these times after the clock
edge:

.. list-table::
   :header-rows: 1

   * - Node (ns after CLK)
     - Bit 0
     - Bit 7
   * - SON of the odd column falls
     - 3.011
     - 3.002
   * - setb (after the byte select)
     - 3.103
     - 3.077
   * - QL rises
     - 3.237
     - 3.207
   * - QLB falls
     - 3.381
     - 3.339
   * - data rises (Q driver)
     - 3.474
     - 3.428
   * - datab falls
     - 3.559
     - 3.516
   * - Q rises
     - 3.656
     - 3.614

The same probe shows the replica's local bitline at half supply 115 ps after its RWLB falls,
against 105 ps in column 15, so the replica's heavier LBL costs only about 10 ps. Its RWLB,
with 3 fF of wire, falls 144 ps before the real block's (44 fF). RRBL carries 24.0 fF in all
with the shields. Most of the time between RRBL at half supply and SAE is the detector
(134 ps to sgo at half supply), then the SAE gate (78 ps) and driver (98 ps).

The output path from SON to Q was 645 ps in six gates, so it was sized first. The byte select
and the gates on setb and rstb were left alone, because they load the sense amplifier's
outputs. The attempts were:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Access (ns)
     - RRBL to SAE (ns)
     - Q0 fall, read of 0 (ns)
     - Split at SAE (mV)
     - Run folder
   * - Landed
     -
     - 3.656
     - 0.311
     - 3.539
     - 439
     - ``acc_ss_base``
   * - A
     - Q driver NOR 1.6/0.4 um, output inverter 1.2/0.6 um, QLB stack 1.2 um below its rstb device
     - 3.616
     - 0.311
     - 3.566
     - 439
     - ``acc_ss_A``
   * - B
     - A, and the SAE gate 4 um and driver 12/6 um
     - 3.610
     - 0.315
     - 3.558
     - 446
     - ``acc_ss_B``
   * - C
     - A, the detector pull-up 3.2 um and the NOR's nMOS 0.6 um
     - 3.616
     - 0.297
     - 3.530
     - 427
     - ``acc_ss_C``
   * - D
     - C, and the detector nMOS 0.4 um
     - 3.615
     - 0.295
     - 3.526
     - 426
     - ``acc_ss_D``
   * - E (committed)
     - A, and the detector pull-up 3.2 um
     - 3.601
     - 0.297
     - 3.553
     - 427
     - ``acc_ss_E``
   * - F
     - E, with the detector pull-up 4 um
     - 3.603
     - 0.287
     - 3.553
     - 421
     - ``acc_ss_F``

The wider SAE gate of attempt B loads sgo as much as it gains in the driver, so it was
dropped. The NOR's wider nMOS of attempt C speeds the read of 0 by 36 ps but loads QLB in the
read of 1 by as much as the detector gains. The detector's narrower nMOS of attempt D moves
its trip up and gains 1 ps, so it was dropped too. A wider detector pull-up still (attempt F)
brings SAE 9 ps earlier, but the smaller split slows the latch and the output path by as
much. The planted Q pull-up fault
(``tests/faults/q_pullup_decimal_slip.patch``) takes the new context of the output stages.

The committed circuit (E) reads in 3.601 ns at ss, 55 ps faster than the landed circuit, so
``access_time_margin`` is still missed, by 1 ps, and the 60 ps aimed at are not reached. The
split at SAE falls from 439 to 427 mV, because SAE comes 14 ps earlier after RRBL. The core
deck runs none of the changed cells, because it drives the core from kit buffers, so it was
not rerun. It gave a worst split of 183 mV at the replica's trip before the change (``signoff sim signoff/core.toml core_read --corner
ss``, 2026-12-24, ``build/runs/core_ss_base``).

Two changes that the figures point to are not made. The first is the output tracks of the
sense amplifier. Moving SON and SOP off the column's edge tracks, or shielding them from the
neighbour, is a change to ``layout/column.py`` and to the column's own sign-off, and the
difference between bit 0 and bit 7 (42 ps at ss) is what it can win at most. The second is the
replica's head switch and pair. Widening them in ``replica_periph`` would win about the
10 ps by which the replica's LBL lags a real one, and it needs the drawn read and pull-up
strips of the block periphery redrawn.

The other rows ran once on the committed circuit with ``signoff sim signoff/sram32x8.toml``
on 2026-12-24. No run of the landed drawn core at tt or ff was made, so those two access
figures can only be set against the CI run, which had the column drawn but not the core.

.. list-table::
   :header-rows: 1

   * - Row (command options)
     - Result
     - CI run
     - Run folder (``build/runs/``)
   * - sense_margin (``--corner ss --samples 20``)
     - 247.7 mV, mean - 3 sigma
     - 237 mV (50 samples)
     - ``sense_ss_E``
   * - lbl_margin (``--corner ss --samples 20``)
     - 457.1 mV, mean - 3 sigma
     - 451 mV (50 samples)
     - ``lbl_ss_E``
   * - cell_wm (``--corner sf --at temp=-40 --samples 0``)
     - 245 mV nominal, wordline pulse 1.670 ns
     - 173 mV, mean - 3 sigma
     - ``wm_sf_cold_E``
   * - write_release (``--corner ss``)
     - 1,274 ps, written node 1.08 V
     - 1,196 ps
     - ``wr_ss_E``
   * - write_release (``--corner ff``)
     - 568 ps
     - 536 ps
     - ``wr_ff_E``
   * - access (``--corner tt``)
     - 2.134 ns
     - 2.090 ns
     - ``acc_tt_E``
   * - access (``--corner ff``)
     - 1.481 ns
     - 1.463 ns
     - ``acc_ff_E``

The Q driver is on the always-on supply, and its wider output inverter and NOR add about
0.3 um of off nMOS and 0.8 um of off pMOS a bit in standby. The standby rows were not run.

After these attempts the replica delay stage lost one of its four access-device loads
(``cells/access_timer.sp``). The drawn RWLB tracks reach the far block about 140 ps after the
replica's RWLB, so the far pair develops that much longer than the delay alone gives. The
access at ss is then 3.594 ns, with 425 mV at SAE (``signoff sim signoff/sram32x8.toml access
--corner ss``, 2026-12-24, ``build/v/acc_ss_l``, on the lumped netlist of the next section), and
with 20 samples ``lbl_margin`` at fs gave 215 mV and ``sense_margin`` at ss 215 mV, mean - 3
sigma (``build/v/lbl_fs20``, ``build/v/sm_ss20``). ``cold_fs_write`` still writes 1.08 V
(``build/v/wr_fs_cold``). The column deck's nominal split at SAE at ss is 420.3 mV against the
macro's 424.7 mV, 1.0 % under it (``sense_margin --samples 0``, ``build/v/sm_ss_nom2``), so
the deck now agrees within the 5 % aim.

Cost of the extracted core
--------------------------

The first runs on the extracted core cost more CPU time than the iterations explain. Two
pattern runs of block row 0 on the core and on the sixteen extracted columns of commit
ad65320, run side by side on the same machine (``signoff sim signoff/sram32x8.toml
pattern_fast --at quarter=0``, 2026-12-24), gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sixteen extracted columns
     - Drawn core, Magic's netlist
   * - ss
     - 26,520 iterations, 950 CPU-s
     - 27,475 iterations, 1,131 CPU-s (+3.6 %, +19 %)
   * - tt
     - 29,028 iterations, 1,047 CPU-s
     - 29,602 iterations, 1,247 CPU-s (+2.0 %, +19 %)

ngspice's ``rusage all`` on the access bench at ss (the signoff run decks rerun by hand with
that line, 2026-12-24) shows where the time goes:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Matrix entries, fill-in
     - Factor time
     - Load time
   * - Sixteen extracted columns
     - 96,209, 12,164
     - 9.6 s
     - 157.4 s
   * - Drawn core, Magic's netlist
     - 101,985, 69,426
     - 36.7 s
     - 172.2 s
   * - Drawn core, couplings under 0.1 fF between columns lumped
     - 22,530 fill-in
     - 13.5 s
     - 147.6 s

The three runs shared the machine with other runs, so their load times follow the machine's load
more than the netlist, while the fill-in is the netlist's own.

The core's extraction holds 1,651 couplings between nets of two different columns (302 fF
in all), of which 1,527 are under 0.1 fF and hold 11 fF. They tie the columns' blocks of the
matrix together, and KLU's fill-in grows almost sixfold with them. ``make extract`` therefore
writes ``build/extracted/array_lumped.spice`` from Magic's netlist (``signoff extract
signoff/core.toml array``) with ``tools/lump_couplings.py``, which replaces each such coupling
by the same capacitance to VSS on both nets. Every net keeps its capacitance and every
coupling of 0.1 fF or more stays, among them the write bitlines of neighbours (15 fF), the
sense amplifiers' outputs (1.56 fF) and the shielded read bitlines. The macro's benches run
that netlist (``extracted`` in ``signoff/sram32x8.toml``); the core's own configuration keeps
Magic's. The access at ss moved by 0.3 ps (3.65649 against 3.65615 ns before the last timer
change). Lumping every coupling between columns instead gave 3.626 ns, because it loses the
sense amplifiers' output coupling, so that was not done.
