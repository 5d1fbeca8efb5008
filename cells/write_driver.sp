* Write driver
.subckt write_driver D WEN WBL WBLB VDDP VSS
* data and enable complements
XPI1 db D VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNI1 db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPI2 wenb WEN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XNI2 wenb WEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WBL = NOR(db, wenb)
XPA1 pa db VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u $ series pair raises 25 fF of WBL within 0.4 ns
XPA2 WBL wenb pa VDDP sg13_lv_pmos w=1.2u l=0.13u $ matches XPA1
XNA1 WBL db VSS VSS sg13_lv_nmos w=1u l=0.13u $ pulls the cell's '1' node down through WR and the access device
XNA2 WBL wenb VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds WBL at 0 V between writes

* WBLB = NOR(D, wenb)
XPB1 pb D VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u $ as XPA1
XPB2 WBLB wenb pb VDDP sg13_lv_pmos w=1.2u l=0.13u $ as XPA2
XNB1 WBLB D VSS VSS sg13_lv_nmos w=1u l=0.13u $ as XNA1
XNB2 WBLB wenb VSS VSS sg13_lv_nmos w=1u l=0.13u $ as XNA2
.ends
