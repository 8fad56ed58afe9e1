# ==============================================================================
# common.tcl  Procedures shared by the block's OpenROAD scripts
# ==============================================================================

namespace eval ::ibric_block {}

source [file join [file dirname [file normalize [info script]]] tables.tcl]

proc ::ibric_block::um {dbu} {
    return [ord::dbu_to_microns $dbu]
}

# 1 for an instance of a row cell two kit rows high, as every IBRIC cell is
proc ::ibric_block::double_height {inst} {
    set master [$inst getMaster]
    set site   [$master getSite]
    return [expr {$site ne "NULL" && [$master getHeight] > [$site getHeight]}]
}

# non-blank lines of a report that must exist; an unreadable one fails
proc ::ibric_block::report_lines {path} {
    if {![file isfile $path]} {
        error "ibric: there is no report $path"
    }
    lmap line [::block_checks::read_lines $path] {
        expr {[string trim $line] ne "" ? $line : [continue]}
    }
}

# technology via and layer by name, the vias from flow/line_vias.lef
proc ::ibric_block::tech_via {name} {
    set via [[ord::get_db_tech] findVia $name]
    if {$via eq "NULL"} {
        utl::error FLW 9013 "ibric: the technology has no via $name (flow/line_vias.lef)"
    }
    return $via
}

proc ::ibric_block::layer {name} {
    set layer [[ord::get_db_tech] findLayer $name]
    if {$layer eq "NULL"} {
        utl::error FLW 9034 "ibric: the technology has no layer $name"
    }
    return $layer
}
