# ==============================================================================
# mini_block.tcl  Small placed block with a grid and one routed line
# ==============================================================================

# usage: ODB=FILE openroad -exit -no_init mini_block.tcl  (PDK_ROOT set)

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
set kit  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]

# ------------------------------------------------------------------------------
# Libraries and netlist
# ------------------------------------------------------------------------------

read_lef [file join $kit sg13g2_tech.lef]
read_lef [file join $kit sg13g2_stdcell.lef]
foreach cell {TXDRV_X1 TERM50 BIASMIR RXAMP} {
    read_lef [file join $root lef $cell.lef]
}

set db    [ord::get_db]
set tech  [$db getTech]
set block [odb::dbBlock_create [odb::dbChip_create $db $tech] mini]

foreach {name master} {u_tx TXDRV_X1 u_term TERM50 u_bias BIASMIR u_rx RXAMP} {
    odb::dbInst_create $block [$db findMaster $master] $name
}
foreach {name type} {VDD POWER VSS GROUND} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
}
foreach {net instance pin} {
    line_p u_tx Y      line_p u_term P   line_p u_rx A
    line_n u_tx Y_N    line_n u_term N   line_n u_rx A_N
    tailb  u_bias NB   tailb  u_tx TAILB tailb  u_rx TAILB
} {
    set handle [$block findNet $net]
    if {$handle eq "NULL"} {
        set handle [odb::dbNet_create $block $net]
    }
    odb::dbITerm_connect [[$block findInst $instance] findITerm $pin] $handle
}

# ------------------------------------------------------------------------------
# Rows and placement
# ------------------------------------------------------------------------------

$block setDieArea [odb::new_Rect 0 0 300000 80000]
foreach lib [$db getLibs] {
    set site [$lib findSite CoreSite]
    if {$site ne "NULL"} {
        break
    }
}
for {set row 0} {$row < 10} {incr row} {
    odb::dbRow_create $block ROW_$row $site 20160 [expr {18900 + 3780 * $row}] \
        [expr {$row % 2 ? "MX" : "R0"}] HORIZONTAL [expr {259200 / [$site getWidth]}] [$site getWidth]
}
$block setCoreArea [odb::new_Rect 20160 18900 279360 56700]

foreach {name x row} {u_tx 0 0  u_term 190.08 0  u_bias 0 2  u_rx 100.32 2} {
    set inst [$block findInst $name]
    $inst setLocation [expr {20160 + int(round($x * 1000))}] [expr {18900 + 3780 * $row}]
    $inst setOrient R0
    $inst setPlacementStatus FIRM
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -pitch 7.56 -offset 0 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch 37.8 -offset 10.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
pdngen

# ------------------------------------------------------------------------------
# One line routed by hand
# ------------------------------------------------------------------------------

set encoder [odb::dbWireEncoder]
$encoder begin [odb::dbWire_create [$block findNet line_p]]
$encoder newPath [$tech findLayer Metal2] ROUTED
$encoder addPoint 200000 23000
$encoder addPoint 212000 23000
$encoder addTechVia [$tech findVia Via2_XX]
$encoder addPoint 214000 23000
$encoder end

write_db $::env(ODB)
