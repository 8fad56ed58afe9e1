# ==============================================================================
# swing.test  Cases of the mid-bit swing and the rate walk
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

namespace eval ::swing_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases swing]
    variable tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        "swing_test_[pid]"]
}
source [file join $::swing_test::root char swing.tcl]

namespace eval ::swing_test {
    namespace import ::tcltest::*

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

    proc case {name} {
        variable cases
        file join $cases $name
    }

    # fresh scratch folder
    proc scratch {name} {
        variable tmp
        set folder [file join $tmp $name]
        file delete -force $folder
        file mkdir $folder
        return $folder
    }

    # level of bit k of a list at a time, held before the first and after the last bit
    proc level {levels start tb time} {
        set k [expr {int(floor(($time - $start) / $tb))}]
        set k [expr {max(0, min([llength $levels] - 1, $k))}]
        lindex $levels $k
    }

    # rows of a run whose vin and vout hold one level a bit, every twentieth of a bit
    # vout follows the bits of outs shifted by delay, so each mid-bit sample
    # lies between two rows of the same level.
    proc run_rows {tb start ins outs delay} {
        set step [expr {$tb / 20.0}]
        set end  [expr {$start + [llength $ins] * $tb + $delay + $tb}]
        set rows {}
        for {set i 0} {$i * $step <= $end} {incr i} {
            set time [expr {$i * $step}]
            lappend rows [list $time [level $ins $start $tb $time] \
                              [level $outs [expr {$start + $delay}] $tb $time]]
        }
        return $rows
    }

    proc run_table {ins outs} {
        ::energy::make_table {time vin vout} [run_rows 1.0 0.0 $ins $outs 0.25]
    }

    # mid-bit values of a run with bits of 1 s and a delay of 0.25 s
    proc values {ins outs} {
        ::swing::mid_bit_values [run_table $ins $outs] 0.0 1.0 [llength $ins] 0.25
    }

    proc write_run {path rows} {
        set channel [open $path w]
        puts $channel "time                 vin                  vout"
        foreach row $rows {
            puts $channel [join [lmap value $row {format "% .8e" $value}] "  "]
        }
        close $channel
    }

    # rate file of one lead bit and two bits from 1 ns, delay 100 ps
    proc write_rate {folder rate first second} {
        set tb [expr {1e-9 / $rate}]
        write_run [file join $folder rate_$rate.txt] \
            [run_rows $tb 1e-9 {0.2 0.2 -0.2} [list 0.2 $first [expr {-$second}]] 100e-12]
    }

    proc rate_folder {name swings} {
        set folder [scratch $name]
        foreach {rate swing} $swings {
            write_rate $folder $rate $swing $swing
        }
        return $folder
    }

    proc millivolts {values} {
        lmap value $values {format %.6g [expr {1000.0 * $value}]}
    }

# ------------------------------------------------------------------------------
# Worst swing
# ------------------------------------------------------------------------------

test swing-worst-first "the worst bit first is picked" -body {
    set values [values {1 -1 1 -1} {0.1 -0.3 0.25 -0.2}]
    list [millivolts $values] [format %.6g [::swing::worst_mv $values]]
} -result {{100 300 250 200} 100}

test swing-worst-last "the worst bit last is picked" -body {
    set values [values {1 -1 1 -1} {0.3 -0.25 0.2 -0.1}]
    list [millivolts $values] [format %.6g [::swing::worst_mv $values]]
} -result {{300 250 200 100} 100}

test swing-worst-middle "a low bit among high ones is picked" -body {
    format %.6g [::swing::worst_mv [values {1 1 -1 1 -1} {0.4 0.4 -0.05 0.4 -0.4}]]
} -result 50

test swing-swapped "a swapped output gives a negative swing" -body {
    set values [values {1 -1 1 -1} {-0.3 0.25 -0.2 0.1}]
    list [format %.6g [::swing::worst_mv $values]] [::swing::sense_errors $values]
} -result {-300 4}

test swing-sense-count "bits whose output sign differs are counted" -body {
    set values [values {1 1 -1 -1 1} {0.2 -0.1 -0.2 0.05 0.3}]
    list [millivolts $values] [::swing::sense_errors $values] [format %.6g [::swing::worst_mv $values]]
} -result {{200 -100 200 -50 300} 2 -100}

test swing-sense-none "a clean run has no sense errors" -body {
    ::swing::sense_errors [values {1 -1 -1 1} {0.2 -0.2 -0.2 0.2}]
} -result 0

test swing-interpolated "samples between rows are interpolated" -body {
    # vout rises from 0 to 0.4 over the bit, sampled at 0.75
    set table [::energy::make_table {time vin vout} {{0 0.2 0} {1 0.2 0.4}}]
    millivolts [::swing::mid_bit_values $table 0 1 1 0.25]
} -result 300

test swing-lead-in "the window starts after the lead-in bits" -body {
    # two lead-in bits of poor swing are not judged
    set table [run_table {1 -1 1 -1} {0.01 -0.01 0.3 -0.2}]
    millivolts [::swing::mid_bit_values $table 2.0 1.0 2 0.25]
} -result {300 200}

test swing-undecided "an input of exactly 0 at a centre is an error" -body {
    set table [::energy::make_table {time vin vout} {{0 0.2 0.3} {1 -0.2 0.3} {2 -0.2 0.3}}]
    ::swing::mid_bit_values $table 0 1 1 0.25
} -returnCodes error -match glob -result {swing: bit 0 input is exactly 0 at 0.5 s*undecided}

test swing-sample-late "an output sample past the file is an error" -body {
    # the last sample falls at 4.5 s in a table that ends at 4.25 s
    set table [run_table {1 -1 1} {0.2 -0.2 0.2}]
    ::swing::mid_bit_values $table 1.0 1.0 3 1.0
} -returnCodes error -match glob -result {swing: bit 2 output sample at 4.5 s is outside *}

test swing-centre-early "an input centre before the file is an error" -body {
    ::swing::mid_bit_values [run_table {1 -1} {0.2 -0.2}] -1.0 1.0 2 0.25
} -returnCodes error -match glob -result {swing: bit 0 input centre at -0.5 s is outside *}

test swing-no-bits "no bits cannot be judged" -body {
    ::swing::worst_mv {}
} -returnCodes error -result {swing: no bits to judge}

test swing-zero-count "a bit count of zero is an error" -body {
    ::swing::mid_bit_values [run_table {1 -1} {0.2 -0.2}] 0 1 0 0.25
} -returnCodes error -result {swing: bit count '0' is not a positive whole number}

test swing-file "a run read from a wrdata file" -setup {
    set folder [scratch file]
    write_run [file join $folder prbs7.txt] \
        [run_rows 400e-12 1e-9 {1 1 1 -1 -1 1} {0 0 0.25 -0.3 -0.15 0.2} 50e-12]
} -body {
    set table [::swing::read_run [file join $folder prbs7.txt]]
    millivolts [::swing::mid_bit_values $table 1.8e-9 400e-12 4 50e-12]
} -result {250 300 150 200}

test swing-file-columns "a run file without three columns is an error" -setup {
    set folder [scratch columns]
    set channel [open [file join $folder prbs7.txt] w]
    puts $channel "time vin\n0 0.2\n1e-9 0.2"
    close $channel
} -body {
    ::swing::read_run [file join $folder prbs7.txt]
} -returnCodes error -match glob -result {*has 2 columns, not time, vin and vout}

test swing-file-missing "a missing run file is an error" -body {
    ::swing::read_run [case not_there.txt]
} -returnCodes error -match glob -result {*not_there.txt does not exist}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

test swing-rows-project "rows of the project's limits" -body {
    list [::swing::row_limit txdrv_x1_swing min] [::swing::row_limit rxamp_swing min] \
         [::swing::row_limit txdrv_x1_energy_agree max]
} -result {70.0 120.0 2.0}

test swing-rows-comment "a comment after a value and a # inside a string" -body {
    ::swing::row_limit demo_swing min [case limits.toml]
} -result 70.0

test swing-row-absent "an absent row is an error" -body {
    ::swing::row_limit nobench_swing min [case limits.toml]
} -returnCodes error -result {swing: the limits have no row nobench_swing}

test swing-row-no-min "a row without the key asked for is an error" -body {
    ::swing::row_limit maxonly_swing min [case limits.toml]
} -returnCodes error -result {swing: row maxonly_swing has no min}

test swing-limits-no-name "a spec block without a name is an error" -body {
    ::swing::read_rows [case limits_no_name.toml]
} -returnCodes error -match glob -result {*line 7 has no name}

test swing-limits-bad-min "a quoted min is an error" -body {
    ::swing::read_rows [case limits_bad_min.toml]
} -returnCodes error -match glob -result {*line 5 min '"70"' is not a number}

test swing-limits-twice "a row given twice is an error" -body {
    ::swing::read_rows [case limits_twice.toml]
} -returnCodes error -match glob -result {*holds row demo_swing twice}

test swing-limits-garbled "a spec line without an equals sign is an error" -body {
    ::swing::read_rows [case limits_garbled.toml]
} -returnCodes error -match glob -result {*line 5 'min      70' does not parse}

test swing-limits-missing "a missing limits file is an error" -body {
    ::swing::read_rows [case not_there.toml]
} -returnCodes error -match glob -result {swing: limits file *not_there.toml does not exist}

# ------------------------------------------------------------------------------
# CMOS output levels
# ------------------------------------------------------------------------------

    proc samples {ins outs} {
        ::swing::mid_bit_samples [run_table $ins $outs] 0.0 1.0 [llength $ins] 0.25
    }

test swing-cmos-samples "each bit gives its input's value and its output sample" -body {
    samples {1 -1 -1 1} {1.1 0.1 0.05 1.15}
} -result {{1 1.1} {0 0.1} {0 0.05} {1 1.15}}

test swing-pct-low-one-first "the lowest 1 first and the highest 0 last are picked" -body {
    format %.6g [::swing::swing_pct {{1 1.0} {1 1.15} {0 0.02} {0 0.08}} 1.2]
} -result 76.6667

test swing-pct-low-one-last "the lowest 1 last and the highest 0 first are picked" -body {
    format %.6g [::swing::swing_pct {{0 0.08} {0 0.02} {1 1.15} {1 1.0}} 1.2]
} -result 76.6667

test swing-pct-rails "an output at both rails gives 100 %" -body {
    format %.6g [::swing::swing_pct [samples {1 -1 1} {1.08 0 1.08}] 1.08]
} -result 100

test swing-pct-swapped "an inverted output gives a negative share and counts every bit" -body {
    set pairs [samples {1 -1 1 -1} {0.01 1.19 0.02 1.18}]
    list [format %.6g [::swing::swing_pct $pairs 1.2]] [::swing::cmos_sense_errors $pairs 1.2]
} -result {-98.3333 4}

test swing-pct-no-zero "bits without a 0 cannot be judged" -body {
    ::swing::swing_pct {{1 1.1} {1 1.2}} 1.2
} -returnCodes error -result {swing: the bits hold no 0, so the output levels cannot be judged}

test swing-pct-no-one "bits without a 1 cannot be judged" -body {
    ::swing::swing_pct {{0 0.1}} 1.2
} -returnCodes error -result {swing: the bits hold no 1, so the output levels cannot be judged}

test swing-pct-bad-vdd "a supply that is not a positive number is an error" -body {
    list [catch {::swing::swing_pct {{1 1.1} {0 0}} 0} one] $one \
         [catch {::swing::cmos_sense_errors {{1 1.1}} x} two] $two
} -result {1 {swing: supply '0' is not a positive number of volts} 1 {swing: supply 'x' is not a positive number of volts}}

test swing-cmos-sense-half "a sample at VDD/2 is an error on either side" -body {
    list [::swing::cmos_sense_errors {{1 0.6} {0 0.6}} 1.2] \
         [::swing::cmos_sense_errors {{1 0.6001} {0 0.5999}} 1.2]
} -result {2 0}

test swing-cmos-sense-none "no bits cannot be judged" -body {
    ::swing::cmos_sense_errors {} 1.2
} -returnCodes error -result {swing: no bits to judge}

test swing-cmos-walk-orders "the CMOS rate walk in both orders" -body {
    list [::swing::walk_cmos_rates {1 99 0 1.25 95 0 1.6 80 0 2 99 0} 90] \
         [::swing::walk_cmos_rates {2 99 0 1.6 80 0 1.25 95 0 1 99 0} 90]
} -result {1.25 1.25}

test swing-cmos-walk-edge "a share at the min passes, one just below stops the walk" -body {
    list [::swing::walk_cmos_rates {1 95 0 1.25 90 0 1.6 89.999 0} 90] \
         [::swing::walk_cmos_rates {1 95 0 1.25 90 0 1.6 90 0} 90]
} -result {1.25 1.6}

test swing-cmos-walk-sense "a sense error stops the walk though the share passes" -body {
    list [::swing::walk_cmos_rates {1 99 0 1.25 99 1 1.6 99 0} 90] \
         [::swing::walk_cmos_rates {1.6 99 0 1.25 99 1 1 99 0} 90]
} -result {1 1}

test swing-cmos-walk-none "a failing lowest rate is an error" -body {
    ::swing::walk_cmos_rates {1 99 2 1.25 99 0} 90
} -returnCodes error -result {swing: no rate passes, 1 Gb/s has 99 % and 2 sense errors against 90 % and none}

test swing-cmos-walk-garbled "a count that is not whole or a short list is an error" -body {
    list [catch {::swing::walk_cmos_rates {1 99 0.5} 90} one] $one \
         [catch {::swing::walk_cmos_rates {1 99} 90} two] $two
} -result {1 {swing: sense error count '0.5' at 1 Gb/s is not a whole number} 1 {swing: '1 99' is not a list of rates, swing shares and sense errors}}

test swing-cmos-walk-row "the CMOS rate walk against the c2s swing row" -body {
    ::swing::least_cmos_rate {1 95 0 1.25 91 0 1.6 89 0} c2s
} -result 1.25

test swing-cmos-rate-files "share and errors of each CMOS rate file" -setup {
    set folder [scratch cmos]
    write_run [file join $folder rate_1.txt] [run_rows 1e-9 1e-9 {0.2 0.2 -0.2} {1.1 1.1 0.1} 100e-12]
    write_run [file join $folder rate_2.txt] [run_rows 0.5e-9 1e-9 {0.2 0.2 -0.2} {0.5 0.5 0.7} 100e-12]
} -body {
    lmap value [::swing::cmos_rate_figures $folder 1e-9 1 2 100e-12 1.2] {format %.6g $value}
} -result {1 83.3333 0 2 -16.6667 2}

# ------------------------------------------------------------------------------
# Rate walk
# ------------------------------------------------------------------------------

test swing-rate-ascending "rates given ascending" -body {
    list [::swing::walk_rates {1 250 1.25 200 1.6 100 2 60} 120] \
         [::swing::walk_rates {1 250 1.25 200 1.6 100 2 60} 70]
} -result {1.25 1.6}

test swing-rate-descending "rates given descending" -body {
    list [::swing::walk_rates {2 60 1.6 100 1.25 200 1 250} 120] \
         [::swing::walk_rates {2 60 1.6 100 1.25 200 1 250} 70]
} -result {1.25 1.6}

test swing-rate-shuffled "rates given out of order" -body {
    ::swing::walk_rates {1.6 100 1 250 2 60 1.25 200} 120
} -result 1.25

test swing-rate-rows "the rate walk against the swing rows of both benches" -body {
    set swings {2 60 1.6 100 1.25 200 1 250}
    list [::swing::least_rate $swings rxamp] [::swing::least_rate $swings txdrv_x1]
} -result {1.25 1.6}

test swing-rate-stops "the first failure stops the walk though a higher rate passes" -body {
    list [::swing::walk_rates {1 200 1.25 100 1.6 200 2 200} 120] \
         [::swing::walk_rates {2 200 1.6 200 1.25 100 1 200} 120]
} -result {1 1}

test swing-rate-all-pass "every available rate passing gives the highest" -body {
    list [::swing::walk_rates {1 200 1.25 200 1.6 200} 120] \
         [::swing::walk_rates {1.6 200 1.25 200 1 200} 120]
} -result {1.6 1.6}

test swing-rate-all-ten "all ten rates passing gives 8" -body {
    set swings {}
    foreach rate {8 6.4 5 4 3.2 2.5 2 1.6 1.25 1} {
        lappend swings $rate 150
    }
    ::swing::walk_rates $swings 120
} -result 8

test swing-rate-none "no passing rate is an error" -body {
    ::swing::walk_rates {1 100 1.25 200 1.6 200} 120
} -returnCodes error -match glob -result {swing: no rate passes, 1 Gb/s has 100 mV below 120 mV}

test swing-rate-none-one "a single failing rate is an error" -body {
    ::swing::least_rate {1 60} txdrv_x1
} -returnCodes error -match glob -result {swing: no rate passes*}

test swing-rate-gap "a gap in the rates is an error" -body {
    ::swing::walk_rates {1 200 1.25 200 2 200} 120
} -returnCodes error -result {swing: rate 1.6 Gb/s is missing below a higher rate}

test swing-rate-no-lowest "rates without the lowest are an error" -body {
    ::swing::walk_rates {1.25 200 1.6 200} 120
} -returnCodes error -result {swing: rate 1 Gb/s is missing below a higher rate}

test swing-rate-no-row "a bench without a swing row is an error" -body {
    ::swing::least_rate {1 200} nobench [case limits.toml]
} -returnCodes error -result {swing: the limits have no row nobench_swing}

test swing-rate-row-no-min "a swing row without a min is an error" -body {
    ::swing::least_rate {1 200} maxonly [case limits.toml]
} -returnCodes error -result {swing: row maxonly_swing has no min}

test swing-rate-at-min "a swing at the min passes, one just below fails" -body {
    set limits [case limits.toml]
    list [::swing::least_rate {1 200 1.25 70 1.6 69.999 2 200} demo $limits] \
         [::swing::least_rate {1 200 1.25 70.0 1.6 70 2 200} demo $limits]
} -result {1.25 2}

test swing-rate-below-min "a lowest rate just below the min fails" -body {
    ::swing::least_rate {1 69.9999 1.25 200} demo [case limits.toml]
} -returnCodes error -match glob -result {swing: no rate passes*}

test swing-rate-unlisted "a rate off the list is an error" -body {
    ::swing::walk_rates {1 200 3 200} 120
} -returnCodes error -match glob -result {swing: rate '3' is not listed*}

test swing-rate-twice "one rate given twice is an error" -body {
    ::swing::walk_rates {1 200 2 200 1.25 200 1.6 200 2.0 100} 120
} -returnCodes error -result {swing: rate 2 Gb/s is given twice}

test swing-rate-garbled "a swing that is not a number is an error" -body {
    ::swing::walk_rates {1 200 1.25 2x0} 120
} -returnCodes error -result {swing: swing '2x0' at 1.25 Gb/s is not a number}

test swing-rate-empty "no rates are an error" -body {
    ::swing::walk_rates {} 120
} -returnCodes error -match glob -result {swing: '' is not a list of rates and swings}

# ------------------------------------------------------------------------------
# Rate files
# ------------------------------------------------------------------------------

test swing-rate-files "worst swing of each rate file" -setup {
    set folder [scratch files]
    write_rate $folder 1    0.25 0.3
    write_rate $folder 1.25 0.21 0.2
    write_rate $folder 1.6  0.12 0.1
    write_rate $folder 2    0.06 0.15
} -body {
    set swings [::swing::rate_swings $folder 1e-9 1 2 100e-12]
    set out {}
    foreach rate [lsort -real [dict keys $swings]] {
        lappend out $rate [format %.6g [dict get $swings $rate]]
    }
    list $out [::swing::least_rate $swings rxamp] [::swing::least_rate $swings txdrv_x1]
} -result {{1 250 1.25 200 1.6 100 2 60} 1.25 1.6}

test swing-rate-files-descending "files written from the highest rate down" -setup {
    set folder [rate_folder descending {6.4 0.2 5 0.2 4 0.05 3.2 0.2 2.5 0.2 2 0.2 1.6 0.2 1.25 0.2 1 0.2}]
} -body {
    ::swing::least_rate [::swing::rate_swings $folder 1e-9 1 2 100e-12] txdrv_x1
} -result 3.2

test swing-rate-files-ascending "files written from the lowest rate up" -setup {
    set folder [rate_folder ascending {1 0.2 1.25 0.2 1.6 0.2 2 0.2 2.5 0.2 3.2 0.2 4 0.05 5 0.2 6.4 0.2}]
} -body {
    ::swing::least_rate [::swing::rate_swings $folder 1e-9 1 2 100e-12] txdrv_x1
} -result 3.2

test swing-rate-files-gap "a missing file below a present one is an error" -setup {
    set folder [rate_folder gap {1 0.2 1.25 0.2 2 0.2}]
} -body {
    ::swing::least_rate [::swing::rate_swings $folder 1e-9 1 2 100e-12] txdrv_x1
} -returnCodes error -result {swing: rate 1.6 Gb/s is missing below a higher rate}

test swing-rate-files-stray "a rate file off the list is an error" -setup {
    set folder [rate_folder stray {1 0.2}]
    file copy [file join $folder rate_1.txt] [file join $folder rate_1.0.txt]
} -body {
    ::swing::rate_files $folder
} -returnCodes error -match glob -result {swing: rate_1.0.txt names no listed rate*}

test swing-rate-files-none "a folder without rate files is an error" -setup {
    set folder [scratch none]
} -body {
    ::swing::rate_files $folder
} -returnCodes error -match glob -result {swing: * holds no rate_*.txt}

test swing-rate-files-short "a rate file that ends before its last sample is an error" -setup {
    set folder [scratch short]
    write_run [file join $folder rate_1.txt] [run_rows 1e-9 1e-9 {0.2 0.2} {0.2 0.2} 100e-12]
} -body {
    ::swing::rate_swings $folder 1e-9 1 4 100e-12
} -returnCodes error -match glob -result {swing: bit * is outside *rate_1.txt*}

# ------------------------------------------------------------------------------
# Rate search from the row's limit
# ------------------------------------------------------------------------------

test swing-rates-from "the listed rates from a limit up" -body {
    list [::swing::rates_from 4] [::swing::rates_from 8]
} -result {{4 5 6.4 8} 8}

test swing-rates-from-unlisted "a limit off the list is an error" -body {
    ::swing::rates_from 3
} -returnCodes error -match glob -result {swing: rate limit '3' is not a listed rate*}

test swing-from-limit-edges "a swing just under the row at 5 Gb/s stops the walk at 4" -body {
    list [::swing::least_rate_from_limit {4 250 5 199.999 6.4 250} rxlatch] \
         [::swing::least_rate_from_limit {6.4 250 5 200 4 250} rxlatch]
} -result {4 6.4}

test swing-from-limit-fails "a swing just under the row at the limit fails the search" -body {
    ::swing::least_rate_from_limit {4 199.999 5 300} rxlatch
} -returnCodes error -result {swing: no rate passes, 4 Gb/s has 199.999 mV below 200.0 mV}

test swing-from-limit-below "a rate below the limit is an error" -body {
    ::swing::least_rate_from_limit {3.2 300 4 300} rxlatch
} -returnCodes error -match glob -result {swing: rate '3.2' is not listed (4, 5, 6.4, 8 Gb/s)}

test swing-from-limit-missing "a search without the limit's own rate is an error" -body {
    ::swing::least_rate_from_limit {5 300 6.4 300} rxlatch
} -returnCodes error -result {swing: rate 4 Gb/s is missing below a higher rate}

# A clocked output a delay of 100 ps and three quarters of a 250 ps bit late
# reads its own bits only with the shift.
test swing-rate-shift "a sample shift in bits moves every sample of a rate file" -setup {
    set folder [scratch shift]
    write_run [file join $folder rate_4.txt] \
        [run_rows 250e-12 1e-9 {0.2 0.2 -0.2} {0.2 0.25 -0.3} 287.5e-12]
} -body {
    list [dict get [::swing::rate_swings $folder 1e-9 1 2 100e-12 0.75] 4] \
         [dict get [::swing::rate_swings $folder 1e-9 1 2 100e-12] 4]
} -result {250.0 -250.0}

test swing-rate-shift-range "a shift below 0 or of a whole bit is an error" -setup {
    set folder [rate_folder shift_range {1 0.2}]
} -body {
    list [catch {::swing::rate_swings $folder 1e-9 1 2 100e-12 -0.001} one] $one \
         [catch {::swing::rate_swings $folder 1e-9 1 2 100e-12 1} two] $two \
         [catch {::swing::rate_swings $folder 1e-9 1 2 100e-12 0.999}]
} -result {1 {swing: sample shift '-0.001' is not a share of a bit from 0 to 1} 1 {swing: sample shift '1' is not a share of a bit from 0 to 1} 0}

    file delete -force $tmp
}

cleanupTests
