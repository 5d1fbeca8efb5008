* Replica block
.subckt replica WL0 WL1 WL2 WL3 RRBL BLK RWLB VDD VDDP VSS
* four cells fixed at 1, access devices only
XA0 lbl WL0 VDD VSS sg13_lv_nmos w=0.15u l=0.13u $ as the bit cell's access device
XB0 lblb WL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA1 lbl WL1 VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XB1 lblb WL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA2 lbl WL2 VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XB2 lblb WL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA3 lbl WL3 VDD VSS sg13_lv_nmos w=0.15u l=0.13u
XB3 lblb WL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* mask, head switch and cross-coupled pair as in every block
XMASK1 lbl BLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMASK2 lblb BLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP1 cs RWLB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XP2 lbl lblb cs VDDP sg13_lv_pmos w=0.3u l=0.13u
XP3 lblb lbl cs VDDP sg13_lv_pmos w=0.3u l=0.13u

* four read buffers, so RRBL falls four times as fast as a real RBL
XRD0 RRBL lbl RWLB VSS sg13_lv_nmos w=0.3u l=0.13u
XRD1 RRBL lbl RWLB VSS sg13_lv_nmos w=0.3u l=0.13u
XRD2 RRBL lbl RWLB VSS sg13_lv_nmos w=0.3u l=0.13u
XRD3 RRBL lbl RWLB VSS sg13_lv_nmos w=0.3u l=0.13u

* wire, as the extracted local bitline of a real block
clbl lbl VSS 3.9f
clblb lblb VSS 3.9f
.ends
