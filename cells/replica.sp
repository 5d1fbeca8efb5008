* Replica block
.subckt replica WL0 WL1 WL2 WL3 RRBL BLK RWLB VDD VDDP VSS
* four bit cells with q tied to VDD and qb to VSS, as drawn
XPU1_0 VDD VSS VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ the bit cell's devices, shorted or held off by the ties
XPU2_0 VSS VDD VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XPD1_0 VDD VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2_0 VSS VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPG1_0 VDD WL0 lbl VSS sg13_lv_nmos w=0.15u l=0.13u $ as the bit cell's access device
XPG2_0 VSS WL0 lblb VSS sg13_lv_nmos w=0.15u l=0.13u
XPU1_1 VDD VSS VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XPU2_1 VSS VDD VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XPD1_1 VDD VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2_1 VSS VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPG1_1 VDD WL1 lbl VSS sg13_lv_nmos w=0.15u l=0.13u
XPG2_1 VSS WL1 lblb VSS sg13_lv_nmos w=0.15u l=0.13u
XPU1_2 VDD VSS VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XPU2_2 VSS VDD VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XPD1_2 VDD VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2_2 VSS VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPG1_2 VDD WL2 lbl VSS sg13_lv_nmos w=0.15u l=0.13u
XPG2_2 VSS WL2 lblb VSS sg13_lv_nmos w=0.15u l=0.13u
XPU1_3 VDD VSS VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XPU2_3 VSS VDD VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XPD1_3 VDD VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2_3 VSS VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPG1_3 VDD WL3 lbl VSS sg13_lv_nmos w=0.15u l=0.13u
XPG2_3 VSS WL3 lblb VSS sg13_lv_nmos w=0.15u l=0.13u

* block periphery with its write path tied off
XMASK1 lbl BLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMASK2 lblb BLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XWR1 lbl VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ kept for the junction that a real block's LBL carries
XWR2 lblb VSS VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XP1 cs RWLB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XP2 lbl lblb cs VDDP sg13_lv_pmos w=0.3u l=0.13u
XP3 lblb lbl cs VDDP sg13_lv_pmos w=0.3u l=0.13u

* four read buffers, so RRBL falls four times as fast as a real RBL
XRD0 RRBL lbl RWLB VSS sg13_lv_nmos w=0.3u l=0.13u
XRD1 RRBL lbl RWLB VSS sg13_lv_nmos w=0.3u l=0.13u
XRD2 RRBL lbl RWLB VSS sg13_lv_nmos w=0.3u l=0.13u
XRD3 RRBL lbl RWLB VSS sg13_lv_nmos w=0.3u l=0.13u

* wire of the drawn replica block (extracted core, xrep_xr3_lbl and _lblb, 2026-12-24)
clbl lbl VSS 4.28f
clblb lblb VSS 4.06f
.ends
