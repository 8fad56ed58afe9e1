RXMSFF full-swing clock bench
* ==============================================================================
* rxmsff_fullclk.sp  RXMSFF sensitivity with ideal full-swing clocks
* ==============================================================================

* signoff drops the .lib lines and the .include lines, supplies its own
* models, .temp and vdd, and puts the project's root for $ROOT.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cdl/RXMSFF.cdl
.include ../cdl/RXLATCH.cdl
.include ../cdl/BIASMIR.cdl
.param vdd=1.2

* pattern timing, shared with char/cml_post.tcl through the printed values
.param tstart=1n
.param bit=400p

* CLK rises at mid-bit. Both clocks swing from 0 V to VDD with 30 ps edges
* and cross at VDD/2, with no driver between them and the pins.
.param clockat=0.5
.param edge=30p

* The data source swings 240 mV differential for the delay run, and the
* sensitivity search lowers it.
.param cml=0.24

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD   vdd   0 {vdd}
VREF  vref  0 {vdd}

* ------------------------------------------------------------------------------
* Bias, data and clocks
* ------------------------------------------------------------------------------

XBIAS vref tailb swref tailb vref 0 BIASMIR

* PRBS7, one bit per unit of time in the pattern file
A7 %v([p7]) pattern7
.model pattern7 filesource(file="$ROOT/bench/prbs7.txt" amploffset=[0] amplscale=[1]
+ timeoffset={tstart} timescale={bit} timerelative=false amplstep=false)
BDI di 0 v=vdd/2 + vdd/2 * v(p7)
BDN dn 0 v=vdd/2 - vdd/2 * v(p7)

* CML data stage: a fully steered pair with an ideal tail of cml/1 kohm into
* ideal 1 kohm loads, so the level holds at every corner.
XSA d_n di ts 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
XSB d   dn ts 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
RSA vref d_n 1k
RSB vref d   1k
IST ts 0 {cml / 1k}

* ideal complementary clocks on the pins
VCK  clk   0 pulse(0 {vdd} {tstart + clockat * bit - edge / 2} {edge} {edge} {bit / 2 - edge} {bit})
VCKN clk_n 0 pulse({vdd} 0 {tstart + clockat * bit - edge / 2} {edge} {edge} {bit / 2 - edge} {bit})

* ------------------------------------------------------------------------------
* Flip-flop and load
* ------------------------------------------------------------------------------

* 10 fF a leg stands for the input of C2S and its wiring.
XDUT d d_n clk clk_n q q_n tailb swref vdd 0 RXMSFF
CQ   q   0 10f
CQN  q_n 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* pattern layout of bench/prbs7.txt
set tstart = 1e-9
set lead7 = 16
set bits7 = 127
set bit7 = 400e-12

* ------------------------------------------------------------------------------
* Delay at 240 mV
* ------------------------------------------------------------------------------

* The run goes two bits past the period, so that the last output sample
* lies inside it.
save v(d) v(d_n) v(q) v(q_n) v(clk) v(vdd) i(vdd)
let tstop = $tstart + ($lead7 + $bits7 + 2) * $bit7
let tmax = $bit7 / 10
tran $&tmax $&tstop 0 $&tmax

let tb = $bit7
let t0 = $tstart + $lead7 * tb
let vout = v(q) - v(q_n)
let vclock = v(clk) - v(vdd) / 2

* CLK's rise through VDD/2 to the output's first crossing, on the fall
* after the run of seven ones and the rise after the run of six zeros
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

* values that char/cml_post.tcl reads
let tstart_ns = $tstart * 1e9
let bit_ps = tb * 1e12
let prbs7_lead_bits = $lead7
let prbs7_bits = $bits7
let clock_edge_bits = ((clk_fall - tfall_edge) + (clk_rise - trise_edge)) / (2 * tb)
print tstart_ns bit_ps prbs7_lead_bits prbs7_bits clock_edge_bits

* ------------------------------------------------------------------------------
* Sensitivity
* ------------------------------------------------------------------------------

* PRBS7 at 2.5 Gb/s with the data source's swing lowered to each listed
* input, in mV differential
foreach input 20 30 50 70 100 150
  let level = $input * 1e-3
  alterparam cml=$&level
  reset
  tran $&tmax $&tstop 0 $&tmax
  let vin = v(d) - v(d_n)
  let vout = v(q) - v(q_n)
  set fname = sens_$input
  wrdata {$fname}.txt vin vout
end
.endc
.end
