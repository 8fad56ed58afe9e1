TERM50 bench: leg resistance at the line's peak current, leg match, impedance fall to 5 GHz
* Run by signoff (signoff sim signoff/ibric.toml term50 --schematic --corner tt), which
* supplies the models, .temp and vdd and drops the .lib lines and the cell below.
* By hand, from bench/ (tt models at 27 C; add ".temp 25" for the tt corner):
*   PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b term50.sp
* Prints: r_p_ohm r_n_ohm r_match_pct z_drop_pct
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cdl/TERM50.cdl
.param vdd=1.2
.param iline=2.4m

VDD vdd 0 {vdd}
* the bias lines pass through TERM50; hold them so that no node floats
VTB tailb 0 {0.75*vdd}
VSW swref 0 {0.75*vdd}
XDUT p n tailb swref vdd 0 TERM50
* the line's peak current, drawn from VDD through each leg; AC 1 A gives Z in volts
IP p 0 dc {iline} ac 1
IN n 0 dc {iline} ac 1

.control
set num_threads=1
op
let r_p_ohm = (v(vdd) - v(p)) / @ip[dc]
let r_n_ohm = (v(vdd) - v(n)) / @in[dc]
let r_match_pct = 100 * abs(r_p_ohm - r_n_ohm) / ((r_p_ohm + r_n_ohm) / 2)
print r_p_ohm r_n_ohm r_match_pct
* 1 kHz stands for DC, and the last of the 11 points is 5 GHz. The magnitudes are read
* from the vectors, since meas rounds its result to 7 digits.
ac lin 11 1e3 5e9
let f = real(frequency)
let zp = mag(v(p))
let zn = mag(v(n))
if abs(f[0] - 1e3) > 1 or abs(f[10] - 5e9) > 1e3
  echo "Error: the AC sweep missed 1 kHz or 5 GHz"
  quit 1
end
let zp_drop = 100 * (zp[0] - zp[10]) / zp[0]
let zn_drop = 100 * (zn[0] - zn[10]) / zn[0]
if zp_drop > zn_drop
  let z_drop_pct = zp_drop
else
  let z_drop_pct = zn_drop
end
print z_drop_pct
.endc
.end
