# ==============================================================================
# repro.test  Bench figures on two extractions of one layout
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases repro]
set tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "repro_test_[pid]"]
source [file join $root char repro.tcl]
file mkdir $tmp

# The netlists in tests/cases/repro/ are made up: base.spice, the same with
# its inner nets renamed and its lines reordered, the same with one
# capacitor on the other end of a resistor, and one with a line cut short.
# run.out holds the figures of a run of TXDRV_X1's deck at tt.

proc case {name} {
    file join $::cases $name
}

# figures of a run, delay in ps and the others scaled from a base
proc figures {delay energy swing} {
    dict create delay_ps $delay edges_energy_fj $energy edges_swing_mv $swing
}

proc passes {items} {
    lmap item $items {lindex $item 6}
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

test repro-deck "the deck holds the bench's circuit and its delay run, not its long runs" -body {
    set lines [split [::repro::deck [file join $root bench txdrv_x1.sp] tt] \n]
    list [lindex $lines 0] [expr {".include cells.spice" in $lines}] [expr {".temp 25" in $lines}] \
         [llength [lsearch -all $lines {tran *}]] [lsearch -inline $lines {tran *}] \
         [expr {"XDUT  a a_n y y_n tailb swref vdd 0 TXDRV_X1" in $lines}] \
         [llength [lsearch -all $lines {.include ../cdl/*}]] [lindex $lines end]
} -result {{TXDRV_X1 bench} 1 1 1 {tran 10p $&tstop 0 10p} 1 0 .end}

test repro-deck-step "a step given replaces the delay run's step" -body {
    lsearch -inline [split [::repro::deck [file join $root bench rxamp.sp] ss 40p] \n] {tran *}
} -result {tran 40p $&tstop 0 40p}

test repro-deck-no-delay "a bench without a Delay section is an error" -body {
    ::repro::deck [case nodelay.sp] tt
} -returnCodes error -result {repro: bench nodelay has no Delay section}

test repro-deck-corner "an unknown corner is an error" -body {
    ::repro::deck [file join $root bench c2s.sp] ff
} -returnCodes error -result {repro: unknown corner 'ff'}

test repro-deck-missing "a missing bench is an error" -body {
    ::repro::deck [file join $tmp none.sp] tt
} -returnCodes error -match glob -result {repro: there is no bench */none.sp}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test repro-read "a run's three figures are read" -body {
    ::repro::read_figures [case run.out]
} -result {delay_ps 51.1 edges_energy_fj 1463.148 edges_swing_mv 221.4714}

test repro-read-garbled "a garbled figure is an error" -body {
    ::repro::read_figures [case garbled.out]
} -returnCodes error -match glob -result {currents: *garbled.out line 2 edges_energy_fj = '1.46314800x0e+03', not a number}

test repro-read-missing "a run without one of its figures is an error" -body {
    ::repro::read_figures [case missing.out]
} -returnCodes error -match glob -result {currents: *missing.out has no line 'edges_swing_mv = number'}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

test repro-delay-edges "a delay that moves just under 0.5 ps passes and just over fails, either way" -body {
    list [passes [::repro::compare [figures 51.10 100.0 200.0] [figures 51.59 100.0 200.0]]] \
         [passes [::repro::compare [figures 51.59 100.0 200.0] [figures 51.10 100.0 200.0]]] \
         [passes [::repro::compare [figures 51.10 100.0 200.0] [figures 51.61 100.0 200.0]]] \
         [passes [::repro::compare [figures 51.61 100.0 200.0] [figures 51.10 100.0 200.0]]]
} -result {{1 1 1} {1 1 1} {0 1 1} {0 1 1}}

test repro-share-edges "an energy or a swing that moves just under 0.2 % passes and just over fails, either way" -body {
    list [passes [::repro::compare [figures 51.1 1000.0 200.0] [figures 51.1 1001.9 200.39]]] \
         [passes [::repro::compare [figures 51.1 1001.9 200.39] [figures 51.1 1000.0 200.0]]] \
         [passes [::repro::compare [figures 51.1 1000.0 200.0] [figures 51.1 1002.1 200.41]]] \
         [passes [::repro::compare [figures 51.1 1002.1 200.41] [figures 51.1 1000.0 200.0]]]
} -result {{1 1 1} {1 1 1} {1 0 0} {1 0 0}}

test repro-compare-missing "a run without a figure cannot be compared" -body {
    ::repro::compare [figures 51.1 1000.0 200.0] [dict create delay_ps 51.1 edges_energy_fj 1000.0]
} -returnCodes error -result {repro: a run has no figure edges_swing_mv}

test repro-compare-zero "a figure of 0 cannot be judged by its share" -body {
    ::repro::compare [figures 51.1 0.0 200.0] [figures 51.1 0.0 200.0]
} -returnCodes error -result {repro: edges_energy_fj is 0 in the first run, so its move cannot be judged}

# ------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------

test repro-topology-same "a netlist against itself is the same text" -body {
    ::repro::topology [case base.spice] [case base.spice]
} -result {same 0}

test repro-topology-names "inner nets renamed and lines reordered are the same circuit" -body {
    ::repro::topology [case base.spice] [case renamed.spice]
} -result {names 0}

test repro-topology-moved "a capacitor on the other end of a resistor is another circuit, either way" -body {
    list [::repro::topology [case base.spice] [case moved.spice]] \
         [::repro::topology [case moved.spice] [case base.spice]]
} -result {{circuit 2} {circuit 2}}

test repro-topology-garbled "a netlist line that cannot be read is an error" -body {
    ::repro::topology [case base.spice] [case garbled.spice]
} -returnCodes error -match glob -result {repro: *garbled.spice: cannot read 'R0 n1'}

test repro-topology-missing "a missing netlist is an error" -body {
    ::repro::topology [case base.spice] [file join $tmp none.spice]
} -returnCodes error -match glob -result {repro: there is no netlist */none.spice}

# ------------------------------------------------------------------------------
# Two extractions
# ------------------------------------------------------------------------------

# TXDRV_X1, RXAMP and C2S are extracted twice from their GDS and their delay
# decks run at tt on both. Their report goes to the test log. It fails,
# never skips, where signoff, ngspice or the kit is missing.
test repro-extractions-tt "delay, energy and swing stay within their limits between two extractions" -body {
    set channel [open |[list [info nameofexecutable] [file join $root char repro.tcl] \
                            --out [file join $tmp runs] 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    puts $output
    list $status [regexp -all -line {  pass$} $output] [regexp -all -line {  FAIL$} $output] \
         [regexp -all -line {extractions: } $output]
} -result {0 9 0 3}

file delete -force $tmp
cleanupTests
