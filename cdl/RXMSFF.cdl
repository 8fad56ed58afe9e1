* ==============================================================================
* RXMSFF.cdl  CML master-slave flip-flop, rising edge
* ==============================================================================

* SWREF passes through the cell and connects to no device. Both latches are
* placed by position, so their nets follow RXLATCH's port order.
.include RXLATCH.cdl

.subckt RXMSFF D D_N CLK CLK_N Q Q_N TAILB SWREF VDD VSS

* master, open while CLK is low
XMASTER D D_N CLK_N CLK M M_N TAILB SWREF VDD VSS RXLATCH

* slave, open while CLK is high
XSLAVE M M_N CLK CLK_N Q Q_N TAILB SWREF VDD VSS RXLATCH
.ends RXMSFF
