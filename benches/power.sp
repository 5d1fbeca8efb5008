Fast-mode power, a write and a read every other cycle
.include benches/lib/macro.sp
.include benches/lib/harness.sp
.include benches/stim/power.sp
.include benches/stim/power_preset.sp
.param vdd=1.2

* The array preset replaces the operating point, so every other node starts discharged.
.options klu method=gear acct
.tran 1n {stim_stop} 0 10n uic

.meas tran i_mean avg i(v_vdd) from={window_power_start} to={window_power_stop}
.meas tran p_fast_mw param='-1e3*vdd*i_mean'

.save i(v_vdd)

.control
set num_threads=1
set xtrtol=7
.endc
.end
