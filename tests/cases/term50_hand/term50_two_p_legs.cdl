* Hand-written test input: two rppd from P to VDDT.
.subckt TERM50 P N VDDT TAILB SWREF VDD VSS
XRP1 P VDDT VSS rppd w=4u l=1u b=0 m=1
XRP2 VDDT P VSS rppd w=4u l=1u b=0 m=1
XRN N VDDT VSS rppd w=4u l=0.5u b=0 m=1
.ends TERM50
