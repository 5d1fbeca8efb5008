* Read energy of the blocks
* e_columns_pj is the column supply energy and e_fixed_pj the rest of the macro's, as in the
* energy bench. Both come from the whole shared periphery, sequencer and header with one bit
* slice standing for all eight (m=8), as the mean of two reads of one row, in fast mode
* (le = 0) or low-energy mode (le = 1), both at 8 ns cycles.
.include benches/model/harness.sp

* Schedule: wake-up edge at 8 ns, reads of bytes 1 and 0 at 16 and 24 ns. Row 0 holds 1 in
* the odd and 0 in the even column of the slice, so Q rises at the first read and falls at
* the second, as every bit does at each read of the energy bench.
.param le=0
.param window_start=16n window_stop=32n
v_clk clk_src 0 pwl(0n 0 7.95n 0 8.05n {vdd} 11.95n {vdd} 12.05n 0 15.95n 0
+ 16.05n {vdd} 19.95n {vdd} 20.05n 0 23.95n 0 24.05n {vdd} 27.95n {vdd} 28.05n 0)
v_en en_src 0 pwl(0n 0 11.95n 0 12.05n {vdd} 27.95n {vdd} 28.05n 0)
v_we we_src 0 dc 0
v_a0 a0_src 0 pwl(0n {vdd} 19.95n {vdd} 20.05n 0)
v_a1 a1_src 0 dc 0
v_a2 a2_src 0 dc 0
v_a3 a3_src 0 dc 0
v_a4 a4_src 0 dc 0
v_d d_src 0 dc 0
v_fast fast_src 0 dc {vdd*(1-le)}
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
.ic v(xdut.xslice.xodd.xb0_x0_q)={vdd} v(xdut.xslice.xodd.xb0_x0_qb)=0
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
.param start_le={le}
.include build/rtl/sram_seq_awake.sp

.save i(v_vdd) i(v.xdut.v_col)

* The preset replaces the operating point, so every other node starts discharged.
.options klu method=gear acct
.tran 1n {window_stop} 0 10n uic

* supply energy of a read in pJ
.meas tran q_read integ i(v_vdd) from={window_start} to={window_stop}
.meas tran q_columns integ i(v.xdut.v_col) from={window_start} to={window_stop}
.meas tran e_columns_pj param='1e12*vdd*q_columns/2'
.meas tran e_fixed_pj param='-1e12*vdd*q_read/2-e_columns_pj'

.control
set num_threads=1
set xtrtol=7
.endc
.end
