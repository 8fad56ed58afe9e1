# ==============================================================================
# draw_RXLATCH.tcl  Layout of the CML latch with clocked tails
# ==============================================================================

source [file join [file dirname [info script]] draw_cml.tcl]

# The cell's name, its generator, its hold tail's fingers in each half and
# its loads' length in um. scripts/draw_RXMSFF_M.tcl sets them before it
# sources this script, for RXMSFF's master latch.
if {![info exists latch_cell]} {
    set latch_cell      RXLATCH
    set latch_generator scripts/draw_RXLATCH.tcl
    set htails(lower)   18
    set htails(upper)   17
    set load_l          3.58
}

load $latch_cell -silent
select top cell
erase *

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Each half of the cell holds one side of both pairs in two diffusion rows:
# the track tails, the track switch, the track pair and the track side's
# charge-cancelling devices on the left, a gap column for the outputs and the
# clocks, then the hold side's charge-cancelling devices, the hold pair, the
# hold switch and the hold tails. The lower half takes the devices that pull
# Q_N, the upper half those that pull Q. Each tail, switch and
# charge-cancelling group is split evenly between the halves, except for
# RXLATCH's odd hold tail finger.
set clk_x      0.50
set data_x     1.00
set first_x    2.00
set tails      15
set switches   29
set hswitches  37
set track      8
set hold       16
set cancel     11
set hcancel    14

# gap column, as offsets from the track chain's end: the clock columns, the
# bias straps and the output columns
set column(CLK)   0.67
set column(CLK_N) 1.20
set tailb_offset  1.66
set swref_offset  2.07
set output(QN)    1.68
set output(Q)     2.18
set gap           2.81

# loads: rppd 1.0 um wide, three contacts a head, RXLATCH's 3.58 um long
# (1 kohm)
set load_w     1.00
set load_y     2.23

# Bus heights on the lower side: gate buses, then the data bus above them.
# Each switch is one gate group with its contact in the middle, because a
# lone finger's contact beside a group of two at the pair pitch breaks the
# Metal1 spacing.
set gate_y     {1.86 2.12}
set data_y     {2.35 2.70}

set tail_gate  0.5
set pair_gate  0.13

foreach {side data drain hold_gate} {lower D QN Q upper D_N Q QN} {
    set track_tokens($side) [::cml::join_runs \
        [::cml::join_runs \
            [::cml::join_runs \
                [::cml::alt_run $tails    TAILB $tail_gate VSS TT TT] \
                [::cml::alt_run $switches CLK   $pair_gate TT  NT]] \
            [::cml::alt_run $track $data $pair_gate NT $drain NT]] \
        [::cml::alt_run $cancel CLK_N $pair_gate NT NT]]
    set hold_tokens($side) [::cml::join_runs \
        [::cml::join_runs \
            [::cml::join_runs \
                [::cml::alt_run $hcancel CLK $pair_gate NH NH] \
                [::cml::alt_run $hold $hold_gate $pair_gate NH $drain NH]] \
            [::cml::alt_run $hswitches CLK_N $pair_gate NH TH]] \
        [::cml::alt_run $htails($side) TAILB $tail_gate TH VSS TH]]
}

# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

set alo [::cml::chain lower $first_x $track_tokens(lower)]
set aup [::cml::chain upper $first_x $track_tokens(upper)]
set a_end [dict get $alo xend]
set hold_x [expr {$a_end + $gap}]
set blo [::cml::chain lower $hold_x $hold_tokens(lower)]
set bup [::cml::chain upper $hold_x $hold_tokens(upper)]
set b_end [expr {max([dict get $blo xend], [dict get $bup xend])}]

set clkn_x [expr {$b_end + 0.85}]
set width  [expr {0.48 * ceil(($clkn_x + 0.50) / 0.48)}]
set clkn_x [expr {$width - 0.50}]

# the bias straps stand in the gap column, right of the clock columns
::draw::template $width [expr {$a_end + $tailb_offset}] [expr {$a_end + $swref_offset}]

foreach chain [list $alo $aup $blo $bup] {
    ::cml::wire_vss   $chain
    ::cml::wire_tailb $chain
}

# x of a run's boundary strips
set switch_x [expr {$first_x + $tails * 0.88 - 0.19}]
set pair_x   [expr {$switch_x + $switches * 0.51}]
set hswitch_x [expr {$hold_x + ($hcancel + $hold) * 0.51 - 0.19}]
set htail_x   [expr {$hswitch_x + $hswitches * 0.51}]

# output columns in the gap: Q_N at out_x(QN), Q at out_x(Q)
set out_x(QN) [expr {$a_end + $output(QN)}]
set out_x(Q)  [expr {$a_end + $output(Q)}]

# ------------------------------------------------------------------------------
# Tail nodes and switch nodes
# ------------------------------------------------------------------------------

# Over the tails each tail node rises onto a Metal2 sheet from y 1.94 to
# 5.62. Across a switch the tail node goes down to a Metal3 band along the
# cell's edge and the pair's source node rises onto a sheet that reaches
# down to y 1.10 over the switch, the pair and the charge-cancelling
# devices, from both halves.
foreach {chain} [list $alo $aup] {
    ::cml::risers $chain TT 0.70 1.94 -1e9 [expr {$switch_x + 0.01}]
    ::cml::drains_down $chain TT "" [expr {$switch_x - 0.01}] [expr {$pair_x + 0.01}]
    ::cml::risers $chain NT 1.06 1.10 [expr {$switch_x + 0.01}] 1e9
}
foreach {chain} [list $blo $bup] {
    ::cml::risers $chain TH 0.70 1.94 [expr {$htail_x - 0.01}] 1e9
    ::cml::drains_down $chain TH "" [expr {$hswitch_x - 0.01}] [expr {$htail_x + 0.01}]
    ::cml::risers $chain NH 1.06 1.10 -1e9 [expr {$htail_x - 0.01}]
}
::draw::rect metal2 [expr {$first_x - 0.29}] 1.94 [expr {$switch_x + 0.10}] 5.62
::draw::rect metal2 [expr {$htail_x - 0.10}] 1.94 [expr {$b_end + 0.29}] 5.62

# A pair's sheet starts 0.31 um clear of the tail node's riser on the
# boundary strip, and the hold side's sheet leaves the VDD band free where
# the VDD site stands.
set vdd_x [format %.2f [expr {$out_x(QN) + 0.28 + $load_l + 0.53}]]
::draw::rect metal2 [expr {$switch_x + 0.41}] 1.10 [expr {$a_end + 0.29}] 6.46
foreach {y1 y2} {1.10 3.10 4.46 6.46} {
    ::draw::rect metal2 [expr {$hold_x - 0.29}] $y1 [expr {$htail_x - 0.41}] $y2
}
::draw::rect metal2 [expr {$vdd_x + 1.46}] 3.10 [expr {$htail_x - 0.41}] 4.46

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The drains of both pairs gather on Metal3 and Metal2 bands along the
# cell's edge, which pass the gap column.
foreach {side chain other net} [list lower $alo $blo QN upper $aup $bup Q] {
    set xs [concat [::cml::drain_stacks $chain $net] [::cml::drain_stacks $other $net]]
    ::cml::edge_bands $side [expr {[lindex $xs 0] - 0.10}] [expr {[lindex $xs end] + 0.10}]
}

# Each output column in the gap rises from its band to the hold pair's gate
# bus on the other side and takes the load's node head on its way.
foreach {net side} {QN lower Q upper} {
    set x $out_x($net)
    ::cml::via2 $side $x 0.70
    ::cml::rect $side metal2 [expr {$x - 0.10}] 0.13 [expr {$x + 0.10}] 5.72
    ::cml::via1 $side $x 5.57
}

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

# Each load runs from its node head over its output column to a VDD head
# under the VDD site.
foreach {side net} {lower QN upper Q} {
    set x [expr {$out_x($net) + 0.28}]
    set y [expr {$side eq "lower" ? $load_y : 7.56 - $load_y - $load_w}]
    lassign [::draw::rppd_wide $x $y $load_l $load_w 1] head_node head_vdd
    lassign $head_vdd hx1 hy1 hx2 hy2
    ::cml::rect $side metal1 [expr {$hx1 - 0.22}] [expr {$load_y + 0.07}] [expr {$hx2 + 0.22}] 3.56
    lassign $head_node hx1 hy1 hx2 hy2
    ::draw::via1_at [expr {($hx1 + $hx2) / 2.0}] [expr {($hy1 + $hy2) / 2.0}]
}
::draw::site vdd $vdd_x

# ------------------------------------------------------------------------------
# Gate buses and input pins
# ------------------------------------------------------------------------------

# clock buses at the gate height, run out to the pin columns at the ends
foreach {side chain net pin_x} [list lower $alo CLK $clk_x upper $aup CLK $clk_x \
                                      lower $blo CLK_N $clkn_x upper $bup CLK_N $clkn_x] {
    set xs [::cml::wire_gates $chain $net]
    set x1 [expr {min($pin_x - 0.15, [lindex $xs 0] - 0.30)}]
    set x2 [expr {max($pin_x + 0.15, [lindex $xs end] + 0.30)}]
    ::cml::rect $side metal1 $x1 [lindex $gate_y 0] $x2 [lindex $gate_y 1]
    ::cml::via1 $side $pin_x 1.99
}
foreach pin_x [list $clk_x $clkn_x] {
    ::cml::m2 lower $pin_x 1.99 $pin_x 5.57
}

# data buses above the clock bus, out to the data pin column
foreach {side chain net via_y} [list lower $alo D 2.55 upper $aup D_N 2.55] {
    set xs {}
    foreach group [dict get $chain groups] {
        lassign $group gnet bx1 bx2 cx
        if {$gnet eq $net} {
            ::cml::rect $side metal1 [expr {$cx - 0.13}] 1.68 [expr {$cx + 0.13}] [lindex $data_y 0]
            lappend xs $cx
        }
    }
    ::cml::rect $side metal1 [expr {$data_x - 0.15}] [lindex $data_y 0] [expr {[lindex $xs end] + 0.30}] [lindex $data_y 1]
    ::cml::via1 $side $data_x $via_y
    ::cml::rect $side metal2 [expr {$data_x - 0.145}] 2.44 [expr {$data_x + 0.145}] 3.34
}

# hold pairs' gate buses out to the output columns
foreach {side chain net col} [list lower $blo Q Q upper $bup QN QN] {
    set xs [::cml::wire_gates $chain $net]
    ::cml::rect $side metal1 [expr {$out_x($col) - 0.15}] [lindex $gate_y 0] [expr {[lindex $xs end] + 0.30}] [lindex $gate_y 1]
}

# ------------------------------------------------------------------------------
# VSS strap sites
# ------------------------------------------------------------------------------

# one VSS pair over each tail, on a VSS strip near the tail's middle
set vss_sites {}
foreach {chain x1 x2} [list $alo $first_x $switch_x $blo $htail_x $b_end] {
    set middle [expr {($x1 + $x2) / 2.0}]
    set site_x ""
    foreach entry [dict get $chain strips] {
        lassign $entry net cx
        if {$net eq "VSS" && ($site_x eq "" || abs($cx - $middle) < abs($site_x - $middle))} {
            set site_x $cx
        }
    }
    ::draw::site vss_lower $site_x
    ::draw::site vss_upper $site_x
    lappend vss_sites $site_x
}

# ------------------------------------------------------------------------------
# Clocks of the charge-cancelling devices
# ------------------------------------------------------------------------------

# Each clock leaves its pin column through a via2 at y 4.10, the one height
# that RXMSFF's Metal3 wires leave free on both pin columns. It runs on
# Metal4 along both edges of the cell, where no pair source sheet lies
# below, so that it adds little capacitance to ST and SH on its way.
set edge_y {0.40 0.70}
set lane_y {1.42 1.68}

# via2 and via3 on a pin column, Metal4 over to x and a Metal4 column there
# from edge to edge
proc pin_tap {pin_x x} {
    global edge_y
    ::draw::via2_at $pin_x 4.10
    ::draw::rect metal3 [expr {$pin_x - 0.26}] 3.96 [expr {$pin_x + 0.26}] 4.24
    ::draw::rect via3   [expr {$pin_x - 0.10}] 4.00 [expr {$pin_x + 0.10}] 4.20
    ::draw::rect metal4 [expr {min($pin_x, $x) - 0.15}] 3.95 [expr {max($pin_x, $x) + 0.15}] 4.25
    ::cml::rect lower metal4 [expr {$x - 0.15}] [lindex $edge_y 0] [expr {$x + 0.15}] 3.78
    ::cml::rect upper metal4 [expr {$x - 0.15}] [lindex $edge_y 0] [expr {$x + 0.15}] 3.78
}

# Metal4 column from the edge up to a via3 and a via2 between the TAILB and
# SWREF tracks. The Metal3 pad between the tracks runs 0.69 um towards the
# side given by dir (-1 left, 1 right) to reach Metal3's minimum area, and
# the Metal2 pad that takes the via2 spans y1 to y2 and w either side of x.
proc gap_column {side x dir y1 y2 w} {
    global edge_y
    set far [expr {$x + $dir * 0.54}]
    set near [expr {$x - $dir * 0.15}]
    ::cml::rect $side metal4 [expr {$x - 0.15}] [lindex $edge_y 0] [expr {$x + 0.15}] 1.83
    ::cml::rect $side via3   [expr {$x - 0.10}] 1.58 [expr {$x + 0.10}] 1.78
    ::cml::rect $side metal3 [expr {min($near, $far)}] 1.575 [expr {max($near, $far)}] 1.785
    ::cml::via2 $side $x 1.68
    ::cml::rect $side metal2 [expr {$x - $w}] $y1 [expr {$x + $w}] $y2
}

# columns down to the edges, just clear of the tails' VSS sites
set site_clear [expr {$::draw::site_width / 2.0 + 0.21 + 0.15}]
set drop(CLK)   [expr {[lindex $vss_sites 0] + $site_clear}]
set drop(CLK_N) [expr {[lindex $vss_sites 1] - $site_clear}]
pin_tap $clk_x  $drop(CLK)
pin_tap $clkn_x $drop(CLK_N)

foreach {side track_chain hold_chain} [list lower $alo $blo upper $aup $bup] {
    set clk_col  [expr {$a_end + $column(CLK)}]
    set clkn_col [expr {$a_end + $column(CLK_N)}]
    foreach {x1 x2} [list $drop(CLK) $clk_col $clkn_col $drop(CLK_N)] {
        ::cml::rect $side metal4 [expr {$x1 - 0.15}] [lindex $edge_y 0] \
            [expr {$x2 + 0.15}] [lindex $edge_y 1]
    }

    # CLK onto the hold side's gate bar
    gap_column $side $clk_col -1 1.40 1.83 0.17
    ::cml::via1 $side $clk_col 1.55
    set bar_x {}
    foreach group [dict get $hold_chain groups] {
        lassign $group net bx1 bx2 cx
        if {$net eq "CLK"} {
            lappend bar_x $cx
        }
    }
    ::cml::rect $side metal1 [expr {$clk_col - 0.15}] [lindex $lane_y 0] \
        [expr {[lindex $bar_x end] + 0.30}] [lindex $lane_y 1]

    # CLK_N onto the track side's gate bus
    gap_column $side $clkn_col 1 1.53 2.14 0.15
    ::cml::via1 $side $clkn_col 1.99
    set xs [::cml::wire_gates $track_chain CLK_N]
    ::cml::rect $side metal1 [expr {[lindex $xs 0] - 0.30}] [lindex $gate_y 0] \
        [expr {$clkn_col + 0.15}] [lindex $gate_y 1]
}

# ------------------------------------------------------------------------------
# Inner nets named as in the schematic
# ------------------------------------------------------------------------------

proc net_label {name layer x y} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name FreeSans 0.1 0 0 0 c $layer
}
net_label ST metal2 [expr {$a_end - 0.50}] 2.60
net_label SH metal2 [expr {$htail_x - 1.00}] 2.60
net_label TT metal3 [expr {$switch_x + 1.00}] 0.50
net_label TH metal3 [expr {$htail_x - 1.00}] 0.50

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

::draw::pin D     metal2 [expr {$data_x - 0.10}]    2.44 [expr {$data_x + 0.10}]    3.34 1
::draw::pin D_N   metal2 [expr {$data_x - 0.10}]    4.22 [expr {$data_x + 0.10}]    5.12 2
::draw::pin CLK   metal2 [expr {$clk_x - 0.10}]     2.44 [expr {$clk_x + 0.10}]     5.12 3
::draw::pin CLK_N metal2 [expr {$clkn_x - 0.10}]    2.44 [expr {$clkn_x + 0.10}]    5.12 4
::draw::pin Q     metal2 [expr {$out_x(Q) - 0.10}]  2.44 [expr {$out_x(Q) + 0.10}]  5.12 5
::draw::pin Q_N   metal2 [expr {$out_x(QN) - 0.10}] 2.44 [expr {$out_x(QN) + 0.10}] 5.12 6
::draw::template_ports $width 7 8 9 10

puts [format "geometry: width %.2f a_end %.2f hold_x %.2f b_end %.2f out %.2f %.2f vdd %s vss %s" \
    $width $a_end $hold_x $b_end $out_x(QN) $out_x(Q) $vdd_x $vss_sites]

property GENERATOR $latch_generator
::draw::report_drc
save [file join [::draw::out_dir] $latch_cell.mag]
quit -noprompt
