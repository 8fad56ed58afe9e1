* ==============================================================================
* cap_on_n.cdl  TERM50 with 100 fF from N to VSS
* ==============================================================================
.subckt TERM50 P N VDDT TAILB SWREF VDD VSS
XRP P VDDT VSS rppd w=4u l=0.5u b=0 m=1
XRN N VDDT VSS rppd w=4u l=0.5u b=0 m=1
CN N VSS 100f
.ends TERM50
