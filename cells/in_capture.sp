* Input capture latch
.subckt in_capture D G GB R Q QB VDDP VSS
* input stage, open while G is high
XP1 p1 D VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XP2 QB GB p1 VDDP sg13_lv_pmos w=0.4u l=0.13u
XN1 QB G n1 VSS sg13_lv_nmos w=0.3u l=0.13u
XN2 n1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Q = NOR(QB, R); R clears the captured value
XP3 p3 R VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XP4 Q QB p3 VDDP sg13_lv_pmos w=0.6u l=0.13u
XN3 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XN4 Q R VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* keeper, closed while G is low
XP5 p5 Q VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u $ minimum size, switched off while the latch is open
XP6 QB G p5 VDDP sg13_lv_pmos w=0.15u l=0.13u
XN5 QB GB n5 VSS sg13_lv_nmos w=0.15u l=0.13u
XN6 n5 Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
