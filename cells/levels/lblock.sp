* Local block of four cells

* Local bitline wire of an inner column of the drawn core (extracted core, xcol14_xb3_lbl and
* _lblb, 2026-12-24), which includes 0.5 fF to the facing local bitline of the mirrored
* neighbour. The cell margin and column-level read benches use this block; the macro simulates
* the drawn core.
.param lbl_wire_cap = 4.22f
.param lblb_wire_cap = 4.16f

.subckt lblock WL0 WL1 WL2 WL3 WBL WBLB RBL RBLB BLK WWL RWLB VDD VDDP VSS
x0 WL0 lbl lblb VDD VSS bitcell
x1 WL1 lbl lblb VDD VSS bitcell
x2 WL2 lbl lblb VDD VSS bitcell
x3 WL3 lbl lblb VDD VSS bitcell
xp lbl lblb WBL WBLB RBL RBLB BLK WWL RWLB VDDP VSS block_periph
clbl lbl VSS {lbl_wire_cap}
clblb lblb VSS {lblb_wire_cap}
.ends
