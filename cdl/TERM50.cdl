* TERM50  50 ohm termination pair (IBRIC)
* Two equal rppd legs, P to VDD and N to VDD, 50 ohm each at tt.
* TAILB and SWREF pass through the cell unconnected.
.subckt TERM50 P N TAILB SWREF VDD VSS
XRP P VDD VSS rppd w=4u l=0.5u b=0 m=1
XRN N VDD VSS rppd w=4u l=0.5u b=0 m=1
.ends TERM50
