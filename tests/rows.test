# ==============================================================================
# rows.test  Metal spacing between cells of stacked rows
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases rows]
set script [file join $root scripts check_rows.py]
set helper [file join $cases gds_case.py]
set rules  [file join $cases rules.json]
set tmp    [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
               "rows_test_[pid]"]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

source [file join $root tests python.tcl]

# GDS of a case cell, drawn by the helper
proc drawn {name} {
    file mkdir $::tmp
    set path [file join $::tmp $name.gds]
    lassign [run [python] $::helper [file join $::cases $name.txt] $path] status output
    if {$status != 0 || ![file isfile $path]} {
        error "gds_case.py $name failed: $output"
    }
    return $path
}

proc check_rows {rules args} {
    run [python] $::script --rules $rules --height 7.56 {*}$args
}

# exit status, the judgement lines of the given rule and layer, and the verdict
proc judged {result rule layer} {
    lassign $result status output
    set lines {}
    foreach line [split $output \n] {
        if {[regexp "^$rule\\s+$layer\\s" $line]} {
            lappend lines [regsub -all {\s+} $line " "]
        }
    }
    list $status $lines [lindex [split $output \n] end]
}

# figures of one cell edge and layer: any, long and wide
proc figures {result cell edge layer} {
    foreach line [split [lindex $result 1] \n] {
        if {[lrange $line 0 2] eq [list $cell $edge $layer]} {
            return [lrange $line 3 5]
        }
    }
    return "no line"
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

test rows-pads-at-limit "site pads 0.120 um from each edge meet Mn.e at 0.240 um" -body {
    judged [check_rows $rules [drawn pad_120]] Mn.e Metal3
} -result {0 {{Mn.e Metal3 0.240 pad_120 lower wide 0.120 + pad_120 lower long 0.120 0.240 pass}} {rows: PASS}}

test rows-pad-past-limit "a pad 0.119 um from the upper edge fails Mn.e, in either order of files" -body {
    set pads [list [drawn pad_120] [drawn pad_119_upper]]
    list [judged [check_rows $rules {*}$pads] Mn.e Metal3] \
        [judged [check_rows $rules {*}[lreverse $pads]] Mn.e Metal3]
} -result [lrepeat 2 {1 {{Mn.e Metal3 0.240 pad_119_upper upper wide 0.119 + pad_119_upper upper long 0.119 0.238 FAIL}} {rows: FAIL}}]

test rows-line-beside-pad "a narrow line 0.119 um from the edge fails Mn.e beside a pad, in either order" -body {
    set cells [list [drawn pad_120] [drawn line_119]]
    list [judged [check_rows $rules {*}$cells] Mn.. Metal3] \
        [judged [check_rows $rules {*}[lreverse $cells]] Mn.. Metal3]
} -result [lrepeat 2 {1 {{Mn.b Metal3 0.210 line_119 lower any 0.119 + line_119 lower any 0.119 0.238 pass}\
    {Mn.e Metal3 0.240 pad_120 lower wide 0.120 + line_119 lower long 0.119 0.239 FAIL}} {rows: FAIL}}]

test rows-space-at-limit "narrow lines 0.105 um from each edge meet Mn.b at 0.210 um" -body {
    judged [check_rows $rules [drawn line_105]] Mn.b Metal2
} -result {0 {{Mn.b Metal2 0.210 line_105 lower any 0.105 + line_105 lower any 0.105 0.210 pass}} {rows: PASS}}

test rows-space-past-limit "a narrow line 0.104 um from the edge fails Mn.b" -body {
    judged [check_rows $rules [drawn line_104]] Mn.b Metal2
} -result {1 {{Mn.b Metal2 0.210 line_104 lower any 0.104 + line_104 lower any 0.104 0.208 FAIL}} {rows: FAIL}}

test rows-run-at-limit "a wide line exactly 1.000 um long is not held to Mn.e" -body {
    judged [check_rows $rules [drawn wide_run_1000]] Mn.. Metal4
} -result {0 {{Mn.b Metal4 0.210 wide_run_1000 lower any 0.110 + wide_run_1000 lower any 0.110 0.220 pass}\
    {Mn.e Metal4 0.240 no line wider than 0.390 um and longer than 1.000 um within 0.240 um of an edge pass}} {rows: PASS}}

test rows-run-past-limit "a wide line 1.001 um long is held to Mn.e" -body {
    judged [check_rows $rules [drawn wide_run_1001]] Mn.e Metal4
} -result {1 {{Mn.e Metal4 0.240 wide_run_1001 lower wide 0.110 + wide_run_1001 lower long 0.110 0.220 FAIL}} {rows: FAIL}}

test rows-crossing "a shape reaching past the edge fails" -body {
    set result [check_rows $rules [drawn crossing]]
    list [figures $result crossing lower Metal5] [judged $result Mn.b Metal5]
} -result {{-0.050 -0.050 -0.050} {1 {{Mn.b Metal5 0.210 crossing lower any -0.050 + crossing lower any -0.050 -0.100 FAIL}} {rows: FAIL}}}

test rows-far "shapes farther than 0.240 um from both edges pass" -body {
    set result [check_rows $rules [drawn far]]
    list [figures $result far lower Metal2] [figures $result far upper Metal5] \
        [judged $result Mn.b Metal2]
} -result {{- - -} {- - -} {0 {{Mn.b Metal2 0.210 no shape within 0.240 um of an edge pass}} {rows: PASS}}}

# ------------------------------------------------------------------------------
# Inputs that cannot be read
# ------------------------------------------------------------------------------

test rows-missing-layout "a missing layout is an error" -body {
    lassign [check_rows $rules [file join $tmp not_there.gds]] status output
    list $status [lindex [split $output \n] end]
} -result {2 {rows: ERROR}}

test rows-garbled-layout "a file that is not GDS is an error" -body {
    file mkdir $tmp
    set path [file join $tmp garbled.gds]
    set channel [open $path w]
    puts $channel "this is a text file, not a GDS stream"
    close $channel
    lassign [check_rows $rules $path] status output
    list $status [lindex [split $output \n] end]
} -result {2 {rows: ERROR}}

test rows-no-layout "no layout at all is an error" -body {
    check_rows $rules
} -result {2 {check_rows: no layout given
rows: ERROR}}

test rows-rules-missing "a missing rules file is an error" -body {
    lassign [check_rows [file join $tmp no_rules.json] [drawn pad_120]] status output
    list $status [lindex [split $output \n] end]
} -result {2 {rows: ERROR}}

test rows-rules-without-key "a rules file without Mn_e is an error" -body {
    lassign [check_rows [file join $cases rules_no_mn_e.json] [drawn pad_120]] status output
    list $status [string match "*no number for Mn_e*" $output] [lindex [split $output \n] end]
} -result {2 1 {rows: ERROR}}

# ------------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------------

# By hand from ::draw::site, a VSS site's Metal3 pad spans y 0.12 to 0.92 and
# its image 6.64 to 7.44, and its Metal2 pad starts 0.11 um from the edge.
test rows-rxlatch-hand "RXLATCH's figures equal those of its drawn VSS sites" -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib sg13g2_tech_mod.json]
    set result [check_rows $kit [file join $root build gds RXLATCH.gds]]
    list [lindex $result 0] [figures $result RXLATCH lower Metal3] \
        [figures $result RXLATCH upper Metal3] [lindex [figures $result RXLATCH upper Metal2] 0]
} -result {0 {0.120 0.120 0.120} {0.120 0.120 0.120} 0.110}

file delete -force $tmp

cleanupTests
