Sense margin of the far block's read, with mismatch

.include benches/lib/read_column.sp

.param vdd = 1.2
.param vos = 0
.param t_stop = 5n
.csparam check_time = {t_stop-50p}
.csparam sae_level = {vdd/2}

* Test sense amplifier: the devices of sense_amp with a source in series with the gate of
* XIN1, which lowers INP by vos. Its devices must stay equal to sense_amp's.
.subckt offset_sense_amp INP INN SAE OUTP OUTN VDDP VSS
VOS INP gp dc {vos}
XTAIL tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u
XIN1 x1 gp tail VSS sg13_lv_nmos w=1u l=0.2u
XIN2 x2 INN tail VSS sg13_lv_nmos w=1u l=0.2u
XLN1 OUTN OUTP x1 VSS sg13_lv_nmos w=0.5u l=0.13u
XLN2 OUTP OUTN x2 VSS sg13_lv_nmos w=0.5u l=0.13u
XLP1 OUTN OUTP VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XLP2 OUTP OUTN VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XR1 OUTN SAE VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR2 OUTP SAE VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR3 x1 SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XR4 x2 SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
.ends

xsa rbl rblb sae0 sop son vddp 0 offset_sense_amp

.save v(rbl) v(rblb) v(sae0) v(ql) v(qlb)
.tran 0.1n {t_stop}

.control
set num_threads=1
set sae_half = "$&sae_level"

* Read a 1 with no offset source, taking the split as SAE crosses half supply
alterparam data = 1
alterparam vos = 0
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
if split_measured >= 1e99
  echo "Error: read bitline split of the read of a 1 was not measured"
  quit 1
end
set split_one = "$&split_measured"
let sae_ns = 1e9 * t_sae
echo "read of a 1: SAE at $&sae_ns ns, split $split_one V"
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
if split_measured >= 1e99
  echo "Error: read bitline split of the read of a 0 was not measured"
  quit 1
end
set split_zero = "$&split_measured"
let sae_ns = 1e9 * t_sae
echo "read of a 0: SAE at $&sae_ns ns, split $split_zero V"
destroy all

* Find the largest source against a 1 that the read survives
alterparam data = 1
set bisect_param = vos
set bisect_low = -0.3
let bisect_edge = $split_one + 0.2
set bisect_high = "$&bisect_edge"
set bisect_steps = 7
set bisect_trial = "v(ql) - v(qlb)"
set bisect_at = "$&check_time"
.endc
.include benches/bisect.ctl
.control

* Refer the sense amplifier's offset to its input and take the worse data value
let margin_one = $bisect_result
let sa_offset = $split_one - margin_one
let margin_zero = $split_zero + sa_offset
let sense_margin_mv = 1000 * margin_one
if margin_zero < margin_one
  let sense_margin_mv = 1000 * margin_zero
end
let split_one_mv = 1000 * $split_one
let split_zero_mv = 1000 * $split_zero
let sa_offset_mv = 1000 * sa_offset
print split_one_mv split_zero_mv sa_offset_mv sense_margin_mv
rusage totiter
.endc
.end
