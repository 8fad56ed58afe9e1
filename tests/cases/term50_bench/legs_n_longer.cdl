* ==============================================================================
* legs_n_longer.cdl  TERM50 with its N leg 10 % longer
* ==============================================================================
.subckt TERM50 P N VDDT TAILB SWREF VDD VSS
XRP P VDDT VSS rppd w=4u l=0.5u b=0 m=1
XRN N VDDT VSS rppd w=4u l=0.55u b=0 m=1
.ends TERM50
