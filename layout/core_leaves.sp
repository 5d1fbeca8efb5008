* Core of sram32x8 from its leaf cells
* The drawn core is compared with this netlist. Like the column's, it carries no
* estimated wire capacitors: the layout brings its own wires.
.include column_leaves.sp

* Replica cell: the bit cell with its storage nodes tied, q to VDD and qb to VSS.
* PU1 and PD2 are then shorted, and PU2 and PD1 are held off.
.subckt replica_cell WL LBL LBLB VDD VSS
XPU1 VDD VSS VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XPU2 VSS VDD VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XPD1 VDD VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2 VSS VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPG1 VDD WL LBL VSS sg13_lv_nmos w=0.15u l=0.13u
XPG2 VSS WL LBLB VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

* Replica block periphery: the block's own, with no write path and k = 4 read buffers on LBL
.subckt replica_periph LBL LBLB RRBL BLK RWLB VDDP VSS
XMASK1 LBL BLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMASK2 LBLB BLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XWR1 LBL VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XWR2 LBLB VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRD0 RRBL LBL RWLB VSS sg13_lv_nmos w=0.3u l=0.13u
XRD1 RRBL LBL RWLB VSS sg13_lv_nmos w=0.3u l=0.13u
XRD2 RRBL LBL RWLB VSS sg13_lv_nmos w=0.3u l=0.13u
XRD3 RRBL LBL RWLB VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 cs RWLB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XP2 LBL LBLB cs VDDP sg13_lv_pmos w=0.3u l=0.13u
XP3 LBLB LBL cs VDDP sg13_lv_pmos w=0.3u l=0.13u
.ends

.subckt replica_block WL0 WL1 WL2 WL3 RRBL BLK RWLB VDD VDDP VSS
x0 WL0 lbl lblb VDD VSS replica_cell
x1 WL1 lbl lblb VDD VSS replica_cell
x2 WL2 lbl lblb VDD VSS replica_cell
x3 WL3 lbl lblb VDD VSS replica_cell
xp lbl lblb RRBL BLK RWLB VDDP VSS replica_periph
.ends

.subckt replica_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3
+ RWLBR0 RWLBR1 RWLBR2 RWLBR3 RRBL RPCHB VDD VDDP VSS
xr0 WL0 WL1 WL2 WL3 RRBL BLK0 RWLBR0 VDD VDDP VSS replica_block
xr1 WL4 WL5 WL6 WL7 RRBL BLK1 RWLBR1 VDD VDDP VSS replica_block
xr2 WL8 WL9 WL10 WL11 RRBL BLK2 RWLBR2 VDD VDDP VSS replica_block
xr3 WL12 WL13 WL14 WL15 RRBL BLK3 RWLBR3 VDD VDDP VSS replica_block
xpc RRBL RRBL RPCHB VDDP precharge
.ends

* Drawn core: the replica column at the row drivers' side, then the sixteen columns
* Column c holds bit c/2 for A[0] = c mod 2; the replica column runs from VDDPR.
.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3
+ RWLB0_0 RWLB1_0 RWLB2_0 RWLB3_0 RWLB0_1 RWLB1_1 RWLB2_1 RWLB3_1 RWLBR0 RWLBR1 RWLBR2 RWLBR3 WWL0 WWL1 PCHB0
+ PCHB1 WEN0 WEN1 SAE0 SAE1 RPCHB RRBL D0 D1 D2 D3 D4 D5 D6 D7 SOP0 SON0 SOP1 SON1 SOP2 SON2 SOP3 SON3 SOP4
+ SON4 SOP5 SON5 SOP6 SON6 SOP7 SON7 SOP8 SON8 SOP9 SON9 SOP10 SON10 SOP11 SON11 SOP12 SON12 SOP13 SON13 SOP14
+ SON14 SOP15 SON15 VDD VDDP VDDPR VSS
xrep WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLBR0 RWLBR1 RWLBR2 RWLBR3 RRBL RPCHB VDD VDDPR VSS replica_column
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_0 RWLB1_0 RWLB2_0 RWLB3_0
+ WWL0 PCHB0 WEN0 D0 SAE0 SOP0 SON0 VDD VDDP VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_1 RWLB1_1 RWLB2_1 RWLB3_1
+ WWL1 PCHB1 WEN1 D0 SAE1 SOP1 SON1 VDD VDDP VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_0 RWLB1_0 RWLB2_0 RWLB3_0
+ WWL0 PCHB0 WEN0 D1 SAE0 SOP2 SON2 VDD VDDP VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_1 RWLB1_1 RWLB2_1 RWLB3_1
+ WWL1 PCHB1 WEN1 D1 SAE1 SOP3 SON3 VDD VDDP VSS column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_0 RWLB1_0 RWLB2_0 RWLB3_0
+ WWL0 PCHB0 WEN0 D2 SAE0 SOP4 SON4 VDD VDDP VSS column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_1 RWLB1_1 RWLB2_1 RWLB3_1
+ WWL1 PCHB1 WEN1 D2 SAE1 SOP5 SON5 VDD VDDP VSS column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_0 RWLB1_0 RWLB2_0 RWLB3_0
+ WWL0 PCHB0 WEN0 D3 SAE0 SOP6 SON6 VDD VDDP VSS column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_1 RWLB1_1 RWLB2_1 RWLB3_1
+ WWL1 PCHB1 WEN1 D3 SAE1 SOP7 SON7 VDD VDDP VSS column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_0 RWLB1_0 RWLB2_0 RWLB3_0
+ WWL0 PCHB0 WEN0 D4 SAE0 SOP8 SON8 VDD VDDP VSS column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_1 RWLB1_1 RWLB2_1 RWLB3_1
+ WWL1 PCHB1 WEN1 D4 SAE1 SOP9 SON9 VDD VDDP VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_0 RWLB1_0 RWLB2_0 RWLB3_0
+ WWL0 PCHB0 WEN0 D5 SAE0 SOP10 SON10 VDD VDDP VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_1 RWLB1_1 RWLB2_1 RWLB3_1
+ WWL1 PCHB1 WEN1 D5 SAE1 SOP11 SON11 VDD VDDP VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_0 RWLB1_0 RWLB2_0 RWLB3_0
+ WWL0 PCHB0 WEN0 D6 SAE0 SOP12 SON12 VDD VDDP VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_1 RWLB1_1 RWLB2_1 RWLB3_1
+ WWL1 PCHB1 WEN1 D6 SAE1 SOP13 SON13 VDD VDDP VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_0 RWLB1_0 RWLB2_0 RWLB3_0
+ WWL0 PCHB0 WEN0 D7 SAE0 SOP14 SON14 VDD VDDP VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0_1 RWLB1_1 RWLB2_1 RWLB3_1
+ WWL1 PCHB1 WEN1 D7 SAE1 SOP15 SON15 VDD VDDP VSS column
.ends
