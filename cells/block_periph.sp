* Local block periphery
.subckt block_periph LBL LBLB WBL WBLB RBL RBLB BLK WWL RWLB VDDP VSS
XMASK1 LBL BLK WBL VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, clears LBL well within the reset and adds least junction to it
XMASK2 LBLB BLK WBLB VSS sg13_lv_nmos w=0.15u l=0.13u $ matches XMASK1
XWR1 LBL WWL WBL VSS sg13_lv_nmos w=0.6u l=0.13u $ 4x the access device, so the cell sets the write margin
XWR2 LBLB WWL WBLB VSS sg13_lv_nmos w=0.6u l=0.13u $ matches XWR1
XRD1 RBLB LBL RWLB VSS sg13_lv_nmos w=0.3u l=0.13u $ about 60 uA at ss and -40 C against the 7.5 uA that RBL needs
XRD2 RBL LBLB RWLB VSS sg13_lv_nmos w=0.3u l=0.13u $ matches XRD1
XP1 cs RWLB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u $ feeds the pair device that turns on, twice its width
XP2 LBL LBLB cs VDDP sg13_lv_pmos w=0.3u l=0.13u $ swings LBL to 90 % in about 0.22 ns at ss and -40 C
XP3 LBLB LBL cs VDDP sg13_lv_pmos w=0.3u l=0.13u $ matches XP2
.ends
