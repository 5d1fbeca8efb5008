* Replica column
.subckt replica_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLK0 BLK1 BLK2 BLK3 RWLBR0 RWLBR1 RWLBR2 RWLBR3
+ RRBL RPCHB VDD VDDP VSS
xr0 WL0 WL1 WL2 WL3 RRBL BLK0 RWLBR0 VDD VDDP VSS replica
xr1 WL4 WL5 WL6 WL7 RRBL BLK1 RWLBR1 VDD VDDP VSS replica
xr2 WL8 WL9 WL10 WL11 RRBL BLK2 RWLBR2 VDD VDDP VSS replica
xr3 WL12 WL13 WL14 WL15 RRBL BLK3 RWLBR3 VDD VDDP VSS replica
xpc RRBL RRBL RPCHB VDDP precharge

* wire, as the extracted read bitline of the drawn column
crrbl RRBL VSS 13f
.ends
