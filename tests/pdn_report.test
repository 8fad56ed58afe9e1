# ==============================================================================
# pdn_report.test  Cases of the power grid's failed-via report reader
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root     [file dirname [file dirname [file normalize [info script]]]]
set fixtures [file join $root tests fixtures pdn]
set tmp      [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                  "pdn_report_test_[pid]"]
file mkdir $tmp
source [file join $root flow common.tcl]

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# The fixture is the report that pdngen wrote on this machine when a Metal3
# shape of another net lay over one of its stacks.
test pdn_report-failed "a report of the generator with a left-out via holds its lines" -body {
    llength [::ibric_block::report_lines [file join $fixtures failed_vias.rpt]]
} -result 3

test pdn_report-empty "the empty report laid down before a clean grid holds no line" -body {
    set path [file join $tmp empty.rpt]
    close [open $path w]
    ::ibric_block::report_lines $path
} -result {}

test pdn_report-blank "blank lines are no failure" -body {
    set path [file join $tmp blank.rpt]
    set channel [open $path w]
    puts $channel "\n   \n"
    close $channel
    ::ibric_block::report_lines $path
} -result {}

test pdn_report-missing "a missing report fails" -body {
    ::ibric_block::report_lines [file join $tmp none.rpt]
} -returnCodes error -match glob -result {ibric: there is no report *}

file delete -force $tmp
cleanupTests
