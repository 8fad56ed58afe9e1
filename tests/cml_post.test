# ==============================================================================
# cml_post.test  Cases of the CML bench post script
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval ::cml_post_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases cml_post]
    variable tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        "cml_post_test_[pid]"]
}
source [file join $::cml_post_test::root char cml_post.tcl]

namespace eval ::cml_post_test {
    namespace import ::tcltest::*

    # A SIGNOFF_DIR from the caller would stand in for a missing --dir.
    variable saved_dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    unset -nocomplain ::env(SIGNOFF_DIR)
    file mkdir $tmp

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

    proc case {name} {
        variable cases
        file join $cases $name
    }

    proc read_file {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # Copy of the good run folder. Its log is kept as run_log.out, because
    # the repository leaves .log files out, and is renamed to run.log here.
    proc run_copy {name} {
        variable tmp
        set folder [file join $tmp $name]
        file delete -force $folder
        file mkdir $tmp
        file copy [case run_ok] $folder
        file rename [file join $folder run_log.out] [file join $folder run.log]
        return $folder
    }

    # the hand-made C2S run folder, copied with its log renamed
    proc run_c2s {name} {
        variable tmp
        set folder [file join $tmp $name]
        file delete -force $folder
        file mkdir $tmp
        file copy [case run_c2s] $folder
        file rename [file join $folder run_log.out] [file join $folder run.log]
        return $folder
    }

    # the good run folder, copied once
    proc run_ok {} {
        variable tmp
        set folder [file join $tmp run_ok]
        if {![file isdirectory $folder]} {
            run_copy run_ok
        }
        return $folder
    }

    # post script as a process: status, stdout and stderr
    proc run_post {args} {
        variable root
        variable tmp
        set errors [file join $tmp stderr.txt]
        set script [file join $root char cml_post.tcl]
        set pipe [open |[list [info nameofexecutable] $script {*}$args 2> $errors] r]
        set output [read $pipe]
        set status 0
        if {[catch {close $pipe} message options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        list $status [string trimright $output] [string trim [read_file $errors]]
    }

    # names of the figure lines of an output
    proc printed {output} {
        lmap line [split $output \n] {lindex $line 0}
    }

# The run folder tests/cases/cml_post/run_ok holds a hand-made run of four
# PRBS7 bits of 400 ps after two lead-in bits from 1 ns, with a delay of
# 100 ps. Its wrdata files hold no comment line, because the format has none.
#   prbs7.txt    vin +-0.2 V, vout 0.25, -0.2, -0.18 and 0.22 V at the bits'
#                output samples, so the worst swing is 180 mV
#   supply.txt   1.2 V at -1.2 mA, and 1.2 V with a current that is -0.3 mA
#                at 1.8 ns and -0.6 mA at 3.4 ns on one line from 1 to 3.8 ns,
#                so the four bits take 1.98 mW x 1.6 ns, 792 fJ a bit
#   rate_R.txt   one lead-in bit and two bits from 1 ns at 1, 1.25, 1.6 and
#                2 Gb/s, worst swings 250, 200, 100 and 60 mV
# Its run.log gives energy_fj = 800, so the agreement is 1 %.

# ------------------------------------------------------------------------------
# Whole runs
# ------------------------------------------------------------------------------

# tests/cases/cml_post/run_c2s has run_ok's timing, supply and log, with
# vdd_v = 1.2 added and a CMOS output.
#   prbs7.txt    vin +-0.24 V, vout 1.17, 0.02, 0.05 and 1.14 V at the bits'
#                output samples, so the share is (1.14 - 0.05) / 1.2 = 90.83 %
#   rate_R.txt   shares of 100, 93.33, 87.5 and 100 % at 1, 1.25, 1.6 and
#                2 Gb/s, so the walk stops at 1.25 though 2 Gb/s passes

test cml_post-c2s "figures of the hand-made C2S run" -body {
    run_post --bench c2s --dir [run_c2s c2s]
} -result {0 {swing_pct = 90.8333333
sense_errors = 0
energy_trap_fj = 792
energy_agree_pct = 1
rate_gbps = 1.25} {}}

test cml_post-c2s-no-vdd "a C2S run log without vdd_v exits 1 and prints no figure" -setup {
    set folder [run_c2s c2s_no_vdd]
    set path [file join $folder run.log]
    set text [string map [list "vdd_v = 1.200000e+00\n" ""] [read_file $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    lassign [run_post --bench c2s --dir $folder] status output errors
    list $status $output [string match "*has no line 'vdd_v = number'*" $errors]
} -result {1 {} 1}

test cml_post-c2s-swapped "an inverted C2S output gives a negative share and every bit wrong" -setup {
    set folder [run_c2s c2s_swapped]
    set path [file join $folder prbs7.txt]
    set rows {}
    foreach line [split [string trim [read_file $path]] \n] {
        if {[string is double -strict [lindex $line 0]]} {
            lassign $line time vin vout
            set line [format "%16.8e %16.8e %16.8e" $time $vin [expr {1.2 - $vout}]]
        }
        lappend rows $line
    }
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
} -body {
    lrange [split [lindex [run_post --bench c2s --dir $folder] 1] \n] 0 1
} -result {{swing_pct = -95.8333333} {sense_errors = 4}}

test cml_post-rxamp "figures of the hand-made run for rxamp" -body {
    run_post --bench rxamp --dir [run_ok]
} -result {0 {swing_mv = 180
sense_errors = 0
energy_trap_fj = 792
energy_agree_pct = 1
rate_gbps = 1.25} {}}

test cml_post-txdrv "figures of the hand-made run for txdrv_x1" -body {
    run_post --bench txdrv_x1 --dir [run_ok]
} -result {0 {swing_mv = 180
sense_errors = 0
energy_trap_fj = 792
energy_agree_pct = 1
rate_gbps = 1.6} {}}

test cml_post-env "SIGNOFF_DIR names the run folder" -setup {
    set ::env(SIGNOFF_DIR) [run_ok]
} -body {
    lrange [run_post --bench rxamp] 0 1
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {0 {swing_mv = 180
sense_errors = 0
energy_trap_fj = 792
energy_agree_pct = 1
rate_gbps = 1.25}}

test cml_post-dir-over-env "--dir stands before SIGNOFF_DIR" -setup {
    set ::env(SIGNOFF_DIR) [file join $tmp not_there]
} -body {
    lindex [run_post --bench rxamp --dir [run_ok]] 0
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result 0

test cml_post-only-figures "stdout holds only the five figure lines" -body {
    set lines [split [lindex [run_post --bench rxamp --dir [run_ok]] 1] \n]
    list [llength $lines] [llength [lsearch -all -regexp $lines {^[a-z_]+ = [-0-9.e+]+$}]]
} -result {5 5}

test cml_post-all-pass "all available rates passing gives the highest" -setup {
    set folder [run_copy all_pass]
    file delete [file join $folder rate_2.txt]
} -body {
    lindex [split [lindex [run_post --bench txdrv_x1 --dir $folder] 1] \n] end
} -result {rate_gbps = 1.6}

test cml_post-limits "--limits from the project root sets the rows" -body {
    run_post --bench rxamp --dir [run_ok] --limits tests/cases/cml_post/limits_tight.toml
} -match glob -result {0 {swing_mv = 180
sense_errors = 0
energy_trap_fj = 792
energy_agree_pct = 1
rate_gbps = 1} {cml_post: energy agreement 1.000 % is above the rxamp_energy_agree limit of 0.5 %}}

test cml_post-figures "figures in the process" -body {
    lassign [::cml_post::figures rxamp [run_ok] [file join $root signoff ibric.limits.toml]] \
        found errors
    list [lmap {name value} $found {format "%s %.6g" $name $value}] $errors
} -result {{{swing_mv 180} {sense_errors 0} {energy_trap_fj 792} {energy_agree_pct 1} {rate_gbps 1.25}} {}}

# ------------------------------------------------------------------------------
# Run log
# ------------------------------------------------------------------------------

test cml_post-log-values "names and values of the run log" -body {
    set values [::cml_post::read_log [file join [run_ok] run.log]]
    lmap name $::cml_post::names {format "%s=%g" $name [dict get $values $name]}
} -result {energy_fj=800 tstart_ns=1 prbs7_lead_bits=2 prbs7_bits=4 prbs5_lead_bits=1 prbs5_bits=2 bit_ps=400 delay_ps=100}

test cml_post-log-meas "a meas line with from= and to= is read" -setup {
    set path [file join $tmp meas.log]
    set channel [open $path w]
    puts $channel [read_file [case run_no_delay.out]]
    puts $channel "delay_ps            =  3.500000e+01 targ=  2.1e-09 trig=  2.0e-09"
    close $channel
} -body {
    dict get [::cml_post::read_log $path] delay_ps
} -result 35.0

test cml_post-log-sample-delay "the pattern runs are sampled at sample_delay_ps where the log gives it, else at delay_ps" -setup {
    set path [file join $tmp sample.log]
    set channel [open $path w]
    puts $channel [read_file [case run_no_delay.out]]
    puts $channel "delay_ps = 3.500000e+01"
    puts $channel "sample_delay_ps = 4.200000e+01"
    close $channel
} -body {
    set log [::cml_post::read_log $path]
    list [format %.1f [expr {1e12 * [::cml_post::crossing $log]}]] \
         [format %.1f [expr {1e12 * [::cml_post::crossing [dict remove $log sample_delay_ps]]}]]
} -result {42.0 35.0}

test cml_post-log-sample-garbled "a garbled sample_delay_ps is an error" -setup {
    set path [file join $tmp sample_garbled.log]
    set channel [open $path w]
    puts $channel [read_file [case run_no_delay.out]]
    puts $channel "delay_ps = 3.500000e+01"
    puts $channel "sample_delay_ps = 4.2000x0e+01"
    close $channel
} -body {
    ::cml_post::read_log $path
} -returnCodes error -match glob -result {cml_post: *sample_garbled.log line * sample_delay_ps = '4.2000x0e+01', not a number}

test cml_post-log-no-name "a run log without delay_ps exits 1 and prints no figure" -setup {
    set folder [run_copy no_delay]
    file copy -force [case run_no_delay.out] [file join $folder run.log]
} -body {
    run_post --bench rxamp --dir $folder
} -match glob -result {1 {} {cml_post: *run.log has no line 'delay_ps = number'}}

test cml_post-log-missing "a run folder without run.log exits 1" -setup {
    set folder [run_copy no_log]
    file delete [file join $folder run.log]
} -body {
    run_post --bench rxamp --dir $folder
} -match glob -result {1 {} {cml_post: run log *run.log does not exist}}

test cml_post-log-twice "a name printed with two values exits 1" -setup {
    set folder [run_copy twice]
    file copy -force [case run_twice.out] [file join $folder run.log]
} -body {
    run_post --bench rxamp --dir $folder
} -match glob -result {1 {} {cml_post: *gives bit_ps with different values (400.0 and 4.000001e+02)}}

test cml_post-log-garbled "a garbled value exits 1" -setup {
    set folder [run_copy garbled]
    file copy -force [case run_garbled.out] [file join $folder run.log]
} -body {
    run_post --bench rxamp --dir $folder
} -match glob -result {1 {} {cml_post: *energy_fj = '8.00000e+0z', not a number}}

test cml_post-log-trailing "words after a value that are not a meas's exit 1" -setup {
    set folder [run_copy trailing]
    set channel [open [file join $folder run.log] a]
    puts $channel "prbs5_bits = 2 bits"
    close $channel
} -body {
    run_post --bench rxamp --dir $folder
} -match glob -result {1 {} {cml_post: *'prbs5_bits = 2 bits' does not parse}}

test cml_post-log-fraction "a bit count that is not whole exits 1" -setup {
    set folder [run_copy fraction]
    set path [file join $folder run.log]
    set text [string map {"prbs7_bits = 4.000000e+00" "prbs7_bits = 4.5"} [read_file $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    run_post --bench rxamp --dir $folder
} -match glob -result {1 {} {cml_post: *prbs7_bits = 4.5 is not a whole number of at least 1}}

# ------------------------------------------------------------------------------
# Missing or garbled run files
# ------------------------------------------------------------------------------

test cml_post-no-prbs7 "a run folder without prbs7.txt leaves out the swing figures" -setup {
    set folder [run_copy no_prbs7]
    file delete [file join $folder prbs7.txt]
} -body {
    lassign [run_post --bench rxamp --dir $folder] status output errors
    list $status [printed $output] $errors
} -match glob -result {0 {energy_trap_fj energy_agree_pct rate_gbps} {energy: *prbs7.txt does not exist}}

test cml_post-no-supply "a run folder without supply.txt leaves out the energy figures" -setup {
    set folder [run_copy no_supply]
    file delete [file join $folder supply.txt]
} -body {
    lassign [run_post --bench rxamp --dir $folder] status output errors
    list $status [printed $output] $errors
} -match glob -result {0 {swing_mv sense_errors rate_gbps} {energy: *supply.txt does not exist}}

test cml_post-supply-odd "a supply file with an odd column count leaves out the energy figures" -setup {
    set folder [run_copy supply_odd]
    set path [file join $folder supply.txt]
    set lines [lmap line [split [string trim [read_file $path]] \n] {lrange $line 0 end-1}]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    lassign [run_post --bench rxamp --dir $folder] status output errors
    list $status [printed $output] $errors
} -match glob -result {0 {swing_mv sense_errors rate_gbps} {*has 3 supply columns, not voltage and current pairs}}

test cml_post-rate-gap "a gap in the rate files leaves out rate_gbps" -setup {
    set folder [run_copy gap]
    file delete [file join $folder rate_1.25.txt]
} -body {
    lassign [run_post --bench rxamp --dir $folder] status output errors
    list $status [printed $output] $errors
} -result {0 {swing_mv sense_errors energy_trap_fj energy_agree_pct} {swing: rate 1.25 Gb/s is missing below a higher rate}}

test cml_post-rate-none "a failing lowest rate leaves out rate_gbps" -body {
    lassign [run_post --bench txdrv_x1 --dir [run_ok] \
                 --limits tests/cases/cml_post/limits_tight.toml] status output errors
    list $status [printed $output] $errors
} -match glob -result {0 {swing_mv sense_errors energy_trap_fj energy_agree_pct} {swing: no rate passes, 1 Gb/s has 250* mV below 300.0 mV}}

test cml_post-prbs7-short "a PRBS7 file that ends before its last sample leaves out the swing figures" -setup {
    set folder [run_copy prbs7_short]
    set path [file join $folder prbs7.txt]
    set text [string map {" 3.60000000e-09" " 3.25000000e-09"} [read_file $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    lassign [run_post --bench rxamp --dir $folder] status output errors
    list $status [printed $output] $errors
} -match glob -result {0 {energy_trap_fj energy_agree_pct rate_gbps} {swing: bit 3 output sample at 3.3* s is outside *prbs7.txt (0.0 to 3.25e-9 s)}}

test cml_post-prbs7-garbled "a garbled PRBS7 row leaves out the figures that read it" -setup {
    set folder [run_copy prbs7_garbled]
    set path [file join $folder prbs7.txt]
    set text [string map {" 2.20000000e-01" " 2.2000000Oe-01"} [read_file $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    lassign [run_post --bench rxamp --dir $folder] status output errors
    list $status [printed $output] $errors
} -match glob -result {0 {energy_trap_fj energy_agree_pct rate_gbps} {energy: *prbs7.txt row 11 vout '2.2000000Oe-01' is not a number}}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test cml_post-no-bench "a missing --bench exits 1" -body {
    run_post --dir [run_ok]
} -match glob -result {1 {} {cml_post: --bench '' is not a bench name*}}

test cml_post-nothing-judged "a run folder with a log but no waveform files exits 1" -setup {
    set folder [run_copy log_only]
    foreach path [glob -directory $folder *.txt] {
        file delete $path
    }
} -body {
    lassign [run_post --bench rxamp --dir $folder] status output errors
    list $status [printed $output]
} -result {1 {}}

test cml_post-bad-option "an unknown option exits 1" -body {
    lrange [run_post --bench rxamp --folder [run_ok]] 0 1
} -result {1 {}}

test cml_post-no-dir "no --dir and no SIGNOFF_DIR exits 1" -body {
    run_post --bench rxamp
} -result {1 {} {cml_post: neither --dir nor SIGNOFF_DIR names the run folder}}

test cml_post-dir-missing "a run folder that does not exist exits 1" -body {
    run_post --bench rxamp --dir [file join $tmp not_there]
} -match glob -result {1 {} {cml_post: run folder *not_there does not exist}}

test cml_post-limits-missing "a limits file that does not exist exits 1" -body {
    run_post --bench rxamp --dir [run_ok] --limits tests/cases/cml_post/not_there.toml
} -match glob -result {1 {} {cml_post: limits file *not_there.toml does not exist}}

test cml_post-no-rows "a bench without rows leaves out the figures that need them" -body {
    lassign [run_post --bench nobench --dir [run_ok]] status output errors
    list $status [printed $output] [split $errors \n]
} -result {0 {swing_mv sense_errors} {{energy: the limits have no row nobench_energy_agree} {swing: the limits have no row nobench_swing}}}

# ------------------------------------------------------------------------------
# Clocked benches
# ------------------------------------------------------------------------------

    # run_ok with clock_edge_bits added to its log; CLK at the input's edge
    # keeps run_ok's samples
    proc run_clocked {name {edge 0}} {
        set folder [run_copy $name]
        set channel [open [file join $folder run.log] a]
        puts $channel "clock_edge_bits = $edge"
        close $channel
        return $folder
    }

    # PRBS5 file of one lead bit and two bits of 400 ps from 1 ns, outputs
    # 100 ps late
    proc write_bits {path outs} {
        set channel [open $path w]
        puts $channel "time                 vin                  vout"
        set ins {0.2 0.2 -0.2}
        for {set i 0} {$i <= 120} {incr i} {
            set time [expr {$i * 20e-12}]
            set k [expr {max(0, min(2, int(floor(($time - 1e-9) / 400e-12))))}]
            set j [expr {max(0, min(2, int(floor(($time - 1.1e-9) / 400e-12))))}]
            puts $channel [format "% .8e  % .8e  % .8e" $time [lindex $ins $k] [lindex $outs $j]]
        }
        close $channel
    }

    # sensitivity runs, each input's two output bits given
    proc write_sens {folder runs} {
        foreach {input first second} $runs {
            write_bits [file join $folder sens_$input.txt] [list 0.2 $first $second]
        }
    }

test cml_post-clock-edge-range "a clock edge below 0 or of a whole bit is an error" -body {
    set log {prbs7_bits 4 prbs5_bits 2 prbs7_lead_bits 2 prbs5_lead_bits 1 bit_ps 400 delay_ps 100}
    list [catch {::cml_post::check_log [dict merge $log {clock_edge_bits -0.001}] run.log} one] $one \
         [catch {::cml_post::check_log [dict merge $log {clock_edge_bits 1}] run.log} two] $two \
         [catch {::cml_post::check_log [dict merge $log {clock_edge_bits 0.999}] run.log}]
} -result {1 {cml_post: run.log clock_edge_bits = -0.001 is not in 0 to 1} 1 {cml_post: run.log clock_edge_bits = 1 is not in 0 to 1} 0}

test cml_post-sample-delay "a clocked sample lies the clock edge's share of a bit later" -body {
    list [format %.4g [::cml_post::sample_delay {delay_ps 100 clock_edge_bits 0.25} 400e-12]] \
         [format %.4g [::cml_post::sample_delay {delay_ps 100} 400e-12]]
} -result {2e-10 1e-10}

test cml_post-clocked-no-edge "a clocked run log without clock_edge_bits exits 1" -body {
    run_post --bench rxlatch --dir [run_copy clocked_no_edge]
} -match glob -result {1 {} {cml_post: *run.log has no line 'clock_edge_bits = number'}}

test cml_post-clocked-garbled "a garbled clock_edge_bits exits 1" -body {
    run_post --bench rxlatch --dir [run_clocked clocked_garbled 0.2S]
} -match glob -result {1 {} {cml_post: *clock_edge_bits = '0.2S', not a number}}

# Half a bit more puts run_ok's samples at 2.3, 2.7, 3.1 and 3.5 ns, where
# vout is 25, -190, 20 and 220 mV against inputs +, -, - and +.
test cml_post-clocked-late "a clock edge half a bit late moves every sample half a bit" -body {
    lrange [split [lindex [run_post --bench rxlatch --dir [run_clocked clocked_late 0.5]] 1] \n] 0 1
} -result {{swing_mv = -20} {sense_errors = 1}}

test cml_post-clocked-rates-below "rate files below the rate row's limit leave out rate_gbps" -body {
    lassign [run_post --bench rxlatch --dir [run_clocked clocked_low]] status output errors
    list $status [printed $output] $errors
} -result {0 {swing_mv sense_errors energy_trap_fj energy_agree_pct} {swing: rate '1' is not listed (4, 5, 6.4, 8 Gb/s)}}

test cml_post-clocked-rates "rates from the row's limit give the highest passing one" -setup {
    set folder [run_clocked clocked_rates]
    foreach path [glob -directory $folder rate_*.txt] {
        file delete $path
    }
    foreach {rate first second} {4 0.25 0.3 5 0.2 0.2 6.4 0.1999 0.3} {
        set tb [expr {1e-9 / $rate}]
        set channel [open [file join $folder rate_$rate.txt] w]
        puts $channel "time                 vin                  vout"
        for {set i 0} {$i <= 200} {incr i} {
            set time [expr {$i * $tb / 20.0}]
            set k [expr {max(0, min(2, int(floor(($time - 1e-9) / $tb))))}]
            set j [expr {max(0, min(2, int(floor(($time - 1.1e-9) / $tb))))}]
            puts $channel [format "% .8e  % .8e  % .8e" $time [lindex {0.2 0.2 -0.2} $k] \
                               [lindex [list 0.2 $first [expr {-$second}]] $j]]
        }
        close $channel
    }
} -body {
    lindex [split [lindex [run_post --bench rxlatch --dir $folder] 1] \n] end
} -result {rate_gbps = 5}

test cml_post-sens "the smallest input above which every input is retimed without error" -setup {
    set folder [run_clocked sens]
    write_sens $folder {150 0.3 -0.3 100 0.3 -0.3 70 0.2 -0.2 50 0.01 -0.01 30 0.1 0.1 20 0.1 -0.1}
} -body {
    lindex [split [lindex [run_post --bench rxmsff --dir $folder] 1] \n] end
} -result {sens_mv = 50}

test cml_post-sens-edge "an output just past zero on the wrong side is an error at that input" -setup {
    set folder [run_clocked sens_edge]
    write_sens $folder {150 0.3 -0.3 100 0.3 -0.3 70 0.2 0.0001 50 0.1 -0.1 30 0.1 -0.1 20 0.1 -0.1}
} -body {
    lindex [split [lindex [run_post --bench rxmsff --dir $folder] 1] \n] end
} -result {sens_mv = 100}

test cml_post-sens-none "an error at the largest input leaves out sens_mv" -setup {
    set folder [run_clocked sens_none]
    write_sens $folder {150 -0.3 -0.3 100 0.3 -0.3 70 0.2 -0.2 50 0.1 -0.1 30 0.1 -0.1 20 0.1 -0.1}
} -body {
    lassign [run_post --bench rxmsff --dir $folder] status output errors
    list $status [lsearch -inline [printed $output] sens_mv] [lindex [split $errors \n] end]
} -result {0 {} {cml_post: the largest input of 150 mV is not retimed without error}}

test cml_post-sens-missing "a missing sensitivity run leaves out sens_mv" -setup {
    set folder [run_clocked sens_missing]
    write_sens $folder {150 0.3 -0.3 100 0.3 -0.3 50 0.1 -0.1 30 0.1 -0.1 20 0.1 -0.1}
} -body {
    lassign [run_post --bench rxmsff --dir $folder] status output errors
    list $status [lsearch -inline [printed $output] sens_mv] [string match {*sens_70.txt does not exist} $errors]
} -result {0 {} 1}

test cml_post-sens-garbled "a garbled sensitivity run leaves out sens_mv" -setup {
    set folder [run_clocked sens_garbled]
    write_sens $folder {150 0.3 -0.3 100 0.3 -0.3 70 0.2 -0.2 50 0.1 -0.1 30 0.1 -0.1 20 0.1 -0.1}
    set path [file join $folder sens_100.txt]
    set text [string map {"3.00000000e-01" "3.0000000Oe-01"} [read_file $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    lassign [run_post --bench rxmsff --dir $folder] status output errors
    list $status [lsearch -inline [printed $output] sens_mv] [string match {*sens_100.txt row * is not a number} $errors]
} -result {0 {} 1}


# ------------------------------------------------------------------------------
# Clock benches
# ------------------------------------------------------------------------------

    # run_ok's log with clock_edge_bits, less the names that a clock bench
    # does not print
    proc run_clock_bench {name} {
        set folder [run_clocked $name]
        set path [file join $folder run.log]
        set lines [lsearch -all -inline -not -regexp [split [read_file $path] \n] \
                       {^\s*(energy_fj|prbs5_bits|prbs5_lead_bits)\s*=}]
        set channel [open $path w]
        puts -nonewline $channel [join $lines \n]
        close $channel
        return $folder
    }

    # PRBS7 sensitivity runs: run_ok's pattern for an input that passes, and
    # its output inverted for one that fails
    proc write_sens7 {folder runs} {
        set rows [split [string trim [read_file [file join $folder prbs7.txt]]] \n]
        foreach {input passes} $runs {
            set channel [open [file join $folder sens_$input.txt] w]
            puts $channel [lindex $rows 0]
            foreach row [lrange $rows 1 end] {
                lassign $row time vin vout
                if {!$passes} {
                    set vout [expr {-$vout}]
                }
                puts $channel [format "% .8e  % .8e  % .8e" $time $vin $vout]
            }
            close $channel
        }
    }

test cml_post-fullclk-sens "the full-swing clock bench's sensitivity is read on the PRBS7 window" -setup {
    set folder [run_clock_bench fullclk]
    write_sens7 $folder {150 1 100 1 70 1 50 0 30 1 20 1}
} -body {
    run_post --bench rxmsff_fullclk --dir $folder
} -result {0 {sens_mv = 70} {}}

test cml_post-fullclk-sens-order "a failing input above a passing one ends the walk there" -setup {
    set folder [run_clock_bench fullclk_order]
    write_sens7 $folder {150 1 100 0 70 1 50 1 30 1 20 1}
} -body {
    run_post --bench rxmsff_fullclk --dir $folder
} -result {0 {sens_mv = 150} {}}

test cml_post-fullclk-sens-missing "a full-swing clock bench without a sensitivity run exits 1" -setup {
    set folder [run_clock_bench fullclk_missing]
    write_sens7 $folder {150 1 100 1 50 1 30 1 20 1}
} -body {
    lassign [run_post --bench rxmsff_fullclk --dir $folder] status output errors
    list $status $output [string match {*sens_70.txt does not exist} $errors]
} -result {1 {} 1}

test cml_post-fullclk-no-bits "a clock bench log without prbs7_bits exits 1" -setup {
    set folder [run_clock_bench fullclk_no_bits]
    set path [file join $folder run.log]
    set text [regsub -line {^\s*prbs7_bits\s*=.*$} [read_file $path] ""]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    run_post --bench rxmsff_fullclk --dir $folder
} -match glob -result {1 {} {cml_post: *run.log has no line 'prbs7_bits = number'}}

test cml_post-kitclk "a kit clock bench gives the swing and the sense errors alone" -body {
    run_post --bench rxmsff_kitclk --dir [run_clock_bench kitclk]
} -result {0 {swing_mv = 180
sense_errors = 0} {}}

test cml_post-kitclk-inverted "an inverted output of a kit clock bench gives every bit wrong" -setup {
    set folder [run_clock_bench kitclk_inverted]
    write_sens7 $folder {inverted 0}
    file rename -force [file join $folder sens_inverted.txt] [file join $folder prbs7.txt]
} -body {
    run_post --bench rxlatch_kitclk --dir $folder
} -result {0 {swing_mv = -250
sense_errors = 4} {}}

test cml_post-kitclk-no-prbs7 "a kit clock bench without its PRBS7 run exits 1" -setup {
    set folder [run_clock_bench kitclk_no_prbs7]
    file delete [file join $folder prbs7.txt]
} -body {
    lassign [run_post --bench rxmsff_kitclk --dir $folder] status output errors
    list $status $output [string match {*prbs7.txt*} $errors]
} -result {1 {} 1}

    file delete -force $tmp
    if {$saved_dir ne ""} {
        set ::env(SIGNOFF_DIR) $saved_dir
    }
}

cleanupTests
