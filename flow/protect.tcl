# ==============================================================================
# protect.tcl  Keeps the IBRIC cells and their nets as drawn
# ==============================================================================

# Sourced by ORFS as PRE_FLOORPLAN_TCL. The IBRIC cells drive no timed
# output, so the floorplan's dead-logic pass would delete them, and buffers
# on their CML or bias nets would break the cells' levels. Every double-height
# cell, its nets and the clock cells are therefore marked do-not-touch.
# global_connect skips such instances, so the supplies are joined first.

namespace eval ::ibric_protect {
    variable kept_instances {clock_buffer cml_clock_root cml_clock_splitter retimer_clock_driver
                             retimer_clock_n_driver latch_clock_driver latch_clock_n_driver}
}
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc ::ibric_protect::run {} {
    variable kept_instances
    set block [ord::get_db_block]
    set count 0

    # Supplies
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VDD -pin_pattern {^VDDT$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect

    # Double-height cells and their nets
    foreach inst [$block getInsts] {
        if {![::ibric_block::double_height $inst]} {
            continue
        }
        foreach iterm [$inst getITerms] {
            set net [$iterm getNet]
            if {$net ne "NULL" && ![$net isSpecial]} {
                $net setDoNotTouch 1
            }
        }
        $inst setDoNotTouch 1
        incr count
    }
    if {$count == 0} {
        utl::error FLW 9010 "ibric: the netlist has no double-height cell"
    }

    # Named kit cells
    foreach name $kept_instances {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            utl::error FLW 9011 "ibric: instance $name is not in the netlist"
        }
        $inst setDoNotTouch 1
    }
    utl::report "ibric: $count double-height cells kept as drawn"
}

::ibric_protect::run
