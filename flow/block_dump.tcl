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

    # cut layer that per_cut splits, with its lower and upper metal, and the
    # layers of the cells' drawn supply pads
    variable cut_layer  {TopVia1 Metal5 TopMetal1}
    variable pad_layers {Metal2 Metal3 Metal4 Metal5}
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
            if {$cutLayer eq "TopVia1"} {
                foreach cut $cuts {
                    lappend rows [concat [list cut $name] [lindex $cut 0] \
                                      [lmap value [lrange $cut 1 4] {um $value}]]
                }
            }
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
                    lappend rows [concat [list pin $name [$layer getName]] [box $shape]]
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
        lappend rows {*}[pad_rows $name $iterm $orient $origin]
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

# The router's abstracts keep an IBRIC cell's supply pads above Metal1 as
# obstruction, so the pads that join a site's TopVia1 cuts are taken from
# the cell's committed LEF.
proc ::block_dump::pad_rows {name iterm orient origin} {
    variable pad_layers
    set master [[$iterm getInst] getMaster]
    set path [file join $::block_dump::root lef [$master getName].lef]
    if {![file isfile $path]} {
        return {}
    }
    ::block_checks::load_sites
    set shapes [::sites::pin_shapes [::block_checks::master_cell $path [$master getName]]]
    set scale [expr {double([$::block_dump::block getDbUnitsPerMicron]) / $::sites::unitsPerMicron}]
    set rows {}
    foreach layer $pad_layers {
        foreach rect [::sites::shapes_of $shapes [[$iterm getMTerm] getName] $layer] {
            set placed [place $orient $origin {*}[lmap value $rect {expr {round($value * $scale)}}]]
            lappend rows [concat [list shape $name $layer] [lmap value $placed {um $value}]]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Grid analysis
# ------------------------------------------------------------------------------

# Grid nodes of the solver's debug dump, without its instance and pin nodes.
# The solver holds every node of its top layers, so a node is held here only
# where it lies on a supply pin of the block on its layer.
proc ::block_dump::node_rows {folder pins} {
    set rows {}
    set held 0
    foreach line [::block_checks::read_lines [file join $folder psm_nodes.txt]] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\d+): (\w+ )?Node: \(([-0-9.]+), ([-0-9.]+)\) on (\S+)(?:: (.*))?$} \
                  $line -> index kind x y layer name]} {
            error "block_dump: cannot parse psm_nodes.txt line '$line'"
        }
        if {[string trim $kind] ni {"" Source ITerm BPin}} {
            error "block_dump: unknown node kind in '$line'"
        }
        if {[string trim $kind] in {ITerm BPin}} {
            continue
        }
        set kind grid
        foreach pin $pins {
            if {[lindex $pin 0] eq $layer && [::block_checks::inside $x $y [lrange $pin 1 4] 1e-4]} {
                set kind source
                incr held
                break
            }
        }
        lappend rows [list $kind $layer $x $y]
    }
    if {![llength $rows]} {
        error "block_dump: psm_nodes.txt holds no grid node"
    }
    if {!$held} {
        error "block_dump: no node of psm_nodes.txt lies on a supply pin of the block"
    }
    return [lsort -unique $rows]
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

# ------------------------------------------------------------------------------
# TopVia1 cuts
# ------------------------------------------------------------------------------

# The solver joins a site's TopVia1 cuts at one TopMetal1 node and lands only
# one of them on the pad, so one cut carried the whole site. Each cut is
# replaced by a branch of its own between its places on Metal5 and TopMetal1.
proc ::block_dump::per_cut {nodes conductances cuts shapes resistance} {
    variable cut_layer
    lassign $cut_layer layer lower upper
    set ohms [dict get $resistance $layer]

    set kept {}
    set joined 0.0
    foreach row $conductances {
        lassign $row layer0 x0 y0 layer1 x1 y1 siemens
        if {[lsort [list $layer0 $layer1]] eq [lsort [list $lower $upper]]} {
            set joined [expr {$joined + $siemens}]
        } else {
            lappend kept $row
        }
    }
    set expected [expr {[llength $cuts] / $ohms}]
    if {abs($joined - $expected) > 0.01 * max($expected, 1e-9)} {
        error [format "block_dump: the analysis joins %s at %.4f S, while the grid's %d cuts give %.4f S" \
                   $layer $joined [llength $cuts] $expected]
    }

    # The solver's own landings of the cuts that it did not join to the pad
    # have no branch left, so only nodes with a branch are landed on.
    set linked [dict create]
    foreach row $kept {
        dict set linked [lrange $row 0 2] 1
        dict set linked [lrange $row 3 5] 1
    }
    set layered [dict create $lower {} $upper {}]
    foreach shape $shapes {
        if {[dict exists $layered [lindex $shape 0]]} {
            dict lappend layered [lindex $shape 0] $shape
        }
    }
    set state [dict create nodes $nodes branches $kept linked $linked shapes $layered resistance $resistance]
    foreach cut $cuts {
        lassign $cut name cx0 cy0 cx1 cy1
        set x [format %.4f [expr {($cx0 + $cx1) / 2.0}]]
        set y [format %.4f [expr {($cy0 + $cy1) / 2.0}]]
        set a [land state $lower $x $y]
        set b [land state $upper $x $y]
        dict lappend state branches [list {*}$a {*}$b [expr {1.0 / $ohms}]]
        dict set state linked $a 1
        dict set state linked $b 1
    }

    # nodes that lost every branch
    set used [dict create]
    foreach row [dict get $state branches] {
        dict set used [lrange $row 0 2] 1
        dict set used [lrange $row 3 5] 1
    }
    set nodes {}
    foreach row [dict get $state nodes] {
        if {[dict exists $used [lrange $row 1 3]]} {
            lappend nodes $row
        }
    }
    list $nodes [dict get $state branches]
}

# Node {layer x y} on which a cut at x y lands. A cut beside a wire's centre
# line splits the wire there, and elsewhere it joins the nearest node within
# one shape by that shape's sheet resistance.
proc ::block_dump::land {stateName layer x y} {
    upvar 1 $stateName state
    set epsilon 1e-4
    set key [list $layer $x $y]
    if {[dict exists $state linked $key]} {
        return $key
    }

    # on a wire's centre line
    set number 0
    foreach row [dict get $state branches] {
        lassign $row layer0 x0 y0 layer1 x1 y1 siemens
        if {$layer0 eq $layer && $layer1 eq $layer} {
            if {$y0 == $y1 && $x0 != $x1} {
                set along [list $x [expr {min($x0, $x1)}] [expr {max($x0, $x1)}]]
                set point [list $x $y0]
                set offset [expr {abs($y - $y0)}]
            } elseif {$x0 == $x1 && $y0 != $y1} {
                set along [list $y [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
                set point [list $x0 $y]
                set offset [expr {abs($x - $x0)}]
            } else {
                set along {}
            }
            if {[llength $along]} {
                lassign $along t low high
                set half [half_width $state $layer $x0 $y0 $x1 $y1]
                if {$t >= $low - $epsilon && $t <= $high + $epsilon && $offset <= $half + $epsilon} {
                    set middle [list $layer {*}[lmap value $point {format %.4f $value}]]
                    foreach end [list [lrange $row 0 2] [lrange $row 3 5]] {
                        if {abs([lindex $end 1] - [lindex $middle 1]) <= $epsilon
                            && abs([lindex $end 2] - [lindex $middle 2]) <= $epsilon} {
                            return $end
                        }
                    }
                    set length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
                    set first  [expr {abs([lindex $point 0] - $x0) + abs([lindex $point 1] - $y0)}]
                    set pieces [list \
                        [list {*}[lrange $row 0 2] {*}$middle [expr {$siemens * $length / $first}]] \
                        [list {*}$middle {*}[lrange $row 3 5] [expr {$siemens * $length / ($length - $first)}]]]
                    dict set state branches [lreplace [dict get $state branches] $number $number {*}$pieces]
                    dict lappend state nodes [list grid {*}$middle]
                    dict set state linked $middle 1
                    return $middle
                }
            }
        }
        incr number
    }

    # nearest node within one shape, joined across the shape's narrower side
    set holding {}
    foreach shape [dict get $state shapes $layer] {
        lassign $shape shapeLayer sx0 sy0 sx1 sy1
        if {[::block_checks::inside $x $y [list $sx0 $sy0 $sx1 $sy1] $epsilon]} {
            lappend holding [list $sx0 $sy0 $sx1 $sy1]
        }
    }
    set candidates {}
    foreach near [dict keys [dict get $state linked]] {
        lassign $near nodeLayer nx ny
        if {$nodeLayer eq $layer} {
            lappend candidates [list [expr {hypot($nx - $x, $ny - $y)}] $near]
        }
    }
    set best {}
    foreach candidate [lsort -real -index 0 $candidates] {
        lassign $candidate distance near
        foreach box $holding {
            if {[::block_checks::inside [lindex $near 1] [lindex $near 2] $box $epsilon]} {
                lassign $box sx0 sy0 sx1 sy1
                set best [list $distance $near [expr {min($sx1 - $sx0, $sy1 - $sy0)}]]
                break
            }
        }
        if {$best ne {}} {
            break
        }
    }
    if {$best eq {}} {
        error "block_dump: no $layer metal holds both a node and the cut at ([format %.3f $x], [format %.3f $y])"
    }
    lassign $best distance near across
    set sheet [dict get $state resistance $layer]
    dict lappend state nodes [list grid {*}$key]
    dict lappend state branches [list {*}$near {*}$key [expr {$across / ($sheet * $distance)}]]
    dict set state linked $key 1
    return $key
}

# half the width of the widest shape that holds both ends of a wire
proc ::block_dump::half_width {state layer x0 y0 x1 y1} {
    set half 0.0
    foreach shape [dict get $state shapes $layer] {
        lassign $shape shapeLayer sx0 sy0 sx1 sy1
        set box [list $sx0 $sy0 $sx1 $sy1]
        if {$shapeLayer eq $layer && [::block_checks::inside $x0 $y0 $box 1e-4]
            && [::block_checks::inside $x1 $y1 $box 1e-4]} {
            set across [expr {$y0 == $y1 ? $sy1 - $sy0 : $sx1 - $sx0}]
            set half [expr {max($half, $across / 2.0)}]
        }
    }
    return $half
}

# Nodes and conductances of one net. No instance draws current here, because
# the block checks draw each cell's current along its own rails.
proc ::block_dump::analyse {net out grid} {
    variable resistance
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

    set pins   {}
    set cuts   {}
    set shapes {}
    foreach row $grid {
        lassign $row kind net
        if {$net ne $name} {
            continue
        }
        switch -- $kind {
            pin   { lappend pins   [lrange $row 2 6] }
            cut   { lappend cuts   [lrange $row 2 6] }
            shape { lappend shapes [lrange $row 2 6] }
        }
    }
    lassign [per_cut [node_rows $folder $pins] [conductance_rows $folder] $cuts $shapes $resistance] \
        nodes conductances
    write_file [file join $out ${name}_nodes.txt] [concat [list "# kind layer x y"] $nodes]
    write_file [file join $out ${name}_conductance.txt] [concat \
        [list "# layer0 x0 y0 layer1 x1 y1 siemens"] $conductances]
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

    # line nets, less the supply pieces tied to a supply net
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
            if {$net ne "-" && $net ni $nets && $net ni $::block_checks::supply_nets} {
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
    set grid [list "# shape net layer x0 y0 x1 y1 | via net cutlayer cuts x0 y0 x1 y1 | pin net layer x0 y0 x1 y1 | cut net cutlayer x0 y0 x1 y1"]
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
        analyse [$block findNet $name] $out $grid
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
