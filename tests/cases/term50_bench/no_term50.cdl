* ==============================================================================
* no_term50.cdl  Schematic without a TERM50 subckt
* ==============================================================================
.subckt TERM50_SPARE P N TAILB SWREF VDD VSS
XRP P VDD VSS rppd w=4u l=0.5u b=0 m=1
XRN N VDD VSS rppd w=4u l=0.5u b=0 m=1
.ends TERM50_SPARE
