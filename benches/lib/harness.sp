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
* points that ngspice must hit, so the steps stay below 0.1 ns for the first 6 ns.
v_settle settle 0 pwl(0n 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0
+ 1n 0 1.1n 0 1.2n 0 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0
+ 2n 0 2.1n 0 2.2n 0 2.3n 0 2.4n 0 2.5n 0 2.6n 0 2.7n 0 2.8n 0 2.9n 0
+ 3n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0 3.6n 0 3.7n 0 3.8n 0 3.9n 0
+ 4n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0 4.8n 0 4.9n 0
+ 5n 0 5.1n 0 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0
+ 6n 0)
