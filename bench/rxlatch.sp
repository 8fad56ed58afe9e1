RXLATCH bench
* ==============================================================================
* rxlatch.sp  Swing, delay, current, energy and rate of RXLATCH
* ==============================================================================

* signoff drops the .lib lines and the .include lines, supplies its own
* models, .temp and vdd, and puts the project's root for $ROOT.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cdl/RXLATCH.cdl
.include ../cdl/BIASMIR.cdl
.param vdd=1.2

* pattern timing, shared with char/cml_post.tcl through the printed values
.param tstart=1n
.param bit=400p
.param prbs7=1

* The ideal clock falls 0.16 of a bit into each input bit, so that CLK, a
* clock inverter's delay later, rises about a quarter of a bit in and each
* data edge lies in the middle of its low phase, as far from both clock edges
* as it can be. phase=1 holds CLK high from the start for the operating
* points.
.param clockat=0.16
.param edge=20p
.param phase=0

* The data source swings 240 mV differential, each leg from VDD down to
* VDD - 0.24 V, the smallest CML level (BIASMIR at ss).
.param cml=0.24

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* VDD feeds the latch alone. VREF feeds the bias and the data source, VCLK
* the clock inverters and VLOAD the load latch, which are not counted.
VDD   vdd   0 {vdd}
VREF  vref  0 {vdd}
VCLK  vclk  0 {vdd}
VLOAD vload 0 {vdd}

* ------------------------------------------------------------------------------
* Bias, data and clocks
* ------------------------------------------------------------------------------

XBIAS vref tailb swref tailb vref 0 BIASMIR

* PRBS7 or PRBS5, one bit per unit of time in the pattern files
A7 %v([p7]) pattern7
A5 %v([p5]) pattern5
.model pattern7 filesource(file="$ROOT/bench/prbs7.txt" amploffset=[0] amplscale=[1]
+ timeoffset={tstart} timescale={bit} timerelative=false amplstep=false)
.model pattern5 filesource(file="$ROOT/bench/prbs5.txt" amploffset=[0] amplscale=[1]
+ timeoffset={tstart} timescale={bit} timerelative=false amplstep=false)
* The selection is written without braces, because ngspice pastes a braced
* expression into a B-source line without parentheses.
BDI di 0 v=vdd/2 + vdd/2 * (prbs7 * v(p7) + (1 - prbs7) * v(p5))
BDN dn 0 v=vdd/2 - vdd/2 * (prbs7 * v(p7) + (1 - prbs7) * v(p5))

* CML data stage: a fully steered pair with an ideal tail of cml/1 kohm into
* ideal 1 kohm loads, so the level holds at every corner.
XSA d_n di ts 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
XSB d   dn ts 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
RSA vref d_n 1k
RSB vref d   1k
IST ts 0 {cml / 1k}

* Each clock pin has its own kit inverter, driven by ideal pulses, and the
* 0 V sources read the charge that each pin takes.
VCKA cka 0 pulse({vdd * (1 - phase)} {vdd * phase} {tstart + clockat * bit} {edge} {edge} {bit / 2 - edge} {bit})
VCKB ckb 0 pulse({vdd * phase} {vdd * (1 - phase)} {tstart + clockat * bit} {edge} {edge} {bit / 2 - edge} {bit})
XCKA clk_drive   cka vclk 0 sg13g2_inv_16
XCKB clk_n_drive ckb vclk 0 sg13g2_inv_16
VICK clk_drive   clk   0
VICN clk_n_drive clk_n 0
XCKC load_clk   ckb vclk 0 sg13g2_inv_16
XCKD load_clk_n cka vclk 0 sg13g2_inv_16

* ------------------------------------------------------------------------------
* Latch and load
* ------------------------------------------------------------------------------

* The load is a second RXLATCH clocked in the opposite phase, as the slave
* of RXMSFF.
XDUT  d d_n clk clk_n q q_n tailb swref vdd 0 RXLATCH
XLOAD q q_n load_clk load_clk_n r r_n tailb swref vload 0 RXLATCH

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* Pattern layout of bench/prbs7.txt and bench/prbs5.txt, and the start time.
* These are variables, not vectors, so that every plot sees them.
set tstart = 1e-9
set lead7 = 16
set bits7 = 127
set lead5 = 8
set bits5 = 31
set bit7 = 400e-12

* ------------------------------------------------------------------------------
* Operating points with the input held
* ------------------------------------------------------------------------------

* transparent, track switch on
alterparam phase=1
reset
op
let idd_ua = -i(vdd) * 1e6
let static_mv = (v(q) - v(q_n)) * 1e3
let static_in_mv = (v(d) - v(d_n)) * 1e3
let track_drop_mv = (v(xdut.st) - v(xdut.tt)) * 1e3
print idd_ua static_mv static_in_mv track_drop_mv
set track_drop = $&track_drop_mv

* holding, hold switch on
alterparam phase=0
reset
op
let hold_drop_mv = (v(xdut.sh) - v(xdut.th)) * 1e3
let switch_drop_mv = max($track_drop, hold_drop_mv)
print hold_drop_mv switch_drop_mv

* ------------------------------------------------------------------------------
* PRBS7 at 2.5 Gb/s
* ------------------------------------------------------------------------------

* The run goes two bits past the period, so that the last output sample,
* taken a clock phase and a delay after the bit's centre, lies inside it.
save v(d) v(d_n) v(q) v(q_n) v(clk) v(clk_n) v(vdd) i(vdd) i(vick) i(vicn)
let tstop = $tstart + ($lead7 + $bits7 + 2) * $bit7
let tmax = $bit7 / 10
tran $&tmax $&tstop 0 $&tmax

let tb = $bit7
let t0 = $tstart + $lead7 * tb
let t1 = t0 + $bits7 * tb
let vin = v(d) - v(d_n)
let vout = v(q) - v(q_n)
let vclock = v(clk) - v(vdd) / 2
let ptot = -v(vdd) * i(vdd)
wrdata prbs7.txt vin vout
wrdata supply.txt v(vdd) i(vdd)

* energy per bit over the period
meas tran e_period integ ptot from=$&t0 to=$&t1
let energy_fj = e_period / $bits7 * 1e15
print energy_fj

* Delay from CLK's rise through VDD/2 to the output's crossing, on the fall
* after the run of seven ones (bit 7) and the rise after the run of six
* zeros (bit 13). The output's first crossing after the data edge is taken in
* either direction, so an output that moves before the clock gives a negative
* delay, and an inverted one shows as a negative swing.
let tfall = t0 + 6.5 * tb
let trise = t0 + 12.5 * tb
let tfall_edge = t0 + 7 * tb
let trise_edge = t0 + 13 * tb
meas tran clk_fall when vclock=0 rise=1 td=$&tfall_edge
meas tran out_fall when vout=0 cross=1 td=$&tfall
meas tran clk_rise when vclock=0 rise=1 td=$&trise_edge
meas tran out_rise when vout=0 cross=1 td=$&trise
let fall_ps = (out_fall - clk_fall) * 1e12
let rise_ps = (out_rise - clk_rise) * 1e12
let delay_ps = max(fall_ps, rise_ps)
print fall_ps rise_ps delay_ps

* Clock pins: the slower of the 10 % to 90 % rise and fall of CLK and
* CLK_N, and the charge of a rise over its swing
let vlow = 0.1 * v(vdd)[0]
let vhigh = 0.9 * v(vdd)[0]
meas tran ck_r10 when v(clk)=$&vlow rise=1 td=$&t0
meas tran ck_r90 when v(clk)=$&vhigh rise=1 td=$&t0
meas tran ck_f90 when v(clk)=$&vhigh fall=1 td=$&t0
meas tran ck_f10 when v(clk)=$&vlow fall=1 td=$&t0
meas tran cn_r10 when v(clk_n)=$&vlow rise=1 td=$&t0
meas tran cn_r90 when v(clk_n)=$&vhigh rise=1 td=$&t0
meas tran cn_f90 when v(clk_n)=$&vhigh fall=1 td=$&t0
meas tran cn_f10 when v(clk_n)=$&vlow fall=1 td=$&t0
let clock_edge_ps = max(max(ck_r90 - ck_r10, ck_f10 - ck_f90), max(cn_r90 - cn_r10, cn_f10 - cn_f90)) * 1e12
let ck_from = ck_r10 - tb / 10
let ck_to = ck_r10 + 0.35 * tb
let cn_from = cn_r10 - tb / 10
let cn_to = cn_r10 + 0.35 * tb
meas tran ck_charge integ i(vick) from=$&ck_from to=$&ck_to
meas tran ck_v0 find v(clk) at=$&ck_from
meas tran ck_v1 find v(clk) at=$&ck_to
meas tran cn_charge integ i(vicn) from=$&cn_from to=$&cn_to
meas tran cn_v0 find v(clk_n) at=$&cn_from
meas tran cn_v1 find v(clk_n) at=$&cn_to
let clk_pin_ff = ck_charge / (ck_v1 - ck_v0) * 1e15
let clk_n_pin_ff = cn_charge / (cn_v1 - cn_v0) * 1e15
meas tran clock_low_v min v(clk) from=$&t0 to=$&t1
meas tran clock_high_v max v(clk) from=$&t0 to=$&t1
print clock_edge_ps clk_pin_ff clk_n_pin_ff clock_low_v clock_high_v

* values that char/cml_post.tcl reads; clock_edge_bits is where CLK rises
* in an input bit, as measured on the two edges
let tstart_ns = $tstart * 1e9
let bit_ps = tb * 1e12
let prbs7_lead_bits = $lead7
let prbs7_bits = $bits7
let prbs5_lead_bits = $lead5
let prbs5_bits = $bits5
let clock_edge_bits = ((clk_fall - tfall_edge) + (clk_rise - trise_edge)) / (2 * tb)
print tstart_ns bit_ps prbs7_lead_bits prbs7_bits prbs5_lead_bits prbs5_bits clock_edge_bits

* ------------------------------------------------------------------------------
* PRBS5 from the rate row's limit up
* ------------------------------------------------------------------------------

alterparam prbs7=0
foreach rate 4 5 6.4 8
  let tb = 1e-9 / $rate
  let tstop = $tstart + ($lead5 + $bits5 + 2) * tb
  let tmax = tb / 10
  alterparam bit=$&tb
  alterparam edge=20p
  reset
  tran $&tmax $&tstop 0 $&tmax
  let vin = v(d) - v(d_n)
  let vout = v(q) - v(q_n)
  set fname = rate_$rate
  wrdata {$fname}.txt vin vout
end
.endc
.end
