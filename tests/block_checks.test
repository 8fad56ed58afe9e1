# ==============================================================================
# block_checks.test  Current density and IR drop checks of the block
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root     [file dirname [file dirname [file normalize [info script]]]]
set cases    [file join $root tests cases block_checks]
set currents [file join $cases currents.txt]
set ff_table [file join $cases currents_ff.txt]
set tmp      [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                  "block_checks_test_[pid]"]
source [file join $root flow block_dump.tcl]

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

# judge run as a process
proc run_judge {args} {
    set command [list [info nameofexecutable] [file join $::root flow block_checks.tcl] {*}$args]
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
                               BIASMIR {VSS VDD} C2S {VSS VDD}} {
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
# Rails
# ------------------------------------------------------------------------------

test block_checks-rail-pass "the passing tables pass every rail item" -body {
    lsort -unique [flags [::block_checks::rail_items [tables pass] $currents]]
} -result 1

# 0.30 mA along a 0.44 um Metal1 rail, by hand 0.682 mA per um
test block_checks-rail-hand "a rail segment's density agrees with the hand figure" -body {
    set items [::block_checks::rail_items [tables pass] $currents]
    set entry [find_item $items net VSS layer Metal1 zone u_tx]
    set hand [expr {0.30 / 0.44}]
    list [dict get $entry count] [expr {abs([dict get $entry value] - $hand) / $hand < 0.01}]
} -result {2 1}

test block_checks-rail-cuts "a via's cuts come from its conductance and the cut resistance" -body {
    set items [::block_checks::rail_items [tables pass] $currents]
    set entry [find_item $items layer Via1]
    list [format %.3f [dict get $entry value]] [string match {*6 cuts*} [dict get $entry text]]
} -result {0.200 1}

test block_checks-rail-layer "an em row on a layer without a limit is an error" -body {
    ::block_checks::rail_items [tables no_layer_em] $currents
} -returnCodes error -result {there is no current-density limit for layer Metal9}

test block_checks-rail-garbled "a garbled em row is an error" -body {
    ::block_checks::rail_items [tables garbled_em] $currents
} -returnCodes error -result {VSS_em.csv line 3: cannot parse 'Metal1,10.0000,7.5600,Metal1,30.0000'}

test block_checks-rail-empty "an em file without rows is an error" -body {
    ::block_checks::rail_items [tables empty_em] $currents
} -returnCodes error -result {VSS_em.csv holds no rows}

test block_checks-rail-missing "a missing em file is an error" -body {
    ::block_checks::rail_items [tables no_em VDD_em.csv] $currents
} -returnCodes error -match glob -result {there is no file */VDD_em.csv}

test block_checks-rail-resistance "a summary without layer resistance is an error" -body {
    ::block_checks::rail_items [tables no_resistance] $currents
} -returnCodes error -result {summary.txt holds no layer resistance}

# ------------------------------------------------------------------------------
# Grid load
# ------------------------------------------------------------------------------

test block_checks-load-pass "every set load reaches the analysis" -body {
    flags [::block_checks::load_items [tables pass] $currents]
} -result {1 1}

test block_checks-load-kit "a kit cell that draws current fails the load item" -body {
    flags [::block_checks::load_items [tables kit_load] $currents]
} -result {0 1}

test block_checks-load-table "loads that are not the table's figures are an error" -body {
    ::block_checks::load_items [tables pass] $ff_table
} -returnCodes error -result {loads.txt gives u_tx (TXDRV_X1) 3.0700 mA on VSS where currents_ff.txt gives 4.2400 mA, so the dump was made from another table}

# ------------------------------------------------------------------------------
# Two tables
# ------------------------------------------------------------------------------

# In ff_table the dump's em analysis had the ff loads and its IR analysis the
# tt ones, as the two tables give them.
test block_checks-ff-line "line density takes the ff table's current" -body {
    set items [::block_checks::line_items [tables ff_table] $ff_table]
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

test block_checks-ff-rail "rail density runs on the analysis of the ff loads" -body {
    lsort -unique [flags [::block_checks::rail_items [tables ff_table] $ff_table]]
} -result 1

test block_checks-ff-rail-tt "rail density against the tt table is an error" -body {
    ::block_checks::rail_items [tables ff_table] $currents
} -returnCodes error -result {loads_ff.txt gives u_tx (TXDRV_X1) 4.2400 mA on VSS where currents.txt gives 3.0700 mA, so the dump was made from another table}

test block_checks-ff-cli "the command line judges density at ff and the loads and IR drop at tt" -body {
    lassign [run_judge --dir [tables ff_table] --currents $currents --currents-ff $ff_table] status output
    set lines [split $output \n]
    list $status [lsort -unique [lmap line [lsearch -all -inline $lines {*  line *}] {lindex $line 0}]] \
         [lsort -unique [lmap line [lsearch -all -inline -regexp $lines {^\S+\s+(load|ir|rail) }] {lindex $line 0}]] \
         [llength [lsearch -all $lines {note  current  ff *}]] [lindex $lines end]
} -result {1 FAIL pass 12 {BLOCK CHECKS FAIL (6 of 14 items)}}

test block_checks-ff-cli-swapped "the tables given the other way round stop the rail and load checks" -body {
    lassign [run_judge --dir [tables ff_table] --currents $ff_table --currents-ff $currents] status output
    set lines [split $output \n]
    list $status [lsearch -all -inline $lines {FAIL  rail *}] [lsearch -all -inline $lines {FAIL  load *}]
} -result {1 {{FAIL  rail    loads_ff.txt gives u_tx (TXDRV_X1) 4.2400 mA on VSS where currents.txt gives 3.0700 mA, so the dump was made from another table}} {{FAIL  load    loads.txt gives u_tx (TXDRV_X1) 3.0700 mA on VSS where currents_ff.txt gives 4.2400 mA, so the dump was made from another table}}}

# ------------------------------------------------------------------------------
# IR drop
# ------------------------------------------------------------------------------

test block_checks-ir-pass "the passing tables pass both tails" -body {
    set items [::block_checks::ir_items [tables pass] $currents]
    lmap entry $items {list [dict get $entry instance] [format %.3f [dict get $entry value]] [dict get $entry pass]}
} -result {{u_rx 0.850 1} {u_tx 0.950 1}}

foreach order {ascending descending} {
    test block_checks-ir-$order "the worst difference is picked with the nodes in $order order" -body {
        set items [::block_checks::ir_items [tables ir_$order] $currents]
        lmap entry $items {list [dict get $entry instance] [format %.3f [dict get $entry value]] [dict get $entry pass]}
    } -result {{u_rx 2.900 0} {u_tx 1.400 1}}
}

test block_checks-ir-edges "a drop just under 2 mV passes and one just over fails" -body {
    set items [::block_checks::ir_items [tables ir_edges] $currents]
    lmap entry $items {list [dict get $entry instance] [format %.3f [dict get $entry value]] [dict get $entry pass]}
} -result {{u_rx 2.001 0} {u_tx 1.999 1}}

# 1.0 mA along 8.8 um of a 0.44 um Metal1 rail at 0.110 ohm per square
test block_checks-ir-hand "the reported drop agrees with the rail's hand figure" -body {
    set entry [find_item [::block_checks::ir_items [tables ir_hand] $currents] instance u_tx]
    set hand [expr {0.110 * 8.8 / 0.44 * 1.0}]
    list [expr {abs([dict get $entry value] - $hand) / $hand < 0.01}] [dict get $entry pass]
} -result {1 0}

test block_checks-ir-reference "a tail whose bias net has no reference is an error" -body {
    ::block_checks::ir_items [tables no_reference] $currents
} -returnCodes error -result {u_rx (RXAMP): no BIASMIR drives its TAILB net tailb}

test block_checks-ir-missing "a missing node table is an error" -body {
    ::block_checks::ir_items [tables no_nodes VSS_nodes.txt] $currents
} -returnCodes error -match glob -result {there is no file */VSS_nodes.txt}

# ------------------------------------------------------------------------------
# Dump parsers
# ------------------------------------------------------------------------------

test block_checks-dump-nodes "the solver's node dump is joined with its voltages and currents" -body {
    ::block_dump::node_rows [file join $cases psm]
} -result {{grid Metal1 10.0000 0.0000 2.000000000000000e-04 0.000000000000000e+00 -} {grid Metal1 20.0000 0.0000 1.200000000000000e-03 0.000000000000000e+00 -} {grid Metal2 10.0000 0.0000 1.000000000000000e-04 0.000000000000000e+00 -} {iterm Metal1 20.0000 3.7800 1.201000000000000e-03 3.070000000000000e-03 u_tx/VSS} {bpin TopMetal1 10.0000 0.0000 0.000000000000000e+00 0.000000000000000e+00 -} {source TopMetal1 10.0000 0.0000 0.000000000000000e+00 0.000000000000000e+00 -}}

test block_checks-dump-garbled "a garbled line of the solver's dump is an error" -body {
    ::block_dump::node_rows [file join $cases psm_garbled]
} -returnCodes error -result {block_dump: cannot parse psm_V.txt line 'V[5] 0.0'}

test block_checks-dump-conductance "only connections between grid nodes are kept" -body {
    ::block_dump::conductance_rows [file join $cases psm]
} -result {{Metal1 10.0000 0.0000 Metal1 20.0000 0.0000 3.259259259259259e-01} {Metal1 10.0000 0.0000 Metal2 10.0000 0.0000 3.000000000000000e-01}}

test block_checks-dump-resistance "the kit tech LEF gives the layer resistance" -body {
    set table [::block_dump::lef_resistance $::block_dump::tech_lef]
    lmap layer {Metal1 Metal2 Via1 TopMetal1 TopVia1} {dict get $table $layer}
} -result {0.135 0.103 20 0.021 4.0}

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
# skips, where openroad or the kit is missing.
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
    list [lmap row $wires {lrange $row 1 end}] \
         [flags [::block_checks::load_items $out $table]] \
         [lmap entry [::block_checks::ir_items $out $table] {dict get $entry instance}] \
         [dict size [::block_checks::check_loads [file join $out loads_ff.txt] \
                         [::block_checks::read_currents $ff] $ff]]
} -result {{{net line_p routed} {segment line_p Metal2 0.2000 12.0000 200.0000 23.0000 212.0000 23.0000} {via line_p Via2 1 212.0000 23.0000} {segment line_p Metal3 0.2000 2.0000 212.0000 23.0000 214.0000 23.0000} {net line_n unrouted}} {1 1} {u_rx u_tx} 2}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test block_checks-cli-pass "the passing tables give exit 0 and a pass verdict" -body {
    lassign [run_judge --dir [tables pass] --currents $currents --currents-ff $currents] status output
    list $status [lindex [split $output \n] end]
} -result {0 {BLOCK CHECKS PASS (14 items)}}

test block_checks-cli-fail "one failing item gives exit 1 and a fail verdict" -body {
    lassign [run_judge --dir [tables ir_edges] --currents $currents --currents-ff $currents] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {BLOCK CHECKS FAIL (* of * items)}}

test block_checks-cli-missing "a missing table folder fails every check" -body {
    lassign [run_judge --dir [file join $tmp not_there] --currents $currents --currents-ff $currents] status output
    list $status [llength [lsearch -all [split $output \n] {FAIL  *}]] [lindex [split $output \n] end]
} -result {1 4 {BLOCK CHECKS FAIL (4 of 4 items)}}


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
} -result {0 {BLOCK CHECKS PASS (0 of 14 items fail)}}

test block_checks-pending-open "a failing IR item under its pending row is open, exit 0" -body {
    lassign [run_judge --dir [tables ir_edges] --currents $currents --currents-ff $currents \
                 --pending [file join $cases pending ir_open.txt]] status output
    set lines [split $output \n]
    list $status [lsearch -inline $lines {* check:block_ir_drop*}] [lindex $lines end]
} -match glob -result {0 {OPEN  group   check:block_ir_drop, * failing items} {BLOCK CHECKS OPEN (* of * items fail)}}

test block_checks-pending-stale "a passing group whose row is still listed fails" -body {
    lassign [run_judge --dir [tables pass] --currents $currents --currents-ff $currents \
                 --pending [file join $cases pending both_open.txt]] status output
    list $status [lsearch -all -inline [split $output \n] {FAIL  group*}]
} -result {1 {{FAIL  group   check:block_current_density, 0 failing items} {FAIL  group   check:block_ir_drop, 0 failing items}}}

test block_checks-pending-broken "a check that cannot run fails its group, even under its pending row" -body {
    lassign [run_judge --dir [tables pass VDD_em.csv] --currents $currents --currents-ff $currents \
                 --pending [file join $cases pending current_open.txt]] status output
    set lines [split $output \n]
    list $status [lsearch -inline $lines {* check:block_current_density*}] [lindex $lines end]
} -match glob -result {1 {FAIL  group   check:block_current_density, 1 failing items, could not run: rail} {BLOCK CHECKS FAIL (1 of * items fail)}}

test block_checks-pending-missing "a missing pending list fails" -body {
    lassign [run_judge --dir [tables pass] --currents $currents --currents-ff $currents \
                 --pending [file join $tmp not_there.txt]] status output
    list $status [lindex [split $output \n] end]
} -result {1 {BLOCK CHECKS FAIL (the pending list cannot be read)}}

file delete -force $tmp
cleanupTests
