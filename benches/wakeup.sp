Wake-up from a forced write state of the access timer, then every cell probed and three bytes read back
.include benches/lib/macro.sp
.include benches/lib/harness.sp
.include benches/stim/wakeup.sp
.include benches/stim/wakeup_preset.sp
.param vdd=1.2

* Forced state at the first time point
* The periphery is up and isolated, as after VDDP returns, with the timer busy in a
* write of 0x00 to address 31, whose preset is 0x1f. iso must clear it before it ends.
.ic v(xdut.vddp)={vdd} v(xdut.iso)={vdd}
.ic v(xdut.xcore.xtim.busy)={vdd} v(xdut.xcore.xtim.busyb)=0
.ic v(xdut.xcore.en_l)={vdd} v(xdut.xcore.en_lb)=0 v(xdut.xcore.we_l)={vdd} v(xdut.xcore.we_lb)=0
.ic v(xdut.xcore.a0_l)={vdd} v(xdut.xcore.a0_lb)=0 v(xdut.xcore.a1_l)={vdd} v(xdut.xcore.a1_lb)=0
.ic v(xdut.xcore.a2_l)={vdd} v(xdut.xcore.a2_lb)=0 v(xdut.xcore.a3_l)={vdd} v(xdut.xcore.a3_lb)=0
.ic v(xdut.xcore.a4_l)={vdd} v(xdut.xcore.a4_lb)=0
.ic v(xdut.xcore.d0_l)=0 v(xdut.xcore.d0_lb)={vdd} v(xdut.xcore.d1_l)=0 v(xdut.xcore.d1_lb)={vdd}
.ic v(xdut.xcore.d2_l)=0 v(xdut.xcore.d2_lb)={vdd} v(xdut.xcore.d3_l)=0 v(xdut.xcore.d3_lb)={vdd}
.ic v(xdut.xcore.d4_l)=0 v(xdut.xcore.d4_lb)={vdd} v(xdut.xcore.d5_l)=0 v(xdut.xcore.d5_lb)={vdd}
.ic v(xdut.xcore.d6_l)=0 v(xdut.xcore.d6_lb)={vdd} v(xdut.xcore.d7_l)=0 v(xdut.xcore.d7_lb)={vdd}

* The array preset and the forced state replace the operating point.
.options klu method=gear
.tran 1n {stim_stop} 0 10n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.include benches/stim/wakeup_cells_save.sp
run
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.include benches/stim/wakeup_cells.sp
rusage totiter trantime
.endc
.end
