* Output driver
.subckt q_driver QLB ISO Q VDD VSS
* NOR with isolation, on the always-on supply
XP1 m1 ISO VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ the stack drives the output stages, at ss the slowest edge of a read of 1
XP2 data QLB m1 VDD sg13_lv_pmos w=1.6u l=0.13u
XN1 data QLB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XN2 data ISO VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* output stages
XP3 datab data VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XN3 datab data VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ datab carries 2.4 um of output gate; 0.3 um took 85 ps at ss
XP4 Q datab VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ a buf_4 input and 10 fF in about 60 ps
XN4 Q datab VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ matches XP4
.ends
