Local bitline margin of the far block's read, with mismatch

.include benches/lib/read_column.sp

.param vdd = 1.2
.param t_stop = 5n
.param read_buffer_current = {100n*0.3/0.13}
.csparam current_level = {read_buffer_current}

xsa rbl rblb sae0 sop son vddp 0 sense_amp
* sense amplifier output wire of column 14 (extracted core, SOP14 and SON14)
csop sop 0 4.08f
cson son 0 4.13f

* Byte select and output latch of the column's byte, starting with the inverse of the data
xol sop son vddp vddp static_low static_high isob ql qlb vddp 0 out_latch
.ic v(ql)={(1-data)*vdd} v(qlb)={data*vdd}

* Threshold device: a read buffer's size, drain at VDDP, gate ramped slowly through the run.
* It draws its own mismatch, like the column's read buffers.
vthdrain thdrain 0 {vdd}
vthgate thgate 0 pwl(0 0 {t_stop} 0.8)
xthreshold thdrain thgate 0 0 sg13_lv_nmos w=0.3u l=0.13u

.save v(xb3.lbl) v(xb3.lblb) v(thgate) i(vthdrain) v(ql) v(qlb)
.tran 0.1n {t_stop}

.control
set num_threads=1

* Take the read buffer's threshold at 100 nA W/L
set threshold_level = "$&current_level"
run
let threshold_current = -i(vthdrain)
let t_threshold = 1e99
meas tran t_threshold when threshold_current=$threshold_level rise=1
if t_threshold >= 1e99
  echo "Error: the threshold device never reached its current"
  quit 1
end
let threshold = 1e99
meas tran threshold find v(thgate) at=$&t_threshold
set read_threshold = "$&threshold"

* Read a 1, whose LBLB must stay low, and then a 0, whose LBL must
let low_side_max = 1e99
meas tran low_side_max max v(xb3.lblb)
if low_side_max >= 1e99
  echo "Error: LBLB of the read of a 1 was not measured"
  quit 1
end
set lblb_max = "$&low_side_max"
destroy all
alterparam data = 0
reset
run
let low_side_max = 1e99
meas tran low_side_max max v(xb3.lbl)
if low_side_max >= 1e99
  echo "Error: LBL of the read of a 0 was not measured"
  quit 1
end
set lbl_max = "$&low_side_max"

.endc

* Keep the higher of the two and print the margin
.include benches/lbl_figures.ctl
.control
rusage totiter
.endc
.end
