Read split of the drawn core's farthest column at the replica's trip

* The header drops VDDP by up to 40 mV on average in fast mode.
.param vddp_drop = 0.04
.param edge = 50p
.param t_release = 1n
.param t_wl = 1.3n
.param t_rwlb = 1.8n
.param t_stop = 3.5n
.csparam supply = {vdd}

* Supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd - vddp_drop}
vdrive vdrive 0 {vdd}
vhigh high 0 {vdd}

* Controls of a fast-mode read of row 12, in the block farthest from the sense amplifiers
* Kit buffers stronger than the macro's drivers drive the pins, so the row judges the core alone.
vpch pch_in 0 pwl(0 0 {t_release} 0 {t_release + edge} {vdd})
vblk blk_in 0 pwl(0 {vdd} {t_release} {vdd} {t_release + edge} 0)
vwl wl_in 0 pwl(0 0 {t_wl} 0 {t_wl + edge} {vdd})
vrwlb rwlb_in 0 pwl(0 {vdd} {t_rwlb} {vdd} {t_rwlb + edge} 0)
xpch0 pchb0 pch_in vdrive 0 sg13g2_buf_8
xpch1 pchb1 pch_in vdrive 0 sg13g2_buf_8
xrpch rpchb pch_in vdrive 0 sg13g2_buf_8
xblk3 blk3 blk_in vdrive 0 sg13g2_buf_8
xwl12 wl12 wl_in vdrive 0 sg13g2_buf_8
xrwlb0 rwlb3_0 rwlb_in vdrive 0 sg13g2_buf_8
xrwlb1 rwlb3_1 rwlb_in vdrive 0 sg13g2_buf_8
xrwlbr rwlbr3 rwlb_in vdrive 0 sg13g2_buf_8

* Idle controls held by their drivers: wordlines, write path, sense enables, the other blocks
xwloff wloff 0 vdrive 0 sg13g2_buf_8
xblkon blkon high vdrive 0 sg13g2_buf_8
xrwlbon rwlbon high vdrive 0 sg13g2_buf_8
xwwl wwl 0 vdrive 0 sg13g2_buf_2
xwen wen 0 vdrive 0 sg13g2_buf_2
xsae sae 0 vdrive 0 sg13g2_buf_2
xd d 0 vdrive 0 sg13g2_buf_2

xdut wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wl12 wloff wloff wloff
+ blkon blkon blkon blk3 rwlbon rwlbon rwlbon rwlb3_0 rwlbon rwlbon rwlbon rwlb3_1 rwlbon rwlbon rwlbon rwlbr3
+ wwl wwl pchb0 pchb1 wen wen sae sae rpchb rrbl d d d d d d d d
+ sop0 son0 sop1 son1 sop2 son2 sop3 son3 sop4 son4 sop5 son5 sop6 son6 sop7 son7 sop8 son8 sop9 son9 sop10 son10 sop11 son11 sop12 son12 sop13 son13 sop14 son14 sop15 son15
+ vdd vddp vddp 0 array

* Load the latch outputs with the byte select and RRBL with the timer's detector
xlp0 sopb0 sop0 vdrive 0 sg13g2_inv_1
xln0 sonb0 son0 vdrive 0 sg13g2_inv_1
xlp1 sopb1 sop1 vdrive 0 sg13g2_inv_1
xln1 sonb1 son1 vdrive 0 sg13g2_inv_1
xlp2 sopb2 sop2 vdrive 0 sg13g2_inv_1
xln2 sonb2 son2 vdrive 0 sg13g2_inv_1
xlp3 sopb3 sop3 vdrive 0 sg13g2_inv_1
xln3 sonb3 son3 vdrive 0 sg13g2_inv_1
xlp4 sopb4 sop4 vdrive 0 sg13g2_inv_1
xln4 sonb4 son4 vdrive 0 sg13g2_inv_1
xlp5 sopb5 sop5 vdrive 0 sg13g2_inv_1
xln5 sonb5 son5 vdrive 0 sg13g2_inv_1
xlp6 sopb6 sop6 vdrive 0 sg13g2_inv_1
xln6 sonb6 son6 vdrive 0 sg13g2_inv_1
xlp7 sopb7 sop7 vdrive 0 sg13g2_inv_1
xln7 sonb7 son7 vdrive 0 sg13g2_inv_1
xlp8 sopb8 sop8 vdrive 0 sg13g2_inv_1
xln8 sonb8 son8 vdrive 0 sg13g2_inv_1
xlp9 sopb9 sop9 vdrive 0 sg13g2_inv_1
xln9 sonb9 son9 vdrive 0 sg13g2_inv_1
xlp10 sopb10 sop10 vdrive 0 sg13g2_inv_1
xln10 sonb10 son10 vdrive 0 sg13g2_inv_1
xlp11 sopb11 sop11 vdrive 0 sg13g2_inv_1
xln11 sonb11 son11 vdrive 0 sg13g2_inv_1
xlp12 sopb12 sop12 vdrive 0 sg13g2_inv_1
xln12 sonb12 son12 vdrive 0 sg13g2_inv_1
xlp13 sopb13 sop13 vdrive 0 sg13g2_inv_1
xln13 sonb13 son13 vdrive 0 sg13g2_inv_1
xlp14 sopb14 sop14 vdrive 0 sg13g2_inv_1
xln14 sonb14 son14 vdrive 0 sg13g2_inv_1
xlp15 sopb15 sop15 vdrive 0 sg13g2_inv_1
xln15 sonb15 son15 vdrive 0 sg13g2_inv_1
xdet rrblb rrbl vdrive 0 sg13g2_inv_2

.include layout/core_read_preset.sp
.save v(rwlb3_1) v(rrbl)
+ v(xdut.xcol0.rbl) v(xdut.xcol0.rblb) v(xdut.xcol1.rbl) v(xdut.xcol1.rblb) v(xdut.xcol2.rbl)
+ v(xdut.xcol2.rblb) v(xdut.xcol3.rbl) v(xdut.xcol3.rblb) v(xdut.xcol4.rbl) v(xdut.xcol4.rblb)
+ v(xdut.xcol5.rbl) v(xdut.xcol5.rblb) v(xdut.xcol6.rbl) v(xdut.xcol6.rblb) v(xdut.xcol7.rbl)
+ v(xdut.xcol7.rblb) v(xdut.xcol8.rbl) v(xdut.xcol8.rblb) v(xdut.xcol9.rbl) v(xdut.xcol9.rblb)
+ v(xdut.xcol10.rbl) v(xdut.xcol10.rblb) v(xdut.xcol11.rbl) v(xdut.xcol11.rblb) v(xdut.xcol12.rbl)
+ v(xdut.xcol12.rblb) v(xdut.xcol13.rbl) v(xdut.xcol13.rblb) v(xdut.xcol14.rbl) v(xdut.xcol14.rblb)
+ v(xdut.xcol15.rbl) v(xdut.xcol15.rblb)
.tran 5p {t_stop}

* Split of every column when RRBL crosses half supply, positive for the value read;
* even columns read 1 (RBLB falls), odd columns 0 (RBL falls)
.control
run
meas tran t_fall when v(rwlb3_1)=$&supply/2 fall=1
meas tran t_trip when v(rrbl)=$&supply/2 fall=1
let difference0 = v(xdut.xcol0.rbl) - v(xdut.xcol0.rblb)
meas tran split0 find difference0 at=t_trip
let difference1 = v(xdut.xcol1.rblb) - v(xdut.xcol1.rbl)
meas tran split1 find difference1 at=t_trip
let difference2 = v(xdut.xcol2.rbl) - v(xdut.xcol2.rblb)
meas tran split2 find difference2 at=t_trip
let difference3 = v(xdut.xcol3.rblb) - v(xdut.xcol3.rbl)
meas tran split3 find difference3 at=t_trip
let difference4 = v(xdut.xcol4.rbl) - v(xdut.xcol4.rblb)
meas tran split4 find difference4 at=t_trip
let difference5 = v(xdut.xcol5.rblb) - v(xdut.xcol5.rbl)
meas tran split5 find difference5 at=t_trip
let difference6 = v(xdut.xcol6.rbl) - v(xdut.xcol6.rblb)
meas tran split6 find difference6 at=t_trip
let difference7 = v(xdut.xcol7.rblb) - v(xdut.xcol7.rbl)
meas tran split7 find difference7 at=t_trip
let difference8 = v(xdut.xcol8.rbl) - v(xdut.xcol8.rblb)
meas tran split8 find difference8 at=t_trip
let difference9 = v(xdut.xcol9.rblb) - v(xdut.xcol9.rbl)
meas tran split9 find difference9 at=t_trip
let difference10 = v(xdut.xcol10.rbl) - v(xdut.xcol10.rblb)
meas tran split10 find difference10 at=t_trip
let difference11 = v(xdut.xcol11.rblb) - v(xdut.xcol11.rbl)
meas tran split11 find difference11 at=t_trip
let difference12 = v(xdut.xcol12.rbl) - v(xdut.xcol12.rblb)
meas tran split12 find difference12 at=t_trip
let difference13 = v(xdut.xcol13.rblb) - v(xdut.xcol13.rbl)
meas tran split13 find difference13 at=t_trip
let difference14 = v(xdut.xcol14.rbl) - v(xdut.xcol14.rblb)
meas tran split14 find difference14 at=t_trip
let difference15 = v(xdut.xcol15.rblb) - v(xdut.xcol15.rbl)
meas tran split15 find difference15 at=t_trip

* Take the worst column
let worst = split0
let worst_column = 0
if split1 < worst
  let worst = split1
  let worst_column = 1
end
if split2 < worst
  let worst = split2
  let worst_column = 2
end
if split3 < worst
  let worst = split3
  let worst_column = 3
end
if split4 < worst
  let worst = split4
  let worst_column = 4
end
if split5 < worst
  let worst = split5
  let worst_column = 5
end
if split6 < worst
  let worst = split6
  let worst_column = 6
end
if split7 < worst
  let worst = split7
  let worst_column = 7
end
if split8 < worst
  let worst = split8
  let worst_column = 8
end
if split9 < worst
  let worst = split9
  let worst_column = 9
end
if split10 < worst
  let worst = split10
  let worst_column = 10
end
if split11 < worst
  let worst = split11
  let worst_column = 11
end
if split12 < worst
  let worst = split12
  let worst_column = 12
end
if split13 < worst
  let worst = split13
  let worst_column = 13
end
if split14 < worst
  let worst = split14
  let worst_column = 14
end
if split15 < worst
  let worst = split15
  let worst_column = 15
end
let split_at_trip_mv = 1000 * worst
let far_split_at_trip_mv = 1000 * split15
let t_replica_ns = 1e9 * (t_trip - t_fall)
print split_at_trip_mv worst_column far_split_at_trip_mv t_replica_ns
.endc
