* Hand-written test input: a width that is not a number.
.subckt TERM50 P N VDDT TAILB SWREF VDD VSS
XRP P VDDT VSS rppd w=4x l=0.5u b=0 m=1
XRN N VDDT VSS rppd w=4u l=0.5u b=0 m=1
.ends TERM50
