* Block and read wordline driver
.subckt block_driver BUSY DEC RGO0 RGO1 RGOR BLK RWLB0 RWLB1 RWLBR VDDP VSS
* BLK = NAND(BUSY, DEC), 34 mask gates and the row wire
XB1 BLK BUSY VDDP VDDP sg13_lv_pmos w=2u l=0.13u $ BLK must rise within 0.3 ns at ss to clamp the local bitlines
XB2 BLK DEC VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XB3 BLK BUSY b1 VSS sg13_lv_nmos w=2u l=0.13u
XB4 b1 DEC VSS VSS sg13_lv_nmos w=2u l=0.13u

* RWLB for each half, head switches and read-buffer feet of eight columns
XH01 RWLB0 RGO0 VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u
XH02 RWLB0 DEC VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u
XH03 RWLB0 RGO0 h0 VSS sg13_lv_nmos w=4u l=0.13u $ sinks eight read currents with under 60 mV of rise
XH04 h0 DEC VSS VSS sg13_lv_nmos w=4u l=0.13u
XH11 RWLB1 RGO1 VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u
XH12 RWLB1 DEC VDDP VDDP sg13_lv_pmos w=1.5u l=0.13u
XH13 RWLB1 RGO1 h1 VSS sg13_lv_nmos w=4u l=0.13u
XH14 h1 DEC VSS VSS sg13_lv_nmos w=4u l=0.13u

* replica block's RWLB, same stack scaled to its four read buffers
XHR1 RWLBR RGOR VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
XHR2 RWLBR DEC VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
XHR3 RWLBR RGOR hr VSS sg13_lv_nmos w=2u l=0.13u
XHR4 hr DEC VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends
