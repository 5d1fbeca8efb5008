* Row decoder
.subckt row_decoder A1 A1B A2 A2B A3 A3B A4 A4B WLEN WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7
+ WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 DEC0 DEC1 DEC2 DEC3 VDDP VSS
* row in block, gated by WLEN: k0 = A2B A1B, k1 = A2B A1, k2 = A2 A1B, k3 = A2 A1
XK0P1 k0n A2B VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XK0P2 k0n A1B VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XK0P3 k0n WLEN VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XK0N1 k0n A2B k0a VSS sg13_lv_nmos w=0.6u l=0.13u
XK0N2 k0a A1B k0b VSS sg13_lv_nmos w=0.6u l=0.13u
XK0N3 k0b WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XK0P4 k0 k0n VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u $ drives four row gates
XK0N4 k0 k0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XK1P1 k1n A2B VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XK1P2 k1n A1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XK1P3 k1n WLEN VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XK1N1 k1n A2B k1a VSS sg13_lv_nmos w=0.6u l=0.13u
XK1N2 k1a A1 k1b VSS sg13_lv_nmos w=0.6u l=0.13u
XK1N3 k1b WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XK1P4 k1 k1n VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XK1N4 k1 k1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XK2P1 k2n A2 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XK2P2 k2n A1B VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XK2P3 k2n WLEN VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XK2N1 k2n A2 k2a VSS sg13_lv_nmos w=0.6u l=0.13u
XK2N2 k2a A1B k2b VSS sg13_lv_nmos w=0.6u l=0.13u
XK2N3 k2b WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XK2P4 k2 k2n VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XK2N4 k2 k2n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XK3P1 k3n A2 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XK3P2 k3n A1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XK3P3 k3n WLEN VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XK3N1 k3n A2 k3a VSS sg13_lv_nmos w=0.6u l=0.13u
XK3N2 k3a A1 k3b VSS sg13_lv_nmos w=0.6u l=0.13u
XK3N3 k3b WLEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XK3P4 k3 k3n VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XK3N4 k3 k3n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* block row, also the block select: DEC0 = A4B A3B .. DEC3 = A4 A3
XJ0P1 j0n A4B VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XJ0P2 j0n A3B VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XJ0N1 j0n A4B j0a VSS sg13_lv_nmos w=0.4u l=0.13u
XJ0N2 j0a A3B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XJ0P3 DEC0 j0n VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u $ four row gates and a block driver
XJ0N3 DEC0 j0n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XJ1P1 j1n A4B VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XJ1P2 j1n A3 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XJ1N1 j1n A4B j1a VSS sg13_lv_nmos w=0.4u l=0.13u
XJ1N2 j1a A3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XJ1P3 DEC1 j1n VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XJ1N3 DEC1 j1n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XJ2P1 j2n A4 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XJ2P2 j2n A3B VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XJ2N1 j2n A4 j2a VSS sg13_lv_nmos w=0.4u l=0.13u
XJ2N2 j2a A3B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XJ2P3 DEC2 j2n VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XJ2N3 DEC2 j2n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XJ3P1 j3n A4 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XJ3P2 j3n A3 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XJ3N1 j3n A4 j3a VSS sg13_lv_nmos w=0.4u l=0.13u
XJ3N2 j3a A3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XJ3P3 DEC3 j3n VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u
XJ3N3 DEC3 j3n VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* row gates, WLB(4j + k) = NAND(kk, DECj)
XR0P1 WLB0 k0 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR0P2 WLB0 DEC0 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR0N1 WLB0 k0 r0a VSS sg13_lv_nmos w=0.6u l=0.13u
XR0N2 r0a DEC0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR1P1 WLB1 k1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR1P2 WLB1 DEC0 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR1N1 WLB1 k1 r1a VSS sg13_lv_nmos w=0.6u l=0.13u
XR1N2 r1a DEC0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR2P1 WLB2 k2 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR2P2 WLB2 DEC0 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR2N1 WLB2 k2 r2a VSS sg13_lv_nmos w=0.6u l=0.13u
XR2N2 r2a DEC0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR3P1 WLB3 k3 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR3P2 WLB3 DEC0 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR3N1 WLB3 k3 r3a VSS sg13_lv_nmos w=0.6u l=0.13u
XR3N2 r3a DEC0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XR4P1 WLB4 k0 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR4P2 WLB4 DEC1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR4N1 WLB4 k0 r4a VSS sg13_lv_nmos w=0.6u l=0.13u
XR4N2 r4a DEC1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR5P1 WLB5 k1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR5P2 WLB5 DEC1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR5N1 WLB5 k1 r5a VSS sg13_lv_nmos w=0.6u l=0.13u
XR5N2 r5a DEC1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR6P1 WLB6 k2 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR6P2 WLB6 DEC1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR6N1 WLB6 k2 r6a VSS sg13_lv_nmos w=0.6u l=0.13u
XR6N2 r6a DEC1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR7P1 WLB7 k3 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR7P2 WLB7 DEC1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR7N1 WLB7 k3 r7a VSS sg13_lv_nmos w=0.6u l=0.13u
XR7N2 r7a DEC1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XR8P1 WLB8 k0 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR8P2 WLB8 DEC2 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR8N1 WLB8 k0 r8a VSS sg13_lv_nmos w=0.6u l=0.13u
XR8N2 r8a DEC2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR9P1 WLB9 k1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR9P2 WLB9 DEC2 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR9N1 WLB9 k1 r9a VSS sg13_lv_nmos w=0.6u l=0.13u
XR9N2 r9a DEC2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR10P1 WLB10 k2 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR10P2 WLB10 DEC2 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR10N1 WLB10 k2 r10a VSS sg13_lv_nmos w=0.6u l=0.13u
XR10N2 r10a DEC2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR11P1 WLB11 k3 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR11P2 WLB11 DEC2 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR11N1 WLB11 k3 r11a VSS sg13_lv_nmos w=0.6u l=0.13u
XR11N2 r11a DEC2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XR12P1 WLB12 k0 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR12P2 WLB12 DEC3 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR12N1 WLB12 k0 r12a VSS sg13_lv_nmos w=0.6u l=0.13u
XR12N2 r12a DEC3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR13P1 WLB13 k1 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR13P2 WLB13 DEC3 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR13N1 WLB13 k1 r13a VSS sg13_lv_nmos w=0.6u l=0.13u
XR13N2 r13a DEC3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR14P1 WLB14 k2 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR14P2 WLB14 DEC3 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR14N1 WLB14 k2 r14a VSS sg13_lv_nmos w=0.6u l=0.13u
XR14N2 r14a DEC3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XR15P1 WLB15 k3 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR15P2 WLB15 DEC3 VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR15N1 WLB15 k3 r15a VSS sg13_lv_nmos w=0.6u l=0.13u
XR15N2 r15a DEC3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends
