# ==============================================================================
# check_tracks.test  Bias-track check on LEF and layouts
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases tracks]
set checker [file join $root scripts check_tracks.tcl]
source $checker

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc problems {name} {
    join [::tracks::check_file [file join $::cases $name]] "; "
}

# checker run as a process
proc run_checker {args} {
    set pipe [open |[list [info nameofexecutable] $::checker {*}$args 2>@1] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trimright $output]
}

# Kit device cells that the generator writes beside a layout are left out,
# because they are not built on the cell template.
proc project_files {} {
    set files [glob -nocomplain -types f -directory [file join $::root lef] *.lef]
    foreach path [glob -nocomplain -types f -directory [file join $::root mag] *.mag] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^string gencell } $text]} {
            lappend files $path
        }
    }
    lsort $files
}

# ==============================================================================
# LEF
# ==============================================================================

test tracks-lef-good {a LEF with both lines on the template tracks passes} -body {
    problems good.lef
} -result {}

test tracks-lef-tailb-up {a TAILB track one grid step high fails} -body {
    problems lef_tailb_up.lef
} -match glob -result {line 35: PIN TAILB Metal3 RECT 0.000 1.165 0.600 1.365 reaches\
    outside its tracks;*TAILB track y 1.160..1.360 is not covered at 0.000 1.160 2.400 1.165}

test tracks-lef-swref-down {a SWREF track one grid step low fails} -body {
    problems lef_swref_down.lef
} -match glob -result {line 50: PIN SWREF Metal3 RECT 0.000 5.355 2.400 5.555 reaches\
    outside its tracks; SWREF track y 5.360..5.560 is not covered at 0.000 5.555 2.400 5.560}

test tracks-lef-missing-track {a LEF without the lower SWREF track fails} -body {
    problems lef_missing_track.lef
} -result {SWREF track y 2.000..2.200 is not covered at 0.000 2.000 2.400 2.200}

test tracks-lef-short-track {a TAILB track one grid step short of the edge fails} -body {
    problems lef_short_track.lef
} -result {TAILB track y 6.200..6.400 is not covered at 2.395 6.200 2.400 6.400}

test tracks-lef-obstruction {Metal3 obstruction reaching into a track fails} -body {
    problems lef_obs_on_track.lef
} -result {line 81: OBS Metal3 RECT 0.240 0.400 0.720 1.165 overlaps the TAILB track\
    y 1.160..1.360}

test tracks-lef-absent {a missing LEF fails} -body {
    problems absent.lef
} -result {no such file}

test tracks-lef-garbled {a truncated RECT line fails} -body {
    problems lef_garbled.lef
} -result {line 36: RECT has no closing ; on its line}

test tracks-lef-no-size {a LEF without SIZE fails} -body {
    problems lef_no_size.lef
} -result {MACRO TRACKS has no SIZE}

# ==============================================================================
# Magic layout
# ==============================================================================

test tracks-mag-good {a layout with both lines on the template tracks passes} -body {
    problems good.mag
} -result {}

test tracks-mag-lambda {a layout in lambda units without magscale passes} -body {
    problems good_lambda.mag
} -result {}

test tracks-mag-tailb-up {a TAILB track one grid step high fails} -body {
    problems mag_tailb_up.mag
} -match glob -result {line 25: metal3 0.000 1.165 0.600 1.365 overlaps the TAILB track\
    y 1.160..1.360 and reaches outside it;*TAILB track y 1.160..1.360 is not covered\
    at 0.000 1.160 2.400 1.165;*label TAILB on metal3 0.000 1.165 2.400 1.365 is not\
    on a TAILB track}

test tracks-mag-swref-down {a SWREF track one grid step low fails} -body {
    problems mag_swref_down.mag
} -match glob -result {line 19: metal3 0.000 5.355 2.000 5.555 overlaps the SWREF track\
    y 5.360..5.560 and reaches outside it;*SWREF track y 5.360..5.560 is not covered\
    at 0.000 5.555 2.400 5.560;*}

test tracks-mag-missing-track {a layout without the upper TAILB track fails} -body {
    problems mag_missing_track.mag
} -result {TAILB track y 6.200..6.400 is not covered at 0.000 6.200 2.400 6.400}

test tracks-mag-short-track {a SWREF track one grid step short of the edge fails} -body {
    problems mag_short_track.mag
} -result {SWREF track y 2.000..2.200 is not covered at 2.395 2.000 2.400 2.200}

test tracks-mag-magscale {a layout with the wrong magscale fails} -body {
    problems mag_magscale.mag
} -result {line 3: 'magscale 1 4' is not 'magscale 1 2'}

test tracks-mag-no-magscale {half-lambda units without magscale fail} -body {
    problems mag_no_magscale.mag
} -result {FIXED_BBOX height 15.120 is not 7.560}

test tracks-mag-no-bbox {a layout without FIXED_BBOX fails} -body {
    problems mag_no_bbox.mag
} -result {no FIXED_BBOX property}

test tracks-mag-label {a SWREF label on a TAILB track fails} -body {
    problems mag_label_off_track.mag
} -result {line 42: label SWREF on metal3 0.000 6.200 2.400 6.400 is not on a SWREF track}

test tracks-suffix {a file that is neither LEF nor layout fails} -body {
    problems good.txt
} -result {not a .lef or .mag file}

# ==============================================================================
# Command line
# ==============================================================================

test tracks-command-pass {the checker passes good files and exits 0} -body {
    run_checker [file join $cases good.lef] [file join $cases good.mag]
} -result [list 0 "pass [file join $cases good.lef]\npass [file join $cases good.mag]"]

test tracks-command-fail {one failing file makes the checker exit non-zero} -body {
    run_checker [file join $cases good.lef] [file join $cases lef_no_size.lef]
} -result [list 1 "pass [file join $cases good.lef]\nFAIL [file join $cases\
    lef_no_size.lef]: MACRO TRACKS has no SIZE"]

test tracks-command-empty {the checker exits non-zero when given no file} -body {
    lindex [run_checker] 0
} -result 1

# ==============================================================================
# Project
# ==============================================================================

test tracks-project {every LEF and layout of the project keeps the template tracks} -body {
    set files [project_files]
    if {$files eq {}} {
        return "no lef/*.lef or mag/*.mag in the project"
    }
    set failures {}
    foreach path $files {
        set found [::tracks::check_file $path]
        if {$found ne {}} {
            lappend failures "[file tail $path]: [join $found {; }]"
        }
    }
    join $failures \n
} -result {}

cleanupTests
