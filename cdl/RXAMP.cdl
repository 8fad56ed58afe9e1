* ==============================================================================
* RXAMP.cdl  Two-stage CML receive pre-amplifier
* ==============================================================================

* SWREF passes through the cell and connects to no device. The load bodies lie
* in the NWell band and take VDD as their third terminal.
.subckt RXAMP A A_N Y Y_N TAILB SWREF VDD VSS

* first stage, 7 tail units into 1.75 kohm
XM1A SN A ST VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=10
XM1B SP A_N ST VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=10
XR1A VDD SN VDD rppd w=1u l=6.47u b=0 m=1
XR1B VDD SP VDD rppd w=1u l=6.47u b=0 m=1
XM1T ST TAILB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=35

* second stage, 7 tail units into 1.27 kohm
XM2A Y_N SP OT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=6
XM2B Y SN OT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=6
XR2A VDD Y_N VDD rppd w=1u l=4.61u b=0 m=1
XR2B VDD Y VDD rppd w=1u l=4.61u b=0 m=1
XM2T OT TAILB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=35
.ends RXAMP
