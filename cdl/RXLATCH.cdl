* ==============================================================================
* RXLATCH.cdl  CML latch with clocked tails
* ==============================================================================

.subckt RXLATCH D D_N CLK CLK_N Q Q_N TAILB SWREF VDD VSS
XMTA Q_N D   NT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
XMTB Q   D_N NT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
XMHA Q_N Q   NH VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
XMHB Q   Q_N NH VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
XRA  VDD Q   VDD rppd w=0.7u l=2.46u b=0 m=1
XRB  VDD Q_N VDD rppd w=0.7u l=2.46u b=0 m=1
XMST NT CLK   TT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=30
XMSH NH CLK_N TH VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=30
XMTT TT TAILB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=30
XMHT TH TAILB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=30
.ends RXLATCH
