C2S bench
* ==============================================================================
* c2s.sp  Output levels, delay, current, energy and rate of C2S
* ==============================================================================

* signoff drops the .lib lines and the .include lines, supplies its own
* models, .temp and vdd, and puts the project's root for $ROOT.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cdl/C2S.cdl
.include ../cdl/BIASMIR.cdl
.param vdd=1.2

* pattern timing, shared with char/cml_post.tcl through the printed values
.param tstart=1n
.param bit=400p
.param prbs7=1

* Each input leg swings 240 mV below VDD, the smallest CML level (BIASMIR at
* ss), with edges of a tenth of a bit.
.param cml=0.24

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* VDD feeds the converter alone. VREF feeds the bias and VLOAD the kit
* inverter on the output, which are not counted.
VDD   vdd   0 {vdd}
VREF  vref  0 {vdd}
VLOAD vload 0 {vdd}

* ------------------------------------------------------------------------------
* Bias and input
* ------------------------------------------------------------------------------

XBIAS vref tailb swref tailb vref 0 BIASMIR

* PRBS7 or PRBS5, one bit per unit of time in the pattern files
A7 %v([p7]) pattern7
A5 %v([p5]) pattern5
.model pattern7 filesource(file="$ROOT/bench/prbs7.txt" amploffset=[0] amplscale=[1]
+ timeoffset={tstart} timescale={bit} timerelative=false amplstep=false)
.model pattern5 filesource(file="$ROOT/bench/prbs5.txt" amploffset=[0] amplscale=[1]
+ timeoffset={tstart} timescale={bit} timerelative=false amplstep=false)

* The expressions are written without braces, because ngspice pastes a braced
* expression into a B-source line without parentheses.
BA  a   0 v=vdd - cml/2 + cml/2 * (prbs7 * v(p7) + (1 - prbs7) * v(p5))
BAN a_n 0 v=vdd - cml/2 - cml/2 * (prbs7 * v(p7) + (1 - prbs7) * v(p5))

* ------------------------------------------------------------------------------
* Converter and load
* ------------------------------------------------------------------------------

XDUT  a a_n y tailb swref vdd 0 C2S
XLOAD y_load y vload 0 sg13g2_inv_1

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
set after = 1e-9

* static supply current with the input held
op
let idd_ua = -i(vdd) * 1e6
let vdd_v = v(vdd)
let static_y_v = v(y)
let static_in_mv = (v(a) - v(a_n)) * 1e3
print idd_ua vdd_v static_y_v static_in_mv

* ------------------------------------------------------------------------------
* PRBS7 at 2.5 Gb/s
* ------------------------------------------------------------------------------

* Each run goes one bit and 1 ns past its period, so that the last output
* sample, taken a delay after the bit's centre, lies inside it at every rate.
save v(a) v(a_n) v(y) v(vdd) i(vdd)
let tstop = $tstart + ($lead7 + $bits7 + 1) * $bit7 + $after
let tmax = $bit7 / 20
tran $&tmax $&tstop 0 $&tmax

let tb = $bit7
let t0 = $tstart + $lead7 * tb
let t1 = t0 + $bits7 * tb
let vin = v(a) - v(a_n)
let vout = v(y)
let ptot = -v(vdd) * i(vdd)
wrdata prbs7.txt vin vout
wrdata supply.txt v(vdd) i(vdd)

* energy per bit over the period
meas tran e_period integ ptot from=$&t0 to=$&t1
let energy_fj = e_period / $bits7 * 1e15
print energy_fj

* The samples of the pattern runs fall a delay of this run's own crossings
* after each bit's centre.
let tfall = t0 + 6.5 * tb
let trise = t0 + 12.5 * tb
let vmid = vout - v(vdd) / 2
meas tran prbs_in_fall when vin=0 fall=1 td=$&tfall
meas tran prbs_out_fall when vmid=0 cross=1 td=$&tfall
meas tran prbs_in_rise when vin=0 rise=1 td=$&trise
meas tran prbs_out_rise when vmid=0 cross=1 td=$&trise
let sample_delay_ps = max(prbs_out_fall - prbs_in_fall, prbs_out_rise - prbs_in_rise) * 1e12
print sample_delay_ps

* ------------------------------------------------------------------------------
* Delay
* ------------------------------------------------------------------------------

* The delay comes from a run of the pattern's first 15 bits with the step held
* to 10 ps. At the long run's step of a tenth of a bit, a crossing moved with
* the order of the extracted netlist's nodes and a delay read up to 9 ps long.
save v(a) v(a_n) v(y) v(vdd) i(vdd)
let tstop = $tstart + ($lead7 + 15) * $bit7
tran 10p $&tstop 0 10p
let tb = $bit7
let t0 = $tstart + $lead7 * tb
let vin = v(a) - v(a_n)
let vout = v(y)

* Delay from the input's crossing to the output's crossing of VDD/2, on the
* fall after the run of seven ones (bit 7) and the rise after the run of six
* zeros (bit 13), both settled. The output's first crossing in either
* direction is taken, so that an inverted output still gives a delay.
let tfall = t0 + 6.5 * tb
let trise = t0 + 12.5 * tb
let vmid = vout - v(vdd) / 2
meas tran in_fall when vin=0 fall=1 td=$&tfall
meas tran out_fall when vmid=0 cross=1 td=$&tfall
meas tran in_rise when vin=0 rise=1 td=$&trise
meas tran out_rise when vmid=0 cross=1 td=$&trise
let fall_ps = (out_fall - in_fall) * 1e12
let rise_ps = (out_rise - in_rise) * 1e12
let delay_ps = max(fall_ps, rise_ps)
print fall_ps rise_ps delay_ps
wrdata delay.txt vin vout

* energy and swing of the same run, for the comparison of two extractions
let ptot = -v(vdd) * i(vdd)
let tend = t0 + 14 * tb
meas tran e_edges integ ptot from=$&t0 to=$&tend
let edges_energy_fj = e_edges / 14 * 1e15
let tone = t0 + 3.5 * tb + delay_ps * 1e-12
let tzero = t0 + 10.5 * tb + delay_ps * 1e-12
meas tran v_one find vout at=$&tone
meas tran v_zero find vout at=$&tzero
let edges_swing_mv = (v_one - v_zero) * 1e3
print edges_energy_fj edges_swing_mv

* values that char/cml_post.tcl reads
let tstart_ns = $tstart * 1e9
let bit_ps = tb * 1e12
let prbs7_lead_bits = $lead7
let prbs7_bits = $bits7
let prbs5_lead_bits = $lead5
let prbs5_bits = $bits5
print tstart_ns bit_ps prbs7_lead_bits prbs7_bits prbs5_lead_bits prbs5_bits

* ------------------------------------------------------------------------------
* PRBS5 over the rate list
* ------------------------------------------------------------------------------

alterparam prbs7=0
foreach rate 1 1.25 1.6 2 2.5 3.2 4 5 6.4 8
  let tb = 1e-9 / $rate
  let tstop = $tstart + ($lead5 + $bits5 + 1) * tb + $after
  let tmax = tb / 20
  alterparam bit=$&tb
  reset
  tran $&tmax $&tstop 0 $&tmax
  let vin = v(a) - v(a_n)
  let vout = v(y)
  set fname = rate_$rate
  wrdata {$fname}.txt vin vout
end
.endc
.end
