* ==============================================================================
* no_term50.cdl  Schematic without a TERM50 subckt
* ==============================================================================
.subckt TERM50_SPARE P N VDDT TAILB SWREF VDD VSS
XRP P VDDT VSS rppd w=4u l=0.5u b=0 m=1
XRN N VDDT VSS rppd w=4u l=0.5u b=0 m=1
.ends TERM50_SPARE
