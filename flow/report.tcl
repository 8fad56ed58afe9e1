# ==============================================================================
# report.tcl  Rows, line nets and grid of the routed block
# ==============================================================================

# usage: BLOCK_ODB=FILE openroad -no_init -exit flow/report.tcl  (exit 1 on a failure)

namespace eval ::ibric_report {
    variable failures 0
}
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc ::ibric_report::um {dbu} {
    return [format %.2f [ord::dbu_to_microns $dbu]]
}

proc ::ibric_report::fail {message} {
    variable failures
    puts "FAIL $message"
    incr failures
}

# ------------------------------------------------------------------------------
# IBRIC cells on R0 rows
# ------------------------------------------------------------------------------

proc ::ibric_report::cells {block} {
    puts "IBRIC cells"
    puts [format "  %-12s %-9s %-9s %-9s %-7s %-9s %s" \
        instance master x y orient row status]
    set count 0
    foreach inst [$block getInsts] {
        if {![::ibric_block::double_height $inst]} {
            continue
        }
        incr count
        set bbox [$inst getBBox]
        set row  ""
        foreach candidate [$block getRows] {
            lassign [$candidate getOrigin] x y
            if {$y == [$bbox yMin] && [$bbox xMin] >= $x} {
                set row $candidate
            }
        }
        set row_text [expr {$row eq "" ? "none" : "[$row getName]/[$row getOrient]"}]
        puts [format "  %-12s %-9s %-9s %-9s %-7s %-9s %s" \
            [$inst getName] [[$inst getMaster] getName] \
            [um [$bbox xMin]] [um [$bbox yMin]] [$inst getOrient] \
            $row_text [$inst getPlacementStatus]]
        if {$row eq "" || [$row getOrient] ne "R0"} {
            fail "[$inst getName] is not on an R0 row"
        }
        if {[$inst getOrient] ni {R0 MY}} {
            fail "[$inst getName] is [$inst getOrient], not R0 or MY"
        }
    }
    if {$count == 0} {
        fail "the block has no double-height cell"
    }
}

# ------------------------------------------------------------------------------
# Line nets: special wiring. Their current density per segment and via is
# flow/block_checks.tcl's.
# ------------------------------------------------------------------------------

proc ::ibric_report::line_nets {block} {
    set nets {}
    foreach inst [$block getInsts] {
        if {![string match TXDRV_* [[$inst getMaster] getName]]} {
            continue
        }
        foreach pin {Y Y_N} {
            set net [[$inst findITerm $pin] getNet]
            if {$net ne "NULL"} {
                lappend nets $net
            }
        }
    }
    return $nets
}

proc ::ibric_report::lines {block} {
    puts "Line nets"
    set nets [line_nets $block]
    if {[llength $nets] == 0} {
        fail "the block has no line net"
    }
    foreach net $nets {
        set name [$net getName]
        if {![$net isSpecial]} {
            fail "$name is not drawn as special wiring"
            continue
        }
        if {[$net getWire] ne "NULL"} {
            fail "$name carries router wiring beside its special wires"
        }
        set metal5 {}
        set vias   [dict create]
        foreach swire [$net getSWires] {
            foreach box [$swire getWires] {
                if {[$box isVia]} {
                    set via [$box getTechVia]
                    dict incr vias [expr {$via eq "NULL" ? "block" : [$via getName]}]
                } elseif {[[$box getTechLayer] getName] eq "Metal5"} {
                    lappend metal5 [um [expr {min([$box getDX], [$box getDY])}]]
                }
            }
        }
        if {![llength $metal5]} {
            fail "$name has no Metal5 wire"
            continue
        }
        set landings [expr {[dict exists $vias Via4_line] ? [dict get $vias Via4_line] : 0}]
        if {$landings < 2} {
            fail "$name lands on $landings line pins, not on a driver's and a TERM50's"
        }
        set taps [expr {[dict exists $vias Via2_tap] ? [dict get $vias Via2_tap] : 0}]
        puts "  $name  Metal5 [join $metal5 {, }] um, $landings line-pin landings, $taps receiver taps"
    }
}

# ------------------------------------------------------------------------------
# Power grid
# ------------------------------------------------------------------------------

proc ::ibric_report::grid {block} {
    puts "Power grid"
    foreach name {VDD VSS} {
        set net [$block findNet $name]
        if {$net eq "NULL"} {
            fail "there is no $name net"
            continue
        }
        set shapes [dict create]
        set vias   0
        foreach swire [$net getSWires] {
            foreach box [$swire getWires] {
                if {[$box isVia]} {
                    incr vias
                    continue
                }
                set layer [[$box getTechLayer] getName]
                set width [um [expr {min([$box getDX], [$box getDY])}]]
                dict incr shapes "$layer $width [$box getWireShapeType]"
            }
        }
        puts "  $name: $vias vias"
        dict for {key count} $shapes {
            lassign $key layer width kind
            puts [format "    %-9s %6s um  %-9s %d" $layer $width $kind $count]
        }
    }
}

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

if {![info exists ::env(BLOCK_ODB)]} {
    puts "FAIL BLOCK_ODB is not set"
    exit 1
}
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
::ibric_report::cells $block
::ibric_report::lines $block
::ibric_report::grid  $block
if {$::ibric_report::failures > 0} {
    puts "report: $::ibric_report::failures failures"
    exit 1
}
puts "report: no failures"
