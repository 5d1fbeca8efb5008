* Standby current of the blocks
* The settled standby is the operating point with the header held off. Its supply current is
* the 16 columns' cell leakage (one slice, m=8), the replica column's, the header's off-current
* into the collapsed periphery and its gate driver's, the Q drivers' and the sequencer's, whose
* flops two edges with SLEEP high then clock into standby.
.include benches/model/harness.sp

* Schedule: from one edge before the end of the wake-up, the edge at 8 ns sees SLEEP and the
* one at 16 ns turns the header off, after which the clock stays low.
.param window_start=1.5u window_stop=2u
v_clk clk_src 0 pwl(0n 0 7.95n 0 8.05n {vdd} 11.95n {vdd} 12.05n 0 15.95n 0
+ 16.05n {vdd} 19.95n {vdd} 20.05n 0)
v_en en_src 0 dc 0
v_we we_src 0 dc 0
v_a0 a0_src 0 dc 0
v_a1 a1_src 0 dc 0
v_a2 a2_src 0 dc 0
v_a3 a3_src 0 dc 0
v_a4 a4_src 0 dc 0
v_d d_src 0 dc 0
v_fast fast_src 0 dc {vdd}
v_sleep sleep_src 0 dc {vdd}
v_rstn rstn_src 0 dc {vdd}

* Hold the header off from the start, so that the operating point is the settled standby.
* The sequencer's own request then drives a copy of the header's input on the drivers' supply.
v_hdr hdr 0 {vdd}
xhdrload hdrn vdrv vdrv 0 header

* Checkerboard, the odd column the inverse of the even
.ic v(xdut.xslice.xeven.xb0_x0_q)={vdd} v(xdut.xslice.xeven.xb0_x0_qb)=0
.ic v(xdut.xslice.xodd.xb0_x0_q)=0 v(xdut.xslice.xodd.xb0_x0_qb)={vdd}
.ic v(xdut.xslice.xeven.xb0_x1_q)=0 v(xdut.xslice.xeven.xb0_x1_qb)={vdd}
.ic v(xdut.xslice.xodd.xb0_x1_q)={vdd} v(xdut.xslice.xodd.xb0_x1_qb)=0
.ic v(xdut.xslice.xeven.xb0_x2_q)={vdd} v(xdut.xslice.xeven.xb0_x2_qb)=0
.ic v(xdut.xslice.xodd.xb0_x2_q)=0 v(xdut.xslice.xodd.xb0_x2_qb)={vdd}
.ic v(xdut.xslice.xeven.xb0_x3_q)=0 v(xdut.xslice.xeven.xb0_x3_qb)={vdd}
.ic v(xdut.xslice.xodd.xb0_x3_q)={vdd} v(xdut.xslice.xodd.xb0_x3_qb)=0
.ic v(xdut.xslice.xeven.xb1_x0_q)={vdd} v(xdut.xslice.xeven.xb1_x0_qb)=0
.ic v(xdut.xslice.xodd.xb1_x0_q)=0 v(xdut.xslice.xodd.xb1_x0_qb)={vdd}
.ic v(xdut.xslice.xeven.xb1_x1_q)=0 v(xdut.xslice.xeven.xb1_x1_qb)={vdd}
.ic v(xdut.xslice.xodd.xb1_x1_q)={vdd} v(xdut.xslice.xodd.xb1_x1_qb)=0
.ic v(xdut.xslice.xeven.xb1_x2_q)={vdd} v(xdut.xslice.xeven.xb1_x2_qb)=0
.ic v(xdut.xslice.xodd.xb1_x2_q)=0 v(xdut.xslice.xodd.xb1_x2_qb)={vdd}
.ic v(xdut.xslice.xeven.xb1_x3_q)=0 v(xdut.xslice.xeven.xb1_x3_qb)={vdd}
.ic v(xdut.xslice.xodd.xb1_x3_q)={vdd} v(xdut.xslice.xodd.xb1_x3_qb)=0
.ic v(xdut.xslice.xeven.xb2_x0_q)={vdd} v(xdut.xslice.xeven.xb2_x0_qb)=0
.ic v(xdut.xslice.xodd.xb2_x0_q)=0 v(xdut.xslice.xodd.xb2_x0_qb)={vdd}
.ic v(xdut.xslice.xeven.xb2_x1_q)=0 v(xdut.xslice.xeven.xb2_x1_qb)={vdd}
.ic v(xdut.xslice.xodd.xb2_x1_q)={vdd} v(xdut.xslice.xodd.xb2_x1_qb)=0
.ic v(xdut.xslice.xeven.xb2_x2_q)={vdd} v(xdut.xslice.xeven.xb2_x2_qb)=0
.ic v(xdut.xslice.xodd.xb2_x2_q)=0 v(xdut.xslice.xodd.xb2_x2_qb)={vdd}
.ic v(xdut.xslice.xeven.xb2_x3_q)=0 v(xdut.xslice.xeven.xb2_x3_qb)={vdd}
.ic v(xdut.xslice.xodd.xb2_x3_q)={vdd} v(xdut.xslice.xodd.xb2_x3_qb)=0
.ic v(xdut.xslice.xeven.xb3_x0_q)={vdd} v(xdut.xslice.xeven.xb3_x0_qb)=0
.ic v(xdut.xslice.xodd.xb3_x0_q)=0 v(xdut.xslice.xodd.xb3_x0_qb)={vdd}
.ic v(xdut.xslice.xeven.xb3_x1_q)=0 v(xdut.xslice.xeven.xb3_x1_qb)={vdd}
.ic v(xdut.xslice.xodd.xb3_x1_q)={vdd} v(xdut.xslice.xodd.xb3_x1_qb)=0
.ic v(xdut.xslice.xeven.xb3_x2_q)={vdd} v(xdut.xslice.xeven.xb3_x2_qb)=0
.ic v(xdut.xslice.xodd.xb3_x2_q)=0 v(xdut.xslice.xodd.xb3_x2_qb)={vdd}
.ic v(xdut.xslice.xeven.xb3_x3_q)=0 v(xdut.xslice.xeven.xb3_x3_qb)={vdd}
.ic v(xdut.xslice.xodd.xb3_x3_q)={vdd} v(xdut.xslice.xodd.xb3_x3_qb)=0

* sequencer one edge before the end of its wake-up
.param start_le=0
.include build/rtl/sram_seq_awake.sp

* The operating point holds the preset nodes, and the transient lets the sequencer's
* stacked nodes settle after its last edge. A 10 TOhm shunt on every node lets the operating
* point converge at ss, where the collapsed periphery leaks a few fA. It adds 0.3 % to the
* current at tt and less at ff.
.options klu method=gear acct noinit rshunt=1e13
.tran 10n {window_stop} 0 50n

.meas tran i_mean avg i(v_vdd) from={window_start} to={window_stop}
.meas tran v_mean avg v(xdut.vddp) from={window_start} to={window_stop}
.meas tran i_standby_ua param='-1e6*i_mean'
.meas tran v_vddp_mv param='1e3*v_mean'
.save i(v_vdd) v(xdut.vddp)

.control
set num_threads=1
set xtrtol=7
.endc
.end
