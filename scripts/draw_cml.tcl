# ==============================================================================
# draw_cml.tcl  Finger chains and their wiring for CML cells
# ==============================================================================

source [file join [file dirname [info script]] draw_lib.tcl]

namespace eval ::cml {
    variable height 7.56
    variable width  0.8
    variable strip  0.38
}

# ------------------------------------------------------------------------------
# Mirror about the VDD rail
# ------------------------------------------------------------------------------

# y on the given side: lower as drawn, upper mirrored about the cell's centre
proc ::cml::y {side y} {
    variable height
    if {$side eq "lower"} {
        return $y
    }
    return [expr {$height - $y}]
}

proc ::cml::rect {side layer x1 y1 x2 y2} {
    set ya [y $side $y1]
    set yb [y $side $y2]
    ::draw::rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

proc ::cml::via1 {side x y} {
    ::draw::via1_at $x [y $side $y]
}

proc ::cml::via2 {side x y} {
    ::draw::via2_at $x [y $side $y]
}

# Metal2 wire between two points on one axis
proc ::cml::m2 {side x1 y1 x2 y2} {
    ::draw::m2 $x1 [y $side $y1] $x2 [y $side $y2]
}

# ------------------------------------------------------------------------------
# Finger chain
# ------------------------------------------------------------------------------

# A chain alternates strip nets and fingers, starting and ending with a strip:
# {VSS {TAILB 0.5} OT {PN 0.13} Y ...}. Each finger is a gate net and length.
# Channels run from y 0.48 to 1.28 on the lower side and are mirrored on the
# upper side; the gates of neighbouring fingers on one net share a poly bar
# 0.12 past the channel, except across a strip whose net is in breaks or
# whose token ends in "!" (VSS!, a break at that strip alone). Returns a
# dict: strips (net and centre of each), groups (gate net, bar x1 and x2,
# contact x) and the chain's right end.
proc ::cml::chain {side x0 tokens {breaks {}}} {
    variable width
    variable strip
    set ylow  0.48
    set yhigh [expr {$ylow + $width}]

    # finger positions
    set strips {}
    set fingers {}
    set cut {}
    set x $x0
    set first 1
    foreach token $tokens {
        if {[llength $token] == 1} {
            set net [string trimright $token !]
            lappend cut [expr {$net ne $token || $net in $breaks}]
            lappend strips [list $net [expr {$x - $strip / 2.0}]]
        } else {
            lassign $token net l
            lappend fingers [list $net $x [expr {$x + $l}]]
            set x [expr {$x + $l + $strip}]
        }
    }
    set xend [expr {$x - $strip}]

    # diffusion
    rect $side ndiff [expr {$x0 - 0.34}] $ylow [expr {$xend + 0.34}] $yhigh

    # channels and gate extensions
    foreach finger $fingers {
        lassign $finger net gx1 gx2
        rect $side nmos $gx1 $ylow $gx2 $yhigh
        rect $side poly $gx1 [expr {$ylow - 0.18}] $gx2 $ylow
        rect $side poly $gx1 $yhigh $gx2 [expr {$yhigh + 0.12}]
    }

    # source and drain strips
    foreach entry $strips {
        lassign $entry net cx
        rect $side ndiffc [expr {$cx - 0.08}] [expr {$ylow + 0.07}] [expr {$cx + 0.08}] [expr {$yhigh - 0.07}]
        rect $side metal1 [expr {$cx - 0.13}] [expr {$ylow + 0.07}] [expr {$cx + 0.13}] [expr {$yhigh - 0.07}]
    }

    # gate groups and their bars
    set groups {}
    set index 0
    while {$index < [llength $fingers]} {
        set net [lindex $fingers $index 0]
        set last $index
        while {$last + 1 < [llength $fingers] && [lindex $fingers [expr {$last + 1}] 0] eq $net
               && ![lindex $cut [expr {$last + 1}]]} {
            incr last
        }
        set bx1 [lindex $fingers $index 1]
        set bx2 [lindex $fingers $last 2]

        # contact on an inner VSS strip nearest the centre, else the centre
        set centre [expr {($bx1 + $bx2) / 2.0}]
        set cx $centre
        set best ""
        for {set s [expr {$index + 1}]} {$s <= $last} {incr s} {
            lassign [lindex $strips $s] snet sx
            if {$snet eq "VSS" && ($best eq "" || abs($sx - $centre) < abs($best - $centre))} {
                set best $sx
            }
        }
        if {$best ne ""} {
            set cx $best
        }
        set bx1 [expr {min($bx1, $cx - 0.15)}]
        set bx2 [expr {max($bx2, $cx + 0.15)}]
        set by1 [expr {$yhigh + 0.12}]
        rect $side poly $bx1 $by1 $bx2 [expr {$by1 + 0.30}]
        rect $side polycont [expr {$cx - 0.08}] [expr {$by1 + 0.07}] [expr {$cx + 0.08}] [expr {$by1 + 0.23}]
        rect $side metal1 [expr {$cx - 0.30}] [expr {$by1 + 0.02}] [expr {$cx + 0.30}] [expr {$by1 + 0.28}]
        lappend groups [list $net $bx1 $bx2 $cx]
        set index [expr {$last + 1}]
    }
    return [dict create strips $strips groups $groups xend $xend side $side]
}

# Tokens of a chain of tail fingers on TAILB with two-finger pair groups on
# the gate net spread among them: pair blocks "T OT P D P OT T VSS", tail
# blocks "T OT T VSS" between them, and one lone tail at the end when the tail
# count is odd. Starts on VSS.
proc ::cml::tokens {tails groups gate drain {source OT}} {
    set tail [list TAILB 0.5]
    set pair [list $gate 0.13]
    set blocks [expr {($tails - 2 * $groups) / 2}]
    set odd    [expr {($tails - 2 * $groups) % 2}]
    if {$blocks < 0} {
        error "$tails tails cannot hold $groups pair groups"
    }
    set tokens [list VSS]
    for {set g 0} {$g < $groups} {incr g} {
        set share [expr {($blocks * ($g + 1)) / $groups - ($blocks * $g) / $groups}]
        set before [expr {$share / 2}]
        for {set b 0} {$b < $before} {incr b} {
            lappend tokens $tail $source $tail VSS
        }
        lappend tokens $tail $source $pair $drain $pair $source $tail VSS
        for {set b $before} {$b < $share} {incr b} {
            lappend tokens $tail $source $tail VSS
        }
    }
    if {$odd} {
        lappend tokens $tail $source
    }
    return $tokens
}

# Tokens of a run of tail fingers on TAILB, each two around a VSS strip and
# between source strips: "S T VSS T S ...". Ends on the source, and starts
# on it too unless the count is odd, when a lone finger from a VSS strip
# leads: "VSS T S T VSS T S ...".
proc ::cml::tail_run {count source} {
    set tokens [list $source]
    if {$count % 2} {
        set tokens [list VSS [list TAILB 0.5] $source]
    }
    for {set i 0} {$i < $count / 2} {incr i} {
        lappend tokens [list TAILB 0.5] VSS [list TAILB 0.5] $source
    }
    return $tokens
}

# Tokens of a run of pair fingers, each two around a drain strip and between
# source strips: "S P D P S ...". Starts and ends on the source.
proc ::cml::pair_run {count gate drain source} {
    if {$count % 2} {
        error "a pair run needs an even finger count, not $count"
    }
    set tokens [list $source]
    for {set i 0} {$i < $count / 2} {incr i} {
        lappend tokens [list $gate 0.13] $drain [list $gate 0.13] $source
    }
    return $tokens
}

# Tokens of a run of fingers of one gate and length between strips that
# alternate from first to second: "F G S G F ...". Strips of the net named
# by cut end in "!", so that the gate groups break there.
proc ::cml::alt_run {count gate length first second {cut ""}} {
    set tokens {}
    for {set i 0} {$i <= $count} {incr i} {
        set net [expr {$i % 2 ? $second : $first}]
        lappend tokens [expr {$net eq $cut ? "$net!" : $net}]
        if {$i < $count} {
            lappend tokens [list $gate $length]
        }
    }
    return $tokens
}

# two runs joined on their shared end strip
proc ::cml::join_runs {first second} {
    set end   [string trimright [lindex $first end] !]
    set start [string trimright [lindex $second 0] !]
    if {$end ne $start} {
        error "runs end on $end and start on $start"
    }
    return [concat $first [lrange $second 1 end]]
}

# ------------------------------------------------------------------------------
# Wiring of a chain
# ------------------------------------------------------------------------------

# VSS strips down (up) to the rail
proc ::cml::wire_vss {chain} {
    set side [dict get $chain side]
    foreach entry [dict get $chain strips] {
        lassign $entry net cx
        if {$net eq "VSS"} {
            rect $side metal1 [expr {$cx - 0.13}] 0.0 [expr {$cx + 0.13}] 0.55
        }
    }
}

# tail gates to the TAILB track through a Metal2 pad 0.26 um wide, the
# least width that gives the pad Metal2's minimum area
proc ::cml::wire_tailb {chain} {
    set side [dict get $chain side]
    foreach group [dict get $chain groups] {
        lassign $group net bx1 bx2 cx
        if {$net eq "TAILB"} {
            via1 $side $cx 1.55
            via2 $side $cx 1.26
            rect $side metal2 [expr {$cx - 0.13}] 1.11 [expr {$cx + 0.13}] 1.70
        }
    }
}

# gate bars of the named net up (down) to a Metal1 bus from 1.86 to 2.12
proc ::cml::wire_gates {chain net} {
    set side [dict get $chain side]
    set xs {}
    foreach group [dict get $chain groups] {
        lassign $group gnet bx1 bx2 cx
        if {$gnet eq $net} {
            rect $side metal1 [expr {$cx - 0.13}] 1.68 [expr {$cx + 0.13}] 1.86
            lappend xs $cx
        }
    }
    if {![llength $xs]} {
        error "no gate on $net"
    }
    return $xs
}

# Source strips of one net joined by Metal2 runs that stop at any strip of
# another net that is wired on Metal2 (a drain); returns the x of the strip
# of each run where a riser may start, the first or the one nearest x near.
proc ::cml::wire_local {chain net stops {near ""}} {
    set side [dict get $chain side]
    set runs {}
    set run {}
    foreach entry [dict get $chain strips] {
        lassign $entry snet cx
        if {$snet eq $net} {
            lappend run $cx
        } elseif {$snet in $stops && [llength $run]} {
            lappend runs $run
            set run {}
        }
    }
    if {[llength $run]} {
        lappend runs $run
    }
    set starts {}
    foreach run $runs {
        foreach cx $run {
            via1 $side $cx 0.70
        }
        if {[llength $run] > 1} {
            m2 $side [lindex $run 0] 0.70 [lindex $run end] 0.70
        }
        set start [lindex $run 0]
        if {$near ne ""} {
            foreach cx $run {
                if {abs($cx - $near) < abs($start - $near)} {
                    set start $cx
                }
            }
        }
        lappend starts $start
    }
    return $starts
}

# drain strips of one net up (down) on Metal2 to y; returns their x
proc ::cml::wire_drains {chain net ytop} {
    risers $chain $net 1.06 $ytop
}

# Tail-node runs of the two sides of a stage, a riser from each run on the
# lower side to its image on the upper side, on the run's first strip or the
# one nearest x near, and a Metal2 bus over the VDD rail joining the risers
proc ::cml::wire_tails {lower upper net drains {near ""}} {
    set lows [wire_local $lower $net $drains $near]
    set ups  [wire_local $upper $net $drains $near]
    if {$lows ne $ups} {
        error "tail-node runs of $net differ between the sides"
    }
    foreach x $lows {
        m2 lower $x 0.70 $x 6.86
    }
    m2 lower [lindex $lows 0] 3.78 [lindex $lows end] 3.78
}

# input gate buses of a first stage on both sides, each from a Metal2 pin
# column at x to 0.30 um short of the chain's end
proc ::cml::wire_inputs {lower upper x} {
    foreach {chain net} [list $lower A $upper A_N] {
        set side [dict get $chain side]
        wire_gates $chain $net
        rect $side metal1 [expr {$x - 0.15}] 1.86 [expr {[dict get $chain xend] - 0.30}] 2.12
        via1 $side $x 1.99
        m2   $side $x 1.99 $x 3.19
    }
}

# Strips of a net between x1 and x2, each up (down) on Metal2 from a via1
# at yvia to ytop; returns their x
proc ::cml::risers {chain net yvia ytop {x1 -1e9} {x2 1e9}} {
    set side [dict get $chain side]
    set xs {}
    foreach entry [dict get $chain strips] {
        lassign $entry snet cx
        if {$snet eq $net && $cx >= $x1 && $cx <= $x2} {
            via1 $side $cx $yvia
            m2 $side $cx $yvia $cx $ytop
            lappend xs $cx
        }
    }
    return $xs
}

# Strips of a net between x1 and x2, each down (up) through a via1 and a
# via2 at y 0.70 with a Metal2 pad to the cell's edge; returns their x
proc ::cml::drain_stacks {chain net {x1 -1e9} {x2 1e9}} {
    set side [dict get $chain side]
    set xs {}
    foreach entry [dict get $chain strips] {
        lassign $entry snet cx
        if {$snet eq $net && $cx >= $x1 && $cx <= $x2} {
            via1 $side $cx 0.70
            via2 $side $cx 0.70
            rect $side metal2 [expr {$cx - 0.10}] 0.13 [expr {$cx + 0.10}] 0.85
            lappend xs $cx
        }
    }
    if {![llength $xs]} {
        error "no drain on $net"
    }
    return $xs
}

# Metal3 band from y 0.13 to 0.92 and Metal2 band from 0.13 to 0.50 along
# the cell's edge, from x1 to x2
proc ::cml::edge_bands {side x1 x2} {
    rect $side metal3 $x1 0.13 $x2 0.92
    rect $side metal2 $x1 0.13 $x2 0.50
}

# Drain strips of a net between from and to down (up) onto edge bands that
# reach from the first drain to x2 or, if x2 is empty, to the last drain;
# returns the drains' x.
proc ::cml::drains_down {chain net {x2 ""} {from -1e9} {to 1e9}} {
    set xs [drain_stacks $chain $net $from $to]
    if {$x2 eq ""} {
        set x2 [expr {[lindex $xs end] + 0.10}]
    }
    edge_bands [dict get $chain side] [expr {[lindex $xs 0] - 0.10}] $x2
    return $xs
}
