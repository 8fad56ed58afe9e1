# ==============================================================================
# term50_bench.test  Worst and difference picks of the TERM50 bench
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases term50_bench]
set figures {r_p_ohm r_n_ohm r_match_pct z_drop_pct}
source [file join $root char term50_hand.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# bench copy at tt on a test CDL, its four figures
proc run_bench {name} {
    set output [::term50_hand::run_bench [::term50_hand::corner tt] "" \
                    [file join $::cases $name.cdl]]
    ::term50_hand::bench_values $output $::figures
}

proc parse_figures {output} {
    ::term50_hand::bench_values $output $::figures
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Unequal legs
# ------------------------------------------------------------------------------

# The printed resistances carry 7 significant digits, which moves the match
# worked out from them by at most 2e-5 percentage points.
test term50_bench-match-orders "r_match_pct is the same with the longer leg on either side" -body {
    set first  [run_bench legs_n_longer]
    set second [run_bench legs_p_longer]
    dict with first {
        set hand [expr {100.0 * abs($r_p_ohm - $r_n_ohm) / (($r_p_ohm + $r_n_ohm) / 2.0)}]
        set match $r_match_pct
        set p_first $r_p_ohm
        set n_first $r_n_ohm
    }
    dict with second {
        list [near $match $r_match_pct 1e-6] [near $match $hand 1e-4] \
             [expr {$p_first < $n_first}] \
             [near $p_first $r_n_ohm 1e-5] [near $n_first $r_p_ohm 1e-5] \
             [expr {$match > 5.0}]
    }
} -result {1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Unequal capacitance
# ------------------------------------------------------------------------------

# The rppd legs add their own area and perimeter capacitance to the 100 fF,
# which raises the fall by about 0.5 %. The fall is met within 2 % of the hand
# value, while a halved or swapped pick misses by half of it or more.
proc hand_fall_pct {r c f} {
    set x [expr {2.0 * acos(-1) * $f * $r * $c}]
    expr {100.0 * (1.0 - 1.0 / sqrt(1.0 + $x * $x))}
}

test term50_bench-fall-orders "z_drop_pct is the loaded leg's fall with the load on either side" -body {
    set on_p [run_bench cap_on_p]
    set on_n [run_bench cap_on_n]
    set hand_p [hand_fall_pct [dict get $on_p r_p_ohm] 100e-15 5e9]
    set hand_n [hand_fall_pct [dict get $on_n r_n_ohm] 100e-15 5e9]
    set fall_p [dict get $on_p z_drop_pct]
    set fall_n [dict get $on_n z_drop_pct]
    list [near $fall_p $fall_n 1e-5] \
         [near $fall_p $hand_p [expr {0.02 * $hand_p}]] \
         [near $fall_n $hand_n [expr {0.02 * $hand_n}]] \
         [format %.2f $hand_p]
} -result {1 1 1 1.21}

# ------------------------------------------------------------------------------
# A run that fails
# ------------------------------------------------------------------------------

test term50_bench-no-subckt "a schematic without TERM50 is an error, not a value" -body {
    run_bench no_term50
} -returnCodes error -match glob -result {term50_hand: ngspice failed on *term50.sp:*unknown subckt*}

test term50_bench-missing-cdl "a test CDL that is not there is an error" -body {
    run_bench not_there
} -returnCodes error -match glob -result {term50_hand: schematic *not_there.cdl does not exist}

test term50_bench-garbled-figure "a figure that is not a number is an error" -body {
    parse_figures "r_p_ohm = 4.99e+01\nr_n_ohm = 4.99e+01\nr_match_pct = nan\nz_drop_pct = 1e-05\n"
} -returnCodes error -result {term50_hand: the bench printed r_match_pct = 'nan', not a number}

test term50_bench-missing-figure "a missing figure is an error" -body {
    parse_figures "r_p_ohm = 4.99e+01\nr_n_ohm = 4.99e+01\nr_match_pct = 0\n"
} -returnCodes error -result {term50_hand: the bench output has no line 'z_drop_pct = number'}

cleanupTests
