* ==============================================================================
* cap_on_p.cdl  TERM50 with 100 fF from P to VSS
* ==============================================================================
.subckt TERM50 P N VDDT TAILB SWREF VDD VSS
XRP P VDDT VSS rppd w=4u l=0.5u b=0 m=1
XRN N VDDT VSS rppd w=4u l=0.5u b=0 m=1
CP P VSS 100f
.ends TERM50
