* Latch sense amplifier
.subckt sense_amp INP INN SAE OUTP OUTN VDDP VSS
XTAIL tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u $ fires the latch
XIN1 x1 INP tail VSS sg13_lv_nmos w=1u l=0.2u $ input pair, long for offset (untrimmed)
XIN2 x2 INN tail VSS sg13_lv_nmos w=1u l=0.2u $ matches XIN1

* cross-coupled latch
XLN1 OUTN OUTP x1 VSS sg13_lv_nmos w=0.5u l=0.13u
XLN2 OUTP OUTN x2 VSS sg13_lv_nmos w=0.5u l=0.13u
XLP1 OUTN OUTP VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XLP2 OUTP OUTN VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u

* reset high while SAE is low
XR1 OUTN SAE VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR2 OUTP SAE VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u
XR3 x1 SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u $ clears the internal nodes, no memory between reads
XR4 x2 SAE VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u $ matches XR3
.ends
