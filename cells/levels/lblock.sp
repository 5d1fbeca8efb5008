* Local block of four cells

* Local bitline wire: four cells of 2.0 um height and about 4 um of periphery give 12 um of
* Metal2, about 2.4 fF at 0.2 fF/um. The cell margin benches take the same value.
.param lbl_wire_cap = 2.4f

.subckt lblock WL0 WL1 WL2 WL3 WBL WBLB RBL RBLB BLK WWL RWLB VDD VDDP VSS
x0 WL0 lbl lblb VDD VSS bitcell
x1 WL1 lbl lblb VDD VSS bitcell
x2 WL2 lbl lblb VDD VSS bitcell
x3 WL3 lbl lblb VDD VSS bitcell
xp lbl lblb WBL WBLB RBL RBLB BLK WWL RWLB VDDP VSS block_periph
clbl lbl VSS {lbl_wire_cap}
clblb lblb VSS {lbl_wire_cap}
.ends
