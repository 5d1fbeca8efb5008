Access time, fast mode, farthest row and column
.include benches/lib/macro.sp
.include benches/lib/harness.sp
.include benches/stim/access.sp
.include benches/stim/access_preset.sp
.param vdd=1.2

* The array preset replaces the operating point, so every other node starts discharged.
.options klu method=gear acct
.tran 1n {stim_stop} 0 10n uic

* clock to each Q bit, reading 0xFF and then 0x00
.meas tran rise_q0 trig v(clk) val={vdd/2} td={window_read1_start-1n} rise=1 targ v(q0) val={vdd/2} td={window_read1_start} rise=1
.meas tran fall_q0 trig v(clk) val={vdd/2} td={window_read2_start-1n} rise=1 targ v(q0) val={vdd/2} td={window_read2_start} fall=1
.meas tran rise_q1 trig v(clk) val={vdd/2} td={window_read1_start-1n} rise=1 targ v(q1) val={vdd/2} td={window_read1_start} rise=1
.meas tran fall_q1 trig v(clk) val={vdd/2} td={window_read2_start-1n} rise=1 targ v(q1) val={vdd/2} td={window_read2_start} fall=1
.meas tran rise_q2 trig v(clk) val={vdd/2} td={window_read1_start-1n} rise=1 targ v(q2) val={vdd/2} td={window_read1_start} rise=1
.meas tran fall_q2 trig v(clk) val={vdd/2} td={window_read2_start-1n} rise=1 targ v(q2) val={vdd/2} td={window_read2_start} fall=1
.meas tran rise_q3 trig v(clk) val={vdd/2} td={window_read1_start-1n} rise=1 targ v(q3) val={vdd/2} td={window_read1_start} rise=1
.meas tran fall_q3 trig v(clk) val={vdd/2} td={window_read2_start-1n} rise=1 targ v(q3) val={vdd/2} td={window_read2_start} fall=1
.meas tran rise_q4 trig v(clk) val={vdd/2} td={window_read1_start-1n} rise=1 targ v(q4) val={vdd/2} td={window_read1_start} rise=1
.meas tran fall_q4 trig v(clk) val={vdd/2} td={window_read2_start-1n} rise=1 targ v(q4) val={vdd/2} td={window_read2_start} fall=1
.meas tran rise_q5 trig v(clk) val={vdd/2} td={window_read1_start-1n} rise=1 targ v(q5) val={vdd/2} td={window_read1_start} rise=1
.meas tran fall_q5 trig v(clk) val={vdd/2} td={window_read2_start-1n} rise=1 targ v(q5) val={vdd/2} td={window_read2_start} fall=1
.meas tran rise_q6 trig v(clk) val={vdd/2} td={window_read1_start-1n} rise=1 targ v(q6) val={vdd/2} td={window_read1_start} rise=1
.meas tran fall_q6 trig v(clk) val={vdd/2} td={window_read2_start-1n} rise=1 targ v(q6) val={vdd/2} td={window_read2_start} fall=1
.meas tran rise_q7 trig v(clk) val={vdd/2} td={window_read1_start-1n} rise=1 targ v(q7) val={vdd/2} td={window_read1_start} rise=1
.meas tran fall_q7 trig v(clk) val={vdd/2} td={window_read2_start-1n} rise=1 targ v(q7) val={vdd/2} td={window_read2_start} fall=1
.meas tran t_access_ns param='1e9*max(max(max(max(rise_q0,rise_q1),max(rise_q2,rise_q3)),max(max(rise_q4,rise_q5),max(rise_q6,rise_q7))),max(max(max(fall_q0,fall_q1),max(fall_q2,fall_q3)),max(max(fall_q4,fall_q5),max(fall_q6,fall_q7))))'

* replica delay, wordline high to the read wordline of the addressed block
.meas tran wl_to_rwlb trig v(xdut.xcore.rwl) val={vdd/2} td={window_read1_start} rise=1 targ v(xdut.xcore.rwlb3_1) val={vdd/2} td={window_read1_start} fall=1
.meas tran t_wl_to_rwlb_ns param='1e9*wl_to_rwlb'

* stages of the first read (row 15, odd half), split taken in column 1
.meas tran t_clk when v(clk)={vdd/2} td={window_read1_start-1n} rise=1
.meas tran t_blk when v(xdut.xcore.blk3)={vdd/2} td={window_read1_start} fall=1
.meas tran t_wl when v(xdut.xcore.wl15)={vdd/2} td={window_read1_start} rise=1
.meas tran t_rwl when v(xdut.xcore.rwl)={vdd/2} td={window_read1_start} rise=1
.meas tran t_rwlb when v(xdut.xcore.rwlb3_1)={vdd/2} td={window_read1_start} fall=1
.meas tran t_rrbl when v(xdut.xcore.rrbl)={vdd/2} td={window_read1_start} fall=1
.meas tran t_sae when v(xdut.xcore.sae1)={vdd/2} td={window_read1_start} rise=1
.meas tran t_son when v(xdut.xcore.son15)={vdd/2} td={window_read1_start} fall=1
.meas tran lbl_at_rwlb find v(xdut.xcore.xarr.xcol1_xb3_lbl) when v(xdut.xcore.rwlb3_1)={vdd/2} td={window_read1_start} fall=1
.meas tran lblb_at_rwlb find v(xdut.xcore.xarr.xcol1_xb3_lblb) when v(xdut.xcore.rwlb3_1)={vdd/2} td={window_read1_start} fall=1
.meas tran rbl_at_sae find v(xdut.xcore.xarr.xcol1_rbl) when v(xdut.xcore.sae1)={vdd/2} td={window_read1_start} rise=1
.meas tran rblb_at_sae find v(xdut.xcore.xarr.xcol1_rblb) when v(xdut.xcore.sae1)={vdd/2} td={window_read1_start} rise=1
.meas tran stage_blk_ns param='1e9*(t_blk-t_clk)'
.meas tran stage_wl_ns param='1e9*(t_wl-t_clk)'
.meas tran stage_rwl_ns param='1e9*(t_rwl-t_clk)'
.meas tran stage_rrbl_ns param='1e9*(t_rrbl-t_rwlb)'
.meas tran stage_sae_ns param='1e9*(t_sae-t_rrbl)'
.meas tran stage_son_ns param='1e9*(t_son-t_sae)'
.meas tran stage_q_ns param='t_access_ns-1e9*(t_son-t_clk)'
.meas tran lbl_split_mv param='1e3*abs(lbl_at_rwlb-lblb_at_rwlb)'
.meas tran rbl_split_mv param='1e3*abs(rbl_at_sae-rblb_at_sae)'

* read bitline split of column 15 as SAE crosses half supply, the smaller of the two reads
.meas tran rbl_read1 find v(xdut.xcore.xarr.xcol15_rbl) when v(xdut.xcore.sae1)={vdd/2} td={window_read1_start} rise=1
.meas tran rblb_read1 find v(xdut.xcore.xarr.xcol15_rblb) when v(xdut.xcore.sae1)={vdd/2} td={window_read1_start} rise=1
.meas tran rbl_read2 find v(xdut.xcore.xarr.xcol15_rbl) when v(xdut.xcore.sae1)={vdd/2} td={window_read2_start} rise=1
.meas tran rblb_read2 find v(xdut.xcore.xarr.xcol15_rblb) when v(xdut.xcore.sae1)={vdd/2} td={window_read2_start} rise=1
.meas tran split_one_mv param='1000*(rbl_read1-rblb_read1)'
.meas tran split_zero_mv param='1000*(rblb_read2-rbl_read2)'
.meas tran split_at_sae_mv param='min(split_one_mv,split_zero_mv)'

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xcore.rwl) v(xdut.xcore.rwlb3_1)
+ v(xdut.xcore.blk3) v(xdut.xcore.wl15) v(xdut.xcore.rrbl) v(xdut.xcore.sae1) v(xdut.xcore.son15)
+ v(xdut.xcore.xarr.xcol1_xb3_lbl) v(xdut.xcore.xarr.xcol1_xb3_lblb) v(xdut.xcore.xarr.xcol1_rbl) v(xdut.xcore.xarr.xcol1_rblb)
+ v(xdut.xcore.xarr.xcol15_rbl) v(xdut.xcore.xarr.xcol15_rblb)

.control
set num_threads=1
set xtrtol=7
.endc
.end
