* Macro with its periphery supply split into four metered groups
.subckt sram32x8 CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 FAST SLEEP RSTN
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VSS
xseq CLK EN FAST SLEEP RSTN le iso hdrn READY VDD VSS sequencer
xhdr hdrn VDD vddp VSS header
xcore CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 le iso
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 vddp_reg vddp_dec vddp_col vddp_out VDD VSS core

* ammeters of the testbench, not part of the macro
v_reg vddp vddp_reg 0
v_dec vddp vddp_dec 0
v_col vddp vddp_col 0
v_out vddp vddp_out 0
.ends
