# ==============================================================================
# block_checks.test  Current density, IR drop and stack checks of the block
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $root tests cases block_checks]
set currents [file join $cases currents.txt]
set ff_table [file join $cases currents_ff.txt]
set lef      [file join $cases lef]
set tmp      [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                  "block_checks_test_[pid]"]
source [file join $root flow block_dump.tcl]

# The cases' networks are drawn by hand for the cells' outlines, with the
# sites of the LEF in tests/cases/block_checks/lef, so every cell draws along
# its rails unless a case says otherwise.
set ::block_checks::site_drawn {}
set ::block_checks::lef_dir    $lef

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# the passing tables with the files of a case folder put over them, less the
# files named in the removal list
proc tables {name {remove {}}} {
    set folder [file join $::tmp $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory [file join $::cases pass] *] {
        file copy $path $folder
    }
    if {$name ne "pass"} {
        foreach path [glob -nocomplain -directory [file join $::cases $name] *] {
            file copy -force $path $folder
        }
    }
    foreach file $remove {
        file delete [file join $folder $file]
    }
    return $folder
}

# pass flags of the items whose fields hold the given values
proc flags {items args} {
    set result {}
    foreach entry $items {
        set keep 1
        foreach {key value} $args {
            if {[dict get $entry $key] ne $value} {
                set keep 0
            }
        }
        if {$keep} {
            lappend result [dict get $entry pass]
        }
    }
    return $result
}

# first item whose fields hold the given values
proc find_item {items args} {
    foreach entry $items {
        set match 1
        foreach {key value} $args {
            if {![dict exists $entry $key] || [dict get $entry $key] ne $value} {
                set match 0
            }
        }
        if {$match} {
            return $entry
        }
    }
    error "no item with $args"
}

# texts of the failing items
proc failing {items} {
    set texts {}
    foreach entry $items {
        if {![dict get $entry pass]} {
            lappend texts [dict get $entry text]
        }
    }
    return $texts
}

# judge run as a process
proc run_judge {args} {
    set command [list [info nameofexecutable] [file join $::root flow block_checks.tcl] --lef $::lef {*}$args]
    set pipe [open |[concat $command [list 2>@1]] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trimright $output]
}

file mkdir $tmp

# ------------------------------------------------------------------------------
# Current table
# ------------------------------------------------------------------------------

foreach corner {tt ff} {
    test block_checks-currents-rows-$corner "the committed $corner table gives the supply pins of every master and the line pins" -body {
        set table [::block_checks::read_currents [file join $root flow currents_$corner.txt]]
        set missing {}
        foreach {master pins} {TXDRV_X1 {VSS VDD Y Y_N} TERM50 {VSS VDD P N} RXAMP {VSS VDD}
                               BIASMIR {VSS VDD} C2S {VSS VDD} RXLATCH {VSS VDD}
                               RXMSFF {VSS VDD}} {
            foreach pin $pins {
                if {![dict exists $table $master $pin]} {
                    lappend missing $master/$pin
                }
            }
        }
        set missing
    } -result {}
}

test block_checks-currents-no-placeholder "no row of either committed table is a placeholder" -body {
    set marked {}
    foreach corner {tt ff} {
        dict for {master pins} [::block_checks::read_currents [file join $root flow currents_$corner.txt]] {
            dict for {pin entry} $pins {
                if {[string match -nocase *placeholder* [lindex $entry 1]]} {
                    lappend marked $corner/$master/$pin
                }
            }
        }
    }
    set marked
} -result {}

# Every tail follows the unit current, which is highest at ff.
test block_checks-currents-ff-above-tt "no ff figure lies below its tt figure" -body {
    set tt [::block_checks::read_currents [file join $root flow currents_tt.txt]]
    set ff [::block_checks::read_currents [file join $root flow currents_ff.txt]]
    set below {}
    dict for {master pins} $tt {
        dict for {pin entry} $pins {
            if {[lindex [dict get $ff $master $pin] 0] < [lindex $entry 0]} {
                lappend below $master/$pin
            }
        }
    }
    set below
} -result {}

test block_checks-currents-garbled "a current that is not a number is an error" -body {
    ::block_checks::read_currents [file join $cases currents_garbled.txt]
} -returnCodes error -match glob -result {currents_garbled.txt line 3: '0,67' is not a number}

# ------------------------------------------------------------------------------
# Line nets
# ------------------------------------------------------------------------------

test block_checks-line-pass "the passing tables pass every line item" -body {
    set items [::block_checks::line_items [tables pass] $currents]
    list [llength $items] [lsort -unique [flags $items]]
} -result {6 1}

test block_checks-line-density "a segment's density is the line current over its width" -body {
    set entry [find_item [::block_checks::line_items [tables pass] $currents] layer Metal2]
    format %.4f [dict get $entry value]
} -result [format %.4f [expr {2.40 / 1.26}]]

test block_checks-wire-edges "a wire just under each layer's limit passes and one just over fails" -body {
    set items [::block_checks::line_items [tables wire_edges] $currents]
    flags $items net line_p
} -result {1 0 1 0 1 0 1 0 1 0 1 0 1 0}

test block_checks-via-edges "a via array with one cut too few fails" -body {
    set items [::block_checks::line_items [tables via_edges] $currents]
    flags $items net line_p
} -result {1 0 1 0 1 0 1 0 1 0}

# line_p carries 0.359 mA and line_n 0.361 mA, against 0.36 mA in all on a
# Metal1 line up to 0.36 um wide and 1 mA per um on a wider one
test block_checks-narrow-edges "a narrow Metal1 line and a line just wider than the narrow range, each just under and just over its limit" -body {
    set items [::block_checks::line_items [tables narrow_edges] [file join $cases narrow_edges currents.txt]]
    list [flags $items net line_n] [flags $items net line_p] \
         [lsort -unique [lmap entry $items {dict get $entry unit}]]
} -result {{0 0 1 0} {1 1 1 1} {{mA in all} mA/um}}

foreach {name layer width current expected} {
    metal1-narrow-under  Metal1 0.16  0.3599 {0.3599 0.36 {mA in all} 1}
    metal1-narrow-over   Metal1 0.16  0.3601 {0.3601 0.36 {mA in all} 0}
    metal1-edge-over     Metal1 0.36  0.3601 {0.3601 0.36 {mA in all} 0}
    metal1-wide-under    Metal1 0.50  0.4995 {0.9990 1.0 mA/um 1}
    metal1-wide-over     Metal1 0.50  0.5005 {1.0010 1.0 mA/um 0}
    metal1-too-narrow    Metal1 0.15  0.0100 {0.0100 0.0 {mA (narrower than 0.16 um)} 0}
    metal2-narrow-under  Metal2 0.20  0.5999 {0.5999 0.60 {mA in all} 1}
    metal2-narrow-over   Metal2 0.25  0.6001 {0.6001 0.60 {mA in all} 0}
    metal2-wide-under    Metal2 1.20  2.3990 {1.9992 2.0 mA/um 1}
    metal2-wide-over     Metal2 1.20  2.4010 {2.0008 2.0 mA/um 0}
    metal5-narrow-over   Metal5 0.30  0.6001 {0.6001 0.60 {mA in all} 0}
    metal5-wide-under    Metal5 0.31  0.6199 {1.9997 2.0 mA/um 1}
    topmetal1-wide-over  TopMetal1 1.64 24.61 {15.0061 15.0 mA/um 0}
} {
    test block_checks-line-limit-$name "the line limit of $width um of $layer at $current mA" -body {
        lassign [::block_checks::line_limit $layer $width $current] value limit unit
        list [format %.4f $value] $limit $unit [::block_checks::within $value $limit]
    } -result $expected
}

test block_checks-line-limit-cut "a cut layer has no line limit" -body {
    ::block_checks::line_limit Via1 1.0 0.1
} -returnCodes error -result {layer Via1 has a limit per cut, not per um of width}

test block_checks-missing-net "a line net that is not in the wire table is an error" -body {
    ::block_checks::line_items [tables no_net] $currents
} -returnCodes error -result {wires.txt has no net line_n}

test block_checks-missing-layer "a segment on a layer without a limit is an error" -body {
    ::block_checks::line_items [tables no_layer] $currents
} -returnCodes error -result {there is no current-density limit for layer GatPoly}

test block_checks-missing-wires "a missing wire table is an error" -body {
    ::block_checks::line_items [tables no_wires wires.txt] $currents
} -returnCodes error -match glob -result {there is no file */wires.txt}

# ------------------------------------------------------------------------------
# Grid network and solver
# ------------------------------------------------------------------------------

test block_checks-network-read "the node and conductance tables give nodes, holds and branches" -body {
    set network [::block_checks::read_network [tables pass] VSS]
    list [llength [dict get $network names]] [llength [lsearch -all [dict get $network held] 1]] \
         [llength [dict get $network branches]]
} -result {24 6 21}

# u_tx's two rails of 40 um split at 0.48 um: 83 pieces of 0.48 um and one
# of 0.16 um each, with the node at x 10, 20 and 30 in between
test block_checks-rail-split "a rail segment is split at the cell's 0.48 um sites, each piece by its length" -body {
    set network [::block_checks::read_network [tables rail_hand] VSS]
    ::block_checks::draw_rails network [::block_checks::read_instances [tables rail_hand]] \
        [::block_checks::read_currents $currents]
    set ohms 0.0
    set pieces 0
    foreach branch [dict get $network branches] {
        lassign $branch a b g
        if {[lindex [dict get $network ys] $a] == 0.0} {
            set ohms [expr {$ohms + 1.0 / $g}]
            incr pieces
        }
    }
    list $pieces [format %.6f $ohms] [llength [dict get $network rail_nodes u_tx]] \
         [format %.4f [expr {1e3 * [tcl::mathop::+ {*}[dict get $network current]]}]]
} -result {84 10.000000 170 3.0700}

# A rail held at one end and drawn uniformly rises by I R / 2 at its far
# end. Each rail carries half of u_tx's 3.07 mA over 10 ohm.
test block_checks-rail-uniform "a rail held at one end rises by half its current times its resistance" -body {
    set network [::block_checks::model [tables rail_hand] VSS $currents]
    lassign [::block_checks::rail_range $network u_tx] low high
    list [format %.6f [expr {1e3 * $low}]] [format %.6f [expr {1e3 * $high}]] \
         [format %.6f [expr {1e3 * 3.07e-3 / 2 * 10.0 / 2}]]
} -result {0.000000 7.675000 7.675000}

# u_tx's 3.07 mA leaves through one stack of 6, 6, 10 and 10 cuts at 9 ohm
test block_checks-stack-hand "a cell fed through one stack lies its current times the stack's resistance above the hold" -body {
    set network [::block_checks::model [tables stack_hand] VSS $currents]
    lassign [::block_checks::rail_range $network u_tx] low high
    set hand [expr {3.07e-3 * (9.0 / 6 + 9.0 / 6 + 9.0 / 10 + 9.0 / 10)}]
    list [format %.4f [expr {1e3 * $hand}]] [expr {abs($high - $hand) / $hand < 0.01}]
} -result {14.7360 1}

test block_checks-solve-kirchhoff "the solve of a network with loops meets Kirchhoff's current law at every node" -body {
    set network [::block_checks::model [tables mesh] VSS $currents]
    set volts [dict get $network volts]
    set net [lrepeat [llength $volts] 0.0]
    foreach branch [dict get $network branches] {
        lassign $branch a b g
        set amps [expr {$g * ([lindex $volts $a] - [lindex $volts $b])}]
        lset net $a [expr {[lindex $net $a] + $amps}]
        lset net $b [expr {[lindex $net $b] - $amps}]
    }
    set worst 0.0
    set into 0.0
    foreach v $net i [dict get $network current] held [dict get $network held] {
        if {$held} {
            set into [expr {$into - $v}]
        } else {
            set worst [expr {max($worst, abs($v - $i))}]
        }
    }
    list [expr {[dict get $network stats iterations] > 1}] [expr {$worst < 1e-12}] [format %.6f [expr {1e3 * $into}]]
} -result {1 1 3.070000}

test block_checks-solve-unconverged "a solve that does not converge within its iteration limit is an error" -body {
    set ::block_checks::cg_limit 1
    ::block_checks::model [tables mesh] VSS $currents
} -cleanup {
    set ::block_checks::cg_limit 10000
} -returnCodes error -match glob -result {the VSS solve did not converge in 1 iterations (relative residual *, limit 1e-10)}

test block_checks-solve-no-source "a network with no source node is an error" -body {
    ::block_checks::model [tables no_source] VSS $currents
} -returnCodes error -result {the VSS network has no source node}

test block_checks-solve-island "a node that draws current with no path to a source is an error" -body {
    ::block_checks::model [tables island] VSS $currents
} -returnCodes error -match glob -result {the VSS node Metal1 * 15.1200 draws current but has no path to a source}

test block_checks-solve-missing-nodes "a missing node table is an error" -body {
    ::block_checks::model [tables no_nodes VSS_nodes.txt] VSS $currents
} -returnCodes error -match glob -result {there is no file */VSS_nodes.txt}

test block_checks-solve-missing-conductance "a missing conductance table is an error" -body {
    ::block_checks::model [tables no_conductance VSS_conductance.txt] VSS $currents
} -returnCodes error -match glob -result {there is no file */VSS_conductance.txt}

test block_checks-solve-garbled-nodes "a node table with a coordinate that is not a number is an error" -body {
    ::block_checks::model [tables garbled_nodes] VSS $currents
} -returnCodes error -result {VSS_nodes.txt line 12: '10,0000' is not a number}

test block_checks-solve-garbled-conductance "a conductance row with a field missing is an error" -body {
    ::block_checks::model [tables garbled_conductance] VSS $currents
} -returnCodes error -result {VSS_conductance.txt line 6: cannot parse 'Metal1 10.0000 0.0000 Metal1 20.0000'}

test block_checks-solve-unknown-node "a conductance row to a node that is not in the node table is an error" -body {
    ::block_checks::model [tables unknown_node] VSS $currents
} -returnCodes error -result {VSS_conductance.txt line 23: node Metal1 55.0000 0.0000 is not in VSS_nodes.txt}

test block_checks-solve-empty "a conductance table without rows is an error" -body {
    set folder [tables empty_conductance]
    set channel [open [file join $folder VSS_conductance.txt] w]
    puts $channel "# layer0 x0 y0 layer1 x1 y1 siemens"
    close $channel
    ::block_checks::model $folder VSS $currents
} -returnCodes error -result {VSS_conductance.txt holds no rows}

# ------------------------------------------------------------------------------
# Grid load
# ------------------------------------------------------------------------------

test block_checks-load-pass "every cell's current of both tables is drawn along its rails" -body {
    set items [::block_checks::load_items [tables pass] $currents $ff_table]
    lmap entry $items {list [dict get $entry net] [dict get $entry corner] \
                           [format %.3f [dict get $entry value]] [dict get $entry pass]}
} -result {{VSS tt 3.750 1} {VSS ff 5.170 1} {VDD ff 5.170 1}}

test block_checks-load-site-drawn "a cell of site_drawn draws its current under its site column only" -body {
    set ::block_checks::site_drawn {TERM50 VDD}
    set network [::block_checks::model [tables pass] VDD $ff_table]
    set ::block_checks::site_drawn {}
    set xs [lmap node [dict get $network rail_nodes u_term] {lindex [dict get $network xs] $node}]
    list [format %.2f [tcl::mathfunc::min {*}$xs]] [format %.2f [tcl::mathfunc::max {*}$xs]] \
        [format %.4f [expr {1e3 * [dict get $network drawn u_term]}]]
} -result {42.16 44.56 3.1600}

test block_checks-load-no-rail "a cell with no rail segment under one of its rails is an error" -body {
    ::block_checks::load_items [tables no_rail] $currents $ff_table
} -returnCodes error -result {u_rx (RXAMP): no VSS Metal1 segment under its VSS upper rail}

test block_checks-load-no-row "a cell whose master has no row in a table fails on that table's nets" -setup {
    set folder [file join $tmp no_row]
    file mkdir $folder
    foreach {name source} [list tt.txt $currents ff.txt $ff_table] {
        set lines [lsearch -all -inline -not [::block_checks::read_lines $source] {RXAMP *}]
        set channel [open [file join $folder $name] w]
        puts $channel [join $lines \n]
        close $channel
    }
} -body {
    failing [::block_checks::load_items [tables pass] [file join $folder tt.txt] [file join $folder ff.txt]]
} -result {{VSS at tt: u_rx (RXAMP) has no row in tt.txt, so its current is not drawn} {VSS at ff: u_rx (RXAMP) has no row in ff.txt, so its current is not drawn} {VDD at ff: u_rx (RXAMP) has no row in ff.txt, so its current is not drawn}}

test block_checks-load-table "the load items take the tt table for VSS and the ff table for both nets" -body {
    set items [::block_checks::load_items [tables pass] $currents $ff_table]
    lmap entry $items {regexp -inline {mA in [^ ,]+} [dict get $entry text]}
} -result {{{mA in currents.txt}} {{mA in currents_ff.txt}} {{mA in currents_ff.txt}}}

# ------------------------------------------------------------------------------
# Rails and grid vias
# ------------------------------------------------------------------------------

test block_checks-rail-pass "the passing tables pass every rail item" -body {
    lsort -unique [flags [::block_checks::rail_items [tables pass] $ff_table]]
} -result 1

# The piece next to the hold carries the rail's 1.535 mA less the half share
# of its own 0.48 um at the hold, along 0.44 um of Metal1.
test block_checks-rail-hand "a rail piece's density agrees with the hand figure" -body {
    set items [::block_checks::rail_items [tables rail_hand] $currents]
    set entry [find_item $items net VSS layer Metal1 zone u_tx]
    set hand [expr {3.07 / 2 * (1.0 - 0.24 / 40.0) / 0.44}]
    list [dict get $entry count] [expr {abs([dict get $entry value] - $hand) / $hand < 0.01}]
} -result {168 1}

# The stack's 10 cuts of 9 ohm land at x 3.80, and the rail is split every
# 0.48 um from the cell's edge, so six rail nodes lie in the column.
test block_checks-rail-spread "a site's Via1 is spread over the rail nodes of its column" -body {
    set network [::block_checks::model [tables spread] VDD $ff_table]
    set xs {}
    set siemens 0.0
    foreach branch [dict get $network branches] {
        if {[llength $branch] == 4} {
            lappend xs [format %.2f [lindex [dict get $network xs] [lindex $branch 0]]]
            set siemens [expr {$siemens + [lindex $branch 2]}]
        }
    }
    list [lsort -real $xs] [format %.4f [expr {$siemens * 9.0}]]
} -result {{3.80 3.84 4.32 4.80 5.28 5.76} 10.0000}

test block_checks-rail-cuts "a via's cuts come from its conductance and the cut resistance" -body {
    set items [::block_checks::rail_items [tables pass] $ff_table]
    set entry [find_item $items net VDD layer Via1 zone u_term]
    list [format %.3f [dict get $entry value]] [string match {*12 cuts*} [dict get $entry text]]
} -result {0.134 1}

test block_checks-rail-layer "a branch on a layer without a limit is an error" -body {
    set folder [tables rail_layer]
    foreach {file row} {
        VSS_nodes.txt       "grid Metal9 50.0000 0.0000"
        VSS_conductance.txt "Metal1 50.0000 0.0000 Metal9 50.0000 0.0000 1.0"
    } {
        set channel [open [file join $folder $file] a]
        puts $channel $row
        close $channel
    }
    ::block_checks::rail_items $folder $ff_table
} -returnCodes error -result {layer Metal9 is not in the layer stack}

test block_checks-rail-missing "a missing conductance table of VDD is an error" -body {
    ::block_checks::rail_items [tables no_vdd VDD_conductance.txt] $ff_table
} -returnCodes error -match glob -result {there is no file */VDD_conductance.txt}

test block_checks-rail-resistance "a summary without layer resistance is an error" -body {
    ::block_checks::rail_items [tables no_resistance] $ff_table
} -returnCodes error -result {summary.txt holds no layer resistance}

test block_checks-rail-grid "a garbled grid row is an error" -body {
    set folder [tables garbled_grid]
    set channel [open [file join $folder grid.txt] a]
    puts $channel "via VSS Via1 5 1.0 2.0 3.0"
    close $channel
    ::block_checks::rail_items $folder $ff_table
} -returnCodes error -result {grid.txt line 40: cannot parse 'via VSS Via1 5 1.0 2.0 3.0'}

# ------------------------------------------------------------------------------
# Two tables
# ------------------------------------------------------------------------------

test block_checks-ff-line "line density takes the ff table's current" -body {
    set items [::block_checks::line_items [tables pass] $ff_table]
    set entry [find_item $items layer Metal2]
    list [format %.4f [dict get $entry value]] [dict get $entry pass] [lsort -unique [flags $items]]
} -result [list [format %.4f [expr {3.15 / 1.26}]] 0 0]

test block_checks-line-both-ends "a line net listed at its driver and its termination carries one leg's current" -body {
    set folder [tables pass]
    set instances [::block_checks::read_instances $folder]
    set pins [::block_checks::read_pins $folder]
    list [dict get [::block_checks::line_nets [::block_checks::read_currents $ff_table] $instances $pins] line_p] \
         [dict get [::block_checks::line_nets [::block_checks::read_currents $currents] $instances $pins] line_p]
} -result {{3.15 {u_tx/Y, u_term/P}} {2.4 u_tx/Y}}

# Every figure of the grid scales with the currents drawn, so the ff table's
# 4.24 mA of u_tx against 3.07 mA gives its rail piece that ratio.
test block_checks-line-tap "a tap onto a receiver input is judged at no DC current, a landing at the line current" -body {
    set folder [tables pass]
    set channel [open [file join $folder wires.txt] a]
    puts $channel "tap line_p Via2 1 30.0000 3.0000"
    close $channel
    set items [::block_checks::line_items $folder $ff_table]
    set tap [find_item $items net line_p layer Via2 value 0.0]
    list [dict get $tap pass] [string match {*no DC current*} [dict get $tap text]]
} -result {1 1}

test block_checks-ff-rail "rail density draws the ff table's currents" -body {
    set ff [find_item [::block_checks::rail_items [tables rail_hand] $ff_table] net VSS layer Metal1 zone u_tx]
    set tt [find_item [::block_checks::rail_items [tables rail_hand] $currents] net VSS layer Metal1 zone u_tx]
    format %.4f [expr {[dict get $ff value] / [dict get $tt value]}]
} -result [format %.4f [expr {4.24 / 3.07}]]

test block_checks-ff-cli "the command line judges density at ff and the IR drop at tt" -body {
    lassign [run_judge --dir [tables pass] --currents $currents --currents-ff $ff_table] status output
    set lines [split $output \n]
    list $status [lsort -unique [lmap line [lsearch -all -inline $lines {*  line *}] {lindex $line 0}]] \
         [lsort -unique [lmap line [lsearch -all -inline -regexp $lines {^\S+\s+(load|ir|rail|stack) }] {lindex $line 0}]] \
         [llength [lsearch -all $lines {note  current  ff *}]] [lindex $lines end]
} -result {1 FAIL pass 12 {BLOCK CHECKS FAIL (6 of 26 items)}}

# The IR drop of the ff table's currents is that of the tt table scaled by
# the ratio of u_tx's currents on the tie case.
test block_checks-ff-cli-swapped "the tables given the other way round judge the IR drop at the ff currents" -body {
    set tt [find_item [::block_checks::ir_items [tables ir_hand] $currents] instance u_tx]
    set ff [find_item [::block_checks::ir_items [tables ir_hand] $ff_table] instance u_tx]
    format %.4f [expr {[dict get $ff value] / [dict get $tt value]}]
} -result [format %.4f [expr {4.24 / 3.07}]]

# ------------------------------------------------------------------------------
# IR drop
# ------------------------------------------------------------------------------

test block_checks-ir-pass "the passing tables pass both tails" -body {
    set items [::block_checks::ir_items [tables pass] $currents]
    lmap entry $items {list [dict get $entry instance] [format %.3f [dict get $entry value]] [dict get $entry pass]}
} -result {{u_rx 0.773 1} {u_tx 0.763 1}}

foreach order {ascending descending} {
    test block_checks-ir-$order "the worst difference is picked with the rows in $order order" -body {
        set items [::block_checks::ir_items [tables ir_$order] $currents]
        lmap entry $items {list [dict get $entry instance] [format %.3f [dict get $entry value]] [dict get $entry pass]}
    } -result {{u_rx 2.900 0} {u_tx 1.400 1}}
}

test block_checks-ir-edges "a drop just under 2 mV passes and one just over fails" -body {
    set items [::block_checks::ir_items [tables ir_edges] $currents]
    lmap entry $items {list [dict get $entry instance] [format %.3f [dict get $entry value]] [dict get $entry pass]}
} -result {{u_rx 2.001 0} {u_tx 1.999 1}}

# 3.07 mA, half along each rail, and u_tx's lower rail of 40 um of 0.44 um
# Metal1 at 0.110 ohm per square held at one end: I R / 4
test block_checks-ir-hand "the reported drop agrees with the rail's hand figure" -body {
    set entry [find_item [::block_checks::ir_items [tables ir_hand] $currents] instance u_tx]
    set hand [expr {1e3 * 3.07e-3 * (0.110 * 40 / 0.44) / 4}]
    list [expr {abs([dict get $entry value] - $hand) / $hand < 0.01}] [dict get $entry pass]
} -result {1 0}

test block_checks-ir-reference "a tail whose bias net has no reference is an error" -body {
    ::block_checks::ir_items [tables no_reference] $currents
} -returnCodes error -result {u_rx (RXAMP): no BIASMIR drives its TAILB net tailb}

test block_checks-ir-missing "a missing node table is an error" -body {
    ::block_checks::ir_items [tables no_nodes VSS_nodes.txt] $currents
} -returnCodes error -match glob -result {there is no file */VSS_nodes.txt}

# ------------------------------------------------------------------------------
# Strap stacks
# ------------------------------------------------------------------------------

test block_checks-stack-pass "every site of the passing tables has a stack" -body {
    set items [::block_checks::stack_items [tables pass] $lef]
    list [llength $items] [lsort -unique [flags $items]]
} -result {6 1}

test block_checks-stack-counts "a site's cut counts are summed over the vias of its column" -body {
    set entry [find_item [::block_checks::stack_items [tables pass] $lef] instance u_tx rail vss_lower]
    dict get $entry counts
} -result {Via1 10 Via2 10 Via3 10 Via4 10 TopVia1 2}

test block_checks-stack-missing "a site without TopVia1 cuts fails" -body {
    set items [::block_checks::stack_items [tables stack_missing] $lef]
    set entry [find_item $items instance u_tx rail vss_upper]
    list [dict get $entry pass] [string match {*none on TopVia1} [dict get $entry text]] \
         [llength [lsearch -all [flags $items] 0]]
} -result {0 1 1}

test block_checks-stack-stray "a supply via over a cell outside its site columns of its net fails" -body {
    set items [::block_checks::stack_items [tables stack_stray] $lef]
    failing $items
} -result {{VSS Via1 via of 5 cuts within (29.100,-0.100)-(30.900,0.300) over u_tx (TXDRV_X1) outside its VSS site columns} {VDD Via1 via of 5 cuts within (13.100,3.500)-(14.900,4.000) over u_tx (TXDRV_X1) outside its VDD site columns}}

# u_tx mirrored about y: its VDD site moves from x 5 to 35 and its VSS sites
# from x 14 to 26
test block_checks-stack-my "the sites of an MY instance are mirrored in its outline" -body {
    set mirrored [::block_checks::stack_items [tables stack_my] $lef]
    set folder [tables stack_my_unmoved]
    file copy -force [file join $cases stack_my instances.txt] $folder
    set unmoved [::block_checks::stack_items $folder $lef]
    set places {}
    foreach entry $mirrored {
        if {[dict get $entry instance] eq "u_tx"} {
            lappend places [lindex [regexp -inline {block x ([0-9.]+)} [dict get $entry text]] 1]
        }
    }
    list [lsort -unique [flags $mirrored]] [lsort -unique [flags $unmoved instance u_tx]] $places
} -result {1 0 {35.000 26.000 26.000}}

test block_checks-stack-orient "an instance in an orientation other than R0 or MY fails" -body {
    set items [::block_checks::stack_items [tables stack_orient] $lef]
    find_item $items instance u_tx
} -result {check stack pass 0 text {u_tx (TXDRV_X1) in orientation MX, not R0 or MY} instance u_tx}

test block_checks-stack-size "an outline that differs from the LEF size is an error" -body {
    ::block_checks::stack_items [tables stack_size] $lef
} -returnCodes error -result {u_tx (TXDRV_X1) is 41.000 by 7.560 um, its LEF 40.000 by 7.560 um}

test block_checks-stack-no-lef "a block without an instance of a master with a LEF is an error" -body {
    ::block_checks::stack_items [tables pass] [file join $tmp no_lef]
} -returnCodes error -match glob -result {no instance has a master with a LEF in */no_lef}

# the committed TXDRV_X1 has two VDD sites and ten VSS pairs
test block_checks-stack-committed "every site of the committed LEF is an item" -body {
    set items [::block_checks::stack_items [tables real_lef] [file join $root lef]]
    list [llength $items] [lsort -unique [flags $items]] \
         [llength [lsearch -all -glob [lmap entry $items {dict get $entry rail}] vss_*]]
} -result {22 0 20}

# ------------------------------------------------------------------------------
# Dump parsers
# ------------------------------------------------------------------------------

test block_checks-dump-nodes "the solver's grid nodes are kept, held where they lie on a supply pin" -body {
    ::block_dump::node_rows [file join $cases psm] {{TopMetal1 9.0 -1.0 11.0 1.0}}
} -result {{grid Metal1 10.0000 0.0000} {grid Metal1 20.0000 0.0000} {grid Metal2 10.0000 0.0000} {source TopMetal1 10.0000 0.0000}}

test block_checks-dump-pins "a node is held by the block's pins of its layer, not by the solver" -body {
    ::block_dump::node_rows [file join $cases psm] {{Metal2 9.0 -1.0 11.0 1.0} {Metal1 15.0 -1.0 25.0 1.0}}
} -result {{grid Metal1 10.0000 0.0000} {grid TopMetal1 10.0000 0.0000} {source Metal1 20.0000 0.0000} {source Metal2 10.0000 0.0000}}

test block_checks-dump-no-pin "a net with no node on a supply pin is an error" -body {
    ::block_dump::node_rows [file join $cases psm] {{TopMetal1 30.0 -1.0 40.0 1.0}}
} -returnCodes error -result {block_dump: no node of psm_nodes.txt lies on a supply pin of the block}

test block_checks-dump-garbled "a garbled line of the solver's dump is an error" -body {
    ::block_dump::node_rows [file join $cases psm_garbled] {{TopMetal1 9.0 -1.0 11.0 1.0}}
} -returnCodes error -result {block_dump: cannot parse psm_nodes.txt line '2: Node: (10.0000 0.0000) on Metal2'}

# ------------------------------------------------------------------------------
# TopVia1 cuts and the strap path
# ------------------------------------------------------------------------------

# per_cut on the strap case, as {nodes branches}
proc strap_case {{cuts {}}} {
    set folder [file join $::cases psm_cuts]
    set grid   [::block_checks::read_grid $folder]
    if {$cuts eq {}} {
        set cuts [dict get $grid cuts VSS]
    }
    ::block_dump::per_cut \
        [::block_dump::node_rows $folder [dict get $grid pins VSS]] \
        [::block_dump::conductance_rows $folder] $cuts \
        [dict get $grid shapes VSS] $::block_dump::resistance
}

# the strap case's network solved with CURRENT amperes drawn at the Via4 landing
proc strap_network {current} {
    lassign [strap_case] nodes branches
    set folder [file join $::tmp strap]
    file mkdir $folder
    ::block_dump::write_file [file join $folder VSS_nodes.txt] [concat {{# kind layer x y}} $nodes]
    ::block_dump::write_file [file join $folder VSS_conductance.txt] \
        [concat {{# layer0 x0 y0 layer1 x1 y1 siemens}} $branches]
    set network [::block_checks::read_network $folder VSS]
    set node [dict get $network index [::block_checks::node_key Metal4 10.0 0.0]]
    dict set network current [lreplace [dict get $network current] $node $node $current]
    ::block_checks::solve network
    return $network
}

test block_checks-cut-branches "every TopVia1 cut is a branch from its own Metal5 place to its strap" -body {
    lassign [strap_case] nodes branches
    lmap row $branches {
        if {[lindex $row 0] ne "Metal5" || [lindex $row 3] ne "TopMetal1"} continue
        list {*}[lrange $row 0 5] [format %.4f [lindex $row 6]]
    }
} -result {{Metal5 9.5800 0.0000 TopMetal1 10.0000 0.0000 0.4545} {Metal5 10.4200 0.0000 TopMetal1 10.0000 0.0000 0.4545}}

test block_checks-cut-split "a cut on a strap splits the strap's branch by length" -body {
    lassign [strap_case] nodes branches
    lmap row $branches {
        if {[lindex $row 0] ne "TopMetal1" || [lindex $row 3] ne "TopMetal1"} continue
        list {*}[lrange $row 0 5] [format %.4f [lindex $row 6]]
    }
} -result {{TopMetal1 10.0000 -10.0000 TopMetal1 10.0000 0.0000 9.1111} {TopMetal1 10.0000 0.0000 TopMetal1 10.0000 30.0000 3.0370}}

test block_checks-cut-count "a grid whose cuts do not match the solver's TopVia1 conductance is an error" -body {
    strap_case {{TopVia1 9.37 -0.21 9.79 0.21} {TopVia1 10.21 -0.21 10.63 0.21} {TopVia1 11.05 -0.21 11.47 0.21}}
} -returnCodes error -result {block_dump: the analysis joins TopVia1 at 0.9091 S, while the grid's 3 cuts give 1.3636 S}

test block_checks-cut-no-metal "a cut outside every shape of its net is an error" -body {
    strap_case {{TopVia1 20.0 -0.21 20.42 0.21} {TopVia1 10.21 -0.21 10.63 0.21}}
} -returnCodes error -result {block_dump: no Metal5 metal holds both a node and the cut at (20.210, 0.000)}

# 2 mA from the Via4 landing: 10 Via4 cuts at 9 ohm, two TopVia1 cuts at
# 2.2 ohm each behind 0.42 um of the 0.84 um Metal5 pad, 30 um of the 1.64 um
# strap at 0.018 ohm a square, and one TopVia2 cut at 1.1 ohm to the pin.
test block_checks-strap-hand "a site's path to its TopMetal2 crossing agrees with the hand sum" -body {
    set network [strap_network 2e-3]
    set hand [expr {2e-3 * (9.0 / 10 + (2.2 + 0.088 * 0.42 / 0.84) / 2 + 0.018 * 30 / 1.64 + 1.1)}]
    set node [dict get $network index [::block_checks::node_key Metal4 10.0 0.0]]
    set volts [lindex [dict get $network volts] $node]
    list [format %.4f [expr {1e3 * $hand}]] [format %.4f [expr {1e3 * $volts}]] \
         [expr {abs($volts - $hand) / $hand < 0.01}]
} -result {6.9025 6.9025 1}

test block_checks-strap-cuts "the two cuts of the strap case carry half the current each" -body {
    set network [strap_network 2e-3]
    set volts [dict get $network volts]
    set index [dict get $network index]
    lmap x {9.58 10.42} {
        set a [dict get $index [::block_checks::node_key Metal5 $x 0.0]]
        set b [dict get $index [::block_checks::node_key TopMetal1 10.0 0.0]]
        format %.4f [expr {1e3 * ([lindex $volts $a] - [lindex $volts $b]) / 2.2}]
    }
} -result {1.0000 1.0000}

test block_checks-dump-conductance "only connections between grid nodes are kept" -body {
    ::block_dump::conductance_rows [file join $cases psm]
} -result {{Metal1 10.0000 0.0000 Metal1 20.0000 0.0000 3.259259259259259e-01} {Metal1 10.0000 0.0000 Metal2 10.0000 0.0000 3.000000000000000e-01}}

test block_checks-dump-resistance "the grid takes the process's typical resistance" -body {
    lmap layer {Metal1 Metal2 Metal5 Via1 Via4 TopVia1 TopMetal1 TopVia2 TopMetal2} {
        dict get $::block_dump::resistance $layer
    }
} -result {0.110 0.088 0.088 9.0 9.0 2.2 0.018 1.1 0.011}

test block_checks-dump-place "a master rectangle follows the instance's orientation" -body {
    list [::block_dump::place R0 {1000 2000} 0 0 100 50] \
         [::block_dump::place MX {1000 2000} 0 0 100 50] \
         [::block_dump::place MY {1000 2000} 0 0 100 50] \
         [::block_dump::place R180 {1000 2000} 0 0 100 50]
} -result {{1000 2000 1100 2050} {1000 1950 1100 2000} {900 2000 1000 2050} {900 1950 1000 2000}}

# ------------------------------------------------------------------------------
# Dump in OpenROAD
# ------------------------------------------------------------------------------

# A small block is built from the committed LEF and dumped. It fails, never
# skips, where openroad or the kit is missing. Its grid drops stacks over the
# cells beside their sites, so that its stack items fail.
test block_checks-dump-openroad "the dump writes the tables of a small block" -body {
    set folder [file join $tmp mini]
    set odb    [file join $folder mini.odb]
    set out    [file join $folder out]
    file mkdir $folder
    exec env ODB=$odb openroad -exit -no_init [file join $cases mini_block.tcl] \
        > [file join $folder build.out] 2>@1
    exec env ODB=$odb OUT=$out openroad -exit -no_init [file join $root flow block_dump.tcl] \
        > [file join $folder dump.out] 2>@1
    set wires [::block_checks::read_kinds [file join $out wires.txt] {net 3 segment 9 via 6}]
    set table [file join $root flow currents_tt.txt]
    set ff    [file join $root flow currents_ff.txt]
    set grid  [::block_checks::read_grid $out]
    set stack [::block_checks::stack_items $out [file join $root lef]]
    list [lmap row $wires {lrange $row 1 end}] \
         [lsort -unique [lmap info [dict values [::block_checks::read_instances $out]] {lindex $info 5}]] \
         [lsort -unique [lmap via [dict get $grid vias] {lindex $via 1}]] \
         [flags [::block_checks::load_items $out $table $ff]] \
         [lmap entry [::block_checks::ir_items $out $table] {dict get $entry instance}] \
         [llength [lsearch -all [lmap entry $stack {dict exists $entry rail}] 1]] \
         [lsort -unique [flags $stack]]
} -result {{{net line_p routed} {segment line_p Metal2 0.2000 12.0000 200.0000 23.0000 212.0000 23.0000} {via line_p Via2 1 212.0000 23.0000} {segment line_p Metal3 0.2000 2.0000 212.0000 23.0000 214.0000 23.0000} {net line_n unrouted}} R0 {TopVia1 Via1 Via2 Via3 Via4} {1 1 1} {u_rx u_tx} 30 0}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test block_checks-cli-pass "the passing tables give exit 0 and a pass verdict" -body {
    lassign [run_judge --dir [tables pass] --currents $currents --currents-ff $currents] status output
    list $status [lindex [split $output \n] end]
} -result {0 {BLOCK CHECKS PASS (26 items)}}

test block_checks-cli-fail "one failing item gives exit 1 and a fail verdict" -body {
    lassign [run_judge --dir [tables ir_edges] --currents $currents --currents-ff $currents] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {BLOCK CHECKS FAIL (* of * items)}}

test block_checks-cli-missing "a missing table folder fails every check" -body {
    lassign [run_judge --dir [file join $tmp not_there] --currents $currents --currents-ff $currents] status output
    list $status [llength [lsearch -all [split $output \n] {FAIL  *}]] [lindex [split $output \n] end]
} -result {1 5 {BLOCK CHECKS FAIL (5 of 5 items)}}

# ------------------------------------------------------------------------------
# Verdicts against the pending list
# ------------------------------------------------------------------------------

test block_checks-group-verdicts "a group's verdict by its failures and its pending row" -body {
    list [::block_checks::group_verdict g 0 0] [::block_checks::group_verdict g 3 1] \
         [::block_checks::group_verdict g 3 0] [::block_checks::group_verdict g 0 1] \
         [::block_checks::group_verdict g 1 1 1]
} -result {PASS OPEN FAIL FAIL FAIL}

test block_checks-pending-keys "the pending list's keys, comments and blank lines left out" -body {
    ::block_checks::pending_keys [file join $cases pending current_open.txt]
} -result {check:block_current_density ibric:routed}

test block_checks-pending-pass "passing tables with no row listed pass" -body {
    lassign [run_judge --dir [tables pass] --currents $currents --currents-ff $currents \
                 --pending [file join $cases pending no_check_rows.txt]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {BLOCK CHECKS PASS (0 of 26 items fail)}}

test block_checks-pending-open "a failing IR item under its pending row is open, exit 0" -body {
    lassign [run_judge --dir [tables ir_edges] --currents $currents --currents-ff $currents \
                 --pending [file join $cases pending ir_open.txt]] status output
    set lines [split $output \n]
    list $status [lsearch -inline $lines {* check:block_ir_drop*}] [lindex $lines end]
} -match glob -result {0 {OPEN  group   check:block_ir_drop, * failing items} {BLOCK CHECKS OPEN (* of * items fail)}}

test block_checks-pending-stack "a failing stack item under the current-density row is open, exit 0" -body {
    lassign [run_judge --dir [tables stack_stray] --currents $currents --currents-ff $currents \
                 --pending [file join $cases pending current_open.txt]] status output
    set lines [split $output \n]
    list $status [lsearch -inline $lines {* check:block_current_density*}] [lindex $lines end]
} -result {0 {OPEN  group   check:block_current_density, 2 failing items} {BLOCK CHECKS OPEN (2 of 28 items fail)}}

test block_checks-pending-stale "a passing group whose row is still listed fails" -body {
    lassign [run_judge --dir [tables pass] --currents $currents --currents-ff $currents \
                 --pending [file join $cases pending both_open.txt]] status output
    list $status [lsearch -all -inline [split $output \n] {FAIL  group*}]
} -result {1 {{FAIL  group   check:block_current_density, 0 failing items} {FAIL  group   check:block_ir_drop, 0 failing items}}}

test block_checks-pending-broken "a check that cannot run fails its group, even under its pending row" -body {
    lassign [run_judge --dir [tables pass grid.txt] --currents $currents --currents-ff $currents \
                 --pending [file join $cases pending current_open.txt]] status output
    set lines [split $output \n]
    list $status [lsearch -inline $lines {* check:block_current_density*}] [lindex $lines end]
} -match glob -result {1 {FAIL  group   check:block_current_density, 2 failing items, could not run: rail, stack} {BLOCK CHECKS FAIL (2 of * items fail)}}

test block_checks-pending-missing "a missing pending list fails" -body {
    lassign [run_judge --dir [tables pass] --currents $currents --currents-ff $currents \
                 --pending [file join $tmp not_there.txt]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {BLOCK CHECKS FAIL (the pending list cannot be read)}}

file delete -force $tmp
cleanupTests
