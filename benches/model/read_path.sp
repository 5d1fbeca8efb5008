* Read path of the far column
* One fast-mode read of address 31 (row 15, block row 3, odd half) through the real capture
* latches, access timer, row and block decoders, wordline and block drivers, replica column,
* column 15 with its sense amplifier, output latch and Q driver. The other fifteen columns
* are lumped as the gate, junction and wire loads that they hang on each shared line.
.include cells/levels/replica_column.sp

.param data = 1
.param t_clk = 3n
.param ramp = 100p

* supplies; the periphery through the real header
vvdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
xhdr hdrn vdd vddp 0 header

* pins: clock, and the static levels of a read of address 31 with D at 0
vclk clk_src 0 pwl(0 0 {t_clk} 0 {t_clk + ramp} {vdd})
xbclk clk clk_src vdrv 0 sg13g2_buf_2
vhigh pin_high 0 {vdd}
xbhigh high pin_high vdrv 0 sg13g2_buf_2
xblow low 0 vdrv 0 sg13g2_buf_2
xbhdrn hdrn 0 vdrv 0 sg13g2_buf_2
xbiso iso 0 vdrv 0 sg13g2_buf_4
xble le 0 vdrv 0 sg13g2_buf_2

* clock pins of the sequencer's seven flip-flops, 2.8 fF each in the kit's typical Liberty
cseqclk clk 0 19f

* input capture
xcen high g gb iso en_l en_lb vddp 0 in_capture
xclr isob busy clr vddp 0 capture_clear
xcwe low g gb clr we_l we_lb vddp 0 in_capture
xca0 high ga gab clr a0_l a0_lb vddp 0 in_capture
xca1 high ga gab clr a1_l a1_lb vddp 0 in_capture
xca2 high ga gab clr a2_l a2_lb vddp 0 in_capture
xca3 high ga gab clr a3_l a3_lb vddp 0 in_capture
xca4 high ga gab clr a4_l a4_lb vddp 0 in_capture
xcd0 low gd gdb clr d0_l d0_lb vddp 0 in_capture
xcd1 low gd gdb clr d1_l d1_lb vddp 0 in_capture
xcd2 low gd gdb clr d2_l d2_lb vddp 0 in_capture
xcd3 low gd gdb clr d3_l d3_lb vddp 0 in_capture
xcd4 low gd gdb clr d4_l d4_lb vddp 0 in_capture
xcd5 low gd gdb clr d5_l d5_lb vddp 0 in_capture
xcd6 low gd gdb clr d6_l d6_lb vddp 0 in_capture
xcd7 low gd gdb clr d7_l d7_lb vddp 0 in_capture

* access timer
xtim clk en_l we_l a0_l a0_lb le iso blk0 blk1 blk2 blk3 rwl rrbl
+ g gb ga gab gd gdb busy wlen rwldb rgo0 rgo1 rgor sae0 sae1 pchb0 pchb1 rpchb wwlb0 wwlb1 wen0 wen1 isob vddp 0 access_timer

* row decoder and drivers
xdec a1_l a1_lb a2_l a2_lb a3_l a3_lb a4_l a4_lb wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 dec0 dec1 dec2 dec3 vddp 0 row_decoder
xwl0 wlb0 iso wl0 vddp 0 wl_driver
xwl1 wlb1 iso wl1 vddp 0 wl_driver
xwl2 wlb2 iso wl2 vddp 0 wl_driver
xwl3 wlb3 iso wl3 vddp 0 wl_driver
xwl4 wlb4 iso wl4 vddp 0 wl_driver
xwl5 wlb5 iso wl5 vddp 0 wl_driver
xwl6 wlb6 iso wl6 vddp 0 wl_driver
xwl7 wlb7 iso wl7 vddp 0 wl_driver
xwl8 wlb8 iso wl8 vddp 0 wl_driver
xwl9 wlb9 iso wl9 vddp 0 wl_driver
xwl10 wlb10 iso wl10 vddp 0 wl_driver
xwl11 wlb11 iso wl11 vddp 0 wl_driver
xwl12 wlb12 iso wl12 vddp 0 wl_driver
xwl13 wlb13 iso wl13 vddp 0 wl_driver
xwl14 wlb14 iso wl14 vddp 0 wl_driver
xwl15 wlb15 iso wl15 vddp 0 wl_driver
xrwl rwldb iso rwl vddp 0 wl_driver
xww0 wwlb0 iso wwl0 vddp 0 wwl_driver
xww1 wwlb1 iso wwl1 vddp 0 wwl_driver
xbd0 busy dec0 rgo0 rgo1 rgor blk0 rwlb0_0 rwlb0_1 rwlbr0 vddp 0 block_driver
xbd1 busy dec1 rgo0 rgo1 rgor blk1 rwlb1_0 rwlb1_1 rwlbr1 vddp 0 block_driver
xbd2 busy dec2 rgo0 rgo1 rgor blk2 rwlb2_0 rwlb2_1 rwlbr2 vddp 0 block_driver
xbd3 busy dec3 rgo0 rgo1 rgor blk3 rwlb3_0 rwlb3_1 rwlbr3 vddp 0 block_driver

* replica wordline load of one row
xrwlload rwl 0 replica_wordline_load

* write wordlines and write driver enables, idle through a read: the wire of the core's lines
* less column 15's own (extracted core, WWL0, WWL1, WEN0 and WEN1, 2026-12-24)
cwwl0 wwl0 0 241.8f
cwwl1 wwl1 0 213.2f
cwen0 wen0 0 29.6f
cwen1 wen1 0 29.7f

* replica column and column 15
xrep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlbr0 rwlbr1 rwlbr2 rwlbr3 rrbl rpchb vdd vddp 0 replica_column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_1 rwlb1_1 rwlb2_1 rwlb3_1
+ wwl1 pchb1 wen1 d7_l sae1 sop15 son15 vdd vddp 0 column

* Wire loads are the drawn core's (signoff extract signoff/core.toml array, 2026-12-24, each a
* net's total with its couplings counted in full) less what column 15's own extraction carries.
* Couplings go to ground except between the two halves' tracks of RWLB3, SAE and PCHB, which
* switch together in fast mode.

* read bitlines and sense amplifier outputs of column 15: the core's Metal5 shields and the
* facing neighbour add to the single column's wire (RBL 20.37 against 13.19 fF, RBLB 19.71
* against 12.89 fF, SON15 4.13 against 2.47 fF, SOP15 2.76 against 2.43 fF)
cxcol15_rbl xcol15.rbl 0 7.18f
cxcol15_rblb xcol15.rblb 0 6.82f
cson15 son15 0 1.66f
csop15 sop15 0 0.33f

* wordline 15: access gates (2 x 0.15 um) of the other 15 columns, and the core's WL15 (20.58 fF)
* less column 15's 1.24 fF
xwlload 0 wl15 0 0 sg13_lv_nmos w=4.5u l=0.13u
cwl15 wl15 0 19.3f

* block line 3: mask gates (2 x 0.15 um) of the other 15 columns, and the core's BLK3 (17.78 fF)
* less column 15's 1.05 fF
xblkload 0 blk3 0 0 sg13_lv_nmos w=4.5u l=0.13u
cblk3 blk3 0 16.7f

* read wordline of block row 3, odd half: head switches (0.6 um) and read buffer sources (2 x 0.3 um)
* of the seven other odd columns, and the core's RWLB3_1 (44.48 fF) less column 15's 2.01 fF and the
* 7.69 fF to RWLB3_0, which is kept; each column reads its own 1 onto its read bitline (extracted
* core, columns 1 to 13)
crwlb3_1 rwlb3_1 0 34.8f
crwlb3_pair rwlb3_0 rwlb3_1 7.69f
xhead1 vddp rwlb3_1 vddp vddp sg13_lv_pmos w=4.2u l=0.13u
xread1 rbl_odd vddp rwlb3_1 0 sg13_lv_nmos w=2.1u l=0.13u
xoff1 rblb_odd 0 rwlb3_1 0 sg13_lv_nmos w=2.1u l=0.13u
crbl_odd rbl_odd 0 142.6f
crblb_odd rblb_odd 0 138.5f
xpc_odd rbl_odd rblb_odd pchb1 vddp precharge

* the even half reads too in fast mode: its eight columns lumped alike (RWLB3_0 42.81 fF less
* the 7.69 fF pair)
crwlb3_0 rwlb3_0 0 35.1f
xhead0 vddp rwlb3_0 vddp vddp sg13_lv_pmos w=4.8u l=0.13u
xread0 rbl_even vddp rwlb3_0 0 sg13_lv_nmos w=2.4u l=0.13u
xoff0 rblb_even 0 rwlb3_0 0 sg13_lv_nmos w=2.4u l=0.13u
crbl_even rbl_even 0 163.1f
crblb_even rblb_even 0 158.2f
xpc_even rbl_even rblb_even pchb0 vddp precharge

* sense enables and precharges: tails (1 um) and reset devices (1.4 um) of the other sense
* amplifiers, precharge gates (1.5 um) of the other columns, and the core's SAE0 (52.68 fF), SAE1
* (51.47 fF less column 15's 4.63), PCHB0 (26.65 fF) and PCHB1 (26.82 fF less column 15's 1.23), less
* the kept pair couplings of 4.48 fF (SAE) and 3.05 fF (PCHB)
csae1 sae1 0 42.4f
csae0 sae0 0 48.2f
csae_pair sae0 sae1 4.48f
cpchb1 pchb1 0 22.5f
cpchb0 pchb0 0 23.6f
cpchb_pair pchb0 pchb1 3.05f
xsaeload1n 0 sae1 0 0 sg13_lv_nmos w=7u l=0.13u
xsaeload1p vddp sae1 vddp vddp sg13_lv_pmos w=9.8u l=0.13u
xsaeload0n 0 sae0 0 0 sg13_lv_nmos w=8u l=0.13u
xsaeload0p vddp sae0 vddp vddp sg13_lv_pmos w=11.2u l=0.13u
xpchload1 vddp pchb1 vddp vddp sg13_lv_pmos w=10.5u l=0.13u
xpchload0 vddp pchb0 vddp vddp sg13_lv_pmos w=12u l=0.13u

* byte select, output latch and Q driver of bit 7; column 14's latch rests high
xol7 vddp vddp sop15 son15 a0_l a0_lb isob ql7 qlb7 vddp 0 out_latch
xqd7 qlb7 iso q7 vdd 0 q_driver
xlq7 q7_load q7 vdrv 0 sg13g2_buf_4
cq7 q7 0 10f

* read cell holds data, the rest of its block the inverse; the output latch holds the inverse
.ic v(xcol15.xb3_x3_q)={data*vdd} v(xcol15.xb3_x3_qb)={(1-data)*vdd}
.ic v(xcol15.xb3_x0_q)={(1-data)*vdd} v(xcol15.xb3_x0_qb)={data*vdd}
.ic v(xcol15.xb3_x1_q)={(1-data)*vdd} v(xcol15.xb3_x1_qb)={data*vdd}
.ic v(xcol15.xb3_x2_q)={(1-data)*vdd} v(xcol15.xb3_x2_qb)={data*vdd}
.ic v(xtim.BUSY)=0 v(xtim.busyb)={vdd}
.ic v(ql7)={(1-data)*vdd} v(qlb7)={data*vdd}

.options klu method=gear acct
.save v(clk) v(blk3) v(rwl) v(wl15) v(rwlb3_1) v(sae1) v(qlb7) v(q7)
.tran 10p {t_clk + 5n}

* stage delays along the timing chain, each from one 50 % crossing to the next
.meas tran t_capture trig v(clk) val={vdd/2} td={t_clk - 0.1n} rise=1 targ v(blk3) val={vdd/2} td={t_clk - 0.1n} fall=1
.meas tran t_wordline trig v(blk3) val={vdd/2} td={t_clk - 0.1n} fall=1 targ v(rwl) val={vdd/2} td={t_clk - 0.1n} rise=1
.meas tran t_replica trig v(rwl) val={vdd/2} td={t_clk - 0.1n} rise=1 targ v(rwlb3_1) val={vdd/2} td={t_clk - 0.1n} fall=1
.meas tran t_sense trig v(rwlb3_1) val={vdd/2} td={t_clk - 0.1n} fall=1 targ v(sae1) val={vdd/2} td={t_clk - 0.1n} rise=1
.meas tran t_latch trig v(sae1) val={vdd/2} td={t_clk - 0.1n} rise=1 targ v(qlb7) val={vdd/2} td={t_clk - 0.1n} cross=1
.meas tran t_q trig v(qlb7) val={vdd/2} td={t_clk - 0.1n} cross=1 targ v(q7) val={vdd/2} td={t_clk - 0.1n} cross=1
.meas tran t_far_wl trig v(clk) val={vdd/2} td={t_clk - 0.1n} rise=1 targ v(wl15) val={vdd/2} td={t_clk - 0.1n} rise=1
.meas tran q_end find v(q7) at={t_clk + 4.9n}

.control
set num_threads=1
.endc
