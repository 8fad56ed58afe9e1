# ==============================================================================
# pdn.tcl  Power grid of the Release 1 block
# ==============================================================================

# Sourced by ORFS as PDN_TCL, after floorplan.tcl has fixed the IBRIC cells.
# ORFS runs pdngen itself once this file has defined the grid.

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

    # TopMetal1 spacing, the room a via stack needs beside its strap, and the
    # clearance it needs from metal of another net above or below a rail
    variable strap_spacing 1.64
    variable side_margin   0.50
    variable rail_margin   0.25

    # cells whose rails carry the line current, and the largest run of such a
    # cell's VSS rail between two straps
    variable high_current {TXDRV_X1 TXDRV_X2 TERM50}
    variable rail_run     37.8

    # how far a strap is moved, beside a cell or from the regular pattern
    variable beside_reach 20.0
    variable grid_reach   40.0

    variable straps   {}
    variable keep_out {}

    # committed LEF of the cells, as drawn
    variable drawn_lef [file join [file dirname [file dirname [file normalize [info script]]]] lef]
}
source [file join [file dirname [file normalize [info script]]] abstract.tcl]
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ------------------------------------------------------------------------------
# Double-height cells and where a via stack may land on them
# ------------------------------------------------------------------------------

# 1 when drawn metal of another net on Metal2 to Metal5 comes within a
# stack's clearance of the rail at height y. The committed LEF is read, since
# the block itself holds the routing abstract of the cell.
proc ::ibric_pdn::blocks_rail {master net y} {
    variable rail_width
    variable rail_margin
    variable drawn_lef
    set reach [expr {$rail_width / 2.0 + $rail_margin}]

    set path [file join $drawn_lef [$master getName].lef]
    if {![file exists $path]} {
        utl::error FLW 9022 "ibric: there is no drawn LEF $path"
    }
    set cell   [::ibric_abstract::read_lef $path]
    set shapes [dict get $cell obstructions]
    dict for {pin info} [dict get $cell pins] {
        if {$pin ne $net} {
            lappend shapes {*}[dict get $info shapes]
        }
    }

    foreach shape $shapes {
        lassign $shape layer rect
        lassign $rect x1 y1 x2 y2
        if {$layer in {Metal2 Metal3 Metal4 Metal5} && $y1 < $y + $reach && $y2 > $y - $reach} {
            return 1
        }
    }
    return 0
}

# x ranges (um) over which a strap of each supply must not run: VDD's rail
# is the middle of a double-height cell, VSS's its two edges
proc ::ibric_pdn::find_keep_out {} {
    variable strap_width
    variable side_margin
    variable keep_out
    set keep_out [dict create VDD {} VSS {}]
    set half [expr {$strap_width / 2.0 + $side_margin}]
    set block [ord::get_db_block]

    foreach inst [$block getInsts] {
        if {![::ibric_block::double_height $inst]} {
            continue
        }
        set master [$inst getMaster]
        set height [::ibric_block::um [$master getHeight]]
        set bbox   [$inst getBBox]
        set range  [list [expr {[::ibric_block::um [$bbox xMin]] - $half}] \
                         [expr {[::ibric_block::um [$bbox xMax]] + $half}]]
        foreach net {VDD VSS} heights [list [list [expr {$height / 2.0}]] [list 0.0 $height]] {
            foreach y $heights {
                if {[blocks_rail $master $net $y]} {
                    dict lappend keep_out $net $range
                    utl::report "ibric: no $net stack over [$inst getName]"
                    break
                }
            }
        }

        # The generator's own stack would land beside a strap site's cut
        # arrays at other positions, so no strap of either net runs over one.
        foreach column [site_columns $master] {
            lassign $column x1 x2
            if {[$inst getOrient] eq "MY"} {
                lassign [list [expr {[::ibric_block::um [$master getWidth]] - $x2}] \
                              [expr {[::ibric_block::um [$master getWidth]] - $x1}]] x1 x2
            }
            set left [::ibric_block::um [$bbox xMin]]
            set site [list [expr {$left + $x1 - $half}] [expr {$left + $x2 + $half}]]
            dict lappend keep_out VDD $site
            dict lappend keep_out VSS $site
        }
    }
}

# x ranges of a master's strap sites: the Metal5 shapes of its supply pins
# that are at least a site wide
proc ::ibric_pdn::site_columns {master} {
    variable drawn_lef
    set cell [::ibric_abstract::read_lef [file join $drawn_lef [$master getName].lef]]
    set columns {}
    dict for {pin info} [dict get $cell pins] {
        if {[dict get $info use] ni {POWER GROUND}} {
            continue
        }
        foreach shape [dict get $info shapes] {
            lassign $shape layer rect
            lassign $rect x1 y1 x2 y2
            if {$layer eq "Metal5" && $x2 - $x1 >= 2.40 - 1e-6} {
                lappend columns [list $x1 $x2]
            }
        }
    }
    return $columns
}

# ------------------------------------------------------------------------------
# TopMetal1 straps
# ------------------------------------------------------------------------------

proc ::ibric_pdn::core {} {
    set core [[ord::get_db_block] getCoreArea]
    return [list [::ibric_block::um [$core xMin]] [::ibric_block::um [$core xMax]]]
}

# "free", "shared" (a strap of the same net is there) or "no"
proc ::ibric_pdn::room {net x} {
    variable strap_width
    variable strap_spacing
    variable straps
    variable keep_out
    lassign [core] x_min x_max
    if {$x - $strap_width / 2.0 < $x_min || $x + $strap_width / 2.0 > $x_max} {
        return no
    }
    foreach range [dict get $keep_out $net] {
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

# adds a strap at the place nearest to x, searched on a 0.48 um step in the
# direction given (-1, 1, or 0 for both) up to reach um; returns 1 when a strap
# of the net is there afterwards
proc ::ibric_pdn::place_strap {net x direction reach why} {
    variable straps
    set steps [expr {int($reach / 0.48)}]
    for {set step 0} {$step <= $steps} {incr step} {
        foreach sign {-1 1} {
            if {$direction != 0 && $sign != $direction} {
                continue
            }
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

# VSS straps over each high-current cell where its VSS rails take a stack,
# else beside it, and a VDD strap beside each of its sides
proc ::ibric_pdn::plan_cell_straps {} {
    variable high_current
    variable rail_run
    variable beside_reach
    set block [ord::get_db_block]
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] ni $high_current} {
            continue
        }
        set name  [$inst getName]
        set bbox  [$inst getBBox]
        set left  [::ibric_block::um [$bbox xMin]]
        set right [::ibric_block::um [$bbox xMax]]
        set width [expr {$right - $left}]

        set count [expr {int(ceil($width / $rail_run))}]
        set over  0
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {round(($left + ($i + 0.5) * $width / $count) * 100) / 100.0}]
            incr over [place_strap VSS $x 0 0 "over $name"]
        }
        set sides [list VDD]
        if {$over == 0} {
            lappend sides VSS
        }
        foreach net $sides {
            set found 0
            foreach side {left right} edge [list $left $right] direction {-1 1} {
                incr found [place_strap $net $edge $direction $beside_reach "$side of $name"]
            }
            if {$found == 0} {
                utl::warn FLW 9021 "ibric: no $net strap within $beside_reach um of $name"
            }
        }
    }
}

# the regular pattern, each strap moved to the nearest place it may run
proc ::ibric_pdn::plan_grid_straps {} {
    variable strap_pitch
    variable strap_offset
    variable grid_reach
    lassign [core] x_min x_max
    set index 0
    for {set x [expr {$x_min + $strap_offset}]} {$x < $x_max} {set x [expr {$x + $strap_pitch / 2.0}]} {
        set net [expr {$index % 2 == 0 ? "VDD" : "VSS"}]
        if {![place_strap $net $x 0 $grid_reach "grid"]} {
            utl::report [format "ibric: grid %s strap at x = %.2f um dropped" $net $x]
        }
        incr index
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

    # Supplies
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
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
    plan_cell_straps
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

::ibric_pdn::build
