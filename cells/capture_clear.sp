* Capture latch clear
.subckt capture_clear ISOB BUSY CLR VDDP VSS
* CLR = NOR(ISOB, BUSY), high while isolated and the timer is idle
XP1 c1 ISOB VDDP VDDP sg13_lv_pmos w=1u l=0.13u $ series pair, 13 latch clear inputs of 0.9 um
XP2 CLR BUSY c1 VDDP sg13_lv_pmos w=1u l=0.13u $ matches XP1
XN1 CLR ISOB VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ releases the latches within 0.2 ns of iso falling
XN2 CLR BUSY VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends
