* Read bitline precharge
.subckt precharge RBL RBLB PCHB VDDP
XP1 RBL PCHB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u $ restores 40 fF in the 1.5 ns reset at ss
XP2 RBLB PCHB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u $ matches XP1
XP3 RBL PCHB RBLB VDDP sg13_lv_pmos w=0.3u l=0.13u $ equaliser, removes the residual offset
.ends
