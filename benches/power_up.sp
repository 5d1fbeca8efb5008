VDD power-up with RSTN low, then a few bytes written and read back
.include benches/lib/macro.sp
.include cells/levels/replica_column.sp
.include cells/levels/core.sp
.include benches/lib/sequencer.sp
.include benches/lib/pins.sp
.include benches/stim/power_up.sp
.include benches/stim/power_up_preset.sp
.param vdd=1.2
.param t_ramp=20n

.include benches/lib/power_up_run.sp
.end

