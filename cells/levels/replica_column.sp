* Replica column
.subckt replica_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLBR0 RWLBR1 RWLBR2 RWLBR3
+ RRBL RPCHB VDD VDDP VSS
xr0 WL0 WL1 WL2 WL3 RRBL BLK0 RWLBR0 VDD VDDP VSS replica
xr1 WL4 WL5 WL6 WL7 RRBL BLK1 RWLBR1 VDD VDDP VSS replica
xr2 WL8 WL9 WL10 WL11 RRBL BLK2 RWLBR2 VDD VDDP VSS replica
xr3 WL12 WL13 WL14 WL15 RRBL BLK3 RWLBR3 VDD VDDP VSS replica
xpc RRBL RRBL RPCHB VDDP precharge

* Wire of the drawn replica column (extracted core, RRBL, RWLBR0 to RWLBR3 and RPCHB,
* 2026-12-24). RRBL carries 23.96 fF, of which 1.09 fF couples to each RWLBR. Those couplings
* stay in, because the falling RWLBR of the read block pulls RRBL down as it starts to discharge.
crrbl RRBL VSS 19.6f
crrbl_rwlbr0 RRBL RWLBR0 1.09f
crrbl_rwlbr1 RRBL RWLBR1 1.09f
crrbl_rwlbr2 RRBL RWLBR2 1.09f
crrbl_rwlbr3 RRBL RWLBR3 1.09f
crwlbr0 RWLBR0 VSS 1.96f
crwlbr1 RWLBR1 VSS 1.96f
crwlbr2 RWLBR2 VSS 1.96f
crwlbr3 RWLBR3 VSS 1.96f
crpchb RPCHB VSS 1.07f
.ends

* Replica wordline load: the access gates of one row (16 columns x 2 and the replica's 2),
* separate so that each carries its own gate, and the wire of a real row across 16 drawn
* columns and the replica column
.subckt replica_wordline_load RWL VSS
x1 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x2 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x3 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x4 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x5 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x6 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x7 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x8 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x9 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x10 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x11 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x12 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x13 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x14 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x15 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x16 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x17 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x18 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x19 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x20 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x21 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x22 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x23 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x24 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x25 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x26 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x27 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x28 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x29 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x30 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x31 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x32 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x33 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
x34 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
cwire RWL VSS 24f
.ends
