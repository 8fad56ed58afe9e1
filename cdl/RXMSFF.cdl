* ==============================================================================
* RXMSFF.cdl  CML master-slave flip-flop, rising edge
* ==============================================================================

* The latches are instantiated by position. The master is transparent while
* CLK is low, so its clock pins take CLK_N and CLK.
.include RXLATCH.cdl

.subckt RXMSFF D D_N CLK CLK_N Q Q_N TAILB SWREF VDD VSS
XMASTER D D_N CLK_N CLK M M_N TAILB SWREF VDD VSS RXLATCH
XSLAVE  M M_N CLK CLK_N Q Q_N TAILB SWREF VDD VSS RXLATCH
.ends RXMSFF
