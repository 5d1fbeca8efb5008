Design review
=============

The plan of the macro was reviewed before any circuit was drawn, by reading it against
the specification and its limits. No simulation was run in that review. The table keeps
each finding, its severity, the fix taken into the plan and the run that covers it now.
"Runs now" means the bench exists and runs in CI; "later" means the part is on the pending
list (``signoff/pending``) with its reason.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A read wordline trigger taken from a replica local bitline never fires slow and
       cold, because the local bitline stops an nMOS threshold below VDDP, under any LV
       detector's switching point.
     - fatal
     - RWLB falls a replica delay (an inverter chain loaded by access devices) after a
       far-end detector has seen the replica wordline high.
     - ``access`` prints ``t_wl_to_rwlb_ns`` at every corner it runs (ss in CI). The
       ``lbl_margin`` row reads the far block with mismatch at ss, sf and fs (50 samples)
       and holds the low local bitline below the read buffer's threshold; ``sense_margin``
       holds the read bitline split at SAE above the sense amplifier's offset at ss and fs.
       Runs now.
   * - 2
     - The whole-macro pattern runs do not finish inside CI's time.
     - fatal
     - Pattern rows run one block row a run; the transient starts from the array preset
       instead of an operating point, the step is bounded at 10 ns, idle cycles clock
       only the EN and WE latches, and each bench's time-out is set from its measured run.
     - CPU seconds and iterations of each bench are recorded in the README from the runs
       named there. Runs now. A pattern run costs 18 to 21 CPU-minutes with eight runs
       sharing the machine, so the forty pattern runs alone fill most of CI's time.
   * - 3
     - The half-select margin as first defined measured a bias that never occurs.
     - serious
     - ``hs_snm`` is the largest series noise voltage under which a row-half-selected
       block's cell keeps its data through a whole write access, with the real WL driver
       and the local bitline load.
     - ``cell_snm`` with 50 samples at sf and fs, both supplies and both temperature ends.
       Runs now (123 mV worst, CI run of 2026-12-22, 22:45). The plan's check of the
       finding, the local bitline wire doubled, was run nominal at fs, 105 C, 1.08 V
       (``signoff sim signoff/sram32x8.toml cell_snm --corner fs --at vdd=1.08 --at
       temp=105 --samples 0``, with and without ``--at lbl_wire_cap=7.8f``, 2026-12-23):
       153 mV with the extracted 3.9 fF and 106 mV with 7.8 fF, so the row sees the load.
       It is not a planted fault, because 106 mV cannot fail the 50 mV row and the
       specification's two circuit faults are the WWL decode without A[0] and the Q
       pull-up slip.
   * - 4
     - A pattern with equal bytes in both halves of a row cannot see a lost half or
       swapped bytes.
     - serious
     - Physical checkerboard by A[1] XOR A[0], inverse in descending order; smoke writes
       0x35 and 0xC9 to the two halves of one row.
     - ``pattern_fast`` and ``pattern_le`` at every corner, ``smoke`` at tt; the planted
       fault ``tests/faults/wwl_without_a0.patch`` must fail ``smoke_tt``. Runs now.
   * - 5
     - Standby leakage read while VDDP was still falling.
     - serious
     - The current is averaged over 1 us once V(VDDP) has moved less than 1 mV in the
       previous 1 us and the mean current of that previous 1 us agrees with it within
       2 %, V(VDDP) is printed, and the read-back follows a wake-up from the collapsed VDDP. Driver and
       load cells have their own supply.
     - ``standby`` at ff, 105 C and 85 C (``benches/standby_check.py`` fails when VDDP or
       the current never settles). Runs now. The settled-against-early comparison outside
       CI is later.
   * - 6
     - Periphery state that powers up at random could write at wake-up.
     - serious
     - iso blocks the start pulse, clears the captured EN and the output latches, and
       forces every WL and WWL low; an access that was running ends through the timer's
       own path, which waits for the replica wordline to fall. iso also clears the busy
       latch once the replica wordline is low, and the WE, address and data latches once
       the timer is idle (``cells/capture_clear.sp``), so no state element on VDDP powers
       up undefined.
     - ``standby`` wakes from the collapsed VDDP and reads all 32 bytes. ``wakeup`` at ss
       and ff starts isolated with the timer forced busy in a write of 0x00 to address 31,
       probes the stored level of all 256 cells at the end of the run and reads back
       address 31, its row partner 30 and address 0 (row ``wakeup_forced_state``). Runs now. ``power_up`` at ss and ff ramps VDD from 0 V
       with RSTN low, holds every WL and WWL below 300 mV until RSTN rises and reads back
       four bytes after the start-up (rows ``power_up_read_back`` and
       ``power_up_wordline_peak``).
   * - 7
     - The SLEEP contract contradicted itself.
     - serious
     - READY falls at the edge that raises iso; the header turns off at the next edge; the
       clock may stop only after that.
     - ``tests/sram_seq_tb.sv`` (Icarus, run by ``make test``) stops the clock as early as
       the contract allows, with SLEEP and EN high together; ``standby`` uses the same
       sequence. The self-checking bench around the model is later.
   * - 8
     - The read-energy ratio was budgeted at 0.70 but comes out near 0.80.
     - serious
     - F and H budgeted apart; address latches open only when EN is high, data latches
       only on writes, the timer's clock chain is quiet in idle cycles, no MOS decoupling
       on VDDP.
     - ``energy`` at tt prints F, H and the four supply groups beside the ratio. Runs now.
   * - 9
     - Nothing ordered the write drivers' release after the wordline.
     - minor
     - WWL and the write-driver enables fall with BLK, only after the replica wordline has
       fallen (the timer's end-of-access gate waits for it).
     - ``write_release`` at ss and ff writes a 1 and a 0 into every cell of address 31
       and prints the time from the first of WL and WWL falling to the write bitline's
       return to 0 V (row ``write_release_margin``, at least 0 ps) and the written
       node's level. Runs now.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - No bench could tell rows apart, so a macro that ignores an address bit passes.
     - serious
     - ``standby`` holds all 32 bytes with values unique to their addresses
       (``{~A[2:0], A[4:0]}``) and reads every one back after the stop, so an ignored
       address bit shows as errors. The values come from the array preset rather than
       from 32 writes, which would double the bench's cost. ``wakeup`` holds the same
       values and probes every cell for them.
     - ``standby.bit_errors`` at ff and ``wakeup.bit_errors`` at ss and ff. Runs now.
   * - 2
     - Standby leakage is measured without the always-on sequencer, which runs as RTL.
     - serious
     - The benches run the synthesised sequencer as kit gates on VDD.
     - ``standby.i_standby_ua`` at ff includes it. Runs now.
   * - 3
     - RSTN during a read could raise BLK while WL is still falling and corrupt the row.
     - serious
     - iso forces WL low but does not clear the timer; BLK rises only when the timer's
       end-of-access gate has seen the replica wordline low. WE is not cleared by iso, so
       a write in progress keeps WWL and its drivers until the same point.
     - ``reset_read`` at tt and ss pulls RSTN low 1.5 ns into a read of address 30,
       with its wordline up, wakes the macro again and reads both bytes of the row
       (row ``reset_during_read``). Runs now.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The sequencer ran as RTL through d_cosim and drew no current, flattering standby,
       the stretch row and both energies.
     - serious
     - Every transistor bench runs the synthesised gates (``make seqnet``) on VDD.
     - ``standby`` at ff prints the whole macro's current with the gates in. Runs now.
   * - 2
     - The "timestep too small" stops at ss and fs might come from the co-simulation,
       because Icarus cannot undo a rejected time point.
     - serious
     - The gate-level sequencer removes the path. The five stopped pattern runs and the
       stopped standby run finish with it.
     - The five pattern runs at ss and fs and ``standby`` at ff, with the gates. Runs now.
       The stops that remain were traced to a Newton iteration that diverges over one
       large step into a self-timed event, with no voltage limiting in the compiled PSP
       model, and to ngspice retrying from the diverged iterate (``doc/design_notes.rst``,
       "Cause of the stops"). The capture latches lean to their cleared state at the start
       and the steps are bounded while the discharged periphery settles, after which the
       stopped run at ss finishes.
   * - 3
     - CI took 104.5 of 120 minutes and the pattern runs are most of it.
     - serious
     - Every bench but the wake-up and power-up benches starts with the sequencer's flops
       at the seventh wake-up edge and runs only the eighth, and ``standby`` holds its
       bytes from the preset instead of writing them.
     - The clean-clone CI time in the README. The access itself is not cheaper: an access
       costs about 125 accepted time points at four to five Newton iterations each, and
       every looser solver setting tried stops, so CI stays above 75 minutes (README).
   * - 4
     - The access time at ss has 10 % margin on the schematic, and the drawn column's
       wiring can eat it.
     - serious
     - Every macro bench simulates the extracted column. The estimates it replaces are
       removed, the replica column carries the extracted read and local bitline loads and
       a real row's wordline wire, and the RRBL detector and SAE gates are faster. Since the
       core is drawn, every macro bench simulates the extracted core, replica column
       included.
     - ``access`` at ss on the extracted column: 3.875 ns (2026-12-22,
       ``build/runs/acc_ss_x``); on the extracted core: 3.594 ns (``signoff sim
       signoff/sram32x8.toml access --corner ss``, 2026-12-24, ``build/v/acc_ss_l``). Runs now.
   * - 5
     - The smoke run shows only four reads to a first user.
     - note
     - None yet; a full-byte walking pattern on two rows and both halves is for the smoke
       bench's next change.
     - None.

Review of the corners, drawn-column and model landings
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - WWL0 and WWL1 ran on the wordline driver, sized for about 30 fF, but carry about
       275 fF, so WWL was only half up when WL opened at ss and fs, cold. ``cell_wm``
       drove WWL from a kit buffer that was high from the start.
     - serious
     - A WWL driver of its own (``cells/wwl_driver.sp``, NOR with iso, predriver and a
       14/6 um output stage). ``cell_wm`` runs the real access timer in a write first and
       drives WL and WWL through their drivers and line loads with the timer's edges.
     - ``cell_wm`` (row ``write_margin``, 50 samples at sf and fs, both supplies and
       temperatures) and the row ``cold_fs_write`` (``write_release`` at fs, 1.08 V,
       -40 C, written node at least 90 % of VDD). Runs now.
   * - 2
     - SAE, PCHB and WEN had no wire over the other half's eight pitches and RWLB only
       4 fF, on the access path with 127 ps left to the 4.0 ns limit.
     - serious
     - 11.4 fF of link on each per-half line (eight crossed pitches at the 1.42 fF of a
       straight full-pitch Metal3 track in the drawn column's extraction), and margin won
       back through a one-stage replica delay, a wider RRBL detector and a stronger SAE
       gate and driver. The drawn core now carries each per-half line on two straight Metal3
       tracks, one a half, and the link estimates are gone from the core's schematic
       (SAE 51 to 53 fF, RWLB 43 to 44 fF drawn, doc/design_notes.rst, "Drawn core").
     - ``access`` at ss on the extracted column (row ``access_time`` and the stretch row
       ``access_time_margin`` at 3.6 ns). The review's larger estimate (37 fF on SAE, PCHB
       and WEN, 15 fF on RWLB) gave 3.573 ns on a scratch copy (doc/design_notes.rst,
       "Links across the array and access margin"). Runs now.
   * - 3
     - The sense-margin deck's split at SAE was 802 mV at ss against the macro's 531 mV.
     - serious
     - ``benches/lib/read_column.sp`` takes every wire from the extracted column and every
       gate from the core's cells, reads row 15 through the real row decoder and lumps the
       other columns' read blocks with their own local bitlines.
     - ``sense_margin`` and ``lbl_margin`` rerun with 50 samples; the deck's nominal split
       at ss against ``split_at_sae_mv`` of ``access`` at ss (doc/design_notes.rst,
       "Column deck against the macro"). Runs now.
   * - 4
     - The replica wordline carried 6.8 um of gate against a real row's 5.1 um, and the
       replica delay's loads were 0.2 um against the cell's 0.15 um access device.
     - minor
     - 34 separate 0.15 um gates on the replica wordline and 0.15 um delay loads.
     - ``access`` at ss and ``lbl_margin`` at ss, sf and fs. Runs now.
   * - 5
     - F and H of a read were given as the column supply's share, which contradicts the
       low-energy read energy.
     - minor
     - One definition everywhere: H = 2 (E_fast - E_le) and F = E_fast - H.
     - ``energy`` at tt prints ``f_pj`` and ``h_pj``; the model bench takes the same split
       from its own read energies. Runs now.
   * - 6
     - Three pattern runs stop with "timestep too small", which is ngspice's: it retries a
       failed step from the diverged iterate, OSDI devices have no predictor and the
       kit's PSP has no voltage limiting.
     - note
     - None in the design; the one known circuit cause, the VDDP latches without a
       power-up state, is repaired (finding 6 of the plan review).
     - Each stopped run rerun outside CI at reltol = 2e-4 with 0 bit errors
       (doc/design_notes.rst, "Stopped pattern runs at a tighter reltol"); 'tool:' rows in
       ``signoff/pending``.
   * - 7
     - ``make sim`` stopped at once in a fresh clone, because it did not build the drawn
       column that the smoke bench runs.
     - serious
     - The sim target builds the sequencer's gates and the column.
     - ``.ci/run`` runs ``make sim`` in a fresh clone of the commit beside the tests and
       fails unless it reads back every byte with 0 bit errors. Runs now.


Findings while drawing the core
-------------------------------

Found by reading the extraction of the drawn core (``layout/core.py``, ``signoff extract
signoff/core.toml array``, ``tools/net_capacitance.py``) and by the runs named in the last
column, all of 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Mirrored neighbours put their read bitlines 1.35 um apart on Metal5, coupled by
       3.78 fF, a quarter of each line. With opposite data the line that must stay high
       follows the neighbour's falling line: on the unshielded core the far column's split
       at SAE at ss fell from 476 to 405 mV and the access at ss rose to 3.765 ns.
     - serious
     - A Metal5 VSS shield at every column edge, tied to the VSS tracks by a bar above the
       blocks (coupling about 0.2 fF).
     - The core's row ``core_read_split`` (``signoff/core.toml``) reads row 12 with opposite
       data in neighbouring columns and holds the smallest split of all sixteen columns at
       the replica's trip at ss (183 mV against 120 mV). ``access`` at ss. Runs now.
   * - 2
     - The sense amplifiers' output tracks of mirrored neighbours run 0.45 um apart on
       Metal4 and couple by 1.56 fF, a third of each output, so an opposite neighbour slows
       the output that must stay high, and Q0 rose 42 ps after Q7.
     - minor
     - The output latch's QL stack and the Q driver's NOR and inverter are wider, and the
       RRBL detector's pull-up is 3.2 um. The tracks themselves are not separated, which
       needs the column redrawn.
     - ``access`` at ss, 3.594 ns with the replica delay's three loads (finding 3).
       Runs now.
   * - 3
     - The drawn RWLB tracks reach the far block about 140 ps after the replica's own RWLB,
       so the replica delay, sized before the core was drawn, gave the far pair more time
       than it needs and the access at ss missed the project's 3.6 ns stretch row.
     - minor
     - The replica delay stage carries three access-device loads instead of four.
     - ``lbl_margin`` (50 samples at ss, sf and fs) and ``sense_margin`` (ss and fs) in CI;
       20 samples at fs and ss gave 215 and 215 mV, mean - 3 sigma. Runs now.
   * - 4
     - The extracted core holds 1,651 couplings between nets of different columns, 1,527
       of them under 0.1 fF (11 of their 302 fF). They join the columns' blocks of the
       circuit matrix, so KLU's fill-in grew from 12,164 entries on the sixteen extracted
       columns to 69,426, the factorisation took 3.8 times as long and a pattern run cost
       19 % more CPU time for 2 to 4 % more iterations.
     - serious
     - ``make extract`` lumps each coupling under 0.1 fF between two columns' own nets to
       VSS on both nets, keeping every net's capacitance and every larger coupling, and the
       macro simulates that netlist (``extracted`` in ``signoff/sram32x8.toml``). The
       fill-in is then 22,530 and the access at ss moves by 0.3 ps.
     - The simulation cost table in the README. Runs now.
