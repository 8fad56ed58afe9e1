# ==============================================================================
# netcap.tcl  Wiring capacitance of one net in an extracted netlist
# ==============================================================================

# usage: tclsh char/netcap.tcl NETLIST NET
#
# Sums every capacitor of the netlist with one terminal on the net (its name,
# or a piece NET__*, in any case) and the other off it. Device capacitance is
# in the models, not in the netlist, so it is not counted.

namespace eval ::netcap {}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

proc ::netcap::is_number {text} {
    expr {[string is double -strict $text] && $text == $text}
}

proc ::netcap::on_net {node net} {
    set node [string tolower $node]
    set net  [string tolower $net]
    expr {$node eq $net || [string match "${net}__*" $node]}
}

# Capacitance in fF and the count of capacitors; fails on a missing file, a
# netlist without a subcircuit, a capacitor line that cannot be read and a
# net that no capacitor touches.
proc ::netcap::sum {path net} {
    if {![file readable $path]} {
        error "netcap: no netlist $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set subckt 0
    set total  0.0
    set count  0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set subckt 1
        }
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![is_number [lindex $fields 3]]} {
            error "netcap: $path line $number is not a capacitor: $line"
        }
        lassign $fields name a b value
        set on_a [on_net $a $net]
        set on_b [on_net $b $net]
        if {$on_a != $on_b} {
            set total [expr {$total + $value}]
            incr count
        }
    }
    if {!$subckt} {
        error "netcap: $path holds no subcircuit"
    }
    if {$count == 0} {
        error "netcap: no capacitor of $path touches net $net"
    }
    return [list [expr {$total * 1e15}] $count]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh char/netcap.tcl NETLIST NET"
        exit 2
    }
    lassign $::argv path net
    if {[catch {::netcap::sum $path $net} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result ff count
    puts [format "%s %s: %.2f fF in %d capacitors" [file tail $path] $net $ff $count]
}
