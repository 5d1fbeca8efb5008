* Whole-macro test harness
.include cells/levels/replica_column.sp
.include cells/levels/core.sp
.include benches/lib/sequencer.sp

* supplies, the macro's own and the drivers' and loads'
v_vdd vdd 0 {vdd}
v_drv vdrv 0 {vdd}

.include benches/lib/pins.sp
