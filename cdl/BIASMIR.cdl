* BIASMIR  tail-bias and swing reference (IBRIC, Release 1)
*
* RREF (three identical rppd segments, XRREF1..3) runs from VDD through the
* PMOS enable switch XMSW into the diode-connected tail unit XMDIO, whose
* drain and gate are the pin NB: IREF = (VDD - VGS) / RREF, about 51 uA at tt.
* SWREF = 0.75 VDD from four identical rppd segments, one above SWREF
* (XRDIV1) and three below (XRDIV2..4), switched at the bottom by XMDSW.
* EN low: XMSW and XMDSW are off and XMPD pulls NB to VSS.
* TAILB passes through the cell and connects to no device.
* The bodies of RREF1, RREF2, DIV3 and DIV4 lie in the NWell band (VDD), the
* others over the substrate (VSS).
.subckt BIASMIR EN NB SWREF TAILB VDD VSS
* enable inverter: EN_N = not EN
XMINVP EN_N EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMINVN EN_N EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* reference branch
XMSW RT EN_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=2
XRREF1 RT RA VDD rppd w=0.5u l=8.3u b=0 m=1
XRREF2 RA RB VDD rppd w=0.5u l=8.3u b=0 m=1
XRREF3 RB NB VSS rppd w=0.5u l=8.3u b=0 m=1
XMDIO NB NB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=5
* power-down pull-down on NB
XMPD NB EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* SWREF divider and its switch
XRDIV1 VDD SWREF VSS rppd w=0.5u l=10u b=0 m=1
XRDIV2 SWREF DA VSS rppd w=0.5u l=10u b=0 m=1
XRDIV3 DA DB VDD rppd w=0.5u l=10u b=0 m=1
XRDIV4 DB DS VDD rppd w=0.5u l=10u b=0 m=1
XMDSW DS EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
.ends BIASMIR
