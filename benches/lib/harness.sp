* Whole-macro test harness
.include cells/levels/replica_column.sp
.include cells/levels/core.sp
.include benches/lib/sequencer.sp

* supplies, the macro's own and the drivers' and loads'
v_vdd vdd 0 {vdd}
v_drv vdrv 0 {vdd}

* pins driven by kit buffers
xbclk clk clk_src vdrv 0 sg13g2_buf_2
xben en en_src vdrv 0 sg13g2_buf_2
xbwe we we_src vdrv 0 sg13g2_buf_2
xba0 a0 a0_src vdrv 0 sg13g2_buf_2
xba1 a1 a1_src vdrv 0 sg13g2_buf_2
xba2 a2 a2_src vdrv 0 sg13g2_buf_2
xba3 a3 a3_src vdrv 0 sg13g2_buf_2
xba4 a4 a4_src vdrv 0 sg13g2_buf_2
xbd0 d0 d0_src vdrv 0 sg13g2_buf_2
xbd1 d1 d1_src vdrv 0 sg13g2_buf_2
xbd2 d2 d2_src vdrv 0 sg13g2_buf_2
xbd3 d3 d3_src vdrv 0 sg13g2_buf_2
xbd4 d4 d4_src vdrv 0 sg13g2_buf_2
xbd5 d5 d5_src vdrv 0 sg13g2_buf_2
xbd6 d6 d6_src vdrv 0 sg13g2_buf_2
xbd7 d7 d7_src vdrv 0 sg13g2_buf_2
xbfast fast fast_src vdrv 0 sg13g2_buf_2
xbsleep sleep sleep_src vdrv 0 sg13g2_buf_2
xbrstn rstn rstn_src vdrv 0 sg13g2_buf_2

xdut clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 fast sleep rstn
+ q0 q1 q2 q3 q4 q5 q6 q7 ready vdd 0 sram32x8

* outputs loaded by a kit buffer and 10 fF each
xlq0 q0_load q0 vdrv 0 sg13g2_buf_4
xlq1 q1_load q1 vdrv 0 sg13g2_buf_4
xlq2 q2_load q2 vdrv 0 sg13g2_buf_4
xlq3 q3_load q3 vdrv 0 sg13g2_buf_4
xlq4 q4_load q4 vdrv 0 sg13g2_buf_4
xlq5 q5_load q5 vdrv 0 sg13g2_buf_4
xlq6 q6_load q6 vdrv 0 sg13g2_buf_4
xlq7 q7_load q7 vdrv 0 sg13g2_buf_4
xlready ready_load ready vdrv 0 sg13g2_buf_4
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cready ready 0 10f
