# ==============================================================================
# draw_RXAMP.tcl  Layout of the two-stage CML receive pre-amplifier
# ==============================================================================

source [file join [file dirname [info script]] draw_cml.tcl]

load RXAMP -silent
select top cell
erase *

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

# rppd with its body along x from x to x + l and its width along y from y,
# on the given side. Each head holds one column of contacts over its whole
# width. The VDD head, at the left or right end, gets a Metal1 stub of the
# given width up to the VDD rail. Returns the Metal1 box of the other head,
# whose x is the same on either side.
proc load_h {side x y l w vdd_end stub} {
    set drawn [expr {$side eq "lower" ? $y : $::cml::height - $y - $w}]
    lassign [::draw::rppd_wide $x $drawn $l $w 1] left right

    # stub from the VDD head to the rail
    if {$vdd_end eq "left"} {
        lassign $left hx1 hy1 hx2 hy2
        ::cml::rect $side metal1 [expr {$hx2 - $stub}] [expr {$y + 0.07}] $hx2 3.56
        return $right
    }
    lassign $right hx1 hy1 hx2 hy2
    ::cml::rect $side metal1 $hx1 [expr {$y + 0.07}] [expr {$hx1 + $stub}] 3.56
    return $left
}

# ------------------------------------------------------------------------------
# Chain tokens and strips
# ------------------------------------------------------------------------------

# tokens of tail blocks "T source T VSS"
proc tail_blocks {count source} {
    set tokens {}
    for {set i 0} {$i < $count} {incr i} {
        lappend tokens {TAILB 0.5} $source {TAILB 0.5} VSS
    }
    return $tokens
}

# x of the strips of one net in a chain
proc strips_of {chain net} {
    set xs {}
    foreach entry [dict get $chain strips] {
        lassign $entry snet cx
        if {$snet eq $net} {
            lappend xs $cx
        }
    }
    return $xs
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Each stage has 35 tail fingers (7 units), 18 on the lower side and 17 on
# the upper, and its pair fingers side by side at the end next to the other
# stage, so that the buses between the stages stay short. The first stage
# has 10 pair fingers a side for a lower input offset, the second 6 for less
# load on the first. Each load lies over its stage's tails in the NWell band,
# from its drain bus to a VDD head under a VDD strap site.
set first_x  2.50
set gap      1.60
set groups1  5
set groups2  3
set load_w   1.00
set load1_l  6.47
set load2_l  4.61
set stub     0.60
set load_y   2.23
set bus_y1   2.57
set bus_y2   3.17
set pin_left 3.00
set width    46.08

set tail {TAILB 0.5}

# first stage: tails, then the pairs
set s1_upper [list VSS {*}[tail_blocks 8 ST] $tail ST]
set s1_lower $s1_upper
for {set i 0} {$i < $groups1} {incr i} {
    lappend s1_lower {A 0.13}   SN {A 0.13}   ST
    lappend s1_upper {A_N 0.13} SP {A_N 0.13} ST
}
lappend s1_lower $tail VSS

# second stage: the pairs, then the tails
set s2_lower [list VSS $tail OT]
set s2_upper $s2_lower
for {set i 0} {$i < $groups2} {incr i} {
    lappend s2_lower {SN 0.13} Y   {SN 0.13} OT
    lappend s2_upper {SP 0.13} Y_N {SP 0.13} OT
}
lappend s2_lower $tail VSS {*}[tail_blocks 8 OT]
lappend s2_upper $tail VSS {*}[tail_blocks 7 OT] $tail OT

# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

set a_lo [::cml::chain lower $first_x $s1_lower]
set a_up [::cml::chain upper $first_x $s1_upper]
set s1_end [dict get $a_lo xend]
set second_x [expr {$s1_end + $gap}]
set b_lo [::cml::chain lower $second_x $s2_lower]
set b_up [::cml::chain upper $second_x $s2_upper]
set s2_end [dict get $b_lo xend]

# The first stage's load ends in its bus head just left of the first drain,
# the second's just right of the last drain.
set sn_drains [strips_of $a_lo SN]
set y_drains  [strips_of $b_lo Y]
set load1_x [expr {[lindex $sn_drains 0] - 0.66 - $load1_l}]
set load2_x [expr {[lindex $y_drains end] + 0.66}]
set vdd1_x  [expr {$load1_x - 0.45}]
set vdd2_x  [expr {$load2_x + $load2_l + 0.45}]
if {$vdd2_x > $width - 1.44} {
    error "second VDD site at $vdd2_x lies past the cell's edge"
}

# The bias straps cross the VDD band, so they stand in the gap between the
# stages, clear of every site column.
set strap_x [expr {$s1_end + $gap / 2.0}]
::draw::template $width [expr {$strap_x - 0.40}] [expr {$strap_x + 0.40}]

foreach chain [list $a_lo $a_up $b_lo $b_up] {
    ::cml::wire_vss   $chain
    ::cml::wire_tailb $chain
}

# ------------------------------------------------------------------------------
# Tail nodes: local runs, risers and their joining bus over the VDD rail
# ------------------------------------------------------------------------------

# Each run's riser stands on its strip nearest the other stage, so that the
# bus over the VDD rail stays within the stage's pair fingers, clear of the
# VDD sites over the tails.
::cml::wire_tails $a_lo $a_up ST {SN SP} $s1_end
::cml::wire_tails $b_lo $b_up OT {Y Y_N} $second_x

# ------------------------------------------------------------------------------
# Supply strap sites
# ------------------------------------------------------------------------------

# VDD over each stage's load heads
::draw::site vdd $vdd1_x
::draw::site vdd $vdd2_x

# VSS pairs under each stage, centred on the VSS strip nearest its middle
# that keeps the strap spacing to the VDD sites, so that no column edge
# leaves a Metal1 notch beside a strip
foreach {chain middle} [list \
        $a_lo [expr {($first_x + $s1_end) / 2.0}] \
        $b_lo [expr {($second_x + $s2_end) / 2.0}]] {
    set site_x ""
    foreach cx [strips_of $chain VSS] {
        if {abs($cx - $vdd1_x) < 3.28 || abs($cx - $vdd2_x) < 3.28} {
            continue
        }
        if {$site_x eq "" || abs($cx - $middle) < abs($site_x - $middle)} {
            set site_x $cx
        }
    }
    ::draw::site vss_lower $site_x
    ::draw::site vss_upper $site_x
}

# ------------------------------------------------------------------------------
# First stage: input buses and pins
# ------------------------------------------------------------------------------

# input pins at the left end, over the tails
::cml::wire_inputs $a_lo $a_up $pin_left

# ------------------------------------------------------------------------------
# Drain buses and loads
# ------------------------------------------------------------------------------

# Each drain bus is 0.60 um wide, because it carries the whole tail while
# the input is held. The first stage's bus runs on into the gap and drops
# onto the second stage's gate bus at y 1.86.
set drop_x [expr {$s1_end + 0.50}]
foreach {side chain net} [list lower $a_lo SN upper $a_up SP lower $b_lo Y upper $b_up Y_N] {
    set xs [::cml::wire_drains $chain $net 2.87]
    foreach x $xs {
        ::cml::via1 $side $x 2.87
    }
    if {$net in {SN SP}} {
        set head [load_h $side $load1_x $load_y $load1_l $load_w left $stub]
        set x1 [lindex $head 0]
        set x2 [expr {$drop_x + 0.13}]
    } else {
        set head [load_h $side $load2_x $load_y $load2_l $load_w right $stub]
        set x1 [expr {[lindex $xs 0] - 0.25}]
        set x2 [lindex $head 2]
    }
    ::cml::rect $side metal1 $x1 $bus_y1 $x2 $bus_y2
}

foreach side {lower upper} {
    ::cml::rect $side metal1 [expr {$drop_x - 0.13}] 1.86 [expr {$drop_x + 0.13}] $bus_y1
}

# ------------------------------------------------------------------------------
# Second stage: gate buses and output pins
# ------------------------------------------------------------------------------

# Each output pin stands on the last drain riser of its side.
foreach {side chain net} [list lower $b_lo SN upper $b_up SP] {
    set xs [::cml::wire_gates $chain $net]
    ::cml::rect $side metal1 [expr {$drop_x - 0.13}] 1.86 [expr {[lindex $xs end] + 0.30}] 2.12
}
foreach {side chain net} [list lower $b_lo Y upper $b_up Y_N] {
    set pin_x($net) [lindex [strips_of $chain $net] end]
    ::cml::m2 $side $pin_x($net) 2.87 $pin_x($net) 3.19
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

::draw::pin A   metal2 [expr {$pin_left - 0.10}]   2.44 [expr {$pin_left + 0.10}]   3.34 1
::draw::pin A_N metal2 [expr {$pin_left - 0.10}]   4.22 [expr {$pin_left + 0.10}]   5.12 2
::draw::pin Y   metal2 [expr {$pin_x(Y) - 0.10}]   2.44 [expr {$pin_x(Y) + 0.10}]   3.34 3
::draw::pin Y_N metal2 [expr {$pin_x(Y_N) - 0.10}] 4.22 [expr {$pin_x(Y_N) + 0.10}] 5.12 4
::draw::template_ports $width 5 6 7 8

property GENERATOR "scripts/draw_RXAMP.tcl"
::draw::report_drc
save [file join [::draw::out_dir] RXAMP.mag]
quit -noprompt
