# ==============================================================================
# limits.tcl  Blocks of the locked limits file, read once for every user
# ==============================================================================

namespace eval ::limits {}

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
