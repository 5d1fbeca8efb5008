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

* wordline wire of the replica column; the drawn columns bring their own 1.42 fF each
cwl0 wl0 VSS 1.4f
cwl1 wl1 VSS 1.4f
cwl2 wl2 VSS 1.4f
cwl3 wl3 VSS 1.4f
cwl4 wl4 VSS 1.4f
cwl5 wl5 VSS 1.4f
cwl6 wl6 VSS 1.4f
cwl7 wl7 VSS 1.4f
cwl8 wl8 VSS 1.4f
cwl9 wl9 VSS 1.4f
cwl10 wl10 VSS 1.4f
cwl11 wl11 VSS 1.4f
cwl12 wl12 VSS 1.4f
cwl13 wl13 VSS 1.4f
cwl14 wl14 VSS 1.4f
cwl15 wl15 VSS 1.4f

* links of the per-half lines across the other half's pitches
cwwl0 wwl0 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
cwwl1 wwl1 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
csae0 sae0 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
csae1 sae1 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
cpchb0 pchb0 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
cpchb1 pchb1 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
cwen0 wen0 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
cwen1 wen1 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track

* block drivers; BLK wire of the replica column alone, as on WL, and the RWLB links
xbd0 busy dec0 rgo0 rgo1 rgor blk0 rwlb0_0 rwlb0_1 rwlbr0 vddp_dec VSS block_driver
cblk0 blk0 VSS 1f
crwlb0_0 rwlb0_0 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
crwlb0_1 rwlb0_1 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
xbd1 busy dec1 rgo0 rgo1 rgor blk1 rwlb1_0 rwlb1_1 rwlbr1 vddp_dec VSS block_driver
cblk1 blk1 VSS 1f
crwlb1_0 rwlb1_0 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
crwlb1_1 rwlb1_1 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
xbd2 busy dec2 rgo0 rgo1 rgor blk2 rwlb2_0 rwlb2_1 rwlbr2 vddp_dec VSS block_driver
cblk2 blk2 VSS 1f
crwlb2_0 rwlb2_0 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
crwlb2_1 rwlb2_1 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
xbd3 busy dec3 rgo0 rgo1 rgor blk3 rwlb3_0 rwlb3_1 rwlbr3 vddp_dec VSS block_driver
cblk3 blk3 VSS 1f
crwlb3_0 rwlb3_0 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track
crwlb3_1 rwlb3_1 VSS 11.4f $ 8 foreign pitches x 1.42 fF, the drawn column's Metal3 track

* array, column c = 2 bit + h
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_0 rwlb1_0 rwlb2_0 rwlb3_0
+ wwl0 pchb0 wen0 d0_l sae0 sop0 son0 VDD vddp_col VSS column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_1 rwlb1_1 rwlb2_1 rwlb3_1
+ wwl1 pchb1 wen1 d0_l sae1 sop1 son1 VDD vddp_col VSS column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_0 rwlb1_0 rwlb2_0 rwlb3_0
+ wwl0 pchb0 wen0 d1_l sae0 sop2 son2 VDD vddp_col VSS column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_1 rwlb1_1 rwlb2_1 rwlb3_1
+ wwl1 pchb1 wen1 d1_l sae1 sop3 son3 VDD vddp_col VSS column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_0 rwlb1_0 rwlb2_0 rwlb3_0
+ wwl0 pchb0 wen0 d2_l sae0 sop4 son4 VDD vddp_col VSS column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_1 rwlb1_1 rwlb2_1 rwlb3_1
+ wwl1 pchb1 wen1 d2_l sae1 sop5 son5 VDD vddp_col VSS column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_0 rwlb1_0 rwlb2_0 rwlb3_0
+ wwl0 pchb0 wen0 d3_l sae0 sop6 son6 VDD vddp_col VSS column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_1 rwlb1_1 rwlb2_1 rwlb3_1
+ wwl1 pchb1 wen1 d3_l sae1 sop7 son7 VDD vddp_col VSS column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_0 rwlb1_0 rwlb2_0 rwlb3_0
+ wwl0 pchb0 wen0 d4_l sae0 sop8 son8 VDD vddp_col VSS column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_1 rwlb1_1 rwlb2_1 rwlb3_1
+ wwl1 pchb1 wen1 d4_l sae1 sop9 son9 VDD vddp_col VSS column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_0 rwlb1_0 rwlb2_0 rwlb3_0
+ wwl0 pchb0 wen0 d5_l sae0 sop10 son10 VDD vddp_col VSS column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_1 rwlb1_1 rwlb2_1 rwlb3_1
+ wwl1 pchb1 wen1 d5_l sae1 sop11 son11 VDD vddp_col VSS column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_0 rwlb1_0 rwlb2_0 rwlb3_0
+ wwl0 pchb0 wen0 d6_l sae0 sop12 son12 VDD vddp_col VSS column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_1 rwlb1_1 rwlb2_1 rwlb3_1
+ wwl1 pchb1 wen1 d6_l sae1 sop13 son13 VDD vddp_col VSS column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_0 rwlb1_0 rwlb2_0 rwlb3_0
+ wwl0 pchb0 wen0 d7_l sae0 sop14 son14 VDD vddp_col VSS column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlb0_1 rwlb1_1 rwlb2_1 rwlb3_1
+ wwl1 pchb1 wen1 d7_l sae1 sop15 son15 VDD vddp_col VSS column
xrep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blk0 blk1 blk2 blk3 rwlbr0 rwlbr1 rwlbr2 rwlbr3 rrbl rpchb VDD vddp_reg VSS replica_column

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
