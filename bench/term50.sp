TERM50 bench
* ==============================================================================
* term50.sp  Leg resistance, leg match and impedance fall of TERM50
* ==============================================================================

* signoff drops the .lib lines and the .include and supplies its own models,
* .temp and vdd. Run alone, the deck is at 27 C, not at the tt corner's 25 C.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cdl/TERM50.cdl
.param vdd=1.2
.param iline=2.4m

* Supply and device. VDDT is tied to VDD as the block ties it. Both legs draw
* through the piece's shared via stack at once, so each leg's figure holds the
* stack's drop twice (about 1.6 ohm at tt), which the line's differential
* swing does not see.
VDD vdd 0 {vdd}
XDUT p n vdd tailb swref vdd 0 TERM50

* The bias lines pass through TERM50 and are held so that no node floats.
VTB tailb 0 {0.75*vdd}
VSW swref 0 {0.75*vdd}

* The line's peak current is drawn from VDD through each leg. An AC source of
* 1 A makes v(p) and v(n) read as impedance.
IP p 0 dc {iline} ac 1
IN n 0 dc {iline} ac 1

.control
set num_threads=1

* leg resistance and match
op
let r_p_ohm = (v(vdd) - v(p)) / @ip[dc]
let r_n_ohm = (v(vdd) - v(n)) / @in[dc]
let r_match_pct = 100 * abs(r_p_ohm - r_n_ohm) / ((r_p_ohm + r_n_ohm) / 2)
print r_p_ohm r_n_ohm r_match_pct

* 1 kHz stands for DC, and the last of the 11 points is 5 GHz. The magnitudes
* are read from the vectors because meas rounds its result to 7 digits.
ac lin 11 1e3 5e9
let f = real(frequency)
let zp = mag(v(p))
let zn = mag(v(n))
if abs(f[0] - 1e3) > 1 or abs(f[10] - 5e9) > 1e3
  echo "Error: the AC sweep missed 1 kHz or 5 GHz"
  quit 1
end

* larger of the two falls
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
