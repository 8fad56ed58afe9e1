# ==============================================================================
# datasheet.test  Cases of the datasheet generator
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
set tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
               "datasheet_test_[pid]"]
source [file join $root char datasheet.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# fresh scratch folder
proc scratch {name} {
    set folder [file join $::tmp $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# generator run as a process, stderr with stdout
proc generate {args} {
    set command [list [info nameofexecutable] [file join $::root char datasheet.tcl] {*}$args]
    set pipe [open |[concat $command [list 2>@1]] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trimright $output]
}

# datasheet of one case into a scratch folder, or the generator's message
proc sheet {name csv {run "test run of the datasheet cases"}} {
    set out [file join [scratch $name] datasheet.rst]
    lassign [generate --run $run --values [file join $::cases $csv] --out $out] status output
    if {$status} {
        error "generator exit $status: $output"
    }
    set channel [open $out r]
    set text [read $channel]
    close $channel
    return $text
}

# list-table rows of a datasheet by their first cell
proc table_rows {text} {
    set rows    [dict create]
    set current {}
    foreach line [concat [split $text \n] [list ""]] {
        if {[regexp {^   \* - (.*)$} $line -> cell] || ![regexp {^     - (.*)$} $line -> cell]} {
            if {[llength $current]} {
                dict set rows [lindex $current 0] $current
            }
            set current {}
            if {![regexp {^   \* - (.*)$} $line -> cell]} {
                continue
            }
        }
        lappend current $cell
    }
    return $rows
}

# cell of a row under a column of the cell tables
proc cell_of {text row column} {
    set rows   [table_rows $text]
    set index  [lsearch -exact [dict get $rows Row] $column]
    if {$index < 0} {
        error "no column $column"
    }
    lindex [dict get $rows ``$row``] $index
}

# whether a text holds a sentence, wherever its lines break
proc says {text sentence} {
    set pattern [string map {" " {\s+}} [regsub -all {[][\\.*+?(){}|^$]} $sentence {\\&}]]
    regexp -- $pattern $text
}

# files left in a folder
proc leftover {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder * .*] {
        set name [file tail $path]
        if {$name in {. ..}} continue
        set name
    }]
}

# generator run on a bad case against an existing datasheet, which must stay
proc refused {name csv args} {
    set folder [scratch $name]
    set out [file join $folder datasheet.rst]
    set channel [open $out w]
    puts -nonewline $channel "earlier datasheet\n"
    close $channel
    if {![llength $args]} {
        set args [list --run "test run of the datasheet cases"]
    }
    lassign [generate {*}$args --values [file join $::cases $csv] --out $out] status output
    set channel [open $out r]
    set kept [read $channel]
    close $channel
    list $status $output [expr {$kept eq "earlier datasheet\n"}] [leftover $folder]
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

test datasheet-number-figures "values keep four significant figures, counts stay whole" -body {
    lmap value {81.997472 0.00015666 1.0e-5 12345.6 3073.2 5.0 -16.914975 0.0 404.009} {
        ::datasheet::format_number $value
    }
} -result {82.00 0.0001567 1.000e-5 12350 3073 5 -16.91 0 404.0}

test datasheet-number-rates "a listed rate is given as printed" -body {
    lmap text {6.4 8.0 2.5 1.25 5} {::datasheet::format_rate $text}
} -result {6.4 8 2.5 1.25 5}

test datasheet-csv-quoted "a quoted field keeps its comma" -body {
    ::datasheet::split_csv {rxamp_offset,"tt, 3sigma of 30 samples",-16.9,mV,layout} here
} -result {rxamp_offset {tt, 3sigma of 30 samples} -16.9 mV layout}

# ------------------------------------------------------------------------------
# Limits met and missed
# ------------------------------------------------------------------------------

test datasheet-min-met "a min row just inside its limit is met" -body {
    set text [sheet min_met limits_edges.csv]
    list [cell_of $text rxamp_swing tt] [cell_of $text rxamp_swing ss] [cell_of $text rxamp_swing Verdict]
} -result {120.0 120.0 met}

test datasheet-min-missed "a min row just past its limit is a miss, listed with value and limit" -body {
    set text [sheet min_missed limits_edges.csv]
    list [cell_of $text txdrv_x1_swing ss] [cell_of $text txdrv_x1_swing Verdict] \
         [says $text "is 69.99 mV at ss, against at least 70 mV."]
} -result {69.99 miss 1}

test datasheet-max-met "a max row just inside its limit is met" -body {
    set text [sheet max_met limits_edges.csv]
    list [cell_of $text rxamp_delay tt] [cell_of $text rxamp_delay ss] [cell_of $text rxamp_delay Verdict]
} -result {79.99 79.99 met}

test datasheet-max-missed "a max row just past its limit is a miss, listed with value and limit" -body {
    set text [sheet max_missed limits_edges.csv]
    list [cell_of $text txdrv_x1_delay tt] [cell_of $text txdrv_x1_delay ss] \
         [cell_of $text txdrv_x1_delay Verdict] \
         [says $text "``txdrv_x1_delay`` (larger of rise and fall delay) is 60.01 ps at ss, against at most 60 ps."]
} -result {59.99 60.01 miss 1}

# tests/cases/datasheet/precision.csv puts rxamp_delay 0.55 ps (tt) and
# 0.45 ps (ss) under its limit, and txdrv_x1_swing 0.214% (tt) and 0.185%
# (ss) of itself over its limit.
test datasheet-precision-delay "a delay within 0.5 ps of its limit says so, one just beyond does not" -body {
    set text [sheet precision precision.csv]
    list [says $text "At tt, ``rxamp_delay`` lies"] \
         [says $text "At ss, ``rxamp_delay`` lies 0.45 ps from its limit, less than the 0.5 ps to which delays are given."]
} -result {0 1}

test datasheet-precision-swing "a swing within 0.2% of itself from its limit says so, one just beyond does not" -body {
    set text [sheet precision precision.csv]
    list [says $text "At tt, ``txdrv_x1_swing`` lies"] \
         [says $text "At ss, ``txdrv_x1_swing`` lies 0.19 % from its limit, less than the 0.2 % to which swings are given."] \
         [says $text "``rxamp_swing`` lies"]
} -result {0 1 0}

test datasheet-precision-table "the conditions give the precision of delays, swings and energies" -body {
    set rows [table_rows [sheet precision_table precision.csv]]
    lmap name {Delays Swings Energies} {dict get $rows $name}
} -result {{Delays {0.5 ps}} {Swings {0.2% of the figure}} {Energies {0.2% of the figure}}}

test datasheet-miss-near-limit "a miss that rounds to its limit is given with more figures" -body {
    set text [sheet near_limit limits_edges.csv]
    list [cell_of $text txdrv_x1_idd tt] [cell_of $text txdrv_x1_idd ss] [cell_of $text txdrv_x1_idd Verdict] \
         [says $text "TXDRV_X1 misses three limits in this run:"]
} -result {3200 3200.004 miss 1}

test datasheet-summary "the conditions section counts the rows met, missed and not measured" -body {
    set text [sheet summary limits_edges.csv]
    says $text "Of the 30 rows in the tables below, 2 meet their limits at all specified corners, 3 miss them and 25 were not measured."
} -result 1

# ------------------------------------------------------------------------------
# Rows not measured
# ------------------------------------------------------------------------------

test datasheet-absent-corner "a figure absent at one corner says not measured there" -body {
    set text [sheet absent_corner absent_ss.csv]
    list [cell_of $text txdrv_x1_delay tt] [cell_of $text txdrv_x1_delay ss] \
         [cell_of $text txdrv_x1_delay Verdict] [cell_of $text txdrv_x1_swing Verdict]
} -result {59.50 {not measured} {met at tt only} met}

test datasheet-absent-row "a row absent from the values says not measured, never blank or zero" -body {
    set text [sheet absent_row absent_ss.csv]
    lrange [dict get [table_rows $text] ``txdrv_x1_rate``] 3 end
} -result {{not measured} {not measured} Gb/s {not measured}}

test datasheet-not-characterised "cells with no figure are listed as not yet characterised" -body {
    set text [sheet silent absent_ss.csv]
    regexp {Cells not yet characterised\n=+\n\n[^\n]*\n[^\n]*\n\n\* TERM50\n\* BIASMIR\n\* RXAMP\n\* C2S\n\* TXDRV_X2\n} $text
} -result 1

test datasheet-release-tables "every Release 1 cell has a table even without figures" -body {
    set text [sheet release absent_ss.csv]
    regexp -all -line {^[0-9]+ (TERM50|BIASMIR|TXDRV_X1|RXAMP|C2S)$} $text
} -result 5

test datasheet-conditions "values at several conditions give a range, schematic rows are marked" -body {
    set text [sheet conditions conditions.csv]
    list [cell_of $text rxamp_idd tt] [cell_of $text rxamp_idd ss] \
         [cell_of $text c2s_idd Verdict] [says $text "The row ``c2s_idd`` was simulated on the schematic netlist"]
} -result {{500.2 to 610.7} 404 {met (schematic)} 1}

test datasheet-cellless-row "a row of no cell gets a table named after its bench" -body {
    set text [sheet cellless cellless_row.csv]
    list [regexp -line {^[0-9]+ DEMO$} $text] [cell_of $text demo_bit_errors ss] \
         [cell_of $text demo_bit_errors Verdict] [says $text "belongs to no cell"]
} -result {1 2 miss 0}

# ------------------------------------------------------------------------------
# The run named
# ------------------------------------------------------------------------------

test datasheet-run-named "the run label stands in the first line, the conditions and every table" -body {
    set text [sheet run_named absent_ss.csv "sign-off run of commit 0000000, 2026-01-01"]
    set lines [split $text \n]
    list [string match {.. Generated by char/datasheet.tcl*sign-off run of commit 0000000, 2026-01-01*by hand.} \
              [lindex $lines 0]] \
         [says $text "Every figure in this datasheet comes from the sign-off run of commit 0000000, 2026-01-01."] \
         [regexp -all {The following table gives the figures of [A-Z0-9_]+ from the\s+sign-off\s+run\s+of\s+commit\s+0000000,\s+2026-01-01\.} $text]
} -result {1 1 5}

test datasheet-no-run "without --run the generator fails and writes nothing" -body {
    set folder [scratch no_run]
    set out [file join $folder datasheet.rst]
    lassign [generate --values [file join $cases absent_ss.csv] --out $out] status output
    list $status [string match "datasheet: --run LABEL must name*" $output] [leftover $folder]
} -result {1 1 {}}

test datasheet-run-empty "an empty run label is refused and the earlier datasheet kept" -body {
    refused run_empty absent_ss.csv --run "  "
} -match glob -result {1 {datasheet: --run LABEL must name*} 1 datasheet.rst}

# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

test datasheet-missing-file "a missing values file fails and keeps the earlier datasheet" -body {
    refused missing no_such_values.csv
} -match glob -result {1 {datasheet: values file */no_such_values.csv does not exist} 1 datasheet.rst}

test datasheet-garbled-quote "a line with an unclosed quote fails" -body {
    refused garbled_quote garbled_quote.csv
} -match glob -result {1 {datasheet: */garbled_quote.csv line 3 has an unclosed quote} 1 datasheet.rst}

test datasheet-garbled-fields "a line of the wrong number of fields fails" -body {
    refused garbled_fields garbled_fields.csv
} -match glob -result {1 {datasheet: */garbled_fields.csv line 3 has 1 fields where the header has 5} 1 datasheet.rst}

test datasheet-not-number "a value that is not a number fails" -body {
    refused not_number not_number.csv
} -match glob -result {1 {datasheet: */not_number.csv line 3 gives the value 'nan' for txdrv_x1_swing, which is not a number} 1 datasheet.rst}

test datasheet-unknown-corner "a corner the limits file does not know fails" -body {
    refused unknown_corner unknown_corner.csv
} -match glob -result {1 {datasheet: */unknown_corner.csv line 3 gives corner 'ff', which is not one of tt ss} 1 datasheet.rst}

test datasheet-unknown-row "a row the limits file does not know fails" -body {
    refused unknown_row unknown_row.csv
} -match glob -result {1 {datasheet: */unknown_row.csv line 3 gives row 'txdrv_x1_jitter', which the limits file does not know} 1 datasheet.rst}

test datasheet-missing-column "a header without the netlist column fails" -body {
    refused no_column no_netlist_column.csv
} -match glob -result {1 {datasheet: */no_netlist_column.csv has no column netlist *} 1 datasheet.rst}

test datasheet-header-only "a values file with no figure fails" -body {
    refused header_only header_only.csv
} -match glob -result {1 {datasheet: */header_only.csv holds no figure} 1 datasheet.rst}

test datasheet-wrong-unit "a unit other than the limits file's fails" -body {
    refused wrong_unit wrong_unit.csv
} -match glob -result {1 {datasheet: */wrong_unit.csv line 2 gives txdrv_x1_swing in 'V' where the limits file says 'mV'} 1 datasheet.rst}

test datasheet-no-folder "an output folder that does not exist fails" -body {
    set folder [scratch no_folder]
    lassign [generate --run "test run" --values [file join $cases absent_ss.csv] \
                 --out [file join $folder missing datasheet.rst]] status output
    list $status $output [leftover $folder]
} -match glob -result {1 {datasheet: output folder */missing does not exist} {}}

# ------------------------------------------------------------------------------
# Rows of the configuration
# ------------------------------------------------------------------------------

test datasheet-own-rows "a row of the configuration stands in its cell's table with its corners" -body {
    set out [file join [scratch own_rows] datasheet.rst]
    lassign [generate --run "test run of the datasheet cases" --values [file join $cases own_rows.csv] \
                 --config [file join $cases own_rows.toml] --out $out] status output
    set channel [open $out r]
    set text [read $channel]
    close $channel
    list $status [cell_of $text rxmsff_fullclk_sens ss] [cell_of $text rxmsff_fullclk_sens Verdict] \
        [says $text "``rxmsff_fullclk_sens`` is specified at ss only."]
} -result {0 70 met 1}

test datasheet-own-rows-twice "a configuration row that repeats a limits row fails" -body {
    refused own_rows_twice own_rows.csv --run "test run of the datasheet cases" \
        --config [file join $cases own_rows_twice.toml]
} -match glob -result {1 {datasheet: row rxmsff_sens of */own_rows_twice.toml is also a row of the limits file} 1 datasheet.rst}

test datasheet-c2s-supply "C2S's table says in which state its supply current is read" -body {
    set text [sheet c2s_supply conditions.csv]
    set section [string range $text [string first "C2S\n===" $text] end]
    says $section "``c2s_idd`` is read with A low. With A high C2S draws more."
} -result 1

test datasheet-clock-drive "a latch's table states its clock drive" -body {
    says [sheet clock_drive own_rows.csv] "each clock pin has its own kit sg13g2_inv_16."
} -result 1

test datasheet-c2s-input "the conditions name the ideal sources of the CML and line inputs" -body {
    says [sheet c2s_input conditions.csv] "The CML input of C2S and the line input of RXAMP are ideal voltage sources whose edges take a tenth of a bit."
} -result 1

# ------------------------------------------------------------------------------
# The sign-off run's values
# ------------------------------------------------------------------------------

# values_run.csv is spec/values.csv of a sign-off run, copied unchanged. Each
# of its values must stand in its row and corner to four significant figures,
# a listed rate exactly, and a miss must lie outside the limit that the table
# prints.
test datasheet-run-values "every value of the sign-off run stands in the datasheet as printed" -body {
    set text  [sheet run_values values_run.csv]
    set rows  [table_rows $text]
    set lines [lrange [split [string trim [read [set channel [open [file join $cases values_run.csv]]]]] \n] 1 end]
    close $channel
    set wrong {}
    set count 0
    foreach line $lines {
        set fields [::datasheet::split_csv $line values_run.csv]
        lassign $fields name where value unit
        set corner [lindex [split $where " ,"] 0]
        if {![dict exists $rows ``$name``]} {
            lappend wrong "$name missing"
            continue
        }
        set shown [cell_of $text $name $corner]
        set found 0
        foreach number [regexp -all -inline {[-+]?[0-9.]+(?:e[-+]?[0-9]+)?} $shown] {
            if {$unit in {Gb/s GHz} ? $number == $value
                : abs($number - $value) <= 5e-4 * abs($value)} {
                set found 1
            }
        }
        if {!$found} {
            lappend wrong "$name $where $value shown as '$shown'"
        }
        if {[cell_of $text $name Unit] ne $unit} {
            lappend wrong "$name unit"
        }
        incr count
    }

    # misses against the printed limits
    dict for {first row} $rows {
        if {![regexp {^``(.*)``$} $first -> name]} {
            continue
        }
        set limit [lindex $row 2]
        set outside 0
        foreach line $lines {
            lassign [::datasheet::split_csv $line values_run.csv] other where value
            if {$other ne $name} {
                continue
            }
            if {[regexp {^at least (\S+)$} $limit -> low] && $value < $low
                || [regexp {^at most (\S+)$} $limit -> high] && $value > $high
                || [regexp {^(\S+) to (\S+)$} $limit -> low high] && ($value < $low || $value > $high)} {
                set outside 1
            }
        }
        if {$outside != [string match miss* [lindex $row end]]} {
            lappend wrong "$name verdict [lindex $row end]"
        }
    }
    list [expr {$count > 0}] $wrong
} -result {1 {}}

file delete -force $tmp
cleanupTests
