RXMSFF clock energy bench
* ==============================================================================
* rxmsff_clkenergy.sp  RXMSFF energy per bit on the block's clock cells and
*                      on ideal full-swing clocks
* ==============================================================================

* signoff drops the .lib lines and the .include lines, supplies its own
* models, .temp and vdd, and puts the project's root for $ROOT.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cdl/RXMSFF.cdl
.include ../cdl/RXLATCH.cdl
.include ../cdl/BIASMIR.cdl
.param vdd=1.2

* pattern timing
.param tstart=1n
.param bit=400p

* Two flip-flops take the same data pattern, each from its own data stage and
* bias, and differ only in their clocks. XFULL has ideal complementary clocks
* from 0 V to VDD with 30 ps edges, CLK crossing VDD/2 at mid-bit. XKIT has
* the routed block's clock cells, whose port buffer takes ideal 20 ps pulses
* rising kitat of a bit into each input bit. The clock cells' delay at tt is
* about 0.64 of a bit, so that XKIT's CLK rises near the middle of the next
* bit at tt, and later in that bit at ss.
.param fullat=0.5
.param fulledge=30p
.param kitat=0.85
.param kitedge=20p

* Each data stage swings 240 mV differential, each leg from VDD down to
* VDD - 0.24 V, as in the rxmsff bench.
.param cml=0.24

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* VDDF and VDDK feed the two flip-flops alone. VREF feeds the biases, the data
* stages and the block's RXLATCH, and VCLK the clock cells.
VDDF  vddf  0 {vdd}
VDDK  vddk  0 {vdd}
VREF  vref  0 {vdd}
VCLK  vclk  0 {vdd}

* ------------------------------------------------------------------------------
* Bias and data
* ------------------------------------------------------------------------------

XBIASF vref tailf swreff tailf vref 0 BIASMIR
XBIASK vref tailk swrefk tailk vref 0 BIASMIR

* PRBS7, one bit per unit of time in the pattern file
A7 %v([p7]) pattern7
.model pattern7 filesource(file="$ROOT/bench/prbs7.txt" amploffset=[0] amplscale=[1]
+ timeoffset={tstart} timescale={bit} timerelative=false amplstep=false)
BDI di 0 v=vdd/2 + vdd/2 * v(p7)
BDN dn 0 v=vdd/2 - vdd/2 * v(p7)

* CML data stages as in the rxmsff bench: fully steered pairs with ideal tails
* of cml/1 kohm into ideal 1 kohm loads
XFA df_n di tsf 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
XFB df   dn tsf 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
RFA vref df_n 1k
RFB vref df   1k
IFT tsf 0 {cml / 1k}
XKA dk_n di tsk 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
XKB dk   dn tsk 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
RKA vref dk_n 1k
RKB vref dk   1k
IKT tsk 0 {cml / 1k}

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

* ideal complementary clocks on XFULL's pins
VFCK  fclk   0 pulse(0 {vdd} {tstart + fullat * bit - fulledge / 2} {fulledge} {fulledge} {bit / 2 - fulledge} {bit})
VFCKN fclk_n 0 pulse({vdd} 0 {tstart + fullat * bit - fulledge / 2} {fulledge} {fulledge} {bit / 2 - fulledge} {bit})

* the clock cells of flow/ibric_r1.v: the port buffer, the root buffer, the
* splitting inverter, one inverter on each CML clock pin and the capture
* clock buffer with its flip-flop
VKCK  ck 0 pulse(0 {vdd} {tstart + kitat * bit} {kitedge} {kitedge} {bit / 2 - kitedge} {bit})
XPORT clk_pin ck vclk 0 sg13g2_buf_4
XROOT root        clk_pin   vclk 0 sg13g2_buf_16
XSPL  clock_bar   root      vclk 0 sg13g2_inv_16
XRCK  kclk        clock_bar vclk 0 sg13g2_inv_16
XRCN  kclk_n      root      vclk 0 sg13g2_inv_16
XLCK  latch_clk   root      vclk 0 sg13g2_inv_16
XLCN  latch_clk_n clock_bar vclk 0 sg13g2_inv_16
XCAB clock clk_pin vclk 0 sg13g2_buf_2
XCAP q_cap qn_cap clock c2s_y vclk vclk 0 sg13g2_dfrbp_1
VC2S c2s_y 0 0

* ------------------------------------------------------------------------------
* Flip-flops, loads and the block's latch
* ------------------------------------------------------------------------------

* 10 fF a leg stands for the input of C2S and its wiring, as in the rxmsff
* bench.
XFULL df df_n fclk fclk_n qf qf_n tailf swreff vddf 0 RXMSFF
CQF   qf   0 10f
CQFN  qf_n 0 10f
XKIT  dk dk_n kclk kclk_n qk qk_n tailk swrefk vddk 0 RXMSFF
CQK   qk   0 10f
CQKN  qk_n 0 10f

* The block's RXLATCH loads the latch's clock inverters with its pin charge.
* Its input is held at 240 mV, so that it loads neither flip-flop's output.
XLATCH vref lhold latch_clk latch_clk_n r r_n tailk swrefk vref 0 RXLATCH
VLHOLD vref lhold 0.24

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

save v(df) v(df_n) v(dk) v(dk_n) v(qf) v(qf_n) v(qk) v(qk_n) v(fclk) v(kclk) v(vddf) v(vddk) i(vddf) i(vddk)
let tstop = $tstart + ($lead7 + $bits7 + 2) * $bit7
let tmax = $bit7 / 10
tran $&tmax $&tstop 0 $&tmax

let tb = $bit7
let t0 = $tstart + $lead7 * tb
let t1 = t0 + $bits7 * tb
wrdata prbs7.txt v(df) v(df_n) v(qf) v(qf_n) v(dk) v(dk_n) v(qk) v(qk_n)

* Energy per bit: each flip-flop's own supply power integrated over the
* pattern's period and divided by its bits.
let pfull = -v(vddf) * i(vddf)
let pkit = -v(vddk) * i(vddk)
meas tran e_full integ pfull from=$&t0 to=$&t1
meas tran e_kit integ pkit from=$&t0 to=$&t1
let fullclk_energy_fj = e_full / $bits7 * 1e15
let kitclk_energy_fj = e_kit / $bits7 * 1e15
print fullclk_energy_fj kitclk_energy_fj

* When each flip-flop's CLK first rises through VDD/2 after the pattern's
* first bit starts, in bits from that start
let vfclk = v(fclk) - v(vddf) / 2
let vkclk = v(kclk) - v(vddk) / 2
meas tran fclk_rise when vfclk=0 rise=1 td=$&t0
meas tran kclk_rise when vkclk=0 rise=1 td=$&t0
let fullclk_edge_bits = (fclk_rise - t0) / tb
let kitclk_edge_bits = (kclk_rise - t0) / tb
print fullclk_edge_bits kitclk_edge_bits
.endc
.end
