* Macro core
.subckt core CLK EN WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 LE ISO
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 vddp_reg vddp_dec vddp_col vddp_out VDD VSS

* input capture, EN cleared by isolation
* The other latches clear only once the timer is idle as well: clearing WE under iso in
* mid-write would drop WWL and the write drivers before the wordline falls.
xcen EN g gb ISO en_l en_lb vddp_reg VSS in_capture
xclr isob busy clr vddp_reg VSS capture_clear
xcwe WE g gb clr we_l we_lb vddp_reg VSS in_capture
xca0 A0 ga gab clr a0_l a0_lb vddp_reg VSS in_capture
xca1 A1 ga gab clr a1_l a1_lb vddp_reg VSS in_capture
xca2 A2 ga gab clr a2_l a2_lb vddp_reg VSS in_capture
xca3 A3 ga gab clr a3_l a3_lb vddp_reg VSS in_capture
xca4 A4 ga gab clr a4_l a4_lb vddp_reg VSS in_capture
xcd0 D0 gd gdb clr d0_l d0_lb vddp_reg VSS in_capture
xcd1 D1 gd gdb clr d1_l d1_lb vddp_reg VSS in_capture
xcd2 D2 gd gdb clr d2_l d2_lb vddp_reg VSS in_capture
xcd3 D3 gd gdb clr d3_l d3_lb vddp_reg VSS in_capture
xcd4 D4 gd gdb clr d4_l d4_lb vddp_reg VSS in_capture
xcd5 D5 gd gdb clr d5_l d5_lb vddp_reg VSS in_capture
xcd6 D6 gd gdb clr d6_l d6_lb vddp_reg VSS in_capture
xcd7 D7 gd gdb clr d7_l d7_lb vddp_reg VSS in_capture

* access timer
xtim CLK en_l we_l a0_l a0_lb LE ISO blk0 blk1 blk2 blk3 rwl rrbl
+ g gb ga gab gd gdb busy wlen rwldb rgo0 rgo1 rgor sae0 sae1 pchb0 pchb1 rpchb wwlb0 wwlb1 wen0 wen1 isob vddp_reg VSS access_timer

* row decoder and wordline drivers
xdec a1_l a1_lb a2_l a2_lb a3_l a3_lb a4_l a4_lb wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 dec0 dec1 dec2 dec3 vddp_dec VSS row_decoder
xwl0 wlb0 ISO wl0 vddp_dec VSS wl_driver
xwl1 wlb1 ISO wl1 vddp_dec VSS wl_driver
xwl2 wlb2 ISO wl2 vddp_dec VSS wl_driver
xwl3 wlb3 ISO wl3 vddp_dec VSS wl_driver
xwl4 wlb4 ISO wl4 vddp_dec VSS wl_driver
xwl5 wlb5 ISO wl5 vddp_dec VSS wl_driver
xwl6 wlb6 ISO wl6 vddp_dec VSS wl_driver
xwl7 wlb7 ISO wl7 vddp_dec VSS wl_driver
xwl8 wlb8 ISO wl8 vddp_dec VSS wl_driver
xwl9 wlb9 ISO wl9 vddp_dec VSS wl_driver
xwl10 wlb10 ISO wl10 vddp_dec VSS wl_driver
xwl11 wlb11 ISO wl11 vddp_dec VSS wl_driver
xwl12 wlb12 ISO wl12 vddp_dec VSS wl_driver
xwl13 wlb13 ISO wl13 vddp_dec VSS wl_driver
xwl14 wlb14 ISO wl14 vddp_dec VSS wl_driver
xwl15 wlb15 ISO wl15 vddp_dec VSS wl_driver
xrwl rwldb ISO rwl vddp_dec VSS wl_driver
xww0 wwlb0 ISO wwl0 vddp_dec VSS wwl_driver
xww1 wwlb1 ISO wwl1 vddp_dec VSS wwl_driver

* replica wordline load of one row
xrwlload rwl VSS replica_wordline_load

* block drivers
xbd0 busy dec0 rgo0 rgo1 rgor blk0 rwlb0_0 rwlb0_1 rwlbr0 vddp_dec VSS block_driver
xbd1 busy dec1 rgo0 rgo1 rgor blk1 rwlb1_0 rwlb1_1 rwlbr1 vddp_dec VSS block_driver
xbd2 busy dec2 rgo0 rgo1 rgor blk2 rwlb2_0 rwlb2_1 rwlbr2 vddp_dec VSS block_driver
xbd3 busy dec3 rgo0 rgo1 rgor blk3 rwlb3_0 rwlb3_1 rwlbr3 vddp_dec VSS block_driver

* drawn core: the replica column and the sixteen columns with the lines that cross them
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3
+ rwlb0_0 rwlb1_0 rwlb2_0 rwlb3_0 rwlb0_1 rwlb1_1 rwlb2_1 rwlb3_1 rwlbr0 rwlbr1 rwlbr2 rwlbr3 wwl0 wwl1 pchb0 pchb1 wen0 wen1 sae0 sae1 rpchb rrbl
+ d0_l d1_l d2_l d3_l d4_l d5_l d6_l d7_l
+ sop0 son0 sop1 son1 sop2 son2 sop3 son3 sop4 son4 sop5 son5 sop6 son6 sop7 son7
+ sop8 son8 sop9 son9 sop10 son10 sop11 son11 sop12 son12 sop13 son13 sop14 son14 sop15 son15
+ VDD vddp_col vddp_reg VSS array

* byte select, output latches and drivers
xol0 sop0 son0 sop1 son1 a0_l a0_lb isob ql0 qlb0 vddp_out VSS out_latch
xqd0 qlb0 ISO Q0 VDD VSS q_driver
xol1 sop2 son2 sop3 son3 a0_l a0_lb isob ql1 qlb1 vddp_out VSS out_latch
xqd1 qlb1 ISO Q1 VDD VSS q_driver
xol2 sop4 son4 sop5 son5 a0_l a0_lb isob ql2 qlb2 vddp_out VSS out_latch
xqd2 qlb2 ISO Q2 VDD VSS q_driver
xol3 sop6 son6 sop7 son7 a0_l a0_lb isob ql3 qlb3 vddp_out VSS out_latch
xqd3 qlb3 ISO Q3 VDD VSS q_driver
xol4 sop8 son8 sop9 son9 a0_l a0_lb isob ql4 qlb4 vddp_out VSS out_latch
xqd4 qlb4 ISO Q4 VDD VSS q_driver
xol5 sop10 son10 sop11 son11 a0_l a0_lb isob ql5 qlb5 vddp_out VSS out_latch
xqd5 qlb5 ISO Q5 VDD VSS q_driver
xol6 sop12 son12 sop13 son13 a0_l a0_lb isob ql6 qlb6 vddp_out VSS out_latch
xqd6 qlb6 ISO Q6 VDD VSS q_driver
xol7 sop14 son14 sop15 son15 a0_l a0_lb isob ql7 qlb7 vddp_out VSS out_latch
xqd7 qlb7 ISO Q7 VDD VSS q_driver
.ends
