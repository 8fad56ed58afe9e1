# ==============================================================================
# currents.tcl  Static pin currents of every cell by ngspice
# ==============================================================================

# usage: tclsh char/currents.tcl --corner tt|ff ?--out DIR? ?--extracted DIR?
#            ?--table FILE? ?--run TEXT? ?--ngspice COMMAND?

namespace eval ::currents {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable out       [file join $root build currents]
    variable extracted [file join $root build extracted]
    variable ngspice   ngspice
    variable pdk_root  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk       ihp-sg13g2

    variable corners {
        tt {mos mos_tt res res_typ vdd 1.20 temp 25}
        ff {mos mos_ff res res_bcs vdd 1.32 temp -40}
    }

    # cells in table order, each with its netlists, the kind of its data
    # input (none for BIASMIR), whether a clock pair is held both ways too,
    # the node pairs that a latch starts from high and low, and the pins
    # read with their currents in A
    variable cells {
        TXDRV_X1 {netlists {TXDRV_X1 TERM50} input cml
                  pins {VDD {-i(vdd)} VSS {i(vss)} Y {i(vlp)} Y_N {i(vln)}}}
        TERM50   {netlists {TXDRV_X1 TERM50} input cml
                  pins {VDD {-i(vtdd)} VDDT {-i(vtdt)} VSS {i(vtss)} P {i(vlp)} N {i(vln)}}}
        RXAMP    {netlists {RXAMP} input line
                  pins {VDD {-i(vdd)} VSS {i(vss)}}}
        BIASMIR  {netlists {} input {}
                  pins {VDD {-i(vdd)} VSS {i(vss)}}}
        C2S      {netlists {C2S} input cml
                  pins {VDD {-i(vdd)} VSS {i(vss)}}}
        RXLATCH  {netlists {RXLATCH} input cml clocked 1 start {q q_n}
                  pins {VDD {-i(vdd)} VSS {i(vss)}}}
        RXMSFF   {netlists {RXMSFF} input cml clocked 1 start {q q_n xdut.m xdut.m_n}
                  pins {VDD {-i(vdd)} VSS {i(vss)}}}
    }

    # Every input is held at the largest level that it meets in the library,
    # so that each pair steers its whole tail. The levels are the outputs of
    # one run: a CML input meets the bench's CML stage (S2C's output stage),
    # RXAMP's output and a transparent RXLATCH's output, and a line input the
    # driver's line into TERM50.
    variable level_netlists {BIASMIR TXDRV_X1 TERM50 RXAMP RXLATCH}
    # kind  output  node pair
    variable level_outputs {
        cml   stage   {a a_n}
        cml   rxamp   {ry ry_n}
        cml   latch   {q q_n}
        line  line    {y y_n}
    }

    # held inputs of each kind of cell, as source, node and printed name
    variable inputs {
        plain   {VA a A VAN a_n A_N}
        clocked {VD d D VDN d_n D_N VCLK clk CLK VCLKN clk_n CLK_N}
    }

    # tail unit and the hand check of the driver's line current
    variable unit_drain 0.45
    variable line_units 48
    variable hand_pct   20.0

    # A figure may run the wrong way by a leakage this small (mA).
    variable reverse_ma 0.001

    # committed and new tables agree within this share, or this many mA near zero
    variable stale_pct 1.0
    variable stale_ma  0.0001
}

# energy.tcl gives the number check
if {[info commands ::energy::is_number] eq ""} {
    source [file join $::currents::root char energy.tcl]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ::currents::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "currents: unknown corner '$name' (not [join [dict keys $corners] { or }])"
    }
    dict get $corners $name
}

proc ::currents::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "currents: unknown cell '$name'"
    }
    dict get $cells $name
}

proc ::currents::clocked {name} {
    set entry [cell $name]
    expr {[dict exists $entry clocked] && [dict get $entry clocked]}
}

# source, node and pin name of each held input
proc ::currents::inputs {name} {
    variable inputs
    dict get $inputs [expr {[clocked $name] ? "clocked" : "plain"}]
}

# input states, each a word for every held input in order (high and low
# for a data pin, vdd and vss for a clock pin), or one empty state without
# inputs; the data pair moves first, then the clock pair
proc ::currents::states {name} {
    if {[dict get [cell $name] input] eq ""} {
        return {{}}
    }
    set data {{high low} {low high}}
    if {![clocked $name]} {
        return $data
    }
    set states {}
    foreach clock {{vdd vss} {vss vdd}} {
        foreach pair $data {
            lappend states [concat $pair $clock]
        }
    }
    return $states
}

# volts of a state's inputs, the low data pin LOW volts below VDD
proc ::currents::state_volts {state vdd low} {
    if {![llength $state]} {
        return {}
    }
    set below [format %.4f [expr {$vdd - $low}]]
    lmap word $state {
        dict get [dict create high $vdd low $below vdd $vdd vss 0] $word
    }
}

# the high pin of each pair in one state, such as "A" or "D_N and CLK"
proc ::currents::state_name {name state} {
    set high {}
    foreach {source node pin} [inputs $name] word $state {
        if {$word in {high vdd}} {
            lappend high $pin
        }
    }
    join $high " and "
}

# input level of a cell, in volts below VDD, from the levels of a run
proc ::currents::input_level {name levels} {
    set kind [dict get [cell $name] input]
    if {$kind eq ""} {
        return ""
    }
    if {![dict exists $levels $kind]} {
        error "currents: no $kind input level for $name"
    }
    dict get $levels $kind
}

# printed name of a pin's figure in one state
proc ::currents::figure_name {pin state} {
    return "[string tolower $pin]_ma_$state"
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc ::currents::deck {name corner extracted levels} {
    variable unit_drain
    set info [corner $corner]
    set vdd  [dict get $info vdd]
    set entry [cell $name]
    set low  [input_level $name $levels]

    set lines [list "$name static currents at $corner"]
    lappend lines ".lib cornerMOSlv.lib [dict get $info mos]" \
                  ".lib cornerRES.lib [dict get $info res]" \
                  ".temp [dict get $info temp]"
    foreach netlist [concat BIASMIR [dict get $entry netlists]] {
        lappend lines ".include [file normalize [file join $extracted $netlist.spice]]"
    }
    lappend lines ""

    # bias with its own supplies, or BIASMIR alone on the measured ones
    if {$name eq "BIASMIR"} {
        lappend lines "* BIASMIR enabled, NB on its own TAILB" \
                      "VDD vdd 0 $vdd" \
                      "VSS vss 0 0" \
                      "XDUT vdd tailb swref tailb vdd vss BIASMIR"
    } else {
        lappend lines "* bias, fed apart from the measured cell" \
                      "VBDD bdd 0 $vdd" \
                      "VBSS bss 0 0" \
                      "XBIAS bdd tailb swref tailb bdd bss BIASMIR"
    }
    lappend lines "" "* one tail unit at the tail node" \
                  "XUNIT du tailb 0 0 sg13_lv_nmos w=0.8u l=0.5u ng=1 m=5" \
                  "VUNIT du 0 $unit_drain" ""

    # measured cell with held inputs and its load
    set first [state_volts [lindex [states $name] 0] $vdd $low]
    switch -- $name {
        TXDRV_X1 - TERM50 {
            lappend lines "* driver into TERM50, each on its own supplies" \
                          "VDD vdd 0 $vdd" \
                          "VSS vss 0 0" \
                          "VA a 0 [lindex $first 0]" \
                          "VAN a_n 0 [lindex $first 1]" \
                          "XDRV a a_n y y_n tailb swref vdd vss TXDRV_X1" \
                          "VLP p y 0" \
                          "VLN n y_n 0" \
                          "VTDD tdd 0 $vdd" \
                          "VTDT tdt 0 $vdd" \
                          "VTSS tss 0 0" \
                          "XTERM p n tdt tailb swref tdd tss TERM50"
        }
        RXAMP {
            lappend lines "* line input, outputs open" \
                          "VDD vdd 0 $vdd" \
                          "VSS vss 0 0" \
                          "VA a 0 [lindex $first 0]" \
                          "VAN a_n 0 [lindex $first 1]" \
                          "XDUT a a_n y y_n tailb swref vdd vss RXAMP"
        }
        C2S {
            lappend lines "* CML input, CMOS output open" \
                          "VDD vdd 0 $vdd" \
                          "VSS vss 0 0" \
                          "VA a 0 [lindex $first 0]" \
                          "VAN a_n 0 [lindex $first 1]" \
                          "XDUT a a_n y tailb swref vdd vss C2S"
        }
        RXLATCH - RXMSFF {
            lappend lines "* CML data, CMOS clock, outputs open" \
                          "VDD vdd 0 $vdd" \
                          "VSS vss 0 0"
            foreach {source node pin} [inputs $name] value $first {
                lappend lines "$source $node 0 $value"
            }
            lappend lines "XDUT d d_n clk clk_n q q_n tailb swref vdd vss $name"

            # A latch that holds has two solutions, and the operating point
            # found depends on the order of the extracted netlist's nodes, so
            # every latch starts from Q high.
            set below [format %.3f [expr {$vdd - 0.3}]]
            set held {}
            foreach {high other} [dict get $entry start] {
                lappend held "v($high)=$vdd" "v($other)=$below"
            }
            lappend lines ".nodeset [join $held]"
        }
    }

    # one operating point a state
    lappend lines "" ".control" "set num_threads=1" "option noinit"
    set index 0
    foreach state [states $name] {
        incr index
        if {$index > 1} {
            foreach {source node pin} [inputs $name] value [state_volts $state $vdd $low] {
                lappend lines "alter [string tolower $source] dc=$value"
            }
        }
        lappend lines "op"
        if {$index == 1} {
            lappend lines "let unit_ua = -i(vunit) * 1e6" "print unit_ua"
        }
        set names {}
        foreach {pin expression} [dict get $entry pins] {
            set figure [figure_name $pin $index]
            lappend lines "let $figure = $expression * 1e3"
            lappend names $figure
        }
        lappend lines "print [join $names]"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# ------------------------------------------------------------------------------
# Input levels
# ------------------------------------------------------------------------------

# The CML stage is fully steered and drives the driver, whose line drives
# RXAMP, and a transparent RXLATCH takes the stage's output as its data.
proc ::currents::level_deck {corner extracted} {
    variable level_netlists
    variable level_outputs
    set info [corner $corner]
    set vdd  [dict get $info vdd]
    set lines [list "IBRIC input levels at $corner"]
    lappend lines ".lib cornerMOSlv.lib [dict get $info mos]" \
                  ".lib cornerRES.lib [dict get $info res]" \
                  ".temp [dict get $info temp]"
    foreach netlist $level_netlists {
        lappend lines ".include [file normalize [file join $extracted $netlist.spice]]"
    }
    lappend lines "" \
        "VDD vdd 0 $vdd" \
        "VSS vss 0 0" \
        "XBIAS vdd tailb swref tailb vdd vss BIASMIR" \
        "" \
        "* CML stage as S2C's output stage, 6 tail units into 1 kohm rppd loads" \
        "VDI di 0 $vdd" \
        "VDN dn 0 0" \
        "XSA a_n di ts 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8" \
        "XSB a   dn ts 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8" \
        "XSRA vdd a_n vdd rppd w=0.5u l=1.69u b=0 m=1" \
        "XSRB vdd a   vdd rppd w=0.5u l=1.69u b=0 m=1" \
        "XST ts tailb 0 0 sg13_lv_nmos w=0.8u l=0.5u ng=1 m=30" \
        "" \
        "* driver into TERM50, RXAMP on the line, a transparent latch" \
        "XDRV a a_n y y_n tailb swref vdd vss TXDRV_X1" \
        "XTERM y y_n vdd tailb swref vdd vss TERM50" \
        "XRX y y_n ry ry_n tailb swref vdd vss RXAMP" \
        "VCLK clk 0 $vdd" \
        "VCLKN clk_n 0 0" \
        "XLAT a a_n clk clk_n q q_n tailb swref vdd vss RXLATCH" \
        "" ".control" "set num_threads=1" "option noinit" "op"
    set names {}
    foreach {kind output pair} $level_outputs {
        lappend lines "let ${output}_mv = abs(v([lindex $pair 0]) - v([lindex $pair 1])) * 1e3"
        lappend names ${output}_mv
    }
    lappend lines "print [join $names]" ".endc" ".end"
    join $lines \n
}

# kind -> largest level in volts, and kind -> output -> mV of a levels run
proc ::currents::read_levels {path} {
    variable level_outputs
    set values [read_output $path [lmap {kind output pair} $level_outputs {string cat $output _mv}]]
    set levels [dict create]
    set outputs [dict create]
    foreach {kind output pair} $level_outputs {
        set mv [dict get $values ${output}_mv]
        if {$mv <= 0} {
            error "currents: $path gives the $output level as $mv mV"
        }
        dict set outputs $kind $output $mv
        if {![dict exists $levels $kind] || $mv / 1e3 > [dict get $levels $kind]} {
            dict set levels $kind [expr {$mv / 1e3}]
        }
    }
    list $levels $outputs
}

proc ::currents::run_levels {corner folder extracted} {
    variable level_netlists
    run_deck levels $corner $folder $extracted $level_netlists [list level_deck $corner $extracted]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# deck, .spiceinit and ngspice output in the cell's own folder
proc ::currents::run_cell {name corner folder extracted levels} {
    run_deck $name $corner $folder $extracted [concat BIASMIR [dict get [cell $name] netlists]] \
        [list deck $name $corner $extracted $levels]
}

# one deck written by COMMAND and run in its own folder
proc ::currents::run_deck {name corner folder extracted netlists command} {
    variable ngspice
    variable pdk_root
    variable pdk
    foreach netlist $netlists {
        set path [file join $extracted $netlist.spice]
        if {![file isfile $path]} {
            error "currents: there is no extracted netlist $path"
        }
    }
    file delete -force $folder
    file mkdir $folder
    file copy [file join $pdk_root $pdk libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [{*}$command]
    close $channel

    # The kit's .spiceinit finds the models through PDK_ROOT and PDK.
    set ::env(PDK_ROOT) $pdk_root
    set ::env(PDK) $pdk
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$ngspice -b deck.sp > run.out 2>@1} message options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "currents: ngspice exited with [lindex $code 2] on $name at $corner, see [file join $folder run.out]"
        }
        error "currents: ngspice did not run on $name at $corner: $message"
    }
    file join $folder run.out
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# every "name = number" line of the wanted names; any other line that
# assigns a wanted name is garbled
proc ::currents::read_output {path wanted} {
    if {![file isfile $path]} {
        error "currents: ngspice output $path does not exist"
    }
    set channel [open $path r]
    set lines [split [string map {\r ""} [read $channel]] \n]
    close $channel

    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]
            || $name ni $wanted} {
            continue
        }
        if {![::energy::is_number $value]} {
            error "currents: $path line $number $name = '$value', not a number"
        }
        if {[dict exists $values $name]} {
            error "currents: $path line $number gives $name a second time"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            error "currents: $path has no line '$name = number'"
        }
    }
    return $values
}

# pin -> list of its figures in mA, one a state, and the unit current in uA
proc ::currents::read_cell {name path} {
    set count [llength [states $name]]
    set wanted unit_ua
    foreach {pin expression} [dict get [cell $name] pins] {
        for {set state 1} {$state <= $count} {incr state} {
            lappend wanted [figure_name $pin $state]
        }
    }
    set values [read_output $path $wanted]
    set pins [dict create]
    foreach {pin expression} [dict get [cell $name] pins] {
        for {set state 1} {$state <= $count} {incr state} {
            dict lappend pins $pin [dict get $values [figure_name $pin $state]]
        }
    }
    list $pins [dict get $values unit_ua]
}

# larger of the states; a figure may run the wrong way only by a leakage
proc ::currents::pin_figure {values what} {
    variable reverse_ma
    if {![llength $values]} {
        error "currents: $what has no figure"
    }
    set largest 0.0
    foreach value $values {
        if {![::energy::is_number $value]} {
            error "currents: $what figure '$value' is not a number"
        }
        if {$value < -$reverse_ma} {
            error "currents: $what runs the wrong way ([format %.4f $value] mA)"
        }
        set largest [expr {max($largest, abs($value))}]
    }
    return $largest
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# rows of master, pin, mA and source from each cell's run output
proc ::currents::rows {corner dir} {
    variable cells
    set rows {}
    dict for {name entry} $cells {
        set path [file join $dir $corner $name run.out]
        lassign [read_cell $name $path] pins unit
        set states [states $name]
        dict for {pin values} $pins {
            set value [pin_figure $values "$name $pin at $corner"]
            if {[llength $states] == 1} {
                set source "op, EN high"
            } else {
                set parts [lmap state $states figure $values {
                    format "%s high %.4f" [state_name $name $state] $figure
                }]
                if {[llength $parts] == 2} {
                    set source "op, larger of [join $parts { and }]"
                } else {
                    set source "op, largest of [llength $parts] states, [join $parts {, }]"
                }
            }
            lappend rows [list $name $pin [format %.4f $value] $source]
        }
    }
    return $rows
}

proc ::currents::table_text {corner rows run {outputs {}}} {
    set info [corner $corner]
    set lines [list \
        "# ==============================================================================" \
        "# currents_$corner.txt  Static currents of the IBRIC cells at $corner" \
        "# ==============================================================================" \
        "" \
        "# Generated by char/currents.tcl from ngspice operating points on the" \
        [format "# extracted netlists at %s (%s, %s, %.2f V, %s C)." $corner \
             [dict get $info mos] [dict get $info res] [dict get $info vdd] [dict get $info temp]] \
        "# The run was made on $run." \
        "# A row names a master, a pin and its static current in mA, then where the" \
        "# figure comes from. A supply pin (VSS, VDD) sets the grid load of every" \
        "# instance of the master, and a line pin the DC current of the net on it." \
        "# Where the inputs are held both ways, the larger figure is given, because" \
        "# one leg carries the whole tail while the input is held. A latch's clock" \
        "# pair is held both ways too, because it selects the tail that runs." \
        {*}[level_lines $outputs] \
        "" \
        [format "%-11s %-6s %-8s %s" "# master" pin mA source]]
    foreach row $rows {
        lappend lines [format "%-11s %-6s %-8s %s" {*}$row]
    }
    join $lines \n
}

# header lines that give the input levels of the run
proc ::currents::level_lines {outputs} {
    if {![dict size $outputs]} {
        return {}
    }
    set lines [list "# Each data pair is held at the largest level of its kind that the library's" \
                    "# outputs give in the same run, in mV between the legs:"]
    dict for {kind figures} $outputs {
        set largest [tcl::mathfunc::max {*}[dict values $figures]]
        set parts [lmap {output mv} $figures {format "%s %.1f" $output $mv}]
        lappend lines [format "#   %-4s %.1f (%s)" $kind $largest [join $parts {, }]]
    }
    return $lines
}

# master -> pin -> mA of a written table
proc ::currents::read_table {path} {
    if {![file isfile $path]} {
        error "currents: table $path does not exist"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set table [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+\S} $line -> master pin value] || ![::energy::is_number $value]} {
            error "currents: $path line $number '$line' does not parse"
        }
        if {[dict exists $table $master $pin]} {
            error "currents: $path line $number gives $master $pin twice"
        }
        dict set table $master $pin $value
    }
    if {![dict size $table]} {
        error "currents: $path holds no row"
    }
    return $table
}

# rows that differ by more than the share, or than the print step near zero,
# and rows that one table lacks
proc ::currents::compare {committed built} {
    variable stale_pct
    variable stale_ma
    set old [read_table $committed]
    set new [read_table $built]
    set differences {}
    dict for {master pins} $old {
        dict for {pin value} $pins {
            if {![dict exists $new $master $pin]} {
                lappend differences "$master $pin is missing from $built"
                continue
            }
            set other [dict get $new $master $pin]
            set allowed [expr {max($stale_pct / 100.0 * max(abs($value), abs($other)), $stale_ma)}]
            if {abs($other - $value) > $allowed} {
                lappend differences "$master $pin is $value mA in $committed and $other mA in $built"
            }
        }
    }
    dict for {master pins} $new {
        dict for {pin value} $pins {
            if {![dict exists $old $master $pin]} {
                lappend differences "$master $pin is missing from $committed"
            }
        }
    }
    return $differences
}

# ------------------------------------------------------------------------------
# Hand check
# ------------------------------------------------------------------------------

# The line current against the output tail's units at the unit current of the
# same run. The tail's drain sits below the unit's 0.45 V and its source wiring
# has resistance, which moves it by a few per cent, while a tail that lost or
# doubled half its units is 50 % or 100 % off.
proc ::currents::hand_line {line_ma unit_ua} {
    variable line_units
    variable hand_pct
    foreach value [list $line_ma $unit_ua] {
        if {![::energy::is_number $value]} {
            error "currents: '$value' is not a number"
        }
    }
    if {$unit_ua <= 0} {
        error "currents: the unit current $unit_ua uA is not positive"
    }
    set hand [expr {$line_units * $unit_ua * 1e-3}]
    set diff [expr {100.0 * ($line_ma - $hand) / $hand}]
    dict create measured $line_ma hand $hand diff_pct $diff flagged [expr {abs($diff) > $hand_pct}]
}

proc ::currents::hand_check {corner dir} {
    set path [file join $dir $corner TXDRV_X1 run.out]
    lassign [read_cell TXDRV_X1 $path] pins unit
    set line [expr {max([pin_figure [dict get $pins Y] "TXDRV_X1 Y at $corner"],
                        [pin_figure [dict get $pins Y_N] "TXDRV_X1 Y_N at $corner"])}]
    dict merge [hand_line $line $unit] [dict create unit_ua $unit]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# commit and date of the run, and whether tracked files had changes
proc ::currents::run_name {} {
    variable root
    set day [clock format [clock seconds] -format %Y-%m-%d]
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "a tree outside git, $day"
    }
    set where "commit $commit"
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        set where "the working tree of commit $commit"
    }
    return "$where, $day"
}

proc ::currents::main {argv} {
    variable cells
    variable out
    variable extracted
    variable ngspice
    set usage "usage: tclsh char/currents.tcl --corner tt|ff ?--out DIR? ?--extracted DIR? ?--table FILE? ?--run TEXT? ?--ngspice COMMAND?"
    set corner ""
    set table  ""
    set run    ""
    if {[llength $argv] % 2} {
        error $usage
    }
    foreach {key value} $argv {
        switch -- $key {
            --corner    { set corner $value }
            --out       { set out [file normalize $value] }
            --extracted { set extracted [file normalize $value] }
            --table     { set table $value }
            --run       { set run $value }
            --ngspice   { set ngspice $value }
            default     { error $usage }
        }
    }
    corner $corner
    if {$table eq ""} {
        set table [file join $out currents_$corner.txt]
    }
    if {$run eq ""} {
        set run [run_name]
    }

    lassign [read_levels [run_levels $corner [file join $out $corner levels] $extracted]] levels outputs
    foreach name [dict keys $cells] {
        run_cell $name $corner [file join $out $corner $name] $extracted $levels
    }
    set rows [rows $corner $out]
    file mkdir [file dirname $table]
    set channel [open $table w]
    puts $channel [table_text $corner $rows $run $outputs]
    close $channel

    dict for {kind volts} $levels {
        puts [format "%-3s %-4s input level %.1f mV" $corner $kind [expr {1e3 * $volts}]]
    }
    foreach row $rows {
        puts [format "%-3s %-9s %-4s %8s mA" $corner {*}[lrange $row 0 2]]
    }
    set hand [hand_check $corner $out]
    puts [format "%-3s tail unit %.2f uA, TXDRV_X1 line %.4f mA against %.4f mA by hand, %+.2f %%%s" \
              $corner [dict get $hand unit_ua] [dict get $hand measured] [dict get $hand hand] \
              [dict get $hand diff_pct] [expr {[dict get $hand flagged] ? "  FLAGGED" : ""}]]
    puts "wrote $table"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::currents::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
