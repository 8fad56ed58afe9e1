RXMSFF kit clock bench
* ==============================================================================
* rxmsff_kitclk.sp  RXMSFF retiming on the routed block's clock cells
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

* The block's CLK pin is driven by a kit buffer from ideal 20 ps pulses that
* rise 0.7 of a bit into each input bit, so that the flip-flop's CLK, about
* 0.7 of a bit later at ss through the clock cells, rises near the middle of
* the next bit.
.param clockat=0.7
.param edge=20p

* The data source swings 240 mV differential, each leg from VDD down to
* VDD - 0.24 V, the smallest CML level (BIASMIR at ss).
.param cml=0.24

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* VDD feeds the flip-flop alone. VREF feeds the bias, the data source and the
* block's RXLATCH, and VCLK the clock cells.
VDD   vdd   0 {vdd}
VREF  vref  0 {vdd}
VCLK  vclk  0 {vdd}

* ------------------------------------------------------------------------------
* Bias and data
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

* ------------------------------------------------------------------------------
* Clock cells of flow/ibric_r1.v
* ------------------------------------------------------------------------------

VCK   ck 0 pulse(0 {vdd} {tstart + clockat * bit} {edge} {edge} {bit / 2 - edge} {bit})
XPORT clk_pin ck vclk 0 sg13g2_buf_4

* the block's clock root buffer and splitting inverter, one inverter on each
* CML clock pin, and the capture clock buffer
XROOT root        clk_pin   vclk 0 sg13g2_buf_16
XSPL  clock_bar   root      vclk 0 sg13g2_inv_16
XRCK  clk         clock_bar vclk 0 sg13g2_inv_16
XRCN  clk_n       root      vclk 0 sg13g2_inv_16
XLCK  latch_clk   root      vclk 0 sg13g2_inv_16
XLCN  latch_clk_n clock_bar vclk 0 sg13g2_inv_16
XCAB clock clk_pin vclk 0 sg13g2_buf_2
XCAP q_cap qn_cap clock c2s_y vclk vclk 0 sg13g2_dfrbp_1
VC2S c2s_y 0 0

* ------------------------------------------------------------------------------
* Flip-flop and the block's latch
* ------------------------------------------------------------------------------

* RXLATCH is open while CLK is low, as in the block.
XDUT   d d_n clk   clk_n q q_n tailb swref vdd  0 RXMSFF
XLATCH q q_n latch_clk latch_clk_n r r_n tailb swref vref 0 RXLATCH
CR     r   0 10f
CRN    r_n 0 10f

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
* PRBS7 at 2.5 Gb/s
* ------------------------------------------------------------------------------

* The run goes three bits past the period, so that the last output sample
* lies inside it.
save v(d) v(d_n) v(q) v(q_n) v(ck) v(clk) v(clk_n) v(vdd)
let tstop = $tstart + ($lead7 + $bits7 + 3) * $bit7
let tmax = $bit7 / 10
tran $&tmax $&tstop 0 $&tmax

let tb = $bit7
let t0 = $tstart + $lead7 * tb
let vin = v(d) - v(d_n)
let vout = v(q) - v(q_n)
let vclock = v(ck) - v(vdd) / 2
wrdata prbs7.txt vin vout

* The rise of the block's CLK pulse through VDD/2, which reaches the
* flip-flop through the clock cells, to the output's first crossing, on the
* fall after the run of seven ones and the rise after the run of six zeros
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

* The delay is read from the first rise of the block's CLK pulse after the
* data edge, which with the clock cells' delay may come after the edge that
* the flip-flop samples on, so it can be shorter than the flip-flop's own.
* With the pulse's place in the bit it still gives the output's change. The
* samples fall at it, but no later than a bit after the pulse, so that a
* cell slower than that is judged on the bit that it should hold by then.
let sample_delay_ps = min(delay_ps, tb * 1e12)
print sample_delay_ps

* values that char/cml_post.tcl reads
let tstart_ns = $tstart * 1e9
let bit_ps = tb * 1e12
let prbs7_lead_bits = $lead7
let prbs7_bits = $bits7
let clock_edge_bits = ((clk_fall - tfall_edge) + (clk_rise - trise_edge)) / (2 * tb)
print tstart_ns bit_ps prbs7_lead_bits prbs7_bits clock_edge_bits
.endc
.end
