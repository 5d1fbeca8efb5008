* Column read harness
.include cells/levels/lblock.sp
.include cells/levels/replica_column.sp

.param data = 1
.param t_clk = 0.2n
.param edge = 50p

* Supplies
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vdrive vdrive 0 {vdd}
vhigh high 0 {vdd}

* Start the access with one clock edge
vclk clk_in 0 pwl(0 0 {t_clk} 0 {t_clk+edge} {vdd})
xclk clk clk_in vdrive 0 sg13g2_buf_2

* Hold the captured inputs of a fast-mode read (EN high, WE low, A[0] low) and the block select
xstatic_high static_high high vdrive 0 sg13g2_buf_2
xstatic_low static_low 0 vdrive 0 sg13g2_buf_2

* Access timer and the drivers of row 12, block row 3 and the replica wordline.
* The timer's replica of the decoder path drives the row's wordline driver too, so that WL12
* and the replica wordline rise together, as the replica is built to.
xtim clk static_high static_low static_low static_high static_low static_low blk0 blk1 blk2 blk3 rwl rrbl
+ g gb ga gab gd gdb busy wlen rwldb rgo0 rgo1 rgor sae0 sae1 pchb0 pchb1 rpchb wwlb0 wwlb1 wen0 wen1 isob vddp 0 access_timer
xwl12 rwldb static_low wl12 vddp 0 wl_driver
xrwl rwldb static_low rwl vddp 0 wl_driver
xbd0 busy static_low rgo0 rgo1 rgor blk0 rwlb0_0 rwlb0_1 rwlbr0 vddp 0 block_driver
xbd1 busy static_low rgo0 rgo1 rgor blk1 rwlb1_0 rwlb1_1 rwlbr1 vddp 0 block_driver
xbd2 busy static_low rgo0 rgo1 rgor blk2 rwlb2_0 rwlb2_1 rwlbr2 vddp 0 block_driver
xbd3 busy static_high rgo0 rgo1 rgor blk3 rwlb3_0 rwlb3_1 rwlbr3 vddp 0 block_driver

* Column under test, as the column level without its sense amplifier. The idle blocks keep
* their periphery and wire, which load the read bitlines, and drop their cells.
xb0 lbl0 lblb0 wbl wblb rbl rblb blk0 static_low rwlb0_0 vddp 0 block_periph
clbl0 lbl0 0 {lbl_wire_cap}
clblb0 lblb0 0 {lbl_wire_cap}
xb1 lbl1 lblb1 wbl wblb rbl rblb blk1 static_low rwlb1_0 vddp 0 block_periph
clbl1 lbl1 0 {lbl_wire_cap}
clblb1 lblb1 0 {lbl_wire_cap}
xb2 lbl2 lblb2 wbl wblb rbl rblb blk2 static_low rwlb2_0 vddp 0 block_periph
clbl2 lbl2 0 {lbl_wire_cap}
clblb2 lblb2 0 {lbl_wire_cap}
xb3 wl12 0 0 0 wbl wblb rbl rblb blk3 static_low rwlb3_0 vdd vddp 0 lblock
xpc rbl rblb pchb0 vddp precharge
xwd static_low wen0 wbl wblb vddp 0 write_driver

* Bitline wire of the drawn column, as extracted
cwbl wbl 0 11.5f
cwblb wblb 0 11.5f
crbl rbl 0 13f
crblb rblb 0 13f

* Replica column
xrep 0 0 0 0 0 0 0 0 0 0 0 0 wl12 0 0 0 blk0 blk1 blk2 blk3 rwlbr0 rwlbr1 rwlbr2 rwlbr3 rrbl rpchb vdd vddp 0 replica_column

* Wordline wire and the access gates of the other fifteen columns
cwl12 wl12 0 8f
xwl12load 0 wl12 0 0 sg13_lv_nmos w=4.5u l=0.13u
crwl rwl 0 8f
xrwlload1 0 rwl 0 0 sg13_lv_nmos w=1.7u l=0.13u
xrwlload2 0 rwl 0 0 sg13_lv_nmos w=1.7u l=0.13u
xrwlload3 0 rwl 0 0 sg13_lv_nmos w=1.7u l=0.13u
xrwlload4 0 rwl 0 0 sg13_lv_nmos w=1.7u l=0.13u

* Block lines: wire and the mask gates of the other sixteen columns
cblk0 blk0 0 8f
cblk1 blk1 0 8f
cblk2 blk2 0 8f
cblk3 blk3 0 8f
xblkload0 0 blk0 0 0 sg13_lv_nmos w=4.5u l=0.13u
xblkload1 0 blk1 0 0 sg13_lv_nmos w=4.5u l=0.13u
xblkload2 0 blk2 0 0 sg13_lv_nmos w=4.5u l=0.13u
xblkload3 0 blk3 0 0 sg13_lv_nmos w=4.5u l=0.13u

* Read wordlines of the other blocks, wire only
crwlb0_0 rwlb0_0 0 4f
crwlb1_0 rwlb1_0 0 4f
crwlb2_0 rwlb2_0 0 4f
crwlb0_1 rwlb0_1 0 4f
crwlb1_1 rwlb1_1 0 4f
crwlb2_1 rwlb2_1 0 4f

* Read wordline of block row 3, half 0: wire, and the seven other columns of the half lumped.
* Their read buffers get a gate at VDDP from the start, so they load RWLB a little early.
crwlb3_0 rwlb3_0 0 4f
xheadload0 vddp rwlb3_0 vddp vddp sg13_lv_pmos w=4.2u l=0.13u
xreadload0 rbl_half0 vddp rwlb3_0 0 sg13_lv_nmos w=2.1u l=0.13u
xoffload0 rblb_half0 0 rwlb3_0 0 sg13_lv_nmos w=2.1u l=0.13u
crbl_half0 rbl_half0 0 56f
crblb_half0 rblb_half0 0 56f
xpc_half0 rbl_half0 rblb_half0 pchb0 vddp precharge

* Half 1 reads too in fast mode; its head gates and read buffers lumped
crwlb3_1 rwlb3_1 0 4f
xheadload1 vddp rwlb3_1 vddp vddp sg13_lv_pmos w=4.8u l=0.13u
xreadload1 rbl_half1 vddp rwlb3_1 0 sg13_lv_nmos w=2.4u l=0.13u
xoffload1 rblb_half1 0 rwlb3_1 0 sg13_lv_nmos w=2.4u l=0.13u
crbl_half1 rbl_half1 0 64f
crblb_half1 rblb_half1 0 64f
xpc_half1 rbl_half1 rblb_half1 pchb1 vddp precharge

* Sense enables and precharges of the other fifteen columns, gates lumped
xsaeload0n 0 sae0 0 0 sg13_lv_nmos w=7u l=0.13u
xsaeload0p vddp sae0 vddp vddp sg13_lv_pmos w=9.8u l=0.13u
xsaeload1n 0 sae1 0 0 sg13_lv_nmos w=8u l=0.13u
xsaeload1p vddp sae1 vddp vddp sg13_lv_pmos w=11.2u l=0.13u
xpchload0 vddp pchb0 vddp vddp sg13_lv_pmos w=10.5u l=0.13u
xpchload1 vddp pchb1 vddp vddp sg13_lv_pmos w=12u l=0.13u

* Start idle, with the read cell holding data and the other cells of its block the inverse
.ic v(xtim.BUSY)=0 v(xtim.busyb)={vdd}
.ic v(xb3.x0.q)={data*vdd} v(xb3.x0.qb)={(1-data)*vdd}
.ic v(xb3.x1.q)={(1-data)*vdd} v(xb3.x1.qb)={data*vdd}
.ic v(xb3.x2.q)={(1-data)*vdd} v(xb3.x2.qb)={data*vdd}
.ic v(xb3.x3.q)={(1-data)*vdd} v(xb3.x3.qb)={data*vdd}
