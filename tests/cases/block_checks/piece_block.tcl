# ==============================================================================
# piece_block.tcl  Small block of a cell with a supply piece
# ==============================================================================

# usage: ROOT=DIR ODB=FILE REPORTS_DIR=DIR openroad -exit -no_init piece_block.tcl
#        (PDK_ROOT set)
#
# ROOT holds flow/ and scripts/ of the project and the cell's lef/ and mag/,
# because the block's own scripts read the cells from there.

set root $::env(ROOT)
set kit  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]

# ------------------------------------------------------------------------------
# Libraries and netlist
# ------------------------------------------------------------------------------

read_lef [file join $kit sg13g2_tech.lef]
read_lef [file join $kit sg13g2_stdcell.lef]
read_lef [file join $root flow line_vias.lef]
read_lef [file join $root lef PIECECELL.lef]

set db    [ord::get_db]
set tech  [$db getTech]
set block [odb::dbBlock_create [odb::dbChip_create $db $tech] piece]

foreach name {u_plain u_mirror} {
    odb::dbInst_create $block [$db findMaster PIECECELL] $name
}
foreach {name type} {VDD POWER VSS GROUND} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
}

# ------------------------------------------------------------------------------
# Rows and placement
# ------------------------------------------------------------------------------

$block setDieArea [odb::new_Rect 0 0 160320 105840]
foreach lib [$db getLibs] {
    set site [$lib findSite CoreSite]
    if {$site ne "NULL"} {
        break
    }
}
for {set row 0} {$row < 16} {incr row} {
    odb::dbRow_create $block ROW_$row $site 20160 [expr {22680 + 3780 * $row}] \
        [expr {$row % 2 ? "MX" : "R0"}] HORIZONTAL [expr {120000 / [$site getWidth]}] [$site getWidth]
}
$block setCoreArea [odb::new_Rect 20160 22680 140160 83160]

foreach {name x orient} {u_plain 40.32 R0  u_mirror 80.64 MY} {
    set inst [$block findInst $name]
    $inst setLocation [expr {20160 + int(round($x * 1000))}] [expr {22680 + 3780 * 2}]
    $inst setOrient $orient
    $inst setPlacementStatus FIRM
}

# ------------------------------------------------------------------------------
# Grid and straps, as the block flow builds them
# ------------------------------------------------------------------------------

source [file join $root flow pdn.tcl]
pdngen
source [file join $root flow sites.tcl]

write_db $::env(ODB)
