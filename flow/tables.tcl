# ==============================================================================
# tables.tcl  Readers of the current tables and the pending list
# ==============================================================================

# Shared by the block checks and the cell site check, which need the same
# tables and judge a figure against its limit alike.

namespace eval ::block_checks {
    # relative slack of a figure against its limit
    variable slack 1e-9
}

proc ::block_checks::is_number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

proc ::block_checks::number {value where} {
    if {![is_number $value]} {
        error "$where: '$value' is not a number"
    }
    return $value
}

proc ::block_checks::read_lines {path} {
    if {![file isfile $path]} {
        error "there is no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split $text \n
}

# Each line of a table that is neither blank nor a comment, trimmed, with its
# line number
proc ::block_checks::data_lines {path} {
    set lines {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# Rows of a whitespace table, each with its line number. A row has at least
# COUNT fields, and exactly COUNT unless REST is set, which joins the fields
# from COUNT on into the last one.
proc ::block_checks::read_table {path count {rest 0}} {
    set rows {}
    foreach entry [data_lines $path] {
        lassign $entry number line
        if {[catch {llength $line} length] || $length < $count || (!$rest && $length > $count)} {
            error "[file tail $path] line $number: cannot parse '$line'"
        }
        if {$rest} {
            set line [concat [lrange $line 0 [expr {$count - 2}]] \
                          [list [join [lrange $line [expr {$count - 1}] end]]]]
        }
        lappend rows [list $number {*}$line]
    }
    if {![llength $rows]} {
        error "[file tail $path] holds no rows"
    }
    return $rows
}

# master -> pin -> {mA note}
proc ::block_checks::read_currents {path} {
    set table [dict create]
    foreach row [read_table $path 4 1] {
        lassign $row number master pin current note
        number $current "[file tail $path] line $number"
        if {$current < 0} {
            error "[file tail $path] line $number: negative current $current"
        }
        if {[dict exists $table $master $pin]} {
            error "[file tail $path] line $number: $master $pin is listed twice"
        }
        dict set table $master $pin [list $current $note]
    }
    return $table
}

# keys of the pending list's rows
proc ::block_checks::pending_keys {path} {
    set keys {}
    foreach line [read_lines $path] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend keys [lindex [split $line] 0]
    }
    return $keys
}

# A figure at its limit passes. The relative slack only absorbs the rounding
# of a quotient such as 2.40 mA over 6 cuts.
proc ::block_checks::within {value limit} {
    variable slack
    expr {$value <= $limit * (1.0 + $slack)}
}
