* ==============================================================================
* cap_on_p.cdl  TERM50 with 100 fF from P to VSS
* ==============================================================================
.subckt TERM50 P N TAILB SWREF VDD VSS
XRP P VDD VSS rppd w=4u l=0.5u b=0 m=1
XRN N VDD VSS rppd w=4u l=0.5u b=0 m=1
CP P VSS 100f
.ends TERM50
