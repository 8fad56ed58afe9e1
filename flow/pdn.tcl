# ==============================================================================
# pdn.tcl  Power grid of the Release 1 block
# ==============================================================================

# Sourced by ORFS as PDN_TCL, after floorplan.tcl has fixed the IBRIC cells.
# ORFS runs pdngen itself once this file has defined the grid. The straps over
# the IBRIC cells' strap sites are drawn afterwards by flow/sites.tcl.

namespace eval ::ibric_pdn {
    # widths, pitch and offsets (um)
    variable rail_width   0.44
    variable strap_width  2.20
    variable strap_pitch  75.6
    variable strap_offset 13.6
    variable top_width    2.20
    variable ring_width   5.0
    variable ring_spacing 2.0
    variable ring_offset  4.5

    # TopMetal1 spacing, and half of a site strap, which may stand 1.44 um
    # inside an IBRIC cell's side
    variable strap_spacing 1.64
    variable site_half     0.82

    # how far a strap of the regular pattern is moved to find room
    variable grid_reach   40.0

    variable straps   {}
    variable keep_out {}

    variable failed_vias [file join $::env(REPORTS_DIR) pdn_failed_vias.rpt]
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ------------------------------------------------------------------------------
# Room for straps
# ------------------------------------------------------------------------------

# The generator drops a stack wherever its strap crosses a rail of the
# strap's net and reads no obstruction of a core cell, so no strap of its own
# runs over an IBRIC cell, and none runs closer than the TopMetal1 spacing to
# the site straps that stand inside the cells' sides.
proc ::ibric_pdn::find_keep_out {} {
    variable strap_width
    variable strap_spacing
    variable site_half
    variable keep_out
    set keep_out {}
    set reach [expr {$strap_width / 2.0 + $strap_spacing + $site_half}]
    foreach inst [[ord::get_db_block] getInsts] {
        if {![::ibric_block::double_height $inst]} {
            continue
        }
        set bbox [$inst getBBox]
        lappend keep_out [list [expr {[::ibric_block::um [$bbox xMin]] - $reach}] \
                               [expr {[::ibric_block::um [$bbox xMax]] + $reach}]]
        utl::report "ibric: no generator strap over [$inst getName]"
    }
}

proc ::ibric_pdn::core {} {
    set core [[ord::get_db_block] getCoreArea]
    return [list [::ibric_block::um [$core xMin]] [::ibric_block::um [$core xMax]]]
}

# free, shared (a strap of the same net already stands there) or no
proc ::ibric_pdn::room {net x} {
    variable strap_width
    variable strap_spacing
    variable straps
    variable keep_out
    lassign [core] x_min x_max
    if {$x - $strap_width / 2.0 < $x_min || $x + $strap_width / 2.0 > $x_max} {
        return no
    }
    foreach range $keep_out {
        lassign $range low high
        if {$x > $low && $x < $high} {
            return no
        }
    }
    foreach strap $straps {
        lassign $strap other_net other_x
        if {abs($other_x - $x) < $strap_width + $strap_spacing} {
            return [expr {$other_net eq $net ? "shared" : "no"}]
        }
    }
    return free
}

# nearest place within reach, in 0.48 um steps either way
proc ::ibric_pdn::place_strap {net x reach why} {
    variable straps
    set steps [expr {int($reach / 0.48)}]
    for {set step 0} {$step <= $steps} {incr step} {
        foreach sign {-1 1} {
            set candidate [expr {round(($x + $sign * $step * 0.48) * 100) / 100.0}]
            switch [room $net $candidate] {
                free {
                    lappend straps [list $net $candidate $why]
                    return 1
                }
                shared {
                    return 1
                }
            }
        }
    }
    return 0
}

# the regular pattern, each strap moved to the nearest place it may run
proc ::ibric_pdn::plan_grid_straps {} {
    variable strap_pitch
    variable strap_offset
    variable grid_reach
    lassign [core] x_min x_max
    set index 0
    set placed [dict create VDD 0 VSS 0]
    for {set x [expr {$x_min + $strap_offset}]} {$x < $x_max} {set x [expr {$x + $strap_pitch / 2.0}]} {
        set net [expr {$index % 2 == 0 ? "VDD" : "VSS"}]
        if {[place_strap $net $x $grid_reach "grid"]} {
            dict incr placed $net
        } else {
            utl::report [format "ibric: grid %s strap at x = %.2f um dropped" $net $x]
        }
        incr index
    }
    dict for {net count} $placed {
        if {$count == 0} {
            utl::error FLW 9020 "ibric: no room for a grid strap of $net"
        }
    }
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

proc ::ibric_pdn::build {} {
    variable rail_width
    variable strap_width
    variable strap_pitch
    variable strap_offset
    variable top_width
    variable ring_width
    variable ring_spacing
    variable ring_offset
    variable straps

    # Supplies, TERM50's supply piece on VDD
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VDD -pin_pattern {^VDDT$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -name CORE -power VDD -ground VSS

    # Ring and rails
    define_pdn_grid -name core_grid -voltage_domains CORE -pins {TopMetal1 TopMetal2}
    add_pdn_ring -grid core_grid -layers {TopMetal1 TopMetal2} \
        -widths $ring_width -spacings $ring_spacing -core_offsets $ring_offset
    add_pdn_stripe -grid core_grid -layer Metal1 -width $rail_width \
        -followpins -extend_to_core_ring

    # TopMetal1 straps
    set straps {}
    find_keep_out
    plan_grid_straps
    lassign [core] x_min x_max
    foreach strap [lsort -real -index 1 $straps] {
        lassign $strap net x why
        add_pdn_stripe -grid core_grid -layer TopMetal1 -width $strap_width \
            -nets $net -offset [expr {$x - $x_min}] -pitch $strap_pitch \
            -number_of_straps 1 -extend_to_core_ring
        utl::report [format "ibric: TopMetal1 %s strap at x = %.2f um (%s)" $net $x $why]
    }

    # TopMetal2 straps
    add_pdn_stripe -grid core_grid -layer TopMetal2 -width $top_width \
        -pitch $strap_pitch -offset $strap_offset -extend_to_core_ring

    # Stacks
    add_pdn_connect -grid core_grid -layers {Metal1 TopMetal1}
    add_pdn_connect -grid core_grid -layers {TopMetal1 TopMetal2}
}

# ORFS calls pdngen without a failed-via report, and a stack that the
# generator leaves out is otherwise only written there, so its pdngen is
# given the report and fails the build when the report holds a line. The
# generator writes the report only when it leaves a via out (seen with
# OpenROAD 26Q2: no file after a clean grid, a file after a Metal3 shape of
# another net was laid over a stack), so an empty report is laid down first
# and a missing one afterwards fails.
proc ::ibric_pdn::wrap_generator {} {
    rename ::pdngen ::ibric_pdn::generator
    proc ::pdngen {args} {
        set report $::ibric_pdn::failed_vias
        close [open $report w]
        ::ibric_pdn::generator -failed_via_report $report {*}$args
        set lines [::ibric_block::report_lines $report]
        if {[llength $lines]} {
            utl::error FLW 9023 "ibric: the power grid left vias out ([llength $lines] lines in $report)"
        }
        utl::report "ibric: the power grid left no via out ($report)"
    }
}

::ibric_pdn::build
::ibric_pdn::wrap_generator
