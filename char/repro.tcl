#!/usr/bin/env tclsh
# ==============================================================================
# repro.tcl  Bench figures on two extractions of one layout
# ==============================================================================

# usage: tclsh char/repro.tcl ?--out DIR? ?--corner tt|ss? ?CELL ...?

namespace eval ::repro {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable out     [file join $root build repro]
    variable ngspice ngspice
    variable signoff signoff
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk      ihp-sg13g2

    variable corners {
        tt {mos mos_tt res res_typ temp 25  vdd 1.2}
        ss {mos mos_ss res res_wcs temp 125 vdd 1.08}
    }

    # cell, its bench and the extracted netlists the bench instances
    variable cells {
        TXDRV_X1 {bench txdrv_x1 netlists {BIASMIR TERM50 TXDRV_X1}}
        RXAMP    {bench rxamp    netlists {BIASMIR RXAMP}}
        C2S      {bench c2s      netlists {BIASMIR C2S sg13g2_inv_1}}
    }

    # largest move between two extractions: ps for the delay, % otherwise
    # figure           kind      limit
    variable limits {
        delay_ps         absolute  0.5
        edges_energy_fj  relative  0.2
        edges_swing_mv   relative  0.2
    }

    # rounds of neighbourhood refinement in the topology comparison
    variable rounds 8

    # the long runs' step, a tenth of a 2.5 Gb/s bit
    variable coarse_step 40p
}

if {[info commands ::currents::read_output] eq ""} {
    source [file join $::repro::root char currents.tcl]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The bench's circuit, the head of its control block up to its first ruled
# title, and its delay section, with the corner's models and the netlists
# in cells.spice, as signoff assembles a bench.
proc ::repro::deck {path corner {step ""}} {
    variable root
    variable corners
    variable pdk_root
    variable pdk
    if {![dict exists $corners $corner]} {
        error "repro: unknown corner '$corner'"
    }
    set info [dict get $corners $corner]
    set bench [file rootname [file tail $path]]
    if {![file isfile $path]} {
        error "repro: there is no bench $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set models [file join $pdk_root $pdk libs.tech ngspice models]
    set deck [list [lindex $lines 0] \
        ".lib [file join $models cornerMOSlv.lib] [dict get $info mos]" \
        ".lib [file join $models cornerRES.lib] [dict get $info res]" \
        ".temp [dict get $info temp]" \
        ".param vdd=[dict get $info vdd]" \
        ".include cells.spice"]
    set state circuit
    set found {}
    foreach line [lrange $lines 1 end] {
        set ruled [string match {\* -----*} $line]
        switch -- $state {
            circuit {
                if {[string match -nocase {.lib *} $line] || [string match -nocase {.include *} $line]
                    || [string match -nocase {.param vdd=*} $line]} {
                    continue
                }
                if {$line eq ".control"} {
                    set state head
                    lappend found control
                }
                lappend deck [string map [list {$ROOT} $root] $line]
            }
            head {
                if {$ruled} {
                    set state skip
                    continue
                }
                lappend deck $line
            }
            skip {
                if {$line eq "* Delay"} {
                    set state delay
                    lappend found delay
                }
            }
            delay {
                if {[string match {\* values that char/cml_post.tcl reads*} $line]} {
                    set state done
                    continue
                }
                if {$ruled} {
                    continue
                }
                if {[regexp {^tran (\S+) (\S+) 0 (\S+)$} $line -> first stop last] && $first eq $last} {
                    lappend found tran
                    if {$step ne ""} {
                        set line "tran $step $stop 0 $step"
                    }
                }
                lappend deck $line
            }
        }
    }
    foreach {part name} {control ".control line" delay "Delay section" tran "run in its Delay section"} {
        if {$part ni $found} {
            error "repro: bench $bench has no $name"
        }
    }
    if {$state ne "done"} {
        error "repro: the Delay section of bench $bench does not end before the values for char/cml_post.tcl"
    }
    lappend deck ".endc" ".end"
    join $deck \n
}

# One run of a cell's deck on the netlists of a folder, at the bench's own
# step or at STEP.
proc ::repro::run {cell corner extracted folder {step ""}} {
    variable root
    variable cells
    variable ngspice
    variable pdk_root
    variable pdk
    if {![dict exists $cells $cell]} {
        error "repro: unknown cell '$cell'"
    }
    set entry [dict get $cells $cell]
    file delete -force $folder
    file mkdir $folder
    set text {}
    foreach netlist [dict get $entry netlists] {
        set path [file join $extracted $netlist.spice]
        if {![file isfile $path]} {
            error "repro: there is no extracted netlist $path"
        }
        set channel [open $path r]
        append text [read $channel] \n
        close $channel
    }
    set channel [open [file join $folder cells.spice] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel [deck [file join $root bench [dict get $entry bench].sp] $corner $step]
    close $channel
    file copy -force [file join $pdk_root $pdk libs.tech ngspice .spiceinit] $folder

    set ::env(PDK_ROOT) $pdk_root
    set ::env(PDK) $pdk
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$ngspice -b run.sp > run.out 2>@1} message options]
    cd $here
    if {$status} {
        error "repro: ngspice failed on $cell at $corner in $folder: $message"
    }
    read_figures [file join $folder run.out]
}

# figure -> value of a run's output
proc ::repro::read_figures {path} {
    variable limits
    ::currents::read_output $path [lmap {figure kind limit} $limits {set figure}]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# one item a figure: {figure first second move limit unit pass}
proc ::repro::compare {first second} {
    variable limits
    set items {}
    foreach {figure kind limit} $limits {
        foreach values [list $first $second] {
            if {![dict exists $values $figure]} {
                error "repro: a run has no figure $figure"
            }
        }
        set a [dict get $first $figure]
        set b [dict get $second $figure]
        if {$kind eq "absolute"} {
            set move [expr {abs($a - $b)}]
            set unit ps
        } else {
            if {$a == 0} {
                error "repro: $figure is 0 in the first run, so its move cannot be judged"
            }
            set move [expr {100.0 * abs($b - $a) / abs($a)}]
            set unit %
        }
        lappend items [list $figure $a $b $move $limit $unit [expr {$move <= $limit}]]
    }
    return $items
}

# ------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------

# devices of a netlist, each {kind terminals}, and its ports
proc ::repro::read_netlist {path} {
    if {![file isfile $path]} {
        error "repro: there is no netlist $path"
    }
    set channel [open $path r]
    set text [string map [list "\n+" " "] [read $channel]]
    close $channel
    set ports {}
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt { set ports [lrange $words 2 end] }
            .ends - .end { }
            r* - c* {
                if {[llength $words] < 4} {
                    error "repro: $path: cannot read '$line'"
                }
                lappend devices [list "[string index $first 0] [lindex $words 3]" \
                    [lsort [lrange $words 1 2]] 1]
            }
            x* {
                set model [lsearch -inline -regexp $words {^(sg13_|rppd)}]
                if {$model eq ""} {
                    error "repro: $path: no device model in '$line'"
                }
                set at [lsearch -exact $words $model]
                set sizes [lsort [lsearch -all -inline -not -glob [lrange $words [expr {$at + 1}] end] pre_layout=*]]
                lappend devices [list "$model $sizes" [lrange $words 1 [expr {$at - 1}]] 0]
            }
            default {
                error "repro: $path: cannot read '$line'"
            }
        }
    }
    if {![llength $devices]} {
        error "repro: $path holds no device"
    }
    list $ports $devices
}

# Classes of the nets of two netlists after ROUNDS of refinement, each as
# class -> count. Both are refined with one code table a round, so that a
# class means the same in either. Ports keep their names.
proc ::repro::classes {ports first second rounds} {
    set labels {}
    foreach devices [list $first $second] {
        set label [dict create]
        foreach device $devices {
            foreach net [lindex $device 1] {
                dict set label $net [expr {$net in $ports ? $net : "-"}]
            }
        }
        lappend labels $label
    }
    for {set round 0} {$round < $rounds} {incr round} {
        set signatures {}
        foreach devices [list $first $second] label $labels {
            set seen [dict map {net name} $label {list}]
            foreach device $devices {
                lassign $device kind terminals symmetric
                set names [lmap net $terminals {dict get $label $net}]
                if {$symmetric} {
                    set names [lsort $names]
                }
                set index 0
                foreach net $terminals {
                    dict lappend seen $net [list $kind [expr {$symmetric ? "" : $index}] $names]
                    incr index
                }
            }
            lappend signatures [dict map {net entries} $seen {
                list [dict get $label $net] [lsort $entries]
            }]
        }
        set codes [dict create]
        foreach signature [lsort -unique [concat {*}[lmap table $signatures {dict values $table}]]] {
            dict set codes $signature c[dict size $codes]
        }
        set labels [lmap table $signatures {
            dict map {net signature} $table {
                set name [lindex $signature 0]
                expr {$name in $ports ? $name : [dict get $codes $signature]}
            }
        }]
    }
    lmap label $labels {
        set counts [dict create]
        dict for {net name} $label {
            dict incr counts $name
        }
        set counts
    }
}

# Whether two extractions are the same text, the same circuit with other net
# names, or another circuit, and the count of nets whose own devices differ:
# {verdict nets}. A capacitor or a terminal on another point of a wire shows
# as nets whose devices differ.
proc ::repro::topology {first second} {
    variable rounds
    set texts {}
    foreach path [list $first $second] {
        if {![file isfile $path]} {
            error "repro: there is no netlist $path"
        }
        set channel [open $path r]
        lappend texts [read $channel]
        close $channel
    }
    if {[lindex $texts 0] eq [lindex $texts 1]} {
        return [list same 0]
    }
    lassign [read_netlist $first] ports devices
    lassign [read_netlist $second] other_ports other_devices
    if {$ports ne $other_ports} {
        return [list circuit -1]
    }
    set kinds [lsort [lmap device $devices {lindex $device 0}]]
    if {$kinds ne [lsort [lmap device $other_devices {lindex $device 0}]]} {
        return [list circuit -1]
    }
    set apart {}
    foreach depth [list $rounds 1] {
        lassign [classes $ports $devices $other_devices $depth] a b
        set count 0
        foreach name [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
            set ca [expr {[dict exists $a $name] ? [dict get $a $name] : 0}]
            set cb [expr {[dict exists $b $name] ? [dict get $b $name] : 0}]
            incr count [expr {abs($ca - $cb)}]
        }
        lappend apart [expr {$count / 2}]
    }
    list [expr {[lindex $apart 0] ? "circuit" : "names"}] [lindex $apart 1]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc ::repro::extract {folder cells} {
    variable root
    variable signoff
    file delete -force $folder
    set here [pwd]
    cd $root
    set status [catch {exec {*}$signoff extract signoff/ibric.toml {*}$cells --to $folder 2>@1} message]
    cd $here
    if {$status} {
        error "repro: signoff extract failed: $message"
    }
    foreach cell $cells {
        if {![file isfile [file join $folder $cell.spice]]} {
            error "repro: signoff extract wrote no $cell.spice into $folder"
        }
    }
}

# Both extractions of every cell and their runs, as one report. Exit 1 when a
# figure moves past its limit.
proc ::repro::main {argv} {
    variable out
    variable cells
    variable coarse_step
    set corner tt
    set chosen {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            --out    { set argv [lassign $argv out] }
            --corner { set argv [lassign $argv corner] }
            default  { lappend chosen $word }
        }
    }
    if {![llength $chosen]} {
        set chosen [dict keys $cells]
    }
    set netlists [lsort -unique [concat {*}[lmap cell $chosen {
        if {![dict exists $cells $cell]} {
            error "repro: unknown cell '$cell'"
        }
        dict get $cells $cell netlists
    }]]]
    foreach copy {first second} {
        extract [file join $out $copy extracted] $netlists
    }
    set failed 0
    foreach cell $chosen {
        lassign [topology [file join $out first extracted $cell.spice] \
                     [file join $out second extracted $cell.spice]] verdict apart
        puts [format "%-8s extractions: %s" $cell [dict get {
            same "the same text" names "the same circuit with other net names"
            circuit "other circuits"} $verdict]][expr {$apart > 0 ? ", $apart nets apart" : ""}]
        set runs {}
        foreach copy {first second} {
            lappend runs [run $cell $corner [file join $out $copy extracted] [file join $out $copy $cell $corner]]
        }
        foreach item [compare {*}$runs] {
            lassign $item figure a b move limit unit pass
            puts [format "%-8s %-16s %12.4f %12.4f  moved %.4f %s, limit %.1f %s  %s" \
                      $cell $figure $a $b $move $unit $limit $unit [expr {$pass ? "pass" : "FAIL"}]]
            if {!$pass} {
                set failed 1
            }
        }

        # the same at the long run's step, a tenth of a bit
        set coarse {}
        foreach copy {first second} {
            lappend coarse [run $cell $corner [file join $out $copy extracted] \
                                [file join $out $copy $cell ${corner}_coarse] $coarse_step]
        }
        set delays [lmap values $coarse {dict get $values delay_ps}]
        puts [format "%-8s delay at a %s step %.4f and %.4f ps, moved %.4f ps" $cell $coarse_step \
                  {*}$delays [expr {abs([lindex $delays 0] - [lindex $delays 1])}]]
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::repro::main $::argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
