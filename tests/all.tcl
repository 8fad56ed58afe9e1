#!/usr/bin/env tclsh
# ==============================================================================
# all.tcl  Runner of every tcltest file and the listed misses
# ==============================================================================

namespace eval ::runner {
    variable self [file normalize [info script]]
}

# ==============================================================================
# Child
# ==============================================================================

proc ::runner::child {testFile resultFile temporary} {
    variable results [open $resultFile w]
    fconfigure $results -buffering line

    # tcltest reads ::argv and writes into the current folder, so the runner's
    # arguments are hidden from it and its temporary folder is set.
    set ::argv  {}
    set ::argc  0
    set ::argv0 $testFile
    package require tcltest
    ::tcltest::configure -tmpdir $temporary

    # Each case is judged by the tcltest counter that it bumps, because
    # tcltest::test returns no outcome.
    rename ::tcltest::test ::tcltest::RunnerOriginalTest
    proc ::tcltest::test {name args} {
        set before [array get ::tcltest::numTests]
        catch {uplevel 1 [list ::tcltest::RunnerOriginalTest $name {*}$args]} result options
        array set counted $before
        set outcome unknown
        foreach {kind word} {Failed fail Passed pass Skipped skip} {
            if {$::tcltest::numTests($kind) > $counted($kind)} {
                set outcome $word
            }
        }
        puts $::runner::results [list $outcome $name]
        return -options $options $result
    }

    if {[catch {uplevel #0 [list source $testFile]} message]} {
        puts $results [list loaderror "error while loading: [lindex [split $message \n] 0]"]
    }
    puts $results [list end]
    close $results
}

# ==============================================================================
# Parent
# ==============================================================================

# listed misses by name
proc ::runner::read_misses {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set misses [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path line $number: '$line' gives no reason"
        }
        if {[dict exists $misses $name]} {
            error "$path line $number: $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

# one test file in a child
proc ::runner::run_file {testFile temporary} {
    variable self
    set resultFile [file join $temporary results]
    set scratch    [file join $temporary scratch]
    file delete -force $resultFile $scratch
    file mkdir $scratch
    set command [list [info nameofexecutable] $self -child $testFile $resultFile $scratch]
    set pipe [open |[concat $command [list 2>@1]] r]
    set output [read $pipe]
    catch {close $pipe}

    set results {}
    if {[file exists $resultFile]} {
        set channel [open $resultFile r]
        foreach line [split [read $channel] \n] {
            if {$line ne ""} {
                lappend results $line
            }
        }
        close $channel
    }
    if {[lindex $results end] ne "end"} {
        lappend results [list loaderror "stopped before its end"]
    } else {
        set results [lrange $results 0 end-1]
    }
    list $results $output
}

proc ::runner::main {arguments} {
    variable self
    set directory [file dirname $self]
    set missesFile ""
    set verbose 0

    # options
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -dir      { set arguments [lassign $arguments directory] }
            -misses   { set arguments [lassign $arguments missesFile] }
            -verbose  { set verbose 1 }
            default {
                puts stderr "usage: all.tcl ?-dir DIR? ?-misses FILE? ?-verbose?"
                return 2
            }
        }
    }
    if {$missesFile eq ""} {
        set missesFile [file join $directory misses]
    }
    if {[catch {read_misses $missesFile} misses]} {
        puts "fail: misses list: $misses"
        puts "0 passed, 1 failed"
        return 1
    }

    set temporary [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                       ibric-tests-[pid]-[clock clicks]]
    file mkdir $temporary

    set passed 0
    set failed 0
    set missed 0
    set skipped 0
    set seen [dict create]

    # test files
    foreach testFile [lsort [glob -nocomplain -types f -directory $directory *.test]] {
        set fileName [file tail $testFile]
        lassign [run_file $testFile $temporary] results output
        if {$verbose} {
            puts -nonewline $output
        }
        foreach result $results {
            lassign $result outcome name
            if {$outcome eq "loaderror"} {
                puts "fail: $fileName ($name)"
                incr failed
                continue
            }
            set listed [dict exists $misses $name]
            if {$listed} {
                dict set seen $name 1
            }
            switch -- $outcome {
                pass {
                    if {$listed} {
                        puts "listed miss now passes: $name"
                    }
                    incr passed
                }
                fail {
                    if {$listed} {
                        puts "miss: $name ([dict get $misses $name])"
                        incr missed
                    } else {
                        puts "fail: $name ($fileName)"
                        incr failed
                    }
                }
                skip {
                    incr skipped
                }
                default {
                    puts "fail: $name ($fileName) gave no result"
                    incr failed
                }
            }
        }
    }
    file delete -force $temporary

    # listed names that matched no case
    foreach name [dict keys $misses] {
        if {![dict exists $seen $name]} {
            puts "fail: listed miss matches no case: $name"
            incr failed
        }
    }

    if {$passed + $failed + $missed == 0} {
        puts "no test case ran"
    }
    if {$skipped} {
        puts "$skipped skipped"
    }
    puts "$missed listed misses"
    puts "$passed passed, $failed failed"
    expr {$failed > 0 || $passed + $failed + $missed == 0}
}

if {[info exists ::argv0]
    && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "-child"} {
        ::runner::child {*}[lrange $::argv 1 end]
    } else {
        exit [::runner::main $::argv]
    }
}
