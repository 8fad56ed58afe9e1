# ==============================================================================
# runner.test  Test runner on small fixture sets
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root     [file dirname [file dirname [file normalize [info script]]]]
set runner   [file join $root tests all.tcl]
set fixtures [file join $root tests cases runner]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# runner on one fixture set
proc run_runner {fixture {misses misses}} {
    set directory [file join $::fixtures $fixture]
    set command [list [info nameofexecutable] $::runner -dir $directory \
                     -misses [file join $directory $misses]]
    set pipe [open |[concat $command [list 2>@1]] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trimright $output]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test runner-pass {a passing file gives a clean run} -body {
    run_runner pass
} -result [list 0 "0 listed misses\n2 passed, 0 failed"]

test runner-fail {a failing case is named and fails the run} -body {
    run_runner fail
} -result [list 1 "fail: fixture-fail-bad (fail.test)\n0 listed misses\n1 passed, 1 failed"]

test runner-load-error {a file that errors while loading fails the run} -body {
    run_runner load
} -result [list 1 [join {
    {fail: load.test (error while loading: invalid command name "fixture_command_that_does_not_exist")}
    {0 listed misses}
    {1 passed, 1 failed}
} \n]]

test runner-early-exit {a file that exits before its end fails the run} -body {
    run_runner exit
} -result [list 1 "fail: exit.test (stopped before its end)\n0 listed misses\n1 passed, 1 failed"]

test runner-listed-miss {a listed case that fails is a miss, not a failure} -body {
    run_runner known
} -result [list 0 [join {
    {miss: fixture-known-bad (the sum is off by one)}
    {1 listed misses}
    {1 passed, 0 failed}
} \n]]

test runner-listed-miss-passes {a listed case that passes is reported} -body {
    run_runner fixed
} -result [list 0 [join {
    {listed miss now passes: fixture-fixed-good}
    {0 listed misses}
    {1 passed, 0 failed}
} \n]]

test runner-unknown-miss {a listed name that matches no case fails the run} -body {
    run_runner unknown
} -result [list 1 [join {
    {fail: listed miss matches no case: fixture-no-such-case}
    {0 listed misses}
    {1 passed, 1 failed}
} \n]]

test runner-miss-without-reason {a misses row without a reason fails the run} -body {
    lindex [run_runner known misses_no_reason] 0
} -result 1

test runner-empty {a set with no test file fails the run} -body {
    run_runner empty
} -result [list 1 "no test case ran\n0 listed misses\n0 passed, 0 failed"]

cleanupTests
