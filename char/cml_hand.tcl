# ==============================================================================
# cml_hand.tcl  Hand checks of the CML benches' reported figures
# ==============================================================================

# usage: tclsh char/cml_hand.tcl ?--spec DIR? ?--corner tt|ss|all?  (default tt)

namespace eval ::cml_hand {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable spec      [file join $root build signoff ibric spec]
    variable swing_pct 5.0
    variable idd_pct   10.0
    variable delay_ps  1.0
    variable share_pct 5.0

    # tail units of each bench's cell, each fed at the unit current; a latch
    # draws one of its two tails at a time, RXLATCH its 6-unit track tail and
    # RXMSFF with CLK high the master's 6-unit hold tail and the slave's
    # 6-unit track tail
    variable units {txdrv_x1 66 rxamp 14 c2s 3 rxlatch 6 rxmsff 12}

    # RXLATCH's load at tt: 260 ohm a square and 35 ohm um a head
    variable sheet_ohm 260.0
    variable head_ohm_um 35.0
    variable load_um {1.0 3.58}
}
source [file join $::cml_hand::root char cml_post.tcl]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# figures of one bench run in signoff's spec folder
proc ::cml_hand::figures {bench corner names} {
    variable spec
    set dir [file join $spec $bench $corner]
    if {![file isdirectory $dir]} {
        error "cml_hand: there is no run of $bench at $corner in $spec"
    }
    ::cml_post::read_log [file join $dir run.log] $names
}

# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

proc ::cml_hand::compare {measured hand tolerance} {
    foreach value [list $measured $hand] {
        if {![::energy::is_number $value]} {
            error "cml_hand: '$value' is not a number"
        }
    }
    if {$hand == 0} {
        error "cml_hand: the hand value is zero"
    }
    set diff [expr {100.0 * ($measured - $hand) / $hand}]
    dict create measured $measured hand $hand diff_pct $diff flagged [expr {abs($diff) > $tolerance}]
}

# The settled line swing is the line current times one leg, less the small
# current of the off device, and has the sign of the input.
proc ::cml_hand::swing {static_mv static_in_mv line_ua leg_ohm} {
    variable swing_pct
    set result [compare [expr {abs($static_mv)}] [expr {$line_ua * $leg_ohm * 1e-3}] $swing_pct]
    if {$static_mv * $static_in_mv <= 0} {
        dict set result flagged 1
        dict set result sense wrong
    } else {
        dict set result sense right
    }
    return $result
}

# typical rppd value of a width and length in um
proc ::cml_hand::rppd_ohm {width length} {
    variable sheet_ohm
    variable head_ohm_um
    foreach value [list $width $length] {
        if {![::energy::is_number $value] || $value <= 0} {
            error "cml_hand: rppd size '$value' is not a positive number of um"
        }
    }
    expr {$sheet_ohm * $length / $width + 2.0 * $head_ohm_um / $width}
}

# The latch's settled swing, transparent with the input held, is its one
# running tail's current times a load.
proc ::cml_hand::latch_swing {static_mv static_in_mv idd_ua} {
    variable load_um
    swing $static_mv $static_in_mv $idd_ua [rppd_ohm {*}$load_um]
}

# static supply current against the sum of the tails
proc ::cml_hand::idd {idd_ua units iunit_ua} {
    variable idd_pct
    compare $idd_ua [expr {$units * $iunit_ua}] $idd_pct
}

# first crossing of a level (zero unless given) in one direction (rise, fall
# or any) after a time, linearly interpolated
proc ::cml_hand::crossing {table index after direction {level 0.0}} {
    set times  [::energy::column $table 0]
    set values [lmap value [::energy::column $table $index] {expr {$value - $level}}]
    set count  [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 <= $after} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set rises [expr {$v0 < 0 && $v1 >= 0}]
        set falls [expr {$v0 > 0 && $v1 <= 0}]
        if {($direction eq "rise" && $rises) || ($direction eq "fall" && $falls)
            || ($direction eq "any" && ($rises || $falls))} {
            set t0 [lindex $times [expr {$i - 1}]]
            return [expr {$t0 + (0.0 - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    set through [expr {$level == 0 ? "zero" : "$level V"}]
    error "cml_hand: column $index does not $direction through $through after $after s"
}

# delays on the deck's two edges, taken again from its wrdata output: the
# input's crossing and the output's next crossing of its level in either
# direction (VDD/2 for a CMOS output)
proc ::cml_hand::delays {table t0 tb {level 0.0}} {
    set result {}
    foreach {edge bit} {fall 6.5 rise 12.5} {
        set after [expr {$t0 + $bit * $tb}]
        set in  [crossing $table 1 $after $edge]
        set out [crossing $table 2 $after any $level]
        dict set result $edge [expr {($out - $in) * 1e12}]
    }
    return $result
}

proc ::cml_hand::delay {deck wrdata} {
    variable delay_ps
    set result {}
    set flagged 0
    foreach edge {fall rise} {
        set a [dict get $deck $edge]
        set b [dict get $wrdata $edge]
        set bad [expr {abs($a - $b) > $delay_ps}]
        dict set result $edge [dict create deck $a wrdata $b flagged $bad]
        set flagged [expr {$flagged || $bad}]
    }
    dict set result flagged $flagged
    return $result
}

# A CMOS output's mid-bit levels are the rails, so its share of VDD is 100 %.
proc ::cml_hand::share {swing_pct} {
    variable share_pct
    compare $swing_pct 100.0 $share_pct
}

# ------------------------------------------------------------------------------
# Checks on signoff's runs
# ------------------------------------------------------------------------------

proc ::cml_hand::check_swing {corner} {
    set run [figures txdrv_x1 $corner {static_mv static_in_mv line_ua}]
    set leg [figures term50 $corner {r_p_ohm r_n_ohm}]
    set ohm [expr {([dict get $leg r_p_ohm] + [dict get $leg r_n_ohm]) / 2.0}]
    swing [dict get $run static_mv] [dict get $run static_in_mv] [dict get $run line_ua] $ohm
}

proc ::cml_hand::check_latch_swing {corner} {
    set run [figures rxlatch $corner {static_mv static_in_mv idd_ua}]
    latch_swing [dict get $run static_mv] [dict get $run static_in_mv] [dict get $run idd_ua]
}

proc ::cml_hand::check_idd {bench corner} {
    variable units
    set run  [figures $bench $corner {idd_ua}]
    set bias [figures biasmir $corner {iunit_ua}]
    idd [dict get $run idd_ua] [dict get $units $bench] [dict get $bias iunit_ua]
}

proc ::cml_hand::check_delay {bench corner} {
    variable spec
    set names {fall_ps rise_ps tstart_ns bit_ps prbs7_lead_bits}
    if {$bench in $::cml_post::cmos} {
        lappend names vdd_v
    }
    set run [figures $bench $corner $names]
    set tb  [expr {[dict get $run bit_ps] * 1e-12}]
    set t0  [expr {[dict get $run tstart_ns] * 1e-9 + [dict get $run prbs7_lead_bits] * $tb}]
    set level [expr {[dict exists $run vdd_v] ? [dict get $run vdd_v] / 2.0 : 0.0}]
    set table [::energy::read_wrdata [file join $spec $bench $corner delay.txt]]
    delay [dict create fall [dict get $run fall_ps] rise [dict get $run rise_ps]] \
        [delays $table $t0 $tb $level]
}

# the post script's share, from its own output in the run folder
proc ::cml_hand::check_share {bench corner} {
    variable spec
    set path [file join $spec $bench $corner post.log]
    if {![file isfile $path]} {
        error "cml_hand: there is no post output of $bench at $corner in $spec"
    }
    share [dict get [::cml_post::read_log $path {swing_pct}] swing_pct]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# The comparison is made at tt. At ss the pre-driver does not steer the output
# pair fully, and the settled swing lies about 9 % under the line current
# times a leg, as the design review record states.
proc ::cml_hand::main {argv} {
    variable spec
    set corners {tt}
    foreach {key value} $argv {
        switch -- $key {
            --spec   { set spec $value }
            --corner { set corners [expr {$value eq "all" ? {tt ss} : $value}] }
            default  { error "usage: cml_hand.tcl ?--spec DIR? ?--corner tt|ss|all?" }
        }
    }
    set flagged 0
    foreach corner $corners {
        set one [check_swing $corner]
        puts [format "%-3s txdrv_x1 swing: %.2f mV against %.2f mV by hand, %+.2f %%, sense %s%s" \
                  $corner [dict get $one measured] [dict get $one hand] [dict get $one diff_pct] \
                  [dict get $one sense] [expr {[dict get $one flagged] ? "  FLAGGED" : ""}]]
        set flagged [expr {$flagged || [dict get $one flagged]}]
        set one [check_share c2s $corner]
        puts [format "%-3s c2s output share: %.2f %% against 100 %% by hand, %+.2f %%%s" \
                  $corner [dict get $one measured] [dict get $one diff_pct] \
                  [expr {[dict get $one flagged] ? "  FLAGGED" : ""}]]
        set flagged [expr {$flagged || [dict get $one flagged]}]
        foreach bench {txdrv_x1 rxamp c2s} {
            set one [check_idd $bench $corner]
            puts [format "%-3s %s supply: %.1f uA against %.1f uA of tails, %+.2f %%%s" \
                      $corner $bench [dict get $one measured] [dict get $one hand] \
                      [dict get $one diff_pct] [expr {[dict get $one flagged] ? "  FLAGGED" : ""}]]
            set flagged [expr {$flagged || [dict get $one flagged]}]
            set one [check_delay $bench $corner]
            foreach edge {fall rise} {
                puts [format "%-3s %s %s delay: deck %.2f ps, wrdata %.2f ps%s" $corner $bench $edge \
                          [dict get $one $edge deck] [dict get $one $edge wrdata] \
                          [expr {[dict get $one $edge flagged] ? "  FLAGGED" : ""}]]
            }
            set flagged [expr {$flagged || [dict get $one flagged]}]
        }
    }
    return $flagged
}

# exit 1 on a flagged figure, 2 on an error
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::cml_hand::main $::argv} flagged]} {
        puts stderr $flagged
        exit 2
    }
    exit [expr {$flagged ? 1 : 0}]
}
