# ==============================================================================
# common.tcl  Procedures shared by the block's OpenROAD scripts
# ==============================================================================

namespace eval ::ibric_block {}

proc ::ibric_block::um {dbu} {
    return [ord::dbu_to_microns $dbu]
}

# 1 for an instance of a row cell two kit rows high, as every IBRIC cell is
proc ::ibric_block::double_height {inst} {
    set master [$inst getMaster]
    set site   [$master getSite]
    return [expr {$site ne "NULL" && [$master getHeight] > [$site getHeight]}]
}
