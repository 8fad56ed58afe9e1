# ==============================================================================
# energy.tcl  Waveform tables and supply energy by trapezoid
# ==============================================================================

namespace eval ::energy {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# limits.tcl gives the number check and the agreement row
if {[info commands ::limits::read_blocks] eq ""} {
    source [file join $::energy::root char limits.tcl]
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

proc ::energy::is_number {text} {
    ::limits::is_number $text
}

proc ::energy::number {text what} {
    if {![is_number $text]} {
        error "energy: $what '$text' is not a number"
    }
    expr {double($text)}
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# table from names and rows, time first and strictly increasing
proc ::energy::make_table {names rows {where "table"}} {
    if {[llength $names] < 2} {
        error "energy: $where has [llength $names] columns, not time and a signal"
    }
    if {[string tolower [lindex $names 0]] ne "time"} {
        error "energy: $where starts with column '[lindex $names 0]', not time"
    }
    foreach name $names {
        if {[is_number $name]} {
            error "energy: $where has a number '$name' where a column name belongs"
        }
    }
    if {[llength $rows] < 2} {
        error "energy: $where has [llength $rows] rows, fewer than 2"
    }

    set width   [llength $names]
    set columns [lrepeat $width {}]
    set number  0
    set last    ""
    foreach row $rows {
        incr number
        if {[llength $row] != $width} {
            error "energy: $where row $number has [llength $row] values for $width columns"
        }
        set index 0
        foreach value $row {
            set value [number $value "$where row $number [lindex $names $index]"]
            lset columns $index end+1 $value
            incr index
        }
        set time [lindex $columns 0 end]
        if {$last ne "" && $time <= $last} {
            error "energy: $where time does not increase at row $number ($time after $last)"
        }
        set last $time
    }
    dict create names $names columns $columns where $where
}

# wrdata text with a header line of names
proc ::energy::parse_wrdata {text where} {
    set lines {}
    foreach line [split [string map {\r ""} $text] \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "energy: $where is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows  [lmap line [lrange $lines 1 end] {regexp -all -inline {\S+} $line}]
    make_table $names $rows $where
}

proc ::energy::read_wrdata {path} {
    if {![file isfile $path]} {
        error "energy: $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    parse_wrdata $text $path
}

proc ::energy::column {table index} {
    lindex [dict get $table columns] $index
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

# first row of the segment that holds a time
proc ::energy::segment {table time} {
    set times [column $table 0]
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {![is_number $time] || $time < $first || $time > $last} {
        error "energy: time $time is outside [dict get $table where] ($first to $last)"
    }
    set low  0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# every column at a time, linear between rows
proc ::energy::row_at {table time} {
    set row [segment $table $time]
    set times [column $table 0]
    set t0 [lindex $times $row]
    set t1 [lindex $times $row+1]
    set share [expr {($time - $t0) / ($t1 - $t0)}]
    set values {}
    foreach values_of [dict get $table columns] {
        set a [lindex $values_of $row]
        set b [lindex $values_of $row+1]
        lappend values [expr {$a + ($b - $a) * $share}]
    }
    lset values 0 $time
    return $values
}

proc ::energy::value_at {table index time} {
    lindex [row_at $table $time] $index
}

# ------------------------------------------------------------------------------
# Supply energy
# ------------------------------------------------------------------------------

# power delivered by the supplies of one row of time, v, i, v, i ...
# A source's current is negative while it delivers power.
proc ::energy::power {row} {
    set power 0.0
    foreach {voltage current} [lrange $row 1 end] {
        set power [expr {$power - $voltage * $current}]
    }
    return $power
}

proc ::energy::check_supplies {table} {
    set pairs [expr {[llength [dict get $table names]] - 1}]
    if {$pairs % 2} {
        error "energy: [dict get $table where] has $pairs supply columns, not voltage and current pairs"
    }
}

# energy in J from start to stop, ends interpolated
proc ::energy::window_energy {table start stop} {
    check_supplies $table
    if {![is_number $start] || ![is_number $stop] || $stop <= $start} {
        error "energy: window $start to $stop is empty"
    }
    set first [segment $table $start]
    set last  [segment $table $stop]

    set points [list [list $start [power [row_at $table $start]]]]
    set times [column $table 0]
    for {set row [expr {$first + 1}]} {$row <= $last} {incr row} {
        set time [lindex $times $row]
        if {$time > $start && $time < $stop} {
            set values [lmap values_of [dict get $table columns] {lindex $values_of $row}]
            lappend points [list $time [power $values]]
        }
    }
    lappend points [list $stop [power [row_at $table $stop]]]

    set energy 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a ta pa
        lassign $b tb pb
        set energy [expr {$energy + 0.5 * ($pa + $pb) * ($tb - $ta)}]
    }
    return $energy
}

# energy per bit in fJ over bits of tb seconds from t0
proc ::energy::per_bit_fj {table t0 tb bits} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "energy: bit count '$bits' is not a positive whole number"
    }
    if {![is_number $tb] || $tb <= 0} {
        error "energy: bit period '$tb' is not positive"
    }
    expr {[window_energy $table $t0 [expr {$t0 + $bits * $tb}]] / $bits * 1e15}
}

# ------------------------------------------------------------------------------
# Agreement with the .meas figure
# ------------------------------------------------------------------------------

proc ::energy::agree_pct {trap_fj meas_fj} {
    foreach value [list $trap_fj $meas_fj] {
        if {![is_number $value]} {
            error "energy: '$value' is not an energy"
        }
    }
    if {$meas_fj <= 0} {
        error "energy: .meas energy $meas_fj fJ is not positive"
    }
    expr {100.0 * abs($trap_fj - $meas_fj) / $meas_fj}
}

# agreement against the max of the bench's energy_agree row
proc ::energy::agreement {trap_fj meas_fj bench {limits ""}} {
    set limit [::limits::row_limit ${bench}_energy_agree max $limits energy]
    set pct [agree_pct $trap_fj $meas_fj]
    dict create pct $pct max $limit flagged [expr {$pct > $limit}]
}
