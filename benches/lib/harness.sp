* Whole-macro test harness
.include cells/levels/replica_column.sp
.include cells/levels/core.sp
.include benches/lib/sequencer.sp

* supplies, the macro's own and the drivers' and loads'
v_vdd vdd 0 {vdd}
v_drv vdrv 0 {vdd}

.include benches/lib/pins.sp

* Step bound while the discharged periphery settles
* Every bench starts with the periphery at 0 V, and a step of 0.4 ns or more over its first
* settling let the Newton iteration diverge at ss. The corners of this source are time
* points that ngspice must hit, and it cuts its step after each of them, so the steps stay
* below about 0.13 ns for the first 6 ns.
v_settle settle 0 pwl(0n 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 2.25n 0
+ 2.5n 0 2.75n 0 3n 0 3.25n 0 3.5n 0 3.75n 0 4n 0 4.25n 0 4.5n 0 4.75n 0
+ 5n 0 5.25n 0 5.5n 0 5.75n 0 6n 0)
