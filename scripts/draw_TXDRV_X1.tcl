# ==============================================================================
# draw_TXDRV_X1.tcl  Layout of the one-TERM50 current-mode line driver
# ==============================================================================

source [file join [file dirname [info script]] draw_cml.tcl]

load TXDRV_X1 -silent
select top cell
erase *

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Each half of the cell holds one side of both stages in one diffusion row:
# the pre-driver's tail units, its pair, a junction column for the drain
# node, the output pair and the output tail units. The two pairs stand in a
# short span around the junction, so the node that the pre-driver's loads
# charge spans about 25 um instead of the cell's length. The input pins and
# the bias straps stand at the left edge.
set pin_x      0.50
set strap_x    {1.10 1.58}
set pre_x      2.00
set pre_tails  45
set pre_pair   12
set out_pair   32
set out_tails  120

# Pre-driver loads: two rppd of 1600 ohm in parallel on each drain node,
# 0.7 um wide with two contacts a head, so that each carries half the
# pre-driver's tail. Both start at the junction column and run away from it,
# one over each pair, each ending on a VDD site.
set load_w     0.70
set load_l     4.11
set load_y     2.53

set pre_lower [::cml::join_runs [::cml::tail_run $pre_tails PT] [::cml::pair_run $pre_pair A   PN PT]]
set pre_upper [::cml::join_runs [::cml::tail_run $pre_tails PT] [::cml::pair_run $pre_pair A_N PP PT]]
set out_lower [::cml::join_runs [::cml::pair_run $out_pair PN Y   OT] [::cml::tail_run $out_tails OT]]
set out_upper [::cml::join_runs [::cml::pair_run $out_pair PP Y_N OT] [::cml::tail_run $out_tails OT]]

# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

set plo [::cml::chain lower $pre_x $pre_lower {PT}]
set pup [::cml::chain upper $pre_x $pre_upper {PT}]
set pre_end [dict get $plo xend]

# junction column and the output chain beyond it
set join_x [expr {$pre_end + 1.15}]
set out_x  [expr {$join_x + 1.15}]
set olo [::cml::chain lower $out_x $out_lower {OT}]

# VDD sites over the loads' VDD heads, each 0.28 um past its body's end
set vdd_sites [list \
    [format %.2f [expr {$join_x - 0.60 - $load_l - 0.28}]] \
    [format %.2f [expr {$join_x + 0.60 + $load_l + 0.28}]]]
set oup [::cml::chain upper $out_x $out_upper {OT}]
set out_end [dict get $olo xend]

set width [expr {0.48 * ceil(($out_end + 1.00) / 0.48)}]
::draw::template $width {*}$strap_x

foreach chain [list $plo $pup $olo $oup] {
    ::cml::wire_vss   $chain
    ::cml::wire_tailb $chain
}

# x where each pair run starts and ends: the strip shared with the tails
set pre_pair_x [expr {$pre_x + $pre_tails * 0.88 - 0.19}]
set out_pair_x [expr {$out_x + $out_pair * 0.51 - 0.19}]

# ------------------------------------------------------------------------------
# Tail nodes: risers onto Metal2 sheets over the middle of the cell
# ------------------------------------------------------------------------------

# Over the tail units a sheet spans y 1.94 to 5.62, clear of the TAILB pads.
# Over a pair it comes down to y 1.10, where the pair's sources meet it
# through a via1 at y 1.06, clear of the drains' Metal2 below. Each sheet
# carries a stage's whole tail current at ff on one half when that half's
# pair device is on.
foreach {chain side} [list $plo lower $pup upper] {
    ::cml::risers $chain PT 0.70 1.94 -1e9 [expr {$pre_pair_x - 0.01}]
    ::cml::risers $chain PT 1.06 1.10 [expr {$pre_pair_x - 0.01}] 1e9
}
foreach {chain side} [list $olo lower $oup upper] {
    ::cml::risers $chain OT 1.06 1.10 -1e9 [expr {$out_pair_x + 0.01}]
    ::cml::risers $chain OT 0.70 1.94 [expr {$out_pair_x + 0.01}] 1e9
}

# Over the pairs the sheets leave the VDD band free where the VDD sites
# stand.
::draw::rect metal2 [expr {$pre_x - 0.29}] 1.94 [expr {$pre_pair_x + 0.10}] 5.62
foreach side {lower upper} {
    ::cml::rect $side metal2 [expr {$pre_pair_x - 0.10}] 1.10 [expr {$pre_end + 0.29}] 3.10
}
set site_x [lindex $vdd_sites 1]
::draw::rect metal2 [expr {$out_x - 0.29}] 1.10 [expr {$out_pair_x + 0.10}] 3.10
::draw::rect metal2 [expr {$out_x - 0.29}] 4.46 [expr {$out_pair_x + 0.10}] 6.46
::draw::rect metal2 [expr {$out_x - 0.29}] 3.10 [expr {$site_x - 1.46}] 4.46
::draw::rect metal2 [expr {$site_x + 1.46}] 3.10 [expr {$out_pair_x + 0.10}] 4.46
::draw::rect metal2 [expr {$out_pair_x - 0.10}] 1.94 [expr {$out_end + 0.29}] 5.62

# ------------------------------------------------------------------------------
# Pre-driver: input buses and pins
# ------------------------------------------------------------------------------

::cml::wire_inputs $plo $pup $pin_x
foreach {side chain net} [list lower $plo A upper $pup A_N] {
    set xs [::cml::wire_gates $chain $net]
    ::cml::rect $side metal1 $pin_x 1.86 [expr {[lindex $xs end] + 0.30}] 2.12
}

# ------------------------------------------------------------------------------
# Pre-driver drains, junction column and loads
# ------------------------------------------------------------------------------

# The drains gather on Metal3 and Metal2 bands under the pair and reach the
# junction column, a Metal1 column 1.2 um wide that joins them to the load
# heads and the output pair's gate bus and carries both loads' current at ff.
foreach {side chain net} [list lower $plo PN upper $pup PP] {
    ::cml::drains_down $chain $net [expr {$join_x + 0.45}]
    ::cml::rect $side metal2 [expr {$join_x - 0.45}] 0.13 [expr {$join_x + 0.45}] 1.25
    foreach y {0.55 0.97} {
        foreach dx {-0.21 0.21} {
            ::cml::via1 $side [expr {$join_x + $dx}] [expr {$y + 0.10}]
        }
    }
    foreach y {0.17 0.62} {
        foreach dx {-0.25 0.25} {
            ::cml::via2 $side [expr {$join_x + $dx}] [expr {$y + 0.10}]
        }
    }
    ::cml::rect $side metal1 [expr {$join_x - 0.60}] 0.45 [expr {$join_x + 0.60}] \
        [expr {$load_y + $load_w - 0.07}]

    # The VDD head's Metal1 widens to 0.70 um on its way to the rail, for the
    # load's whole current at ff.
    set yload [expr {$side eq "lower" ? $load_y : 7.56 - $load_y - $load_w}]
    foreach x [list [expr {$join_x - 0.60 - $load_l}] [expr {$join_x + 0.60}]] {
        lassign [::draw::rppd_wide $x $yload $load_l $load_w 1] left right
        set head_vdd [expr {$x < $join_x ? $left : $right}]
        lassign $head_vdd hx1 hy1 hx2 hy2
        ::cml::rect $side metal1 [expr {$hx1 - 0.22}] [expr {$load_y + 0.07}] [expr {$hx2 + 0.22}] 3.56
    }
}
foreach x $vdd_sites {
    ::draw::site vdd $x
}

# ------------------------------------------------------------------------------
# Output stage: gate buses and line collectors
# ------------------------------------------------------------------------------

foreach {side chain net} [list lower $olo PN upper $oup PP] {
    set xs [::cml::wire_gates $chain $net]
    ::cml::rect $side metal1 $join_x 1.86 [expr {[lindex $xs end] + 0.30}] 2.12
}

# Each collector gathers its drains on Metal3 and Metal2 bands along the
# cell's edge and carries at most half the line current either way to its
# Metal4 pin in the middle of the pair.
foreach {chain net} [list $olo Y $oup Y_N] {
    ::cml::drains_down $chain $net
}

# ------------------------------------------------------------------------------
# Line pins: vertical Metal4 over the collectors
# ------------------------------------------------------------------------------

# Each pin is 2.60 um wide, for a via3 array of ten cuts onto its collector
# (4.0 mA against the 2.97 mA leg at ff), and spans y 1.16 to 6.40 and on to
# its collector, so that a Metal5 wire can land on it above or below the VDD
# band.
# The pins stand right of the VDD site's column, with the wide-metal
# spacing.
set pin_w   2.60
set centre  [expr {0.48 * round(($out_x + $out_pair_x) / 2.0 / 0.48)}]
while {$centre - $pin_w - 0.12 < [lindex $vdd_sites 1] + 1.20 + 0.30} {
    set centre [expr {$centre + 0.48}]
}
set y_x1    [expr {$centre - $pin_w - 0.12}]
set y_x2    [expr {$y_x1 + $pin_w}]
set yn_x1   [expr {$y_x2 + 0.24}]
set yn_x2   [expr {$yn_x1 + $pin_w}]
::draw::rect metal4 $y_x1 0.13 $y_x2 6.40
::draw::rect metal4 $yn_x1 1.16 $yn_x2 7.43
::draw::via_array via3 [expr {$y_x1 + 0.04}] 0.13 [expr {$y_x2 - 0.04}] 0.92 0.20 0.50 0.41
::draw::via_array via3 [expr {$yn_x1 + 0.04}] 6.64 [expr {$yn_x2 - 0.04}] 7.43 0.20 0.50 0.41

# ------------------------------------------------------------------------------
# VSS strap sites
# ------------------------------------------------------------------------------

# A column edge that falls just beside a VSS strip leaves a Metal1 ledge under
# the M1.b spacing, so each column is moved right until both of its edges lie
# on a strip or at least 0.18 um clear of every strip.
proc clear_of_strips {x chains} {
    set half 1.20
    while 1 {
        set clear 1
        foreach chain $chains {
            foreach entry [dict get $chain strips] {
                lassign $entry net cx
                if {$net ne "VSS"} {
                    continue
                }
                foreach edge [list [expr {$x - $half}] [expr {$x + $half}]] {
                    set inside [expr {$edge >= $cx - 0.13 && $edge <= $cx + 0.13}]
                    set near   [expr {$edge > $cx - 0.31 && $edge < $cx + 0.31}]
                    if {$near && !$inside} {
                        set clear 0
                    }
                }
            }
        }
        if {$clear} {
            return $x
        }
        set x [expr {round(($x + 0.01) * 100) / 100.0}]
    }
}

set vss_sites {}

# The VSS current is drawn only under the tail units, so two columns stand
# over the pre-driver's tails and eight over the output stage's, each group
# spread evenly.
foreach {count first last} [list \
        2 [expr {$pre_x + 6.00}]      [expr {$pre_pair_x - 6.00}] \
        8 [expr {$out_pair_x + 3.00}] [expr {$out_end - 2.00}]] {
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$first + $k * ($last - $first) / ($count - 1)}]
        set x [clear_of_strips [format %.2f $x] [list $plo $olo]]
        lappend vss_sites $x
        ::draw::site vss_lower $x
        ::draw::site vss_upper $x
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

::draw::pin A   metal2 [expr {$pin_x - 0.10}] 2.44 [expr {$pin_x + 0.10}] 3.34 1
::draw::pin A_N metal2 [expr {$pin_x - 0.10}] 4.22 [expr {$pin_x + 0.10}] 5.12 2
::draw::pin Y   metal4 $y_x1 1.16 $y_x2 6.40 3
::draw::pin Y_N metal4 $yn_x1 1.16 $yn_x2 6.40 4
::draw::template_ports $width 5 6 7 8

puts [format "geometry: width %.2f pre_end %.2f join_x %.2f out_x %.2f out_pair_x %.2f out_end %.2f vdd sites %s vss sites %s pins %.2f %.2f %.2f %.2f" \
    $width $pre_end $join_x $out_x $out_pair_x $out_end $vdd_sites $vss_sites $y_x1 $y_x2 $yn_x1 $yn_x2]

property GENERATOR "scripts/draw_TXDRV_X1.tcl"
::draw::report_drc
save [file join [::draw::out_dir] TXDRV_X1.mag]
quit -noprompt
