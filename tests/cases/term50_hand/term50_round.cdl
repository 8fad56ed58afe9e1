* Hand-written test input: TERM50 with 4 um by 0.5 um legs, the size that the
* round-number models are worked out for.
.subckt TERM50 P N VDDT TAILB SWREF VDD VSS
XRP P VDDT VSS rppd w=4u l=0.5u b=0 m=1
XRN N VDDT VSS rppd w=4u l=0.5u b=0 m=1
.ends TERM50
