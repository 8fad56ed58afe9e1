# ==============================================================================
# term50_hand.tcl  Hand check of TERM50's leg resistance against its bench
# ==============================================================================

# usage: tclsh char/term50_hand.tcl ?--corner tt|ss|all? ?--log RUN.LOG --extracted-log RUN.LOG?

namespace eval ::term50_hand {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable tol_pct   1.0
    variable share_pct 10.0
    variable cdl       [file join $root cdl TERM50.cdl]
    variable extracted [file join $root build extracted TERM50.spice]
    variable deck      [file join $root bench term50.sp]
    variable limits    [file join $root signoff ibric.limits.toml]
    variable number_re {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ------------------------------------------------------------------------------
# Small helpers
# ------------------------------------------------------------------------------

# SPICE number with scale suffix
proc ::term50_hand::parse_number {text {what "value"}} {
    variable number_re
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase "^($number_re)(meg|\[fpnumkgt\])?\$" [string trim $text] -> mantissa suffix]} {
        error "term50_hand: $what '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

proc ::term50_hand::read_text {path what} {
    if {![file isfile $path]} {
        error "term50_hand: $what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "term50_hand: $what $path is empty"
    }
    return $text
}

# SPICE lines, continuations joined
proc ::term50_hand::spice_lines {text} {
    set lines {}
    foreach line [split [string map {\r ""} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# lines between two patterns
proc ::term50_hand::block {text first last} {
    set lines [split [string map {\r ""} $text] \n]
    set start -1
    set index 0
    foreach line $lines {
        if {$start < 0 && [regexp -nocase "^\\s*$first\$" $line]} {
            set start $index
        } elseif {$start >= 0 && [regexp -nocase "^\\s*$last\$" $line]} {
            return [join [lrange $lines $start $index] \n]
        }
        incr index
    }
    return ""
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# corners of the limits file
proc ::term50_hand::read_corners {{path ""}} {
    variable limits
    if {$path eq ""} {
        set path $limits
    }
    set text [read_text $path "limits file"]
    set corners {}
    foreach chunk [lrange [split [regsub -all -line {^\s*\[\[corner\]\]\s*$} $text "\x01"] "\x01"] 1 end] {
        set entry {res typ}
        foreach line [split $chunk \n] {
            set line [string trim [regsub {#.*$} $line ""]]
            if {[string match {\[*} $line]} {
                break
            }
            if {[regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
                dict set entry $key [string trim $value]
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "term50_hand: a \[\[corner\]\] in $path has no $key"
            }
        }
        dict set corners [dict get $entry name] $entry
    }
    if {![dict size $corners]} {
        error "term50_hand: $path has no \[\[corner\]\]"
    }
    return $corners
}

proc ::term50_hand::models_dir {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "term50_hand: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

# last value of a parameter
# A default stands only for an absent name, never for a value that does not parse.
proc ::term50_hand::param_in {lines name where args} {
    set found {}
    foreach line $lines {
        foreach {- value} [regexp -all -inline -nocase "(?:^|\[\\s+\])$name\\s*=\\s*(\\S+)" $line] {
            lappend found $value
        }
    }
    if {![llength $found]} {
        if {[llength $args]} {
            return [lindex $args 0]
        }
        error "term50_hand: $where has no $name"
    }
    return [parse_number [lindex $found end] "$name in $where"]
}

# rppd model parameters at a corner
proc ::term50_hand::model_params {res {dir ""}} {
    variable number_re
    if {$dir eq ""} {
        set dir [models_dir]
    }
    set corner_file [file join $dir cornerRES.lib]
    set model_file  [file join $dir resistors_mod.lib]
    set corner_text [read_text $corner_file "model file"]
    set model_text  [read_text $model_file "model file"]

    set section "res_$res"
    set body [block $corner_text "\\.lib\\s+$section\\s*" "\\.endl\\s+$section\\s*"]
    if {$body eq ""} {
        error "term50_hand: $corner_file has no section $section"
    }
    set params [dict create rsh [param_in [spice_lines $body] rsh_rppd "$corner_file section $section"]]

    set body [block $model_text {\.subckt\s+rppd\s.*} {\.ends\s+rppd\s*}]
    if {$body eq ""} {
        error "term50_hand: $model_file has no subckt rppd"
    }
    set lines [spice_lines $body]
    set where "subckt rppd of $model_file"
    set weff {}
    foreach line $lines {
        if {[regexp -nocase "(?:^|\\s)weff\\s*=\\s*w\\s*\\+\\s*($number_re)(?:\\s|\$)" $line -> dw]} {
            set weff $dw
        }
    }
    if {$weff eq ""} {
        error "term50_hand: $where has no weff = w + number"
    }
    dict set params dw [parse_number $weff "weff offset in $where"]
    foreach name {xw rzspec tc1 tc2 tc1rc} {
        dict set params $name [param_in $lines $name $where]
    }
    # r3_cmc defaults when absent
    foreach {name default} {tc2rc 0.0 tnom 27.0} {
        dict set params $name [param_in $lines $name $where $default]
    }
    if {[dict get $params rsh] <= 0 || [dict get $params rzspec] < 0} {
        error "term50_hand: rsh_rppd or rzspec is not positive in $dir"
    }
    return $params
}

# rppd legs of TERM50
proc ::term50_hand::cdl_legs {{path ""}} {
    variable cdl
    if {$path eq ""} {
        set path $cdl
    }
    set text [read_text $path "CDL"]
    set inside 0
    set legs {}
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string toupper [lindex $words 1]] eq "TERM50"}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        set nodes {}
        set given {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set given [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [string tolower [lindex $nodes end]]
        set nodes [lrange $nodes 0 end-1]
        if {$model ne "rppd"} {
            error "term50_hand: $path: [lindex $words 0] is $model; TERM50 holds only rppd"
        }
        if {[llength $nodes] != 3} {
            error "term50_hand: $path: [lindex $words 0] has [llength $nodes] nodes, not 3"
        }
        foreach key {w l} {
            if {![dict exists $given $key]} {
                error "term50_hand: $path: [lindex $words 0] has no $key"
            }
        }
        set w [parse_number [dict get $given w] "w of [lindex $words 0]"]
        set l [parse_number [dict get $given l] "l of [lindex $words 0]"]
        set m [expr {[dict exists $given m] ? [parse_number [dict get $given m] m] : 1.0}]
        set b [expr {[dict exists $given b] ? [parse_number [dict get $given b] b] : 0.0}]
        if {$b != 0} {
            error "term50_hand: $path: [lindex $words 0] has b=[dict get $given b]; the hand formula is for b=0"
        }
        if {$w <= 0 || $l <= 0 || $m <= 0} {
            error "term50_hand: $path: [lindex $words 0] has a size that is not positive"
        }
        set ends [lsort [string toupper [lrange $nodes 0 1]]]
        foreach pin {P N} {
            if {$ends eq [lsort [list $pin VDDT]]} {
                if {[dict exists $legs $pin]} {
                    error "term50_hand: $path: more than one rppd from $pin to VDDT"
                }
                dict set legs $pin [dict create w $w l $l m $m device [lindex $words 0]]
            }
        }
    }
    foreach pin {P N} {
        if {![dict exists $legs $pin]} {
            error "term50_hand: $path: TERM50 has no rppd from $pin to VDDT"
        }
    }
    return $legs
}

# figures printed by the bench
proc ::term50_hand::bench_values {text {names {r_p_ohm r_n_ohm}}} {
    variable number_re
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\M|^\s*error:|simulation\(s\) aborted|Timestep too small} $line]} {
            error "term50_hand: the bench output has an error: [string trim $line]"
        }
    }
    set values {}
    foreach name $names {
        set seen {}
        foreach {- value} [regexp -all -line -inline "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $text] {
            if {![regexp "^$number_re\$" $value]} {
                error "term50_hand: the bench printed $name = '$value', not a number"
            }
            lappend seen [expr {double($value)}]
        }
        if {![llength $seen]} {
            error "term50_hand: the bench output has no line '$name = number'"
        }
        if {[llength [lsort -unique -real $seen]] > 1} {
            error "term50_hand: the bench printed $name with different values: $seen"
        }
        dict set values $name [lindex $seen 0]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Hand value, bench run and comparison
# ------------------------------------------------------------------------------

proc ::term50_hand::leg_ohm {leg params temp} {
    dict with params {}
    set w  [dict get $leg w]
    set l  [dict get $leg l]
    set m  [dict get $leg m]
    set dT [expr {$temp - $tnom}]

    # r3_cmc adds xw to the width it is given, so the body sees w + dw + xw.
    set width_um [expr {($w + $dw) * 1e6 + $xw}]
    set body     [expr {$rsh * $l * 1e6 / $width_um * (1.0 + $tc1 * $dT + $tc2 * $dT * $dT)}]
    set heads    [expr {2.0 * $rzspec / $w * (1.0 + $tc1rc * $dT + $tc2rc * $dT * $dT)}]
    return [expr {($body + $heads) / $m}]
}

proc ::term50_hand::corner {name} {
    set corners [read_corners]
    if {![dict exists $corners $name]} {
        error "term50_hand: no corner $name in the limits (only [dict keys $corners])"
    }
    return [dict get $corners $name]
}

# hand values of both legs
proc ::term50_hand::hand {corner {models ""} {cdlfile ""}} {
    set params [model_params [dict get $corner res] $models]
    set legs [cdl_legs $cdlfile]
    set result {}
    foreach pin {P N} {
        dict set result $pin [leg_ohm [dict get $legs $pin] $params [dict get $corner temp]]
    }
    return $result
}

# bench output at a corner
# A folder made here is deleted afterwards. A folder that is given keeps the
# copy of the deck and its run.log.
proc ::term50_hand::run_bench {corner {folder ""} {cdlfile ""}} {
    variable deck
    variable cdl
    if {$cdlfile eq ""} {
        set cdlfile $cdl
    }
    read_text $cdlfile "schematic"
    set text [read_text $deck "bench deck"]
    set process [dict get $corner process]
    set res [dict get $corner res]
    foreach {pattern replacement} [list \
            {^\.lib\s+cornerMOSlv\.lib\s+\S+\s*$} ".lib cornerMOSlv.lib mos_$process" \
            {^\.lib\s+cornerRES\.lib\s+\S+\s*$}   ".lib cornerRES.lib res_$res" \
            {^\.include\s+\S*TERM50\.cdl\s*$}      ".include $cdlfile" \
            {^\.param\s+vdd\s*=.*$}                ".param vdd=[dict get $corner vdd]"] {
        if {[regsub -all -line -nocase $pattern $text $replacement text] != 1} {
            error "term50_hand: $deck has not exactly one line matching $pattern"
        }
    }
    set lines [split $text \n]
    set text [join [linsert $lines 1 ".temp [dict get $corner temp]"] \n]

    set own [expr {$folder eq ""}]
    if {$own} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set folder [file join $base "term50_hand_[pid]_[clock clicks]"]
    }
    file mkdir $folder
    set copy [file join $folder term50.sp]
    set channel [open $copy w]
    puts $channel $text
    close $channel

    # kit .spiceinit and one thread
    set given [dict create PDK ihp-sg13g2 SPICE_USERINIT_DIR [file dirname [models_dir]] OMP_NUM_THREADS 1]
    set saved {}
    dict for {key value} $given {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        set ::env($key) $value
    }
    set here [pwd]
    try {
        cd $folder
        set pipe [open |[list ngspice -b $copy 2>@1] r]
        set output [read $pipe]
        if {[catch {close $pipe} message]} {
            set errors [regexp -all -inline -line {^.*\m(?:Error|ERROR|Fatal)\M.*$} $output]
            error "term50_hand: ngspice failed on $copy: [join [lrange $errors 0 1] { / }] ([string range $message 0 100])"
        }
    } finally {
        cd $here
        if {$own} {
            file delete -force $folder
        }
        foreach key [dict keys $given] {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset ::env($key)
            }
        }
    }
    if {!$own} {
        set channel [open [file join $folder run.log] w]
        puts $channel $output
        close $channel
    }
    return $output
}

# bench value against hand value
proc ::term50_hand::compare {hand bench {tol ""}} {
    variable tol_pct
    if {$tol eq ""} {
        set tol $tol_pct
    }
    if {![string is double -strict $hand] || ![string is double -strict $bench] || $hand <= 0} {
        error "term50_hand: cannot compare bench '$bench' with hand '$hand'"
    }
    set diff [expr {100.0 * ($bench - $hand) / $hand}]
    return [dict create diff_pct $diff flagged [expr {abs($diff) > $tol}]]
}

# both legs at a corner
proc ::term50_hand::check {name {output ""}} {
    set corner [corner $name]
    set hands [hand $corner]
    if {$output eq ""} {
        set output [run_bench $corner]
    }
    set values [bench_values $output]
    set result {}
    foreach pin {P N} figure {r_p_ohm r_n_ohm} {
        set one [compare [dict get $hands $pin] [dict get $values $figure]]
        dict set one hand [dict get $hands $pin]
        dict set one bench [dict get $values $figure]
        dict set result $pin $one
    }
    return $result
}

# ------------------------------------------------------------------------------
# Wiring share of the extracted legs
# ------------------------------------------------------------------------------

# The extracted leg holds the wiring from the pin and the piece to the heads,
# less the contact share that the model drops under postsim. What is left
# must be positive, or the netlist carries no wire resistance, and at most
# share_pct of the schematic leg.
proc ::term50_hand::share {schematic extracted {limit ""}} {
    variable share_pct
    if {$limit eq ""} {
        set limit $share_pct
    }
    set result {}
    foreach pin {P N} figure {r_p_ohm r_n_ohm} {
        set leg  [dict get $schematic $figure]
        set full [dict get $extracted $figure]
        if {![string is double -strict $leg] || ![string is double -strict $full] || $leg <= 0} {
            error "term50_hand: cannot take the wiring share of '$full' over '$leg'"
        }
        set ohm [expr {$full - $leg}]
        set pct [expr {100.0 * $ohm / $leg}]
        dict set result $pin [dict create schematic $leg extracted $full ohm $ohm pct $pct \
                                  flagged [expr {$ohm <= 0 || $pct > $limit}]]
    }
    return $result
}

# both legs at a corner, from fresh runs unless outputs are given
proc ::term50_hand::wiring {name {schematic_output ""} {extracted_output ""}} {
    variable extracted
    set corner [corner $name]
    if {$schematic_output eq ""} {
        set schematic_output [run_bench $corner]
    }
    if {$extracted_output eq ""} {
        set extracted_output [run_bench $corner "" $extracted]
    }
    share [bench_values $schematic_output] [bench_values $extracted_output]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc ::term50_hand::main {argv} {
    variable tol_pct
    variable share_pct
    set names all
    set log ""
    set extracted_log ""
    foreach {key value} $argv {
        switch -- $key {
            --corner        { set names $value }
            --log           { set log $value }
            --extracted-log { set extracted_log $value }
            default {
                error "usage: term50_hand.tcl ?--corner tt|ss|all? ?--log RUN.LOG --extracted-log RUN.LOG?"
            }
        }
    }
    if {$names eq "all"} {
        set names [dict keys [read_corners]]
    }
    if {($log ne "" || $extracted_log ne "") && [llength $names] != 1} {
        error "term50_hand: --log and --extracted-log need one --corner"
    }
    if {($log eq "") != ($extracted_log eq "")} {
        error "term50_hand: --log and --extracted-log go together"
    }
    set flagged 0
    foreach name $names {
        set output    [expr {$log eq "" ? "" : [read_text $log "bench log"]}]
        set extracted [expr {$extracted_log eq "" ? "" : [read_text $extracted_log "bench log"]}]
        if {$output eq ""} {
            set output [run_bench [corner $name]]
        }

        # schematic leg against the formula
        dict for {pin one} [check $name $output] {
            set bad [dict get $one flagged]
            puts [format "%-3s leg %s: hand %.4f ohm, bench %.4f ohm, %+.3f %% (tolerance %.1f %%)%s" \
                      $name $pin [dict get $one hand] [dict get $one bench] [dict get $one diff_pct] \
                      $tol_pct [expr {$bad ? "  FLAGGED" : ""}]]
            set flagged [expr {$flagged || $bad}]
        }

        # extracted leg against the schematic leg
        dict for {pin one} [wiring $name $output $extracted] {
            set bad [dict get $one flagged]
            puts [format "%-3s leg %s: extracted %.4f ohm, wiring share %.4f ohm, %.2f %% of the schematic leg (limit above 0 and at most %.0f %%)%s" \
                      $name $pin [dict get $one extracted] [dict get $one ohm] [dict get $one pct] \
                      $share_pct [expr {$bad ? "  FLAGGED" : ""}]]
            set flagged [expr {$flagged || $bad}]
        }
    }
    return $flagged
}

# exit 1 on a flagged leg, 2 on an error
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::term50_hand::main $::argv} flagged]} {
        puts stderr $flagged
        exit 2
    }
    exit [expr {$flagged ? 1 : 0}]
}
