#!/usr/bin/env tclsh
# ==============================================================================
# neighbour.tcl  Cell rail current beside an ideal neighbour stack
# ==============================================================================

# usage: tclsh flow/neighbour.tcl CELL NET|PIECE ?--lef FILE? ?--mag FILE? ?--currents FILE?

namespace eval ::neighbour {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # cut layers of a site's stack from the rail up
    variable cut_layers   {Via1 Via2 Via3 Via4 TopVia1}
    variable rail_layer   Metal1
    variable epsilon      1e-6
    variable conservation 1e-9
    variable tie          1e-9

    # cells read in this run, by their LEF and layout paths
    variable cells [dict create]
}

source [file join $::neighbour::root flow block_dump.tcl]
source [file join $::neighbour::root scripts check_sites.tcl]

# ==============================================================================
# Inputs
# ==============================================================================

proc ::neighbour::um {units} {
    expr {double($units) / $::sites::unitsPerMicron}
}

proc ::neighbour::ohms {layer} {
    if {![dict exists $::block_dump::resistance $layer]} {
        error "the resistance table of flow/block_dump.tcl has no $layer"
    }
    dict get $::block_dump::resistance $layer
}

# number of TopVia1 cuts that the block draws on a Metal5 pad from y LOW to
# HIGH um
proc ::neighbour::top_cuts {low high} {
    llength [::sites::top_rows $low $high]
}

# MACRO NAME of a LEF and the cuts of its layout, read once a run
proc ::neighbour::read_cell {name lefPath magPath} {
    variable cells
    set key [list $name $lefPath $magPath]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    if {![file isfile $lefPath]} {
        error "no LEF of $name: there is no file $lefPath"
    }
    if {[catch {::sites::read_lef $lefPath} macros]} {
        error "$lefPath: $macros"
    }
    set cell ""
    foreach macro $macros {
        if {[dict get $macro name] eq $name} {
            set cell $macro
        }
    }
    if {$cell eq ""} {
        error "$lefPath has no MACRO $name"
    }
    if {![file isfile $magPath]} {
        error "no layout of $name: there is no file $magPath"
    }
    if {[catch {::sites::read_layout $magPath [dict get $cell width] [dict get $cell height]} cuts]} {
        error "$magPath: $cuts"
    }
    dict set cells $key [list $cell $cuts]
    return [list $cell $cuts]
}

# mA of a master's pin in a current table
proc ::neighbour::read_amps {path name net} {
    if {[catch {::block_checks::read_currents $path} table]} {
        error "$path: $table"
    }
    if {![dict exists $table $name $net]} {
        error "$path has no row of $name $net"
    }
    lindex [dict get $table $name $net] 0
}

# Full-width Metal1 rails of a supply pin, one a band of the site check,
# each {rail y1 y2} in um
proc ::neighbour::rails_of {cell net} {
    variable rail_layer
    set name   [dict get $cell name]
    set width  [dict get $cell width]
    set shapes [::sites::shapes_of [::sites::pin_shapes $cell] $net $rail_layer]
    set rails {}
    foreach {rail pin b1 b2 s1 s2} $::sites::rails {
        if {$pin ne $net} {
            continue
        }
        set low  [::sites::units $b1]
        set high [::sites::units $b2]
        set found {}
        foreach rect $shapes {
            lassign $rect x1 y1 x2 y2
            if {$x1 == 0 && $x2 == $width && $y1 >= $low && $y2 <= $high} {
                lappend found $rect
            }
        }
        if {[llength $found] != 1} {
            error [format "MACRO %s PIN %s has %d full-width %s RECTs in y %.2f to %.2f, not one" \
                       $name $net [llength $found] $rail_layer $b1 $b2]
        }
        lassign [lindex $found 0] x1 y1 x2 y2
        lappend rails [list $rail [um $y1] [um $y2]]
    }
    if {![llength $rails]} {
        error "$net is not a supply pin of the site check"
    }
    return $rails
}

# Sites of a net with their columns in um and cut counts from Via1 to TopVia1
proc ::neighbour::stacks_of {cell cuts net} {
    set stacks {}
    foreach site [::sites::find_sites $cell] {
        if {[dict get $site pin] ne $net} {
            continue
        }
        lassign [dict get $site column] c1 c2
        lassign [dict get $site rect] px1 py1 px2 py2
        set counts [::sites::site_counts $cell $cuts $site]
        lappend counts [top_cuts [um $py1] [um $py2]]
        lappend stacks [dict create rail [dict get $site rail] x [um [dict get $site x]] \
            c1 [um $c1] c2 [um $c2] counts $counts]
    }
    return $stacks
}

# Series resistance of a stack's cut layers from LOWEST on, "" when a layer
# has no cut
proc ::neighbour::stack_ohms {counts {lowest 0}} {
    variable cut_layers
    set sum 0.0
    foreach layer [lrange $cut_layers $lowest end] count [lrange $counts $lowest end] {
        if {$count < 1} {
            return ""
        }
        set sum [expr {$sum + [ohms $layer] / $count}]
    }
    return $sum
}

# The cell's current as the block checks draw it: a master and net of
# site_drawn under its sites of the net, shared equally, every other along
# its rails, shared equally. Pieces {rail x1 x2 mA}.
proc ::neighbour::pieces_of {name net amps rails stacks width} {
    set pieces {}
    if {[dict exists $::block_checks::site_drawn $name]
        && $net in [dict get $::block_checks::site_drawn $name]} {
        if {![llength $stacks]} {
            error "$name is drawn under its $net sites and has none"
        }
        foreach site $stacks {
            lappend pieces [list [dict get $site rail] [dict get $site c1] [dict get $site c2] \
                [expr {double($amps) / [llength $stacks]}]]
        }
        return $pieces
    }
    foreach rail $rails {
        lappend pieces [list [lindex $rail 0] 0.0 $width [expr {double($amps) / [llength $rails]}]]
    }
    return $pieces
}

# ==============================================================================
# Network
# ==============================================================================

# Node voltages (mV) of a conductance network with the nodes of HELD at 0 V.
# BRANCHES are {a b siemens}, CURRENTS the mA drawn at each node. The free
# nodes are eliminated in order on sparse rows.
proc ::neighbour::solve {count branches currents held} {
    set free {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i ni $held} {
            set position($i) [llength $free]
            lappend free $i
        }
    }
    set size [llength $free]
    for {set k 0} {$k < $size} {incr k} {
        set row($k) [dict create $k 0.0]
    }
    set rhs [lmap i $free {lindex $currents $i}]

    # matrix
    foreach branch $branches {
        lassign $branch a b g
        foreach {p q} [list $a $b $b $a] {
            if {![info exists position($p)]} {
                continue
            }
            set r $position($p)
            dict set row($r) $r [expr {[dict get $row($r) $r] + $g}]
            if {[info exists position($q)]} {
                set c $position($q)
                set old [expr {[dict exists $row($r) $c] ? [dict get $row($r) $c] : 0.0}]
                dict set row($r) $c [expr {$old - $g}]
            }
        }
    }

    # elimination
    for {set k 0} {$k < $size} {incr k} {
        set pivot [dict get $row($k) $k]
        if {$pivot <= 0.0} {
            error "node [lindex $free $k] of the network has no path to a held node"
        }
        dict for {i a} $row($k) {
            if {$i <= $k} {
                continue
            }
            set factor [expr {$a / $pivot}]
            dict for {j b} $row($k) {
                if {$j <= $k} {
                    continue
                }
                set old [expr {[dict exists $row($i) $j] ? [dict get $row($i) $j] : 0.0}]
                dict set row($i) $j [expr {$old - $factor * $b}]
            }
            lset rhs $i [expr {[lindex $rhs $i] - $factor * [lindex $rhs $k]}]
        }
    }

    # back substitution
    set solution [lrepeat $size 0.0]
    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $rhs $k]
        dict for {j a} $row($k) {
            if {$j > $k} {
                set sum [expr {$sum - $a * [lindex $solution $j]}]
            }
        }
        lset solution $k [expr {$sum / [dict get $row($k) $k]}]
    }
    set volts [lrepeat $count 0.0]
    foreach i $free value $solution {
        lset volts $i $value
    }
    return $volts
}

# One rail of LENGTH um, WIDTH um wide, held at 0 V at both ends, with its
# PIECES {x1 x2 mA} drawn uniformly along it and its STACKS. A stack's Via1
# conductance is shared equally among the rail nodes of its column, and its
# upper cut layers join in series to 0 V at its top.
proc ::neighbour::solve_rail {length width pieces stacks} {
    variable rail_layer
    variable epsilon
    variable conservation
    set sheet [ohms $rail_layer]
    set split $::block_checks::split_um

    # nodes
    set points [list 0.0 $length]
    for {set k 1} {$k * $split < $length - $epsilon} {incr k} {
        lappend points [expr {$k * $split}]
    }
    foreach piece $pieces {
        lappend points {*}[lrange $piece 0 1]
    }
    foreach site $stacks {
        lappend points [dict get $site c1] [dict get $site c2]
    }
    set xs {}
    foreach x [lsort -real -unique [lmap x $points {format %.4f $x}]] {
        if {$x < -$epsilon || $x > $length + $epsilon} {
            error "x $x lies off the rail, 0 to $length um"
        }
        lappend xs [expr {double($x)}]
    }
    set last [expr {[llength $xs] - 1}]

    # segments and drawn current
    set branches {}
    set currents [lrepeat [llength $xs] 0.0]
    for {set i 0} {$i < $last} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs [expr {$i + 1}]]
        lappend branches [list $i [expr {$i + 1}] [expr {$width / ($sheet * ($xb - $xa))}]]
        foreach piece $pieces {
            lassign $piece x1 x2 amps
            if {$xa >= $x1 - $epsilon && $xb <= $x2 + $epsilon} {
                set share [expr {$amps * ($xb - $xa) / ($x2 - $x1) / 2.0}]
                foreach node [list $i [expr {$i + 1}]] {
                    lset currents $node [expr {[lindex $currents $node] + $share}]
                }
            }
        }
    }
    set segments [llength $branches]

    # stacks
    set tops {}
    set node [llength $xs]
    foreach site $stacks {
        set counts [dict get $site counts]
        set upper  [stack_ohms $counts 1]

        # a stack without a cut on some layer stays out of the network
        if {[lindex $counts 0] < 1 || $upper eq ""} {
            lappend tops ""
            continue
        }
        set feet {}
        foreach x $xs {
            if {$x >= [dict get $site c1] - $epsilon && $x <= [dict get $site c2] + $epsilon} {
                lappend feet [lsearch -exact -real $xs $x]
            }
        }
        set g [expr {[lindex $counts 0] / [ohms Via1] / [llength $feet]}]
        foreach foot $feet {
            lappend branches [list $foot $node $g]
        }
        lappend tops [list $node $upper]
        lappend currents 0.0
        incr node
    }
    set ground $node
    lappend currents 0.0
    foreach top $tops {
        if {$top ne ""} {
            lassign $top index upper
            lappend branches [list $index $ground [expr {1.0 / $upper}]]
        }
    }
    set volts [solve [incr node] $branches $currents [list 0 $last $ground]]

    # outflows
    set flows [lrepeat $node 0.0]
    foreach branch $branches {
        lassign $branch a b g
        set amps [expr {$g * ([lindex $volts $a] - [lindex $volts $b])}]
        lset flows $b [expr {[lindex $flows $b] + $amps}]
        lset flows $a [expr {[lindex $flows $a] - $amps}]
    }
    set left  [expr {[lindex $currents 0] + [lindex $flows 0]}]
    set right [expr {[lindex $currents $last] + [lindex $flows $last]}]
    set through {}
    foreach top $tops {
        if {$top eq ""} {
            lappend through 0.0
        } else {
            lassign $top index upper
            lappend through [expr {[lindex $volts $index] / $upper}]
        }
    }
    set drawn 0.0
    foreach piece $pieces {
        set drawn [expr {$drawn + [lindex $piece 2]}]
    }
    set leaving [expr {$left + $right}]
    foreach amps $through {
        set leaving [expr {$leaving + $amps}]
    }
    if {abs($leaving - $drawn) > $conservation * max(1.0, $drawn)} {
        error [format "the rail's solve loses current: %.9f mA drawn, %.9f mA leaving" $drawn $leaving]
    }

    set list {}
    for {set i 0} {$i < $segments} {incr i} {
        lassign [lindex $branches $i] a b g
        lappend list [list [lindex $xs $a] [lindex $xs $b] \
            [expr {abs($g * ([lindex $volts $a] - [lindex $volts $b]))}]]
    }
    dict create xs $xs volts [lrange $volts 0 $last] left $left right $right \
        stacks $through segments $list
}

# ==============================================================================
# Judgement
# ==============================================================================

# figure over limit, infinite where the limit is 0
proc ::neighbour::ratio {value limit} {
    if {$limit > 0} {
        return [expr {double($value) / $limit}]
    }
    expr {$value > 0 ? Inf : 0.0}
}

# Entry of a list of dicts with the largest value over its limit. Of two
# entries within rounding of each other the first is kept, so that two rails
# of one drawing report the lower.
proc ::neighbour::worst {entries} {
    variable tie
    set best ""
    set top  -1.0
    foreach entry $entries {
        set r [ratio [dict get $entry value] [dict get $entry limit]]
        if {$best eq "" || $r > $top * (1.0 + $tie)} {
            set best $entry
            set top  $r
        }
    }
    return $best
}

proc ::neighbour::within {entry} {
    ::block_checks::within [dict get $entry value] [dict get $entry limit]
}

proc ::neighbour::share {amps total} {
    expr {$total > 0 ? 100.0 * $amps / $total : 0.0}
}

# ==============================================================================
# Model
# ==============================================================================

# Every figure of one cell and supply net. OPTIONS may give lef, mag and
# currents paths.
proc ::neighbour::analyse {name net {options {}}} {
    variable root
    variable cut_layers
    variable rail_layer
    if {$net ni {VDD VSS}} {
        error "$net is not a supply net, VDD or VSS"
    }
    set paths [dict create \
        lef      [file join $root lef $name.lef] \
        mag      [file join $root mag $name.mag] \
        currents [file join $root flow currents_ff.txt]]
    set paths [dict merge $paths $options]

    set amps [read_amps [dict get $paths currents] $name $net]
    lassign [read_cell $name [dict get $paths lef] [dict get $paths mag]] cell cuts
    if {$net ni [dict get $cell pins]} {
        error "[dict get $paths lef]: MACRO $name has no PIN $net"
    }
    set width  [um [dict get $cell width]]
    set rails  [rails_of $cell $net]
    set stacks [stacks_of $cell $cuts $net]
    set pieces [pieces_of $name $net $amps $rails $stacks $width]
    set siteDrawn [expr {[dict exists $::block_checks::site_drawn $name]
                         && $net in [dict get $::block_checks::site_drawn $name]}]

    set results  {}
    set cutsList {}
    foreach rail $rails {
        lassign $rail key y1 y2
        set railWidth [expr {$y2 - $y1}]
        set mine   [lmap piece $pieces {
            expr {[lindex $piece 0] eq $key ? [lrange $piece 1 end] : [continue]}
        }]
        set onRail [lmap site $stacks {
            expr {[dict get $site rail] eq $key ? $site : [continue]}
        }]
        set solved [solve_rail $width $railWidth $mine $onRail]
        set label  [::sites::rail_label $key]

        # segments
        set segments {}
        foreach segment [dict get $solved segments] {
            lassign $segment xa xb current
            lassign [::block_checks::line_limit $rail_layer $railWidth $current] value limit unit
            lappend segments [dict create rail $label x1 $xa x2 $xb amps $current \
                value $value limit $limit unit $unit]
        }

        # stacks and their cuts
        set through {}
        foreach site $onRail stackAmps [dict get $solved stacks] {
            set counts [dict get $site counts]
            set perCut {}
            foreach layer $cut_layers count $counts {
                if {$count < 1} {
                    continue
                }
                set entry [dict create site [format "%s x %.3f" $label [dict get $site x]] \
                    layer $layer value [expr {$stackAmps / $count}] limit [::block_checks::cut_limit $layer]]
                lappend perCut $entry
                lappend cutsList $entry
            }
            lappend through [dict create site $site amps $stackAmps ohms [stack_ohms $counts] cuts $perCut]
        }
        lappend results [dict create rail $key label $label y1 $y1 y2 $y2 width $railWidth \
            left [dict get $solved left] right [dict get $solved right] stacks $through \
            segments $segments nodes [llength [dict get $solved xs]] \
            drop [tcl::mathfunc::max {*}[dict get $solved volts]]]
    }

    set allSegments {}
    foreach result $results {
        lappend allSegments {*}[dict get $result segments]
    }
    set overSegments [llength [lmap entry $allSegments {expr {[within $entry] ? [continue] : 1}}]]
    set overCuts     [llength [lmap entry $cutsList {expr {[within $entry] ? [continue] : 1}}]]
    dict create cell $name net $net amps $amps paths $paths width $width site_drawn $siteDrawn \
        pieces $pieces rails $results worst_segment [worst $allSegments] worst_cut [worst $cutsList] \
        over_segments $overSegments over_cuts $overCuts segment_count [llength $allSegments] \
        cut_count [llength $cutsList] pass [expr {$overSegments == 0 && $overCuts == 0}]
}

# ==============================================================================
# Supply pieces
# ==============================================================================

# Every figure of one cell's supply piece. The piece has no Via1 onto the
# rail, so its stack from Via2 to TopVia1 carries its whole current and the
# rail none of it. OPTIONS may give lef, mag and currents paths.
proc ::neighbour::analyse_piece {name pin {options {}}} {
    variable root
    variable cut_layers
    set paths [dict create \
        lef      [file join $root lef $name.lef] \
        mag      [file join $root mag $name.mag] \
        currents [file join $root flow currents_ff.txt]]
    set paths [dict merge $paths $options]

    lassign [read_cell $name [dict get $paths lef] [dict get $paths mag]] cell cuts
    set piece ""
    foreach candidate [::sites::find_pieces $cell] {
        if {[dict get $candidate pin] eq $pin} {
            set piece $candidate
        }
    }
    if {$piece eq ""} {
        error "[dict get $paths lef]: MACRO $name has no supply piece $pin"
    }
    set amps [read_amps [dict get $paths currents] $name $pin]

    # stack from Via2 up, the Via1 place held at no cut
    set counts [list 0 {*}[::sites::piece_counts $cell $cuts $piece] [::sites::piece_top_count $piece]]
    set ohms   [stack_ohms $counts 1]
    set onRail [llength [::sites::piece_rail_cuts $cell $cuts $piece]]
    set label  [format "piece %s x %.3f" $pin [um [dict get $piece x]]]
    set cutsList {}
    foreach layer [lrange $cut_layers 1 end] count [lrange $counts 1 end] {
        set limit [::block_checks::cut_limit $layer]
        if {$count < 1} {
            lappend cutsList [dict create site $label layer $layer count 0 value $amps limit 0.0]
        } else {
            lappend cutsList [dict create site $label layer $layer count $count \
                value [expr {double($amps) / $count}] limit $limit]
        }
    }
    set overCuts [llength [lmap entry $cutsList {expr {[within $entry] ? [continue] : 1}}]]
    lassign [dict get $piece column] c1 c2
    dict create kind piece cell $name net $pin rail [dict get $piece rail] amps $amps \
        paths $paths x [um [dict get $piece x]] c1 [um $c1] c2 [um $c2] counts $counts \
        ohms $ohms drop [expr {$ohms eq "" ? "" : $amps * $ohms}] rail_cuts $onRail \
        cuts $cutsList worst_cut [worst $cutsList] over_cuts $overCuts \
        cut_count [llength $cutsList] pass [expr {$overCuts == 0 && $onRail == 0}]
}

proc ::neighbour::report_piece {result} {
    set paths [dict get $result paths]
    set lines {}
    lappend lines [format "%s %s at ff: %.4f mA from %s, drawn at its piece; LEF %s, layout %s" \
        [dict get $result cell] [dict get $result net] [dict get $result amps] \
        [dict get $paths currents] [dict get $paths lef] [dict get $paths mag]]
    lappend lines [format "piece x %.3f, column %.3f to %.3f um, tied to %s, cuts\
        Via2/Via3/Via4/TopVia1 at %.1f/%.1f/%.1f/%.1f ohm" \
        [dict get $result x] [dict get $result c1] [dict get $result c2] [dict get $result rail] \
        {*}[lmap layer [lrange $::neighbour::cut_layers 1 end] {ohms $layer}]]
    set ohms [dict get $result ohms]
    if {$ohms eq ""} {
        set stack "open"
    } else {
        set stack [format "%.3f ohm, %.3f mV at ff" $ohms [dict get $result drop]]
    }
    lappend lines [format "  stack %-14s %s" [join [lrange [dict get $result counts] 1 end] /] $stack]
    lappend lines [format "  Via1 cuts onto the %s rail within the column: %d" \
        [dict get $result rail] [dict get $result rail_cuts]]
    foreach entry [dict get $result cuts] {
        if {[dict get $entry count] < 1} {
            lappend lines [format "  %-7s no cut, %.3f mA  FAIL" [dict get $entry layer] [dict get $entry value]]
            continue
        }
        lappend lines [format "  %-7s %.3f mA a cut against %s mA  %s" [dict get $entry layer] \
            [dict get $entry value] [dict get $entry limit] [verdict [within $entry]]]
    }
    lappend lines [summary $result]
    join $lines \n
}

# ==============================================================================
# Report
# ==============================================================================

proc ::neighbour::verdict {pass} {
    expr {$pass ? "pass" : "FAIL"}
}

proc ::neighbour::segment_text {entry} {
    format "%s x %.3f to %.3f, %.3f mA, %s against %s %s" [dict get $entry rail] \
        [dict get $entry x1] [dict get $entry x2] [dict get $entry amps] \
        [expr {[dict get $entry unit] eq "mA/um" ? [format "%.3f mA/um" [dict get $entry value]] \
                   : [format "%.3f mA" [dict get $entry value]]}] \
        [dict get $entry limit] [dict get $entry unit]
}

proc ::neighbour::cut_text {entry} {
    format "%s %s, %.3f mA a cut against %s mA" [dict get $entry site] [dict get $entry layer] \
        [dict get $entry value] [dict get $entry limit]
}

proc ::neighbour::summary {result} {
    set word [expr {[dict get $result pass] ? "PASS" : "FAIL"}]
    if {[dict exists $result kind] && [dict get $result kind] eq "piece"} {
        set text [format "NEIGHBOUR %s %s %s (%d of %d cuts over the limit" [dict get $result cell] \
                      [dict get $result net] $word [dict get $result over_cuts] [dict get $result cut_count]]
        if {[dict get $result rail_cuts]} {
            append text [format ", %d Via1 cuts onto the rail" [dict get $result rail_cuts]]
        }
        return "$text)"
    }
    format "NEIGHBOUR %s %s %s (%d of %d segments over the limit, %d of %d cuts over the limit)" \
        [dict get $result cell] [dict get $result net] $word \
        [dict get $result over_segments] [dict get $result segment_count] \
        [dict get $result over_cuts] [dict get $result cut_count]
}

proc ::neighbour::report {result} {
    set total [dict get $result amps]
    set paths [dict get $result paths]
    set lines {}
    if {[dict get $result site_drawn]} {
        set how "under its [dict get $result net] sites"
    } else {
        set how "along its [dict get $result net] rails"
    }
    lappend lines [format "%s %s at ff: %.4f mA from %s, drawn %s; LEF %s, layout %s" \
        [dict get $result cell] [dict get $result net] $total [dict get $paths currents] $how \
        [dict get $paths lef] [dict get $paths mag]]
    lappend lines [format "ideal neighbour stacks at x 0 and %.3f um, %s %.3f ohm a square,\
        cuts Via1/Via2/Via3/Via4/TopVia1 at %.1f/%.1f/%.1f/%.1f/%.1f ohm" \
        [dict get $result width] $::neighbour::rail_layer [ohms $::neighbour::rail_layer] \
        {*}[lmap layer $::neighbour::cut_layers {ohms $layer}]]
    foreach rail [dict get $result rails] {
        lappend lines [format "  rail %-9s y %.3f to %.3f (%.3f um wide), %d nodes, drop at most %.3f mV" \
            [dict get $rail label] [dict get $rail y1] [dict get $rail y2] [dict get $rail width] \
            [dict get $rail nodes] [dict get $rail drop]]
        foreach side {left right} x [list 0.0 [dict get $result width]] {
            set amps [dict get $rail $side]
            lappend lines [format "    %-50s %8.4f mA %6.1f %%" \
                [format "%-5s edge x %7.3f" $side $x] $amps [share $amps $total]]
        }
        foreach entry [dict get $rail stacks] {
            set site [dict get $entry site]
            set ohms [dict get $entry ohms]
            set amps [dict get $entry amps]
            if {$ohms eq ""} {
                set ohms "open"
            } else {
                set ohms [format "%.3f ohm" $ohms]
            }
            lappend lines [format "    %-50s %8.4f mA %6.1f %%" \
                [format "stack x %7.3f, cuts %-14s %11s" [dict get $site x] \
                     [join [dict get $site counts] /] $ohms] $amps [share $amps $total]]
        }
    }
    set segment [dict get $result worst_segment]
    lappend lines "  worst segment  [segment_text $segment]  [verdict [within $segment]]"
    set cut [dict get $result worst_cut]
    if {$cut eq ""} {
        lappend lines "  worst cut      none, the net has no site"
    } else {
        lappend lines "  worst cut      [cut_text $cut]  [verdict [within $cut]]"
    }
    lappend lines [summary $result]
    join $lines \n
}

# ==============================================================================
# Run
# ==============================================================================

proc ::neighbour::main {arguments} {
    set usage "usage: neighbour.tcl CELL NET|PIECE ?--lef FILE? ?--mag FILE? ?--currents FILE?"
    set options [dict create]
    set words {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {[regexp {^--(lef|mag|currents)$} $argument -> option]} {
            if {![llength $arguments]} {
                puts stderr $usage
                return 2
            }
            set arguments [lassign $arguments value]
            dict set options $option $value
        } elseif {[string match -* $argument]} {
            puts stderr $usage
            return 2
        } else {
            lappend words $argument
        }
    }
    if {[llength $words] != 2} {
        puts stderr $usage
        return 2
    }
    lassign $words name net
    set kind [expr {$net in {VDD VSS} ? "" : "_piece"}]
    if {[catch {analyse$kind $name $net $options} result]} {
        puts "NEIGHBOUR $name $net FAIL (cannot run: [lindex [split $result \n] 0])"
        return 1
    }
    puts [report$kind $result]
    expr {![dict get $result pass]}
}

if {[info exists ::argv0]
    && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::neighbour::main $::argv]
}
