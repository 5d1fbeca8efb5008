* Byte select and output latch
.subckt out_latch SOP0 SON0 SOP1 SON1 SEL SELB ISOB QL QLB VDDP VSS
* select the addressed half after the latch
XS0N setb SELB SON0 VSS sg13_lv_nmos w=0.3u l=0.13u
XS0P setb SEL SON0 VDDP sg13_lv_pmos w=0.3u l=0.13u
XS1N setb SEL SON1 VSS sg13_lv_nmos w=0.3u l=0.13u
XS1P setb SELB SON1 VDDP sg13_lv_pmos w=0.3u l=0.13u
XR0N rstb SELB SOP0 VSS sg13_lv_nmos w=0.3u l=0.13u
XR0P rstb SEL SOP0 VDDP sg13_lv_pmos w=0.3u l=0.13u
XR1N rstb SEL SOP1 VSS sg13_lv_nmos w=0.3u l=0.13u
XR1P rstb SELB SOP1 VDDP sg13_lv_pmos w=0.3u l=0.13u

* QL = NAND(setb, QLB)
XA1 QL setb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XA2 QL QLB VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XA3 QL setb na VSS sg13_lv_nmos w=0.4u l=0.13u
XA4 na QLB VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* QLB = NAND(rstb, QL, ISOB); isolation clears the byte
XB1 QLB rstb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XB2 QLB QL VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XB3 QLB ISOB VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XB4 QLB rstb nb1 VSS sg13_lv_nmos w=0.6u l=0.13u
XB5 nb1 QL nb2 VSS sg13_lv_nmos w=1.2u l=0.13u $ QL arrives last in a read of 1, so its device and the one below are widened
XB6 nb2 ISOB VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends
