* ==============================================================================
* TERM50.cdl  50 ohm termination pair
* ==============================================================================

* TAILB and SWREF pass through the cell and connect to no device.
.subckt TERM50 P N TAILB SWREF VDD VSS
XRP P VDD VSS rppd w=4.15u l=0.5u b=0 m=1
XRN N VDD VSS rppd w=4.15u l=0.5u b=0 m=1
.ends TERM50
