* Access sequencer, RTL in the loop

.subckt sequencer CLK EN FAST SLEEP RSTN LE ISO HDRN READY VDD VSS

* Input gates
* A bridge draws no current, so every pin is loaded by a real gate first.
xinclk clk_in CLK VDD VSS sg13g2_buf_1 $ smallest buffer, one gate load on the pin
xinen en_in EN VDD VSS sg13g2_buf_1 $ smallest buffer, one gate load on the pin
xinfast fast_in FAST VDD VSS sg13g2_buf_1 $ smallest buffer, one gate load on the pin
xinsleep sleep_in SLEEP VDD VSS sg13g2_buf_1 $ smallest buffer, one gate load on the pin
xinrstn rstn_in RSTN VDD VSS sg13g2_buf_1 $ smallest buffer, one gate load on the pin

* Bridge inputs
* Both thresholds sit at half supply. A gap between them gives X, which
* Icarus takes as a second edge.
.model sequencer_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p)
aadc [%vd clk_in VSS %vd en_in VSS %vd fast_in VSS %vd sleep_in VSS %vd rstn_in VSS]
+ [d_clk d_en d_fast d_sleep d_rstn] sequencer_adc

* RTL
* ivlng opens the image by its exact name. A missing image makes ngspice
* hang rather than stop, so build it before any run (make rtl).
.model sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sram_seq.vvp"] delay=10p
artl [d_clk d_en d_fast d_sleep d_rstn] [d_le d_iso d_hdrn d_ready] sequencer_rtl

* Bridge outputs
.model sequencer_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=10p t_fall=10p)
adac [d_le d_iso d_hdrn d_ready]
+ [%vd le_out VSS %vd iso_out VSS %vd hdrn_out VSS %vd ready_out VSS] sequencer_dac

* Output drivers
xoutle LE le_out VDD VSS sg13g2_buf_2 $ mode line to the column periphery
xoutiso ISO iso_held VDD VSS sg13g2_buf_4 $ iso fans out to every wordline driver, Q clamp and VDDP state clear
xouthdrn HDRN hdrn_out VDD VSS sg13g2_buf_2 $ feeds the header's own gate driver
xoutready READY ready_out VDD VSS sg13g2_buf_2 $ one pin load outside the macro

* Reset hold of iso
* d_cosim starts its outputs at 0, so iso would be low at the operating point
* although reset sets it. A gate on rstn holds it high, as the reset flop does.
xisohold iso_held iso_out rstn_in VDD VSS sg13g2_nand2b_1 $ smallest gate, drives one buffer

.ends sequencer
