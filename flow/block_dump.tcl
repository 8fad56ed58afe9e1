# ==============================================================================
# block_dump.tcl  Line wiring and grid analysis tables of the block
# ==============================================================================

# usage: ODB=FILE OUT=DIR ?CURRENTS=FILE? openroad -exit -no_init flow/block_dump.tcl

namespace eval ::block_dump {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd  1.2

    # typical resistance of the process, as the IR drop is judged at tt
    # layer      ohm a square or a cut
    variable resistance {
        Metal1     0.110
        Via1       9.0
        Metal2     0.088
        Via2       9.0
        Metal3     0.088
        Via3       9.0
        Metal4     0.088
        Via4       9.0
        Metal5     0.088
        TopVia1    2.2
        TopMetal1  0.018
        TopVia2    1.1
        TopMetal2  0.011
    }
    variable resistance_source "typical values of the SG13G2 process specification"
}
source [file join $::block_dump::root flow block_checks.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ::block_dump::um {value} {
    format %.4f [expr {$value / double([[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc ::block_dump::box {shape} {
    list [um [$shape xMin]] [um [$shape yMin]] [um [$shape xMax]] [um [$shape yMax]]
}

# A master rectangle placed by an instance's orientation and origin. The Tcl
# binding of dbTransform does not take a Rect, so the mapping is done here.
proc ::block_dump::place {orient origin x0 y0 x1 y1} {
    lassign $origin ox oy
    set corners {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        switch -- $orient {
            R0     { set p [list $x $y] }
            R90    { set p [list [expr {-$y}] $x] }
            R180   { set p [list [expr {-$x}] [expr {-$y}]] }
            R270   { set p [list $y [expr {-$x}]] }
            MY     { set p [list [expr {-$x}] $y] }
            MYR90  { set p [list [expr {-$y}] [expr {-$x}]] }
            MX     { set p [list $x [expr {-$y}]] }
            MXR90  { set p [list $y $x] }
            default { error "block_dump: unknown orientation $orient" }
        }
        lappend corners [expr {$ox + [lindex $p 0]}] [expr {$oy + [lindex $p 1]}]
    }
    lassign $corners ax ay bx by
    list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

proc ::block_dump::write_file {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::block_dump::cut_count {boxes} {
    set cuts 0
    foreach shape $boxes {
        if {[[$shape getTechLayer] getType] eq "CUT"} {
            incr cuts
        }
    }
    return $cuts
}

proc ::block_dump::cut_layer {boxes} {
    foreach shape $boxes {
        set layer [$shape getTechLayer]
        if {[$layer getType] eq "CUT"} {
            return [$layer getName]
        }
    }
    error "block_dump: a via has no cut"
}

# ------------------------------------------------------------------------------
# Layer resistance
# ------------------------------------------------------------------------------

# The flow's set_layer_rc figures are stored in the odb as layer resistance
# (1.37 ohm per square on Metal1), and analyze_power_grid would use them.
# They are replaced here by the table's values.
proc ::block_dump::set_resistance {} {
    variable resistance
    variable resistance_source
    set lines [list "resistance_source $resistance_source"]
    foreach layer [$::block_dump::tech getLayers] {
        set name [$layer getName]
        if {$name ni $::block_checks::stack} {
            continue
        }
        if {![dict exists $resistance $name]} {
            error "block_dump: the resistance table has no row for $name"
        }
        $layer setResistance [dict get $resistance $name]
        lappend lines [format "resistance %-9s %s %s" $name [dict get $resistance $name] \
                           [expr {[$layer getType] eq "CUT" ? "ohm_per_cut" : "ohm_per_square"}]]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Instances and pins
# ------------------------------------------------------------------------------

# Every instance of a master in the current table, and every double-height
# cell, so that an IBRIC cell with no current row is still checked and fails.
proc ::block_dump::cells {currents} {
    set instances {}
    set pins {}
    foreach inst [$::block_dump::block getInsts] {
        set master [[$inst getMaster] getName]
        set site   [[$inst getMaster] getSite]
        set double [expr {$site ne "NULL" && [[$inst getMaster] getHeight] > [$site getHeight]}]
        if {![dict exists $currents $master] && !$double} {
            continue
        }
        lappend instances [concat [list [$inst getName] $master] [box [$inst getBBox]] [list [$inst getOrient]]]
        foreach iterm [$inst getITerms] {
            set net [$iterm getNet]
            lappend pins [list [$inst getName] [[$iterm getMTerm] getName] \
                              [expr {$net eq "NULL" ? "-" : [$net getName]}]]
        }
    }
    if {![llength $instances]} {
        error "block_dump: no instance of a master in the current table"
    }
    list $instances $pins
}

# ------------------------------------------------------------------------------
# Line wiring from dbWire
# ------------------------------------------------------------------------------

proc ::block_dump::wire_rows {net} {
    set name [$net getName]
    if {[$net isSpecial]} {
        return [special_rows $net]
    }
    set wire [$net getWire]
    if {$wire eq "NULL"} {
        return [list [list net $name unrouted]]
    }
    set rows [list [list net $name routed]]
    set iterator [odb::dbWirePathItr]
    set path     [odb::dbWirePath]
    set step     [odb::dbWirePathShape]
    $iterator begin $wire
    while {[$iterator getNextPath $path]} {
        set start [$path cget -point]
        set x0 [$start getX]
        set y0 [$start getY]
        while {[$iterator getNextShape $step]} {
            set shape [$step cget -shape]
            set end   [$step cget -point]
            set x1 [$end getX]
            set y1 [$end getY]
            if {[$shape isVia]} {
                set via [$shape getTechVia]
                if {$via eq "NULL"} {
                    set via [$shape getVia]
                }
                set boxes [$via getBoxes]
                lappend rows [list via $name [cut_layer $boxes] [cut_count $boxes] [um $x1] [um $y1]]
            } else {
                set dx [expr {[$shape xMax] - [$shape xMin]}]
                set dy [expr {[$shape yMax] - [$shape yMin]}]
                if {$y0 == $y1 && $x0 != $x1} {
                    set width $dy
                } elseif {$x0 == $x1 && $y0 != $y1} {
                    set width $dx
                } else {
                    set width [expr {min($dx, $dy)}]
                }
                set length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
                lappend rows [list segment $name [[$shape getTechLayer] getName] [um $width] [um $length] \
                                  [um $x0] [um $y0] [um $x1] [um $y1]]
            }
            set x0 $x1
            set y0 $y1
        }
    }
    return $rows
}

# A line net drawn as special wires: each box a segment along its longer side,
# each via at its place. The one-cut stacks that flow/floorplan.tcl lays onto
# a receiver's input (vias named *_tap) are written as taps.
proc ::block_dump::special_rows {net} {
    set name [$net getName]
    set rows [list [list net $name special]]
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            if {[$box isVia]} {
                set via [$box getTechVia]
                if {$via eq "NULL"} {
                    set via [$box getBlockVia]
                }
                set boxes [$via getBoxes]
                set kind  [expr {[string match *_tap [$via getName]] ? "tap" : "via"}]
                lassign [$box getViaXY] x y
                lappend rows [list $kind $name [cut_layer $boxes] [cut_count $boxes] [um $x] [um $y]]
                continue
            }
            set dx [$box getDX]
            set dy [$box getDY]
            if {$dx >= $dy} {
                set yc [expr {([$box yMin] + [$box yMax]) / 2}]
                set ends [list [$box xMin] $yc [$box xMax] $yc]
            } else {
                set xc [expr {([$box xMin] + [$box xMax]) / 2}]
                set ends [list $xc [$box yMin] $xc [$box yMax]]
            }
            lappend rows [concat [list segment $name [[$box getTechLayer] getName] \
                                      [um [expr {min($dx, $dy)}]] [um [expr {max($dx, $dy)}]]] \
                              [lmap value $ends {um $value}]]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Grid shapes
# ------------------------------------------------------------------------------

proc ::block_dump::grid_rows {net} {
    set name [$net getName]
    set rows {}

    # special wiring
    foreach swire [$net getSWires] {
        foreach sbox [$swire getWires] {
            if {![$sbox isVia]} {
                lappend rows [concat [list shape $name [[$sbox getTechLayer] getName]] [box $sbox]]
                continue
            }

            # metal of a via, which joins the grid as the analysis sees it,
            # and its cuts with their bounding box
            set via [$sbox getTechVia]
            if {$via eq "NULL"} {
                set via [$sbox getBlockVia]
            }
            lassign [$sbox getViaXY] x y
            set cuts {}
            foreach shape [$via getBoxes] {
                set layer [$shape getTechLayer]
                set rect [list [expr {$x + [$shape xMin]}] [expr {$y + [$shape yMin]}] \
                              [expr {$x + [$shape xMax]}] [expr {$y + [$shape yMax]}]]
                if {[$layer getType] eq "CUT"} {
                    lappend cuts [list [$layer getName] {*}$rect]
                } elseif {[$layer getType] eq "ROUTING"} {
                    lappend rows [concat [list shape $name [$layer getName]] [lmap value $rect {um $value}]]
                }
            }
            if {![llength $cuts]} {
                error "block_dump: a via of $name at [um $x] [um $y] has no cut"
            }
            lassign [lindex $cuts 0] cutLayer x0 y0 x1 y1
            foreach cut $cuts {
                lassign $cut layer cx0 cy0 cx1 cy1
                set x0 [expr {min($x0, $cx0)}]
                set y0 [expr {min($y0, $cy0)}]
                set x1 [expr {max($x1, $cx1)}]
                set y1 [expr {max($y1, $cy1)}]
            }
            lappend rows [list via $name $cutLayer [llength $cuts] [um $x0] [um $y0] [um $x1] [um $y1]]
        }
    }

    # block pins
    foreach bterm [$net getBTerms] {
        foreach bpin [$bterm getBPins] {
            foreach shape [$bpin getBoxes] {
                set layer [$shape getTechLayer]
                if {$layer ne "NULL" && [$layer getName] in $::block_checks::stack} {
                    lappend rows [concat [list shape $name [$layer getName]] [box $shape]]
                }
            }
        }
    }

    # supply pins of every instance, kit cells included
    foreach iterm [$net getITerms] {
        set inst [$iterm getInst]
        if {![$inst isPlaced]} {
            continue
        }
        set origin [$inst getOrigin]
        set orient [$inst getOrient]
        foreach mpin [[$iterm getMTerm] getMPins] {
            foreach shape [$mpin getGeometry] {
                set layer [$shape getTechLayer]
                if {[$shape isVia] || $layer eq "NULL" || [$layer getName] ni $::block_checks::stack} {
                    continue
                }
                set rect [place $orient $origin [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
                lappend rows [concat [list shape $name [$layer getName]] [lmap value $rect {um $value}]]
            }
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Grid analysis
# ------------------------------------------------------------------------------

# Grid and source nodes of the solver's debug dump (psm_nodes.txt in the
# current folder). The block checks solve the network themselves, so the
# instance and pin nodes are left out.
proc ::block_dump::node_rows {folder} {
    set rows {}
    foreach line [::block_checks::read_lines [file join $folder psm_nodes.txt]] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\d+): (\w+ )?Node: \(([-0-9.]+), ([-0-9.]+)\) on (\S+)(?:: (.*))?$} \
                  $line -> index kind x y layer name]} {
            error "block_dump: cannot parse psm_nodes.txt line '$line'"
        }
        switch -- [string trim $kind] {
            ""            { lappend rows [list grid $layer $x $y] }
            Source        { lappend rows [list source $layer $x $y] }
            ITerm - BPin  { }
            default       { error "block_dump: unknown node kind in '$line'" }
        }
    }
    if {![llength $rows]} {
        error "block_dump: psm_nodes.txt holds no grid node"
    }
    return $rows
}

# conductance of every connection between two grid nodes
proc ::block_dump::conductance_rows {folder} {
    set rows {}
    set node {Node: \(([-0-9.]+), ([-0-9.]+)\) on (\S+)}
    foreach line [::block_checks::read_lines [file join $folder psm_cond.txt]] {
        if {$line eq "" || [regexp {(ITerm|Source|BPin) Node} $line]} {
            continue
        }
        if {![regexp "^$node -> $node: (\\S+)\$" $line -> x0 y0 layer0 x1 y1 layer1 siemens]} {
            error "block_dump: cannot parse psm_cond.txt line '$line'"
        }
        lappend rows [list $layer0 $x0 $y0 $layer1 $x1 $y1 $siemens]
    }
    if {![llength $rows]} {
        error "block_dump: psm_cond.txt holds no connection"
    }
    return $rows
}

# Nodes and conductances of one net. No instance draws current here, because
# the block checks draw each cell's current along its own rails.
proc ::block_dump::analyse {net out} {
    set name [$net getName]
    set folder [file join $out psm_$name]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set_debug_level PSM dump 2
    set status [catch {analyze_power_grid -net $name} message]
    set_debug_level PSM dump 0
    cd $here
    if {$status} {
        error "block_dump: analyze_power_grid -net $name failed: $message"
    }

    write_file [file join $out ${name}_nodes.txt] [concat \
        [list "# kind layer x y"] [node_rows $folder]]
    write_file [file join $out ${name}_conductance.txt] [concat \
        [list "# layer0 x0 y0 layer1 x1 y1 siemens"] [conductance_rows $folder]]
    file delete -force $folder
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc ::block_dump::main {} {
    variable vdd
    foreach name {ODB OUT} {
        if {![info exists ::env($name)]} {
            error "block_dump: $name is not set"
        }
    }
    set odb [file normalize $::env(ODB)]
    set out [file normalize $::env(OUT)]
    set currentsFile [expr {[info exists ::env(CURRENTS)] ? $::env(CURRENTS)
                            : [file join $::block_dump::root flow currents_tt.txt]}]
    if {![file isfile $odb]} {
        error "block_dump: there is no odb $odb"
    }
    set currents [::block_checks::read_currents $currentsFile]

    # tables of an earlier run must not outlive a failed one
    file mkdir $out
    foreach name {instances.txt pins.txt wires.txt grid.txt summary.txt} {
        file delete [file join $out $name]
    }
    foreach net $::block_checks::supply_nets {
        foreach name {nodes.txt conductance.txt} {
            file delete [file join $out ${net}_$name]
        }
        file delete -force [file join $out psm_$net]
    }

    read_db $odb
    variable block [ord::get_db_block]
    variable tech  [ord::get_db_tech]
    set summary [list "odb $odb" "vdd $vdd" {*}[set_resistance]]

    lassign [cells $currents] instances pins
    write_file [file join $out instances.txt] [concat [list "# instance master x0 y0 x1 y1 orient"] $instances]
    write_file [file join $out pins.txt]      [concat [list "# instance pin net"] $pins]

    # line nets
    set nets {}
    set pinNets [dict create]
    foreach row $pins {
        dict set pinNets [lindex $row 0] [lindex $row 1] [lindex $row 2]
    }
    foreach row $instances {
        lassign $row instance master
        if {![dict exists $currents $master]} {
            continue
        }
        dict for {pin entry} [dict get $currents $master] {
            if {$pin in $::block_checks::supply_nets || ![dict exists $pinNets $instance $pin]} {
                continue
            }
            set net [dict get $pinNets $instance $pin]
            if {$net ne "-" && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set wires [list "# net name state | segment net layer width length x0 y0 x1 y1 | via net cutlayer cuts x y"]
    foreach name $nets {
        lappend wires {*}[wire_rows [$block findNet $name]]
    }
    write_file [file join $out wires.txt] $wires

    # supply grid and its network
    set grid [list "# shape net layer x0 y0 x1 y1 | via net cutlayer cuts x0 y0 x1 y1"]
    foreach name $::block_checks::supply_nets {
        set net [$block findNet $name]
        if {$net eq "NULL"} {
            error "block_dump: the block has no net $name"
        }
        lappend grid {*}[grid_rows $net]
    }
    set_pdnsim_net_voltage -net VDD -voltage $vdd
    set_pdnsim_net_voltage -net VSS -voltage 0
    foreach name $::block_checks::supply_nets {
        analyse [$block findNet $name] $out
    }
    write_file [file join $out grid.txt]    $grid
    write_file [file join $out summary.txt] $summary
}

# The tables are only written inside OpenROAD, so that tclsh can source this
# file for its parsers.
if {[info commands ::ord::get_db] ne ""} {
    if {[catch {::block_dump::main} message]} {
        puts stderr $message
        exit 1
    }
}
