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

set pre_x   1.40
set out_gap 1.60

# pre-driver: 8 tail units and 12 pair groups on each side
set pre_lower [::cml::tokens 40 8 A   PN PT]
set pre_upper [::cml::tokens 40 8 A_N PP PT]

# output stage: 24 tail units and 20 pair groups on each side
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
::draw::template $width [expr {$out_x + 2.40}] [expr {$out_x + 4.32}]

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
set pin_x   [expr {$pre_x - 0.90}]
::cml::wire_inputs $plo $pup $pin_x

# ------------------------------------------------------------------------------
# Pre-driver: drains, loads and the buses to the output gates
# ------------------------------------------------------------------------------

# Each drain bus runs at y 2.74, well clear of the input bus, from its load at
# the cell's left end to a drop onto the output gate bus at y 1.86 in the gap
# between the stages.
set load_x 1.00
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

# ------------------------------------------------------------------------------
# Output stage: gate buses and line pins
# ------------------------------------------------------------------------------

foreach {side chain net} [list lower $olo PN upper $oup PP] {
    ::cml::wire_gates $chain $net
    ::cml::rect $side metal1 [expr {$drop_x - 0.13}] 1.86 [expr {$out_end - 0.20}] 2.12
}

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
# Ports
# ------------------------------------------------------------------------------

::draw::pin A   metal2 [expr {$pin_x - 0.10}] 2.44 [expr {$pin_x + 0.10}] 3.34 1
::draw::pin A_N metal2 [expr {$pin_x - 0.10}] 4.22 [expr {$pin_x + 0.10}] 5.12 2
::draw::pin Y   metal3 $line_x1 2.44 $line_x2 3.66 3
::draw::pin Y_N metal3 $line_x1 3.90 $line_x2 5.12 4
::draw::template_ports $width 5 6 7 8

property GENERATOR "scripts/draw_TXDRV_X1.tcl"
::draw::report_drc
save [file join [::draw::out_dir] TXDRV_X1.mag]
quit -noprompt
