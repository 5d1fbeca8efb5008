Sense margin of the far block's read, with mismatch

.param vdd = 1.2
.param circuit = 0
.param sense_high = 1.2
.param t_fire = 0.3n
.param t_check = {t_fire + 1n}
.csparam check_time = {t_check}
.csparam sae_level = {vdd/2}

* Sense amplifier and output latch under test, shared by both circuits. They stay outside the
* .if so that they keep the same mismatch draw when the deck switches circuit.
xsa rbl rblb sae0 sop son vddp 0 sense_amp
xol sop son vddp vddp static_low static_high isob ql qlb vddp 0 out_latch
* sense amplifier output wire of column 14 (extracted core, SOP14 and SON14)
csop sop 0 4.08f
cson son 0 4.13f

.if (circuit == 0)

* Column read
.include benches/lib/read_column.sp
.ic v(ql)={(1-data)*vdd} v(qlb)={data*vdd}
.save v(rbl) v(rblb) v(sae0)
.tran 0.1n 3.5n

.else

* Sense amplifier alone, inputs held at the high read bitline's level until the bisection
* lowers one of them
vvddp vddp 0 {vdd}
vdrive vdrive 0 {vdd}
vhigh high 0 {vdd}
vinp inp_level 0 {sense_high}
vinn inn_level 0 {sense_high}
xinp rbl high inp_level 0 sg13g2_buf_2
xinn rblb high inn_level 0 sg13g2_buf_2
crbl rbl 0 4f
crblb rblb 0 4f

* SAE from a kit buffer loaded with the half's other gates and the drawn core's SAE0 wire
vfire fire_in 0 pwl(0 0 {t_fire} 0 {t_fire + 50p} {vdd})
xfire sae0 fire_in vdrive 0 sg13g2_buf_4
xsaeload0n 0 sae0 0 0 sg13_lv_nmos w=7u l=0.13u
xsaeload0p vddp sae0 vddp vddp sg13_lv_pmos w=9.8u l=0.13u
csae0 sae0 0 52.5f

* Output latch controls
xstatic_high static_high high vdrive 0 sg13g2_buf_2
xstatic_low static_low 0 vdrive 0 sg13g2_buf_2
xisob isob high vdrive 0 sg13g2_buf_2
.ic v(ql)=0 v(qlb)={vdd}

.save v(sop) v(son) v(sae0)
.tran 0.05n {t_check + 0.1n}

.endif

.control
set num_threads=1
set sae_half = "$&sae_level"

* Read a 1 and take the split as SAE crosses half supply
alterparam circuit = 0
alterparam data = 1
reset
run
let split = v(rbl) - v(rblb)
let t_sae = 1e99
meas tran t_sae when v(sae0)=$sae_half rise=1
if t_sae >= 1e99
  echo "Error: SAE never crossed half supply in the read of a 1"
  quit 1
end
let split_measured = 1e99
meas tran split_measured find split at=$&t_sae
let high_measured = 1e99
meas tran high_measured find v(rbl) at=$&t_sae
if split_measured >= 1e99 | high_measured >= 1e99
  echo "Error: read bitlines of the read of a 1 were not measured"
  quit 1
end
set split_one = "$&split_measured"
set high_one = "$&high_measured"
let sae_ns = 1e9 * t_sae
echo "read of a 1: SAE at $&sae_ns ns, split $split_one V, RBL $high_one V"
destroy all

* Read a 0 the same way
alterparam data = 0
reset
run
let split = v(rblb) - v(rbl)
let t_sae = 1e99
meas tran t_sae when v(sae0)=$sae_half rise=1
if t_sae >= 1e99
  echo "Error: SAE never crossed half supply in the read of a 0"
  quit 1
end
let split_measured = 1e99
meas tran split_measured find split at=$&t_sae
let high_measured = 1e99
meas tran high_measured find v(rblb) at=$&t_sae
if split_measured >= 1e99 | high_measured >= 1e99
  echo "Error: read bitlines of the read of a 0 were not measured"
  quit 1
end
set split_zero = "$&split_measured"
set high_zero = "$&high_measured"
let sae_ns = 1e9 * t_sae
echo "read of a 0: SAE at $&sae_ns ns, split $split_zero V, RBLB $high_zero V"
destroy all

.endc

* Hold the sense amplifier's inputs at the lower of the two high bitlines
.include benches/sense_levels.ctl
.control
alterparam circuit = 1
alterparam sense_high = $sense_level
reset

* Read with no differential to find the side that the offset favours
set check_at = "$&check_time"
run
let output_split = v(sop) - v(son)
let balanced = 1e99
meas tran balanced find output_split at=$check_at
if balanced >= 1e99
  echo "Error: the sense amplifier's output with equal inputs was not measured"
  quit 1
end
set favours_one = 0
if balanced > 0
  set favours_one = 1
end
destroy all

* Lower the favoured input until the output flips. The range reaches a little above the high
* level, so that some trials keep the favoured value even for a small offset.
let bisect_edge = $sense_level - $split_less
set bisect_low = "$&bisect_edge"
let bisect_edge = $sense_level + 0.05
set bisect_high = "$&bisect_edge"
set bisect_steps = 10
set bisect_at = "$check_at"
if $favours_one = 1
  set bisect_param = inp_level
  set bisect_source = vinp
  set bisect_trial = "v(son) - v(sop)"
else
  set bisect_param = inn_level
  set bisect_source = vinn
  set bisect_trial = "v(sop) - v(son)"
end
.endc
.include benches/bisect.ctl
.include benches/sense_figures.ctl
.control
rusage totiter
.endc
.end
