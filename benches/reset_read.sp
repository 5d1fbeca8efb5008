Reset asserted in the middle of a read, then the row read back
.include benches/lib/macro.sp
.include benches/lib/harness.sp
.include benches/stim/reset_read.sp
.include benches/stim/reset_read_preset.sp
.param vdd=1.2

* The array preset replaces the operating point, so every other node starts discharged.
.options klu method=gear
.tran 1n {stim_stop} 0 10n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
run
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
rusage totiter trantime
.endc
.end
