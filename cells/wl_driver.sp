* Wordline driver
.subckt wl_driver WLB ISO WL VDDP VSS
* last stage NOR with isolation
XP1 mid WLB VDDP VDDP sg13_lv_pmos w=3u l=0.13u $ series pair, rise of 17 columns of access gates
XP2 WL ISO mid VDDP sg13_lv_pmos w=3u l=0.13u $ matches XP1
XN1 WL WLB VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ fall must beat the replica wordline detector
XN2 WL ISO VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds WL low in standby only
.ends
