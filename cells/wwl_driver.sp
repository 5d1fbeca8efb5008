* Write wordline driver
.subckt wwl_driver WWLB ISO WWL VDDP VSS
* enable, NOR with isolation
XP1 en1 WWLB VDDP VDDP sg13_lv_pmos w=3u l=0.13u $ series pair, drives the 6 um predriver
XP2 en ISO en1 VDDP sg13_lv_pmos w=3u l=0.13u $ matches XP1
XN1 en WWLB VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ fast fall, ends the write
XN2 en ISO VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds en low against the pair's coupling as VDDP jumps at power-up

* predriver
XP3 enb en VDDP VDDP sg13_lv_pmos w=3u l=0.13u $ output gate of 20 um
XN3 enb en VSS VSS sg13_lv_nmos w=3u l=0.13u

* output stage, about 275 fF of line: eight columns of wire, their 64 write-access gates and the link
XP4 WWL enb VDDP VDDP sg13_lv_pmos w=14u l=0.13u $ WWL at 90 % within 0.5 ns of WWLB at ss, 1.08 V, -40 C
XN4 WWL enb VSS VSS sg13_lv_nmos w=6u l=0.13u $ fall within the wordline's own
XN5 WWL ISO VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ holds WWL low while VDDP is collapsed or jumps
.ends
