Bitline write margin of a bitcell

.include cells/levels/lblock.sp

.param vdd = 1.2
* The header drops VDDP by up to 40 mV on average in fast mode, which lowers the wordline.
.param vddp_drop = 0.04
.param wbl_level = 0
* Write pulse width. Replace it by the macro's measured pulse at each corner.
.param wl_pulse = 1.0n
.param t_wl_rise = 0.2n
.param t_wl_fall = {t_wl_rise+wl_pulse}
.param t_check = {t_wl_fall + 0.5n}
.param edge = 20p
.csparam check_time = {t_check}
.csparam supply = {vdd}

* Supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd - vddp_drop}
vdrive vdrive 0 {vdd}

* Drive a write of 0 into q with WBLB high
vwlb wlb_in 0 pwl(0 {vdd} {t_wl_rise} {vdd} {t_wl_rise + edge} 0 {t_wl_fall} 0 {t_wl_fall + edge} {vdd})
vhigh high 0 {vdd}
xblk blk 0 vdrive 0 sg13g2_buf_2
xwlb wlb wlb_in vdrive 0 sg13g2_buf_2
xiso iso 0 vdrive 0 sg13g2_buf_2
xwwl wwl high vdrive 0 sg13g2_buf_2
xrwlb rwlb high vdrive 0 sg13g2_buf_2
xwblb wblb high vdrive 0 sg13g2_buf_2
xrbl rbl high vdrive 0 sg13g2_buf_2
xrblb rblb high vdrive 0 sg13g2_buf_2
xdriver wlb iso wl vddp 0 wl_driver

* Hold WBL at the level under test
vwbl wbl 0 {wbl_level}

* Load the wordline with the access gates of the other 16 columns and 51 um of wire
xrow wl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=32
cwl wl 0 10f

* Load the write and read bitlines with four blocks of wire
cwbl wbl 0 10f
cwblb wblb 0 10f
crbl rbl 0 20f
crblb rblb 0 20f

xblock wl 0 0 0 wbl wblb rbl rblb blk wwl rwlb vdd vddp 0 lblock

* Store 1 in x0 and 0 in the others
.ic v(xblock.x0.q)={vdd} v(xblock.x0.qb)=0
.ic v(xblock.x1.q)=0 v(xblock.x1.qb)={vdd}
.ic v(xblock.x2.q)=0 v(xblock.x2.qb)={vdd}
.ic v(xblock.x3.q)=0 v(xblock.x3.qb)={vdd}
.save v(xblock.x0.q) v(xblock.x0.qb)
.tran 0.1n {t_check + 0.1n}

* Find the highest WBL level that still writes 0 into q within the pulse
.control
set bisect_param = wbl_level
set bisect_low = -0.2
set bisect_high = "$&supply"
set bisect_steps = 8
set bisect_trial = "v(xblock.x0.qb) - v(xblock.x0.q)"
set bisect_at = "$&check_time"
.endc
.include benches/bisect.ctl
.control
let wm_mv = 1000 * $bisect_result
print wm_mv
.endc
