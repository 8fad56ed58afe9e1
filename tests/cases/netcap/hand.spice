* hand case of char/netcap.tcl
.subckt HAND A PN VSS
C1 PN VSS 1e-15
C2 pn__a_1_2t3 VSS 2.5e-15
C3 PN pn__a_1_2t3 4e-15
C4 A PN__x 0.5e-15
C5 A VSS 9e-15
C6 PNX VSS 7e-15
R1 PN pn__a_1_2t3 12.5
.ends HAND
