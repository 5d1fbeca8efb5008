* Column of sram32x8 from its leaf cells
* The drawn column is compared with this netlist. It is the column of the design
* without the estimated wire capacitors, which the layout replaces by its own wires.
.include ../cells/bitcell.sp
.include ../cells/block_periph.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp

.subckt lblock WL0 WL1 WL2 WL3 WBL WBLB RBL RBLB BLK WWL RWLB VDD VDDP VSS
x0 WL0 lbl lblb VDD VSS bitcell
x1 WL1 lbl lblb VDD VSS bitcell
x2 WL2 lbl lblb VDD VSS bitcell
x3 WL3 lbl lblb VDD VSS bitcell
xp lbl lblb WBL WBLB RBL RBLB BLK WWL RWLB VDDP VSS block_periph
.ends

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLB0 RWLB1 RWLB2 RWLB3
+ WWL PCHB WEN D SAE SOP SON VDD VDDP VSS
xb0 WL0 WL1 WL2 WL3 wbl wblb rbl rblb BLK0 WWL RWLB0 VDD VDDP VSS lblock
xb1 WL4 WL5 WL6 WL7 wbl wblb rbl rblb BLK1 WWL RWLB1 VDD VDDP VSS lblock
xb2 WL8 WL9 WL10 WL11 wbl wblb rbl rblb BLK2 WWL RWLB2 VDD VDDP VSS lblock
xb3 WL12 WL13 WL14 WL15 wbl wblb rbl rblb BLK3 WWL RWLB3 VDD VDDP VSS lblock
xpc rbl rblb PCHB VDDP precharge
xwd D WEN wbl wblb VDDP VSS write_driver
xsa rbl rblb SAE SOP SON VDDP VSS sense_amp
.ends
