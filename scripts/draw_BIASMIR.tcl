# ==============================================================================
# draw_BIASMIR.tcl  Layout of the tail-bias and swing reference
# ==============================================================================

source [file join [file dirname [info script]] draw_lib.tcl]

set width 25.92
load BIASMIR -silent
select top cell
erase *

::draw::template $width 20.88 21.84

# ------------------------------------------------------------------------------
# Row A, lower substrate: divider switch, inverter n, pull-down, diode
# ------------------------------------------------------------------------------

# channels 0.33 um clear of the substrate tie (pSD.j)
set mdsw  [::draw::fingers nmos 0.90 0.48 0.5 0.13 4 top]
set minvn [::draw::fingers nmos 3.50 0.48 0.5 0.13 1 top]
set mpd   [::draw::fingers nmos 4.55 0.48 0.5 0.13 1 top]
set mdio  [::draw::fingers nmos 5.70 0.48 0.8 0.50 5 top]
lassign [::draw::rppd_h 10.90 0.70 8.3] rref3_nb rref3_rb

# ------------------------------------------------------------------------------
# Row B, lower NWell half: inverter p, enable switch, RREF1 and RREF2
# ------------------------------------------------------------------------------

set minvp [::draw::fingers pmos 3.50 2.10 1.0 0.13 1 bottom]
set msw   [::draw::fingers pmos 4.55 2.10 1.0 0.13 2 bottom]
lassign [::draw::rppd_h 6.10  2.35 8.3] rref1_rt rref1_ra
lassign [::draw::rppd_h 15.45 2.35 8.3] rref2_ra rref2_rb

# ------------------------------------------------------------------------------
# Row C, upper NWell half: DIV4 and DIV3
# ------------------------------------------------------------------------------

lassign [::draw::rppd_h 1.60  4.71 10.0] div4_ds div4_db
lassign [::draw::rppd_h 12.65 4.71 10.0] div3_db div3_da

# ------------------------------------------------------------------------------
# Row D, upper substrate: DIV1 and DIV2
# ------------------------------------------------------------------------------

lassign [::draw::rppd_h 1.00  6.36 10.0] div1_vdd div1_swref
lassign [::draw::rppd_h 12.05 6.36 10.0] div2_swref div2_da

# ------------------------------------------------------------------------------
# Supply straps of the sources
# ------------------------------------------------------------------------------

# n sources down to VSS
foreach {device} [list $mdsw $minvn $mpd $mdio] {
    set index 0
    foreach strip [dict get $device strips] {
        if {$index % 2 == 0} {
            lassign $strip x1 y1 x2 y2
            ::draw::rect metal1 $x1 0.0 $x2 $y1
        }
        incr index
    }
}

# p sources up to VDD
foreach {device} [list $minvp $msw] {
    set index 0
    foreach strip [dict get $device strips] {
        if {$index % 2 == 0} {
            lassign $strip x1 y1 x2 y2
            ::draw::rect metal1 $x1 $y2 $x2 3.78
        }
        incr index
    }
}

# ------------------------------------------------------------------------------
# EN: divider switch, inverter gates, pin
# ------------------------------------------------------------------------------

lassign [dict get $mdsw gate]  gx1 gy1 gx2 gy2
lassign [dict get $minvn gate] ix1 iy1 ix2 iy2
lassign [dict get $minvp gate] px1 py1 px2 py2
::draw::rect metal1 $gx2 $gy1 $ix1 $gy2
::draw::rect metal1 $ix1 $iy2 $ix2 $py1
::draw::via1_at 2.60 1.25
::draw::m2 2.60 1.25 2.60 3.20

# ------------------------------------------------------------------------------
# EN_N: inverter drains to the enable switch and pull-down gates
# ------------------------------------------------------------------------------

::draw::via1_at 3.845 0.73
::draw::via1_at 3.845 2.60
::draw::m2 3.845 0.73 3.845 2.60
set xpd [lindex [::draw::centre [dict get $mpd gate]] 0]
set xsw [lindex [::draw::centre [dict get $msw gate]] 0]
::draw::via1_at $xpd 1.25
::draw::via1_at $xsw 1.83
::draw::m2 3.845 1.25 $xpd 1.25
::draw::m2 3.845 1.83 $xsw 1.83

# ------------------------------------------------------------------------------
# RT: enable switch drain to RREF1
# ------------------------------------------------------------------------------

set xrt [lindex [::draw::centre [lindex [dict get $msw strips] 1]] 0]
set xr1 [lindex [::draw::centre $rref1_rt] 0]
::draw::via1_at $xrt 2.60
::draw::via1_at $xr1 2.60
::draw::m2 $xrt 2.60 $xr1 2.60

# ------------------------------------------------------------------------------
# RA and RB: RREF1 to RREF2, RREF2 to RREF3
# ------------------------------------------------------------------------------

lassign $rref1_ra ax1 ay1 ax2 ay2
lassign $rref2_ra bx1 by1 bx2 by2
::draw::rect metal1 $ax1 $ay1 $bx2 $ay2

set xrb2 [lindex [::draw::centre $rref2_rb] 0]
set xrb3 [lindex [::draw::centre $rref3_rb] 0]
::draw::via1_at $xrb2 2.60
::draw::via1_at $xrb3 0.95
::draw::m2 $xrb2 0.95 $xrb2 2.60
::draw::m2 $xrb3 0.95 $xrb2 0.95

# ------------------------------------------------------------------------------
# NB: diode drains and gate, pull-down drain, RREF3, pin
# ------------------------------------------------------------------------------

# comb over the diode: drains up to a bar through the gate pad
set nbbar_x1 [lindex [lindex [dict get $mdio strips] 1] 0]
set nbbar_x2 [lindex $rref3_nb 2]
lassign [dict get $mdio gate] dx1 nby1 dx2 nby2
::draw::rect metal1 $nbbar_x1 $nby1 $nbbar_x2 $nby2
set index 0
foreach strip [dict get $mdio strips] {
    if {$index % 2 == 1} {
        lassign $strip x1 y1 x2 y2
        ::draw::rect metal1 $x1 $y2 $x2 $nby1
    }
    incr index
}
lassign $rref3_nb nx1 ny1 nx2 ny2
::draw::rect metal1 $nx1 $ny2 $nx2 $nby1

# pull-down drain on Metal2 to the first diode drain
set xpdd [lindex [::draw::centre [lindex [dict get $mpd strips] 1]] 0]
set xd1  [lindex [::draw::centre [lindex [dict get $mdio strips] 1]] 0]
::draw::via1_at $xpdd 0.73
::draw::via1_at $xd1  0.73
::draw::m2 $xpdd 0.73 $xd1 0.73

# NB pin
::draw::via1_at 9.00 1.55
::draw::m2 9.00 1.55 9.00 3.20

# ------------------------------------------------------------------------------
# DS: DIV4 to the divider switch drains
# ------------------------------------------------------------------------------

set xds [lindex [::draw::centre $div4_ds] 0]
set xs1 [lindex [::draw::centre [lindex [dict get $mdsw strips] 1]] 0]
set xs3 [lindex [::draw::centre [lindex [dict get $mdsw strips] 3]] 0]
::draw::via1_at $xds 4.96
::draw::via1_at $xs1 0.73
::draw::via1_at $xs3 0.73
::draw::m2 $xds 0.73 $xds 4.96
::draw::m2 $xs1 0.73 $xs3 0.73

# ------------------------------------------------------------------------------
# Divider chain: DB, DA, SWREF, VDD
# ------------------------------------------------------------------------------

lassign $div4_db ax1 ay1 ax2 ay2
lassign $div3_db bx1 by1 bx2 by2
::draw::rect metal1 $ax1 $ay1 $bx2 $ay2

lassign $div2_da ax1 ay1 ax2 ay2
lassign $div3_da bx1 by1 bx2 by2
::draw::rect metal1 $ax1 $ay1 $bx2 $ay2
::draw::rect metal1 $bx1 $by2 $bx2 $ay1

lassign $div1_swref ax1 ay1 ax2 ay2
lassign $div2_swref bx1 by1 bx2 by2
::draw::rect metal1 $ax1 $ay1 $bx2 $ay2
set xsw_ref [expr {($ax1 + $bx2) / 2.0}]
::draw::via1_at $xsw_ref 6.61
::draw::via2_at $xsw_ref 5.46
::draw::m2 $xsw_ref 5.46 $xsw_ref 6.61

set xvdd [lindex [::draw::centre $div1_vdd] 0]
::draw::via1_at $xvdd 6.61
::draw::via1_at $xvdd 3.78
::draw::m2 $xvdd 3.78 $xvdd 6.61

# ------------------------------------------------------------------------------
# VDD strap site
# ------------------------------------------------------------------------------

# over the inverter and the enable switch, where the reference current leaves
# VDD, and clear of the EN and NB pins on Metal2 just below the band. The
# widened Metal1 starts on the inverter's source strap, because a 0.16 um
# notch beside it would break M1.b.
::draw::site vdd 4.56

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

::draw::pin EN metal2 2.50 2.44 2.70 3.34 1
::draw::pin NB metal2 8.90 2.44 9.10 3.34 2
::draw::pin SWREF metal3 0 5.36 $width 5.56 3
::draw::pin TAILB metal3 0 1.16 $width 1.36 4
::draw::pin VDD   metal1 0 3.56 $width 4.00 5 power
::draw::pin VSS   metal1 0 -0.22 $width 0.22 6 ground
::draw::pin VSS   metal1 0 7.34 $width 7.78 6 ground

property GENERATOR "scripts/draw_BIASMIR.tcl"
::draw::report_drc
save [file join [::draw::out_dir] BIASMIR.mag]
quit -noprompt
