# ==============================================================================
# draw_RXAMP.tcl  Layout of the two-stage CML receive pre-amplifier
# ==============================================================================

source [file join [file dirname [info script]] draw_cml.tcl]

load RXAMP -silent
select top cell
erase *

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Each stage has 3 tail units on each side. The first stage has 4 pair
# groups for a lower input offset, the second 3 for less load on the first.
# The first stage's loads sit left of it and the second stage's right of the
# output pins, each group's VDD heads under a VDD strap site.
set first_x 6.10
set gap     1.60

set s1_lower [::cml::tokens 15 4 A   SN ST]
set s1_upper [::cml::tokens 15 4 A_N SP ST]
set s2_lower [::cml::tokens 15 3 SN  Y  OT]
set s2_upper [::cml::tokens 15 3 SP  Y_N OT]

# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

set a_lo [::cml::chain lower $first_x $s1_lower]
set a_up [::cml::chain upper $first_x $s1_upper]
set s1_end [dict get $a_lo xend]
set second_x [expr {$s1_end + $gap}]
set b_lo [::cml::chain lower $second_x $s2_lower]
set b_up [::cml::chain upper $second_x $s2_upper]
set s2_end [dict get $b_lo xend]

set pin_right [expr {$s2_end + 0.90}]
set load2_x   [expr {$pin_right + 0.90}]
set width [expr {0.48 * ceil(($load2_x + 2.58 + 0.80) / 0.48)}]

# The bias straps cross the VDD band, so they stand in the gap between the
# stages, clear of every site column.
set strap_x [expr {$s1_end + $gap / 2.0}]
::draw::template $width [expr {$strap_x - 0.40}] [expr {$strap_x + 0.40}]

foreach chain [list $a_lo $a_up $b_lo $b_up] {
    ::cml::wire_vss   $chain
    ::cml::wire_tailb $chain
}

# ------------------------------------------------------------------------------
# Tail nodes: local runs, risers and their joining bus over the VDD rail
# ------------------------------------------------------------------------------

::cml::wire_tails $a_lo $a_up ST {SN SP}
::cml::wire_tails $b_lo $b_up OT {Y Y_N}

# ------------------------------------------------------------------------------
# Supply strap sites
# ------------------------------------------------------------------------------

# VDD over each stage's load heads
::draw::site vdd 1.44
::draw::site vdd [expr {$width - 1.44}]

# VSS pairs under each stage, centred on the VSS strip nearest its middle so
# that no column edge leaves a Metal1 notch beside a strip
foreach {chain middle} [list \
        $a_lo [expr {($first_x + $s1_end) / 2.0}] \
        $b_lo [expr {($second_x + $s2_end) / 2.0}]] {
    set site_x ""
    foreach entry [dict get $chain strips] {
        lassign $entry net cx
        if {$net eq "VSS" && ($site_x eq "" || abs($cx - $middle) < abs($site_x - $middle))} {
            set site_x $cx
        }
    }
    ::draw::site vss_lower $site_x
    ::draw::site vss_upper $site_x
}

# ------------------------------------------------------------------------------
# First stage: input buses and pins
# ------------------------------------------------------------------------------

# The input pins stand over the first stage's loads, 0.26 um right of the
# VDD site's pads, because the site column must hold no other net.
set pin_left 3.00
::cml::wire_inputs $a_lo $a_up $pin_left

# ------------------------------------------------------------------------------
# Drain buses and loads
# ------------------------------------------------------------------------------

# Each drain bus runs at y 2.74, well clear of the gate buses, from its load
# beside the stage. The first stage's bus drops onto the second stage's gate
# bus at y 1.86 in the gap between them.
set drop_x [expr {$s1_end + 0.50}]
foreach {side chain net load_x load_l x2} [list \
        lower $a_lo SN  1.00     3.66 [expr {$drop_x + 0.13}] \
        upper $a_up SP  1.00     3.66 [expr {$drop_x + 0.13}] \
        lower $b_lo Y   $load2_x 2.58 0 \
        upper $b_up Y_N $load2_x 2.58 0] {
    foreach x [::cml::wire_drains $chain $net 2.87] {
        ::cml::via1 $side $x 2.87
    }

    # The first stage's load has VDD on its left head, the second's on its
    # right, so that each bus head faces its stage.
    set yload [expr {$side eq "lower" ? 2.73 : 7.56 - 3.23}]
    lassign [::draw::rppd_h $load_x $yload $load_l] left right
    if {$net in {SN SP}} {
        set head_vdd $left
        set head_bus $right
        set x1 [lindex $head_bus 0]
    } else {
        set head_vdd $right
        set head_bus $left
        set x1 $second_x
        set x2 [lindex $head_bus 2]
    }
    lassign $head_vdd hx1 hy1 hx2 hy2
    ::cml::rect $side metal1 $hx1 3.16 $hx2 3.56
    ::cml::rect $side metal1 $x1 2.74 $x2 3.00
}

foreach side {lower upper} {
    ::cml::rect $side metal1 [expr {$drop_x - 0.13}] 1.86 [expr {$drop_x + 0.13}] 3.00
}

# ------------------------------------------------------------------------------
# Second stage: gate buses and output pins
# ------------------------------------------------------------------------------

foreach {side chain net} [list lower $b_lo SN upper $b_up SP] {
    ::cml::wire_gates $chain $net
    ::cml::rect $side metal1 [expr {$drop_x - 0.13}] 1.86 [expr {$s2_end - 0.30}] 2.12
}
foreach side {lower upper} {
    ::cml::via1 $side $pin_right 2.87
    ::cml::m2   $side $pin_right 2.60 $pin_right 3.19
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

::draw::pin A   metal2 [expr {$pin_left - 0.10}]  2.44 [expr {$pin_left + 0.10}]  3.34 1
::draw::pin A_N metal2 [expr {$pin_left - 0.10}]  4.22 [expr {$pin_left + 0.10}]  5.12 2
::draw::pin Y   metal2 [expr {$pin_right - 0.10}] 2.44 [expr {$pin_right + 0.10}] 3.34 3
::draw::pin Y_N metal2 [expr {$pin_right - 0.10}] 4.22 [expr {$pin_right + 0.10}] 5.12 4
::draw::template_ports $width 5 6 7 8

property GENERATOR "scripts/draw_RXAMP.tcl"
::draw::report_drc
save [file join [::draw::out_dir] RXAMP.mag]
quit -noprompt
