# ==============================================================================
# draw_C2S.tcl  Layout of the CML to CMOS converter
# ==============================================================================

source [file join [file dirname [info script]] draw_cml.tcl]

load C2S -silent
select top cell
erase *

# ------------------------------------------------------------------------------
# Output inverter
# ------------------------------------------------------------------------------

# Inverter on the upper half with its gate at x: PMOS 1 um in the upper NWell
# half, NMOS 0.5 um in the upper substrate, one poly gate through both and its
# contact on a tab to the left. The drains are joined by a Metal1 column.
# Returns a dict: pad (Metal1 over the gate contact) and drain (x of the
# column's centre).
proc ::c2s_inverter {g} {
    set l  0.13
    set g2 [expr {$g + $l}]

    # diffusions and channels
    ::draw::rect pdiff [expr {$g - 0.34}] 4.46 [expr {$g2 + 0.34}] 5.46
    ::draw::rect pmos  $g 4.46 $g2 5.46
    ::draw::rect ndiff [expr {$g - 0.34}] 6.58 [expr {$g2 + 0.34}] 7.08
    ::draw::rect nmos  $g 6.58 $g2 7.08

    # gate through both, tab and contact
    ::draw::rect poly $g 4.28 $g2 4.46
    ::draw::rect poly $g 5.46 $g2 6.58
    ::draw::rect poly $g 7.08 $g2 7.26
    ::draw::rect poly [expr {$g - 0.60}] 5.85 $g2 6.15
    ::draw::rect polycont [expr {$g - 0.45}] 5.92 [expr {$g - 0.29}] 6.08
    set pad [list [expr {$g - 0.55}] 5.87 [expr {$g - 0.19}] 6.13]
    ::draw::rect metal1 {*}$pad

    # sources to their rails
    foreach {cont y1 y2 rail1 rail2} {pdiffc 4.53 5.39 3.78 4.53  ndiffc 6.65 7.01 7.01 7.56} {
        ::draw::rect $cont [expr {$g - 0.27}] $y1 [expr {$g - 0.11}] $y2
        ::draw::rect metal1 [expr {$g - 0.32}] $y1 [expr {$g - 0.06}] $y2
        ::draw::rect metal1 [expr {$g - 0.32}] $rail1 [expr {$g - 0.06}] $rail2
    }

    # drains and their column
    ::draw::rect pdiffc [expr {$g2 + 0.11}] 4.53 [expr {$g2 + 0.27}] 5.39
    ::draw::rect ndiffc [expr {$g2 + 0.11}] 6.65 [expr {$g2 + 0.27}] 7.01
    ::draw::rect metal1 [expr {$g2 + 0.06}] 4.53 [expr {$g2 + 0.32}] 7.01
    return [dict create pad $pad drain [expr {$g2 + 0.19}]]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The input pair and its tail take both substrate halves, A and its drain X
# below, A_N and its drain O above. The mirror sits right of them, its diode
# in the lower NWell half and its output device in the upper, and the two
# inverters follow on the upper half.
set pin_left 0.50
set first_x  1.40

set lower_tokens [::cml::tokens 8 1 A   X ST]
set upper_tokens [::cml::tokens 7 1 A_N O ST]

set a_lo [::cml::chain lower $first_x $lower_tokens]
set a_up [::cml::chain upper $first_x $upper_tokens]
set pair_end [dict get $a_lo xend]

set x_col    [expr {$pair_end + 0.75}]
set mirror_x [expr {$x_col + 0.75}]
set mpd [::draw::fingers pmos $mirror_x 2.10 1.0 0.13 3 bottom]
set mpm [::draw::fingers pmos $mirror_x 4.46 1.0 0.13 3 top]
set mirror_end [lindex [lindex [dict get $mpm strips] end] 2]

set inv1_x [expr {$mirror_end + 1.20}]
set inv2_x [expr {$inv1_x + 1.40}]
set inv1 [c2s_inverter $inv1_x]
set inv2 [c2s_inverter $inv2_x]

set width [expr {0.48 * ceil(($inv2_x + 0.47 + 1.40) / 0.48)}]
::draw::template $width [expr {$width - 0.96}] [expr {$width - 0.48}]

foreach chain [list $a_lo $a_up] {
    ::cml::wire_vss   $chain
    ::cml::wire_tailb $chain
}

# ------------------------------------------------------------------------------
# Tail node and inputs
# ------------------------------------------------------------------------------

::cml::wire_tails  $a_lo $a_up ST {X O}
::cml::wire_inputs $a_lo $a_up $pin_left

# ------------------------------------------------------------------------------
# Mirror sources
# ------------------------------------------------------------------------------

# odd strips are the sources, so that the drain buses from the pair meet a
# drain strip first
foreach {device y1 y2} [list $mpd 3.03 3.78 $mpm 3.78 4.53] {
    set index 0
    foreach strip [dict get $device strips] {
        if {$index % 2 == 1} {
            lassign $strip x1 - x2 -
            ::draw::rect metal1 $x1 $y1 $x2 $y2
        }
        incr index
    }
}

# ------------------------------------------------------------------------------
# X: pair drain, diode drains and both mirror gates
# ------------------------------------------------------------------------------

set x_drain [::cml::wire_drains $a_lo X 2.87]
foreach x $x_drain {
    ::cml::via1 lower $x 2.87
}
set mpd_strip0 [lindex [dict get $mpd strips] 0]
::draw::rect metal1 [expr {[lindex $x_drain 0] - 0.15}] 2.74 [lindex $mpd_strip0 2] 3.00

# both gate pads out to the column left of the mirror
foreach device [list $mpd $mpm] {
    lassign [dict get $device gate] px1 py1 px2 py2
    ::draw::rect metal1 [expr {$x_col - 0.15}] $py1 $px2 $py2
    ::draw::via1_at $x_col [expr {($py1 + $py2) / 2.0}]
}
::draw::via1_at $x_col 2.87
::draw::m2 $x_col 1.83 $x_col 5.73

# diode drain strips joined on Metal2 to the column
set xs {}
foreach index {0 2} {
    set x [lindex [::draw::centre [lindex [dict get $mpd strips] $index]] 0]
    ::draw::via1_at $x 2.87
    lappend xs $x
}
::draw::m2 $x_col 2.87 [lindex $xs end] 2.87

# ------------------------------------------------------------------------------
# O: pair drain, mirror output and the first inverter's gate
# ------------------------------------------------------------------------------

set o_drain [::cml::wire_drains $a_up O 2.87]
foreach x $o_drain {
    ::cml::via1 upper $x 2.87
}
set mpm_strip0 [lindex [dict get $mpm strips] 0]
::draw::rect metal1 [expr {[lindex $o_drain 0] - 0.15}] 4.56 [lindex $mpm_strip0 2] 4.82

set xs {}
foreach index {0 2} {
    set x [lindex [::draw::centre [lindex [dict get $mpm strips] $index]] 0]
    ::draw::via1_at $x 4.69
    lappend xs $x
}
set gate1_x [lindex [::draw::centre [dict get $inv1 pad]] 0]
::draw::via1_at $gate1_x 6.00
::draw::m2 [lindex $xs 0] 4.69 $gate1_x 4.69
::draw::m2 $gate1_x 4.69 $gate1_x 6.00

# ------------------------------------------------------------------------------
# B: first inverter's drains to the second's gate
# ------------------------------------------------------------------------------

lassign [dict get $inv2 pad] bx1 by1 bx2 by2
::draw::rect metal1 [dict get $inv1 drain] $by1 $bx2 $by2

# ------------------------------------------------------------------------------
# Y: second inverter's drains to the pin
# ------------------------------------------------------------------------------

set y_x [dict get $inv2 drain]
::draw::via1_at $y_x 4.97
::draw::rect metal2 [expr {$y_x - 0.10}] 4.22 [expr {$y_x + 0.10}] 5.12

# ------------------------------------------------------------------------------
# VDD strap site
# ------------------------------------------------------------------------------

# The site stands left of the X column rather than over the mirror, because
# pads over the mirror couple more to O beside them and slow the output.
::draw::site vdd 6.72

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

::draw::pin A   metal2 [expr {$pin_left - 0.10}] 2.44 [expr {$pin_left + 0.10}] 3.34 1
::draw::pin A_N metal2 [expr {$pin_left - 0.10}] 4.22 [expr {$pin_left + 0.10}] 5.12 2
::draw::pin Y   metal2 [expr {$y_x - 0.10}] 4.22 [expr {$y_x + 0.10}] 5.12 3
::draw::template_ports $width 4 5 6 7

property GENERATOR "scripts/draw_C2S.tcl"
::draw::report_drc
save [file join [::draw::out_dir] C2S.mag]
quit -noprompt
