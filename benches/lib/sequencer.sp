* Access sequencer, synthesised gates on the kit's standard cells
* build/rtl/sram_seq_gates.sp is made from rtl/sram_seq.sv by make seqnet
* (tools/seq_netlist.py). Its gates sit on VDD, so standby, energy and power
* include the sequencer's own current.
.include $ROOT/build/rtl/sram_seq_gates.sp

.subckt sequencer CLK EN FAST SLEEP RSTN LE ISO HDRN READY VDD VSS

* Logic, loading the pins with its own gates
xlogic CLK EN FAST SLEEP RSTN le_out iso_out hdrn_out ready_out VDD VSS sram_seq

* Output drivers
xoutle LE le_out VDD VSS sg13g2_buf_2 $ mode line to the column periphery
xoutiso ISO iso_out VDD VSS sg13g2_buf_4 $ iso fans out to every wordline driver, Q clamp and VDDP state clear
xouthdrn HDRN hdrn_out VDD VSS sg13g2_buf_2 $ feeds the header's own gate driver
xoutready READY ready_out VDD VSS sg13g2_buf_2 $ one pin load outside the macro

.ends sequencer
