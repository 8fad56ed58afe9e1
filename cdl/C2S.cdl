* ==============================================================================
* C2S.cdl  CML to CMOS converter
* ==============================================================================

* SWREF passes through the cell and connects to no device.
.subckt C2S A A_N Y TAILB SWREF VDD VSS

* input pair, 3 tail units
XM1A X A ST VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=2
XM1B O A_N ST VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=2
XMT ST TAILB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=15

* mirror load
XMPD X X VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=3
XMPM O X VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=3

* output inverters
XI1N B O VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XI1P B O VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XI2N Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XI2P Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends C2S
