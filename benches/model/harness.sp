* Block-level harness
.include benches/model/macro_slice.sp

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
xbfast fast fast_src vdrv 0 sg13g2_buf_2
xbsleep sleep sleep_src vdrv 0 sg13g2_buf_2
xbrstn rstn rstn_src vdrv 0 sg13g2_buf_2

* The deck connects the header's gate hdr to the sequencer's hdrn or holds it
xdut clk en we a0 a1 a2 a3 a4 d_src fast sleep rstn q ready hdrn hdr vdd vdrv 0 macro_slice

* READY pin load outside the macro
xlready ready_load ready vdrv 0 sg13g2_buf_4
cready ready 0 10f
