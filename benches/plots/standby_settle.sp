Standby current with a long clock stop
.include benches/lib/macro.sp
.include benches/lib/harness.sp
.include benches/plots/stim/standby_settle.sp
.include benches/plots/stim/standby_settle_preset.sp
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
save v(xdut.vddp) i(v_vdd)
run
wrdata standby.txt v(xdut.vddp) i(v_vdd)
rusage all
.endc
.end
