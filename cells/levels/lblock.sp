* Local block of four cells

* Local bitline wire as the drawn column's extraction gives it (3.94 fF on LBL, 3.88 fF on LBLB).
* The cell margin and column-level read benches use this block; the macro simulates the drawn column.
.param lbl_wire_cap = 3.9f

.subckt lblock WL0 WL1 WL2 WL3 WBL WBLB RBL RBLB BLK WWL RWLB VDD VDDP VSS
x0 WL0 lbl lblb VDD VSS bitcell
x1 WL1 lbl lblb VDD VSS bitcell
x2 WL2 lbl lblb VDD VSS bitcell
x3 WL3 lbl lblb VDD VSS bitcell
xp lbl lblb WBL WBLB RBL RBLB BLK WWL RWLB VDDP VSS block_periph
clbl lbl VSS {lbl_wire_cap}
clblb lblb VSS {lbl_wire_cap}
.ends
