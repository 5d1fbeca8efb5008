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
from the 20 ps result on one sample), and the standby bench, which needs about 50 CPU-minutes and still
stops at its wake-up, is given 10 minutes in CI.
