* Macro with one bit slice for all eight
.include cells/levels/replica_column.sp
* sequencer gates, from make seqnet
.include build/rtl/sram_seq_gates.sp
* The kit's standard cells come with the cells of the run, ahead of this file.

* Access sequencer with its output drivers, as in the macro
.subckt model_sequencer CLK EN FAST SLEEP RSTN LE ISO HDRN READY VDD VSS
xlogic CLK EN FAST SLEEP RSTN le_out iso_out hdrn_out ready_out VDD VSS sram_seq
xoutle LE le_out VDD VSS sg13g2_buf_2
xoutiso ISO iso_out VDD VSS sg13g2_buf_4
xouthdrn HDRN hdrn_out VDD VSS sg13g2_buf_2
xoutready READY ready_out VDD VSS sg13g2_buf_2
.ends model_sequencer

* Bit slice: columns 2i (half 0) and 2i + 1 (half 1) with their data latch and output path.
* Every instance carries m={bits}, because an m on the slice's own instance line would be
* handed down as a parameter to cells that take none.
.subckt bit_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BLK0 BLK1 BLK2 BLK3 RWLB0_0 RWLB1_0 RWLB2_0 RWLB3_0 RWLB0_1 RWLB1_1 RWLB2_1 RWLB3_1
+ WWL0 WWL1 PCHB0 PCHB1 WEN0 WEN1 SAE0 SAE1 GD GDB CLR SEL SELB ISOB ISO D_SRC Q
+ VDD VDDP VDDP_COL VDRV VSS bits=8
xbd D D_SRC VDRV VSS sg13g2_buf_2 m={bits} $ D pin driver
xcd D GD GDB CLR d_l d_lb VDDP VSS in_capture m={bits}
xeven WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3
+ RWLB0_0 RWLB1_0 RWLB2_0 RWLB3_0 WWL0 PCHB0 WEN0 d_l SAE0 sop0 son0 VDD VDDP_COL VSS column m={bits}
xodd WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3
+ RWLB0_1 RWLB1_1 RWLB2_1 RWLB3_1 WWL1 PCHB1 WEN1 d_l SAE1 sop1 son1 VDD VDDP_COL VSS column m={bits}
xol sop0 son0 sop1 son1 SEL SELB ISOB ql qlb VDDP VSS out_latch m={bits}
xqd qlb ISO Q VDD VSS q_driver m={bits}
xlq q_load Q VDRV VSS sg13g2_buf_4 m={bits} $ Q pin load outside the macro
cq Q VSS {10e-15*bits} $ Q pin wire

* Wire that the core adds to each column's own (extracted core, xcol6 and xcol7 against the
* single column, 2026-12-24): the Metal5 shields on the read bitlines, the facing neighbour's
* write bitlines, local bitlines and sense amplifier outputs. The write bitlines of neighbours
* face each other, and the odd column's WBLB faces the next slice's even WBLB, which switches
* as this slice's does.
crbl_even xeven.rbl VSS {7.19e-15*bits}
crblb_even xeven.rblb VSS {6.88e-15*bits}
crbl_odd xodd.rbl VSS {7.18e-15*bits}
crblb_odd xodd.rblb VSS {6.89e-15*bits}
cwbl_even xeven.wbl VSS {1.01e-15*bits}
cwbl_odd xodd.wbl VSS {1.29e-15*bits}
cwbl_pair xeven.wbl xodd.wbl {15.04e-15*bits}
cwblb_pair xeven.wblb xodd.wblb {14.47e-15*bits}
csop_even sop0 VSS {1.65e-15*bits}
cson_even son0 VSS {1.66e-15*bits}
csop_odd sop1 VSS {1.65e-15*bits}
cson_odd son1 VSS {1.66e-15*bits}
cd_wire D VSS {0.74e-15*bits}
clbl_even0 xeven.xb0_lbl VSS {0.28e-15*bits}
clblb_even0 xeven.xb0_lblb VSS {0.28e-15*bits}
clbl_even1 xeven.xb1_lbl VSS {0.28e-15*bits}
clblb_even1 xeven.xb1_lblb VSS {0.28e-15*bits}
clbl_even2 xeven.xb2_lbl VSS {0.28e-15*bits}
clblb_even2 xeven.xb2_lblb VSS {0.28e-15*bits}
clbl_even3 xeven.xb3_lbl VSS {0.28e-15*bits}
clblb_even3 xeven.xb3_lblb VSS {0.28e-15*bits}
clbl_odd0 xodd.xb0_lbl VSS {0.28e-15*bits}
clblb_odd0 xodd.xb0_lblb VSS {0.28e-15*bits}
clbl_odd1 xodd.xb1_lbl VSS {0.28e-15*bits}
clblb_odd1 xodd.xb1_lblb VSS {0.28e-15*bits}
clbl_odd2 xodd.xb2_lbl VSS {0.28e-15*bits}
clblb_odd2 xodd.xb2_lblb VSS {0.28e-15*bits}
clbl_odd3 xodd.xb3_lbl VSS {0.28e-15*bits}
clblb_odd3 xodd.xb3_lblb VSS {0.28e-15*bits}
.ends bit_slice

* Macro: sequencer, header, shared periphery and the slice. HDR is the header's gate and
* HDRN the sequencer's request, so that a deck can hold the header off without the sequencer.
.subckt macro_slice CLK EN WE A0 A1 A2 A3 A4 D_SRC FAST SLEEP RSTN Q READY HDRN HDR VDD VDRV VSS
xseq CLK EN FAST SLEEP RSTN le iso HDRN READY VDD VSS model_sequencer
xhdr HDR VDD vddp VSS header

* column supply group, metered
v_col vddp vddp_col 0

* input capture, EN cleared by isolation, the others once the timer is idle as well
xcen EN g gb iso en_l en_lb vddp VSS in_capture
xclr isob busy clr vddp VSS capture_clear
xcwe WE g gb clr we_l we_lb vddp VSS in_capture
xca0 A0 ga gab clr a0_l a0_lb vddp VSS in_capture
xca1 A1 ga gab clr a1_l a1_lb vddp VSS in_capture
xca2 A2 ga gab clr a2_l a2_lb vddp VSS in_capture
xca3 A3 ga gab clr a3_l a3_lb vddp VSS in_capture
xca4 A4 ga gab clr a4_l a4_lb vddp VSS in_capture

* access timer
xtim CLK en_l we_l a0_l a0_lb le iso blk0 blk1 blk2 blk3 rwl rrbl
+ g gb ga gab gd gdb busy wlen rwldb rgo0 rgo1 rgor sae0 sae1 pchb0 pchb1 rpchb wwlb0 wwlb1 wen0 wen1 isob vddp VSS access_timer

* row decoder and wordline drivers
xdec a1_l a1_lb a2_l a2_lb a3_l a3_lb a4_l a4_lb wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7
+ wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 dec0 dec1 dec2 dec3 vddp VSS row_decoder
xwl0 wlb0 iso wl0 vddp VSS wl_driver
xwl1 wlb1 iso wl1 vddp VSS wl_driver
xwl2 wlb2 iso wl2 vddp VSS wl_driver
xwl3 wlb3 iso wl3 vddp VSS wl_driver
xwl4 wlb4 iso wl4 vddp VSS wl_driver
xwl5 wlb5 iso wl5 vddp VSS wl_driver
xwl6 wlb6 iso wl6 vddp VSS wl_driver
xwl7 wlb7 iso wl7 vddp VSS wl_driver
xwl8 wlb8 iso wl8 vddp VSS wl_driver
xwl9 wlb9 iso wl9 vddp VSS wl_driver
xwl10 wlb10 iso wl10 vddp VSS wl_driver
xwl11 wlb11 iso wl11 vddp VSS wl_driver
xwl12 wlb12 iso wl12 vddp VSS wl_driver
xwl13 wlb13 iso wl13 vddp VSS wl_driver
xwl14 wlb14 iso wl14 vddp VSS wl_driver
xwl15 wlb15 iso wl15 vddp VSS wl_driver
xrwl rwldb iso rwl vddp VSS wl_driver
xww0 wwlb0 iso wwl0 vddp VSS wwl_driver
xww1 wwlb1 iso wwl1 vddp VSS wwl_driver

* replica wordline load of one row
xrwlload rwl VSS replica_wordline_load

* Wire loads are the drawn core's (signoff extract signoff/core.toml array, 2026-12-24, each a
* net's total with its couplings counted in full) less what the slice's 16 extracted columns
* carry. The two halves' tracks of a per-half line keep their coupling, because in fast mode
* both switch together and in low-energy mode one switches alone.

* wordline wire over the replica column and the core's own couplings. WL5, WL9 and WL13 carry
* about 1.1 fF less in the core than in 16 single columns, so they get none.
cwl0 wl0 VSS 1.41f
cwl1 wl1 VSS 0.41f
cwl2 wl2 VSS 0.43f
cwl3 wl3 VSS 0.77f
cwl4 wl4 VSS 1.43f
cwl6 wl6 VSS 0.43f
cwl7 wl7 VSS 0.77f
cwl8 wl8 VSS 1.43f
cwl10 wl10 VSS 0.43f
cwl11 wl11 VSS 0.77f
cwl12 wl12 VSS 1.43f
cwl14 wl14 VSS 0.44f
cwl15 wl15 VSS 0.81f

* per-half tracks across the core (WWL 241.76 and 241.23 fF, SAE 52.68 and 51.47 fF, PCHB 26.65
* and 26.82 fF, WEN 29.64 and 30.64 fF) less eight columns each and the pair coupling
cwwl0 wwl0 VSS 8.4f
cwwl1 wwl1 VSS 7.9f
cwwl_pair wwl0 wwl1 9.43f
csae0 sae0 VSS 11.2f
csae1 sae1 VSS 9.9f
csae_pair sae0 sae1 4.48f
cpchb0 pchb0 VSS 13.8f
cpchb1 pchb1 VSS 14f
cpchb_pair pchb0 pchb1 3.05f
cwen0 wen0 VSS 13.2f
cwen1 wen1 VSS 14.2f
cwen_pair wen0 wen1 8.65f

* block drivers; BLK wire over the replica column (17.78 fF less 16 columns), and RWLB of each
* half (42.81 and 44.48 fF) less eight columns and the 7.69 fF pair coupling, which is kept
xbd0 busy dec0 rgo0 rgo1 rgor blk0 rwlb0_0 rwlb0_1 rwlbr0 vddp VSS block_driver
cblk0 blk0 VSS 1f
crwlb0_0 rwlb0_0 VSS 19.1f
crwlb0_1 rwlb0_1 VSS 21.1f
crwlb0_pair rwlb0_0 rwlb0_1 7.69f
xbd1 busy dec1 rgo0 rgo1 rgor blk1 rwlb1_0 rwlb1_1 rwlbr1 vddp VSS block_driver
cblk1 blk1 VSS 1f
crwlb1_0 rwlb1_0 VSS 19.1f
crwlb1_1 rwlb1_1 VSS 20.7f
crwlb1_pair rwlb1_0 rwlb1_1 7.69f
xbd2 busy dec2 rgo0 rgo1 rgor blk2 rwlb2_0 rwlb2_1 rwlbr2 vddp VSS block_driver
cblk2 blk2 VSS 1f
crwlb2_0 rwlb2_0 VSS 19.1f
crwlb2_1 rwlb2_1 VSS 20.7f
crwlb2_pair rwlb2_0 rwlb2_1 7.69f
xbd3 busy dec3 rgo0 rgo1 rgor blk3 rwlb3_0 rwlb3_1 rwlbr3 vddp VSS block_driver
cblk3 blk3 VSS 1f
crwlb3_0 rwlb3_0 VSS 19.1f
crwlb3_1 rwlb3_1 VSS 20.7f
crwlb3_pair rwlb3_0 rwlb3_1 7.69f

* replica column
xrep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3
+ rwlbr0 rwlbr1 rwlbr2 rwlbr3 rrbl rpchb VDD vddp VSS replica_column

* The eight bit slices as one. The multiplier scales every device and capacitor in the slice,
* so the shared lines carry the load of all 16 columns, and the bits of a byte read and write alike.
xslice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3
+ rwlb0_0 rwlb1_0 rwlb2_0 rwlb3_0 rwlb0_1 rwlb1_1 rwlb2_1 rwlb3_1 wwl0 wwl1 pchb0 pchb1 wen0 wen1
+ sae0 sae1 gd gdb clr a0_l a0_lb isob iso D_SRC Q VDD vddp vddp_col VDRV VSS bit_slice
.ends macro_slice
