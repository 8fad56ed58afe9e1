* ==============================================================================
* RXMSFF.cdl  CML master-slave flip-flop, rising edge
* ==============================================================================

* SWREF passes through the cell and connects to no device. Both latches are
* placed by position, so their nets follow RXLATCH's port order. The slave is
* RXLATCH, and the master is RXMSFF_M below.
.include RXLATCH.cdl

* RXMSFF_M is RXLATCH with a hold tail of 6 units (30 fingers) in place of 7
* and loads of 7/6 of RXLATCH's resistance (4.22 um in place of 3.58 um), so
* that it holds its output at RXLATCH's swing.
.subckt RXMSFF_M D D_N CLK CLK_N Q Q_N TAILB SWREF VDD VSS

* track pair
XMDA Q_N D   ST VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
XMDB Q   D_N ST VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8

* hold pair
XMHA Q_N Q   SH VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=16
XMHB Q   Q_N SH VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=16

* loads
XRA VDD Q_N VDD rppd w=1u l=4.22u b=0 m=1
XRB VDD Q   VDD rppd w=1u l=4.22u b=0 m=1

* The switches sit between each tail's drain and its pair, so that they do
* not degenerate the mirror.
XMST ST CLK   TT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=58
XMSH SH CLK_N TH VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=74

* charge-cancelling devices
* Each device, driven by the opposite clock, cancels the overlap and channel
* charge that its switch puts on the floating pair source node at a clock edge.
XMXT ST CLK_N ST VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=22
XMXH SH CLK   SH VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=28

* tails
XMTT TT TAILB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=30
XMTH TH TAILB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=30
.ends RXMSFF_M

.subckt RXMSFF D D_N CLK CLK_N Q Q_N TAILB SWREF VDD VSS

* master, open while CLK is low
XMASTER D D_N CLK_N CLK M M_N TAILB SWREF VDD VSS RXMSFF_M

* slave, open while CLK is high
XSLAVE M M_N CLK CLK_N Q Q_N TAILB SWREF VDD VSS RXLATCH
.ends RXMSFF
