* Periphery header switch
.subckt header HDRN VDD VDDP VSS
* gate driver on the always-on supply
XP1 g1 HDRN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN1 g1 HDRN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP2 gate g1 VDD VDD sg13_lv_pmos w=2u l=0.13u $ turns the switch over in about 0.5 ns
XN2 gate g1 VSS VSS sg13_lv_nmos w=1u l=0.13u

* switch, 40 mV at the fast-mode average current, about 0.5 uA off at ff and 105 C
XSW VDDP gate VDD VDD sg13_lv_pmos w=60u l=0.13u ng=30
.ends
