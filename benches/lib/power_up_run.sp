* Power-up run: supply ramp, transient and saved lines

* Supply ramp
* The macro and its pin drivers share one always-on supply, so RSTN and every other pin
* follow VDD up. Each reaches it through its own strap (about 10 Ohm of kit silicide
* resistor) onto its own MIM decoupling, and the clock stays low until stim_hold.
v_supply supply 0 pwl(0 0 {t_ramp} {vdd})
xrvdd supply vdd 0 rsil w=4u l=5u
xrdrv supply vdrv 0 rsil w=4u l=5u
xcvdd vdd 0 cap_cmim w=60u l=60u
xcdrv vdrv 0 cap_cmim w=30u l=30u

* Start from 0 V, every cell a few mV off balance, with no operating point
* Tighten reltol and cap the step at 1 ns, because the run stops with "timestep too small"
* during the ramp at the project's 5e-4 and 10 ns.
.options klu method=gear reltol=1e-4
.tran 1n {stim_stop} 0 1n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(rstn) v(vdd)
save v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2) v(xdut.xcore.wl3)
save v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7)
save v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11)
save v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15)
save v(xdut.xcore.rwl) v(xdut.xcore.wwl0) v(xdut.xcore.wwl1)
run

* Write Q for the read-back check and the lines for the wordline check
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
wrdata lines.txt v(rstn) v(vdd) v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2) v(xdut.xcore.wl3) v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7) v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11) v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15) v(xdut.xcore.rwl) v(xdut.xcore.wwl0) v(xdut.xcore.wwl1)
rusage totiter trantime
.endc
