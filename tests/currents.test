# ==============================================================================
# currents.test  Cases of the static current runs and their tables
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases currents]
set built [file join $root build currents]
set tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
               "currents_test_[pid]"]
source [file join $root char currents.tcl]
source [file join $root flow tables.tcl]

# The run outputs in tests/cases/currents/run/ff are those of an ff run of
# char/currents.tcl on the extracted netlists. TERM50's comes from a later ff
# run, the first with its VDDT pin. The other inputs are:
#   garbled.out         TXDRV_X1's output with y_n_ma_1 written as 3.153753e+0x
#   missing_figure.out  TXDRV_X1's output without y_n_ma_2
#   twice.out           TXDRV_X1's output with y_ma_1 printed again
#   ngspice_fails.sh    prints an error and exits 3
#   ngspice_writes.sh   prints the file given as its first argument

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case {name} {
    file join $::cases $name
}

# a copy of the ff run folders, with one cell's output replaced by a case
# file or left out
proc run_tree {name {cell ""} {output ""}} {
    set folder [file join $::tmp $name]
    file delete -force $folder
    file mkdir $folder
    file copy [case run/ff] $folder
    if {$cell ne "" && $output eq ""} {
        file delete -force [file join $folder ff $cell]
    } elseif {$cell ne ""} {
        file copy -force [case $output] [file join $folder ff $cell run.out]
    }
    return $folder
}

# a folder of empty netlists, enough for the runs of a stand-in ngspice
proc netlists {} {
    set folder [file join $::tmp netlists]
    file mkdir $folder
    foreach cell {BIASMIR TXDRV_X1 TERM50 RXAMP C2S RXLATCH RXMSFF} {
        close [open [file join $folder $cell.spice] w]
    }
    return $folder
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc run_main {args} {
    set pipe [open |[list [info nameofexecutable] [file join $::root char currents.tcl] {*}$args 2>@1] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trimright $output]
}

file mkdir $tmp

# input levels of the deck cases, in volts between the legs
set levels {cml 0.37 line 0.12}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

test currents-deck-ff "the ff deck names the ff models, temperature and supply" -body {
    set lines [split [::currents::deck TXDRV_X1 ff [netlists] $levels] \n]
    lmap line {".lib cornerMOSlv.lib mos_ff" ".lib cornerRES.lib res_bcs" ".temp -40" "VDD vdd 0 1.32"
               "VA a 0 1.32" "VAN a_n 0 0.9500" "alter va dc=0.9500" "alter van dc=1.32" "set num_threads=1"} {
        expr {$line in $lines}
    }
} -result {1 1 1 1 1 1 1 1 1}

test currents-deck-tt "the tt deck names the tt models, temperature and supply" -body {
    set lines [split [::currents::deck RXAMP tt [netlists] $levels] \n]
    lmap line {".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" ".temp 25" "VDD vdd 0 1.20"
               "VAN a_n 0 1.0800" "alter va dc=1.0800"} {
        expr {$line in $lines}
    }
} -result {1 1 1 1 1 1}

test currents-deck-latch-start "a latch's operating points start from Q high, the flip-flop's master too" -body {
    list [lsearch -inline [split [::currents::deck RXLATCH ff [netlists] $levels] \n] {.nodeset *}] \
         [lsearch -inline [split [::currents::deck RXMSFF tt [netlists] $levels] \n] {.nodeset *}]
} -result {{.nodeset v(q)=1.32 v(q_n)=1.020} {.nodeset v(q)=1.20 v(q_n)=0.900 v(xdut.m)=1.20 v(xdut.m_n)=0.900}}

test currents-deck-supplies "driver, termination and bias each have their own supplies" -body {
    set lines [split [::currents::deck TERM50 tt [netlists] $levels] \n]
    list [lsearch -inline $lines {XBIAS *}] [lsearch -inline $lines {XDRV *}] [lsearch -inline $lines {XTERM *}] \
         [lsearch -all -inline $lines {let p_ma_*}]
} -result {{XBIAS bdd tailb swref tailb bdd bss BIASMIR} {XDRV a a_n y y_n tailb swref vdd vss TXDRV_X1} {XTERM p n tdt tailb swref tdd tss TERM50} {{let p_ma_1 = i(vlp) * 1e3} {let p_ma_2 = i(vlp) * 1e3}}}

test currents-deck-biasmir "BIASMIR is run once, enabled, with NB on its own TAILB" -body {
    set lines [split [::currents::deck BIASMIR ff [netlists] $levels] \n]
    list [lsearch -inline $lines {XDUT *}] [llength [lsearch -all $lines op]] [lsearch -all -inline $lines {alter *}]
} -result {{XDUT vdd tailb swref tailb vdd vss BIASMIR} 1 {}}

test currents-deck-unit "the tail unit is five fingers with its drain at 0.45 V" -body {
    set lines [split [::currents::deck C2S ff [netlists] $levels] \n]
    list [lsearch -inline $lines {XUNIT *}] [lsearch -inline $lines {VUNIT *}]
} -result {{XUNIT du tailb 0 0 sg13_lv_nmos w=0.8u l=0.5u ng=1 m=5} {VUNIT du 0 0.45}}

test currents-deck-clocked "a latch deck holds its data and clock pairs, the clock both ways" -body {
    set lines [split [::currents::deck RXMSFF ff [netlists] $levels] \n]
    list [lsearch -all -inline -regexp $lines {^V(D|DN|CLK|CLKN) }] [lsearch -inline $lines {XDUT *}] \
         [llength [lsearch -all $lines op]] [lrange [lsearch -all -inline $lines {alter *}] 8 end]
} -result {{{VD d 0 1.32} {VDN d_n 0 0.9500} {VCLK clk 0 1.32} {VCLKN clk_n 0 0}} {XDUT d d_n clk clk_n q q_n tailb swref vdd vss RXMSFF} 4 {{alter vd dc=0.9500} {alter vdn dc=1.32} {alter vclk dc=0} {alter vclkn dc=1.32}}}

test currents-state-names "each state is named by the high pin of each pair" -body {
    list [lmap state [::currents::states RXLATCH] {::currents::state_name RXLATCH $state}] \
         [lmap state [::currents::states C2S] {::currents::state_name C2S $state}]
} -result {{{D and CLK} {D_N and CLK} {D and CLK_N} {D_N and CLK_N}} {A A_N}}

test currents-deck-corner "an unknown corner is an error" -body {
    ::currents::deck C2S ss [netlists] $levels
} -returnCodes error -result {currents: unknown corner 'ss' (not tt or ff)}

# ------------------------------------------------------------------------------
# Input levels
# ------------------------------------------------------------------------------

# a levels output with the given figures in mV
proc level_output {name stage rxamp latch line} {
    write_file [file join $::tmp levels $name.out] \
        [format "stage_mv = %s\nrxamp_mv = %s\nlatch_mv = %s\nline_mv = %s" $stage $rxamp $latch $line]
}

test currents-level-deck "the levels deck steers the CML stage, drives the line into RXAMP and holds the latch open" -body {
    set lines [split [::currents::level_deck ff [netlists]] \n]
    lmap line {"VDI di 0 1.32" "VDN dn 0 0" "XST ts tailb 0 0 sg13_lv_nmos w=0.8u l=0.5u ng=1 m=30"
               "XDRV a a_n y y_n tailb swref vdd vss TXDRV_X1" "XRX y y_n ry ry_n tailb swref vdd vss RXAMP"
               "VCLK clk 0 1.32" "XLAT a a_n clk clk_n q q_n tailb swref vdd vss RXLATCH"
               "let line_mv = abs(v(y) - v(y_n)) * 1e3" "set num_threads=1" ".temp -40"} {
        expr {$line in $lines}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

# tests/cases/currents/levels/ff.out is the output of the levels deck of an
# ff run of char/currents.tcl on the extracted netlists of commit e57f1f1.
test currents-levels-read "each kind takes the largest level of its outputs" -body {
    lassign [::currents::read_levels [case levels/ff.out]] levels outputs
    list [dict map {kind volts} $levels {format %.4f $volts}] [dict keys [dict get $outputs cml]]
} -result {{cml 0.4695 line 0.1466} {stage rxamp latch}}

test currents-levels-first "the largest CML level is taken when the first output gives it" -body {
    dict get [lindex [::currents::read_levels [level_output first 480.0 470.0 300.0 150.0]] 0] cml
} -result 0.48

test currents-levels-last "the largest CML level is taken when the last output gives it" -body {
    dict get [lindex [::currents::read_levels [level_output last 300.0 470.0 480.0 150.0]] 0] cml
} -result 0.48

test currents-levels-zero "an output that gives no level is an error" -body {
    ::currents::read_levels [level_output zero 378.0 0.0 365.0 146.0]
} -returnCodes error -match glob -result {currents: *zero.out gives the rxamp level as 0.0 mV}

test currents-levels-garbled "a garbled level is an error" -body {
    ::currents::read_levels [level_output garbled 378.0 4.69e+0x 365.0 146.0]
} -returnCodes error -match glob -result {currents: *garbled.out line 2 rxamp_mv = '4.69e+0x', not a number}

test currents-levels-missing "a levels output without one of its figures is an error" -body {
    ::currents::read_levels [write_file [file join $tmp levels missing.out] "stage_mv = 378.0\nrxamp_mv = 469.0"]
} -returnCodes error -match glob -result {currents: *missing.out has no line 'latch_mv = number'}

test currents-level-kind "a cell whose input kind has no level is an error" -body {
    ::currents::deck RXAMP ff [netlists] {cml 0.37}
} -returnCodes error -result {currents: no line input level for RXAMP}

test currents-table-levels "the table's header gives the levels that its inputs were held at" -body {
    lassign [::currents::read_levels [case levels/ff.out]] levels outputs
    set text [::currents::table_text ff [::currents::rows ff [run_tree levels]] "a test run" $outputs]
    lsearch -all -inline [split $text \n] {#   *}
} -result {{#   cml  469.5 (stage 378.0, rxamp 469.5, latch 365.4)} {#   line 146.6 (line 146.6)}}

# The line level is the leg current into TERM50's 50 ohm at tt, whose rppd
# lies within a few per cent of 50 ohm there. Half or twice the level fails.
test currents-levels-hand "the tt line level agrees with the line current times 50 ohm within 10 %" -body {
    lassign [::currents::read_levels [file join $built tt levels run.out]] levels
    lassign [::currents::read_cell TXDRV_X1 [file join $built tt TXDRV_X1 run.out]] pins
    set hand [expr {50.0 * [tcl::mathfunc::max {*}[dict get $pins Y]] * 1e-3}]
    set diff [expr {abs([dict get $levels line] - $hand) / $hand}]
    list [expr {$diff < 0.10}] [format %.1f [expr {1e3 * $hand}]]
} -match glob -result {1 *}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

test currents-read "a run's figures are read by pin and state" -body {
    lassign [::currents::read_cell TXDRV_X1 [case run/ff/TXDRV_X1/run.out]] pins unit
    list [dict get $pins Y] [dict get $pins Y_N] $unit
} -result {{0.002451189 3.153806} {3.153753 0.002443155} 67.08278}

test currents-garbled "a garbled output line is an error" -body {
    ::currents::read_cell TXDRV_X1 [case garbled.out]
} -returnCodes error -match glob -result {currents: *garbled.out line 16 y_n_ma_1 = '3.153753e+0x', not a number}

test currents-missing-file "a missing output file is an error" -body {
    ::currents::read_cell TXDRV_X1 [case not_there.out]
} -returnCodes error -match glob -result {currents: ngspice output *not_there.out does not exist}

test currents-missing-figure "an output without one of its figures is an error" -body {
    ::currents::read_cell TXDRV_X1 [case missing_figure.out]
} -returnCodes error -match glob -result {currents: *missing_figure.out has no line 'y_n_ma_2 = number'}

test currents-twice "a figure printed twice is an error" -body {
    ::currents::read_cell TXDRV_X1 [case twice.out]
} -returnCodes error -match glob -result {currents: *twice.out line * gives y_ma_1 a second time}

# ------------------------------------------------------------------------------
# Larger of two states
# ------------------------------------------------------------------------------

test currents-larger-first "the larger state is taken when it comes first" -body {
    ::currents::pin_figure {3.15 0.0024} "Y"
} -result 3.15

test currents-larger-second "the larger state is taken when it comes second" -body {
    ::currents::pin_figure {0.0024 3.15} "Y"
} -result 3.15

test currents-larger-run "both line pins of a run give the whole tail, one from each state" -body {
    lassign [::currents::read_cell TXDRV_X1 [case run/ff/TXDRV_X1/run.out]] pins
    list [::currents::pin_figure [dict get $pins Y] Y] [::currents::pin_figure [dict get $pins Y_N] Y_N]
} -result {3.153806 3.153753}

test currents-leakage-back "a leakage the wrong way counts as its size" -body {
    ::currents::pin_figure {-0.0005 0.0002} "TERM50 VSS"
} -result 0.0005

test currents-wrong-way "a current the wrong way past a leakage is an error" -body {
    ::currents::pin_figure {-0.5 0.2} "RXAMP VDD"
} -returnCodes error -result {currents: RXAMP VDD runs the wrong way (-0.5000 mA)}

test currents-no-figure "a pin without figures is an error" -body {
    ::currents::pin_figure {} "RXAMP VDD"
} -returnCodes error -result {currents: RXAMP VDD has no figure}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

test currents-rows "every cell gives its supply pins and the line pins" -body {
    lmap row [::currents::rows ff [run_tree rows]] {lrange $row 0 2}
} -result {{TXDRV_X1 VDD 1.0803} {TXDRV_X1 VSS 4.2365} {TXDRV_X1 Y 3.1538} {TXDRV_X1 Y_N 3.1538} {TERM50 VDD 0.0000} {TERM50 VDDT 3.1382} {TERM50 VSS 0.0000} {TERM50 P 3.1381} {TERM50 N 3.1382} {RXAMP VDD 0.7905} {RXAMP VSS 0.7905} {BIASMIR VDD 0.1369} {BIASMIR VSS 0.1369} {C2S VDD 0.1978} {C2S VSS 0.1978} {RXLATCH VDD 0.4096} {RXLATCH VSS 0.4096} {RXMSFF VDD 0.8076} {RXMSFF VSS 0.8076}}

test currents-rows-clocked "a latch's row gives the largest of its four states" -body {
    lsearch -inline -index 0 [::currents::rows ff [run_tree clocked]] RXMSFF
} -result {RXMSFF VDD 0.8076 {op, largest of 4 states, D and CLK high 0.7973, D_N and CLK high 0.7973, D and CLK_N high 0.8076, D_N and CLK_N high 0.8076}}

test currents-missing-cell "a cell without a run is an error" -body {
    ::currents::rows ff [run_tree no_cell C2S]
} -returnCodes error -match glob -result {currents: ngspice output *C2S/run.out does not exist}

test currents-missing-cell-figure "a cell whose run lacks a figure is an error" -body {
    ::currents::rows ff [run_tree no_figure TXDRV_X1 missing_figure.out]
} -returnCodes error -match glob -result {currents: *TXDRV_X1/run.out has no line 'y_n_ma_2 = number'}

test currents-table-readback "the written table reads back through the block checks' reader" -body {
    set rows [::currents::rows ff [run_tree readback]]
    set path [write_file [file join $tmp readback.txt] [::currents::table_text ff $rows "a test run"]]
    set table [::block_checks::read_currents $path]
    list [lindex [dict get $table TXDRV_X1 Y] 0] [lindex [dict get $table TERM50 VDDT] 0] \
         [lindex [dict get $table BIASMIR VSS] 1]
} -result {3.1538 3.1382 {op, EN high}}

test currents-table-header "the table's header names its generator, its corner and its run" -body {
    set text [::currents::table_text ff [::currents::rows ff [run_tree header]] "commit 0123abc, 2026-01-01"]
    set lines [split $text \n]
    list [lindex $lines 1] [lsearch -inline $lines {*char/currents.tcl*}] \
         [lsearch -inline $lines {*mos_ff*}] [lsearch -inline $lines {*0123abc*}]
} -result {{# currents_ff.txt  Static currents of the IBRIC cells at ff} {# Generated by char/currents.tcl from ngspice operating points on the} {# extracted netlists at ff (mos_ff, res_bcs, 1.32 V, -40 C).} {# The run was made on commit 0123abc, 2026-01-01.}}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

test currents-ngspice-fails "a run whose ngspice exits non-zero is an error" -setup {
    set saved $::currents::ngspice
    set ::currents::ngspice [list sh [case ngspice_fails.sh]]
} -body {
    ::currents::run_cell RXAMP ff [file join $tmp fails RXAMP] [netlists] $levels
} -cleanup {
    set ::currents::ngspice $saved
} -returnCodes error -match glob -result {currents: ngspice exited with 3 on RXAMP at ff, see *fails/RXAMP/run.out}

test currents-ngspice-runs "a run leaves its deck, the kit's .spiceinit and the output in its folder" -setup {
    set saved $::currents::ngspice
    set ::currents::ngspice [list sh [case ngspice_writes.sh] [case run/ff/RXAMP/run.out]]
} -body {
    set folder [file join $tmp runs RXAMP]
    set path [::currents::run_cell RXAMP ff $folder [netlists] $levels]
    list [file tail $path] [lsort [glob -tails -directory $folder -types f * .*]] \
         [dict get [lindex [::currents::read_cell RXAMP $path] 0] VDD]
} -cleanup {
    set ::currents::ngspice $saved
} -result {run.out {.spiceinit deck.sp run.out} {0.7904683 0.7904699}}

test currents-no-netlist "a run without its extracted netlist is an error" -body {
    ::currents::run_cell C2S ff [file join $tmp nonet C2S] [file join $tmp no_netlists] $levels
} -returnCodes error -match glob -result {currents: there is no extracted netlist *no_netlists/BIASMIR.spice}

test currents-cli-usage "the command line without a known corner exits 1" -body {
    run_main --corner ss --out [file join $tmp cli]
} -result {1 {currents: unknown corner 'ss' (not tt or ff)}}

# ------------------------------------------------------------------------------
# Committed tables against the ones just written
# ------------------------------------------------------------------------------

test currents-compare-within "tables within 1 % agree" -body {
    set old [write_file [file join $tmp old.txt] "A VDD 1.000 x\nA Y 0.0000 x"]
    set new [write_file [file join $tmp new.txt] "A VDD 1.0099 x\nA Y 0.0001 x"]
    ::currents::compare $old $new
} -result {}

test currents-compare-past "a figure just past 1 % is a difference" -body {
    set old [write_file [file join $tmp old.txt] "A VDD 1.000 x"]
    set new [write_file [file join $tmp new.txt] "A VDD 1.0102 x"]
    ::currents::compare $old $new
} -match glob -result {{A VDD is 1.000 mA in *old.txt and 1.0102 mA in *new.txt}}

test currents-compare-missing "a row that one table lacks is a difference either way" -body {
    set old [write_file [file join $tmp old.txt] "A VDD 1.000 x\nA VSS 1.000 x"]
    set new [write_file [file join $tmp new.txt] "A VDD 1.000 x\nB VDD 1.000 x"]
    llength [::currents::compare $old $new]
} -result 2

# These cases read the tables that `make currents` writes into build/currents,
# so they run after it.
foreach corner {tt ff} {
    test currents-stale-$corner "the committed $corner table agrees with the one just written" -body {
        ::currents::compare [file join $root flow currents_$corner.txt] [file join $built currents_$corner.txt]
    } -result {}
}

# ------------------------------------------------------------------------------
# Hand check
# ------------------------------------------------------------------------------

# TXDRV_X1's line leg carries its 48-unit output tail. The tolerance of 20 %
# is met by a tail whose drain and source wiring move it by a few per cent,
# and is failed by a tail of half or twice the units.
test currents-hand-ff "TXDRV_X1's ff line current is 48 units at the unit current of its run" -body {
    set hand [::currents::hand_check ff $built]
    list [dict get $hand flagged] [expr {[dict get $hand unit_ua] > 0}]
} -result {0 1}

test currents-hand-case "the hand check of the ff case run" -body {
    set hand [::currents::hand_check ff [case run]]
    list [format %.4f [dict get $hand hand]] [format %.2f [dict get $hand diff_pct]] [dict get $hand flagged]
} -result {3.2200 -2.05 0}

test currents-hand-edges "a line current of half or twice the tail is flagged, 20 % either way is the edge" -body {
    lmap line {1.61 6.44 2.5758 2.5760 3.8637 3.8639} {
        dict get [::currents::hand_line $line 67.08] flagged
    }
} -result {1 1 1 0 0 1}

test currents-hand-unit "a unit current of zero cannot be judged" -body {
    ::currents::hand_line 3.15 0
} -returnCodes error -result {currents: the unit current 0 uA is not positive}

file delete -force $tmp
cleanupTests
