* base with C0 on the other end of R0
.subckt BASE A Y VDD VSS
X0 Y A n1 VSS sg13_lv_nmos w=0.8u l=0.13u
X1 n2 A VDD VDD sg13_lv_pmos w=1.6u l=0.13u
R0 n1 n3 12.5
R1 n3 VSS 7.25
C0 n1 VSS 1.5e-15
R2 n2 Y 20.0
C1 Y VSS 2e-15
.ends BASE
