Access sequencer demo

.include $ROOT/benches/lib/sequencer.sp

* Supply
vvdd vdd 0 {vdd}

* Free-running 125 MHz clock
vclkfree clk_free 0 PWL(0 0 0.025n 0 3.975n 0 4.025n {vdd} 7.975n {vdd} 8.025n 0) r=0.025n

* Clock enable
* It stops the clock after the edge at 140 ns that turns the header off and
* restarts it at 404 ns. It only moves while the free clock is low.
vclken clk_enable 0 PWL(0 {vdd} 146n {vdd} 146.05n 0 402n 0 402.05n {vdd})

* Inputs, changed at the clock's falling edges
vrstn rstn_src 0 PWL(0 0 21.975n 0 22.025n {vdd})
ven en_src 0 PWL(0 0 87.975n 0 88.025n {vdd} 111.975n {vdd} 112.025n 0
+ 119.975n 0 120.025n {vdd} 127.975n {vdd} 128.025n 0
+ 135.975n 0 136.025n {vdd} 143.975n {vdd} 144.025n 0
+ 471.975n 0 472.025n {vdd} 479.975n {vdd} 480.025n 0)
vfast fast_src 0 PWL(0 {vdd} 87.975n {vdd} 88.025n 0)
vsleep sleep_src 0 PWL(0 0 119.975n 0 120.025n {vdd} 379.975n {vdd} 380.025n 0)

* Drivers
xgate clk_gated clk_free clk_enable vdd 0 sg13g2_and2_1 $ smallest gate, drives one buffer
xdclk clk clk_gated vdd 0 sg13g2_buf_2 $ the macro's usual input driver
xden en en_src vdd 0 sg13g2_buf_2 $ the macro's usual input driver
xdfast fast fast_src vdd 0 sg13g2_buf_2 $ the macro's usual input driver
xdsleep sleep sleep_src vdd 0 sg13g2_buf_2 $ the macro's usual input driver
xdrstn rstn rstn_src vdd 0 sg13g2_buf_2 $ the macro's usual input driver

* Sequencer
xseq clk en fast sleep rstn le iso hdrn ready vdd 0 sequencer

* Loads
xlle le_load le vdd 0 sg13g2_buf_4 $ the macro's usual output load
xliso iso_load iso vdd 0 sg13g2_buf_4 $ the macro's usual output load
xlhdrn hdrn_load hdrn vdd 0 sg13g2_buf_4 $ the macro's usual output load
xlready ready_load ready vdd 0 sg13g2_buf_4 $ the macro's usual output load
cle le 0 10f
ciso iso 0 10f
chdrn hdrn 0 10f
cready ready 0 10f

* Wake-up from reset, iso falls at the eighth edge after rstn (edge 11 at 84 ns)
.meas tran t_rstn when v(rstn)={vdd/2} rise=1
.meas tran t_edge11 when v(clk)={vdd/2} rise=11
.meas tran t_ready_reset when v(ready)={vdd/2} rise=1
.meas tran t_iso_reset when v(iso)={vdd/2} fall=1
.meas tran ready_after_rstn_ns param='(t_ready_reset - t_rstn)*1e9'
.meas tran ready_edge_delay_ps param='(t_ready_reset - t_edge11)*1e12'
.meas tran iso_ready_wake_skew_ps param='(t_iso_reset - t_ready_reset)*1e12'

* Mode change at the first idle edge (edge 15 at 116 ns), not at the accesses
.meas tran t_edge15 when v(clk)={vdd/2} rise=15
.meas tran t_le when v(le)={vdd/2} rise=1
.meas tran le_edge_delay_ps param='(t_le - t_edge15)*1e12'

* Standby entry, sleep seen at edge 17 (132 ns) and the header off at edge 18
.meas tran t_edge17 when v(clk)={vdd/2} rise=17
.meas tran t_edge18 when v(clk)={vdd/2} rise=18
.meas tran t_iso_sleep when v(iso)={vdd/2} rise=1 td=100n
.meas tran t_ready_sleep when v(ready)={vdd/2} fall=1 td=100n
.meas tran t_hdrn_off when v(hdrn)={vdd/2} rise=1
.meas tran iso_edge_delay_ps param='(t_iso_sleep - t_edge17)*1e12'
.meas tran iso_ready_sleep_skew_ps param='(t_iso_sleep - t_ready_sleep)*1e12'
.meas tran hdrn_edge_delay_ps param='(t_hdrn_off - t_edge18)*1e12'

* Wake-up from standby, header on at edge 19 (404 ns) and ready eight edges later
.meas tran t_edge19 when v(clk)={vdd/2} rise=19
.meas tran t_hdrn_on when v(hdrn)={vdd/2} fall=1
.meas tran t_ready_standby when v(ready)={vdd/2} rise=2
.meas tran hdrn_on_edge_delay_ps param='(t_hdrn_on - t_edge19)*1e12'
.meas tran wake_from_standby_ns param='(t_ready_standby - t_hdrn_on)*1e9'

* Run
* The transient is a dot line, because ngspice -b runs a .control tran a
* second time and its param measures then fail.
.save v(clk) v(rstn) v(le) v(iso) v(hdrn) v(ready)
.options acct
.tran 1n 500n
.control
set num_threads=1
set xtrtol=7
.endc

.end
