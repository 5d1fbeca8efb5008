* 6T bitcell
.subckt bitcell WL LBL LBLB VDD VSS
XPU1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ weak enough to write through the access device, long against leakage
XPU2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.3u $ matches XPU1
XPD1 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ low trip point, so a half-selected 1 node can dip further
XPD2 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ matches XPD1
XPG1 q WL LBL VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, slows the charge sharing with LBL; L=0.13 leaks least
XPG2 qb WL LBLB VSS sg13_lv_nmos w=0.15u l=0.13u $ matches XPG1
.ends
