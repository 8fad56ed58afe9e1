#!/usr/bin/env tclsh
# ==============================================================================
# block_checks.tcl  Current density, IR drop and strap stacks of the block
# ==============================================================================

# usage: tclsh flow/block_checks.tcl ?--dir DIR? ?--currents FILE? ?--currents-ff FILE?
#            ?--lef DIR? ?--pending FILE?

namespace eval ::block_checks {
    variable root        [file dirname [file dirname [file normalize [info script]]]]
    variable dir         [file join $root build block_checks]
    variable currents    [file join $root flow currents_tt.txt]
    variable currents_ff [file join $root flow currents_ff.txt]
    variable lef_dir     [file join $root lef]

    # DC limits of the kit. A line in the narrow range carries at most a
    # fixed current in all, a wider line a current per um of width, and a
    # via a current per cut.
    # layer      kind   least  narrow to  mA narrow  mA per um or cut
    variable limits {
        Metal1     width  0.16   0.36       0.36        1.0
        Metal2     width  0.20   0.30       0.60        2.0
        Metal3     width  0.20   0.30       0.60        2.0
        Metal4     width  0.20   0.30       0.60        2.0
        Metal5     width  0.20   0.30       0.60        2.0
        TopMetal1  width  -      -          -          15.0
        TopMetal2  width  -      -          -          16.0
        Via1       cut    -      -          -           0.4
        Via2       cut    -      -          -           0.4
        Via3       cut    -      -          -           0.4
        Via4       cut    -      -          -           0.4
        TopVia1    cut    -      -          -           1.4
        TopVia2    cut    -      -          -          10.0
    }

    # layers from the bottom, each cut layer between its two metals
    variable stack {
        Metal1 Via1 Metal2 Via2 Metal3 Via3 Metal4 Via4 Metal5
        TopVia1 TopMetal1 TopVia2 TopMetal2
    }

    variable supply_nets  {VSS VDD}
    variable ir_limit_mv  2.0
    variable ir_net       VSS
    variable tail_masters {TXDRV_X1 RXAMP C2S RXLATCH RXMSFF}
    variable reference    BIASMIR
    variable tail_pin     TAILB
    variable bias_pin     NB
    variable rail_masters {TXDRV_X1 TERM50}
    variable near_um      3.78
    variable load_pct     0.5
    variable epsilon      1e-4

    # grid model
    variable rail_layer   Metal1
    variable split_um     0.48

    # Cells whose current on a net enters under their sites of that net, by
    # drawing: the CML loads' VDD heads and TERM50's VDD plate lie under the
    # VDD sites. Every other cell draws along its rails.
    variable site_drawn {
        TXDRV_X1  VDD
        RXAMP     VDD
        TERM50    VDD
        RXLATCH   VDD
        RXMSFF    VDD
    }
    variable cg_limit     10000
    variable cg_tolerance 1e-10

    # strap stacks, and those of the supply pieces, which never reach the rail
    variable stack_cuts   {Via1 Via2 Via3 Via4 TopVia1}
    variable piece_cuts   {Via2 Via3 Via4 TopVia1}
    variable orients      {R0 MY}

    # layers on which a piece's current is drawn, the lowest that its column
    # holds a node on
    variable piece_layers {Metal2 Metal3 Metal4 Metal5}

    # checks of each pending row; the grid loads stand under both
    variable groups {
        block_current_density {load line rail stack}
        block_ir_drop         {load ir}
    }

    # solved networks of one run
    variable caching 0
    variable cache   {}
}

source [file join [file dirname [file normalize [info script]]] tables.tcl]

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

# rows of a table of mixed kinds, each kind with its own field count
proc ::block_checks::read_kinds {path counts} {
    set rows {}
    foreach entry [data_lines $path] {
        lassign $entry number line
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

# instance -> {master x0 y0 x1 y1 orient}
proc ::block_checks::read_instances {dir} {
    set path [file join $dir instances.txt]
    set table [dict create]
    foreach row [read_table $path 7] {
        lassign $row number name master x0 y0 x1 y1 orient
        foreach value [list $x0 $y0 $x1 $y1] {
            number $value "instances.txt line $number"
        }
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "instances.txt line $number: $name has an empty outline"
        }
        dict set table $name [list $master $x0 $y0 $x1 $y1 $orient]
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

# {shapes {net -> list of {layer x0 y0 x1 y1}} vias {list of {net layer cuts x0 y0 x1 y1}}
#  pins {net -> list of {layer x0 y0 x1 y1}} cuts {net -> list of {layer x0 y0 x1 y1}}}
proc ::block_checks::read_grid {dir} {
    set shape [dict create]
    set pin   [dict create]
    set cut   [dict create]
    set vias  {}
    foreach row [read_kinds [file join $dir grid.txt] {shape 7 via 8 pin 7 cut 7}] {
        set where "grid.txt line [lindex $row 0]"
        set kind  [lindex $row 1]
        if {$kind in {shape pin cut}} {
            lassign $row number kind net layer x0 y0 x1 y1
            foreach value [list $x0 $y0 $x1 $y1] {
                number $value $where
            }
            dict lappend $kind $net [list $layer $x0 $y0 $x1 $y1]
        } else {
            lassign $row number kind net layer cuts x0 y0 x1 y1
            foreach value [list $cuts $x0 $y0 $x1 $y1] {
                number $value $where
            }
            if {$cuts < 1 || $cuts != int($cuts)} {
                error "$where: a via of $cuts cuts"
            }
            lappend vias [list $net $layer [expr {int($cuts)}] $x0 $y0 $x1 $y1]
        }
    }
    dict create shapes $shape pins $pin cuts $cut vias $vias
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

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ::block_checks::limit_row {layer} {
    variable limits
    foreach {name kind least narrow fixed per} $limits {
        if {$name eq $layer} {
            return [list $kind $least $narrow $fixed $per]
        }
    }
    error "there is no current-density limit for layer $layer"
}

proc ::block_checks::is_cut {layer} {
    expr {[lindex [limit_row $layer] 0] eq "cut"}
}

proc ::block_checks::cut_limit {layer} {
    lassign [limit_row $layer] kind least narrow fixed per
    if {$kind ne "cut"} {
        error "layer $layer has a limit per um of width, not per cut"
    }
    return $per
}

# Figure and limit of a line WIDTH um wide that carries CURRENT mA, as
# {value limit unit}. A line in the narrow range is judged by its current, a
# wider one by its density. A line narrower than the kit allows has a limit
# of 0 mA.
proc ::block_checks::line_limit {layer width current} {
    variable epsilon
    lassign [limit_row $layer] kind least narrow fixed per
    if {$kind ne "width"} {
        error "layer $layer has a limit per cut, not per um of width"
    }
    if {$least ne "-" && $width < $least - $epsilon} {
        return [list $current 0.0 "mA (narrower than $least um)"]
    }
    if {$narrow ne "-" && $width <= $narrow + $epsilon} {
        return [list $current $fixed "mA in all"]
    }
    list [expr {$current / $width}] $per mA/um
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

# The strap-site check is sourced only when a check needs its rail bands and
# site finder, because it sources this file in turn.
proc ::block_checks::load_sites {} {
    variable root
    if {[info commands ::sites::find_sites] eq ""} {
        uplevel #0 [list source [file join $root scripts check_sites.tcl]]
    }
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

            # a supply piece loads its supply net, not a line
            if {$net in $supply_nets} {
                continue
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
    set rows      [read_kinds [file join $dir wires.txt] {net 3 segment 9 via 6 tap 6}]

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
        if {[dict get $state $net] ni {routed special}} {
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
                lassign [line_limit $layer $width $current] value limit unit
                incr count
                lappend items [item line [within $value $limit] \
                    [format "%s %s %s-%s %.3f um wide, %.2f um: %.3f %s, limit %.2f" \
                         $net $layer [point $x0 $y0] [point $x1 $y1] $width $length $value $unit $limit] \
                    net $net layer $layer value $value limit $limit unit $unit current $current]
            } else {
                lassign $row number kind name layer cuts x y
                foreach value [list $cuts $x $y] {
                    number $value $where
                }
                if {$cuts < 1} {
                    error "$where: via of $cuts cuts"
                }
                set limit   [cut_limit $layer]

                # a tap leads only to a receiver's input, which draws no DC current
                if {$kind eq "tap"} {
                    incr count
                    lappend items [item line 1 \
                        [format "%s %s tap at %s, %d cuts: no DC current into a receiver input" \
                             $net $layer [point $x $y] $cuts] \
                        net $net layer $layer value 0.0 limit $limit unit "mA a cut" current 0.0]
                    continue
                }
                set per_cut [expr {$current / $cuts}]
                incr count
                lappend items [item line [within $per_cut $limit] \
                    [format "%s %s at %s, %d cuts: %.3f mA a cut, limit %.2f" \
                         $net $layer [point $x $y] $cuts $per_cut $limit] \
                    net $net layer $layer value $per_cut limit $limit unit "mA a cut" current $current]
            }
        }
        if {!$count} {
            error "net $net has no routed segment"
        }
    }
    return $items
}

# ------------------------------------------------------------------------------
# Grid network
# ------------------------------------------------------------------------------

# key of a node, in 0.1 nm steps
proc ::block_checks::node_key {layer x y} {
    format "%s %.4f %.4f" $layer $x $y
}

# Nodes and branches of one net's grid as the dump gives them, with every
# node of kind source held at 0 V:
# {names layers xs ys held current branches}, each branch {a b siemens}.
proc ::block_checks::read_network {dir net} {
    set nodesFile [file join $dir ${net}_nodes.txt]
    set index  [dict create]
    set names  {}
    set layers {}
    set xs     {}
    set ys     {}
    set held   {}
    foreach row [read_table $nodesFile 4] {
        lassign $row number kind layer x y
        foreach value [list $x $y] {
            number $value "${net}_nodes.txt line $number"
        }
        if {$kind ni {grid source}} {
            error "${net}_nodes.txt line $number: unknown node kind '$kind'"
        }
        set key [node_key $layer $x $y]
        if {![dict exists $index $key]} {
            dict set index $key [llength $names]
            lappend names $key
            lappend layers $layer
            lappend xs $x
            lappend ys $y
            lappend held 0
        }
        if {$kind eq "source"} {
            lset held [dict get $index $key] 1
        }
    }

    set path [file join $dir ${net}_conductance.txt]
    set branches {}
    foreach row [read_table $path 7] {
        lassign $row number layer0 x0 y0 layer1 x1 y1 siemens
        set where "[file tail $path] line $number"
        foreach value [list $x0 $y0 $x1 $y1 $siemens] {
            number $value $where
        }
        if {$siemens <= 0} {
            error "$where: conductance $siemens"
        }
        set ends {}
        foreach key [list [node_key $layer0 $x0 $y0] [node_key $layer1 $x1 $y1]] {
            if {![dict exists $index $key]} {
                error "$where: node $key is not in ${net}_nodes.txt"
            }
            lappend ends [dict get $index $key]
        }
        lappend branches [list {*}$ends $siemens]
    }
    dict create net $net names $names index $index layers $layers xs $xs ys $ys \
        held $held current [lrepeat [llength $names] 0.0] branches $branches
}

proc ::block_checks::add_node {networkName layer x y} {
    upvar 1 $networkName network
    set key [node_key $layer $x $y]
    if {[dict exists $network index $key]} {
        return [dict get $network index $key]
    }
    set node [llength [dict get $network names]]
    dict set network index $key $node
    foreach {field value} [list names $key layers $layer xs $x ys $y held 0 current 0.0] {
        dict lappend network $field $value
    }
    return $node
}

# Rails of every instance on the net, each {instance label y0 y1 x0 x1 amps},
# with the cell's current shared equally among its rails of the net. A cell
# and net of site_drawn draws its current under its sites of that net, one
# rail piece a site column, with the current shared equally among them.
proc ::block_checks::cell_rails {instances currents net} {
    variable site_drawn
    variable lef_dir
    load_sites
    set rails {}
    dict for {name info} $instances {
        lassign $info master x0 y0 x1 y1
        set amps 0.0
        if {[dict exists $currents $master $net]} {
            set amps [expr {[lindex [dict get $currents $master $net] 0] * 1e-3}]
        }
        set bands {}
        foreach {rail pin b1 b2 s1 s2} $::sites::rails {
            if {$pin eq $net} {
                lappend bands [list $rail [::sites::rail_label $rail] [expr {$y0 + $b1}] [expr {$y0 + $b2}]]
            }
        }
        if {[dict exists $site_drawn $master] && $net in [dict get $site_drawn $master]} {
            set pieces {}
            foreach site [master_sites $master] {
                if {[dict get $site pin] ne $net} {
                    continue
                }
                lassign [site_box $site $info] c1 c2
                foreach band $bands {
                    lassign $band rail label low high
                    if {$rail eq [dict get $site rail]} {
                        lappend pieces [list $name "$label site x [format %.3f $c1]" $low $high $c1 $c2]
                    }
                }
            }
            if {![llength $pieces]} {
                error "$name ($master): no $net site to draw its current under"
            }
            foreach piece $pieces {
                lappend rails [list {*}$piece [expr {$amps / [llength $pieces]}]]
            }
            continue
        }
        foreach band $bands {
            lassign $band rail label low high
            lappend rails [list $name $label $low $high $x0 $x1 [expr {$amps / [llength $bands]}]]
        }
    }
    return $rails
}

# sites of a master's committed LEF
proc ::block_checks::master_sites {master} {
    variable lef_dir
    ::sites::find_sites [master_cell [file join $lef_dir $master.lef] $master]
}

# supply pieces of a master's committed LEF
proc ::block_checks::master_pieces {master} {
    variable lef_dir
    ::sites::find_pieces [master_cell [file join $lef_dir $master.lef] $master]
}

# An instance's supply pieces, each {piece net amps} with the net that its
# pin is tied to ("-" for none) and its current in a table ("" where the
# table has no row). A master with no LEF has none.
proc ::block_checks::instance_pieces {name master pins currents} {
    variable lef_dir
    load_sites
    if {![file isfile [file join $lef_dir $master.lef]]} {
        return {}
    }
    set found {}
    foreach piece [master_pieces $master] {
        set pin [dict get $piece pin]
        set net [expr {[dict exists $pins $name $pin] ? [dict get $pins $name $pin] : "-"}]
        set amps ""
        if {[dict exists $currents $master $pin]} {
            set amps [lindex [dict get $currents $master $pin] 0]
        }
        lappend found [list $piece $net $amps]
    }
    return $found
}

# a master's MACRO in a LEF file, as the site check reads it
proc ::block_checks::master_cell {path master} {
    foreach macro [::sites::read_lef $path] {
        if {[dict get $macro name] eq $master} {
            return $macro
        }
    }
    error "$path has no MACRO $master"
}

# whether a branch lies on the rail layer
proc ::block_checks::on_rail_layer {network branch} {
    variable rail_layer
    lassign $branch a b
    set layers [dict get $network layers]
    expr {[lindex $layers $a] eq $rail_layer && [lindex $layers $b] eq $rail_layer}
}

# x span of a branch on the rail layer inside a rail's band and outline, or
# {} where it has none
proc ::block_checks::rail_span {network branch rail} {
    variable epsilon
    lassign $branch a b
    lassign $rail name label low high x0 x1
    set xa [lindex [dict get $network xs] $a]
    set xb [lindex [dict get $network xs] $b]
    foreach node [list $a $b] {
        set y [lindex [dict get $network ys] $node]
        if {$y < $low - $epsilon || $y > $high + $epsilon} {
            return {}
        }
    }
    set from [expr {max(min($xa, $xb), $x0)}]
    set to   [expr {min(max($xa, $xb), $x1)}]
    if {$to - $from <= $epsilon} {
        return {}
    }
    list $from $to
}

# Each cell draws its current along the rail-layer segments under its rails
# of the net, uniformly per um within its outline. The segments are first
# split at the cell's edges and every split_um between them, each piece
# taking the segment's conductance in inverse proportion to its length. Adds
# to the network the current of every node and, for every instance, its rail
# nodes and the current drawn at them.
proc ::block_checks::draw_rails {networkName instances currents} {
    upvar 1 $networkName network
    variable rail_layer
    variable split_um
    variable epsilon
    set net   [dict get $network net]
    set rails [cell_rails $instances $currents $net]

    # split points of every rail segment
    set cuts [dict create]
    set number 0
    foreach branch [dict get $network branches] {
        if {![on_rail_layer $network $branch]} {
            incr number
            continue
        }
        foreach rail $rails {
            if {[rail_span $network $branch $rail] eq {}} {
                continue
            }
            lassign $branch a b
            set xa [lindex [dict get $network xs] $a]
            set xb [lindex [dict get $network xs] $b]
            lassign $rail name label low high x0 x1
            set points [list $x1]
            for {set k 0} {$x0 + $k * $split_um < $x1 - $epsilon} {incr k} {
                lappend points [expr {$x0 + $k * $split_um}]
            }
            foreach x $points {
                if {$x > min($xa, $xb) + $epsilon && $x < max($xa, $xb) - $epsilon} {
                    dict lappend cuts $number [format %.4f $x]
                }
            }
        }
        incr number
    }

    # pieces
    set branches {}
    set number 0
    foreach branch [dict get $network branches] {
        if {![dict exists $cuts $number]} {
            lappend branches $branch
            incr number
            continue
        }
        lassign $branch a b siemens
        set xa [lindex [dict get $network xs] $a]
        set ya [lindex [dict get $network ys] $a]
        set xb [lindex [dict get $network xs] $b]
        set yb [lindex [dict get $network ys] $b]
        set span [expr {abs($xb - $xa)}]
        set order [expr {$xa < $xb ? "-increasing" : "-decreasing"}]
        set previous $a
        set last $xa
        foreach x [lsort -real -unique $order [dict get $cuts $number]] {
            set y [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
            set node [add_node network $rail_layer $x [format %.4f $y]]
            lappend branches [list $previous $node [expr {$siemens * $span / abs($x - $last)}]]
            set previous $node
            set last $x
        }
        lappend branches [list $previous $b [expr {$siemens * $span / abs($xb - $last)}]]
        incr number
    }
    dict set network branches $branches

    # length of every rail's segments, then its current by length
    set lengths [dict create]
    set pieces {}
    foreach branch $branches {
        if {![on_rail_layer $network $branch]} {
            continue
        }
        set number 0
        foreach rail $rails {
            set span [rail_span $network $branch $rail]
            if {$span ne {}} {
                lassign $span from to
                dict set lengths $number [expr {$to - $from + \
                    ([dict exists $lengths $number] ? [dict get $lengths $number] : 0.0)}]
                lappend pieces [list $number {*}[lrange $branch 0 1] [expr {$to - $from}]]
            }
            incr number
        }
    }
    set number 0
    foreach rail $rails {
        lassign $rail name label
        if {![dict exists $lengths $number]} {
            lassign [dict get $instances $name] master
            error "$name ($master): no $net $rail_layer segment under its $label rail"
        }
        incr number
    }
    set current [dict get $network current]
    set nodes [dict create]
    set drawn [dict create]
    foreach piece $pieces {
        lassign $piece number a b length
        lassign [lindex $rails $number] name label low high x0 x1 amps
        set share [expr {$amps * $length / [dict get $lengths $number] / 2.0}]
        foreach node [list $a $b] {
            lset current $node [expr {[lindex $current $node] + $share}]
            dict set nodes $name $node 1
            dict set drawn $name [expr {$share + ([dict exists $drawn $name] ? [dict get $drawn $name] : 0.0)}]
        }
    }
    dict set network current $current
    dict set network rail_nodes [dict map {name members} $nodes {dict keys $members}]
    dict set network drawn $drawn
}

# A supply piece's current enters at the piece, never along the rails: each
# piece of an instance tied to the net draws its row of the table at its
# column's nodes of the lowest of piece_layers that has any within its rows,
# shared equally. Adds the nodes of every instance's pieces and the current
# drawn there.
proc ::block_checks::draw_pieces {networkName instances currents pins} {
    upvar 1 $networkName network
    variable piece_layers
    variable epsilon
    set net     [dict get $network net]
    set layers  [dict get $network layers]
    set xs      [dict get $network xs]
    set ys      [dict get $network ys]
    set current [dict get $network current]
    set drawn   [expr {[dict exists $network drawn] ? [dict get $network drawn] : {}}]
    set nodes   [dict create]
    dict for {name info} $instances {
        set master [lindex $info 0]
        foreach entry [instance_pieces $name $master $pins $currents] {
            lassign $entry piece pieceNet amps
            if {$pieceNet ne $net || $amps eq ""} {
                continue
            }
            lassign [piece_box $piece $info] c1 c2 r1 r2
            set feet {}
            foreach layer $piece_layers {
                set index 0
                foreach nodeLayer $layers x $xs y $ys {
                    if {$nodeLayer eq $layer && $x >= $c1 - $epsilon && $x <= $c2 + $epsilon
                        && $y >= $r1 - $epsilon && $y <= $r2 + $epsilon} {
                        lappend feet $index
                    }
                    incr index
                }
                if {[llength $feet]} {
                    break
                }
            }
            if {![llength $feet]} {
                error [format "%s (%s): no %s node of its piece %s in the column %.3f to %.3f\
                    over y %.3f to %.3f to draw %.4f mA at" $name $master $net \
                    [dict get $piece pin] $c1 $c2 $r1 $r2 $amps]
            }
            set share [expr {$amps * 1e-3 / [llength $feet]}]
            foreach foot $feet {
                lset current $foot [expr {[lindex $current $foot] + $share}]
            }
            dict lappend nodes $name {*}$feet
            dict set drawn $name [expr {$amps * 1e-3 + ([dict exists $drawn $name] ? [dict get $drawn $name] : 0.0)}]
        }
    }
    dict set network current $current
    dict set network piece_nodes $nodes
    dict set network drawn $drawn
}

# The grid analysis joins a site stack's Via1 array to the rail at one node
# at the column's edge, which sends the whole site current along the rail
# inside the column. The cuts stand along the whole column, so each Via1
# branch of a site is spread over the rail nodes within its column, the
# conductance shared equally.
proc ::block_checks::spread_stacks {networkName instances} {
    upvar 1 $networkName network
    variable rail_layer
    variable epsilon
    set net    [dict get $network net]
    set layers [dict get $network layers]
    set xs     [dict get $network xs]
    set ys     [dict get $network ys]

    # site columns of the net and their rail bands
    set columns {}
    dict for {name info} $instances {
        lassign $info master x0 y0
        if {[catch {master_sites $master}]} {
            continue
        }
        foreach site [master_sites $master] {
            if {[dict get $site pin] ne $net} {
                continue
            }
            lassign [site_box $site $info] c1 c2 s1 s2
            lassign [::sites::rail_row [dict get $site rail]] pin b1 b2
            lappend columns [list $c1 $c2 $s1 $s2 \
                [expr {$y0 + double($b1) / $::sites::unitsPerMicron}] \
                [expr {$y0 + double($b2) / $::sites::unitsPerMicron}]]
        }
    }
    if {![llength $columns]} {
        return
    }

    set branches {}
    foreach branch [dict get $network branches] {
        lassign $branch a b siemens
        set pair [list [lindex $layers $a] [lindex $layers $b]]
        if {$pair eq [list $rail_layer Metal2]} {
            set low $a
            set high $b
        } elseif {$pair eq [list Metal2 $rail_layer]} {
            set low $b
            set high $a
        } else {
            lappend branches $branch
            continue
        }
        set hx [lindex $xs $high]
        set hy [lindex $ys $high]
        set home ""
        foreach column $columns {
            lassign $column c1 c2 s1 s2 b1 b2
            if {$hx >= $c1 - $epsilon && $hx <= $c2 + $epsilon && $hy >= $s1 && $hy <= $s2} {
                set home $column
                break
            }
        }
        if {$home eq ""} {
            lappend branches $branch
            continue
        }
        lassign $home c1 c2 s1 s2 b1 b2
        set feet {}
        set index 0
        foreach layer $layers x $xs y $ys {
            if {$layer eq $rail_layer && $x >= $c1 - $epsilon && $x <= $c2 + $epsilon
                && $y >= $b1 - $epsilon && $y <= $b2 + $epsilon} {
                lappend feet $index
            }
            incr index
        }
        if {![llength $feet]} {
            error "$net: no $rail_layer node under the site column [format %.3f $c1] to [format %.3f $c2]"
        }
        foreach foot $feet {
            lappend branches [list $foot $high [expr {$siemens / [llength $feet]}] [llength $feet]]
        }
    }
    dict set network branches $branches
}

# ------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------

proc ::block_checks::dot {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# product of the reduced conductance matrix and a vector
proc ::block_checks::product {diagonal neighbours conductances vector} {
    lmap d $diagonal v $vector others $neighbours values $conductances {
        set sum [expr {$d * $v}]
        foreach j $others g $values {
            set sum [expr {$sum - $g * [lindex $vector $j]}]
        }
        set sum
    }
}

# Conjugate gradient with a diagonal preconditioner, as {solution iterations
# residual}, the residual relative to the right-hand side. Iterations that
# reach the limit first give an iteration count of -1.
proc ::block_checks::conjugate_gradient {diagonal neighbours conductances rhs} {
    variable cg_limit
    variable cg_tolerance
    set norm [expr {sqrt([dot $rhs $rhs])}]
    set x [lrepeat [llength $rhs] 0.0]
    if {$norm == 0.0} {
        return [list $x 0 0.0]
    }
    set r $rhs
    set z [lmap v $r d $diagonal {expr {$v / $d}}]
    set p $z
    set rz [dot $r $z]
    set residual 1.0
    for {set k 1} {$k <= $cg_limit} {incr k} {
        set q [product $diagonal $neighbours $conductances $p]
        set alpha [expr {$rz / [dot $p $q]}]
        set x [lmap v $x w $p {expr {$v + $alpha * $w}}]
        set r [lmap v $r w $q {expr {$v - $alpha * $w}}]
        set residual [expr {sqrt([dot $r $r]) / $norm}]
        if {$residual <= $cg_tolerance} {
            return [list $x $k $residual]
        }
        set z [lmap v $r d $diagonal {expr {$v / $d}}]
        set next [dot $r $z]
        set beta [expr {$next / $rz}]
        set rz $next
        set p [lmap v $z w $p {expr {$v + $beta * $w}}]
    }
    list $x -1 $residual
}

# Node voltages of a network with its currents drawn, "" for a node with no
# path to a source. Free nodes with one or two neighbours are eliminated
# exactly first and restored after the solve, so that the conjugate gradient
# runs on the junctions of the grid only.
proc ::block_checks::solve {networkName} {
    upvar 1 $networkName network
    variable cg_limit
    variable cg_tolerance
    set solving [dict get $network net]
    set count   [llength [dict get $network names]]
    set held    [dict get $network held]
    set current [dict get $network current]
    if {[lsearch -exact $held 1] < 0} {
        error "the $solving network has no source node"
    }

    # neighbours, parallel branches joined
    for {set i 0} {$i < $count} {incr i} {
        set adjacent($i) [dict create]
    }
    foreach branch [dict get $network branches] {
        lassign $branch a b g
        if {$a == $b} {
            continue
        }
        dict set adjacent($a) $b [expr {$g + ([dict exists $adjacent($a) $b] ? [dict get $adjacent($a) $b] : 0.0)}]
        dict set adjacent($b) $a [dict get $adjacent($a) $b]
    }

    # nodes with a path to a source
    set queue {}
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $held $i]} {
            set reached($i) 1
            lappend queue $i
        }
    }
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set i [lindex $queue $head]
        foreach j [dict keys $adjacent($i)] {
            if {![info exists reached($j)]} {
                set reached($j) 1
                lappend queue $j
            }
        }
    }
    set cut_off 0
    for {set i 0} {$i < $count} {incr i} {
        if {[info exists reached($i)]} {
            continue
        }
        if {[lindex $current $i] != 0.0} {
            error "the $solving node [lindex [dict get $network names] $i] draws current but has no path to a source"
        }
        incr cut_off
    }

    # elimination of free nodes with one or two neighbours
    set steps {}
    set queue {}
    for {set i 0} {$i < $count} {incr i} {
        if {[info exists reached($i)] && ![lindex $held $i] && [dict size $adjacent($i)] <= 2} {
            lappend queue $i
        }
    }
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set k [lindex $queue $head]
        if {[info exists gone($k)] || [dict size $adjacent($k)] > 2} {
            continue
        }
        set gone($k) 1
        set ends [dict keys $adjacent($k)]
        set amps [lindex $current $k]
        if {[llength $ends] == 2} {
            lassign $ends a b
            set ga [dict get $adjacent($k) $a]
            set gb [dict get $adjacent($k) $b]
            dict unset adjacent($a) $k
            dict unset adjacent($b) $k
            set g [expr {$ga * $gb / ($ga + $gb)}]
            if {[dict exists $adjacent($a) $b]} {
                set g [expr {$g + [dict get $adjacent($a) $b]}]
            }
            dict set adjacent($a) $b $g
            dict set adjacent($b) $a $g
            lset current $a [expr {[lindex $current $a] + $amps * $ga / ($ga + $gb)}]
            lset current $b [expr {[lindex $current $b] + $amps * $gb / ($ga + $gb)}]
            lappend steps [list $k $amps $a $ga $b $gb]
        } elseif {[llength $ends] == 1} {
            set a [lindex $ends 0]
            set ga [dict get $adjacent($k) $a]
            dict unset adjacent($a) $k
            lset current $a [expr {[lindex $current $a] + $amps}]
            lappend steps [list $k $amps $a $ga]
        } else {
            error "the $solving node [lindex [dict get $network names] $k] lost its path to a source"
        }
        foreach a $ends {
            if {![lindex $held $a] && ![info exists gone($a)] && [dict size $adjacent($a)] <= 2} {
                lappend queue $a
            }
        }
    }

    # reduced system of the remaining free nodes
    set free {}
    for {set i 0} {$i < $count} {incr i} {
        if {[info exists reached($i)] && ![lindex $held $i] && ![info exists gone($i)]} {
            set position($i) [llength $free]
            lappend free $i
        }
    }
    set diagonal {}
    set neighbours {}
    set conductances {}
    set rhs {}
    foreach i $free {
        set d 0.0
        set others {}
        set values {}
        dict for {j g} $adjacent($i) {
            set d [expr {$d + $g}]
            if {[info exists position($j)]} {
                lappend others $position($j)
                lappend values $g
            }
        }
        lappend diagonal $d
        lappend neighbours $others
        lappend conductances $values
        lappend rhs [lindex $current $i]
    }
    lassign [conjugate_gradient $diagonal $neighbours $conductances $rhs] solution iterations residual
    if {$iterations < 0} {
        error [format "the %s solve did not converge in %d iterations (relative residual %.2e, limit %.0e)" \
                   $solving $cg_limit $residual $cg_tolerance]
    }

    # voltages, the eliminated nodes restored in reverse order
    set volts [lrepeat $count ""]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $held $i]} {
            lset volts $i 0.0
        }
    }
    foreach i $free v $solution {
        lset volts $i $v
    }
    foreach step [lreverse $steps] {
        lassign $step k amps a ga b gb
        if {$b eq ""} {
            lset volts $k [expr {[lindex $volts $a] + $amps / $ga}]
        } else {
            lset volts $k [expr {($amps + $ga * [lindex $volts $a] + $gb * [lindex $volts $b]) / ($ga + $gb)}]
        }
    }
    dict set network volts $volts
    dict set network stats [dict create nodes $count eliminated [llength $steps] \
        solved [llength $free] iterations $iterations residual $residual cut_off $cut_off]
}

# One net's network with the cells' currents of a table drawn and solved.
# Within one run of the checks each is solved once.
proc ::block_checks::model {dir net currentsFile} {
    variable caching
    variable cache
    set key [list $dir $net $currentsFile]
    if {$caching && [dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set network [read_network $dir $net]
    set instances [read_instances $dir]
    set currents [read_currents $currentsFile]
    draw_rails network $instances $currents
    draw_pieces network $instances $currents [read_pins $dir]
    spread_stacks network $instances
    solve network
    if {$caching} {
        dict set cache $key $network
    }
    return $network
}

# ------------------------------------------------------------------------------
# Grid load
# ------------------------------------------------------------------------------

# The current of every cell in the table must be drawn along its rails, at
# tt for the IR drop and at ff for the density.
proc ::block_checks::load_items {dir currentsFile ffFile} {
    variable supply_nets
    variable ir_net
    variable load_pct
    set instances [read_instances $dir]
    set pins      [read_pins $dir]
    set solves [list $ir_net tt $currentsFile]
    foreach net $supply_nets {
        lappend solves $net ff $ffFile
    }
    set items {}
    foreach {net corner path} $solves {
        set table   [read_currents $path]

        # cells and pieces the table gives no current
        set set_total 0.0
        set cells 0
        set pieces 0
        dict for {name info} $instances {
            set master [lindex $info 0]
            if {![dict exists $table $master $net]} {
                lappend items [item load 0 \
                    [format "%s at %s: %s (%s) has no row in %s, so its current is not drawn" \
                         $net $corner $name $master [file tail $path]] \
                    net $net corner $corner instance $name]
            } else {
                set set_total [expr {$set_total + [lindex [dict get $table $master $net] 0]}]
                incr cells
            }
            foreach entry [instance_pieces $name $master $pins $table] {
                lassign $entry piece pieceNet amps
                if {$pieceNet ne $net} {
                    continue
                }
                if {$amps eq ""} {
                    lappend items [item load 0 \
                        [format "%s at %s: %s (%s) has no row of its piece %s in %s, so its current\
                            is not drawn" $net $corner $name $master [dict get $piece pin] \
                             [file tail $path]] \
                        net $net corner $corner instance $name]
                } else {
                    set set_total [expr {$set_total + $amps}]
                    incr pieces
                }
            }
        }

        set network [model $dir $net $path]
        set drawn_total 0.0
        dict for {name amps} [dict get $network drawn] {
            set drawn_total [expr {$drawn_total + 1e3 * $amps}]
        }
        set nodes [llength [lsort -unique [concat {*}[dict values [dict get $network rail_nodes]]]]]
        set where "$nodes rail nodes"
        if {$pieces} {
            set feet [llength [lsort -unique [concat {*}[dict values [dict get $network piece_nodes]]]]]
            set where [format "%d rail nodes and %d node%s of %d piece%s" $nodes $feet \
                           [expr {$feet == 1 ? "" : "s"}] $pieces [expr {$pieces == 1 ? "" : "s"}]]
        }
        set stats [dict get $network stats]
        set pass [expr {abs($drawn_total - $set_total) <= $load_pct / 100.0 * $set_total + 1e-6}]
        lappend items [item load $pass \
            [format "%s at %s: %d cells, %.3f mA in %s, %.3f mA drawn at %s; %d nodes, %d eliminated, %d solved by conjugate gradient in %d iterations (relative residual %.1e), %d without a path to a source" \
                 $net $corner $cells $set_total [file tail $path] $drawn_total $where \
                 [dict get $stats nodes] [dict get $stats eliminated] [dict get $stats solved] \
                 [dict get $stats iterations] [dict get $stats residual] [dict get $stats cut_off]] \
            net $net corner $corner value $drawn_total limit $set_total]
    }
    return $items
}

# ------------------------------------------------------------------------------
# Rails and grid vias
# ------------------------------------------------------------------------------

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

# Every branch of the grid at the ff currents: a segment by its width, a via
# by its cuts, which follow from its conductance and the cut resistance.
proc ::block_checks::rail_items {dir currentsFile} {
    variable supply_nets
    variable rail_masters
    variable near_um

    set instances  [read_instances $dir]
    set allShapes  [dict get [read_grid $dir] shapes]
    set resistance [read_resistance $dir]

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
        set index   [shape_index [dict get $allShapes $net]]
        set network [model $dir $net $currentsFile]
        set layers  [dict get $network layers]
        set xs      [dict get $network xs]
        set ys      [dict get $network ys]
        set volts   [dict get $network volts]
        set groups  [dict create]
        set failed  {}

        foreach branch [dict get $network branches] {
            lassign $branch a b siemens
            if {[lindex $volts $a] eq "" || [lindex $volts $b] eq ""} {
                continue
            }
            set current [expr {1e3 * abs($siemens * ([lindex $volts $a] - [lindex $volts $b]))}]
            lassign [list [lindex $layers $a] [lindex $xs $a] [lindex $ys $a]] layer0 x0 y0
            lassign [list [lindex $layers $b] [lindex $xs $b] [lindex $ys $b]] layer1 x1 y1

            if {$layer0 eq $layer1} {
                if {$x0 == $x1 && $y0 == $y1} {
                    error "${net}_conductance.txt: segment of no length at [point $x0 $y0] on $layer0"
                }
                set layer $layer0
                lassign [segment_width $index $layer $x0 $y0 $x1 $y1] width source
                if {$width <= 0} {
                    error "no $net shape on $layer holds [point $x0 $y0] or [point $x1 $y1]"
                }
                lassign [line_limit $layer $width $current] value limit unit
                set text [format "%s %s %s-%s %.3f um wide%s: %.3f %s, limit %.2f" \
                              $net $layer [point $x0 $y0] [point $x1 $y1] $width \
                              [expr {$source eq "ends" ? " (narrower end)" : ""}] $value $unit $limit]
            } else {
                set layer [cut_between $layer0 $layer1]
                set limit [cut_limit $layer]
                if {![dict exists $resistance $layer]} {
                    error "summary.txt gives no resistance for $layer"
                }
                # a site's Via1 spread over its column counts in pieces
                set pieces [expr {[llength $branch] > 3 ? [lindex $branch 3] : 1}]
                set cuts [expr {$siemens * [dict get $resistance $layer] * $pieces}]
                if {$cuts < 0.99 || abs($cuts - round($cuts)) > 0.01} {
                    error "${net}_conductance.txt: the via on $layer at [point $x0 $y0] comes to [format %.3f $cuts] cuts"
                }
                set cuts  [expr {int(round($cuts))}]
                set value [expr {$current * $pieces / $cuts}]
                set unit  "mA a cut"
                set share [expr {$pieces > 1 ? " (one of $pieces pieces of the site's array)" : ""}]
                set text  [format "%s %s %s-%s, %d cuts%s: %.3f mA a cut, limit %.2f" \
                               $net $layer [point $x0 $y0] [point $x1 $y1] $cuts $share $value $limit]
            }

            # group by the cell it lies under or next to, worst by its share of the limit
            set zone ""
            set xm [expr {($x0 + $x1) / 2.0}]
            set ym [expr {($y0 + $y1) / 2.0}]
            foreach {name box} $zones {
                if {[inside $xm $ym $box $near_um]} {
                    set zone $name
                    break
                }
            }
            set share [expr {$limit > 0 ? $value / $limit : Inf}]
            set key [list $layer $zone]
            if {![dict exists $groups $key]} {
                dict set groups $key [dict create count 0 share -1.0 value 0.0 limit $limit text ""]
            }
            dict set groups $key count [expr {[dict get $groups $key count] + 1}]
            if {$share > [dict get $groups $key share]} {
                dict set groups $key share $share
                dict set groups $key value $value
                dict set groups $key limit $limit
                dict set groups $key text $text
            }
            if {![within $value $limit]} {
                lappend failed [item rail 0 $text net $net layer $layer zone $zone value $value limit $limit unit $unit]
            }
        }

        foreach key [lsort [dict keys $groups]] {
            lassign $key layer zone
            set group [dict get $groups $key]
            set place [expr {$zone eq "" ? "elsewhere" : "near $zone"}]
            lappend items [item rail [within [dict get $group value] [dict get $group limit]] \
                [format "%s %s %s: %d %s%s, worst %s" $net $layer $place [dict get $group count] \
                     [expr {[is_cut $layer] ? "via" : "segment"}] \
                     [expr {[dict get $group count] == 1 ? "" : "s"}] [dict get $group text]] \
                net $net layer $layer zone $zone count [dict get $group count] \
                value [dict get $group value] limit [dict get $group limit]]
        }
        lappend items {*}$failed
    }
    return $items
}

# ------------------------------------------------------------------------------
# IR drop
# ------------------------------------------------------------------------------

# lowest and highest voltage among an instance's rail nodes
proc ::block_checks::rail_range {network name} {
    if {![dict exists $network rail_nodes $name]} {
        return {}
    }
    set volts [lmap node [dict get $network rail_nodes $name] {lindex [dict get $network volts] $node}]
    if {"" in $volts} {
        error "$name: a rail node has no path to a source"
    }
    list [tcl::mathfunc::min {*}$volts] [tcl::mathfunc::max {*}$volts] [llength $volts]
}

proc ::block_checks::ir_items {dir currentsFile} {
    variable ir_net
    variable ir_limit_mv
    variable tail_masters
    variable reference
    variable tail_pin
    variable bias_pin

    set instances [read_instances $dir]
    set pins      [read_pins $dir]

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

    set network [model $dir $ir_net $currentsFile]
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

        foreach instance [list $name $ref] {
            if {[rail_range $network $instance] eq {}} {
                error "$instance ([lindex [dict get $instances $instance] 0]): no rail node on $ir_net"
            }
        }
        lassign [rail_range $network $name] low high count
        lassign [rail_range $network $ref] ref_low ref_high ref_count

        set drop [expr {1e3 * max(abs($high - $ref_low), abs($high - $ref_high))}]
        lappend items [item ir [within $drop $ir_limit_mv] \
            [format "%s (%s) %s at most %.4f mV over %d rail nodes, %s (%s) %.4f to %.4f mV over %d: difference %.4f mV, limit %.2f" \
                 $name $master $ir_net [expr {1e3 * $high}] $count $ref $reference \
                 [expr {1e3 * $ref_low}] [expr {1e3 * $ref_high}] $ref_count $drop $ir_limit_mv] \
            instance $name reference $ref value $drop limit $ir_limit_mv]
    }
    if {![llength $items]} {
        error "the block has no tail cell ([join $tail_masters {, }])"
    }
    return $items
}

# ------------------------------------------------------------------------------
# Strap stacks
# ------------------------------------------------------------------------------

# A site's column and the rows of its stack, in block um, for an instance
# placed by its outline and orientation: {x0 x1 y0 y1}.
proc ::block_checks::site_box {site info} {
    lassign $info master x0 y0 x1 y1 orient
    lassign [::sites::rail_row [dict get $site rail]] pin b1 b2 s1 s2
    lassign [dict get $site column] c1 c2
    set c1 [expr {double($c1) / $::sites::unitsPerMicron}]
    set c2 [expr {double($c2) / $::sites::unitsPerMicron}]
    if {$orient eq "MY"} {
        lassign [list [expr {$x1 - $c2}] [expr {$x1 - $c1}]] c1 c2
    } else {
        lassign [list [expr {$x0 + $c1}] [expr {$x0 + $c2}]] c1 c2
    }
    list $c1 $c2 [expr {$y0 + double($s1) / $::sites::unitsPerMicron}] \
        [expr {$y0 + double($s2) / $::sites::unitsPerMicron}]
}

# A piece's column and rows, in block um, for an instance placed by its
# outline and orientation: {x0 x1 y0 y1}.
proc ::block_checks::piece_box {piece info} {
    lassign $info master x0 y0 x1 y1 orient
    lassign [dict get $piece column] c1 c2
    lassign [dict get $piece rows] r1 r2
    set scale [expr {double($::sites::unitsPerMicron)}]
    if {$orient eq "MY"} {
        lassign [list [expr {$x1 - $c2 / $scale}] [expr {$x1 - $c1 / $scale}]] c1 c2
    } else {
        lassign [list [expr {$x0 + $c1 / $scale}] [expr {$x0 + $c2 / $scale}]] c1 c2
    }
    list $c1 $c2 [expr {$y0 + $r1 / $scale}] [expr {$y0 + $r2 / $scale}]
}

# Every strap site of every IBRIC instance must have special-wire cuts of its
# net on each stack layer inside its column, between the midpoints of the
# rails on either side, as the site check counts the cell's own cuts, and
# every supply piece on each of its own. No via of a supply net may lie over
# an IBRIC instance outside its site and piece columns.
proc ::block_checks::stack_items {dir lefDir} {
    variable stack_cuts
    variable piece_cuts
    variable orients
    variable supply_nets
    variable epsilon
    load_sites

    set instances [read_instances $dir]
    set pins      [read_pins $dir]
    set vias      [dict get [read_grid $dir] vias]

    set items {}
    set cells 0
    foreach name [lsort [dict keys $instances]] {
        set info [dict get $instances $name]
        lassign $info master x0 y0 x1 y1 orient
        set path [file join $lefDir $master.lef]
        if {![file isfile $path]} {
            continue
        }
        incr cells
        set cell [master_cell $path $master]
        set width  [expr {double([dict get $cell width]) / $::sites::unitsPerMicron}]
        set height [expr {double([dict get $cell height]) / $::sites::unitsPerMicron}]
        if {abs($x1 - $x0 - $width) > $epsilon || abs($y1 - $y0 - $height) > $epsilon} {
            error [format "%s (%s) is %.3f by %.3f um, its LEF %.3f by %.3f um" \
                       $name $master [expr {$x1 - $x0}] [expr {$y1 - $y0}] $width $height]
        }
        if {$orient ni $orients} {
            lappend items [item stack 0 "$name ($master) in orientation $orient, not [join $orients { or }]" \
                               instance $name]
            continue
        }

        # cuts of each site
        set columns {}
        set used [dict create]
        foreach site [::sites::find_sites $cell] {
            set pin [dict get $site pin]
            if {![dict exists $pins $name $pin]} {
                error "pins.txt has no pin $pin of $name"
            }
            set net [dict get $pins $name $pin]
            lassign [site_box $site $info] c1 c2 r1 r2
            lappend columns [list $net $c1 $c2]
            set counts [dict create]
            foreach layer $stack_cuts {
                dict set counts $layer 0
            }
            set number 0
            foreach via $vias {
                lassign $via vnet layer cuts vx0 vy0 vx1 vy1
                if {$vnet eq $net && [dict exists $counts $layer]
                    && $vx0 >= $c1 - $epsilon && $vx1 <= $c2 + $epsilon && $vy0 < $r2 && $vy1 > $r1} {
                    dict incr counts $layer $cuts
                    dict set used $number 1
                }
                incr number
            }
            set missing {}
            foreach layer $stack_cuts {
                if {![dict get $counts $layer]} {
                    lappend missing $layer
                }
            }
            set text [format "%s (%s) %s site x %s at block x %.3f, column %.3f to %.3f over y %.3f to %.3f: %s" \
                          $name $master [::sites::rail_label [dict get $site rail]] \
                          [::sites::um [dict get $site x]] [expr {($c1 + $c2) / 2.0}] $c1 $c2 $r1 $r2 \
                          [join [lmap layer $stack_cuts {format "%s %d" $layer [dict get $counts $layer]}] {, }]]
            if {[llength $missing]} {
                append text " cuts, none on [join $missing {, }]"
            } else {
                append text " cuts"
            }
            lappend items [item stack [expr {![llength $missing]}] $text \
                               instance $name rail [dict get $site rail] counts $counts]
        }

        # Each supply piece is a column of its own, over the cell's height,
        # with cuts on Via2 to TopVia1 and none on Via1, which would join it
        # to the rail.
        foreach piece [::sites::find_pieces $cell] {
            set pin [dict get $piece pin]
            if {![dict exists $pins $name $pin]} {
                error "pins.txt has no pin $pin of $name"
            }
            set net [dict get $pins $name $pin]
            lassign [piece_box $piece $info] c1 c2
            set where [format "%s (%s) piece %s x %s at block x %.3f, column %.3f to %.3f over y %.3f to %.3f" \
                           $name $master $pin [::sites::um [dict get $piece x]] \
                           [expr {($c1 + $c2) / 2.0}] $c1 $c2 $y0 $y1]
            if {$net eq "-"} {
                lappend items [item stack 0 "$where: tied to no net" instance $name rail piece_$pin]
                continue
            }
            lappend columns [list $net $c1 $c2]
            set counts [dict create Via1 0]
            foreach layer $piece_cuts {
                dict set counts $layer 0
            }
            set number 0
            foreach via $vias {
                lassign $via vnet layer cuts vx0 vy0 vx1 vy1
                if {$vnet eq $net && [dict exists $counts $layer]
                    && $vx0 >= $c1 - $epsilon && $vx1 <= $c2 + $epsilon && $vy0 < $y1 && $vy1 > $y0} {
                    dict incr counts $layer $cuts
                    dict set used $number 1
                }
                incr number
            }
            set missing {}
            foreach layer $piece_cuts {
                if {![dict get $counts $layer]} {
                    lappend missing $layer
                }
            }
            set text "$where, $net: [join [lmap layer [concat Via1 $piece_cuts] {
                format "%s %d" $layer [dict get $counts $layer]
            }] {, }] cuts"
            set problems {}
            if {[llength $missing]} {
                lappend problems "none on [join $missing {, }]"
            }
            if {[dict get $counts Via1]} {
                lappend problems "Via1 onto the rail, where a piece has none"
            }
            if {[llength $problems]} {
                append text ", [join $problems {, }]"
            }
            lappend items [item stack [expr {![llength $problems]}] $text \
                               instance $name rail piece_$pin counts $counts]
        }

        # supply vias over the cell outside its site and piece columns
        set number 0
        foreach via $vias {
            lassign $via vnet layer cuts vx0 vy0 vx1 vy1
            if {$vnet in $supply_nets && ![dict exists $used $number]
                && $vx0 < $x1 && $vx1 > $x0 && $vy0 < $y1 && $vy1 > $y0} {
                set clear 0
                foreach column $columns {
                    lassign $column net c1 c2
                    if {$net eq $vnet && $vx0 >= $c1 - $epsilon && $vx1 <= $c2 + $epsilon} {
                        set clear 1
                    }
                }
                if {!$clear} {
                    lappend items [item stack 0 \
                        [format "%s %s via of %d cuts within %s-%s over %s (%s) outside its %s site and piece columns" \
                             $vnet $layer $cuts [point $vx0 $vy0] [point $vx1 $vy1] $name $master $vnet] \
                        instance $name]
                }
            }
            incr number
        }
    }
    if {!$cells} {
        error "no instance has a master with a LEF in $lefDir"
    }
    return $items
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# The IR drop takes the tt table, current density the ff one, and the grid
# loads both.
proc ::block_checks::run {dir currentsFile ffFile {pendingFile ""} {lefDir ""}} {
    variable groups
    variable caching
    variable cache
    variable lef_dir
    if {$lefDir eq ""} {
        set lefDir $lef_dir
    }
    set lines {}
    set failed 0
    set total 0
    set checkFailed [dict create]
    set arguments [dict create load [list $currentsFile $ffFile] line [list $ffFile] \
                       rail [list $ffFile] ir [list $currentsFile] stack [list $lefDir]]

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
            if {[catch {is_cut $layer} cut]} {
                set cut 0
            }
            lappend lines [format "note  resistance %-9s %s ohm %s" $layer $ohms \
                               [expr {$cut ? "a cut" : "a square"}]]
        }
    }

    set caching 1
    set cache {}
    set crashed {}
    foreach check {load line rail ir stack} {
        dict set checkFailed $check 0
        if {[catch {${check}_items $dir {*}[dict get $arguments $check]} items]} {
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
    set caching 0
    set cache {}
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

proc ::block_checks::main {arguments} {
    variable dir
    variable currents
    variable currents_ff
    variable lef_dir
    set pending ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --dir         { set arguments [lassign $arguments dir] }
            --currents    { set arguments [lassign $arguments currents] }
            --currents-ff { set arguments [lassign $arguments currents_ff] }
            --lef         { set arguments [lassign $arguments lef_dir] }
            --pending     { set arguments [lassign $arguments pending] }
            default {
                puts stderr "usage: block_checks.tcl ?--dir DIR? ?--currents FILE? ?--currents-ff FILE? ?--lef DIR? ?--pending FILE?"
                return 2
            }
        }
    }
    lassign [run $dir $currents $currents_ff $pending $lef_dir] status report
    puts $report
    return $status
}

if {[info exists ::argv0]
    && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::block_checks::main $::argv]
}
