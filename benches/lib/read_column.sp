* Column read harness
.include cells/levels/lblock.sp
.include cells/levels/replica_column.sp

.param data = 1
.param t_clk = 0.2n
.param edge = 50p

* Wire loads are the extracted core's (signoff extract signoff/core.toml array, 2026-12-24),
* each a net's total with its couplings counted in full. The column under test stands for
* column 14, the far column of half 0. Couplings go to ground except between RBL and RBLB and
* between the two halves' tracks of RWLB3, SAE and PCHB, which switch together in fast mode.
* The unselected columns' gates are lumped, one device a line, and their read block as one
* block of wider devices for each half. A lump of 0.15 um gates is drawn 2.4 % wider, as one
* wide device draws that much less gate charge at ss than the same width in separate 0.15 um
* devices.

* Supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vdrive vdrive 0 {vdd}
vhigh high 0 {vdd}

* Start the access with one clock edge
vclk clk_in 0 pwl(0 0 {t_clk} 0 {t_clk+edge} {vdd})
xclk clk clk_in vdrive 0 sg13g2_buf_2

* Hold the captured inputs of a fast-mode read of address 30 (EN high, WE low)
xstatic_high static_high high vdrive 0 sg13g2_buf_2
xstatic_low static_low 0 vdrive 0 sg13g2_buf_2

* Access timer, row decoder, and the drivers of row 15, block row 3, the replica wordline and
* both WWL
xtim clk static_high static_low static_low static_high static_low static_low blk0 blk1 blk2 blk3 rwl rrbl
+ g gb ga gab gd gdb busy wlen rwldb rgo0 rgo1 rgor sae0 sae1 pchb0 pchb1 rpchb wwlb0 wwlb1 wen0 wen1 isob vddp 0 access_timer
xdec static_high static_low static_high static_low static_high static_low static_high static_low wlen
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 dec0 dec1 dec2 dec3 vddp 0 row_decoder
xwl15 wlb15 static_low wl15 vddp 0 wl_driver
xrwl rwldb static_low rwl vddp 0 wl_driver
xww0 wwlb0 static_low wwl0 vddp 0 wl_driver
xww1 wwlb1 static_low wwl1 vddp 0 wl_driver
xbd0 busy dec0 rgo0 rgo1 rgor blk0 rwlb0_0 rwlb0_1 rwlbr0 vddp 0 block_driver
xbd1 busy dec1 rgo0 rgo1 rgor blk1 rwlb1_0 rwlb1_1 rwlbr1 vddp 0 block_driver
xbd2 busy dec2 rgo0 rgo1 rgor blk2 rwlb2_0 rwlb2_1 rwlbr2 vddp 0 block_driver
xbd3 busy dec3 rgo0 rgo1 rgor blk3 rwlb3_0 rwlb3_1 rwlbr3 vddp 0 block_driver

* Isolation gates of the seven other output latches (0.4/0.6 um each)
xisobload_p vddp isob vddp vddp sg13_lv_pmos w=2.8u l=0.13u
xisobload_n 0 isob 0 0 sg13_lv_nmos w=4.2u l=0.13u

* Column under test, as the column level without its sense amplifier. The idle blocks keep
* their periphery and wire, which load the read bitlines, and drop their cells.
xb0 lbl0 lblb0 wbl wblb rbl rblb blk0 wwl0 rwlb0_0 vddp 0 block_periph
clbl0 lbl0 0 {lbl_wire_cap}
clblb0 lblb0 0 {lblb_wire_cap}
xb1 lbl1 lblb1 wbl wblb rbl rblb blk1 wwl0 rwlb1_0 vddp 0 block_periph
clbl1 lbl1 0 {lbl_wire_cap}
clblb1 lblb1 0 {lblb_wire_cap}
xb2 lbl2 lblb2 wbl wblb rbl rblb blk2 wwl0 rwlb2_0 vddp 0 block_periph
clbl2 lbl2 0 {lbl_wire_cap}
clblb2 lblb2 0 {lblb_wire_cap}
xb3 0 0 0 wl15 wbl wblb rbl rblb blk3 wwl0 rwlb3_0 vdd vddp 0 lblock
xpc rbl rblb pchb0 vddp precharge
xwd static_low wen0 wbl wblb vddp 0 write_driver

* Bitline wire of column 14 (totals 20.38 and 19.77 fF on RBL and RBLB, with the Metal5
* shields). RBL and RBLB keep their 2.58 fF to each other, which pulls the high side down as the
* low side falls. WBL and WBLB include 15.04 fF each to the facing write bitline of a neighbour.
cwbl wbl 0 27.5f
cwblb wblb 0 25.8f
crbl rbl 0 17.8f
crblb rblb 0 17.2f
crbl_rblb rbl rblb 2.58f

* Replica column
xrep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 blk0 blk1 blk2 blk3 rwlbr0 rwlbr1 rwlbr2 rwlbr3 rrbl rpchb vdd vddp 0 replica_column

* WL15 across the core (extracted core, WL15); the other columns' access gates are in their
* lumped blocks below
cwl15 wl15 0 20.6f

* Replica wordline: the load of one row, as in the core
xrwlload rwl 0 replica_wordline_load

* Block lines across the core (extracted core, BLK0 to BLK3); 15 other columns' mask gates
* (30 x 0.15 um, lumped at 4.6 um), which on BLK3 are in the lumped blocks below
cblk0 blk0 0 17.8f
cblk1 blk1 0 17.8f
cblk2 blk2 0 17.8f
cblk3 blk3 0 17.8f
xblkload0 0 blk0 0 0 sg13_lv_nmos w=4.6u l=0.13u
xblkload1 0 blk1 0 0 sg13_lv_nmos w=4.6u l=0.13u
xblkload2 0 blk2 0 0 sg13_lv_nmos w=4.6u l=0.13u

* Read wordlines of the idle blocks stay high through the read, gates left out (extracted
* core, RWLB0_0 to RWLB2_1)
crwlb0_0 rwlb0_0 0 42.8f
crwlb1_0 rwlb1_0 0 42.8f
crwlb2_0 rwlb2_0 0 42.8f
crwlb0_1 rwlb0_1 0 44.8f
crwlb1_1 rwlb1_1 0 44.5f
crwlb2_1 rwlb2_1 0 44.5f

* Read wordlines of block row 3 (extracted core, RWLB3_0 42.81 fF and RWLB3_1 44.48 fF), with
* the 7.69 fF between the two halves' tracks kept
crwlb3_0 rwlb3_0 0 35.1f
crwlb3_1 rwlb3_1 0 36.8f
crwlb3_pair rwlb3_0 rwlb3_1 7.69f

* Block 3 of the half's seven other columns, one device for seven: the read row's cell, the
* other three cells' access devices, the block periphery and their local bitline wire
* (extracted core, xcol0 to xcol12, block 3).
* Their read buffers turn on as their own local bitline rises, as in the macro.
xpu1_p0 q_p0 qb_p0 vdd vdd sg13_lv_pmos w=1.05u l=0.3u
xpu2_p0 qb_p0 q_p0 vdd vdd sg13_lv_pmos w=1.05u l=0.3u
xpd1_p0 q_p0 qb_p0 0 0 sg13_lv_nmos w=2.1u l=0.13u
xpd2_p0 qb_p0 q_p0 0 0 sg13_lv_nmos w=2.1u l=0.13u
xpg1_p0 q_p0 wl15 lbl_p0 0 sg13_lv_nmos w=1.05u l=0.13u
xpg2_p0 qb_p0 wl15 lblb_p0 0 sg13_lv_nmos w=1.05u l=0.13u
xidle1_p0 lbl_p0 0 0 0 sg13_lv_nmos w=3.15u l=0.13u
xidle2_p0 lblb_p0 0 0 0 sg13_lv_nmos w=3.15u l=0.13u
xmask1_p0 lbl_p0 blk3 0 0 sg13_lv_nmos w=1.05u l=0.13u
xmask2_p0 lblb_p0 blk3 0 0 sg13_lv_nmos w=1.05u l=0.13u
xwr1_p0 lbl_p0 wwl0 0 0 sg13_lv_nmos w=4.2u l=0.13u
xwr2_p0 lblb_p0 wwl0 0 0 sg13_lv_nmos w=4.2u l=0.13u
xhead_p0 cs_p0 rwlb3_0 vddp vddp sg13_lv_pmos w=4.2u l=0.13u
xpair1_p0 lbl_p0 lblb_p0 cs_p0 vddp sg13_lv_pmos w=2.1u l=0.13u
xpair2_p0 lblb_p0 lbl_p0 cs_p0 vddp sg13_lv_pmos w=2.1u l=0.13u
xrd1_p0 rblb_half0 lbl_p0 rwlb3_0 0 sg13_lv_nmos w=2.1u l=0.13u
xrd2_p0 rbl_half0 lblb_p0 rwlb3_0 0 sg13_lv_nmos w=2.1u l=0.13u
clbl_p0 lbl_p0 0 29.5f
clblb_p0 lblb_p0 0 29.1f

* Read bitlines of those seven columns: their wire (extracted core, 142.7 and 138.4 fF with
* 18.0 fF between RBL and RBLB), the read buffers of their idle blocks (21 x 0.3 um), their
* sense amplifiers' inputs (7 x 1 um by 0.2 um) and their precharges (7 x 0.6 um, equalisers
* 7 x 0.3 um)
crbl_half0 rbl_half0 0 124.6f
crblb_half0 rblb_half0 0 120.4f
crbl_rblb_half0 rbl_half0 rblb_half0 18.0f
xidlerd0 rbl_half0 0 vddp 0 sg13_lv_nmos w=6.3u l=0.13u
xidlerdb0 rblb_half0 0 vddp 0 sg13_lv_nmos w=6.3u l=0.13u
xsainp0 vddp rbl_half0 vddp 0 sg13_lv_nmos w=7u l=0.2u
xsainn0 vddp rblb_half0 vddp 0 sg13_lv_nmos w=7u l=0.2u
xpcp0 rbl_half0 pchb0 vddp vddp sg13_lv_pmos w=4.2u l=0.13u
xpcn0 rblb_half0 pchb0 vddp vddp sg13_lv_pmos w=4.2u l=0.13u
xpceq0 rbl_half0 pchb0 rblb_half0 vddp sg13_lv_pmos w=2.1u l=0.13u

* Half 1 reads too in fast mode: its eight columns lumped alike (extracted core, xcol1 to
* xcol15)
xpu1_p1 q_p1 qb_p1 vdd vdd sg13_lv_pmos w=1.2u l=0.3u
xpu2_p1 qb_p1 q_p1 vdd vdd sg13_lv_pmos w=1.2u l=0.3u
xpd1_p1 q_p1 qb_p1 0 0 sg13_lv_nmos w=2.4u l=0.13u
xpd2_p1 qb_p1 q_p1 0 0 sg13_lv_nmos w=2.4u l=0.13u
xpg1_p1 q_p1 wl15 lbl_p1 0 sg13_lv_nmos w=1.2u l=0.13u
xpg2_p1 qb_p1 wl15 lblb_p1 0 sg13_lv_nmos w=1.2u l=0.13u
xidle1_p1 lbl_p1 0 0 0 sg13_lv_nmos w=3.6u l=0.13u
xidle2_p1 lblb_p1 0 0 0 sg13_lv_nmos w=3.6u l=0.13u
xmask1_p1 lbl_p1 blk3 0 0 sg13_lv_nmos w=1.2u l=0.13u
xmask2_p1 lblb_p1 blk3 0 0 sg13_lv_nmos w=1.2u l=0.13u
xwr1_p1 lbl_p1 wwl1 0 0 sg13_lv_nmos w=4.8u l=0.13u
xwr2_p1 lblb_p1 wwl1 0 0 sg13_lv_nmos w=4.8u l=0.13u
xhead_p1 cs_p1 rwlb3_1 vddp vddp sg13_lv_pmos w=4.8u l=0.13u
xpair1_p1 lbl_p1 lblb_p1 cs_p1 vddp sg13_lv_pmos w=2.4u l=0.13u
xpair2_p1 lblb_p1 lbl_p1 cs_p1 vddp sg13_lv_pmos w=2.4u l=0.13u
xrd1_p1 rblb_half1 lbl_p1 rwlb3_1 0 sg13_lv_nmos w=2.4u l=0.13u
xrd2_p1 rbl_half1 lblb_p1 rwlb3_1 0 sg13_lv_nmos w=2.4u l=0.13u
clbl_p1 lbl_p1 0 33.7f
clblb_p1 lblb_p1 0 33.1f
crbl_half1 rbl_half1 0 142.4f
crblb_half1 rblb_half1 0 137.6f
crbl_rblb_half1 rbl_half1 rblb_half1 20.6f
xidlerd1 rbl_half1 0 vddp 0 sg13_lv_nmos w=7.2u l=0.13u
xidlerdb1 rblb_half1 0 vddp 0 sg13_lv_nmos w=7.2u l=0.13u
xsainp1 vddp rbl_half1 vddp 0 sg13_lv_nmos w=8u l=0.2u
xsainn1 vddp rblb_half1 vddp 0 sg13_lv_nmos w=8u l=0.2u
xpcp1 rbl_half1 pchb1 vddp vddp sg13_lv_pmos w=4.8u l=0.13u
xpcn1 rblb_half1 pchb1 vddp vddp sg13_lv_pmos w=4.8u l=0.13u
xpceq1 rbl_half1 pchb1 rblb_half1 vddp sg13_lv_pmos w=2.4u l=0.13u

* Sense enables (extracted core, SAE0 52.68 fF and SAE1 51.47 fF, 4.48 fF of it between the
* two); tails (1 um) and reset devices (1.4 um) of the half's other sense amplifiers, seven in
* half 0 beside the bench's own
csae0 sae0 0 48.2f
csae1 sae1 0 47.0f
csae_pair sae0 sae1 4.48f
xsaeload0n 0 sae0 0 0 sg13_lv_nmos w=7u l=0.13u
xsaeload0p vddp sae0 vddp vddp sg13_lv_pmos w=9.8u l=0.13u
xsaeload1n 0 sae1 0 0 sg13_lv_nmos w=8u l=0.13u
xsaeload1p vddp sae1 vddp vddp sg13_lv_pmos w=11.2u l=0.13u

* Precharge enables (extracted core, PCHB0 26.65 fF and PCHB1 26.82 fF, 3.05 fF of it between
* the two); the gates are the precharges above
cpchb0 pchb0 0 23.6f
cpchb1 pchb1 0 23.8f
cpchb_pair pchb0 pchb1 3.05f

* Write driver enables, idle through a read (extracted core, WEN0 and WEN1); inverter gates
* (0.6/0.3 um) of the half's other write drivers
cwen0 wen0 0 29.6f
cwen1 wen1 0 30.6f
xwenload0p vddp wen0 vddp vddp sg13_lv_pmos w=4.2u l=0.13u
xwenload0n 0 wen0 0 0 sg13_lv_nmos w=2.1u l=0.13u
xwenload1p vddp wen1 vddp vddp sg13_lv_pmos w=4.8u l=0.13u
xwenload1n 0 wen1 0 0 sg13_lv_nmos w=2.4u l=0.13u

* Write wordlines, low through a read (extracted core, WWL0 and WWL1); write access gates
* (8 x 0.6 um a column) of the half's other columns, block 3's in the lumped blocks
cwwl0 wwl0 0 241.8f
cwwl1 wwl1 0 241.2f
xwwlload0 0 wwl0 0 0 sg13_lv_nmos w=25.2u l=0.13u
xwwlload1 0 wwl1 0 0 sg13_lv_nmos w=28.8u l=0.13u

* Start idle, with the read cell holding data and the other cells of its block the inverse
.ic v(xtim.BUSY)=0 v(xtim.busyb)={vdd}
.ic v(xb3.x0.q)={(1-data)*vdd} v(xb3.x0.qb)={data*vdd}
.ic v(xb3.x1.q)={(1-data)*vdd} v(xb3.x1.qb)={data*vdd}
.ic v(xb3.x2.q)={(1-data)*vdd} v(xb3.x2.qb)={data*vdd}
.ic v(xb3.x3.q)={data*vdd} v(xb3.x3.qb)={(1-data)*vdd}
.ic v(q_p0)={data*vdd} v(qb_p0)={(1-data)*vdd} v(q_p1)={data*vdd} v(qb_p1)={(1-data)*vdd}
