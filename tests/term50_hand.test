# ==============================================================================
# term50_hand.test  Cases of the TERM50 leg resistance hand check
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval ::term50_hand_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases term50_hand]
    variable tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        "term50_hand_test_[pid]"]
}
source [file join $::term50_hand_test::root char term50_hand.tcl]

namespace eval ::term50_hand_test {
    namespace import ::tcltest::*

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

    proc case {name} {
        variable cases
        file join $cases $name
    }

    proc read_case {name} {
        ::term50_hand::read_text [case $name] "test case"
    }

    # fresh scratch folder
    proc scratch {name} {
        variable tmp
        set folder [file join $tmp $name]
        file delete -force $folder
        file mkdir $folder
        return $folder
    }

    # check run as a process
    proc run_check {args} {
        variable root
        set script [file join $root char term50_hand.tcl]
        set pipe [open |[list [info nameofexecutable] $script {*}$args 2>@1] r]
        set output [read $pipe]
        set status 0
        if {[catch {close $pipe} message options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        list $status [string trimright $output]
    }

    # bench output scaled from the hand values
    proc scaled_output {corner_name factor} {
        set hands [::term50_hand::hand [::term50_hand::corner $corner_name]]
        format "r_p_ohm = %.9e\nr_n_ohm = %.9e\n" \
            [expr {[dict get $hands P] * $factor}] [expr {[dict get $hands N] * $factor}]
    }

    proc flags {result} {
        list [dict get $result P flagged] [dict get $result N flagged]
    }

# The cases below run inside ::term50_hand_test, whose block closes just before
# cleanupTests.

# ------------------------------------------------------------------------------
# Hand value against the bench
# ------------------------------------------------------------------------------

foreach corner_name {tt ss} {
    test term50_hand-bench-$corner_name "hand value agrees with the bench at $corner_name" -body {
        set result [::term50_hand::check $corner_name]
        set diffs {}
        foreach pin {P N} {
            lappend diffs [expr {abs([dict get $result $pin diff_pct]) <= $::term50_hand::tol_pct}]
        }
        list [flags $result] $diffs
    } -result {{0 0} {1 1}}
}

test term50_hand-tolerance "the tolerance is 1 %" -body {
    set ::term50_hand::tol_pct
} -result 1.0

test term50_hand-values "hand values of the 4.20 um schematic legs at tt and ss" -body {
    set tt [::term50_hand::hand [::term50_hand::corner tt]]
    set ss [::term50_hand::hand [::term50_hand::corner ss]]
    list [format %.1f [dict get $tt P]] [format %.1f [dict get $tt N]] \
         [format %.1f [dict get $ss P]] [format %.1f [dict get $ss N]]
} -result {47.6 47.6 49.8 49.8}

test term50_hand-cli "the command line passes both corners" -body {
    run_check
} -match glob -result {0 {tt  leg P: hand 47.5* ohm*tt  leg N: extracted *wiring share*ss  leg N: hand 49.7*}}

# ------------------------------------------------------------------------------
# Values past the tolerance
# ------------------------------------------------------------------------------

test term50_hand-past-high "a bench value 1.05 % above the hand value is flagged" -body {
    flags [::term50_hand::check tt [scaled_output tt 1.0105]]
} -result {1 1}

test term50_hand-past-low "a bench value 1.05 % below the hand value is flagged" -body {
    flags [::term50_hand::check ss [scaled_output ss 0.9895]]
} -result {1 1}

test term50_hand-inside "a bench value 0.95 % off either way passes" -body {
    list [flags [::term50_hand::check tt [scaled_output tt 1.0095]]] \
         [flags [::term50_hand::check ss [scaled_output ss 0.9905]]]
} -result {{0 0} {0 0}}

test term50_hand-compare-edges "compare flags only beyond the tolerance" -body {
    list [dict get [::term50_hand::compare 50.0 50.49] flagged] \
         [dict get [::term50_hand::compare 50.0 50.51] flagged] \
         [dict get [::term50_hand::compare 50.0 49.51] flagged] \
         [dict get [::term50_hand::compare 50.0 49.49] flagged]
} -result {0 1 0 1}

test term50_hand-factor-two "legs at twice the tt value are flagged" -body {
    flags [::term50_hand::check tt [read_case log_double_tt.out]]
} -result {1 1}

test term50_hand-one-leg-off "only the leg that is off is flagged" -body {
    set hands [::term50_hand::hand [::term50_hand::corner tt]]
    set output [format "r_p_ohm = %.9e\nr_n_ohm = %.9e\n" \
                    [dict get $hands P] [expr {[dict get $hands N] * 0.98}]]
    flags [::term50_hand::check tt $output]
} -result {0 1}

test term50_hand-cli-flagged "the command line exits 1 on a flagged leg" -body {
    lindex [run_check --corner tt --log [case log_double_tt.out] \
                --extracted-log [case log_double_tt.out]] 0
} -result 1

# ------------------------------------------------------------------------------
# Formula on round numbers
# ------------------------------------------------------------------------------

test term50_hand-round-tnom "body plus heads at tnom" -body {
    set hands [::term50_hand::hand {res typ temp 27} [case models_round] \
                   [case term50_round.cdl]]
    list [format %.6f [dict get $hands P]] [format %.6f [dict get $hands N]]
} -result {45.000000 45.000000}

test term50_hand-round-hot "temperature coefficients of body and heads" -body {
    set hands [::term50_hand::hand {res typ temp 127} [case models_round] \
                   [case term50_round.cdl]]
    format %.6f [dict get $hands P]
} -result 45.750000

test term50_hand-round-wcs "sheet resistance from the corner's section" -body {
    set hands [::term50_hand::hand {res wcs temp 27} [case models_round] \
                   [case term50_round.cdl]]
    format %.6f [dict get $hands N]
} -result 51.250000

test term50_hand-legs "the CDL's legs" -body {
    set legs [::term50_hand::cdl_legs]
    lmap key {w l} {
        list [format %.3g [dict get $legs P $key]] [format %.3g [dict get $legs N $key]]
    }
} -result {{4.2e-06 4.2e-06} {5e-07 5e-07}}

# ------------------------------------------------------------------------------
# Wiring share of the extracted legs
# ------------------------------------------------------------------------------

# The share is also summed by hand from the extracted netlist: the drop of
# the wire resistors from the pin and from VDDT to each leg's heads, less the
# contact share (rqrc per head) that the rppd model drops under postsim. The
# legs share the piece's stack, so the drop is solved on the wire network with
# the other leg drawing the same current (SIGN 1, as in the bench) or the
# opposite one (SIGN -1, the line's differential mode).
proc netlist_share {pin {sign 1}} {
    set text [::term50_hand::read_text $::term50_hand::extracted "extracted netlist"]
    set wires {}
    set devices {}
    foreach line [::term50_hand::spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase rw* [lindex $words 0]]} {
            lappend wires [lrange $words 1 3]
        } elseif {[lindex $words 4] eq "rppd"} {
            lappend devices $words
        }
    }
    set device ""
    foreach words $devices {
        if {[lsearch -glob [lrange $words 1 2] "${pin}__*"] >= 0} {
            set device $words
        }
    }
    if {$device eq ""} {
        error "the extracted netlist has no rppd on $pin"
    }
    regexp {w=(\S+)u} $device -> width_um
    set sum 0.0
    foreach node [lrange $device 1 2] {
        set port [lindex [split $node _] 0]
        set loads [dict create]
        foreach other $devices {
            foreach end [lrange $other 1 2] {
                if {[lindex [split $end _] 0] eq $port} {
                    dict set loads $end [expr {$other eq $device ? 1.0 : double($sign)}]
                }
            }
        }
        set sum [expr {$sum + [dict get [network_drops $wires $port $loads] $node]}]
    }
    set rqrc [::term50_hand::param_in \
                  [::term50_hand::spice_lines [::term50_hand::read_text \
                       [file join [::term50_hand::models_dir] resistors_mod.lib] "model file"]] \
                  rqrc "resistors_mod.lib"]
    expr {$sum - 2.0 * $rqrc / ($width_um * 1e-6)}
}

# Drops from a port held at 0 V to every node of its wire network while each
# node of LOADS draws its current, by nodal analysis
proc network_drops {wires port loads} {

    # nodes joined to the port
    set reached [dict create $port 1]
    set frontier [list $port]
    while {[llength $frontier]} {
        set next {}
        foreach wire $wires {
            lassign $wire a b
            foreach {here there} [list $a $b $b $a] {
                if {$here in $frontier && ![dict exists $reached $there]} {
                    dict set reached $there 1
                    lappend next $there
                }
            }
        }
        set frontier $next
    }
    set nodes [lrange [dict keys $reached] 1 end]
    dict for {node current} $loads {
        if {$node ni $nodes} {
            error "no wire path from $port to $node"
        }
    }

    # conductance matrix with the loads as its last column
    set count [llength $nodes]
    set rows {}
    foreach node $nodes {
        set row [lrepeat [expr {$count + 1}] 0.0]
        if {[dict exists $loads $node]} {
            lset row $count [dict get $loads $node]
        }
        lappend rows $row
    }
    foreach wire $wires {
        lassign $wire a b ohms
        set i [lsearch -exact $nodes $a]
        set j [lsearch -exact $nodes $b]
        if {($i < 0 && $a ne $port) || ($j < 0 && $b ne $port)} {
            continue
        }
        set g [expr {1.0 / $ohms}]
        foreach {k l} [list $i $j $j $i] {
            if {$k >= 0} {
                lset rows $k $k [expr {[lindex $rows $k $k] + $g}]
                if {$l >= 0} {
                    lset rows $k $l [expr {[lindex $rows $k $l] - $g}]
                }
            }
        }
    }

    # Gaussian elimination with partial pivoting, then back substitution
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $rows $i $k]) > abs([lindex $rows $pivot $k])} {
                set pivot $i
            }
        }
        set swap [lindex $rows $k]
        lset rows $k [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $rows $i $k] / [lindex $rows $k $k]}]
            for {set j $k} {$j <= $count} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $k $j]}]
            }
        }
    }
    set drops [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set value [lindex $rows $i $count]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set value [expr {$value - [lindex $rows $i $j] * [lindex $drops $j]}]
        }
        lset drops $i [expr {$value / [lindex $rows $i $i]}]
    }
    set result [dict create $port 0.0]
    foreach node $nodes drop $drops {
        dict set result $node $drop
    }
    return $result
}

proc share_flags {result} {
    list [dict get $result P flagged] [dict get $result N flagged]
}

proc legs {p n} {
    dict create r_p_ohm $p r_n_ohm $n
}

test term50_hand-share-tt "wiring share at tt from the extracted netlist" -body {
    set result [::term50_hand::wiring tt]
    set out {}
    foreach pin {P N} {
        set ohm [dict get $result $pin ohm]
        set pct [dict get $result $pin pct]
        set hand [netlist_share $pin]
        set shared [expr {$hand - [netlist_share $pin -1]}]
        lappend out [expr {$ohm > 0 && $pct <= 10.0}] \
                    [expr {abs($ohm - $hand) <= 0.02 * $hand}] \
                    [expr {abs([dict get $result $pin extracted] - $shared - 50.0) <= 0.5}]
    }
    list [share_flags $result] $out
} -result {{0 0} {1 1 1 1 1 1}}

test term50_hand-share-zero "a wiring share of zero is flagged" -body {
    share_flags [::term50_hand::share [legs 48.0 48.0] [legs 48.0 48.0]]
} -result {1 1}

test term50_hand-share-negative "an extracted leg below the schematic leg is flagged" -body {
    share_flags [::term50_hand::share [legs 48.0 48.0] [legs 47.9 47.9]]
} -result {1 1}

test term50_hand-share-past "a share just past 10 % is flagged, one just under is not" -body {
    list [share_flags [::term50_hand::share [legs 48.0 48.0] [legs 52.81 52.79]]] \
         [share_flags [::term50_hand::share [legs 48.0 48.0] [legs 52.79 52.81]]]
} -result {{1 0} {0 1}}

test term50_hand-share-one-leg "only the leg without wiring is flagged, in either order" -body {
    list [share_flags [::term50_hand::share [legs 48.0 48.0] [legs 48.0 49.6]]] \
         [share_flags [::term50_hand::share [legs 48.0 48.0] [legs 49.6 48.0]]]
} -result {{1 0} {0 1}}

test term50_hand-share-garbled "a share of a value that is not a number is an error" -body {
    ::term50_hand::share [legs 48.0 48.0] [legs 49.6 4x9.6]
} -returnCodes error -match glob -result {*cannot take the wiring share of '4x9.6'*}

test term50_hand-share-no-netlist "a missing extracted netlist is an error" -setup {
    set saved $::term50_hand::extracted
    set ::term50_hand::extracted [case not_there.spice]
} -body {
    ::term50_hand::wiring tt [scaled_output tt 1.0]
} -cleanup {
    set ::term50_hand::extracted $saved
} -returnCodes error -match glob -result {term50_hand: schematic *not_there.spice does not exist}

# ------------------------------------------------------------------------------
# Missing or garbled inputs
# ------------------------------------------------------------------------------

test term50_hand-models-missing "a missing model folder is an error" -body {
    ::term50_hand::hand {res typ temp 25} [case models_not_there]
} -returnCodes error -match glob -result {*cornerRES.lib does not exist}

test term50_hand-models-no-resmod "a missing resistors_mod.lib is an error" -setup {
    set folder [scratch partial]
    file copy -force [case models_round/cornerRES.lib] $folder
} -body {
    ::term50_hand::hand {res typ temp 25} $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*resistors_mod.lib does not exist}

test term50_hand-models-no-rsh "a section without rsh_rppd is an error" -body {
    ::term50_hand::hand {res typ temp 25} [case models_no_rsh]
} -returnCodes error -match glob -result {*has no rsh_rppd}

test term50_hand-models-bad-rzspec "a garbled rzspec is an error" -body {
    ::term50_hand::hand {res typ temp 25} [case models_bad_rzspec]
} -returnCodes error -match glob -result {*rzspec*is not a number}

test term50_hand-models-no-subckt "a model file without subckt rppd is an error" -body {
    ::term50_hand::hand {res typ temp 25} [case models_no_subckt]
} -returnCodes error -match glob -result {*has no subckt rppd}

test term50_hand-models-no-section "a corner section that is not there is an error" -body {
    ::term50_hand::hand {res wcs temp 125} [case models_no_section]
} -returnCodes error -match glob -result {*has no section res_wcs}

test term50_hand-models-empty "an empty model file is an error" -setup {
    set folder [scratch empty]
    file copy -force [case models_round/resistors_mod.lib] $folder
    close [open [file join $folder cornerRES.lib] w]
} -body {
    ::term50_hand::hand {res typ temp 25} $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*cornerRES.lib is empty}

test term50_hand-pdk-root "no PDK_ROOT is an error" -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ::term50_hand::model_params typ
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {term50_hand: PDK_ROOT is not set}

test term50_hand-cdl-one-leg "a CDL with one leg is an error" -body {
    ::term50_hand::cdl_legs [case term50_one_leg.cdl]
} -returnCodes error -match glob -result {*no rppd from N to VDDT}

test term50_hand-cdl-bad-width "a width that is not a number is an error" -body {
    ::term50_hand::cdl_legs [case term50_bad_width.cdl]
} -returnCodes error -match glob -result {*'4x' is not a number}

test term50_hand-cdl-two-legs "two devices on one leg are an error" -body {
    ::term50_hand::cdl_legs [case term50_two_p_legs.cdl]
} -returnCodes error -match glob -result {*more than one rppd from P to VDDT}

test term50_hand-log-missing "a missing bench log is an error" -body {
    ::term50_hand::read_text [case log_not_there.out] "bench log"
} -returnCodes error -match glob -result {*does not exist}

test term50_hand-log-empty "an empty bench log is an error" -body {
    read_case log_empty.out
} -returnCodes error -match glob -result {*is empty}

test term50_hand-log-no-rn "a bench log without r_n_ohm is an error" -body {
    ::term50_hand::check tt [read_case log_no_rn.out]
} -returnCodes error -match glob -result {*no line 'r_n_ohm = number'}

test term50_hand-log-garbled "a garbled number is an error" -body {
    ::term50_hand::check tt [read_case log_garbled.out]
} -returnCodes error -match glob -result {*r_p_ohm = '4.99261e+0l', not a number}

test term50_hand-log-nan "nan is an error" -body {
    ::term50_hand::check tt [read_case log_nan.out]
} -returnCodes error -match glob -result {*r_p_ohm = 'nan', not a number}

test term50_hand-log-error "an ngspice error in the log is an error" -body {
    ::term50_hand::check tt [read_case log_error.out]
} -returnCodes error -match glob -result {*has an error: Error: measure*}

test term50_hand-log-twice "two different values of one figure are an error" -body {
    ::term50_hand::check tt [read_case log_twice.out]
} -returnCodes error -match glob -result {*r_p_ohm with different values*}

test term50_hand-cli-garbled "the command line exits 2 on a garbled log" -body {
    run_check --corner tt --log [case log_garbled.out] --extracted-log [case log_garbled.out]
} -match glob -result {2 {*not a number}}

test term50_hand-cli-missing "the command line exits 2 on a missing log" -body {
    lindex [run_check --corner ss --log [case log_not_there.out] \
                --extracted-log [case log_not_there.out]] 0
} -result 2

test term50_hand-cli-one-log "a schematic log without an extracted log is an error" -body {
    run_check --corner tt --log [case log_double_tt.out]
} -match glob -result {2 {*--log and --extracted-log go together}}

    file delete -force $tmp
}

cleanupTests
