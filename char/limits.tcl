# ==============================================================================
# limits.tcl  Blocks and rows of the locked limits file
# ==============================================================================

namespace eval ::limits {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable path      [file join $root signoff ibric.limits.toml]
    variable number_re {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# Tcl's own double check also takes nan, inf and hex, which ngspice never
# writes for a good value, so a plain decimal pattern is used.
proc ::limits::is_number {text} {
    variable number_re
    regexp $number_re $text
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

# text of a line before a comment that is not inside a string
proc ::limits::strip_comment {line} {
    set inside 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set inside [expr {!$inside}]
        } elseif {$char eq "#" && !$inside} {
            return [string range $line 0 $index-1]
        }
        incr index
    }
    return $line
}

# Every [[NAME]] block of a TOML file, in the file's order, as a dict of
# header, start (the header's line), keys (key -> value text, unparsed) and
# lines (key -> line). Keys of [NAME] tables and keys before the first header
# are passed over. WHO starts every error message.
proc ::limits::read_blocks {path who} {
    if {![file isfile $path]} {
        error "$who: limits file $path does not exist"
    }
    set channel [open $path r]
    set lines [split [string map {\r ""} [read $channel]] \n]
    close $channel

    set blocks {}
    set open   ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }

        # a header closes the open block
        if {[string index $line 0] eq "\["} {
            if {$open ne ""} {
                lappend blocks $open
            }
            if {[regexp {^\[\[([A-Za-z0-9_.]+)\]\]$} $line -> header]} {
                set open [dict create header $header start $number keys {} lines {}]
            } elseif {[regexp {^\[[A-Za-z0-9_.]+\]$} $line]} {
                set open ""
            } else {
                error "$who: $path line $number '$line' does not parse"
            }
            continue
        }
        if {$open eq ""} {
            continue
        }

        # key and value inside a block
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(\S.*)$} $line -> key value]} {
            error "$who: $path line $number '$line' does not parse"
        }
        if {[dict exists $open keys $key]} {
            error "$who: $path line $number gives $key twice in one block"
        }
        dict set open keys  $key [string trim $value]
        dict set open lines $key $number
    }
    if {$open ne ""} {
        lappend blocks $open
    }
    return $blocks
}

# ------------------------------------------------------------------------------
# Spec rows
# ------------------------------------------------------------------------------

# name, min and max of every [[spec]] block, of the project's limits file
# unless a file is given
proc ::limits::spec_rows {file who} {
    variable path
    if {$file eq ""} {
        set file $path
    }
    set rows [dict create]
    foreach block [read_blocks $file $who] {
        if {[dict get $block header] ne "spec"} {
            continue
        }
        set keys  [dict get $block keys]
        set lines [dict get $block lines]
        if {![dict exists $keys name]} {
            error "$who: the \[\[spec\]\] at $file line [dict get $block start] has no name"
        }
        set value [dict get $keys name]
        if {![regexp {^"([A-Za-z0-9_.]+)"$} $value -> name]} {
            error "$who: $file line [dict get $lines name] name $value is not a quoted name"
        }
        if {[dict exists $rows $name]} {
            error "$who: $file holds row $name twice"
        }
        set entry {}
        foreach key {min max} {
            if {![dict exists $keys $key]} {
                continue
            }
            set value [dict get $keys $key]
            if {![is_number $value]} {
                error "$who: $file line [dict get $lines $key] $key '$value' is not a number"
            }
            dict set entry $key $value
        }
        dict set rows $name $entry
    }
    return $rows
}

# min or max of one row
proc ::limits::row_limit {name key file who} {
    set rows [spec_rows $file $who]
    if {![dict exists $rows $name]} {
        error "$who: the limits have no row $name"
    }
    if {![dict exists $rows $name $key]} {
        error "$who: row $name has no $key"
    }
    expr {double([dict get $rows $name $key])}
}
