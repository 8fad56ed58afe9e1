* ==============================================================================
* BIASMIR.cdl  Tail-bias and swing reference
* ==============================================================================

* TAILB passes through the cell and connects to no device. The bodies of
* XRREF1, XRREF2, XRDIV3 and XRDIV4 lie in the NWell band and take VDD as
* their third terminal.
.subckt BIASMIR EN NB SWREF TAILB VDD VSS

* enable inverter
XMINVP EN_N EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMINVN EN_N EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* reference branch
XMSW RT EN_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=2
XRREF1 RT RA VDD rppd w=0.5u l=8.3u b=0 m=1
XRREF2 RA RB VDD rppd w=0.5u l=8.3u b=0 m=1
XRREF3 RB NB VSS rppd w=0.5u l=8.3u b=0 m=1
XMDIO NB NB VSS VSS sg13_lv_nmos w=0.8u l=0.5u ng=1 m=5

* power-down pull-down
XMPD NB EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* SWREF divider and switch
XRDIV1 VDD SWREF VSS rppd w=0.5u l=10u b=0 m=1
XRDIV2 SWREF DA VSS rppd w=0.5u l=10u b=0 m=1
XRDIV3 DA DB VDD rppd w=0.5u l=10u b=0 m=1
XRDIV4 DB DS VDD rppd w=0.5u l=10u b=0 m=1
XMDSW DS EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
.ends BIASMIR
