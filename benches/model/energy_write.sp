* Write energy of the blocks
* The macro's supply energy of a write comes from the whole shared periphery, sequencer and
* header with one bit slice standing for all eight (m=8). The data latches capture the byte
* before the write's edge, outside the window.
.include benches/model/harness.sp

* Schedule: wake-up edge at 8 ns, write of 1 to every bit of byte 1 at 16 ns, against the 0
* that row 0 holds in both columns of the slice.
.param window_start=16n window_stop=24n
v_clk clk_src 0 pwl(0n 0 7.95n 0 8.05n {vdd} 11.95n {vdd} 12.05n 0 15.95n 0
+ 16.05n {vdd} 19.95n {vdd} 20.05n 0)
v_en en_src 0 pwl(0n 0 11.95n 0 12.05n {vdd} 19.95n {vdd} 20.05n 0)
v_we we_src 0 pwl(0n 0 11.95n 0 12.05n {vdd} 19.95n {vdd} 20.05n 0)
v_a0 a0_src 0 dc {vdd}
v_a1 a1_src 0 dc 0
v_a2 a2_src 0 dc 0
v_a3 a3_src 0 dc 0
v_a4 a4_src 0 dc 0
v_d d_src 0 dc {vdd}
v_fast fast_src 0 dc {vdd}
v_sleep sleep_src 0 dc 0
v_rstn rstn_src 0 dc {vdd}

* header switched by the sequencer, as in the macro
v_hdr hdr hdrn 0

* Step bound while the discharged periphery settles, as in the macro's harness
v_settle settle 0 pwl(0n 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 2.25n 0
+ 2.5n 0 2.75n 0 3n 0 3.25n 0 3.5n 0 3.75n 0 4n 0 4.25n 0 4.5n 0 4.75n 0
+ 5n 0 5.25n 0 5.5n 0 5.75n 0 6n 0)

* Row 0 as above, every other row 1 in the even and 0 in the odd column
.ic v(xdut.xslice.xeven.xb0_x0_q)=0 v(xdut.xslice.xeven.xb0_x0_qb)={vdd}
.ic v(xdut.xslice.xodd.xb0_x0_q)=0 v(xdut.xslice.xodd.xb0_x0_qb)={vdd}
.ic v(xdut.xslice.xeven.xb0_x1_q)={vdd} v(xdut.xslice.xeven.xb0_x1_qb)=0
.ic v(xdut.xslice.xodd.xb0_x1_q)=0 v(xdut.xslice.xodd.xb0_x1_qb)={vdd}
.ic v(xdut.xslice.xeven.xb0_x2_q)={vdd} v(xdut.xslice.xeven.xb0_x2_qb)=0
.ic v(xdut.xslice.xodd.xb0_x2_q)=0 v(xdut.xslice.xodd.xb0_x2_qb)={vdd}
.ic v(xdut.xslice.xeven.xb0_x3_q)={vdd} v(xdut.xslice.xeven.xb0_x3_qb)=0
.ic v(xdut.xslice.xodd.xb0_x3_q)=0 v(xdut.xslice.xodd.xb0_x3_qb)={vdd}
.ic v(xdut.xslice.xeven.xb1_x0_q)={vdd} v(xdut.xslice.xeven.xb1_x0_qb)=0
.ic v(xdut.xslice.xodd.xb1_x0_q)=0 v(xdut.xslice.xodd.xb1_x0_qb)={vdd}
.ic v(xdut.xslice.xeven.xb1_x1_q)={vdd} v(xdut.xslice.xeven.xb1_x1_qb)=0
.ic v(xdut.xslice.xodd.xb1_x1_q)=0 v(xdut.xslice.xodd.xb1_x1_qb)={vdd}
.ic v(xdut.xslice.xeven.xb1_x2_q)={vdd} v(xdut.xslice.xeven.xb1_x2_qb)=0
.ic v(xdut.xslice.xodd.xb1_x2_q)=0 v(xdut.xslice.xodd.xb1_x2_qb)={vdd}
.ic v(xdut.xslice.xeven.xb1_x3_q)={vdd} v(xdut.xslice.xeven.xb1_x3_qb)=0
.ic v(xdut.xslice.xodd.xb1_x3_q)=0 v(xdut.xslice.xodd.xb1_x3_qb)={vdd}
.ic v(xdut.xslice.xeven.xb2_x0_q)={vdd} v(xdut.xslice.xeven.xb2_x0_qb)=0
.ic v(xdut.xslice.xodd.xb2_x0_q)=0 v(xdut.xslice.xodd.xb2_x0_qb)={vdd}
.ic v(xdut.xslice.xeven.xb2_x1_q)={vdd} v(xdut.xslice.xeven.xb2_x1_qb)=0
.ic v(xdut.xslice.xodd.xb2_x1_q)=0 v(xdut.xslice.xodd.xb2_x1_qb)={vdd}
.ic v(xdut.xslice.xeven.xb2_x2_q)={vdd} v(xdut.xslice.xeven.xb2_x2_qb)=0
.ic v(xdut.xslice.xodd.xb2_x2_q)=0 v(xdut.xslice.xodd.xb2_x2_qb)={vdd}
.ic v(xdut.xslice.xeven.xb2_x3_q)={vdd} v(xdut.xslice.xeven.xb2_x3_qb)=0
.ic v(xdut.xslice.xodd.xb2_x3_q)=0 v(xdut.xslice.xodd.xb2_x3_qb)={vdd}
.ic v(xdut.xslice.xeven.xb3_x0_q)={vdd} v(xdut.xslice.xeven.xb3_x0_qb)=0
.ic v(xdut.xslice.xodd.xb3_x0_q)=0 v(xdut.xslice.xodd.xb3_x0_qb)={vdd}
.ic v(xdut.xslice.xeven.xb3_x1_q)={vdd} v(xdut.xslice.xeven.xb3_x1_qb)=0
.ic v(xdut.xslice.xodd.xb3_x1_q)=0 v(xdut.xslice.xodd.xb3_x1_qb)={vdd}
.ic v(xdut.xslice.xeven.xb3_x2_q)={vdd} v(xdut.xslice.xeven.xb3_x2_qb)=0
.ic v(xdut.xslice.xodd.xb3_x2_q)=0 v(xdut.xslice.xodd.xb3_x2_qb)={vdd}
.ic v(xdut.xslice.xeven.xb3_x3_q)={vdd} v(xdut.xslice.xeven.xb3_x3_qb)=0
.ic v(xdut.xslice.xodd.xb3_x3_q)=0 v(xdut.xslice.xodd.xb3_x3_qb)={vdd}

* capture latches leaning to their cleared state
.ic v(xdut.en_lb)=0.005 v(xdut.we_lb)=0.005 v(xdut.xslice.d_lb)=0.005
.ic v(xdut.a0_lb)=0.005 v(xdut.a1_lb)=0.005 v(xdut.a2_lb)=0.005 v(xdut.a3_lb)=0.005 v(xdut.a4_lb)=0.005

* sequencer one edge before the end of its wake-up
.param start_le=0
.include build/rtl/sram_seq_awake.sp

.save i(v_vdd)

* The preset replaces the operating point, so every other node starts discharged.
.options klu method=gear acct
.tran 1n {window_stop} 0 10n uic

* supply energy of the write in pJ
.meas tran q_write integ i(v_vdd) from={window_start} to={window_stop}
.meas tran e_write_pj param='-1e12*vdd*q_write'

.control
set num_threads=1
set xtrtol=7
.endc
.end
