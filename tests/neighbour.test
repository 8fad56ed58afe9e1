# ==============================================================================
# neighbour.test  Cell rail currents beside an ideal neighbour stack
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases neighbour]
set model [file join $root flow neighbour.tcl]
source $model

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case_path {name} {
    file join $::cases $name
}

# NBCELL with any input replaced, its VDD drawn under its site
proc made_up {net args} {
    set options [dict create \
        lef      [case_path NBCELL.lef] \
        mag      [case_path mag/NBCELL.mag] \
        currents [case_path currents_under.txt]]
    foreach {key value} $args {
        dict set options $key $value
    }
    set saved $::block_checks::site_drawn
    dict set ::block_checks::site_drawn NBCELL VDD
    catch {::neighbour::analyse NBCELL $net $options} result details
    set ::block_checks::site_drawn $saved
    return -options $details $result
}

# error of an analysis that must not run
proc refusal {net args} {
    if {![catch {made_up $net {*}$args} message]} {
        return "ran: [::neighbour::summary $message]"
    }
    return $message
}

proc cut_line {result} {
    set entry [dict get $result worst_cut]
    format "%s %.5f %s" [dict get $entry layer] [dict get $entry value] \
        [::neighbour::verdict [::neighbour::within $entry]]
}

proc segment_line {result} {
    set entry [dict get $result worst_segment]
    format "%s %.3f %.3f %.5f %s" [dict get $entry rail] [dict get $entry x1] [dict get $entry x2] \
        [dict get $entry value] [::neighbour::verdict [::neighbour::within $entry]]
}

# the model run as a process
proc run_model {args} {
    set pipe [open |[concat [list [info nameofexecutable] $::model] $args [list 2>@1]] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message details]} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    list $status [lindex [split [string trimright $output \n] \n] end]
}

# ==============================================================================
# Cells over the rail's current
# ==============================================================================

# Every master of the ff table with a row over the site check's rail current
# gets a case of that rail, so that a figure that rises brings its case in.
set table [::block_checks::read_currents [file join $root flow currents_ff.txt]]
set selected {}
dict for {master pins} $table {
    foreach net {VDD VSS} {
        if {[dict exists $pins $net] && [lindex [dict get $pins $net] 0] > $::sites::railLimit} {
            lappend selected [list $master $net]
        }
    }
}

test neighbour-selection {every master of the ff table has both supply rows and some row is over the rail's current} -body {
    set missing {}
    dict for {master pins} $table {
        foreach net {VDD VSS} {
            if {![dict exists $pins $net]} {
                lappend missing "$master $net"
            }
        }
    }
    list $missing [expr {[llength $selected] > 0}]
} -result {{} 1}

proc run_cell {master net} {
    set result [::neighbour::analyse $master $net]
    puts [::neighbour::report $result]
    ::neighbour::summary $result
}

foreach pair $selected {
    lassign $pair master net
    test neighbour-$master-$net "$master's $net rail at ff beside ideal neighbour stacks" \
        -body [list run_cell $master $net] -match glob -result "NEIGHBOUR $master $net PASS *"
}

test neighbour-drawing {each selected cell's current is drawn as the block checks draw it} -body {
    set differences {}
    foreach pair $selected {
        lassign $pair master net
        set result [::neighbour::analyse $master $net]
        set width  [dict get $result width]
        set instances [dict create $master [list $master 0.0 0.0 $width 7.56 R0]]
        set theirs [lmap rail [::block_checks::cell_rails $instances $table $net] {
            lassign $rail name label low high x0 x1 amps
            format "%.3f %.3f %.3f %.6f" $low $x0 $x1 [expr {$amps * 1e3}]
        }]
        set mine [lmap piece [dict get $result pieces] {
            lassign $piece rail x1 x2 amps
            lassign [::sites::rail_row $rail] pin b1
            format "%.3f %.3f %.3f %.6f" [::neighbour::um $b1] $x1 $x2 $amps
        }]
        if {[lsort $theirs] ne [lsort $mine]} {
            lappend differences "$master $net: block checks {$theirs}, model {$mine}"
        }
    }
    set differences
} -result {}

test neighbour-shares {the shares of each selected cell's current by its edges and stacks add up to the whole} -body {
    set sums {}
    foreach pair $selected {
        lassign $pair master net
        set result [::neighbour::analyse $master $net]
        set total 0.0
        foreach rail [dict get $result rails] {
            set total [expr {$total + [dict get $rail left] + [dict get $rail right]}]
            foreach entry [dict get $rail stacks] {
                set total [expr {$total + [dict get $entry amps]}]
            }
        }
        lappend sums [format %.6f [expr {$total / [dict get $result amps]}]]
    }
    lsort -unique $sums
} -result 1.000000

# ==============================================================================
# Supply pieces
# ==============================================================================

# Every supply piece of a committed LEF must have a row in the ff table, and
# each row of a piece pin gets a case of its stack. A piece's current never
# loads the rail, so its cell's rail cases above take only the rail rows.
set pieces {}
foreach path [lsort [glob -nocomplain [file join $root lef *.lef]]] {
    foreach cell [::sites::read_lef $path] {
        foreach piece [::sites::find_pieces $cell] {
            lappend pieces [list [dict get $cell name] [dict get $piece pin]]
        }
    }
}

test neighbour-piece-rows {every supply piece of the committed LEF has a row in the ff table} -body {
    lmap pair $pieces {
        lassign $pair master pin
        expr {[dict exists $table $master $pin] ? [continue] : "$master $pin"}
    }
} -result {}

proc run_piece_cell {master pin} {
    set result [::neighbour::analyse_piece $master $pin]
    puts [::neighbour::report_piece $result]
    ::neighbour::summary $result
}

foreach pair $pieces {
    lassign $pair master pin
    test neighbour-$master-$pin "$master's piece $pin at ff within its cut limits" \
        -body [list run_piece_cell $master $pin] -match glob -result "NEIGHBOUR $master $pin PASS *"
}

# PIECECELL of the site check's cases: a VDD site at x 1.20 and a piece VDDT
# at x 6.00 with 10 cuts a layer of Via2 to Via4 and 3 TopVia1 rows
proc piece_case {name} {
    file join $::root tests cases sites piece $name
}

proc piece_cell {pin args} {
    set options [dict create \
        lef      [piece_case PIECECELL.lef] \
        mag      [piece_case mag/PIECECELL.mag] \
        currents [piece_case currents_ff.txt]]
    foreach {key value} $args {
        dict set options $key $value
    }
    if {$pin in {VDD VSS}} {
        return [::neighbour::analyse PIECECELL $pin $options]
    }
    ::neighbour::analyse_piece PIECECELL $pin $options
}

proc piece_cuts {result} {
    lmap entry [dict get $result cuts] {
        format "%s %.4f %s" [dict get $entry layer] [dict get $entry value] \
            [::neighbour::verdict [::neighbour::within $entry]]
    }
}

# 10 cuts of 9 ohm on each of Via2 to Via4 and 3 TopVia1 cuts of 2.2 ohm
test neighbour-piece-hand {a piece's stack against a hand sum of its cuts} -body {
    set result [piece_cell VDDT]
    set hand [expr {9.0 / 10 * 3 + 2.2 / 3}]
    list [dict get $result counts] [format %.4f $hand] \
        [expr {abs([dict get $result ohms] - $hand) < 1e-12}] \
        [format %.4f [dict get $result drop]] [format %.4f [expr {3.99 * $hand}]]
} -result {{0 10 10 10 3} 3.4333 1 13.6990 13.6990}

test neighbour-piece-under {a piece's current just under its Via2 to Via4 cuts passes} -body {
    set result [piece_cell VDDT]
    list [piece_cuts $result] [::neighbour::summary $result]
} -result {{{Via2 0.3990 pass} {Via3 0.3990 pass} {Via4 0.3990 pass} {TopVia1 1.3300 pass}}\
    {NEIGHBOUR PIECECELL VDDT PASS (0 of 4 cuts over the limit)}}

test neighbour-piece-over {a piece's current just over its Via2 to Via4 cuts fails} -body {
    set result [piece_cell VDDT currents [piece_case currents_over_ff.txt]]
    list [piece_cuts $result] [::neighbour::summary $result]
} -result {{{Via2 0.4010 FAIL} {Via3 0.4010 FAIL} {Via4 0.4010 FAIL} {TopVia1 1.3367 pass}}\
    {NEIGHBOUR PIECECELL VDDT FAIL (3 of 4 cuts over the limit)}}

# A pad from y 2.44 to 4.70 um takes 2 TopVia1 rows.
test neighbour-piece-topvia1 {a piece's current just under its TopVia1 cuts passes, just over fails} -body {
    set under [piece_cell VDDT lef [piece_case short_pad.lef] currents [piece_case currents_short_under_ff.txt]]
    set over  [piece_cell VDDT lef [piece_case short_pad.lef] currents [piece_case currents_short_over_ff.txt]]
    list [lindex [piece_cuts $under] end] [dict get $under pass] \
        [lindex [piece_cuts $over] end] [dict get $over pass]
} -result {{TopVia1 1.3950 pass} 1 {TopVia1 1.4050 FAIL} 0}

test neighbour-piece-via1 {a piece with a Via1 onto its rail fails} -body {
    set result [piece_cell VDDT mag [piece_case mag_via1_rail/PIECECELL.mag]]
    list [dict get $result rail_cuts] [::neighbour::summary $result]
} -result {2 {NEIGHBOUR PIECECELL VDDT FAIL (0 of 4 cuts over the limit, 2 Via1 cuts onto the rail)}}

test neighbour-piece-rail {a piece's row does not load its cell's rail} -body {
    set result [piece_cell VDD]
    set total 0.0
    foreach rail [dict get $result rails] {
        set total [expr {$total + [dict get $rail left] + [dict get $rail right]}]
        foreach entry [dict get $rail stacks] {
            set total [expr {$total + [dict get $entry amps]}]
        }
    }
    list [dict get $result amps] [format %.6f $total]
} -result {0.02 0.020000}

test neighbour-piece-no-row {a piece without a row in the current table cannot be judged} -body {
    catch {piece_cell VDDT currents [piece_case currents_no_row_ff.txt]} message
    set message
} -result "[file join $root tests cases sites piece currents_no_row_ff.txt] has no row of PIECECELL VDDT"

test neighbour-piece-none {a pin that is no supply piece of the cell cannot be judged} -body {
    catch {piece_cell TAILB} message
    set message
} -result "[file join $root tests cases sites piece PIECECELL.lef]: MACRO PIECECELL has no supply piece TAILB"

test neighbour-piece-cli {the command line judges a piece pin, with its verdict as the exit status} -body {
    set options [list --lef [piece_case PIECECELL.lef] --mag [piece_case mag/PIECECELL.mag]]
    list [run_model PIECECELL VDDT {*}$options --currents [piece_case currents_ff.txt]] \
        [run_model PIECECELL VDDT {*}$options --currents [piece_case currents_over_ff.txt]]
} -result {{0 {NEIGHBOUR PIECECELL VDDT PASS (0 of 4 cuts over the limit)}}\
    {1 {NEIGHBOUR PIECECELL VDDT FAIL (3 of 4 cuts over the limit)}}}

# ==============================================================================
# Stack resistance
# ==============================================================================

test neighbour-stack-hand {TERM50's VDD stack against a hand sum of its cuts} -body {
    set result [::neighbour::analyse TERM50 VDD]
    set entry  [lindex [dict get [lindex [dict get $result rails] 0] stacks] 0]
    set counts [dict get $entry site counts]

    # 10 cuts a layer of Via1 to Via4 at 9 ohm, one TopVia1 cut at 2.2 ohm
    set hand [expr {9.0 / 10 + 9.0 / 10 + 9.0 / 10 + 9.0 / 10 + 2.2 / 1}]
    list $counts [format %.4f $hand] [expr {abs([dict get $entry ohms] - $hand) < 1e-12}]
} -result {{10 10 10 10 1} 5.8000 1}

test neighbour-stack-open {a stack without a cut on a layer carries nothing and names no cut of that layer} -body {
    set site [dict create rail vdd x 48.0 c1 46.8 c2 49.2 counts {1 0 10 10 3}]
    set solved [::neighbour::solve_rail 96.0 0.44 {{46.8 49.2 1.0}} [list $site]]
    list [::neighbour::stack_ohms {1 0 10 10 3}] [dict get $solved stacks] \
        [format %.6f [expr {[dict get $solved left] + [dict get $solved right]}]]
} -result {{} 0.0 1.000000}

# ==============================================================================
# Limits
# ==============================================================================

test neighbour-cut-under {a Via1 cut just under 0.4 mA passes} -body {
    set result [made_up VDD]
    list [cut_line $result] [dict get $result over_cuts] [dict get $result pass]
} -result {{Via1 0.39991 pass} 0 1}

test neighbour-cut-over {a Via1 cut just over 0.4 mA fails} -body {
    set result [made_up VDD currents [case_path currents_over.txt]]
    list [cut_line $result] [dict get $result over_cuts] [dict get $result over_segments] \
        [dict get $result pass]
} -result {{Via1 0.40023 FAIL} 1 0 0}

test neighbour-segment-under {a rail end just under 1 mA per um passes} -body {
    set result [made_up VSS]
    list [segment_line $result] [dict get $result over_segments] [dict get $result pass]
} -result {{VSS lower 0.000 0.480 0.99952 pass} 0 1}

test neighbour-segment-over {a rail end just over 1 mA per um fails, at both ends of both rails} -body {
    set result [made_up VSS currents [case_path currents_over.txt]]
    list [segment_line $result] [dict get $result over_segments] [dict get $result pass]
} -result {{VSS lower 0.000 0.480 1.00065 FAIL} 4 0}

test neighbour-segment-narrow {a rail from 0.16 to 0.36 um wide is judged by its current in all} -body {
    ::block_checks::line_limit Metal1 0.30 0.35
} -result {0.35 0.36 {mA in all}}

test neighbour-uniform-rail {a rail drawn uniformly between two held ends matches its hand figures} -body {
    set solved [::neighbour::solve_rail 96.0 0.44 {{0.0 96.0 0.5}} {}]
    set first [lindex [dict get $solved segments] 0 2]

    # half to each end, less the first node's own share, and I R / 8 at the middle
    list [format %.6f [dict get $solved left]] [format %.6f [dict get $solved right]] \
        [format %.6f [expr {$first - (0.25 - 0.5 * 0.48 / 96.0 / 2.0)}]] \
        [format %.6f [tcl::mathfunc::max {*}[dict get $solved volts]]] \
        [format %.6f [expr {0.5 * 0.110 * 96.0 / 0.44 / 8.0}]]
} -result {0.250000 0.250000 0.000000 1.500000 1.500000}

# ==============================================================================
# Inputs
# ==============================================================================

test neighbour-no-lef {a missing LEF fails with its path} -body {
    refusal VDD lef [case_path none.lef]
} -result "no LEF of NBCELL: there is no file [case_path none.lef]"

test neighbour-no-macro {a LEF without the cell's MACRO fails} -body {
    refusal VDD lef [case_path other_macro.lef]
} -result "[case_path other_macro.lef] has no MACRO NBCELL"

test neighbour-no-pin {a LEF without the net's PIN fails} -body {
    refusal VSS lef [case_path no_vss.lef]
} -result "[case_path no_vss.lef]: MACRO NBCELL has no PIN VSS"

test neighbour-short-rail {a rail that stops short of the cell's edge fails} -body {
    refusal VSS lef [case_path short_rail.lef]
} -result {MACRO NBCELL PIN VSS has 0 full-width Metal1 RECTs in y -0.22 to 0.42, not one}

test neighbour-garbled-lef {a LEF that the site check cannot read fails} -body {
    refusal VDD lef [case_path polygon.lef]
} -match glob -result "[case_path polygon.lef]: line * POLYGON on Metal1 in MACRO NBCELL, only RECTs can be checked"

test neighbour-no-layout {a missing layout fails with its path} -body {
    refusal VDD mag [case_path mag/none.mag]
} -result "no layout of NBCELL: there is no file [case_path mag/none.mag]"

test neighbour-no-row {a current table without the cell's row fails} -body {
    refusal VDD currents [case_path currents_no_row.txt]
} -result "[case_path currents_no_row.txt] has no row of NBCELL VDD"

test neighbour-garbled-currents {a current table with a figure that is no number fails} -body {
    refusal VDD currents [case_path currents_garbled.txt]
} -result "[case_path currents_garbled.txt]: currents_garbled.txt line 6: '1.2x40' is not a number"

test neighbour-no-currents {a missing current table fails} -body {
    refusal VDD currents [case_path none.txt]
} -result "[case_path none.txt]: there is no file [case_path none.txt]"

test neighbour-not-supply {a net other than VDD or VSS fails} -body {
    refusal TAILB
} -result {TAILB is not a supply net, VDD or VSS}

test neighbour-cli-refusal {the command line fails on a missing input and says why} -body {
    run_model NBCELL VDD --lef [case_path none.lef] --mag [case_path mag/NBCELL.mag] \
        --currents [case_path currents_under.txt]
} -result [list 1 "NEIGHBOUR NBCELL VDD FAIL (cannot run: no LEF of NBCELL: there is no file [case_path none.lef])"]

test neighbour-cli-usage {the command line fails without a cell and net} -body {
    lindex [run_model TERM50] 0
} -result 2

# ==============================================================================
# Worst figures
# ==============================================================================

test neighbour-worst-segment {the worst segment is found in either order} -body {
    set low  [dict create rail A x1 0.0 x2 0.48 value 0.62 limit 1.0]
    set high [dict create rail A x1 0.48 x2 0.96 value 0.71 limit 1.0]
    list [dict get [::neighbour::worst [list $low $high]] x1] \
        [dict get [::neighbour::worst [list $high $low]] x1]
} -result {0.48 0.48}

test neighbour-worst-cut {the worst cut is judged against its own layer's limit in either order} -body {
    set via1 [dict create layer Via1 value 0.36 limit [::block_checks::cut_limit Via1]]
    set top  [dict create layer TopVia1 value 1.10 limit [::block_checks::cut_limit TopVia1]]
    list [dict get [::neighbour::worst [list $via1 $top]] layer] \
        [dict get [::neighbour::worst [list $top $via1]] layer]
} -result {Via1 Via1}

test neighbour-worst-tie {of two equal figures the first is kept} -body {
    set a [dict create name a value 0.5 limit 1.0]
    set b [dict create name b value [expr {0.5 * (1.0 + 1e-13)}] limit 1.0]
    list [dict get [::neighbour::worst [list $a $b]] name] [dict get [::neighbour::worst [list $b $a]] name]
} -result {a b}

cleanupTests
