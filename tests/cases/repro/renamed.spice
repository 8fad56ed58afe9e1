* base with its inner nets renamed and its lines in another order
.subckt BASE A Y VDD VSS
C1 Y VSS 2e-15
R2 q7 Y 20.0
X1 q7 A VDD VDD sg13_lv_pmos w=1.6u l=0.13u
R1 q2 VSS 7.25
C0 q2 VSS 1.5e-15
R0 q9 q2 12.5
X0 Y A q9 VSS sg13_lv_nmos w=0.8u l=0.13u
.ends BASE
