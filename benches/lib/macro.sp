* Macro, core, header and sequencer
.subckt sram32x8 CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 FAST SLEEP RSTN
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VSS
xseq CLK EN FAST SLEEP RSTN le iso hdrn READY VDD VSS sequencer
xhdr hdrn VDD vddp VSS header
xcore CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 le iso
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 vddp vddp vddp vddp VDD VSS core
.ends
