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
