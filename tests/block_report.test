# ==============================================================================
# block_report.test  Cases of the routed block's placement report
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
               "block_report_test_[pid]"]
file mkdir $tmp

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# The small block of the block-check cases: four IBRIC cells on R0 rows, a
# grid and one line routed without a non-default rule. It fails, never
# skips, where openroad or the kit is missing.
proc mini_odb {} {
    set odb [file join $::tmp mini.odb]
    if {![file isfile $odb]} {
        exec env ODB=$odb openroad -exit -no_init \
            [file join $::cases block_checks mini_block.tcl] > [file join $::tmp build.out] 2>@1
    }
    return $odb
}

proc moved {name inst row orient} {
    set odb [file join $::tmp $name.odb]
    exec env IN=[mini_odb] OUT=$odb INST=$inst ROW=$row ORIENT=$orient openroad -exit -no_init \
        [file join $::cases block_report move.tcl] > [file join $::tmp $name.out] 2>@1
    return $odb
}

# report's FAIL lines and exit status
proc report {odb} {
    set status 0
    if {[catch {exec env BLOCK_ODB=$odb openroad -no_init -exit \
                    [file join $::root flow report.tcl] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [lsearch -all -inline [split $output \n] {FAIL *}]
}

# ------------------------------------------------------------------------------
# IBRIC cells on R0 rows
# ------------------------------------------------------------------------------

test block_report-r0 "cells on R0 rows in R0 raise no placement failure, and routed line nets fail" -body {
    lindex [report [mini_odb]] 1
} -result {{FAIL line_p is not drawn as special wiring} {FAIL line_n is not drawn as special wiring}}

test block_report-mx-row "a cell on an MX row fails" -body {
    lassign [report [moved mx_row u_rx 3 R0]] status fails
    list $status [lsearch -inline $fails {*u_rx*}]
} -result {1 {FAIL u_rx is not on an R0 row}}

test block_report-mx-orient "a cell turned MX on an R0 row fails" -body {
    lassign [report [moved mx_orient u_bias 2 MX]] status fails
    list $status [lsearch -inline $fails {*u_bias*}]
} -result {1 {FAIL u_bias is MX, not R0 or MY}}

test block_report-my "a cell turned MY on an R0 row passes" -body {
    lassign [report [moved my_orient u_bias 2 MY]] status fails
    lsearch -inline $fails {*u_bias*}
} -result {}

test block_report-no-odb "no database named fails" -body {
    set status 0
    if {[catch {exec env -u BLOCK_ODB openroad -no_init -exit \
                    [file join $root flow report.tcl] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [lsearch -inline [split $output \n] {FAIL *}]
} -result {1 {FAIL BLOCK_ODB is not set}}

file delete -force $tmp
cleanupTests
