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

# The input pins stand at the left edge, then the VDD site over the
# pre-driver's load heads, the bias straps and the pre-driver.
set pin_x    0.50
set vdd_x    2.16
set load_x   1.60
set strap_x  {4.00 4.48}
set pre_x    5.10
set out_gap  1.60

# pre-driver: 8 tail units (40 fingers) and 8 pair groups on each side
set pre_lower [::cml::tokens 40 8 A   PN PT]
set pre_upper [::cml::tokens 40 8 A_N PP PT]

# output stage: 24 tail units (120 fingers) and 24 pair groups on each side
set out_lower [::cml::tokens 120 24 PN Y   OT]
set out_upper [::cml::tokens 120 24 PP Y_N OT]

# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

set plo [::cml::chain lower $pre_x $pre_lower]
set pup [::cml::chain upper $pre_x $pre_upper]
set out_x [expr {[dict get $plo xend] + $out_gap}]
set olo [::cml::chain lower $out_x $out_lower]
set oup [::cml::chain upper $out_x $out_upper]

set out_end [dict get $olo xend]
set width [expr {0.48 * ceil(($out_end + 1.0) / 0.48)}]
::draw::template $width {*}$strap_x

foreach chain [list $plo $pup $olo $oup] {
    ::cml::wire_vss   $chain
    ::cml::wire_tailb $chain
}

# ------------------------------------------------------------------------------
# Tail nodes: local runs, risers and their joining bus over the VDD rail
# ------------------------------------------------------------------------------

::cml::wire_tails $plo $pup PT {PN PP}
::cml::wire_tails $olo $oup OT {Y Y_N}

# ------------------------------------------------------------------------------
# Pre-driver: input buses and pins
# ------------------------------------------------------------------------------

set pre_end [dict get $plo xend]
::cml::wire_inputs $plo $pup $pin_x

# ------------------------------------------------------------------------------
# Pre-driver: drains, loads and the buses to the output gates
# ------------------------------------------------------------------------------

# Each drain bus runs at y 2.74, well clear of the input bus, from its load
# under the VDD site to a drop onto the output gate bus at y 1.86 in the gap
# between the stages.
set drop_x [expr {$pre_end + 0.50}]
foreach {side chain net} [list lower $plo PN upper $pup PP] {
    foreach x [::cml::wire_drains $chain $net 2.87] {
        ::cml::via1 $side $x 2.87
    }
    set yload [expr {$side eq "lower" ? 2.73 : 7.56 - 3.23}]
    lassign [::draw::rppd_h $load_x $yload 0.955] head_vdd head_bus
    lassign $head_vdd hx1 hy1 hx2 hy2
    ::cml::rect $side metal1 $hx1 3.16 $hx2 3.56
    lassign $head_bus hx1 hy1 hx2 hy2
    ::cml::rect $side metal1 $hx1 2.74 [expr {$drop_x + 0.13}] 3.00
    ::cml::rect $side metal1 [expr {$drop_x - 0.13}] 1.86 [expr {$drop_x + 0.13}] 3.00
}
::draw::site vdd $vdd_x

# ------------------------------------------------------------------------------
# Output stage: gate buses and line collectors
# ------------------------------------------------------------------------------

foreach {side chain net} [list lower $olo PN upper $oup PP] {
    ::cml::wire_gates $chain $net
    ::cml::rect $side metal1 [expr {$drop_x - 0.13}] 1.86 [expr {$out_end - 0.20}] 2.12
}

# Each collector gathers its drains on Metal3 and carries at most half the
# line current either way to its Metal4 pin in the middle of the stage.
set line_x1 [expr {$out_x - 0.40}]
set line_x2 [expr {$out_end + 0.20}]
foreach {side chain net} [list lower $olo Y upper $oup Y_N] {
    foreach x [::cml::wire_drains $chain $net 3.25] {
        ::cml::via2 $side $x 2.60
        ::cml::via2 $side $x 3.20
    }
    ::cml::rect $side metal3 $line_x1 2.44 $line_x2 3.66
}

# ------------------------------------------------------------------------------
# Line pins: vertical Metal4 over the collectors
# ------------------------------------------------------------------------------

# Each pin is 1.80 um wide for the ff leg current and spans y 1.16 to 6.40,
# so that a Metal5 wire can land on it above or below the VDD band.
set pin_w   1.80
set y_x1    [expr {0.48 * round(($out_x + $out_end) / 2.0 / 0.48) - $pin_w - 0.12}]
set y_x2    [expr {$y_x1 + $pin_w}]
set yn_x1   [expr {$y_x2 + 0.24}]
set yn_x2   [expr {$yn_x1 + $pin_w}]
foreach {x1 x2 ylow yhigh} [list $y_x1 $y_x2 2.48 3.62 $yn_x1 $yn_x2 3.94 5.08] {
    ::draw::rect      metal4 $x1 1.16 $x2 6.40
    ::draw::via_array via3   [expr {$x1 + 0.04}] $ylow [expr {$x2 - 0.04}] $yhigh 0.20 0.50 0.41
}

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

# Ten columns spread over the tails hold the stacks' drop at the tt current
# near 0.7 mV, with none over the line pins.
set columns 10
set first   [expr {$pre_x + 2.40}]
set last    [expr {$width - 2.40}]
for {set k 0} {$k < $columns} {incr k} {
    set x [expr {$first + $k * ($last - $first) / ($columns - 1)}]
    if {$x + 1.20 > $y_x1 - 0.24 && $x - 1.20 < $yn_x2 + 0.24} {
        set x [expr {$yn_x2 + 1.44}]
    }
    set x [clear_of_strips [format %.2f $x] [list $plo $olo]]
    ::draw::site vss_lower $x
    ::draw::site vss_upper $x
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

::draw::pin A   metal2 [expr {$pin_x - 0.10}] 2.44 [expr {$pin_x + 0.10}] 3.34 1
::draw::pin A_N metal2 [expr {$pin_x - 0.10}] 4.22 [expr {$pin_x + 0.10}] 5.12 2
::draw::pin Y   metal4 $y_x1 1.16 $y_x2 6.40 3
::draw::pin Y_N metal4 $yn_x1 1.16 $yn_x2 6.40 4
::draw::template_ports $width 5 6 7 8

property GENERATOR "scripts/draw_TXDRV_X1.tcl"
::draw::report_drc
save [file join [::draw::out_dir] TXDRV_X1.mag]
quit -noprompt
