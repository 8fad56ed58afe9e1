* a capacitor value written as 1.0e-1x
.subckt HAND A PN VSS
C1 PN VSS 1e-15
C2 pn__a_1_2t3 VSS 1.0e-1x
.ends HAND
