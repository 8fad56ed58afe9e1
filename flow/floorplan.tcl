# ==============================================================================
# floorplan.tcl  Places the IBRIC cells and rules their line nets
# ==============================================================================

# Sourced by ORFS as POST_FLOORPLAN_TCL, after the rows exist and before the
# power grid and global placement.

namespace eval ::ibric_floorplan {
    # OpenROAD's detailed placer puts a double-height cell on either row
    # parity without looking at the rails, and one on an MX row shorts VDD to
    # VSS. Every IBRIC cell is therefore placed here, on an even row counted
    # from the bottom of the core (an R0 row, VSS at its lower edge), and
    # fixed before the kit cells are placed around it.

    # instance      row    x (um)   orientation   (x from the core's left edge)
    variable placement {
        bias          12     28.80   R0
        driver        12     54.72   R0
        termination   12    235.20   R0
        receiver      12    246.24   R0
        converter     12    292.32   R0
    }

    # 2.4 mA of DC line current at 2 mA per um of Metal2 to Metal5, and via
    # arrays of eight cuts at 0.4 mA a cut (line_vias.lef)
    variable line_rule  line_1u2
    variable line_width 1.2
    variable line_vias  {Via2_line Via3_line Via4_line}
    variable line_pins  {Y Y_N}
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

# every double-height cell of the netlist must be in the placement table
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

# nets on the Y and Y_N pins of every TXDRV instance
proc ::ibric_floorplan::line_nets {} {
    variable line_pins
    set block [ord::get_db_block]
    set nets  {}
    foreach inst [$block getInsts] {
        if {![string match TXDRV_* [[$inst getMaster] getName]]} {
            continue
        }
        foreach pin $line_pins {
            set net [[$inst findITerm $pin] getNet]
            if {$net eq "NULL"} {
                utl::error FLW 9008 "ibric: [$inst getName]/$pin has no net"
            }
            lappend nets [$net getName]
        }
    }
    if {[llength $nets] == 0} {
        utl::error FLW 9009 "ibric: the netlist has no TXDRV instance"
    }
    return $nets
}

proc ::ibric_floorplan::rule_lines {} {
    variable line_rule
    variable line_width
    variable line_vias
    create_ndr -name $line_rule -width [list Metal2:Metal5 $line_width] -via $line_vias
    foreach net [line_nets] {
        assign_ndr -ndr $line_rule -net $net
        utl::report "ibric: line net $net takes $line_rule ($line_width um)"
    }
}

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

::ibric_floorplan::place_cells
::ibric_floorplan::check_cells
::ibric_floorplan::rule_lines
