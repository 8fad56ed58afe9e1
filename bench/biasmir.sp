BIASMIR bench: unit tail current, supply current on and off, start-up, SWREF
* Run by signoff (signoff sim signoff/ibric.toml biasmir --schematic --corner tt), which
* supplies the models, .temp and vdd and drops the .lib lines and the cell below.
* By hand, from bench/ (tt models at 27 C; add ".temp 25" for the tt corner):
*   PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b biasmir.sp
* Prints: off_ua iunit_ua idd_ua startup_ns swref_pct
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cdl/BIASMIR.cdl
.param vdd=1.2
* the tail node of a CML gate
.param vtail=0.45
* EN rises at ten; the run (300 ns) ends long after NB has settled
.param ten=20n

* VDD feeds BIASMIR alone, so i(vdd) is its own supply current
VDD vdd 0 {vdd}
VEN en 0 pulse(0 {vdd} {ten} 100p 100p 1 2)
* TAILB passes through BIASMIR; hold it so that it does not float
VTB tailb 0 0
XDUT en nb swref tailb vdd 0 BIASMIR
* one tail unit (the diode's five fingers) with its drain at the tail node
XUNIT du nb 0 0 sg13_lv_nmos w=0.8u l=0.5u ng=1 m=5
VDU du 0 {vtail}
* the Release 1 block's tails on NB: 63 units of five fingers, drains from their own source
XLOAD dl nb 0 0 sg13_lv_nmos w=0.8u l=0.5u ng=1 m=315
VDL dl 0 {vtail}

.control
set num_threads=1
option noinit
* operating point at t = 0: EN is low
op
let off_ua = -i(vdd) * 1e6
print off_ua
tran 20p 300n 0 50p
let last = length(time) - 1
let nb_end = v(nb)[last]
let iunit_ua = -i(vdu)[last] * 1e6
let idd_ua = -i(vdd)[last] * 1e6
let swref_pct = 100 * v(swref)[last] / v(vdd)[last]
print iunit_ua idd_ua swref_pct
let half = v(vdd)[last] / 2
meas tran t_en when v(en)=$&half rise=1
* NB is within 2% of its final value from the last crossing of nb_band through 0
let nb_band = abs(v(nb) - nb_end) - 0.02 * nb_end
meas tran t_settled when nb_band=0 cross=last
let startup_ns = (t_settled - t_en) * 1e9
print startup_ns
.endc
.end
