* Hand-written test input: two rppd from P to VDD.
.subckt TERM50 P N TAILB SWREF VDD VSS
XRP1 P VDD VSS rppd w=4u l=1u b=0 m=1
XRP2 VDD P VSS rppd w=4u l=1u b=0 m=1
XRN N VDD VSS rppd w=4u l=0.5u b=0 m=1
.ends TERM50
