* ==============================================================================
* RXAMP.cdl  Two-stage CML receive pre-amplifier
* ==============================================================================

* SWREF passes through the cell and connects to no device. The load bodies lie
* in the NWell band and take VDD as their third terminal.
.subckt RXAMP A A_N Y Y_N TAILB SWREF VDD VSS

* first stage, 6 tail units into 1.7 kohm
XM1A SN A ST VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
XM1B SP A_N ST VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
XR1A VDD SN VDD rppd w=0.5u l=3.66u b=0 m=1
XR1B VDD SP VDD rppd w=0.5u l=3.66u b=0 m=1
XM1T ST TAILB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=30

* second stage, 6 tail units into 1.45 kohm
XM2A Y_N SP OT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=6
XM2B Y SN OT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=6
XR2A VDD Y_N VDD rppd w=0.5u l=2.58u b=0 m=1
XR2B VDD Y VDD rppd w=0.5u l=2.58u b=0 m=1
XM2T OT TAILB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=30
.ends RXAMP
