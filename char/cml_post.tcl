# ==============================================================================
# cml_post.tcl  Extra figures of a CML bench run
# ==============================================================================

# usage: tclsh char/cml_post.tcl --bench NAME ?--dir DIR? ?--limits FILE?

namespace eval ::cml_post {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable limits  signoff/ibric.limits.toml
    variable names   {energy_fj tstart_ns prbs7_lead_bits prbs7_bits
                      prbs5_lead_bits prbs5_bits bit_ps delay_ps}
    variable figures {swing_mv swing_pct sense_errors energy_trap_fj energy_agree_pct rate_gbps sens_mv}

    # A bench that takes its delay from a finer run than the pattern runs
    # gives the pattern run's own crossing delay, at which the samples fall.
    variable optional {sample_delay_ps}

    # benches whose output is one CMOS pin, judged against VDD/2
    variable cmos    {c2s}

    # clocked benches: sampled a clock phase later, rates from the row's limit
    variable clocked {rxlatch rxmsff rxmsff_fullclk rxmsff_kitclk rxlatch_kitclk}

    # benches with a sensitivity search, inputs in mV differential, on PRBS5
    # or on PRBS7
    variable sensed  {rxmsff}
    variable sensed7 {rxmsff_fullclk}
    variable inputs  {20 30 50 70 100 150}

    # clock benches: their PRBS7 runs alone, with no energy or rate
    variable clock_benches {rxmsff_fullclk rxmsff_kitclk rxlatch_kitclk}
    variable clock_names   {tstart_ns prbs7_lead_bits prbs7_bits bit_ps delay_ps}
}
source [file join $::cml_post::root char energy.tcl]
source [file join $::cml_post::root char swing.tcl]

# ------------------------------------------------------------------------------
# Run log
# ------------------------------------------------------------------------------

# needed names from ngspice's output
# A meas line may carry from=, to=, targ= or trig= words after the value, and
# a name printed twice must give the same number both times.
proc ::cml_post::read_log {path {wanted ""}} {
    variable names
    variable optional
    set needed [expr {$wanted eq "" ? $names : $wanted}]
    if {![file isfile $path]} {
        error "cml_post: run log $path does not exist"
    }
    set channel [open $path r]
    set lines [split [string map {\r ""} [read $channel]] \n]
    close $channel

    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]
            || ($name ni $needed && $name ni $optional)} {
            continue
        }
        if {![regexp {^\s*(\S+)((?:\s+[a-z]+\s*=\s*\S+)*)\s*$} $rest -> value trailer]} {
            error "cml_post: $path line $number '$line' does not parse"
        }
        if {![::energy::is_number $value]} {
            error "cml_post: $path line $number $name = '$value', not a number"
        }
        if {$trailer ne ""} {
            foreach {- word extra} [regexp -all -inline {([a-z]+)\s*=\s*(\S+)} $trailer] {
                if {$word ni {from to targ trig at} || ![::energy::is_number $extra]} {
                    error "cml_post: $path line $number '$line' does not parse"
                }
            }
        }
        if {[dict exists $values $name] && [dict get $values $name] != $value} {
            error "cml_post: $path gives $name with different values ([dict get $values $name] and $value)"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $needed {
        if {![dict exists $values $name]} {
            error "cml_post: $path has no line '$name = number'"
        }
    }
    return $values
}

# bit counts and times that the figures can be judged on
proc ::cml_post::check_log {values path} {
    foreach name {prbs7_bits prbs5_bits prbs7_lead_bits prbs5_lead_bits} {
        if {![dict exists $values $name]} {
            continue
        }
        set value [dict get $values $name]
        set least [expr {[string match *lead* $name] ? 0 : 1}]
        if {$value != floor($value) || $value < $least} {
            error "cml_post: $path $name = $value is not a whole number of at least $least"
        }
        dict set values $name [expr {int($value)}]
    }
    if {[dict get $values bit_ps] <= 0} {
        error "cml_post: $path bit_ps = [dict get $values bit_ps] is not positive"
    }
    if {[dict get $values delay_ps] < 0} {
        error "cml_post: $path delay_ps = [dict get $values delay_ps] is negative"
    }
    if {[dict exists $values clock_edge_bits]} {
        set edge [dict get $values clock_edge_bits]
        if {$edge < 0 || $edge >= 1} {
            error "cml_post: $path clock_edge_bits = $edge is not in 0 to 1"
        }
    }
    return $values
}

# delay of the pattern runs' crossings, in seconds
proc ::cml_post::crossing {log} {
    set name [expr {[dict exists $log sample_delay_ps] ? "sample_delay_ps" : "delay_ps"}]
    expr {[dict get $log $name] * 1e-12}
}

# Output sample after an input bit's centre, in seconds. A clocked output
# changes a delay after CLK's rise, which lies clock_edge_bits into the bit,
# and the middle of its bit is half a bit after that change.
proc ::cml_post::sample_delay {log tb} {
    set delay [crossing $log]
    if {[dict exists $log clock_edge_bits]} {
        set delay [expr {$delay + [dict get $log clock_edge_bits] * $tb}]
    }
    return $delay
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# start and bit period in seconds of the PRBS7 period
proc ::cml_post::prbs7_window {log} {
    set tb [expr {[dict get $log bit_ps] * 1e-12}]
    set t0 [expr {[dict get $log tstart_ns] * 1e-9 + [dict get $log prbs7_lead_bits] * $tb}]
    list $t0 $tb [dict get $log prbs7_bits]
}

proc ::cml_post::swing_part {dir log bench} {
    variable cmos
    lassign [prbs7_window $log] t0 tb bits
    set table  [::swing::read_run [file join $dir prbs7.txt]]
    if {$bench in $cmos} {
        set samples [::swing::mid_bit_samples $table $t0 $tb $bits [crossing $log]]
        set vdd [dict get $log vdd_v]
        return [list swing_pct [::swing::swing_pct $samples $vdd] \
                    sense_errors [::swing::cmos_sense_errors $samples $vdd]]
    }
    set values [::swing::mid_bit_values $table $t0 $tb $bits [sample_delay $log $tb]]
    list swing_mv [::swing::worst_mv $values] sense_errors [::swing::sense_errors $values]
}

proc ::cml_post::energy_part {dir log bench limits} {
    lassign [prbs7_window $log] t0 tb bits
    set table [::energy::read_wrdata [file join $dir supply.txt]]
    set trap  [::energy::per_bit_fj $table $t0 $tb $bits]
    set agree [::energy::agreement $trap [dict get $log energy_fj] $bench $limits]
    if {[dict get $agree flagged]} {
        puts stderr [format "cml_post: energy agreement %.3f %% is above the %s limit of %s %%" \
                         [dict get $agree pct] ${bench}_energy_agree [dict get $agree max]]
    }
    list energy_trap_fj $trap energy_agree_pct [dict get $agree pct]
}

proc ::cml_post::rate_part {dir log bench limits} {
    variable cmos
    variable clocked
    if {$bench in $clocked} {
        set swings [::swing::rate_swings $dir [expr {[dict get $log tstart_ns] * 1e-9}] \
                        [dict get $log prbs5_lead_bits] [dict get $log prbs5_bits] \
                        [crossing $log] [dict get $log clock_edge_bits]]
        return [list rate_gbps [::swing::least_rate_from_limit $swings $bench $limits]]
    }
    if {$bench in $cmos} {
        set figures [::swing::cmos_rate_figures $dir [expr {[dict get $log tstart_ns] * 1e-9}] \
                         [dict get $log prbs5_lead_bits] [dict get $log prbs5_bits] \
                         [crossing $log] [dict get $log vdd_v]]
        return [list rate_gbps [::swing::least_cmos_rate $figures $bench $limits]]
    }
    set swings [::swing::rate_swings $dir [expr {[dict get $log tstart_ns] * 1e-9}] \
                    [dict get $log prbs5_lead_bits] [dict get $log prbs5_bits] \
                    [crossing $log]]
    list rate_gbps [::swing::least_rate $swings $bench $limits]
}

# Smallest listed input at which it and every larger one are retimed without
# a sense error, from the runs sens_N.txt of PRBS5 or PRBS7 at the PRBS7 bit
# period.
proc ::cml_post::sens_part {dir log {pattern prbs5}} {
    variable inputs
    set tb   [expr {[dict get $log bit_ps] * 1e-12}]
    set t0   [expr {[dict get $log tstart_ns] * 1e-9 + [dict get $log ${pattern}_lead_bits] * $tb}]
    set bits [dict get $log ${pattern}_bits]
    set passed ""
    foreach input [lreverse $inputs] {
        set path [file join $dir sens_$input.txt]
        if {![file isfile $path]} {
            error "cml_post: sensitivity run $path does not exist"
        }
        set values [::swing::mid_bit_values [::swing::read_run $path] $t0 $tb $bits [sample_delay $log $tb]]
        if {[::swing::sense_errors $values]} {
            break
        }
        set passed $input
    }
    if {$passed eq ""} {
        error "cml_post: the largest input of [lindex $inputs end] mV is not retimed without error"
    }
    list sens_mv $passed
}

# figures that could be judged, and the reasons for the others
proc ::cml_post::figures {bench dir limits} {
    variable names
    variable cmos
    variable clocked
    variable sensed
    variable sensed7
    variable clock_benches
    variable clock_names
    set found  {}
    set errors {}
    set wanted [expr {$bench in $clock_benches ? $clock_names : $names}]
    if {$bench in $cmos} {
        lappend wanted vdd_v
    }
    if {$bench in $clocked} {
        lappend wanted clock_edge_bits
    }
    if {[catch {check_log [read_log [file join $dir run.log] $wanted] [file join $dir run.log]} log]} {
        return [list {} [list $log]]
    }
    if {$bench in $sensed7} {
        set parts [list [list sens_part $dir $log prbs7]]
    } elseif {$bench in $clock_benches} {
        set parts [list [list swing_part $dir $log $bench]]
    } else {
        set parts [list [list swing_part $dir $log $bench] \
                       [list energy_part $dir $log $bench $limits] \
                       [list rate_part $dir $log $bench $limits]]
    }
    if {$bench in $sensed} {
        lappend parts [list sens_part $dir $log]
    }
    foreach part $parts {
        if {[catch {{*}$part} result]} {
            lappend errors $result
        } else {
            lappend found {*}$result
        }
    }
    list $found $errors
}

proc ::cml_post::format_figure {name value} {
    switch -- $name {
        sense_errors - rate_gbps - sens_mv { return "$name = $value" }
        default                  { return "$name = [format %.9g $value]" }
    }
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc ::cml_post::main {argv} {
    variable root
    variable limits
    variable figures
    set usage "usage: tclsh char/cml_post.tcl --bench NAME ?--dir DIR? ?--limits FILE?"
    set bench ""
    set dir   [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set table $limits
    if {[llength $argv] % 2} {
        error $usage
    }
    foreach {key value} $argv {
        switch -- $key {
            --bench  { set bench $value }
            --dir    { set dir $value }
            --limits { set table $value }
            default  { error $usage }
        }
    }
    if {![regexp {^[a-z0-9_]+$} $bench]} {
        error "cml_post: --bench '$bench' is not a bench name\n$usage"
    }
    if {$dir eq ""} {
        error "cml_post: neither --dir nor SIGNOFF_DIR names the run folder"
    }
    if {![file isdirectory $dir]} {
        error "cml_post: run folder $dir does not exist"
    }
    set table [file join $root $table]
    if {![file isfile $table]} {
        error "cml_post: limits file $table does not exist"
    }

    lassign [figures $bench [file normalize $dir] $table] found errors
    foreach name $figures {
        if {[dict exists $found $name]} {
            puts [format_figure $name [dict get $found $name]]
        }
    }
    foreach message $errors {
        puts stderr $message
    }

    # A part that cannot be judged leaves its figures out, and signoff fails
    # their rows for want of a value. Exit 1 is kept for a run with no figure
    # at all, because signoff voids every figure of a run whose post fails.
    expr {![llength $found]}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::cml_post::main $::argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit $failed
}
