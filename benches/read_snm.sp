Read noise margin of a bitcell

.include cells/levels/lblock.sp

.param vdd = 1.2
.param vn = 0
* Read wordline pulse and its delay to RWLB, as the whole macro's access bench gives them at ss
* (row 15, block row 3, with the one-stage replica delay)
.param wl_pulse = 2.0n
.param rwlb_delay = 0.68n
.param t_blk_fall = 0.1n
.param t_wl_rise = 0.4n
.param t_wl_fall = {t_wl_rise+wl_pulse}
.param t_rwlb_fall = {t_wl_rise+rwlb_delay}
.param t_blk_rise = {t_wl_fall + 0.3n}
.param t_check = {t_wl_fall + 0.6n}
.param edge = 20p
.csparam check_time = {t_check}

.include benches/lib/snm_block.sp

* Supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vdrive vdrive 0 {vdd}

* Drive the block as the read one: BLK low, WL up, then RWLB low until BLK returns
vblk blk_in 0 pwl(0 {vdd} {t_blk_fall} {vdd} {t_blk_fall + edge} 0 {t_blk_rise} 0 {t_blk_rise + edge} {vdd})
vwlb wlb_in 0 pwl(0 {vdd} {t_wl_rise} {vdd} {t_wl_rise + edge} 0 {t_wl_fall} 0 {t_wl_fall + edge} {vdd})
vhigh high 0 {vdd}
xblk blk blk_in vdrive 0 sg13g2_buf_2
xwlb wlb wlb_in vdrive 0 sg13g2_buf_2
xiso iso 0 vdrive 0 sg13g2_buf_2
xwwl wwl 0 vdrive 0 sg13g2_buf_2
vrwlb rwlb_in 0 pwl(0 {vdd} {t_rwlb_fall} {vdd} {t_rwlb_fall + edge} 0 {t_blk_rise} 0 {t_blk_rise + edge} {vdd})
xrwlb rwlb rwlb_in vdrive 0 sg13g2_buf_2
xwbl wbl 0 vdrive 0 sg13g2_buf_2
xwblb wblb 0 vdrive 0 sg13g2_buf_2
xrbl rbl high vdrive 0 sg13g2_buf_2
xrblb rblb high vdrive 0 sg13g2_buf_2
xdriver wlb iso wl vddp 0 wl_driver

* Load the wordline with the access gates of the other 16 columns and 51 um of wire
xrow wl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=32
cwl wl 0 10f

* Load the write and read bitlines with four blocks of wire
cwbl wbl 0 10f
cwblb wblb 0 10f
crbl rbl 0 20f
crblb rblb 0 20f

xblock wl 0 0 0 wbl wblb rbl rblb blk wwl rwlb vdd vddp 0 snm_block

* Store 1 in the test cell and 0 in the others
.ic v(xblock.x0.q)={vdd} v(xblock.x0.qb)=0
.ic v(xblock.x1.q)=0 v(xblock.x1.qb)={vdd}
.ic v(xblock.x2.q)=0 v(xblock.x2.qb)={vdd}
.ic v(xblock.x3.q)=0 v(xblock.x3.qb)={vdd}
.save v(xblock.x0.q) v(xblock.x0.qb)
.tran 0.1n {t_check + 0.1n}

* Find the largest noise voltage that the cell survives
.control
set bisect_param = vn
set bisect_low = -0.3
set bisect_high = 0.7
set bisect_steps = 7
set bisect_trial = "v(xblock.x0.q) - v(xblock.x0.qb)"
set bisect_at = "$&check_time"
.endc
.include benches/bisect.ctl
.control
let read_snm_mv = 1000 * $bisect_result
print read_snm_mv
.endc
