# ==============================================================================
# block_dump.tcl  Line wiring and grid analysis tables of the block
# ==============================================================================

# usage: ODB=FILE OUT=DIR ?CURRENTS=FILE? ?CURRENTS_FF=FILE? openroad -exit -no_init flow/block_dump.tcl

namespace eval ::block_dump {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable vdd      1.2
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable tech_lef [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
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
# They are replaced here by the kit tech LEF's RESISTANCE values.
proc ::block_dump::lef_resistance {path} {
    set table [dict create]
    set layer ""
    foreach line [::block_checks::read_lines $path] {
        if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> name]} {
            set layer $name
        } elseif {[regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $layer} {
            set layer ""
        } elseif {$layer ne "" && [regexp {^\s*RESISTANCE\s+(?:RPERSQ\s+)?([-0-9.eE+]+)\s*;} $line -> value]} {
            dict set table $layer $value
        }
    }
    return $table
}

proc ::block_dump::set_resistance {} {
    variable tech_lef
    set table [lef_resistance $tech_lef]
    set lines [list "resistance_source $tech_lef"]
    foreach layer [$::block_dump::tech getLayers] {
        set name [$layer getName]
        if {$name ni $::block_checks::stack} {
            continue
        }
        if {![dict exists $table $name]} {
            error "block_dump: $tech_lef gives no resistance for $name"
        }
        $layer setResistance [dict get $table $name]
        lappend lines [format "resistance %-9s %s %s" $name [dict get $table $name] \
                           [expr {[$layer getType] eq "CUT" ? "ohm_per_cut" : "ohm_per_square"}]]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Instances and pins
# ------------------------------------------------------------------------------

proc ::block_dump::cells {currents} {
    set instances {}
    set pins {}
    foreach inst [$::block_dump::block getInsts] {
        set master [[$inst getMaster] getName]
        if {![dict exists $currents $master]} {
            continue
        }
        lappend instances [concat [list [$inst getName] $master] [box [$inst getBBox]]]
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

            # metal of a via, which joins the grid as the analysis sees it
            set via [$sbox getTechVia]
            if {$via eq "NULL"} {
                set via [$sbox getBlockVia]
            }
            lassign [$sbox getViaXY] x y
            foreach shape [$via getBoxes] {
                set layer [$shape getTechLayer]
                if {[$layer getType] ne "ROUTING"} {
                    continue
                }
                lappend rows [list shape $name [$layer getName] \
                                  [um [expr {$x + [$shape xMin]}]] [um [expr {$y + [$shape yMin]}]] \
                                  [um [expr {$x + [$shape xMax]}]] [um [expr {$y + [$shape yMax]}]]]
            }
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

# The voltage file of analyze_power_grid holds only one node per instance
# terminal, so every node's voltage and current is read from the solver's
# debug dump (psm_nodes.txt, psm_V.txt and psm_J.txt in the current folder).
proc ::block_dump::node_rows {folder} {
    foreach table {nodes V J} {
        set lines($table) [::block_checks::read_lines [file join $folder psm_$table.txt]]
    }
    set values [dict create]
    foreach table {V J} {
        foreach line $lines($table) {
            if {$line eq ""} {
                continue
            }
            if {![regexp "^$table\\\[(\\d+)\\\] = (\\S+)\$" $line -> index value]} {
                error "block_dump: cannot parse psm_$table.txt line '$line'"
            }
            dict set values $table $index $value
        }
    }
    set rows {}
    foreach line $lines(nodes) {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\d+): (\w+ )?Node: \(([-0-9.]+), ([-0-9.]+)\) on (\S+)(?:: (.*))?$} \
                  $line -> index kind x y layer name]} {
            error "block_dump: cannot parse psm_nodes.txt line '$line'"
        }
        switch -- [string trim $kind] {
            ""       { set kind grid }
            ITerm    { set kind iterm }
            Source   { set kind source }
            BPin     { set kind bpin }
            default  { error "block_dump: unknown node kind in '$line'" }
        }
        foreach table {V J} {
            if {![dict exists $values $table $index]} {
                error "block_dump: node $index has no entry in psm_$table.txt"
            }
        }
        if {$name eq ""} {
            set name -
        }
        lappend rows [list $kind $layer $x $y [dict get $values V $index] [dict get $values J $index] \
                          [string map {" " _} $name]]
    }
    if {![llength $rows]} {
        error "block_dump: psm_nodes.txt holds no node"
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

# One load a cell, that net's figure. analyze_power_grid turns an instance's
# power into current through the VDD net's voltage on either net, so the power
# is VDD x current on VSS as well.
proc ::block_dump::set_loads {net currents} {
    variable vdd
    set name [$net getName]
    set loads {}
    foreach inst [$::block_dump::block getInsts] {
        set master [[$inst getMaster] getName]
        if {![dict exists $currents $master]} {
            continue
        }
        set pins [dict get $currents $master]
        if {![dict exists $pins VSS] || ![dict exists $pins VDD]} {
            error "block_dump: the current table lacks the VSS or VDD row of $master"
        }
        set current [lindex [dict get $pins $name] 0]
        set power   [expr {$vdd * $current * 1e-3}]
        set_pdnsim_inst_power -inst [$inst getName] -power $power
        lappend loads [list $name [$inst getName] $master $current $power]
    }
    return $loads
}

# voltages, nodes and conductances at the tt loads
proc ::block_dump::analyse {net currents out} {
    set name  [$net getName]
    set loads [set_loads $net $currents]

    set folder [file join $out psm_$name]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set_debug_level PSM dump 2
    set status [catch {
        analyze_power_grid -net $name -voltage_file [file join $out ${name}_voltage.csv]
    } message]
    set_debug_level PSM dump 0
    cd $here
    if {$status} {
        error "block_dump: analyze_power_grid -net $name failed: $message"
    }

    write_file [file join $out ${name}_nodes.txt] [concat \
        [list "# kind layer x y volts amps name"] [node_rows $folder]]
    write_file [file join $out ${name}_conductance.txt] [concat \
        [list "# layer0 x0 y0 layer1 x1 y1 siemens"] [conductance_rows $folder]]
    file delete -force $folder
    return $loads
}

# currents of every grid segment and via at the ff loads
proc ::block_dump::analyse_em {net currents out} {
    set name  [$net getName]
    set loads [set_loads $net $currents]
    if {[catch {
        analyze_power_grid -net $name -enable_em -em_outfile [file join $out ${name}_em.csv]
    } message]} {
        error "block_dump: analyze_power_grid -net $name at the ff loads failed: $message"
    }
    return $loads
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
    set ffFile [expr {[info exists ::env(CURRENTS_FF)] ? $::env(CURRENTS_FF)
                      : [file join $::block_dump::root flow currents_ff.txt]}]
    if {![file isfile $odb]} {
        error "block_dump: there is no odb $odb"
    }
    set currents [::block_checks::read_currents $currentsFile]
    set ff       [::block_checks::read_currents $ffFile]
    foreach master [dict keys $currents] {
        if {![dict exists $ff $master]} {
            error "block_dump: $ffFile has no row of $master"
        }
    }

    # tables of an earlier run must not outlive a failed one
    file mkdir $out
    foreach name {instances.txt pins.txt wires.txt grid.txt loads.txt loads_ff.txt summary.txt} {
        file delete [file join $out $name]
    }
    foreach net $::block_checks::supply_nets {
        foreach name {voltage.csv em.csv nodes.txt conductance.txt} {
            file delete [file join $out ${net}_$name]
        }
        file delete -force [file join $out psm_$net]
    }

    # No Liberty is read, because analyze_power_grid adds the STA power of
    # every Liberty cell to the grid load. The kit cells are left out so.
    read_db $odb
    variable block [ord::get_db_block]
    variable tech  [ord::get_db_tech]
    set summary [list "odb $odb" "vdd $vdd" {*}[set_resistance]]

    lassign [cells $currents] instances pins
    write_file [file join $out instances.txt] [concat [list "# instance master x0 y0 x1 y1"] $instances]
    write_file [file join $out pins.txt]      [concat [list "# instance pin net"] $pins]

    # line nets
    set nets {}
    set pinNets [dict create]
    foreach row $pins {
        dict set pinNets [lindex $row 0] [lindex $row 1] [lindex $row 2]
    }
    foreach row $instances {
        lassign $row instance master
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

    # supply grid and its analysis
    set grid  [list "# shape net layer x0 y0 x1 y1"]
    set loads [list "# net instance master current_mA power_W"]
    foreach name $::block_checks::supply_nets {
        set net [$block findNet $name]
        if {$net eq "NULL"} {
            error "block_dump: the block has no net $name"
        }
        lappend grid {*}[grid_rows $net]
    }
    set_pdnsim_net_voltage -net VDD -voltage $vdd
    set_pdnsim_net_voltage -net VSS -voltage 0
    set loadsFF [list "# net instance master current_mA power_W"]
    foreach name $::block_checks::supply_nets {
        lappend loads   {*}[analyse [$block findNet $name] $currents $out]
        lappend loadsFF {*}[analyse_em [$block findNet $name] $ff $out]
    }
    write_file [file join $out grid.txt]     $grid
    write_file [file join $out loads.txt]    $loads
    write_file [file join $out loads_ff.txt] $loadsFF
    write_file [file join $out summary.txt]  $summary
}

# The tables are only written inside OpenROAD, so that tclsh can source this
# file for its parsers.
if {[info commands ::ord::get_db] ne ""} {
    if {[catch {::block_dump::main} message]} {
        puts stderr $message
        exit 1
    }
}
