* Noise margin test cell and block

* Test cell: the devices of bitcell with Seevinck's noise sources in series with both
* inverter inputs, opposing the stored 1 at q. Its devices must stay equal to bitcell's.
.subckt snm_cell WL LBL LBLB VDD VSS
XPU1 q gb VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XPU2 qb gq VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XPD1 q gb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2 qb gq VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPG1 q WL LBL VSS sg13_lv_nmos w=0.15u l=0.13u
XPG2 qb WL LBLB VSS sg13_lv_nmos w=0.15u l=0.13u
VN1 q gq dc {vn}
VN2 gb qb dc {vn}
.ends

* Block under test: lblock with the test cell in place of x0
.subckt snm_block WL0 WL1 WL2 WL3 WBL WBLB RBL RBLB BLK WWL RWLB VDD VDDP VSS
x0 WL0 lbl lblb VDD VSS snm_cell
x1 WL1 lbl lblb VDD VSS bitcell
x2 WL2 lbl lblb VDD VSS bitcell
x3 WL3 lbl lblb VDD VSS bitcell
xp lbl lblb WBL WBLB RBL RBLB BLK WWL RWLB VDDP VSS block_periph
clbl lbl VSS {lbl_wire_cap}
clblb lblb VSS {lblb_wire_cap}
.ends
