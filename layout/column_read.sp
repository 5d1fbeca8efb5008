Read delay of the drawn column

* The header drops VDDP by up to 40 mV on average in fast mode.
.param vddp_drop = 0.04
.param edge = 50p
.param t_release = 1n
.param t_wl = 1.3n
.param t_rwlb = 1.8n
.param t_sae = 2.6n
.param t_stop = 4n
.param split = 0.12
.csparam supply = {vdd}

* Supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd - vddp_drop}
vdrive vdrive 0 {vdd}

* Controls of a read in the block farthest from the sense amplifier, row 12
vpch pch_in 0 pwl(0 0 {t_release} 0 {t_release + edge} {vdd})
vblk blk_in 0 pwl(0 {vdd} {t_release} {vdd} {t_release + edge} 0)
vwl wl_in 0 pwl(0 0 {t_wl} 0 {t_wl + edge} {vdd})
vrwlb rwlb_in 0 pwl(0 {vdd} {t_rwlb} {vdd} {t_rwlb + edge} 0)
vsae sae_in 0 pwl(0 0 {t_sae} 0 {t_sae + edge} {vdd})
vhigh high 0 {vdd}
xpch pchb pch_in vdrive 0 sg13g2_buf_2
xblk3 blk3 blk_in vdrive 0 sg13g2_buf_2
xwl12 wl12 wl_in vdrive 0 sg13g2_buf_2
xrwlb3 rwlb3 rwlb_in vdrive 0 sg13g2_buf_2
xsae sae sae_in vdrive 0 sg13g2_buf_2

* Idle controls held by their drivers: wordlines, write path, the other blocks
xwloff wloff 0 vdrive 0 sg13g2_buf_2
xblkon blkon high vdrive 0 sg13g2_buf_2
xrwlbon rwlbon high vdrive 0 sg13g2_buf_2
xwwl wwl 0 vdrive 0 sg13g2_buf_2
xwen wen 0 vdrive 0 sg13g2_buf_2
xd d 0 vdrive 0 sg13g2_buf_2

xdut wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wl12 wloff wloff wloff
+ blkon blkon blkon blk3 rwlbon rwlbon rwlbon rwlb3
+ wwl pchb wen d sae sop son vdd vddp 0 column

* Load the latch outputs with the byte select that follows
xloadp sopb sop vdrive 0 sg13g2_inv_1
xloadn sonb son vdrive 0 sg13g2_inv_1

* Store 1 in the read cell and 0 in the rest of its block
.ic v(xdut.xb3.x0.q)={vdd} v(xdut.xb3.x0.qb)=0
.ic v(xdut.xb3.x1.q)=0 v(xdut.xb3.x1.qb)={vdd}
.ic v(xdut.xb3.x2.q)=0 v(xdut.xb3.x2.qb)={vdd}
.ic v(xdut.xb3.x3.q)=0 v(xdut.xb3.x3.qb)={vdd}
.save v(rwlb3) v(sae) v(sop) v(son) v(xdut.rbl) v(xdut.rblb)
.tran 5p {t_stop}

* RWLB fall at the column's pin to a read bitline split of 120 mV
.control
run
let rbl_split = v(xdut.rbl) - v(xdut.rblb)
meas tran t_fall when v(rwlb3)=$&supply/2 fall=1
meas tran t_split when rbl_split=0.12 rise=1
meas tran sop_end find v(sop) at=3.9n
let t_read_ns = 1e9 * (t_split - t_fall)
print t_read_ns
if sop_end < $&supply / 2
  echo "column_read: the latch resolved the wrong way"
  quit 1
end
.endc
