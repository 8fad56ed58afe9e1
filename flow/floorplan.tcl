# ==============================================================================
# floorplan.tcl  Places the IBRIC cells and draws their line nets
# ==============================================================================

# ORFS POST_FLOORPLAN_TCL hook

namespace eval ::ibric_floorplan {
    # OpenROAD's detailed placer ignores the rails and may put a double-height
    # cell on an MX row, which shorts VDD to VSS, so every IBRIC cell is fixed
    # here on an even (R0) row before the kit cells are placed. The cells share
    # one row so that a site's strap crosses only kit cells, TERM50 stands
    # beyond the receivers' taps, and a cell whose inputs are reached from its
    # left keeps four free sites before it for the router.

    # instance      row    x (um)   orientation   (x from the core's left edge)
    variable placement {
        bias          12     24.00   R0
        driver        12     51.84   R0
        receiver      12    232.32   R0
        retimer       12    280.32   R0
        latch         12    468.48   R0
        converter     12    563.52   R0
        termination   12    580.32   R0
    }

    # A line wire is 1.80 um of Metal5 (3.6 mA) for a leg of up to 3.3 mA at
    # ff. Its y is from the row's lower edge, P below the VDD band, N above.
    variable line_width 1.80
    variable line_y     {Y 2.06 Y_N 5.50}
    variable pin_pairs  {Y {P A} Y_N {N A_N}}
    variable tap_y      {A 2.72 A_N 4.84}
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# core rows from the bottom up
proc ::ibric_floorplan::rows {block} {
    set rows {}
    foreach row [$block getRows] {
        lassign [$row getOrigin] x y
        lappend rows [list $y $x $row]
    }
    set sorted {}
    foreach entry [lsort -integer -index 0 $rows] {
        lappend sorted [lindex $entry 2]
    }
    return $sorted
}

# row at an instance's lower edge
proc ::ibric_floorplan::row_of {block inst} {
    set bbox [$inst getBBox]
    foreach row [$block getRows] {
        lassign [$row getOrigin] x y
        if {$y == [$bbox yMin]} {
            return $row
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# IBRIC cells
# ------------------------------------------------------------------------------

# placement table onto the rows
proc ::ibric_floorplan::place_cells {} {
    variable placement
    set block [ord::get_db_block]
    set rows  [rows $block]

    foreach {name index x orient} $placement {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            utl::error FLW 9001 "ibric: instance $name of the placement is not in the netlist"
        }
        if {$orient ni {R0 MY}} {
            utl::error FLW 9002 "ibric: $name is given $orient, but only R0 and MY are legal"
        }
        if {$index < 0 || $index + 1 >= [llength $rows]} {
            utl::error FLW 9003 "ibric: row $index of $name is outside the core"
        }
        set row [lindex $rows $index]
        if {[$row getOrient] ne "R0"} {
            utl::error FLW 9004 "ibric: row $index of $name is [$row getOrient], not R0"
        }
        lassign [$row getOrigin] row_x row_y
        set location [list \
            [expr {[ord::dbu_to_microns $row_x] + $x}] \
            [ord::dbu_to_microns $row_y]]
        place_inst -name $name -location $location -orientation $orient -status FIRM
    }
}

# placement check of double-height cells
proc ::ibric_floorplan::check_cells {} {
    variable placement
    set block  [ord::get_db_block]
    set placed {}
    foreach {name index x orient} $placement {
        lappend placed $name
    }

    foreach inst [$block getInsts] {
        if {![::ibric_block::double_height $inst]} {
            continue
        }
        set master [$inst getMaster]
        set name   [$inst getName]
        if {$name ni $placed} {
            utl::error FLW 9005 "ibric: $name ([$master getName]) has no entry in the placement"
        }
        set row [row_of $block $inst]
        if {$row eq "" || [$row getOrient] ne "R0"} {
            utl::error FLW 9006 "ibric: $name is not on an R0 row"
        }
        if {[$inst getOrient] ni {R0 MY}} {
            utl::error FLW 9007 "ibric: $name is [$inst getOrient], not R0 or MY"
        }
        utl::report [format "ibric: %-12s %-9s row %-10s at (%.2f, %.2f) %s" \
            $name [$master getName] [$row getName] \
            [ord::dbu_to_microns [[$inst getBBox] xMin]] \
            [ord::dbu_to_microns [[$inst getBBox] yMin]] [$inst getOrient]]
    }
}

# ------------------------------------------------------------------------------
# Line nets
# ------------------------------------------------------------------------------

# largest pin shape on a layer
proc ::ibric_floorplan::pin_box {inst pin layer} {
    set iterm [$inst findITerm $pin]
    if {$iterm eq "NULL"} {
        utl::error FLW 9011 "ibric: [$inst getName] has no pin $pin"
    }
    set best ""
    set area -1
    foreach mpin [[$iterm getMTerm] getMPins] {
        foreach shape [$mpin getGeometry] {
            if {[$shape isVia] || [[$shape getTechLayer] getName] ne $layer} {
                continue
            }
            set placed [placed $inst [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
            lassign $placed x1 y1 x2 y2
            set size [expr {double($x2 - $x1) * ($y2 - $y1)}]
            if {$size > $area} {
                set area $size
                set best $placed
            }
        }
    }
    if {$best eq ""} {
        utl::error FLW 9012 "ibric: [$inst getName]/$pin has no shape on $layer"
    }
    return $best
}

# The global router leaves a net with special wires alone, so every pin of a
# line net is drawn here, the TERM50 pin and every receiver tap included.
proc ::ibric_floorplan::draw_lines {} {
    variable line_width
    variable line_y
    variable pin_pairs
    variable tap_y
    set block [ord::get_db_block]
    set half  [ord::microns_to_dbu [expr {$line_width / 2.0}]]
    set count 0
    foreach driver [$block getInsts] {
        if {![string match TXDRV_* [[$driver getMaster] getName]]} {
            continue
        }
        set y0 [[$driver getBBox] yMin]
        dict for {pin pair} $pin_pairs {
            lassign $pair term_pin rx_pin
            set net [[$driver findITerm $pin] getNet]
            if {$net eq "NULL"} {
                utl::error FLW 9008 "ibric: [$driver getName]/$pin has no net"
            }
            set y [expr {$y0 + [ord::microns_to_dbu [dict get $line_y $pin]]}]

            # the net's other pins
            set ends  [list [::ibric_floorplan::centre [pin_box $driver $pin Metal4]]]
            set taps  {}
            foreach iterm [$net getITerms] {
                set inst   [$iterm getInst]
                set master [[$inst getMaster] getName]
                set name   [[$iterm getMTerm] getName]
                if {$master eq "TERM50" && $name eq $term_pin} {
                    lappend ends [centre [pin_box $inst $name Metal4]]
                } elseif {[string match RXAMP* $master] && $name eq $rx_pin} {
                    lassign [pin_box $inst $name Metal2] x1 y1 x2 y2
                    set tap [expr {[[$inst getBBox] yMin] + [ord::microns_to_dbu [dict get $tap_y $name]]}]
                    lappend taps [list [expr {($x1 + $x2) / 2}] $tap]
                } elseif {$inst ne $driver} {
                    utl::error FLW 9014 "ibric: line net [$net getName] reaches [$inst getName]/$name, which has no drawn landing"
                }
            }
            if {[llength $ends] != 2} {
                utl::error FLW 9015 "ibric: line net [$net getName] has [expr {[llength $ends] - 1}] TERM50 pins, not one"
            }

            # wire, landings and taps
            set xs [lmap point [concat $ends $taps] {lindex $point 0}]
            set left  [expr {[tcl::mathfunc::min {*}$xs] - $half}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + $half}]
            $net setSpecial
            set wire [odb::dbSWire_create $net ROUTED]
            odb::dbSBox_create $wire [::ibric_block::layer Metal5]                 $left [expr {$y - $half}] $right [expr {$y + $half}] STRIPE
            foreach end $ends {
                odb::dbSBox_create $wire [::ibric_block::tech_via Via4_line] [lindex $end 0] $y STRIPE
            }
            foreach tap $taps {
                lassign $tap x ty
                foreach name {Via4_tap Via3_tap Via2_tap} {
                    odb::dbSBox_create $wire [::ibric_block::tech_via $name] $x $ty STRIPE
                }
            }
            utl::report [format "ibric: line net %s drawn on Metal5 from %.2f to %.2f um, %d taps" \
                [$net getName] [ord::dbu_to_microns $left] [ord::dbu_to_microns $right] [llength $taps]]
            incr count
        }
    }
    if {$count == 0} {
        utl::error FLW 9009 "ibric: the netlist has no TXDRV instance"
    }
}

# The Tcl binding of dbTransform takes no Rect, so an R0 or MY instance's
# master box is mapped to the block's frame here.
proc ::ibric_floorplan::placed {inst x1 y1 x2 y2} {
    set bbox  [$inst getBBox]
    set width [[$inst getMaster] getWidth]
    if {[$inst getOrient] eq "MY"} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    list [expr {[$bbox xMin] + $x1}] [expr {[$bbox yMin] + $y1}] \
         [expr {[$bbox xMin] + $x2}] [expr {[$bbox yMin] + $y2}]
}

# centre of a box {x1 y1 x2 y2}
proc ::ibric_floorplan::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

::ibric_floorplan::place_cells
::ibric_floorplan::check_cells
::ibric_floorplan::draw_lines
