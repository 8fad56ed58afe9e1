* base with a resistor line cut short
.subckt BASE A Y VDD VSS
X0 Y A n1 VSS sg13_lv_nmos w=0.8u l=0.13u
R0 n1
.ends BASE
