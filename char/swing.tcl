# ==============================================================================
# swing.tcl  Mid-bit swing, sense errors and highest passing rate
# ==============================================================================

namespace eval ::swing {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable rates {1 1.25 1.6 2 2.5 3.2 4 5 6.4 8}
}

if {[info commands ::energy::make_table] eq ""} {
    source [file join $::swing::root char energy.tcl]
}
if {[info commands ::limits::read_blocks] eq ""} {
    source [file join $::swing::root char limits.tcl]
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# name, min and max of every [[spec]] block
proc ::swing::read_rows {{path ""}} {
    ::limits::spec_rows $path swing
}

# min or max of one row
proc ::swing::row_limit {name key {path ""}} {
    ::limits::row_limit $name $key $path swing
}

# ------------------------------------------------------------------------------
# Mid-bit values
# ------------------------------------------------------------------------------

# time, vin and vout
proc ::swing::read_run {path} {
    set table [::energy::read_wrdata $path]
    set width [llength [dict get $table names]]
    if {$width != 3} {
        error "swing: $path has $width columns, not time, vin and vout"
    }
    return $table
}

# input sign and output sample of each bit, one pair per bit
proc ::swing::mid_bit_samples {table t0 tb bits delay} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "swing: bit count '$bits' is not a positive whole number"
    }
    foreach {what value} [list t0 $t0 "bit period" $tb delay $delay] {
        if {![::energy::is_number $value]} {
            error "swing: $what '$value' is not a number"
        }
    }
    if {$tb <= 0} {
        error "swing: bit period $tb is not positive"
    }
    set times [::energy::column $table 0]
    set first [lindex $times 0]
    set last  [lindex $times end]
    set where [dict get $table where]

    set samples {}
    for {set k 0} {$k < $bits} {incr k} {
        set centre [expr {$t0 + ($k + 0.5) * $tb}]
        set sample [expr {$centre + $delay}]
        foreach {what time} [list "input centre" $centre "output sample" $sample] {
            if {$time < $first || $time > $last} {
                error "swing: bit $k $what at $time s is outside $where ($first to $last s)"
            }
        }
        set vin [::energy::value_at $table 1 $centre]
        if {$vin == 0} {
            error "swing: bit $k input is exactly 0 at $centre s in $where, so its sign is undecided"
        }
        lappend samples [list [expr {$vin > 0 ? 1 : 0}] [::energy::value_at $table 2 $sample]]
    }
    return $samples
}

# output sample times the input's sign, one per bit
proc ::swing::mid_bit_values {table t0 tb bits delay} {
    set values {}
    foreach pair [mid_bit_samples $table $t0 $tb $bits $delay] {
        lassign $pair bit vout
        lappend values [expr {$bit ? $vout : -$vout}]
    }
    return $values
}

# smallest signed value in mV
proc ::swing::worst_mv {values} {
    if {![llength $values]} {
        error "swing: no bits to judge"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value < $worst} {
            set worst $value
        }
    }
    expr {1000.0 * $worst}
}

proc ::swing::sense_errors {values} {
    if {![llength $values]} {
        error "swing: no bits to judge"
    }
    set count 0
    foreach value $values {
        if {$value < 0} {
            incr count
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
# CMOS output levels
# ------------------------------------------------------------------------------

proc ::swing::check_vdd {vdd} {
    if {![::energy::is_number $vdd] || $vdd <= 0} {
        error "swing: supply '$vdd' is not a positive number of volts"
    }
}

# lowest output of a 1 less the highest output of a 0, as a share of VDD
proc ::swing::swing_pct {samples vdd} {
    check_vdd $vdd
    set low  ""
    set high ""
    foreach pair $samples {
        lassign $pair bit vout
        if {$bit} {
            if {$low eq "" || $vout < $low} {
                set low $vout
            }
        } elseif {$high eq "" || $vout > $high} {
            set high $vout
        }
    }
    if {$low eq "" || $high eq ""} {
        error "swing: the bits hold no [expr {$low eq "" ? 1 : 0}], so the output levels cannot be judged"
    }
    expr {100.0 * ($low - $high) / $vdd}
}

# bits whose output is on the wrong side of VDD/2; a sample at VDD/2 counts
proc ::swing::cmos_sense_errors {samples vdd} {
    check_vdd $vdd
    if {![llength $samples]} {
        error "swing: no bits to judge"
    }
    set half [expr {$vdd / 2.0}]
    set count 0
    foreach pair $samples {
        lassign $pair bit vout
        if {($bit && $vout <= $half) || (!$bit && $vout >= $half)} {
            incr count
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
# Rate runs
# ------------------------------------------------------------------------------

# listed rate of a file name, or an error
proc ::swing::file_rate {path} {
    variable rates
    set tail [file tail $path]
    foreach rate $rates {
        if {$tail eq "rate_$rate.txt"} {
            return $rate
        }
    }
    error "swing: $tail names no listed rate ([join $rates {, }] Gb/s)"
}

# rate files of a run folder by rate
proc ::swing::rate_files {dir} {
    if {![file isdirectory $dir]} {
        error "swing: run folder $dir does not exist"
    }
    set files [dict create]
    foreach path [glob -nocomplain -directory $dir rate_*.txt] {
        dict set files [file_rate $path] $path
    }
    if {![dict size $files]} {
        error "swing: $dir holds no rate_*.txt"
    }
    return $files
}

# worst swing in mV of every rate file, times in seconds
# The bit period of a rate R in Gb/s is 1/R ns. A clocked output is sampled
# a further share of a bit later (shift, in bits).
proc ::swing::rate_swings {dir tstart lead bits delay {shift 0}} {
    if {![string is integer -strict $lead] || $lead < 0} {
        error "swing: lead-in '$lead' is not a whole number"
    }
    if {![::energy::is_number $shift] || $shift < 0 || $shift >= 1} {
        error "swing: sample shift '$shift' is not a share of a bit from 0 to 1"
    }
    set swings [dict create]
    dict for {rate path} [rate_files $dir] {
        set tb [expr {1e-9 / $rate}]
        set t0 [expr {$tstart + $lead * $tb}]
        set values [mid_bit_values [read_run $path] $t0 $tb $bits [expr {$delay + $shift * $tb}]]
        dict set swings $rate [worst_mv $values]
    }
    return $swings
}

# swing share and sense errors of every rate file of a CMOS output
proc ::swing::cmos_rate_figures {dir tstart lead bits delay vdd} {
    if {![string is integer -strict $lead] || $lead < 0} {
        error "swing: lead-in '$lead' is not a whole number"
    }
    set figures {}
    dict for {rate path} [rate_files $dir] {
        set tb [expr {1e-9 / $rate}]
        set t0 [expr {$tstart + $lead * $tb}]
        set samples [mid_bit_samples [read_run $path] $t0 $tb $bits $delay]
        lappend figures $rate [swing_pct $samples $vdd] [cmos_sense_errors $samples $vdd]
    }
    return $figures
}

# position of a rate in a list of rates, or -1
proc ::swing::rate_index {rate listed} {
    set index -1
    set position 0
    foreach one $listed {
        if {[::energy::is_number $rate] && $rate == $one} {
            set index $position
        }
        incr position
    }
    return $index
}

# rates and their figures in list order, up to the highest given
# The rates must be the start of the list without a gap, in any order.
proc ::swing::order_rates {swings listed} {
    if {[llength $swings] % 2 || ![llength $swings]} {
        error "swing: '$swings' is not a list of rates and swings"
    }
    set found [lrepeat [llength $listed] ""]
    foreach {rate swing} $swings {
        set index [rate_index $rate $listed]
        if {$index < 0} {
            error "swing: rate '$rate' is not listed ([join $listed {, }] Gb/s)"
        }
        if {[lindex $found $index] ne ""} {
            error "swing: rate [lindex $listed $index] Gb/s is given twice"
        }
        if {![::energy::is_number $swing]} {
            error "swing: swing '$swing' at $rate Gb/s is not a number"
        }
        lset found $index $swing
    }
    set count [llength [lsearch -all -not -exact $found ""]]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $found $index] eq ""} {
            error "swing: rate [lindex $listed $index] Gb/s is missing below a higher rate"
        }
    }
    list [lrange $listed 0 $count-1] [lrange $found 0 $count-1]
}

# highest rate before the first one below the minimum
proc ::swing::walk_rates {swings min_mv {listed ""}} {
    variable rates
    if {$listed eq ""} {
        set listed $rates
    }
    if {![::energy::is_number $min_mv]} {
        error "swing: minimum swing '$min_mv' is not a number"
    }
    lassign [order_rates $swings $listed] ordered found

    # walk up
    set reached ""
    foreach rate $ordered swing $found {
        if {$swing < $min_mv} {
            break
        }
        set reached $rate
    }
    if {$reached eq ""} {
        error "swing: no rate passes, [lindex $listed 0] Gb/s has [lindex $found 0] mV below $min_mv mV"
    }
    return $reached
}

# highest rate before the first one whose swing share is below the minimum
# or whose output has a sense error; figures holds rate, share and errors
proc ::swing::walk_cmos_rates {figures min_pct {listed ""}} {
    variable rates
    if {$listed eq ""} {
        set listed $rates
    }
    if {![::energy::is_number $min_pct]} {
        error "swing: minimum swing share '$min_pct' is not a number"
    }
    if {[llength $figures] % 3 || ![llength $figures]} {
        error "swing: '$figures' is not a list of rates, swing shares and sense errors"
    }
    set shares {}
    set errors [dict create]
    foreach {rate pct count} $figures {
        if {![string is integer -strict $count] || $count < 0} {
            error "swing: sense error count '$count' at $rate Gb/s is not a whole number"
        }
        lappend shares $rate $pct
        dict set errors $rate $count
    }
    lassign [order_rates $shares $listed] ordered found

    # walk up; the counts are keyed by the rate as given
    set reached ""
    set first  ""
    foreach rate $ordered pct $found {
        foreach {given count} $errors {
            if {$given == $rate} {
                set errs $count
            }
        }
        if {$pct < $min_pct || $errs > 0} {
            if {$reached eq ""} {
                set first "$rate Gb/s has $pct % and $errs sense errors"
            }
            break
        }
        set reached $rate
    }
    if {$reached eq ""} {
        error "swing: no rate passes, $first against $min_pct % and none"
    }
    return $reached
}

# highest passing rate against the bench's swing row
proc ::swing::least_rate {swings bench {limits ""}} {
    walk_rates $swings [row_limit ${bench}_swing min $limits]
}

# listed rates from a row's limit up
proc ::swing::rates_from {least} {
    variable rates
    set index [rate_index $least $rates]
    if {$index < 0} {
        error "swing: rate limit '$least' is not a listed rate ([join $rates {, }] Gb/s)"
    }
    lrange $rates $index end
}

# highest passing rate of a search that starts at the rate row's limit
proc ::swing::least_rate_from_limit {swings bench {limits ""}} {
    set listed [rates_from [row_limit ${bench}_rate min $limits]]
    walk_rates $swings [row_limit ${bench}_swing min $limits] $listed
}

proc ::swing::least_cmos_rate {figures bench {limits ""}} {
    walk_cmos_rates $figures [row_limit ${bench}_swing min $limits]
}
