Standby leakage and retention
.include benches/lib/macro.sp
.include benches/lib/harness.sp
.include benches/stim/standby.sp
.include benches/stim/standby_preset.sp
.param vdd=1.32

* The array preset replaces the operating point, so every other node starts discharged.
* The clock stops for microseconds, so the step may grow to 50 ns there.
.options klu method=gear
.tran 1n {stim_stop} 0 50n uic

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.vddp) i(v_vdd)
run
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
wrdata standby.txt v(xdut.vddp) i(v_vdd)
rusage all
.endc
.end
