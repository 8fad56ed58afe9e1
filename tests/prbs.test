# ==============================================================================
# prbs.test  Cases of the PRBS pattern generator and its files
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval ::prbs_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tmp  [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                       "prbs_test_[pid]"]
}
source [file join $::prbs_test::root char prbs.tcl]

namespace eval ::prbs_test {
    namespace import ::tcltest::*

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

    proc read_file {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # smallest shift after which two periods of bits repeat
    proc period {order} {
        set length [expr {(1 << $order) - 1}]
        set bits [::prbs::bits $order [expr {3 * $length}]]
        for {set shift 1} {$shift <= 2 * $length} {incr shift} {
            set same 1
            for {set k 0} {$k < $length} {incr k} {
                if {[lindex $bits $k] != [lindex $bits [expr {$k + $shift}]]} {
                    set same 0
                    break
                }
            }
            if {$same} {
                return $shift
            }
        }
        return 0
    }

    proc ones {bits} {
        llength [lsearch -all -exact $bits 1]
    }

    # rows of a pattern file, comments dropped
    proc file_rows {text} {
        set rows {}
        foreach line [split $text \n] {
            if {$line ne "" && [string index $line 0] ne "#"} {
                lappend rows [regexp -all -inline {\S+} $line]
            }
        }
        return $rows
    }

    # value of a pattern file at a time in bits, linear between rows
    proc file_value {rows time} {
        foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
            lassign $a ta va
            lassign $b tb vb
            if {$time >= $ta && $time <= $tb} {
                return [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
            }
        }
        error "time $time is outside the file"
    }

# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

test prbs-reference "PRBS7 from all ones begins as the reference" -body {
    join [::prbs::bits 7 64] ""
} -result 1111111000000100000110000101000111100100010110011101010011111010

test prbs-period-7 "PRBS7 repeats after 127 bits and not before" -body {
    period 7
} -result 127

test prbs-period-5 "PRBS5 repeats after 31 bits and not before" -body {
    period 5
} -result 31

test prbs-ones "one period holds 64 ones of 127 and 16 of 31" -body {
    set seven [::prbs::bits 7]
    set five  [::prbs::bits 5]
    list [llength $seven] [ones $seven] [llength $five] [ones $five]
} -result {127 64 31 16}

test prbs-five-begins "PRBS5 from all ones begins with its five ones" -body {
    join [::prbs::bits 5] ""
} -result 1111100011011101010000100101100

test prbs-runs "the longest run is the order, once for ones" -body {
    set out {}
    foreach order {7 5} {
        set bits [::prbs::bits $order]
        set text [join [concat $bits $bits] ""]
        lappend out [regexp -all "1{$order}" $text] \
                    [regexp -all "0{$order}" $text] \
                    [regexp -all "0{[expr {$order - 1}]}" $text]
    }
    set out
} -result {2 0 2 2 0 2}

test prbs-stream "the lead-in is the last bits of the period" -body {
    set out {}
    foreach order {7 5} lead {16 8} {
        set stream [::prbs::stream $order]
        set period [::prbs::bits $order]
        lappend out [llength $stream] \
            [expr {[lrange $stream 0 $lead-1] eq [lrange $period end-[expr {$lead - 1}] end]}] \
            [expr {[lrange $stream $lead end] eq $period}]
    }
    set out
} -result {143 1 1 39 1 1}

test prbs-unknown "an order without taps is an error" -body {
    ::prbs::bits 9
} -returnCodes error -result {prbs: no PRBS9 pattern}

# ------------------------------------------------------------------------------
# Pattern files
# ------------------------------------------------------------------------------

test prbs-files-current "the committed pattern files are what the generator writes" -body {
    variable root
    list [expr {[read_file [file join $root bench prbs7.txt]] eq [::prbs::file_text 7]}] \
         [expr {[read_file [file join $root bench prbs5.txt]] eq [::prbs::file_text 5]}]
} -result {1 1}

test prbs-files-write "the command line writes both files" -setup {
    file delete -force $tmp
    file mkdir [file join $tmp char] [file join $tmp bench]
    file copy [file join $root char prbs.tcl] [file join $tmp char prbs.tcl]
} -body {
    exec [info nameofexecutable] [file join $tmp char prbs.tcl] 2>@1
    list [expr {[read_file [file join $tmp bench prbs7.txt]] eq [::prbs::file_text 7]}] \
         [expr {[read_file [file join $tmp bench prbs5.txt]] eq [::prbs::file_text 5]}]
} -cleanup {
    file delete -force $tmp
} -result {1 1}

test prbs-files-header "the files open with comments naming the generator and lead-in" -body {
    variable root
    set lines [split [read_file [file join $root bench prbs7.txt]] \n]
    list [lindex $lines 0] [string match "*Lead-in of 16 bits*127 bits*" [lindex $lines 2]]
} -result {{# prbs7.txt  Generated by char/prbs.tcl, do not edit.} 1}

test prbs-files-bits "every bit centre of the file holds the stream's level" -body {
    set out {}
    foreach order {7 5} {
        set rows [file_rows [::prbs::file_text $order]]
        set stream [::prbs::stream $order]
        set wrong 0
        set k 0
        foreach bit $stream {
            set expected [expr {$bit ? 1 : -1}]
            foreach offset {0.05 0.5 0.95} {
                if {[file_value $rows [expr {$k + $offset}]] != $expected} {
                    incr wrong
                }
            }
            incr k
        }
        lappend out $wrong
    }
    set out
} -result {0 0}

test prbs-files-edges "edges are a tenth of a bit centred on the boundary" -body {
    set rows [file_rows [::prbs::file_text 5]]
    list [lrange $rows 0 4] [lrange $rows end-1 end] [llength $rows]
} -result {{{0.00 -1} {0.95 -1} {1.05 -1} {1.95 -1} {2.05 1}} {{39.00 -1} {55.00 -1}} 79}

# The 143 bits of the PRBS7 file change level 74 times, 64 in the period's
# cycle and 10 inside the lead-in.
test prbs-files-edge-middle "an edge crosses zero on the boundary" -body {
    set rows [file_rows [::prbs::file_text 7]]
    set stream [::prbs::stream 7]
    set out {}
    for {set k 1} {$k < [llength $stream]} {incr k} {
        if {[lindex $stream $k] != [lindex $stream $k-1]} {
            lappend out [expr {abs([file_value $rows $k]) < 1e-9}]
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {74 1}

test prbs-files-increasing "times increase from 0 to the end of the held level" -body {
    set out {}
    foreach order {7 5} {
        set rows [file_rows [::prbs::file_text $order]]
        set last -1
        set rising 1
        foreach row $rows {
            if {[lindex $row 0] <= $last} {
                set rising 0
            }
            set last [lindex $row 0]
        }
        lappend out $rising [lindex $rows 0 0] [lindex $rows end 0]
    }
    set out
} -result {1 0.00 159.00 1 0.00 55.00}

}

cleanupTests
