* ==============================================================================
* TERM50.cdl  50 ohm termination pair
* ==============================================================================

* The legs draw from VDDT, the cell's supply piece. VDD holds only the well
* tie, and TAILB and SWREF pass through the cell.
.subckt TERM50 P N VDDT TAILB SWREF VDD VSS
XRP P VDDT VSS rppd w=4.20u l=0.5u b=0 m=1
XRN N VDDT VSS rppd w=4.20u l=0.5u b=0 m=1
.ends TERM50
