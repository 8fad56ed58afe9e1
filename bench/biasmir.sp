BIASMIR bench
* ==============================================================================
* biasmir.sp  Tail current, supply current and start-up of BIASMIR
* ==============================================================================

* signoff drops the .lib lines and the .include and supplies its own models,
* .temp and vdd. Run alone, the deck is at 27 C, not at the tt corner's 25 C.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cdl/BIASMIR.cdl
.param vdd=1.2

* The tail units' drains sit at 0.45 V, the tail node of a CML gate.
.param vtail=0.45

* EN rises at ten. The 300 ns run ends long after NB has settled.
.param ten=20n

* VDD feeds BIASMIR alone, and i(vdd) is the cell's own supply current.
VDD vdd 0 {vdd}
VEN en 0 pulse(0 {vdd} {ten} 100p 100p 1 2)
XDUT en nb swref tailb vdd 0 BIASMIR

* TAILB passes through BIASMIR and is held so that it does not float.
VTB tailb 0 0

* one tail unit at the tail node
XUNIT du nb 0 0 sg13_lv_nmos w=0.8u l=0.5u ng=1 m=5
VDU du 0 {vtail}

* a second unit at 0.30 V, the least drain voltage the headroom budget gives
XUNIT30 du30 nb 0 0 sg13_lv_nmos w=0.8u l=0.5u ng=1 m=5
VDU30 du30 0 0.30

* NB also drives the block's 63 tail units of five fingers. Their drains have a
* source of their own, so i(vdu) is the current of one unit.
XLOAD dl nb 0 0 sg13_lv_nmos w=0.8u l=0.5u ng=1 m=315
VDL dl 0 {vtail}

.control
set num_threads=1
option noinit

* EN low at t = 0
op
let off_ua = -i(vdd) * 1e6
print off_ua

* settled currents and SWREF
tran 20p 300n 0 50p
let last = length(time) - 1
let nb_end = v(nb)[last]
let iunit_ua = -i(vdu)[last] * 1e6
let idd_ua = -i(vdd)[last] * 1e6
let swref_pct = 100 * v(swref)[last] / v(vdd)[last]
print iunit_ua idd_ua swref_pct

* current lost from 0.45 V to 0.30 V of drain voltage
let iunit30_ua = -i(vdu30)[last] * 1e6
let compliance_pct = 100 * (iunit_ua - iunit30_ua) / iunit_ua
print compliance_pct

* start-up time
let half = v(vdd)[last] / 2
meas tran t_en when v(en)=$&half rise=1

* NB is within 2 % of its final value from the last time that nb_band crosses 0.
let nb_band = abs(v(nb) - nb_end) - 0.02 * nb_end
meas tran t_settled when nb_band=0 cross=last
let startup_ns = (t_settled - t_en) * 1e9
print startup_ns
.endc
.end
