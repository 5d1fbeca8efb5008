Bitline write margin of a bitcell, through the write wordline driver

.include cells/levels/lblock.sp
.include cells/levels/replica_column.sp

.param vdd = 1.2
* The header drops VDDP by up to 40 mV on average in fast mode, which lowers the wordline.
.param vddp_drop = 0.04
.param wbl_level = 0
.param circuit = 0
.param t_clk = 0.2n
.param t_timer_stop = 6n
.param edge = 20p

* Driver input edges of the cell test, set from the timer run by the control block
.param t_wlb_fall = 1n
.param t_wlb_rise = 2n
.param t_wwlb_fall = 1n
.param t_wwlb_rise = 2n
.param t_stop = 3n
.csparam wl_half = {(vdd-vddp_drop)/2}
.csparam supply = {vdd}
.csparam timer_stop = {t_timer_stop}
.csparam edge_time = {edge}

* Supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd - vddp_drop}
vdrive vdrive 0 {vdd}
vhigh high 0 {vdd}

* Cell under test and its drivers, shared by both circuits so that they keep their mismatch
* draw when the deck switches circuit
xblock wl 0 0 0 wbl wblb rbl rblb blk wwl rwlb vdd vddp 0 lblock
xdriver wlb iso wl vddp 0 wl_driver
xwwdriver wwlb iso wwl vddp 0 wwl_driver

* Wordline load: access gates of the other 16 columns and the replica column, and the wire
* of the core's heaviest row (extracted core, WL14 30.85 fF, of which 14.25 fF couples to WL13,
* which stays low). The cell stands for row 14 of block row 3.
xrow wl 0 0 0 sg13_lv_nmos w=0.15u l=0.13u m=32
cwl wl 0 30.9f

* Write wordline load: the other 62 write-access gates of the half and the wire of WWL1
* (extracted core, 2026-12-24). The line is lumped, so its far end sees no wire resistance.
xwwlload 0 wwl 0 0 sg13_lv_nmos w=37.2u l=0.13u
cwwl wwl 0 241.2f

* Write and read bitlines of an inner column (extracted core, xcol13)
cwbl wbl 0 27.8f
cwblb wblb 0 25.8f
crbl rbl 0 20.4f
crblb rblb 0 19.8f

* Drive a write of 0 into q with WBLB high and WBL at the level under test
xblk blk 0 vdrive 0 sg13g2_buf_2
xiso iso 0 vdrive 0 sg13g2_buf_2
xrwlb rwlb high vdrive 0 sg13g2_buf_2
xwblb wblb high vdrive 0 sg13g2_buf_2
xrbl rbl high vdrive 0 sg13g2_buf_2
xrblb rblb high vdrive 0 sg13g2_buf_2
vwbl wbl 0 {wbl_level}

* Store 1 in x0 and 0 in the others
.ic v(xblock.x0.q)={vdd} v(xblock.x0.qb)=0
.ic v(xblock.x1.q)=0 v(xblock.x1.qb)={vdd}
.ic v(xblock.x2.q)=0 v(xblock.x2.qb)={vdd}
.ic v(xblock.x3.q)=0 v(xblock.x3.qb)={vdd}

.if (circuit == 0)

* Write timing: the access timer started by one clock edge in a write of half 1 (EN, WE and
* A[0] high), with the block drivers and the replica column. The timer's replica of the
* decoder path drives the row's wordline driver, as in the column read harness.
vclk clk_in 0 pwl(0 0 {t_clk} 0 {t_clk+50p} {vdd})
xclk clk clk_in vdrive 0 sg13g2_buf_2
xstatic_high static_high high vdrive 0 sg13g2_buf_2
xstatic_low static_low 0 vdrive 0 sg13g2_buf_2
xtim clk static_high static_high static_high static_low static_low iso blk0 blk1 blk2 blk3 rwl rrbl
+ g gb ga gab gd gdb busy wlen wlb rgo0 rgo1 rgor sae0 sae1 pchb0 pchb1 rpchb wwlb0 wwlb wen0 wen1 isob vddp 0 access_timer
xrwl wlb iso rwl vddp 0 wl_driver
xbd0 busy static_low rgo0 rgo1 rgor blk0 rwlb0_0 rwlb0_1 rwlbr0 vddp 0 block_driver
xbd1 busy static_low rgo0 rgo1 rgor blk1 rwlb1_0 rwlb1_1 rwlbr1 vddp 0 block_driver
xbd2 busy static_low rgo0 rgo1 rgor blk2 rwlb2_0 rwlb2_1 rwlbr2 vddp 0 block_driver
xbd3 busy static_high rgo0 rgo1 rgor blk3 rwlb3_0 rwlb3_1 rwlbr3 vddp 0 block_driver
xrep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl 0 blk0 blk1 blk2 blk3 rwlbr0 rwlbr1 rwlbr2 rwlbr3 rrbl rpchb vdd vddp 0 replica_column

* Replica wordline load of one row, as in the core
xrwlload rwl 0 replica_wordline_load

* Block lines across the core (extracted core, BLK0 to BLK3), and the other columns' mask
* gates (30 x 0.15 um, lumped 2.4 % wider as in the column read harness)
cblk0 blk0 0 17.8f
cblk1 blk1 0 17.8f
cblk2 blk2 0 17.8f
cblk3 blk3 0 17.8f
xblkload0 0 blk0 0 0 sg13_lv_nmos w=4.6u l=0.13u
xblkload1 0 blk1 0 0 sg13_lv_nmos w=4.6u l=0.13u
xblkload2 0 blk2 0 0 sg13_lv_nmos w=4.6u l=0.13u
xblkload3 0 blk3 0 0 sg13_lv_nmos w=4.6u l=0.13u

* Write driver enables of the half: the enable inverters of eight write drivers, and the wire
* of WEN1 (extracted core), whose 8.65 fF to WEN0 goes to ground as WEN0 stays idle
xwenload1n 0 wen1 0 0 sg13_lv_nmos w=2.4u l=0.13u
xwenload1p vddp wen1 vddp vddp sg13_lv_pmos w=4.8u l=0.13u
cwen1 wen1 0 30.6f

.ic v(xtim.BUSY)=0 v(xtim.busyb)={vdd}
.save v(wl) v(wwl) v(wlb) v(wwlb) v(xblock.x0.q) v(xblock.x0.qb)
.tran 0.1n {t_timer_stop}

.else

* Cell test: kit buffers drive the wordline drivers' inputs with the timer's edges
vwlb wlb_in 0 pwl(0 {vdd} {t_wlb_fall} {vdd} {t_wlb_fall+edge} 0 {t_wlb_rise} 0 {t_wlb_rise+edge} {vdd})
vwwlb wwlb_in 0 pwl(0 {vdd} {t_wwlb_fall} {vdd} {t_wwlb_fall+edge} 0 {t_wwlb_rise} 0 {t_wwlb_rise+edge} {vdd})
xwlb wlb wlb_in vdrive 0 sg13g2_buf_2
xwwlb wwlb wwlb_in vdrive 0 sg13g2_buf_2

.save v(xblock.x0.q) v(xblock.x0.qb) v(wl) v(wwl)
.tran 0.1n {t_stop}

.endif

.control
set num_threads=1
set half = "$&wl_half"
set supply_v = "$&supply"

* Run the timer and take the wordline edges it makes
run
let wl_rise = 1e99
let wl_fall = 1e99
let wwl_rise = 1e99
let wwl_fall = 1e99
meas tran wl_rise when v(wl)=$half rise=1
meas tran wl_fall when v(wl)=$half fall=1
meas tran wwl_rise when v(wwl)=$half rise=1
meas tran wwl_fall when v(wwl)=$half fall=1
if wl_rise >= 1e99 | wl_fall >= 1e99 | wwl_rise >= 1e99 | wwl_fall >= 1e99
  echo "Error: the timer run did not raise and lower both WL and WWL"
  quit 1
end
let wlb_fall = 1e99
let wlb_rise = 1e99
let wwlb_fall = 1e99
let wwlb_rise = 1e99
meas tran wlb_fall when v(wlb)=$half fall=1
meas tran wlb_rise when v(wlb)=$half rise=1
meas tran wwlb_fall when v(wwlb)=$half fall=1
meas tran wwlb_rise when v(wwlb)=$half rise=1
if wlb_fall >= 1e99 | wlb_rise >= 1e99 | wwlb_fall >= 1e99 | wwlb_rise >= 1e99
  echo "Error: the timer run did not switch both driver inputs"
  quit 1
end
let wl_pulse_ns = 1e9 * (wl_fall - wl_rise)
let wwl_lead_ns = 1e9 * (wl_rise - wwl_rise)
let wwl_lag_ns = 1e9 * (wwl_fall - wl_fall)
print wl_pulse_ns wwl_lead_ns wwl_lag_ns
if wl_fall + 0.5n > $&timer_stop
  echo "Error: the timer run ends before the cell can be checked"
  quit 1
end

* Check that the timer run wrote the cell at full drive
let written = v(xblock.x0.qb) - v(xblock.x0.q)
let timer_written_v = 1e99
let t_in = wl_fall + 0.5n
meas tran timer_written_v find written at=$&t_in
if timer_written_v >= 1e99
  echo "Error: the cell of the timer run was not measured"
  quit 1
end
print timer_written_v

* Move the cell test's edges earlier, so that its run starts 0.2 ns before the first one
let t_shift = min(wlb_fall, wwlb_fall) - 0.2n
let t_in = wlb_fall - t_shift
set in_wlb_fall = "$&t_in"
let t_in = wlb_rise - t_shift
set in_wlb_rise = "$&t_in"
let t_in = wwlb_fall - t_shift
set in_wwlb_fall = "$&t_in"
let t_in = wwlb_rise - t_shift
set in_wwlb_rise = "$&t_in"
let t_in = wl_rise - t_shift
set target_wl_rise = "$&t_in"
let t_in = wl_fall - t_shift
set target_wl_fall = "$&t_in"
let t_in = wwl_rise - t_shift
set target_wwl_rise = "$&t_in"
let t_in = wwl_fall - t_shift
set target_wwl_fall = "$&t_in"
let t_in = wl_fall + 0.5n - t_shift
set check_at = "$&t_in"
let t_in = wl_fall + 0.6n - t_shift
set stop_at = "$&t_in"
destroy all

* Run the cell test with the timer's driver input edges, at full drive. WWL may fall after
* the end of the run, which the cell, cut off by WL by then, never sees.
alterparam circuit = 1
alterparam wbl_level = 0
alterparam t_wlb_fall = $in_wlb_fall
alterparam t_wlb_rise = $in_wlb_rise
alterparam t_wwlb_fall = $in_wwlb_fall
alterparam t_wwlb_rise = $in_wwlb_rise
alterparam t_stop = $stop_at
reset
let wwl_fall_in_run = 0
if $target_wwl_fall < $stop_at
  let wwl_fall_in_run = 1
end
set wwl_fall_seen = "$&wwl_fall_in_run"
run
let wl_rise = 1e99
let wl_fall = 1e99
let wwl_rise = 1e99
let wwl_fall = $target_wwl_fall
meas tran wl_rise when v(wl)=$half rise=1
meas tran wl_fall when v(wl)=$half fall=1
meas tran wwl_rise when v(wwl)=$half rise=1
if $wwl_fall_seen = 1
  let wwl_fall = 1e99
  meas tran wwl_fall when v(wwl)=$half fall=1
end
if wl_rise >= 1e99 | wl_fall >= 1e99 | wwl_rise >= 1e99 | wwl_fall >= 1e99
  echo "Error: the cell test did not switch WL and WWL"
  quit 1
end

* Shift each input edge by what its wordline edge misses, which lines the edges up exactly
* because the buffer and driver delays do not depend on when an edge comes
let t_in = $in_wlb_fall + $target_wl_rise - wl_rise
set in_wlb_fall = "$&t_in"
let t_in = $in_wlb_rise + $target_wl_fall - wl_fall
set in_wlb_rise = "$&t_in"
let t_in = $in_wwlb_fall + $target_wwl_rise - wwl_rise
set in_wwlb_fall = "$&t_in"
let t_in = $in_wwlb_rise + $target_wwl_fall - wwl_fall
set in_wwlb_rise = "$&t_in"
destroy all

* Rerun with the shifted edges, set by alter to keep the netlist parse out
let t_in = $in_wlb_fall + edge_time
set in_wlb_fall_end = "$&t_in"
let t_in = $in_wlb_rise + edge_time
set in_wlb_rise_end = "$&t_in"
let t_in = $in_wwlb_fall + edge_time
set in_wwlb_fall_end = "$&t_in"
let t_in = $in_wwlb_rise + edge_time
set in_wwlb_rise_end = "$&t_in"
alter @vwlb[pwl] = [ 0 $supply_v $in_wlb_fall $supply_v $in_wlb_fall_end 0 $in_wlb_rise 0 $in_wlb_rise_end $supply_v ]
alter @vwwlb[pwl] = [ 0 $supply_v $in_wwlb_fall $supply_v $in_wwlb_fall_end 0 $in_wwlb_rise 0 $in_wwlb_rise_end $supply_v ]
run
let wl_rise = 1e99
let wl_fall = 1e99
let wwl_rise = 1e99
let wwl_fall = $target_wwl_fall
meas tran wl_rise when v(wl)=$half rise=1
meas tran wl_fall when v(wl)=$half fall=1
meas tran wwl_rise when v(wwl)=$half rise=1
if $wwl_fall_seen = 1
  let wwl_fall = 1e99
  meas tran wwl_fall when v(wwl)=$half fall=1
end
if wl_rise >= 1e99 | wl_fall >= 1e99 | wwl_rise >= 1e99 | wwl_fall >= 1e99
  echo "Error: the aligned cell test did not switch WL and WWL"
  quit 1
end
let edge_error_ps = 1e12 * max(max(abs(wl_rise - $target_wl_rise), abs(wl_fall - $target_wl_fall)), max(abs(wwl_rise - $target_wwl_rise), abs(wwl_fall - $target_wwl_fall)))
print edge_error_ps
destroy all

* Find the highest WBL level that still writes 0 into q within the pulse
set bisect_param = wbl_level
set bisect_low = -0.2
set bisect_high = "$&supply"
set bisect_steps = 8
set bisect_trial = "v(xblock.x0.qb) - v(xblock.x0.q)"
set bisect_at = "$check_at"
set bisect_source = vwbl
.endc
.include benches/bisect.ctl
.control
let wm_mv = 1000 * $bisect_result
print wm_mv
rusage totiter
.endc
.end
