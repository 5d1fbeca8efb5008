* Access timer
.subckt access_timer CLK ENL WEL A0L A0LB LE ISO BLKF0 BLKF1 BLKF2 BLKF3 RWLF RRBL
+ G GB GA GAB GD GDB BUSYO WLEN RWLDB RGO0 RGO1 RGOR SAE0 SAE1 PCHB0 PCHB1 RPCHB WWLB0 WWLB1 WEN0 WEN1 ISOB VDDP VSS
* isolation complement
XIS1 ISOB ISO VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XIS2 ISOB ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* clock edge delay, sets the start pulse width; quiet in idle cycles
XC1P c1 CLK VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XC1Q c1 ENL VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XC1N c1 CLK c1a VSS sg13_lv_nmos w=0.3u l=0.13u
XC1M c1a ENL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XC2P c2 c1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XC2N c2 c1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XC3P c3 c2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XC3N c3 c2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XC4P c4 c3 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XC4N c4 c3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XC5P c5 c4 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XC5N c5 c4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* delay load, start pulse of about 250 ps at tt
XCL1 VSS c2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XCL2 VSS c4 VSS VSS sg13_lv_nmos w=1u l=0.13u

* start pulse, setn = NAND(CLK, c5, ENL, ISOB)
XS1 setn CLK VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XS2 setn c5 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XS3 setn ENL VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XS4 setn ISOB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XS5 setn CLK s1 VSS sg13_lv_nmos w=0.8u l=0.13u
XS6 s1 c5 s2 VSS sg13_lv_nmos w=0.8u l=0.13u
XS7 s2 ENL s3 VSS sg13_lv_nmos w=0.8u l=0.13u
XS8 s3 ISOB VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* busy latch, BUSY = NAND(setn, busyb), busyb = NAND(BUSY, finn)
XL1 BUSY setn VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XL2 BUSY busyb VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XL3 BUSY setn l1 VSS sg13_lv_nmos w=0.5u l=0.13u
XL4 l1 busyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XL5 busyb BUSY VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XL6 busyb finn VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XL7 busyb BUSY l2 VSS sg13_lv_nmos w=0.5u l=0.13u
XL8 l2 finn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Clear the latch while iso is high and the replica wordline is low, so that it powers up
* idle. An access that iso cuts ends no earlier than through finn, which waits for the same.
XL9 l3 RWLF VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u $ small, BUSY or finn is low by then, so it meets no pull-down
XL10 busyb ISOB l3 VDDP sg13_lv_pmos w=0.3u l=0.13u $ matches XL9

* busy buffer, block drivers and capture gate
XBB1 bsyn BUSY VDDP VDDP sg13_lv_pmos w=1u l=0.13u $ the latch node drives only this and its own NAND
XBB2 bsyn BUSY VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBB5 busyi bsyn VDDP VDDP sg13_lv_pmos w=3u l=0.13u $ twelve timer gates
XBB6 busyi bsyn VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XBB3 BUSYO bsyn VDDP VDDP sg13_lv_pmos w=3u l=0.13u $ four BLK gates, capture gate and precharge
XBB4 BUSYO bsyn VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XRP1 RPCHB bsyn VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XRP2 RPCHB bsyn VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* capture gate, open while CLK is low and no access runs
XG1 gm CLK VDDP VDDP sg13_lv_pmos w=1u l=0.13u
XG2 gnor BUSYO gm VDDP sg13_lv_pmos w=1u l=0.13u
XG3 gnor CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG4 gnor BUSYO VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG5 GB gnor VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u $ EN and WE latches only
XG6 GB gnor VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG7 G GB VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XG8 G GB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* address latches open only when EN is high, data latches only on writes
XGA1 GAB gnor VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGA2 GAB ENL VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGA3 GAB gnor ga1 VSS sg13_lv_nmos w=0.6u l=0.13u
XGA4 ga1 ENL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XGA5 GA GAB VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u $ five latches
XGA6 GA GAB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XGD1 GDB gnor VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGD2 GDB ENL VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGD3 GDB WEL VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGD4 GDB gnor gd1 VSS sg13_lv_nmos w=0.8u l=0.13u
XGD5 gd1 ENL gd2 VSS sg13_lv_nmos w=0.8u l=0.13u
XGD6 gd2 WEL VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XGD7 GD GDB VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u $ eight latches
XGD8 GD GDB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* far-end BLK-low detector
XD1 blkseen BLKF0 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XD2 blkseen BLKF1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XD3 blkseen BLKF2 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XD4 blkseen BLKF3 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XD5 blkseen BLKF0 d1 VSS sg13_lv_nmos w=0.8u l=0.13u
XD6 d1 BLKF1 d2 VSS sg13_lv_nmos w=0.8u l=0.13u
XD7 d2 BLKF2 d3 VSS sg13_lv_nmos w=0.8u l=0.13u
XD8 d3 BLKF3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* replica read bitline detector, trips near half supply
XT1 sgo RRBL VDDP VDDP sg13_lv_pmos w=3.2u l=0.13u $ drives both SAE gates and the WL-off gate; 2.4 um took 134 ps from RRBL at half supply at ss
XT2 sgo RRBL VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* wordline off request, wloffb = NOR(sgo, ISO)
XW1 w1 sgo VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
XW2 wloffb ISO w1 VDDP sg13_lv_pmos w=0.8u l=0.13u
XW3 wloffb sgo VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW4 wloffb ISO VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW5 wloff wloffb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XW6 wloff wloffb VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* wordline enable, WLEN = AND(BUSY, blkseen, wloffb)
XE1 wlenn busyi VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XE2 wlenn blkseen VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XE3 wlenn wloffb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XE4 wlenn busyi e1 VSS sg13_lv_nmos w=0.8u l=0.13u
XE5 e1 blkseen e2 VSS sg13_lv_nmos w=0.8u l=0.13u
XE6 e2 wloffb VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XE7 WLEN wlenn VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u $ four predecoder gates and the replica path
XE8 WLEN wlenn VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* replica of the decoder path: predecoder NAND3 and inverter, row NAND2
XQ1 rn3 WLEN VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XQ2 rn3 WLEN q1 VSS sg13_lv_nmos w=0.6u l=0.13u
XQ3 q1 VDDP q2 VSS sg13_lv_nmos w=0.6u l=0.13u
XQ4 q2 VDDP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XQ5 rk rn3 VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XQ6 rk rn3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XQ7 RWLDB rk VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XQ8 RWLDB rk q3 VSS sg13_lv_nmos w=0.6u l=0.13u
XQ9 q3 VDDP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* three more row gates on rk, as on a predecoder line
XQL1 VSS rk VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XQL2 VSS rk VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XQL3 VSS rk VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* far-end replica wordline detector, rwlow = 1 while the replica wordline is low
XF1 rwlow RWLF VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XF2 rwlow RWLF VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* replica delay, one stage loaded by three access devices
* One stage is enough because the local bitline has nearly settled when RWLB falls (432 mV at ss,
* against 454 mV with the five-stage chain, which held RWLB back by a further 0.26 ns).
* The drawn RWLB tracks reach the far block about 140 ps after the replica's own RWLB, so the
* far pair develops for that long on top of this delay, and the fourth load was dropped.
XY1P rdly rwlow VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u
XY1N rdly rwlow VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XYL11 VSS rdly VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ replica access device load
XYL12 VSS rdly VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XYL13 VSS rdly VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* read and half enables, half h is sensed in fast mode or when addressed
XR1 rd WEL VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR2 rd WEL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XH01 half0 LE VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XH02 half0 A0L VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XH03 half0 LE h01 VSS sg13_lv_nmos w=0.4u l=0.13u
XH04 h01 A0L VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XH11 half1 LE VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XH12 half1 A0LB VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XH13 half1 LE h11 VSS sg13_lv_nmos w=0.4u l=0.13u
XH14 h11 A0LB VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* read wordline go, RGOh = AND(rdly, BUSY, rd, halfh), four RWLB drivers each
XGA0P1 GA0n rdly VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGA0P2 GA0n busyi VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGA0P3 GA0n rd VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGA0P4 GA0n half0 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGA0N1 GA0n rdly GA0a VSS sg13_lv_nmos w=1u l=0.13u
XGA0N2 GA0a busyi GA0b VSS sg13_lv_nmos w=1u l=0.13u
XGA0N3 GA0b rd GA0c VSS sg13_lv_nmos w=1u l=0.13u
XGA0N4 GA0c half0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XGA0P5 RGO0 GA0n VDDP VDDP sg13_lv_pmos w=4u l=0.13u
XGA0N5 RGO0 GA0n VSS VSS sg13_lv_nmos w=2u l=0.13u
XGA1P1 GA1n rdly VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGA1P2 GA1n busyi VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGA1P3 GA1n rd VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGA1P4 GA1n half1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGA1N1 GA1n rdly GA1a VSS sg13_lv_nmos w=1u l=0.13u
XGA1N2 GA1a busyi GA1b VSS sg13_lv_nmos w=1u l=0.13u
XGA1N3 GA1b rd GA1c VSS sg13_lv_nmos w=1u l=0.13u
XGA1N4 GA1c half1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XGA1P5 RGO1 GA1n VDDP VDDP sg13_lv_pmos w=4u l=0.13u
XGA1N5 RGO1 GA1n VSS VSS sg13_lv_nmos w=2u l=0.13u

* replica read wordline go, every access
XGRP1 rgorn rdly VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGRP2 rgorn busyi VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGRN1 rgorn rdly gr1 VSS sg13_lv_nmos w=0.6u l=0.13u
XGRN2 gr1 busyi VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XGRP3 RGOR rgorn VDDP VDDP sg13_lv_pmos w=2u l=0.13u
XGRN3 RGOR rgorn VSS VSS sg13_lv_nmos w=1u l=0.13u

* sense enable, SAEh = AND(sgo, PCHBh), eight sense amplifiers each
* PCHBh is AND(BUSY, rd, halfh) and settles long before sgo, so a NAND2 replaces the NAND4.
XGS0P1 GS0n sgo VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGS0P2 GS0n PCHB0 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGS0N1 GS0n sgo GS0a VSS sg13_lv_nmos w=3u l=0.13u $ sgo at the output end, so the stack below is already discharged; 3 um for the 12 um driver
XGS0N2 GS0a PCHB0 VSS VSS sg13_lv_nmos w=3u l=0.13u
XGS0P5 SAE0 GS0n VDDP VDDP sg13_lv_pmos w=8u l=0.13u $ eight tails, 37 fF of extracted SAE wire and the 11.4 fF link
XGS0N5 SAE0 GS0n VSS VSS sg13_lv_nmos w=4u l=0.13u
XGS1P1 GS1n sgo VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGS1P2 GS1n PCHB1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGS1N1 GS1n sgo GS1a VSS sg13_lv_nmos w=3u l=0.13u $ sgo at the output end, so the stack below is already discharged; 3 um for the 12 um driver
XGS1N2 GS1a PCHB1 VSS VSS sg13_lv_nmos w=3u l=0.13u
XGS1P5 SAE1 GS1n VDDP VDDP sg13_lv_pmos w=8u l=0.13u $ eight tails, 37 fF of extracted SAE wire and the 11.4 fF link
XGS1N5 SAE1 GS1n VSS VSS sg13_lv_nmos w=4u l=0.13u

* precharge off while the half is read, PCHBh = AND(BUSY, rd, halfh)
XGP0P1 GP0n busyi VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGP0P2 GP0n rd VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGP0P3 GP0n half0 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGP0N1 GP0n busyi GP0a VSS sg13_lv_nmos w=0.8u l=0.13u
XGP0N2 GP0a rd GP0b VSS sg13_lv_nmos w=0.8u l=0.13u
XGP0N3 GP0b half0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XGP0P5 PCHB0 GP0n VDDP VDDP sg13_lv_pmos w=3u l=0.13u
XGP0N5 PCHB0 GP0n VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XGP1P1 GP1n busyi VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGP1P2 GP1n rd VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGP1P3 GP1n half1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XGP1N1 GP1n busyi GP1a VSS sg13_lv_nmos w=0.8u l=0.13u
XGP1N2 GP1a rd GP1b VSS sg13_lv_nmos w=0.8u l=0.13u
XGP1N3 GP1b half1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XGP1P5 PCHB1 GP1n VDDP VDDP sg13_lv_pmos w=3u l=0.13u
XGP1N5 PCHB1 GP1n VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* write wordline and driver enable of the addressed half
XWW0P1 WWLB0 busyi VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
XWW0P2 WWLB0 WEL VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
XWW0P3 WWLB0 A0LB VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
XWW0N1 WWLB0 busyi ww0a VSS sg13_lv_nmos w=1.5u l=0.13u $ drives the WWL driver input
XWW0N2 ww0a WEL ww0b VSS sg13_lv_nmos w=1.5u l=0.13u
XWW0N3 ww0b A0LB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XWE0P WEN0 WWLB0 VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u $ eight write drivers
XWE0N WEN0 WWLB0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XWW1P1 WWLB1 busyi VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
XWW1P2 WWLB1 WEL VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
XWW1P3 WWLB1 A0L VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u
XWW1N1 WWLB1 busyi ww1a VSS sg13_lv_nmos w=1.5u l=0.13u
XWW1N2 ww1a WEL ww1b VSS sg13_lv_nmos w=1.5u l=0.13u
XWW1N3 ww1b A0L VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XWE1P WEN1 WWLB1 VDDP VDDP sg13_lv_pmos w=1.6u l=0.13u
XWE1N WEN1 WWLB1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* end of access once the replica wordline is low, finn = NAND(BUSY, wloff, rwlow)
XFN1 finn busyi VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XFN2 finn wloff VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XFN3 finn rwlow VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XFN4 finn busyi f1 VSS sg13_lv_nmos w=0.6u l=0.13u
XFN5 f1 wloff f2 VSS sg13_lv_nmos w=0.6u l=0.13u
XFN6 f2 rwlow VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
