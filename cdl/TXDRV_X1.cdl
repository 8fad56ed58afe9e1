* ==============================================================================
* TXDRV_X1.cdl  Current-mode line driver, one TERM50 load
* ==============================================================================

* SWREF passes through the cell and connects to no device. The load bodies lie
* in the NWell band and take VDD as their third terminal.
.subckt TXDRV_X1 A A_N Y Y_N TAILB SWREF VDD VSS

* pre-driver, 18 tail units into 800 ohm, each load two 1600 ohm rppd in
* parallel
XMPA  PN A PT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=12
XMPB  PP A_N PT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=12
XRPA1 VDD PN VDD rppd w=0.7u l=4.11u b=0 m=1
XRPA2 VDD PN VDD rppd w=0.7u l=4.11u b=0 m=1
XRPB1 VDD PP VDD rppd w=0.7u l=4.11u b=0 m=1
XRPB2 VDD PP VDD rppd w=0.7u l=4.11u b=0 m=1
XMPT PT TAILB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=90

* open-drain output pair, 48 tail units
XMOA Y PN OT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=32
XMOB Y_N PP OT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=32
XMOT OT TAILB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=240
.ends TXDRV_X1
