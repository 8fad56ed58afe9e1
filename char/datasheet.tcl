# ==============================================================================
# datasheet.tcl  Datasheet in reStructuredText from signoff's figure table
# ==============================================================================

namespace eval ::datasheet {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable values  [file join $root build signoff ibric spec values.csv]
    variable out     [file join $root doc datasheet.rst]
    variable limits  [file join $root signoff ibric.limits.toml]
    variable config  [file join $root signoff ibric.toml]
    variable release {TERM50 BIASMIR TXDRV_X1 RXAMP C2S}
    variable columns {row where value unit netlist}
    # precision of each kind of figure, by the end of its figure's name
    # figure end  kind      amount  unit  words
    variable precision {
        delay_ps    absolute  0.5     ps    "delays"
        swing_mv    relative  0.2     %     "swings"
        energy_fj   relative  0.2     %     "energies"
    }
    # notes under a cell's table
    variable cell_notes {
        C2S {
            "``c2s_idd`` is read with A low. With A high C2S draws more."
        }
        RXLATCH {
            "CLK and CLK_N are complementary CMOS clocks from VSS to VDD, and each\
             clock pin has its own kit sg13g2_inv_16. The rxlatch bench drives the\
             inverters with ideal pulses of 20 ps edges. The rxlatch_kitclk bench\
             drives them with the routed block's kit sg13g2_buf_16 and sg13g2_inv_16\
             and puts two clock pins on each. The rows ``rxlatch_clk_pin`` and\
             ``rxlatch_clk_n_pin`` give the charge that a pin takes on its rise over\
             the rise's swing, and ``rxlatch_clock_edge`` the slower of the clocks'\
             10 % to 90 % edges in the rxlatch bench, under which its other rows\
             were taken."
        }
        RXMSFF {
            "CLK and CLK_N are complementary CMOS clocks from VSS to VDD, and each\
             clock pin has its own kit sg13g2_inv_16. The rxmsff bench drives the\
             inverters with ideal pulses of 20 ps edges, and the rxmsff_kitclk bench\
             with the routed block's kit sg13g2_buf_16 and sg13g2_inv_16. The\
             rxmsff_fullclk bench drives the pins with ideal clocks from 0 V to VDD\
             with 30 ps edges. The rows ``rxmsff_clk_pin`` and ``rxmsff_clk_n_pin``\
             give the charge that a pin takes on its rise over the rise's swing, and\
             ``rxmsff_clock_edge`` the slower of the clocks' 10 % to 90 % edges in\
             the rxmsff bench, under which its other rows were taken."
        }
    }
    variable usage   "usage: datasheet.tcl --run LABEL ?--values PATH? ?--out PATH?\
                      ?--limits PATH? ?--config PATH?"
}

# energy.tcl gives the number check, limits.tcl the reader of the limits file
if {[info commands ::energy::is_number] eq ""} {
    source [file join $::datasheet::root char energy.tcl]
}
if {[info commands ::limits::read_blocks] eq ""} {
    source [file join $::datasheet::root char limits.tcl]
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

proc ::datasheet::getdef {dictionary key fallback} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $fallback
}

# a quoted string, a number or a list of quoted strings
proc ::datasheet::toml_value {text where} {
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[::energy::is_number $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            if {![regexp {^"([^"]*)"$} $item -> string]} {
                error "datasheet: $where list item $item is not a quoted string"
            }
            lappend items $string
        }
        return $items
    }

    # inline tables and the like are kept as written
    return $text
}

# corners and spec rows of the limits file, in the file's order
proc ::datasheet::read_limits {path {own 0}} {
    set corners {}
    set rows    [dict create]
    foreach block [::limits::read_blocks $path datasheet] {
        set header [dict get $block header]
        if {$header ni {corner spec}} {
            continue
        }
        set entry {}
        dict for {key text} [dict get $block keys] {
            dict set entry $key [toml_value $text "$path line [dict get $block lines $key]"]
        }
        if {$header eq "corner"} {
            if {$own} {
                continue
            }
            if {![dict exists $entry name]} {
                error "datasheet: a \[\[corner\]\] in $path has no name"
            }
            lappend corners $entry
            continue
        }
        foreach key {name figure} {
            if {![dict exists $entry $key]} {
                error "datasheet: a \[\[spec\]\] in $path has no $key"
            }
        }
        set name [dict get $entry name]
        if {[dict exists $rows $name]} {
            error "datasheet: $path holds row $name twice"
        }
        dict set rows $name $entry
    }

    # limits as numbers
    dict for {name entry} $rows {
        foreach key {min max} {
            if {[dict exists $entry $key] && ![::energy::is_number [dict get $entry $key]]} {
                error "datasheet: row $name of $path has $key '[dict get $entry $key]', not a number"
            }
        }
        if {![dict exists $entry unit]} {
            dict set rows $name unit ""
        }
        if {![dict exists $entry about]} {
            dict set rows $name about $name
        }
    }
    if {!$own && ![llength $corners]} {
        error "datasheet: $path has no \[\[corner\]\]"
    }
    dict create corners $corners rows $rows
}

# the project's own rows of the configuration after the specification's
proc ::datasheet::merge_rows {table own path} {
    set rows [dict get $table rows]
    dict for {name entry} [dict get $own rows] {
        if {[dict exists $rows $name]} {
            error "datasheet: row $name of $path is also a row of the limits file"
        }
        dict set rows $name $entry
    }
    dict set table rows $rows
}

# kind of extraction set in the sign-off configuration
proc ::datasheet::read_parasitics {path} {
    if {![file isfile $path]} {
        error "datasheet: configuration $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set line [string trim [::limits::strip_comment $line]]
        if {[regexp {^parasitics\s*=\s*"([^"]*)"$} $line -> kind]} {
            return $kind
        }
    }
    error "datasheet: $path sets no parasitics"
}

# table of a row, its cell or else its bench in capitals
proc ::datasheet::group_of {entry} {
    if {[dict exists $entry cell]} {
        return [dict get $entry cell]
    }
    string toupper [lindex [split [dict get $entry figure] .] 0]
}

# corners at which a row is specified
proc ::datasheet::row_corners {entry corners} {
    if {[dict exists $entry corners]} {
        return [dict get $entry corners]
    }
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }

    # signoff draws mismatch samples at the typical corner alone
    if {[dict exists $entry samples]} {
        foreach corner $corners {
            if {[dict get $corner process] eq "tt"
                && [getdef $corner res typ] eq "typ" && [getdef $corner cap typ] eq "typ"} {
                return [list [dict get $corner name]]
            }
        }
    }
    return $names
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

# fields of one CSV line, with quoted fields and doubled quotes
proc ::datasheet::split_csv {line where} {
    set fields {}
    set length [string length $line]
    set i 0
    while 1 {
        if {[string index $line $i] eq "\""} {
            set field ""
            incr i
            while 1 {
                if {$i >= $length} {
                    error "datasheet: $where has an unclosed quote"
                }
                set char [string index $line $i]
                if {$char eq "\""} {
                    if {[string index $line $i+1] eq "\""} {
                        append field "\""
                        incr i 2
                        continue
                    }
                    incr i
                    break
                }
                append field $char
                incr i
            }
            if {$i < $length && [string index $line $i] ne ","} {
                error "datasheet: $where has text after a closing quote"
            }
        } else {
            set stop [string first , $line $i]
            if {$stop < 0} {
                set stop $length
            }
            set field [string range $line $i $stop-1]
            if {[string first "\"" $field] >= 0} {
                error "datasheet: $where has a quote inside a field"
            }
            set i $stop
        }
        lappend fields $field
        if {$i >= $length} {
            break
        }
        incr i
        if {$i == $length} {
            lappend fields ""
            break
        }
    }
    return $fields
}

# values of every row by corner, each with its qualifier, text and netlist
proc ::datasheet::read_values {path limits} {
    variable columns
    if {![file isfile $path]} {
        error "datasheet: values file $path does not exist"
    }
    set channel [open $path r]
    set lines [split [string map {\r ""} [read $channel]] \n]
    close $channel

    set corners {}
    foreach corner [dict get $limits corners] {
        lappend corners [dict get $corner name]
    }
    set rows   [dict get $limits rows]
    set found  [dict create]
    set header {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set where  "$path line $number"
        set fields [split_csv $line $where]

        # header
        if {![llength $header]} {
            set header $fields
            foreach column $columns {
                if {$column ni $header} {
                    error "datasheet: $path has no column $column (its header is '$line')"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "datasheet: $where has [llength $fields] fields where the header has [llength $header]"
        }
        foreach column $header field $fields {
            set cell($column) [string trim $field]
        }

        # row, corner, value, unit and netlist
        set name $cell(row)
        if {![dict exists $rows $name]} {
            error "datasheet: $where gives row '$name', which the limits file does not know"
        }
        if {![regexp {^([A-Za-z0-9_.+-]+)(?:[ ,]\s*(.*))?$} $cell(where) -> corner qualifier]} {
            error "datasheet: $where has the corner text '$cell(where)', which does not parse"
        }
        if {$corner ni $corners} {
            error "datasheet: $where gives corner '$corner', which is not one of $corners"
        }
        if {![::energy::is_number $cell(value)]} {
            error "datasheet: $where gives the value '$cell(value)' for $name, which is not a number"
        }
        set unit [dict get $rows $name unit]
        if {$cell(unit) ne $unit} {
            error "datasheet: $where gives $name in '$cell(unit)' where the limits file says '$unit'"
        }
        if {$cell(netlist) ni {layout schematic}} {
            error "datasheet: $where gives the netlist '$cell(netlist)', neither layout nor schematic"
        }
        dict lappend found $name [dict create corner $corner qualifier $qualifier \
                                      value [expr {double($cell(value))}] text $cell(value) \
                                      netlist $cell(netlist)]
    }
    if {![llength $header]} {
        error "datasheet: values file $path is empty"
    }
    if {![dict size $found]} {
        error "datasheet: values file $path holds no figure"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Numbers and limits
# ------------------------------------------------------------------------------

# A value is given to four significant figures with its trailing zeros, a
# whole number below 10000 (a count of bits) as it is.
proc ::datasheet::format_number {value {digits 4}} {
    if {$value == 0} {
        return 0
    }
    if {$value == round($value) && abs($value) < 1e4} {
        return [expr {entier($value)}]
    }
    set text [string trimright [format %#.${digits}g $value] .]
    if {[regexp {^(-?[0-9.]+)e([-+])0*([0-9]+)$} $text -> mantissa sign power]} {
        if {$sign eq "+"} {
            return [format %.0f $text]
        }
        return "[string trimright $mantissa .]e-$power"
    }
    return $text
}

# a listed rate keeps its printed digits, less trailing zeros
proc ::datasheet::format_rate {text} {
    if {[regexp {^(-?[0-9]+)\.([0-9]*?)0*$} $text -> whole fraction]} {
        if {$fraction eq ""} {
            return $whole
        }
        return $whole.$fraction
    }
    return $text
}

proc ::datasheet::within {entry value} {
    if {[dict exists $entry min] && $value < [dict get $entry min]} {
        return 0
    }
    if {[dict exists $entry max] && $value > [dict get $entry max]} {
        return 0
    }
    return 1
}

# A missed value close to its limit is given with more figures, so that it
# never reads as the limit itself.
proc ::datasheet::format_value {entry sample} {
    if {[dict get $entry unit] in {Gb/s GHz}} {
        return [format_rate [dict get $sample text]]
    }
    set value [dict get $sample value]
    set text  [format_number $value]
    if {![within $entry $value]} {
        for {set digits 5} {$digits <= 9 && [within $entry $text]} {incr digits} {
            set text [format_number $value $digits]
        }
    }
    return $text
}

proc ::datasheet::limit_text {entry} {
    set low  [expr {[dict exists $entry min] ? [format %g [dict get $entry min]] : ""}]
    set high [expr {[dict exists $entry max] ? [format %g [dict get $entry max]] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    }
    if {$low ne ""} {
        return "at least $low"
    }
    if {$high ne ""} {
        return "at most $high"
    }
    return "none"
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# {kind amount unit words} of a row's figure, or {} where none is stated
proc ::datasheet::precision_of {entry} {
    variable precision
    set figure [getdef $entry figure ""]
    foreach {end kind amount unit words} $precision {
        if {[string match *.$end $figure]} {
            return [list $kind $amount $unit $words]
        }
    }
    return {}
}

# Distance of a met value from its nearer limit, in the unit of its
# precision, or "" where the row has no precision or the value misses.
proc ::datasheet::margin {entry value} {
    set stated [precision_of $entry]
    if {![llength $stated] || ![within $entry $value]} {
        return ""
    }
    lassign $stated kind amount unit
    set distances {}
    foreach key {min max} {
        if {[dict exists $entry $key]} {
            lappend distances [expr {abs($value - [dict get $entry $key])}]
        }
    }
    if {![llength $distances]} {
        return ""
    }
    set distance [tcl::mathfunc::min {*}$distances]
    if {$kind eq "relative"} {
        if {$value == 0} {
            return ""
        }
        set distance [expr {100.0 * $distance / abs($value)}]
    }
    return $distance
}

# display, verdict and misses of one row at the limits file's corners
proc ::datasheet::judge {name entry samples corners} {
    set cells     {}
    set misses    {}
    set measured  {}
    set notes     {}
    set schematic 0
    foreach corner $corners {
        set corner [dict get $corner name]
        set here {}
        foreach sample $samples {
            if {[dict get $sample corner] eq $corner} {
                lappend here $sample
            }
        }
        if {![llength $here]} {
            lappend cells "not measured"
            continue
        }
        lappend measured $corner

        # least and greatest where a corner holds several values
        set least    [lindex $here 0]
        set greatest [lindex $here 0]
        foreach sample $here {
            if {[dict get $sample value] < [dict get $least value]} {
                set least $sample
            }
            if {[dict get $sample value] > [dict get $greatest value]} {
                set greatest $sample
            }
        }
        set low  [format_value $entry $least]
        set high [format_value $entry $greatest]

        # expr would turn a shown 59.50 back into 59.5
        if {$low eq $high} {
            lappend cells $low
        } else {
            lappend cells "$low to $high"
        }

        set qualifiers {}
        foreach sample $here {
            if {![within $entry [dict get $sample value]]} {
                lappend misses [list [format_value $entry $sample] $corner]
            }
            set distance [margin $entry [dict get $sample value]]
            if {$distance ne ""} {
                lassign [precision_of $entry] kind amount unit words
                if {$distance < $amount} {
                    lappend notes [format "At %s, ``%s`` lies %s %s from its limit, less than the\
                        %s %s to which %s are given." $corner $name [format_number $distance 2] \
                        $unit [format %g $amount] $unit $words]
                }
            }
            if {[dict get $sample netlist] eq "schematic"} {
                set schematic 1
            }
            if {[dict get $sample qualifier] ne ""} {
                lappend qualifiers [regsub {^3sigma of ([0-9]+) samples$} [dict get $sample qualifier] \
                                        {the mean less and plus three sigma over \1 mismatch samples}]
            }
        }
        set qualifiers [lsort -unique $qualifiers]
        if {[llength $qualifiers] && [llength $here] > 1} {
            lappend notes "At $corner, ``$name`` is given as the range of its\
                           [llength $here] values ([join $qualifiers {, }])."
        } elseif {[llength $qualifiers]} {
            lappend notes "At $corner, ``$name`` is the value for [join $qualifiers {, }]."
        }
    }

    # verdict over the corners at which the row is specified
    set lacking {}
    foreach corner [row_corners $entry $corners] {
        if {$corner ni $measured} {
            lappend lacking $corner
        }
    }
    if {![llength $measured]} {
        set verdict "not measured"
        set kind    none
    } elseif {[llength $misses]} {
        set verdict miss
        set kind    miss
    } elseif {[llength $lacking]} {
        set verdict "met at [join $measured { and }] only"
        set kind    partial
    } else {
        set verdict met
        set kind    met
    }
    if {$schematic} {
        append verdict " (schematic)"
    }
    dict create cells $cells verdict $verdict kind $kind misses $misses notes $notes \
        schematic $schematic measured [llength $measured]
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc ::datasheet::heading {text mark {over 0}} {
    set rule [string repeat $mark [string length $text]]
    expr {$over ? "$rule\n$text\n$rule\n" : "$text\n$rule\n"}
}

# a list-table of header and rows
proc ::datasheet::list_table {widths header rows} {
    set text ".. list-table::\n   :header-rows: 1\n   :widths: $widths\n\n"
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

# a paragraph filled to 79 columns or fewer
proc ::datasheet::fill {text {width 79}} {
    set lines {}
    set line  ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

proc ::datasheet::count_words {count one many} {
    set words {0 no 1 one 2 two 3 three 4 four 5 five 6 six 7 seven 8 eight 9 nine}
    set number [expr {[dict exists $words $count] ? [dict get $words $count] : $count}]
    return "$number [expr {$count == 1 ? $one : $many}]"
}

proc ::datasheet::render {run limits values parasitics} {
    variable release
    set corners {}
    foreach corner [dict get $limits corners] {
        lappend corners [dict get $corner name]
    }
    set rows [dict get $limits rows]

    # cells in the limits file's order, then rows of no cell by their bench
    set cells  {}
    set loose  {}
    dict for {name entry} $rows {
        set group [group_of $entry]
        if {$group ni $cells} {
            lappend cells $group
        }
    }
    set shown  {}
    set silent {}
    foreach cell $cells {
        set any  0
        set real 0
        dict for {name entry} $rows {
            if {[group_of $entry] ne $cell} {
                continue
            }
            if {[dict exists $values $name]} {
                set any 1
            }
            if {[dict exists $entry cell]} {
                set real 1
            } elseif {![dict exists $values $name]} {
                lappend loose $name
            }
        }
        if {!$any && $real} {
            lappend silent $cell
        }
        if {$any || $cell in $release} {
            lappend shown $cell
        }
    }

    # every row of the tables judged
    set judged [dict create]
    set tally  [dict create met 0 miss 0 partial 0 none 0]
    foreach cell $shown {
        dict for {name entry} $rows {
            if {[group_of $entry] ne $cell} {
                continue
            }
            set samples [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
            set result [judge $name $entry $samples [dict get $limits corners]]
            dict set judged $name $result
            dict incr tally [dict get $result kind]
        }
    }

    # title and banner
    set text ".. Generated by char/datasheet.tcl from spec/values.csv of the $run.\
              Do not edit by hand.\n\n"
    append text "..\n   [string repeat = 78]\n   datasheet.rst  IBRIC Release 1 datasheet\n"
    append text "   [string repeat = 78]\n\n"
    append text [heading "IBRIC Release 1 datasheet" = 1] \n
    append text [fill "IBRIC is a library of low-swing differential link cells in current-mode\
                       logic (CML) for the IHP SG13G2 kit. The cells are double-height row\
                       cells that abut the kit's standard cells. This datasheet gives the\
                       figures of each cell against the limits of its specification."] \n

    # conditions
    set section 1
    append text [heading "$section Conditions" =] \n
    append text [fill "Every figure in this datasheet comes from the $run. The benches ran on\
                       the extracted netlists of the cells, with wire resistance as well as\
                       capacitance (parasitics = \"$parasitics\"), at the corners in the\
                       following table."] \n
    set table {}
    foreach corner [dict get $limits corners] {
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "datasheet: corner [dict get $corner name] of the limits file has no $key"
            }
        }
        lappend table [list [dict get $corner name] \
                           mos_[dict get $corner process] \
                           res_[getdef $corner res typ] \
                           cap_[getdef $corner cap typ] \
                           [format "%.2f V" [dict get $corner vdd]] \
                           [format "%g C" [dict get $corner temp]]]
    }
    append text [list_table "10 18 18 18 12 14" \
                     {Corner "MOS models" Resistors Capacitors VDD Temperature} $table] \n
    append text [fill "The CML input of C2S and the line input of RXAMP are ideal voltage\
                       sources whose edges take a tenth of a bit. A CML output with its own\
                       load and capacitance makes C2S slower, and at ss its delay then exceeds\
                       200 ps."] \n
    variable precision
    append text [fill "Delays come from a run of the pattern's first 15 bits held to a 10 ps\
                       step, and swings and energies from the PRBS7 run at a step of a tenth of\
                       a bit. The following table gives the precision to which each kind of\
                       figure is given. Two extractions of one layout moved the delay of the\
                       15-bit run by less than 0.01 ps and its swing and energy by at most\
                       0.001% at tt, and a 2 ps step moved its delay by at most 0.44 ps\
                       (design review record BR-15). Other figures, rates among them, were\
                       not compared between extractions or steps."] \n
    set table {}
    foreach {end kind amount unit words} $precision {
        lappend table [list [string totitle $words] \
                           [expr {$kind eq "absolute" ? "$amount $unit" : "$amount$unit of the figure"}]]
    }
    append text [list_table "30 70" {Figure Precision} $table] \n
    append text [fill "A limit applies at every corner unless a note under its table says\
                       otherwise. A figure that misses its limit is marked miss, and a figure\
                       that the run did not produce is marked not measured. Where a corner\
                       holds several values of one row, the least and the greatest are\
                       given."] \n
    set parts {}
    foreach {kind words} {
        met     "meet their limits at all specified corners"
        partial "meet them at some corners and were not measured at the others"
        miss    "miss them"
        none    "were not measured"
    } {
        if {[dict get $tally $kind]} {
            lappend parts "[dict get $tally $kind] $words"
        }
    }
    if {[llength $parts] > 1} {
        set parts [list "[join [lrange $parts 0 end-1] {, }] and [lindex $parts end]"]
    }
    append text [fill "Of the [dict size $judged] rows in the tables below, [lindex $parts 0]."] \n

    # one table per cell
    foreach cell $shown {
        incr section
        append text [heading "$section $cell" =] \n
        append text [fill "The following table gives the figures of $cell from the $run."] \n
        set table  {}
        set misses {}
        set notes  {}
        set drawn  {}
        set count  0
        dict for {name entry} $rows {
            if {[group_of $entry] ne $cell} {
                continue
            }
            set result [dict get $judged $name]
            lappend table [list ``$name`` [dict get $entry about] [limit_text $entry] \
                               {*}[dict get $result cells] [dict get $entry unit] \
                               [dict get $result verdict]]
            set unit   [dict get $entry unit]
            set missed {}
            foreach pair [dict get $result misses] {
                lassign $pair figure corner
                lappend missed [string trim "$figure $unit"]\ at\ $corner
            }
            if {[llength $missed]} {
                lappend misses "``$name`` ([dict get $entry about]) is [join $missed { and }],\
                                against [string trim "[limit_text $entry] $unit"]."
            }
            if {[dict get $result schematic]} {
                lappend drawn ``$name``
            }
            set specified [row_corners $entry [dict get $limits corners]]
            if {$specified ne $corners} {
                lappend notes "``$name`` is specified at [join $specified { and }] only."
            }
            lappend notes {*}[dict get $result notes]
            incr count [dict get $result measured]
        }
        set widths [concat 16 28 12 [lrepeat [llength $corners] 10] 6 10]
        append text [list_table $widths [concat Row Figure Limit $corners Unit Verdict] $table] \n
        foreach note $notes {
            append text [fill $note] \n
        }
        variable cell_notes
        if {[dict exists $cell_notes $cell]} {
            foreach note [dict get $cell_notes $cell] {
                append text [fill $note] \n
            }
        }
        if {[llength $drawn] == 1} {
            append text [fill "The row [lindex $drawn 0] was simulated on the schematic netlist,\
                               because the cell has no extracted layout in this run."] \n
        } elseif {[llength $drawn]} {
            append text [fill "The rows [join $drawn {, }] were simulated on the schematic netlist,\
                               because the cell has no extracted layout in this run."] \n
        }
        if {[llength $misses]} {
            append text [fill "$cell misses [count_words [llength $misses] limit limits]\
                               in this run:"] \n
            foreach miss $misses {
                set lines [split [string trimright [fill $miss 77] \n] \n]
                append text "* [join $lines "\n  "]\n"
            }
            append text \n
        } elseif {$count} {
            append text [fill "No figure of $cell misses its limit in this run."] \n
        } else {
            append text [fill "The run gave no figure of $cell."] \n
        }
    }

    # cells with no figure
    incr section
    append text [heading "$section Cells not yet characterised" =] \n
    if {[llength $silent]} {
        append text [fill "The following cells of the specification have no figure in the\
                           $run and are not yet characterised:"] \n
        foreach cell $silent {
            append text "* $cell\n"
        }
        append text \n
    } else {
        append text [fill "Every cell of the specification has figures in the $run."] \n
    }
    if {[llength $loose]} {
        set named [lmap name $loose {
            string cat ``$name`` " ([dict get $rows $name about])"
        }]
        append text [fill "The [expr {[llength $loose] == 1 ? "row" : "rows"}] [join $named {, }]\
                           [expr {[llength $loose] == 1 ? "belongs" : "belong"}] to no cell and\
                           [expr {[llength $loose] == 1 ? "has" : "have"}] no figure in this run\
                           either."] \n
    }
    return [string trimright $text \n]\n
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# The text goes to a temporary file beside the output and is renamed over it,
# so a failed run never leaves a partial datasheet.
proc ::datasheet::write_atomic {path text} {
    set folder [file dirname $path]
    if {![file isdirectory $folder]} {
        error "datasheet: output folder $folder does not exist"
    }
    set temporary [file join $folder .[file tail $path].[pid].tmp]
    if {[catch {
        set channel [open $temporary w]
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } message]} {
        catch {close $channel}
        file delete -force $temporary
        error "datasheet: cannot write $path: $message"
    }
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc ::datasheet::main {argv} {
    variable values
    variable out
    variable limits
    variable config
    variable usage
    set run ""
    if {[llength $argv] % 2} {
        error $usage
    }
    foreach {key value} $argv {
        switch -- $key {
            --run    { set run    [string trim $value] }
            --values { set values $value }
            --out    { set out    $value }
            --limits { set limits $value }
            --config { set config $value }
            default  { error $usage }
        }
    }
    if {$run eq ""} {
        error "datasheet: --run LABEL must name the sign-off run that made the values\n$usage"
    }
    if {[regexp {[\n`*|]} $run]} {
        error "datasheet: the run label '$run' holds a newline or reStructuredText markup"
    }

    set table [merge_rows [read_limits $limits] [read_limits $config 1] $config]
    set found [read_values $values $table]
    set kind  [read_parasitics $config]
    write_atomic $out [render $run $table $found $kind]
    puts "datasheet: wrote $out from $values"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::datasheet::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
