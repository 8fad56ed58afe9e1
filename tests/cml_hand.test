# ==============================================================================
# cml_hand.test  Hand checks of the CML benches' reported figures
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases cml_hand]
set tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
               "cml_hand_test_[pid]"]
source [file join $root char cml_hand.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc flag {result} {
    dict get $result flagged
}

# a spec folder made of hand-written logs, each copied to BENCH/CORNER/run.log
proc spec_folder {name args} {
    set folder [file join $::tmp $name]
    file delete -force $folder
    foreach {bench corner log} $args {
        file mkdir [file join $folder $bench $corner]
        file copy [file join $::cases $log] [file join $folder $bench $corner run.log]
    }
    return $folder
}

# check run as a process
proc run_check {args} {
    set pipe [open |[list [info nameofexecutable] [file join $::root char cml_hand.tcl] {*}$args 2>@1] r]
    set output [read $pipe]
    set status 0
    if {[catch {close $pipe} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string trimright $output]
}

# ------------------------------------------------------------------------------
# Figures of signoff's run against the hand values
# ------------------------------------------------------------------------------

# These cases read the runs that `signoff run` leaves in build/signoff/ibric,
# so they run after it.
test cml_hand-swing-tt "TXDRV_X1's settled swing is the line current times a leg" -body {
    set one [::cml_hand::check_swing tt]
    list [flag $one] [dict get $one sense] [expr {[dict get $one hand] > 80}]
} -result {0 right 1}

foreach bench {txdrv_x1 rxamp c2s} {
    test cml_hand-idd-$bench "the supply current of $bench is the sum of its tails" -body {
        flag [::cml_hand::check_idd $bench tt]
    } -result 0

    test cml_hand-delay-$bench "the delays of $bench agree with a second reading of the waveforms" -body {
        set one [::cml_hand::check_delay $bench tt]
        list [flag $one] [expr {[dict get $one fall deck] > 0 && [dict get $one rise deck] > 0}]
    } -result {0 1}
}

foreach bench {rxlatch rxmsff} {
    test cml_hand-idd-$bench "the supply current of $bench is the sum of its tails" -body {
        flag [::cml_hand::check_idd $bench tt]
    } -result 0
}

test cml_hand-latch-swing-tt "RXLATCH's settled swing is its tail current times a load" -body {
    set one [::cml_hand::check_latch_swing tt]
    list [flag $one] [dict get $one sense]
} -result {0 right}

test cml_hand-share-c2s "C2S's output share is near 100 % of VDD" -body {
    flag [::cml_hand::check_share c2s tt]
} -result 0

test cml_hand-cli "the command line passes on signoff's runs at tt" -body {
    run_check --corner tt
} -match glob -result {0 {tt  txdrv_x1 swing:*rxamp rise delay:*}}

# ------------------------------------------------------------------------------
# Swing by hand
# ------------------------------------------------------------------------------

test cml_hand-swing-edges "a swing just past 5 % either way is flagged, one just inside is not" -body {
    list [flag [::cml_hand::swing 105.06 300 2000 50]] [flag [::cml_hand::swing 104.94 300 2000 50]] \
         [flag [::cml_hand::swing -94.94 -300 2000 50]] [flag [::cml_hand::swing -95.06 -300 2000 50]]
} -result {1 0 1 0}

test cml_hand-swing-double "a swing of twice the hand value is flagged" -body {
    flag [::cml_hand::swing 200 300 2000 50]
} -result 1

test cml_hand-swing-sense "a swing of the input's opposite sign is flagged" -body {
    set one [::cml_hand::swing -100 300 2000 50]
    list [flag $one] [dict get $one sense]
} -result {1 wrong}

# ------------------------------------------------------------------------------
# Latch swing by hand
# ------------------------------------------------------------------------------

test cml_hand-rppd "the typical load of RXLATCH by hand" -body {
    format %.1f [::cml_hand::rppd_ohm 1.0 3.58]
} -result 1000.8

test cml_hand-rppd-bad "a load size that is not a positive number is an error" -body {
    ::cml_hand::rppd_ohm 0 3.58
} -returnCodes error -result {cml_hand: rppd size '0' is not a positive number of um}

# 300 uA into 1000.8 ohm is 300.24 mV.
test cml_hand-latch-edges "a latch swing just past 5 % either way is flagged" -body {
    list [flag [::cml_hand::latch_swing 315.3 240 300]] [flag [::cml_hand::latch_swing 315.2 240 300]] \
         [flag [::cml_hand::latch_swing -285.2 -240 300]] [flag [::cml_hand::latch_swing -285.3 -240 300]]
} -result {1 0 1 0}

test cml_hand-latch-sense "a latch swing of the input's opposite sign is flagged" -body {
    set one [::cml_hand::latch_swing 300 -240 300]
    list [flag $one] [dict get $one sense]
} -result {1 wrong}

test cml_hand-idd-latch "a latch's supply is one tail of six units" -body {
    list [flag [::cml_hand::idd 296 [dict get $::cml_hand::units rxlatch] 49.7]] \
         [flag [::cml_hand::idd 592 [dict get $::cml_hand::units rxlatch] 49.7]]
} -result {0 1}

# ------------------------------------------------------------------------------
# CMOS output share by hand
# ------------------------------------------------------------------------------

test cml_hand-share-edges "a share just past 5 % under or over 100 % is flagged" -body {
    list [flag [::cml_hand::share 94.99]] [flag [::cml_hand::share 95.01]] \
         [flag [::cml_hand::share 105.01]] [flag [::cml_hand::share 104.99]]
} -result {1 0 1 0}

test cml_hand-share-half-swapped "half a share and an inverted output are flagged" -body {
    list [flag [::cml_hand::share 50]] [flag [::cml_hand::share -98.3]]
} -result {1 1}

# ------------------------------------------------------------------------------
# Supply current by hand
# ------------------------------------------------------------------------------

test cml_hand-idd-edges "a supply current just past 10 % either way is flagged" -body {
    list [flag [::cml_hand::idd 661 12 50]] [flag [::cml_hand::idd 659 12 50]] \
         [flag [::cml_hand::idd 541 12 50]] [flag [::cml_hand::idd 539 12 50]]
} -result {1 0 0 1}

test cml_hand-idd-half "half the sum of the tails is flagged" -body {
    flag [::cml_hand::idd 1600 64 50]
} -result 1

# ------------------------------------------------------------------------------
# Delay read again from the waveforms
# ------------------------------------------------------------------------------

# edges.txt: vin falls through zero at 700 ps and rises at 1300 ps, vout falls
# at 750 ps and rises at 1340 ps, so with t0 = 0 and 100 ps bits the fall
# delay is 50 ps and the rise delay 40 ps.
test cml_hand-delay-wrdata "the edges' delays read from a hand-made table" -body {
    set table [::energy::read_wrdata [file join $cases edges.txt]]
    set d [::cml_hand::delays $table 0 100e-12]
    list [format %.3f [dict get $d fall]] [format %.3f [dict get $d rise]]
} -result {50.000 40.000}

# edges_inverted.txt is edges.txt with vout negated: an inverted output
# keeps its delays, and its wrong sense is left to the swing figure.
test cml_hand-delay-inverted "an inverted output gives the same delays" -body {
    set table [::energy::read_wrdata [file join $cases edges_inverted.txt]]
    set d [::cml_hand::delays $table 0 100e-12]
    list [format %.3f [dict get $d fall]] [format %.3f [dict get $d rise]]
} -result {50.000 40.000}

test cml_hand-delay-swapped "a deck that reports the edges swapped is flagged" -body {
    set table [::energy::read_wrdata [file join $cases edges.txt]]
    set wrdata [::cml_hand::delays $table 0 100e-12]
    list [flag [::cml_hand::delay {fall 50.0 rise 40.0} $wrdata]] \
         [flag [::cml_hand::delay {fall 40.0 rise 50.0} $wrdata]]
} -result {0 1}

test cml_hand-delay-edges "a delay 1.2 ps off either way is flagged, 0.8 ps off is not" -body {
    set wrdata {fall 50.0 rise 40.0}
    list [flag [::cml_hand::delay {fall 51.2 rise 40.0} $wrdata]] \
         [flag [::cml_hand::delay {fall 50.8 rise 40.0} $wrdata]] \
         [flag [::cml_hand::delay {fall 50.0 rise 38.8} $wrdata]] \
         [flag [::cml_hand::delay {fall 50.0 rise 39.2} $wrdata]]
} -result {1 0 1 0}

# edges_cmos.txt: vin as in edges.txt, a CMOS vout that falls through 0.6 V
# at 760 ps and rises through it at 1330 ps, so the delays are 60 and 30 ps.
test cml_hand-delay-cmos "a CMOS output's delays are read at VDD/2" -body {
    set table [::energy::read_wrdata [file join $cases edges_cmos.txt]]
    set d [::cml_hand::delays $table 0 100e-12 0.6]
    list [format %.3f [dict get $d fall]] [format %.3f [dict get $d rise]]
} -result {60.000 30.000}

test cml_hand-delay-cmos-zero "a CMOS output read at zero has no crossing" -body {
    set table [::energy::read_wrdata [file join $cases edges_cmos.txt]]
    ::cml_hand::delays $table 0 100e-12
} -returnCodes error -match glob -result {*column 2 does not any through zero after*}

test cml_hand-delay-no-edge "a waveform without the edge is an error" -body {
    set table [::energy::read_wrdata [file join $cases edges.txt]]
    ::cml_hand::crossing $table 1 1.4e-9 rise
} -returnCodes error -match glob -result {*does not rise through zero after*}

# ------------------------------------------------------------------------------
# Missing or garbled inputs
# ------------------------------------------------------------------------------

test cml_hand-missing-run "a bench without a run is an error" -setup {
    set saved $::cml_hand::spec
    set ::cml_hand::spec [spec_folder empty]
    file mkdir $::cml_hand::spec
} -body {
    ::cml_hand::check_idd rxamp tt
} -cleanup {
    set ::cml_hand::spec $saved
} -returnCodes error -match glob -result {cml_hand: there is no run of rxamp at tt in *}

test cml_hand-garbled-log "a garbled line current is an error" -setup {
    set saved $::cml_hand::spec
    set ::cml_hand::spec [spec_folder garbled txdrv_x1 tt txdrv_garbled.out term50 tt term50_50ohm.out]
} -body {
    ::cml_hand::check_swing tt
} -cleanup {
    set ::cml_hand::spec $saved
} -returnCodes error -match glob -result {*line_ua = '2.2x8e+03', not a number}

test cml_hand-cli-missing "the command line exits 2 without signoff's runs" -body {
    lindex [run_check --spec [file join $tmp not_there] --corner tt] 0
} -result 2

test cml_hand-not-number "a value that is not a number is an error" -body {
    ::cml_hand::compare 1.0 nan 5
} -returnCodes error -result {cml_hand: 'nan' is not a number}

file delete -force $tmp
cleanupTests
