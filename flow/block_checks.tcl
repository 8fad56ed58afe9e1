#!/usr/bin/env tclsh
# ==============================================================================
# block_checks.tcl  Current density and IR drop of the routed block
# ==============================================================================

# usage: tclsh flow/block_checks.tcl ?--dir DIR? ?--currents FILE? ?--currents-ff FILE?
#            ?--pending FILE?

namespace eval ::block_checks {
    variable root        [file dirname [file dirname [file normalize [info script]]]]
    variable dir         [file join $root build block_checks]
    variable currents    [file join $root flow currents_tt.txt]
    variable currents_ff [file join $root flow currents_ff.txt]

    # DC limits of the kit, in mA per um of width or mA per cut
    variable limits {
        Metal1    {width  1.0}
        Metal2    {width  2.0}
        Metal3    {width  2.0}
        Metal4    {width  2.0}
        Metal5    {width  2.0}
        TopMetal1 {width 15.0}
        TopMetal2 {width 16.0}
        Via1      {cut    0.4}
        Via2      {cut    0.4}
        Via3      {cut    0.4}
        Via4      {cut    0.4}
        TopVia1   {cut    1.4}
        TopVia2   {cut   10.0}
    }

    # layers from the bottom, each cut layer between its two metals
    variable stack {
        Metal1 Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4 Metal5
        TopVia1 TopMetal1 TopVia2 TopMetal2
    }

    variable supply_nets  {VSS VDD}
    variable ir_limit_mv  2.0
    variable ir_net       VSS
    variable ir_layer     Metal1
    variable tail_masters {TXDRV_X1 RXAMP C2S}
    variable reference    BIASMIR
    variable tail_pin     TAILB
    variable bias_pin     NB
    variable rail_masters {TXDRV_X1 TERM50}
    variable near_um      3.78
    variable load_pct     0.5
    variable slack        1e-9

    # checks of each pending row; the loads stand under both
    variable groups {
        block_current_density {load line rail}
        block_ir_drop         {load ir}
    }

    variable em_header    "Node0 Layer,Node0 X location,Node0 Y location,Node1 Layer,Node1 X location,Node1 Y location,Current"
    variable volt_header  "Instance,Terminal,Layer,X location,Y location,Voltage"
}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

proc ::block_checks::is_number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

proc ::block_checks::number {value where} {
    if {![is_number $value]} {
        error "$where: '$value' is not a number"
    }
    return $value
}

proc ::block_checks::read_lines {path} {
    if {![file isfile $path]} {
        error "there is no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split $text \n
}

# Rows of a whitespace table, each with its line number. A row has at least
# COUNT fields, and exactly COUNT unless REST is set, which joins the fields
# from COUNT on into the last one.
proc ::block_checks::read_table {path count {rest 0}} {
    set rows {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} length] || $length < $count || (!$rest && $length > $count)} {
            error "[file tail $path] line $number: cannot parse '$line'"
        }
        if {$rest} {
            set line [concat [lrange $line 0 [expr {$count - 2}]] \
                          [list [join [lrange $line [expr {$count - 1}] end]]]]
        }
        lappend rows [list $number {*}$line]
    }
    if {![llength $rows]} {
        error "[file tail $path] holds no rows"
    }
    return $rows
}

# rows of a table of mixed kinds, each kind with its own field count
proc ::block_checks::read_kinds {path counts} {
    set rows {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]
            || ![dict exists $counts [lindex $line 0]]
            || [llength $line] != [dict get $counts [lindex $line 0]]} {
            error "[file tail $path] line $number: cannot parse '$line'"
        }
        lappend rows [list $number {*}$line]
    }
    if {![llength $rows]} {
        error "[file tail $path] holds no rows"
    }
    return $rows
}

# rows of a CSV file that opens with the given header
proc ::block_checks::read_csv {path header} {
    set lines [read_lines $path]
    if {[string trim [lindex $lines 0]] ne $header} {
        error "[file tail $path] does not open with the header '$header'"
    }
    set count [llength [split $header ,]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != $count} {
            error "[file tail $path] line $number: cannot parse '$line'"
        }
        lappend rows [list $number {*}$fields]
    }
    if {![llength $rows]} {
        error "[file tail $path] holds no rows"
    }
    return $rows
}

# master -> pin -> {mA note}
proc ::block_checks::read_currents {path} {
    set table [dict create]
    foreach row [read_table $path 4 1] {
        lassign $row number master pin current note
        number $current "[file tail $path] line $number"
        if {$current < 0} {
            error "[file tail $path] line $number: negative current $current"
        }
        if {[dict exists $table $master $pin]} {
            error "[file tail $path] line $number: $master $pin is listed twice"
        }
        dict set table $master $pin [list $current $note]
    }
    return $table
}

# instance -> {master x0 y0 x1 y1}
proc ::block_checks::read_instances {dir} {
    set path [file join $dir instances.txt]
    set table [dict create]
    foreach row [read_table $path 6] {
        lassign $row number name master x0 y0 x1 y1
        foreach value [list $x0 $y0 $x1 $y1] {
            number $value "instances.txt line $number"
        }
        dict set table $name [list $master $x0 $y0 $x1 $y1]
    }
    return $table
}

# instance -> pin -> net
proc ::block_checks::read_pins {dir} {
    set table [dict create]
    foreach row [read_table [file join $dir pins.txt] 3] {
        lassign $row number instance pin net
        dict set table $instance $pin $net
    }
    return $table
}

# net -> instance -> {master mA} of the loads that one analysis was given
proc ::block_checks::read_loads {path} {
    set table [dict create]
    foreach row [read_table $path 5] {
        lassign $row number net instance master current power
        number $current "[file tail $path] line $number"
        number $power   "[file tail $path] line $number"
        dict set table $net $instance [list $master $current]
    }
    return $table
}

# An analysis is judged only on the loads of the table it is judged against,
# so every load it was given must be that table's figure.
proc ::block_checks::check_loads {loadsFile currents currentsFile} {
    variable load_pct
    set loads [read_loads $loadsFile]
    dict for {net entries} $loads {
        dict for {instance entry} $entries {
            lassign $entry master current
            if {![dict exists $currents $master $net]} {
                error "[file tail $loadsFile] loads $instance ($master) on $net, which [file tail $currentsFile] does not give"
            }
            set figure [lindex [dict get $currents $master $net] 0]
            if {abs($current - $figure) > $load_pct / 100.0 * $figure + 1e-6} {
                error [format "%s gives %s (%s) %.4f mA on %s where %s gives %.4f mA, so the dump was made from another table" \
                           [file tail $loadsFile] $instance $master $current $net [file tail $currentsFile] $figure]
            }
        }
    }
    return $loads
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ::block_checks::limit {layer kind} {
    variable limits
    if {![dict exists $limits $layer]} {
        error "there is no current-density limit for layer $layer"
    }
    lassign [dict get $limits $layer] have value
    if {$have ne $kind} {
        error "layer $layer has a limit per $have, not per $kind"
    }
    return $value
}

# cut layer between two metal layers
proc ::block_checks::cut_between {lower upper} {
    variable stack
    set low  [lsearch -exact $stack $lower]
    set high [lsearch -exact $stack $upper]
    if {$low < 0 || $high < 0} {
        error "layer [expr {$low < 0 ? $lower : $upper}] is not in the layer stack"
    }
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    if {$high - $low != 2} {
        error "$lower and $upper are not neighbouring metals"
    }
    lindex $stack [expr {$low + 1}]
}

# A figure at its limit passes. The relative slack only absorbs the rounding
# of a quotient such as 2.40 mA over 6 cuts.
proc ::block_checks::within {value limit} {
    variable slack
    expr {$value <= $limit * (1.0 + $slack)}
}

proc ::block_checks::item {check pass text args} {
    dict create check $check pass $pass text $text {*}$args
}

proc ::block_checks::point {x y} {
    format "(%.3f,%.3f)" $x $y
}

proc ::block_checks::inside {x y box {margin 0.0}} {
    lassign $box x0 y0 x1 y1
    expr {$x >= $x0 - $margin && $x <= $x1 + $margin
          && $y >= $y0 - $margin && $y <= $y1 + $margin}
}

# ------------------------------------------------------------------------------
# Line nets
# ------------------------------------------------------------------------------

# net -> {mA source} for every net on a line pin named in the current table
proc ::block_checks::line_nets {currents instances pins} {
    variable supply_nets
    set nets [dict create]
    dict for {instance info} $instances {
        set master [lindex $info 0]
        if {![dict exists $currents $master]} {
            continue
        }
        dict for {pin entry} [dict get $currents $master] {
            if {$pin in $supply_nets} {
                continue
            }
            if {![dict exists $pins $instance $pin]} {
                error "pins.txt has no pin $pin of $instance ($master)"
            }
            set net [dict get $pins $instance $pin]
            if {$net eq "-"} {
                error "pin $pin of $instance ($master) is not connected"
            }
            dict lappend found $net [list [lindex $entry 0] $instance/$pin]
        }
    }
    if {![info exists found]} {
        error "no line net: the block has no instance of a master with a line pin"
    }

    # What enters a net at some pins leaves it at the others, so no wire
    # carries more than half the sum of its pins' currents. A net with one
    # listed pin carries that pin's current.
    dict for {net entries} $found {
        set sum 0.0
        set largest 0.0
        foreach entry $entries {
            set sum [expr {$sum + [lindex $entry 0]}]
            set largest [expr {max($largest, [lindex $entry 0])}]
        }
        dict set nets $net [list [expr {max($largest, $sum / 2.0)}] \
                                [join [lmap entry $entries {lindex $entry 1}] {, }]]
    }
    return $nets
}

proc ::block_checks::line_items {dir currentsFile} {
    set currents  [read_currents $currentsFile]
    set instances [read_instances $dir]
    set pins      [read_pins $dir]
    set nets      [line_nets $currents $instances $pins]
    set rows      [read_kinds [file join $dir wires.txt] {net 3 segment 9 via 6}]

    # wiring of each net
    set state [dict create]
    foreach row $rows {
        if {[lindex $row 1] eq "net"} {
            dict set state [lindex $row 2] [lindex $row 3]
        }
    }

    set items {}
    foreach net [lsort [dict keys $nets]] {
        lassign [dict get $nets $net] current source
        if {![dict exists $state $net]} {
            error "wires.txt has no net $net"
        }
        if {[dict get $state $net] ne "routed"} {
            error "net $net is [dict get $state $net]"
        }
        set count 0
        foreach row $rows {
            set kind [lindex $row 1]
            if {$kind eq "net" || [lindex $row 2] ne $net} {
                continue
            }
            set where "wires.txt line [lindex $row 0]"
            if {$kind eq "segment"} {
                lassign $row number kind name layer width length x0 y0 x1 y1
                foreach value [list $width $length $x0 $y0 $x1 $y1] {
                    number $value $where
                }
                if {$width <= 0} {
                    error "$where: segment of width $width"
                }
                set limit   [limit $layer width]
                set density [expr {$current / $width}]
                incr count
                lappend items [item line [within $density $limit] \
                    [format "%s %s %s-%s %.3f um wide, %.2f um: %.3f mA/um, limit %.2f" \
                         $net $layer [point $x0 $y0] [point $x1 $y1] $width $length $density $limit] \
                    net $net layer $layer value $density limit $limit current $current]
            } else {
                lassign $row number kind name layer cuts x y
                foreach value [list $cuts $x $y] {
                    number $value $where
                }
                if {$cuts < 1} {
                    error "$where: via of $cuts cuts"
                }
                set limit   [limit $layer cut]
                set per_cut [expr {$current / $cuts}]
                incr count
                lappend items [item line [within $per_cut $limit] \
                    [format "%s %s at %s, %d cuts: %.3f mA a cut, limit %.2f" \
                         $net $layer [point $x $y] $cuts $per_cut $limit] \
                    net $net layer $layer value $per_cut limit $limit current $current]
            }
        }
        if {!$count} {
            error "net $net has no routed segment"
        }
    }
    return $items
}

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

# net -> list of {layer x0 y0 x1 y1}
proc ::block_checks::read_grid {dir} {
    set shapes [dict create]
    foreach row [read_table [file join $dir grid.txt] 7] {
        lassign $row number kind net layer x0 y0 x1 y1
        if {$kind ne "shape"} {
            error "grid.txt line $number: cannot parse '[lrange $row 1 end]'"
        }
        foreach value [list $x0 $y0 $x1 $y1] {
            number $value "grid.txt line $number"
        }
        dict lappend shapes $net [list $layer $x0 $y0 $x1 $y1]
    }
    return $shapes
}

# layer -> value, from the summary of the dump
proc ::block_checks::read_resistance {dir} {
    set table [dict create]
    foreach row [read_table [file join $dir summary.txt] 2 1] {
        lassign $row number key value
        if {$key ne "resistance"} {
            continue
        }
        if {[llength $value] != 3} {
            error "summary.txt line $number: cannot parse '$value'"
        }
        lassign $value layer ohms unit
        number $ohms "summary.txt line $number"
        dict set table $layer $ohms
    }
    if {![dict size $table]} {
        error "summary.txt holds no layer resistance"
    }
    return $table
}

# key of a connection between two nodes, in 0.1 nm steps
proc ::block_checks::node_pair {layer0 x0 y0 layer1 x1 y1} {
    format "%s %.4f %.4f %s %.4f %.4f" $layer0 $x0 $y0 $layer1 $x1 $y1
}

# node pair -> siemens
proc ::block_checks::read_conductance {dir net} {
    set path [file join $dir ${net}_conductance.txt]
    set table [dict create]
    foreach row [read_table $path 7] {
        lassign $row number layer0 x0 y0 layer1 x1 y1 siemens
        foreach value [list $x0 $y0 $x1 $y1 $siemens] {
            number $value "[file tail $path] line $number"
        }
        dict set table [node_pair $layer0 $x0 $y0 $layer1 $x1 $y1] $siemens
    }
    return $table
}

# Shapes are filed by layer and by a square bin of the plane, so that a point
# is looked up among the few shapes of its bin.
proc ::block_checks::shape_index {shapes {bin 5.0}} {
    set index [dict create]
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        for {set i [expr {int(floor($x0 / $bin))}]} {$i <= int(floor($x1 / $bin))} {incr i} {
            for {set j [expr {int(floor($y0 / $bin))}]} {$j <= int(floor($y1 / $bin))} {incr j} {
                dict lappend index [list $layer $i $j] [list $x0 $y0 $x1 $y1]
            }
        }
    }
    list $bin $index
}

proc ::block_checks::shapes_at {index layer x y} {
    lassign $index bin table
    set key [list $layer [expr {int(floor($x / $bin))}] [expr {int(floor($y / $bin))}]]
    set found {}
    if {[dict exists $table $key]} {
        foreach box [dict get $table $key] {
            if {[inside $x $y $box]} {
                lappend found $box
            }
        }
    }
    return $found
}

# The width of a rail segment is measured across its longer direction, as
# analyze_power_grid does. Where one shape holds both ends the widest such
# shape gives it, because shapes of one net overlap (a followpin and a cell's
# own rail). A segment between nodes that the analysis merged across shapes
# takes the narrower of the widest shapes at its two ends.
proc ::block_checks::segment_width {index layer x0 y0 x1 y1} {
    set along_x [expr {abs($x1 - $x0) > abs($y1 - $y0)}]
    set ends {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        set boxes [shapes_at $index $layer $x $y]
        if {![llength $boxes]} {
            return [list 0.0 none]
        }
        lappend ends $boxes
    }
    set both  0.0
    set widths {}
    foreach boxes $ends other [lreverse $ends] {
        set widest 0.0
        foreach box $boxes {
            lassign $box bx0 by0 bx1 by1
            set across [expr {$along_x ? $by1 - $by0 : $bx1 - $bx0}]
            set widest [expr {max($widest, $across)}]
            if {$box in $other} {
                set both [expr {max($both, $across)}]
            }
        }
        lappend widths $widest
    }
    if {$both > 0} {
        return [list $both shape]
    }
    list [tcl::mathfunc::min {*}$widths] ends
}

proc ::block_checks::rail_items {dir currentsFile} {
    variable limits
    variable supply_nets
    variable rail_masters
    variable near_um
    variable em_header

    set instances  [read_instances $dir]
    set allShapes  [read_grid $dir]
    set resistance [read_resistance $dir]
    check_loads [file join $dir loads_ff.txt] [read_currents $currentsFile] $currentsFile

    # neighbourhoods of the high-current cells
    set zones {}
    foreach name [lsort [dict keys $instances]] {
        set info [dict get $instances $name]
        if {[lindex $info 0] in $rail_masters} {
            lappend zones $name [lrange $info 1 4]
        }
    }

    set items {}
    foreach net $supply_nets {
        if {![dict exists $allShapes $net]} {
            error "grid.txt has no shape of net $net"
        }
        set index       [shape_index [dict get $allShapes $net]]
        set conductance [read_conductance $dir $net]
        set groups [dict create]
        set failed {}

        foreach row [read_csv [file join $dir ${net}_em.csv] $em_header] {
            lassign $row number layer0 x0 y0 layer1 x1 y1 amps
            set where "${net}_em.csv line $number"
            foreach value [list $x0 $y0 $x1 $y1 $amps] {
                number $value $where
            }
            set current [expr {abs($amps) * 1e3}]

            if {$layer0 eq $layer1} {
                if {$x0 == $x1 && $y0 == $y1} {
                    error "$where: segment of no length"
                }
                set layer $layer0
                set limit [limit $layer width]
                lassign [segment_width $index $layer $x0 $y0 $x1 $y1] width source
                if {$width <= 0} {
                    error "$where: no $net shape on $layer holds [point $x0 $y0] or [point $x1 $y1]"
                }
                set value [expr {$current / $width}]
                set text  [format "%s %s %s-%s %.3f um wide%s: %.3f mA/um, limit %.2f" \
                               $net $layer [point $x0 $y0] [point $x1 $y1] $width \
                               [expr {$source eq "ends" ? " (narrower end)" : ""}] $value $limit]
            } else {
                # cuts as the analysis counted them, from its conductance
                set layer [cut_between $layer0 $layer1]
                set limit [limit $layer cut]
                set key   [node_pair $layer0 $x0 $y0 $layer1 $x1 $y1]
                if {![dict exists $conductance $key]} {
                    error "$where: ${net}_conductance.txt has no via $key"
                }
                if {![dict exists $resistance $layer]} {
                    error "summary.txt gives no resistance for $layer"
                }
                set cuts [expr {[dict get $conductance $key] * [dict get $resistance $layer]}]
                if {$cuts < 0.99 || abs($cuts - round($cuts)) > 0.01} {
                    error "$where: the via on $layer comes to [format %.3f $cuts] cuts"
                }
                set cuts  [expr {int(round($cuts))}]
                set value [expr {$current / $cuts}]
                set text  [format "%s %s %s-%s, %d cuts: %.3f mA a cut, limit %.2f" \
                               $net $layer [point $x0 $y0] [point $x1 $y1] $cuts $value $limit]
            }

            # group by the cell it lies under or next to
            set zone ""
            set xm [expr {($x0 + $x1) / 2.0}]
            set ym [expr {($y0 + $y1) / 2.0}]
            foreach {name box} $zones {
                if {[inside $xm $ym $box $near_um]} {
                    set zone $name
                    break
                }
            }
            set key [list $layer $zone]
            if {![dict exists $groups $key]} {
                dict set groups $key [dict create count 0 value -1.0 limit $limit text ""]
            }
            dict set groups $key count [expr {[dict get $groups $key count] + 1}]
            if {$value > [dict get $groups $key value]} {
                dict set groups $key value $value
                dict set groups $key text $text
            }
            if {![within $value $limit]} {
                lappend failed [item rail 0 $text net $net layer $layer zone $zone value $value limit $limit]
            }
        }

        foreach key [lsort [dict keys $groups]] {
            lassign $key layer zone
            set group [dict get $groups $key]
            set place [expr {$zone eq "" ? "elsewhere" : "near $zone"}]
            lappend items [item rail [within [dict get $group value] [dict get $group limit]] \
                [format "%s %s %s: %d %s%s, worst %s" $net $layer $place [dict get $group count] \
                     [expr {[lindex [dict get $limits $layer] 0] eq "cut" ? "via" : "segment"}] \
                     [expr {[dict get $group count] == 1 ? "" : "s"}] [dict get $group text]] \
                net $net layer $layer zone $zone count [dict get $group count] \
                value [dict get $group value] limit [dict get $group limit]]
        }
        lappend items {*}$failed
    }
    return $items
}

# ------------------------------------------------------------------------------
# Grid load
# ------------------------------------------------------------------------------

# nodes of one net's analysis: {kind layer x y volts amps name}
proc ::block_checks::read_nodes {dir net} {
    set nodes {}
    foreach row [read_table [file join $dir ${net}_nodes.txt] 7] {
        lassign $row number kind layer x y volts amps name
        foreach value [list $x $y $volts $amps] {
            number $value "${net}_nodes.txt line $number"
        }
        if {$kind ni {grid iterm source bpin}} {
            error "${net}_nodes.txt line $number: unknown node kind '$kind'"
        }
        lappend nodes [list $kind $layer $x $y $volts $amps $name]
    }
    return $nodes
}

# Every load row must reach the analysis as the current of its instance's
# terminal node, and no other terminal may draw current.
proc ::block_checks::load_items {dir currentsFile} {
    variable supply_nets
    variable load_pct

    set loads [dict create]
    dict for {net entries} [check_loads [file join $dir loads.txt] [read_currents $currentsFile] $currentsFile] {
        dict for {instance entry} $entries {
            dict set loads $net $instance [lindex $entry 1]
        }
    }

    set items {}
    foreach net $supply_nets {
        if {![dict exists $loads $net]} {
            error "loads.txt has no load on $net"
        }
        set drawn [dict create]
        foreach node [read_nodes $dir $net] {
            lassign $node kind layer x y volts amps name
            if {$kind ne "iterm"} {
                continue
            }
            set instance [string range $name 0 [expr {[string last / $name] - 1}]]
            dict set drawn $instance [expr {abs($amps) * 1e3 + \
                ([dict exists $drawn $instance] ? [dict get $drawn $instance] : 0.0)}]
        }

        set set_total 0.0
        set seen_total 0.0
        set count 0
        dict for {instance current} [dict get $loads $net] {
            set seen [expr {[dict exists $drawn $instance] ? [dict get $drawn $instance] : 0.0}]
            set set_total  [expr {$set_total + $current}]
            set seen_total [expr {$seen_total + $seen}]
            incr count
            if {abs($seen - $current) > $load_pct / 100.0 * $current + 1e-6} {
                lappend items [item load 0 [format "%s %s: %.3f mA set, %.3f mA in the analysis" \
                                                $net $instance $current $seen]]
            }
        }
        set other 0.0
        dict for {instance seen} $drawn {
            if {![dict exists $loads $net $instance]} {
                set other [expr {$other + $seen}]
            }
        }
        set pass [expr {abs($seen_total - $set_total) <= $load_pct / 100.0 * $set_total + 1e-6
                        && $other <= 1e-6}]
        lappend items [item load $pass \
            [format "%s: %d instances, %.3f mA set, %.3f mA in the analysis, %.3f mA on other cells (kit standard cells carry no load)" \
                 $net $count $set_total $seen_total $other] \
            net $net value $seen_total limit $set_total]
    }
    return $items
}

# ------------------------------------------------------------------------------
# IR drop
# ------------------------------------------------------------------------------

# largest and smallest grid-node voltage on the pin layer inside an outline
proc ::block_checks::outline_range {nodes box} {
    variable ir_layer
    set low  ""
    set high ""
    foreach node $nodes {
        lassign $node kind layer x y volts
        if {$kind ne "grid" || $layer ne $ir_layer || ![inside $x $y $box]} {
            continue
        }
        if {$low eq "" || $volts < $low} {
            set low $volts
        }
        if {$high eq "" || $volts > $high} {
            set high $volts
        }
    }
    list $low $high
}

proc ::block_checks::ir_items {dir currentsFile} {
    variable ir_net
    variable ir_layer
    variable ir_limit_mv
    variable tail_masters
    variable reference
    variable tail_pin
    variable bias_pin
    variable volt_header

    set instances [read_instances $dir]
    set pins      [read_pins $dir]
    set nodes     [read_nodes $dir $ir_net]

    # instance voltages written by analyze_power_grid
    set terminal [dict create]
    foreach row [read_csv [file join $dir ${ir_net}_voltage.csv] $volt_header] {
        lassign $row number instance term layer x y volts
        number $volts "${ir_net}_voltage.csv line $number"
        dict set terminal $instance $volts
    }

    # references by the net they bias
    set references [dict create]
    dict for {name info} $instances {
        if {[lindex $info 0] eq $reference} {
            if {![dict exists $pins $name $bias_pin]} {
                error "pins.txt has no pin $bias_pin of $name"
            }
            dict lappend references [dict get $pins $name $bias_pin] $name
        }
    }

    set items {}
    foreach name [lsort [dict keys $instances]] {
        set info [dict get $instances $name]
        set master [lindex $info 0]
        if {$master ni $tail_masters} {
            continue
        }
        if {![dict exists $pins $name $tail_pin]} {
            error "pins.txt has no pin $tail_pin of $name"
        }
        set bias [dict get $pins $name $tail_pin]
        if {![dict exists $references $bias]} {
            error "$name ($master): no $reference drives its $tail_pin net $bias"
        }
        set refs [dict get $references $bias]
        if {[llength $refs] != 1} {
            error "$name ($master): $tail_pin net $bias has [llength $refs] references ([join $refs {, }])"
        }
        set ref [lindex $refs 0]

        lassign [outline_range $nodes [lrange $info 1 4]] low high
        if {$high eq ""} {
            error "$name ($master): no $ir_net grid node on $ir_layer inside its outline"
        }
        lassign [outline_range $nodes [lrange [dict get $instances $ref] 1 4]] ref_low ref_high
        if {$ref_low eq ""} {
            error "$ref ($reference): no $ir_net grid node on $ir_layer inside its outline"
        }
        foreach instance [list $name $ref] {
            if {![dict exists $terminal $instance]} {
                error "${ir_net}_voltage.csv has no row of $instance"
            }
        }

        set drop [expr {1e3 * max(abs($high - $ref_low), abs($high - $ref_high))}]
        lappend items [item ir [within $drop $ir_limit_mv] \
            [format "%s (%s) %s at most %.4f mV, %s (%s) %.4f to %.4f mV: difference %.4f mV, limit %.2f (terminal nodes %.4f and %.4f mV)" \
                 $name $master $ir_net [expr {1e3 * $high}] $ref $reference \
                 [expr {1e3 * $ref_low}] [expr {1e3 * $ref_high}] $drop $ir_limit_mv \
                 [expr {1e3 * [dict get $terminal $name]}] [expr {1e3 * [dict get $terminal $ref]}]] \
            instance $name reference $ref value $drop limit $ir_limit_mv]
    }
    if {![llength $items]} {
        error "the block has no tail cell ([join $tail_masters {, }])"
    }
    return $items
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# The loads and the IR drop take the tt table, current density the ff one.
proc ::block_checks::run {dir currentsFile ffFile {pendingFile ""}} {
    variable groups
    set lines {}
    set failed 0
    set total 0
    set checkFailed [dict create]
    set tables [dict create load $currentsFile ir $currentsFile line $ffFile rail $ffFile]

    # currents used, placeholders marked
    foreach {corner path} [list tt $currentsFile ff $ffFile] {
        if {[catch {read_currents $path} currents]} {
            continue
        }
        dict for {master pins} $currents {
            dict for {pin entry} $pins {
                lassign $entry current note
                set mark [expr {[string match -nocase *placeholder* $note] ? "  (placeholder)" : ""}]
                lappend lines [format "note  current  %-2s %-9s %-4s %6.3f mA%s" $corner $master $pin $current $mark]
            }
        }
    }

    # database, supply and layer resistance of the analysis
    if {![catch {read_table [file join $dir summary.txt] 2 1} rows]} {
        foreach row $rows {
            lassign $row number key value
            if {$key in {odb vdd resistance_source}} {
                lappend lines [format "note  %-10s %s" [string map {_source " from"} $key] $value]
            }
        }
    }
    if {![catch {read_resistance $dir} resistance]} {
        dict for {layer ohms} $resistance {
            set cut [expr {[dict exists $::block_checks::limits $layer]
                           && [lindex [dict get $::block_checks::limits $layer] 0] eq "cut"}]
            lappend lines [format "note  resistance %-9s %s ohm %s" $layer $ohms \
                               [expr {$cut ? "a cut" : "a square"}]]
        }
    }

    set crashed {}
    foreach check {load line rail ir} {
        dict set checkFailed $check 0
        if {[catch {${check}_items $dir [dict get $tables $check]} items]} {
            lappend lines [format "FAIL  %-7s %s" $check $items]
            incr failed
            incr total
            dict incr checkFailed $check
            lappend crashed $check
            continue
        }
        foreach entry $items {
            incr total
            if {![dict get $entry pass]} {
                incr failed
                dict incr checkFailed $check
            }
            lappend lines [format "%-4s  %-7s %s" [expr {[dict get $entry pass] ? "pass" : "FAIL"}] \
                               $check [dict get $entry text]]
        }
    }
    if {$pendingFile eq ""} {
        if {$failed} {
            lappend lines "BLOCK CHECKS FAIL ($failed of $total items)"
        } else {
            lappend lines "BLOCK CHECKS PASS ($total items)"
        }
        return [list [expr {$failed > 0}] [join $lines \n]]
    }

    # verdict of each group against the pending list
    if {[catch {pending_keys $pendingFile} pending]} {
        lappend lines "FAIL  pending $pending"
        lappend lines "BLOCK CHECKS FAIL (the pending list cannot be read)"
        return [list 1 [join $lines \n]]
    }
    set worst PASS
    dict for {group checks} $groups {
        set count 0
        set broken {}
        foreach check $checks {
            incr count [dict get $checkFailed $check]
            if {$check in $crashed} {
                lappend broken $check
            }
        }
        set verdict [group_verdict $group $count [expr {"check:$group" in $pending}] [llength $broken]]
        set text [format "%-4s  %-7s check:%s, %d failing items" $verdict group $group $count]
        if {[llength $broken]} {
            append text ", could not run: [join $broken {, }]"
        }
        lappend lines $text
        if {$verdict eq "FAIL" || ($verdict eq "OPEN" && $worst eq "PASS")} {
            set worst $verdict
        }
    }
    lappend lines "BLOCK CHECKS $worst ($failed of $total items fail)"
    list [expr {$worst eq "FAIL"}] [join $lines \n]
}

# A failing group is open while its row stands in the pending list, and a
# passing group whose row still stands there fails, so the row is removed. A
# group with a check that could not run fails, listed or not.
proc ::block_checks::group_verdict {group failing listed {broken 0}} {
    if {$broken} {
        return FAIL
    }
    if {$failing && $listed} {
        return OPEN
    }
    if {$failing || $listed} {
        return FAIL
    }
    return PASS
}

# keys of the pending list's rows
proc ::block_checks::pending_keys {path} {
    set keys {}
    foreach line [read_lines $path] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend keys [lindex [split $line] 0]
    }
    return $keys
}


proc ::block_checks::main {arguments} {
    variable dir
    variable currents
    variable currents_ff
    set pending ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --dir         { set arguments [lassign $arguments dir] }
            --currents    { set arguments [lassign $arguments currents] }
            --currents-ff { set arguments [lassign $arguments currents_ff] }
            --pending     { set arguments [lassign $arguments pending] }
            default {
                puts stderr "usage: block_checks.tcl ?--dir DIR? ?--currents FILE? ?--currents-ff FILE? ?--pending FILE?"
                return 2
            }
        }
    }
    lassign [run $dir $currents $currents_ff $pending] status report
    puts $report
    return $status
}

if {[info exists ::argv0]
    && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::block_checks::main $::argv]
}
