Write release after the wordline, far row and far column
.include benches/lib/macro.sp
.include benches/lib/harness.sp
.include benches/stim/write_release.sp
.include benches/stim/write_release_preset.sp
.param vdd=1.2

* The array preset replaces the operating point, so every other node starts discharged.
.options klu method=gear
.tran 1n {stim_stop} 0 10n uic

* Release of a written 1 (address 31 bit 7, WBL side)
* The '1' node is pulled down through the access device, WR and WBL only while WL and
* WWL are both still high when WBL returns to 0 V.
.meas tran t_wl_1 when v(xdut.xcore.wl15)={vdd/2} fall=1 td={window_write1_start}
.meas tran t_wwl_1 when v(xdut.xcore.wwl1)={vdd/2} fall=1 td={window_write1_start}
.meas tran t_wbl_1 when v(xdut.xcore.xarr.xcol15_wbl)={vdd/2} fall=1 td={window_write1_start}
.meas tran margin_1 param='t_wbl_1 - min(t_wl_1, t_wwl_1)'
.meas tran node_1 find v(xdut.xcore.xarr.xcol15_xb3_x3_q) at={window_write1_stop - 0.2n}

* Release of a written 0 (WBLB side)
.meas tran t_wl_0 when v(xdut.xcore.wl15)={vdd/2} fall=1 td={window_write2_start}
.meas tran t_wwl_0 when v(xdut.xcore.wwl1)={vdd/2} fall=1 td={window_write2_start}
.meas tran t_wblb_0 when v(xdut.xcore.xarr.xcol15_wblb)={vdd/2} fall=1 td={window_write2_start}
.meas tran margin_0 param='t_wblb_0 - min(t_wl_0, t_wwl_0)'
.meas tran node_0 find v(xdut.xcore.xarr.xcol15_xb3_x3_qb) at={window_write2_stop - 0.2n}

* Figures
.meas tran release_margin_ps param='1e12*min(margin_1, margin_0)'
.meas tran written_node_v param='min(node_1, node_0)'

.save v(xdut.xcore.wl15) v(xdut.xcore.wwl1) v(xdut.xcore.xarr.xcol15_wbl) v(xdut.xcore.xarr.xcol15_wblb)
+ v(xdut.xcore.xarr.xcol15_xb3_x3_q) v(xdut.xcore.xarr.xcol15_xb3_x3_qb)

.control
set num_threads=1
.endc
.end
