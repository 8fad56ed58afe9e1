#!/usr/bin/env tclsh
# ==============================================================================
# check_sites.tcl  Supply strap sites and line pins of cell LEF
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] check_tracks.tcl]

source [file join [file dirname [file dirname [file normalize [info script]]]] flow tables.tcl]

namespace eval ::sites {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # --------------------------------------------------------------------------
    # Strap sites
    # --------------------------------------------------------------------------

    # 2.5 nm units, so that the centre of any RECT on the 5 nm grid is whole
    variable unitsPerMicron 400
    variable siteWidth      2.40

    # A site counts the cuts of its column between the midpoints of the rails
    # on either side of its own rail, so that a lower and an upper VSS site in
    # one column never share a cut.
    # rail       pin  band (um)      stack rows (um)
    variable rails {
        vdd        VDD   3.36  4.20   1.89  5.67
        vss_lower  VSS  -0.22  0.42  -1.00  1.89
        vss_upper  VSS   7.14  7.78   5.67  8.56
    }
    variable railNames {
        vdd        VDD
        vss_lower  {VSS lower}
        vss_upper  {VSS upper}
    }

    variable siteLayer   Metal5
    variable padLayers   {Metal2 Metal3 Metal4 Metal5}
    variable stackCuts   {via1 via2 via3 via4}
    variable cutOhms     9.0
    variable railLimit   0.4
    variable dropLimit   2.0

    # TopVia1 rows that the block draws on a pad under a 1.64 um strap: one
    # 0.42 um cut a row on a 0.84 um pitch, 0.10 um inside the pad
    variable topCut      0.42
    variable topPitch    0.84
    variable topInset    0.10
    variable topAmps     1.4

    # The block joins a strap to TopMetal2 through a 1.90 um patch only where
    # no other strap's centre lies nearer than this, so the straps of one
    # cell stand at least this far apart.
    variable strapReach  3.41

    # --------------------------------------------------------------------------
    # Supply pieces
    # --------------------------------------------------------------------------

    # A piece is a power or ground pin other than the rails with a Metal5
    # pad. It is a column of its own, tied to the rail's net in the block,
    # and reaches TopMetal1 on its own stack, never the Metal1 rail.
    # use      rail pin
    variable pieceRails {
        POWER    VDD
        GROUND   VSS
    }
    variable pieceCuts   {via2 via3 via4}

    # --------------------------------------------------------------------------
    # Cuts and lines
    # --------------------------------------------------------------------------

    # Cuts as Magic's cifoutput makes them, in um. A region wider than LARGE
    # on both sides takes the wider spacing.
    # type      lower    upper   mA   border  cut   spacing  large  spacing
    variable cutRules {
        polycont  GatPoly  Metal1  0.3  0.000   0.16  0.18     1.51   0.20
        via1      Metal1   Metal2  0.4  0.005   0.19  0.22     1.42   0.29
        via2      Metal2   Metal3  0.4  0.005   0.19  0.22     1.42   0.29
        via3      Metal3   Metal4  0.4  0.005   0.19  0.22     1.42   0.29
        via4      Metal4   Metal5  0.4  0.005   0.19  0.22     1.42   0.29
    }

    # layer   least width  narrow to  mA narrow  mA per um
    variable lineLimits {
        Metal1  0.16         0.36       0.36       1.0
        Metal2  0.20         0.30       0.60       2.0
        Metal3  0.20         0.30       0.60       2.0
        Metal4  0.20         0.30       0.60       2.0
        Metal5  0.20         0.30       0.60       2.0
    }
    variable metals    {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable lefLayers {GatPoly Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}

    # line pins that must have a current row
    variable linePins {
        TXDRV_X1  {Y Y_N}
        TERM50    {P N}
    }
    variable supplyPins {VDD VSS}

    variable keyPrefix check:sites
}

# ==============================================================================
# Geometry
# ==============================================================================

proc ::sites::units {microns} {
    variable unitsPerMicron
    expr {round($microns * $unitsPerMicron)}
}

proc ::sites::um {units} {
    variable unitsPerMicron
    format %.3f [expr {double($units) / $unitsPerMicron}]
}

proc ::sites::rect_text {rect} {
    join [lmap value $rect {um $value}]
}

# x for a key, with two to four decimals
proc ::sites::key_x {units} {
    variable unitsPerMicron
    set text [format %.4f [expr {double($units) / $unitsPerMicron}]]
    while {[string index $text end] eq "0" && [string index $text end-2] ne "."} {
        set text [string range $text 0 end-1]
    }
    return $text
}

# whether the union of RECTS covers BOX
proc ::sites::covered {rects box} {
    set near {}
    foreach rect $rects {
        if {[::tracks::overlaps $rect $box]} {
            lappend near $rect
        }
    }
    expr {[llength $near] && [::tracks::first_gap $near $box] eq {}}
}

proc ::sites::cut_rule {type} {
    variable cutRules
    foreach {name lower upper amps border size spacing large wide} $cutRules {
        if {$name eq $type} {
            return [dict create lower $lower upper $upper amps $amps \
                        border [units $border] size [units $size] \
                        spacing [units $spacing] large [units $large] wide [units $wide]]
        }
    }
    error "no cut rule for $type"
}

# ==============================================================================
# LEF
# ==============================================================================

# POLYGON, PATH and VIA in a MACRO would hide metal from the RECT reader.
proc ::sites::check_lef_tokens {tokens} {
    variable lefLayers
    set macro ""
    set layer ""
    set count [llength $tokens]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $tokens $i] token line
        set next [lindex $tokens [expr {$i + 1}] 0]
        switch -- $token {
            MACRO {
                set macro $next
            }
            END {
                if {$macro ne "" && $next eq $macro} {
                    set macro ""
                }
            }
            LAYER {
                set layer $next
            }
            POLYGON - PATH {
                if {$macro ne "" && $layer in $lefLayers} {
                    error "line $line: $token on $layer in MACRO $macro, only RECTs can be checked"
                }
            }
            VIA {
                if {$macro ne ""} {
                    error "line $line: VIA in MACRO $macro, only RECTs can be checked"
                }
            }
        }
    }
}

# MACRO in the placed frame, lengths in units
proc ::sites::placed_macro {macro} {
    set name [dict get $macro name]
    if {![dict exists $macro size]} {
        error "MACRO $name has no SIZE"
    }
    lassign [dict get $macro size] width height
    lassign [dict get $macro origin] dx dy
    set shapes {}
    foreach shape [dict get $macro shapes] {
        lassign $shape owner layer rect line
        lassign $rect x1 y1 x2 y2
        lappend shapes [list $owner $layer \
            [list [expr {2 * ($x1 + $dx)}] [expr {2 * ($y1 + $dy)}] \
                  [expr {2 * ($x2 + $dx)}] [expr {2 * ($y2 + $dy)}]] $line]
    }
    dict create name $name width [expr {2 * $width}] height [expr {2 * $height}] \
        pins [dict get $macro pins] shapes $shapes
}

# MACRO -> PIN -> USE, from the tokens of a LEF
proc ::sites::pin_uses {tokens} {
    set uses  [dict create]
    set macro ""
    set pin   ""
    set count [llength $tokens]
    for {set i 0} {$i < $count - 1} {incr i} {
        set token [lindex $tokens $i 0]
        set next  [lindex $tokens [expr {$i + 1}] 0]
        switch -- $token {
            MACRO {
                set macro $next
            }
            PIN {
                if {$macro ne "" && $pin eq ""} {
                    set pin $next
                    dict set uses $macro $pin ""
                }
            }
            USE {
                if {$pin ne ""} {
                    dict set uses $macro $pin $next
                }
            }
            END {
                if {$pin ne "" && $next eq $pin} {
                    set pin ""
                } elseif {$macro ne "" && $next eq $macro} {
                    set macro ""
                }
            }
        }
    }
    return $uses
}

proc ::sites::read_lef {path} {
    set text [::tracks::read_text $path]
    set tokens [::tracks::lef_tokens $text]
    check_lef_tokens $tokens
    set uses [pin_uses $tokens]
    lmap macro [::tracks::lef_parse $text] {
        set cell [placed_macro $macro]
        set name [dict get $cell name]
        dict set cell uses [expr {[dict exists $uses $name] ? [dict get $uses $name] : {}}]
        set cell
    }
}

# {pin layer} -> rects
proc ::sites::pin_shapes {cell} {
    set table [dict create]
    foreach shape [dict get $cell shapes] {
        lassign $shape owner layer rect
        if {[lindex $owner 0] eq "PIN"} {
            dict lappend table [list [lindex $owner 1] $layer] $rect
        }
    }
    return $table
}

proc ::sites::shapes_of {table pin layer} {
    set key [list $pin $layer]
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return {}
}

# ==============================================================================
# Magic layout
# ==============================================================================

# Arrays and triangles on a cut layer would hide cuts from the paint reader.
proc ::sites::check_mag_text {text} {
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        regexp {^<< (\S+) >>$} $line -> section
        if {[regexp {^array } $line]} {
            error "line $number: an arrayed subcell, only single subcells can be read"
        }
        if {[regexp {^tri } $line] && $section in [cut_types]} {
            error "line $number: a triangle on $section, only rectangles can be read"
        }
    }
}

# Subcells as {name line a b c d e f}, the transform in the file's units
proc ::sites::mag_uses {text} {
    set int {-?[0-9]+}
    set uses {}
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^use (\S+)} $line -> name]} {
            if {[llength $current]} {
                error "line [lindex $current 1]: subcell '[lindex $current 0]' has no transform"
            }
            set current [list $name $number]
        } elseif {[regexp {^transform } $line] && [llength $current]} {
            if {![regexp "^transform ($int) ($int) ($int) ($int) ($int) ($int)$" $line -> a b c d e f]} {
                error "line $number: '$line' is not a transform"
            }
            lappend uses [concat $current [list $a $b $c $d $e $f]]
            set current {}
        }
    }
    if {[llength $current]} {
        error "line [lindex $current 1]: subcell '[lindex $current 0]' has no transform"
    }
    return $uses
}

proc ::sites::cut_types {} {
    variable cutRules
    set types {}
    foreach {name lower upper amps border size spacing large wide} $cutRules {
        lappend types $name
    }
    return $types
}

# Touching tiles of one type, as lists of {rect line}. Tiles that meet only
# at a corner stay apart.
proc ::sites::regions {tiles} {
    set tiles [lsort -integer -index {0 0} $tiles]
    set count [llength $tiles]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $tiles $i 0] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $tiles $j 0] bx1 by1 bx2 by2
            if {$bx1 > $ax2} {
                break
            }
            set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$dx < 0 || $dy < 0 || ($dx == 0 && $dy == 0)} {
                continue
            }
            set a [find_root parent $i]
            set b [find_root parent $j]
            set parent($a) $b
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find_root parent $i] [lindex $tiles $i]
    }
    dict values $groups
}

proc ::sites::find_root {parentName i} {
    upvar 1 $parentName parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

# first edges of the cuts along one side of a region
proc ::sites::cut_starts {low high border size spacing} {
    set innerLow  [expr {$low + $border}]
    set innerHigh [expr {$high - $border}]
    set pitch [expr {$size + $spacing}]
    set count [expr {($innerHigh - $innerLow + $spacing) / $pitch}]
    if {$count <= 0} {
        return {}
    }
    set span  [expr {$count * $size + ($count - 1) * $spacing}]
    set start [expr {$innerLow + ($innerHigh - $innerLow - $span) / 2}]
    set starts {}
    for {set k 0} {$k < $count} {incr k} {
        lappend starts [expr {$start + $k * $pitch}]
    }
    return $starts
}

# cut squares of one rectangular region
proc ::sites::region_cuts {type box} {
    set rule [cut_rule $type]
    lassign $box x1 y1 x2 y2
    set spacing [dict get $rule spacing]
    if {$x2 - $x1 > [dict get $rule large] && $y2 - $y1 > [dict get $rule large]} {
        set spacing [dict get $rule wide]
    }
    set size   [dict get $rule size]
    set border [dict get $rule border]
    set cuts {}
    foreach y [cut_starts $y1 $y2 $border $size $spacing] {
        foreach x [cut_starts $x1 $x2 $border $size $spacing] {
            lappend cuts [list $x $y [expr {$x + $size}] [expr {$y + $size}]]
        }
    }
    return $cuts
}

# type -> cut squares of a layout and its subcells, in the layout's own
# coordinates in units. Magic's GDS output makes the cuts of each cell from
# that cell's own paint, so a subcell's areas are not merged with the parent's.
proc ::sites::layout_cuts {path {depth 0}} {
    if {$depth > 8} {
        error "subcells nest deeper than 8 levels at $path"
    }
    set text [::tracks::read_text $path]
    check_mag_text $text
    set layout [::tracks::mag_parse $text]
    set scale  [dict get $layout scale]

    # tiles of each cut type
    set tiles [dict create]
    foreach type [cut_types] {
        dict set tiles $type {}
    }
    foreach entry [dict get $layout paint] {
        lassign $entry type rect line
        if {![dict exists $tiles $type]} {
            continue
        }
        dict lappend tiles $type [list [lmap value $rect {expr {2 * $value}}] $line]
    }

    # regions and their cuts
    set cuts [dict create]
    dict for {type list} $tiles {
        dict set cuts $type {}
        foreach region [regions $list] {
            set rects [lmap tile $region {lindex $tile 0}]
            set bound [lindex $rects 0]
            foreach rect $rects {
                lassign $rect rx1 ry1 rx2 ry2
                lassign $bound bx1 by1 bx2 by2
                set bound [list [expr {min($bx1, $rx1)}] [expr {min($by1, $ry1)}] \
                                [expr {max($bx2, $rx2)}] [expr {max($by2, $ry2)}]]
            }
            if {[::tracks::first_gap $rects $bound] ne {}} {
                set lines [lsort -integer [lmap tile $region {lindex $tile 1}]]
                error "line [lindex $lines 0]: the $type area within [rect_text $bound] is\
                    not a rectangle, so its cuts cannot be counted"
            }
            dict lappend cuts $type {*}[region_cuts $type $bound]
        }
    }

    # subcells, read from the layout's own folder
    foreach use [mag_uses $text] {
        lassign $use name line a b c d e f
        set child [file join [file dirname $path] $name.mag]
        if {[catch {layout_cuts $child [expr {$depth + 1}]} found]} {
            error "line $line: subcell $name: $found"
        }
        set dx [expr {2 * $c * $scale}]
        set dy [expr {2 * $f * $scale}]
        dict for {type squares} $found {
            foreach square $squares {
                lassign $square x1 y1 x2 y2
                dict lappend cuts $type [::tracks::normalise \
                    [expr {$a * $x1 + $b * $y1 + $dx}] [expr {$d * $x1 + $e * $y1 + $dy}] \
                    [expr {$a * $x2 + $b * $y2 + $dx}] [expr {$d * $x2 + $e * $y2 + $dy}]]
            }
        }
    }
    return $cuts
}

# type -> cut squares, in the placed frame of a cell WIDTH by HEIGHT units
proc ::sites::read_layout {path width height} {
    set text [::tracks::read_text $path]
    set layout [::tracks::mag_parse $text]
    set scale  [dict get $layout scale]

    # outline
    if {![dict exists $layout properties FIXED_BBOX]} {
        error "no FIXED_BBOX property"
    }
    set box [dict get $layout properties FIXED_BBOX]
    if {[llength $box] != 4 || ![regexp {^-?[0-9]+( -?[0-9]+){3}$} [join $box]]} {
        error "FIXED_BBOX '$box' is not four integers"
    }
    lassign [::tracks::normalise {*}[lmap v $box {expr {2 * $v * $scale}}]] x0 y0 x1 y1
    if {$x1 - $x0 != $width || $y1 - $y0 != $height} {
        error "FIXED_BBOX is [um [expr {$x1 - $x0}]] by [um [expr {$y1 - $y0}]] um,\
            the LEF SIZE [um $width] by [um $height] um"
    }

    # cuts moved to the placed frame
    set cuts [dict create]
    dict for {type squares} [layout_cuts $path] {
        dict set cuts $type [lmap square $squares {
            lassign $square sx1 sy1 sx2 sy2
            list [expr {$sx1 - $x0}] [expr {$sy1 - $y0}] [expr {$sx2 - $x0}] [expr {$sy2 - $y0}]
        }]
    }
    return $cuts
}

# ==============================================================================
# Tables
# ==============================================================================

proc ::sites::read_currents {path} {
    ::block_checks::read_currents $path
}

proc ::sites::current {table master pin} {
    if {![dict exists $table $master $pin]} {
        return ""
    }
    lindex [dict get $table $master $pin] 0
}

# Site rows of the "Strap sites" table, each {cell rail x line}
proc ::sites::read_doc {path} {
    variable railNames
    set lines [::block_checks::read_lines $path]
    set name  [file tail $path]
    set count [llength $lines]

    # heading
    set start -1
    for {set i 0} {$i < $count - 1} {incr i} {
        set title [string trim [lindex $lines $i]]
        set under [string trim [lindex $lines [expr {$i + 1}]]]
        if {[regexp {^([0-9]+(\.[0-9]+)* )?Strap sites$} $title]
            && [regexp {^([-=~^"'`#*+:.])\1*$} $under]
            && [string length $under] >= [string length $title]} {
            set start [expr {$i + 2}]
            break
        }
    }
    if {$start < 0} {
        error "$name has no 'Strap sites' heading"
    }

    # borders of the simple table
    set borders {}
    for {set i $start} {$i < $count && [llength $borders] < 3} {incr i} {
        set line [string trimright [lindex $lines $i]]
        if {[regexp {^=+( +=+)+$} $line]} {
            if {[llength $borders]
                && $line ne [string trimright [lindex $lines [lindex $borders 0]]]} {
                error "$name line [expr {$i + 1}]: the border does not match the table's first"
            }
            lappend borders $i
        } elseif {![llength $borders] && [regexp {^([-=~^"'`#*+:.])\1{2,}$} $line]} {
            error "$name has no table under 'Strap sites'"
        }
    }
    if {[llength $borders] < 3} {
        error "$name has no complete table under 'Strap sites'"
    }
    lassign $borders top middle bottom
    set spans [regexp -all -indices -inline {=+} [lindex $lines $top]]
    if {[llength $spans] != 3} {
        error "$name line [expr {$top + 1}]: the table has [llength $spans] columns, not 3"
    }
    if {$middle != $top + 2} {
        error "$name line [expr {$top + 2}]: the header is not one line"
    }
    set header [table_cells [lindex $lines [expr {$top + 1}]] $spans "$name line [expr {$top + 2}]"]
    if {$header ne {cell rail {x (um)}}} {
        error "$name line [expr {$top + 2}]: the columns are not 'cell', 'rail' and 'x (um)'"
    }

    # rows
    set rows {}
    set seen [dict create]
    for {set i [expr {$middle + 1}]} {$i < $bottom} {incr i} {
        set line  [lindex $lines $i]
        set where "$name line [expr {$i + 1}]"
        if {[string trim $line] eq ""} {
            continue
        }
        lassign [table_cells $line $spans $where] cell railName x
        if {$cell eq ""} {
            error "$where: a row that continues the one above cannot be read"
        }
        set rail ""
        dict for {key text} $railNames {
            if {$text eq $railName} {
                set rail $key
            }
        }
        if {$rail eq ""} {
            error "$where: rail '$railName' is not VDD, VSS lower or VSS upper"
        }
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $x]} {
            error "$where: x '$x' is not a number"
        }
        set x [units $x]
        if {[dict exists $seen [list $cell $rail $x]]} {
            error "$where: $cell $railName [um $x] is listed twice"
        }
        dict set seen [list $cell $rail $x] 1
        lappend rows [list $cell $rail $x [expr {$i + 1}]]
    }
    if {![llength $rows]} {
        error "$name: the 'Strap sites' table holds no rows"
    }
    return $rows
}

# cells of one table line, the last running to its end
proc ::sites::table_cells {line spans where} {
    set cells {}
    foreach span $spans next [lrange $spans 1 end] {
        lassign $span from to
        if {$next eq ""} {
            lappend cells [string trim [string range $line $from end]]
            break
        }
        set gap [string range $line [expr {$to + 1}] [expr {[lindex $next 0] - 1}]]
        if {[string trim $gap] ne ""} {
            error "$where: text between the columns"
        }
        lappend cells [string trim [string range $line $from $to]]
    }
    if {[string trim [string range $line 0 [expr {[lindex $spans 0 0] - 1}]]] ne ""} {
        error "$where: text before the first column"
    }
    return $cells
}

# ==============================================================================
# Judgements
# ==============================================================================

proc ::sites::item {cell name state text} {
    variable keyPrefix
    dict create key "$keyPrefix:$cell:$name" state $state text $text
}

proc ::sites::broken {cell name reason} {
    item $cell $name broken "cannot run: $reason"
}

proc ::sites::verdict {pass} {
    expr {$pass ? "pass" : "fail"}
}

proc ::sites::rail_row {rail} {
    variable rails
    foreach {name pin b1 b2 s1 s2} $rails {
        if {$name eq $rail} {
            return [list $pin [units $b1] [units $b2] [units $s1] [units $s2]]
        }
    }
    error "no rail $rail"
}

proc ::sites::rail_label {rail} {
    variable railNames
    dict get $railNames $rail
}

# sites of a cell, each a dict, in order of x
proc ::sites::find_sites {cell} {
    variable rails
    variable siteLayer
    variable siteWidth
    set half  [expr {[units $siteWidth] / 2}]
    set found [dict create]
    foreach shape [dict get $cell shapes] {
        lassign $shape owner layer rect line
        lassign $rect x1 y1 x2 y2
        if {$layer ne $siteLayer || [lindex $owner 0] ne "PIN"
            || $x2 - $x1 < [units $siteWidth]} {
            continue
        }
        foreach {rail pin b1 b2 s1 s2} $rails {
            if {$owner ne "PIN $pin"} {
                continue
            }
            set band [list $x1 [units $b1] $x2 [units $b2]]
            if {![::tracks::overlaps $rect $band]} {
                continue
            }
            set centre [expr {($x1 + $x2) / 2}]
            set key [list $rail $centre]
            if {![dict exists $found $key]} {
                dict set found $key [dict create rail $rail pin $pin x $centre \
                    column [list [expr {$centre - $half}] [expr {$centre + $half}]] \
                    rect $rect line $line]
            }
        }
    }
    set sites [dict values $found]
    lsort -command {apply {{a b} {
        set order [expr {[dict get $a x] - [dict get $b x]}]
        if {$order == 0} {
            set order [string compare [dict get $a rail] [dict get $b rail]]
        }
        return $order
    }}} $sites
}

# Supply pieces of a cell, each a dict, in order of x. A piece's pad is its
# pin's largest Metal5 RECT, its column the pad's x extent and its rows the
# pad's y extent.
proc ::sites::find_pieces {cell} {
    variable supplyPins
    variable siteLayer
    variable pieceRails
    set pieces {}
    dict for {pin use} [dict get $cell uses] {
        if {$pin in $supplyPins || ![dict exists $pieceRails $use]} {
            continue
        }
        set pad  ""
        set area -1
        foreach shape [dict get $cell shapes] {
            lassign $shape owner layer rect line
            if {$owner ne "PIN $pin" || $layer ne $siteLayer} {
                continue
            }
            lassign $rect x1 y1 x2 y2
            set size [expr {($x2 - $x1) * ($y2 - $y1)}]
            if {$size > $area} {
                set pad  [list $rect $line]
                set area $size
            }
        }
        if {$pad eq ""} {
            continue
        }
        lassign $pad rect line
        lassign $rect x1 y1 x2 y2
        lappend pieces [dict create pin $pin rail [dict get $pieceRails $use] \
            x [expr {($x1 + $x2) / 2}] column [list $x1 $x2] rows [list $y1 $y2] \
            rect $rect line $line]
    }
    lsort -command {apply {{a b} {expr {[dict get $a x] - [dict get $b x]}}}} $pieces
}

# centres of the rows of cuts that fit in a span, centred in it, in um
proc ::sites::rows {low high cut pitch inset} {
    set room [expr {$high - $low - 2 * $inset - $cut}]
    if {$room < -1e-9} {
        return {}
    }
    set count [expr {int(floor($room / $pitch + 1e-9)) + 1}]
    set first [expr {($low + $high) / 2.0 - ($count - 1) * $pitch / 2.0}]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [expr {$first + $k * $pitch}]
    }
    return $centres
}

# centres of the TopVia1 rows on a pad from y LOW to HIGH, in um
proc ::sites::top_rows {low high} {
    variable topCut
    variable topPitch
    variable topInset
    rows $low $high $topCut $topPitch $topInset
}

# other nets' Metal2 to Metal5 over a piece's column and rows
proc ::sites::piece_intruders {cell piece} {
    variable padLayers
    lassign [dict get $piece column] c1 c2
    lassign [dict get $piece rows] r1 r2
    set box [list $c1 $r1 $c2 $r2]
    set found {}
    foreach shape [dict get $cell shapes] {
        lassign $shape owner layer rect line
        if {$layer in $padLayers && $owner ne "PIN [dict get $piece pin]"
            && [::tracks::overlaps $rect $box]} {
            lappend found "$owner $layer RECT [rect_text $rect] (line $line)"
        }
    }
    return $found
}

# Via1 cuts within a piece's column, over the cell's height, on the Metal1
# of its rail's pin
proc ::sites::piece_rail_cuts {cell cuts piece} {
    lassign [dict get $piece column] c1 c2
    set region [list $c1 0 $c2 [dict get $cell height]]
    set rail [shapes_of [pin_shapes $cell] [dict get $piece rail] Metal1]
    set found {}
    foreach cut [dict get $cuts via1] {
        if {[::tracks::inside $cut $region] && [covered $rail $cut]} {
            lappend found $cut
        }
    }
    return $found
}

# cut counts of Via2 to Via4 in a piece's column and rows
proc ::sites::piece_counts {cell cuts piece} {
    variable pieceCuts
    lassign [dict get $piece column] c1 c2
    lassign [dict get $piece rows] r1 r2
    region_counts $cell $cuts [dict get $piece pin] [list $c1 $r1 $c2 $r2] $pieceCuts
}

# cuts of each type within a region that both metals of a pin cover
proc ::sites::region_counts {cell cuts pin region types} {
    set shapes [pin_shapes $cell]
    set counts {}
    foreach type $types {
        set rule  [cut_rule $type]
        set lower [shapes_of $shapes $pin [dict get $rule lower]]
        set upper [shapes_of $shapes $pin [dict get $rule upper]]
        set count 0
        foreach cut [dict get $cuts $type] {
            if {[::tracks::inside $cut $region] && [covered $lower $cut] && [covered $upper $cut]} {
                incr count
            }
        }
        lappend counts $count
    }
    return $counts
}

# number of TopVia1 cuts that the block draws on a piece's pad
proc ::sites::piece_top_count {piece} {
    lassign [dict get $piece rows] r1 r2
    llength [top_rows [expr {double($r1) / $::sites::unitsPerMicron}] \
                      [expr {double($r2) / $::sites::unitsPerMicron}]]
}

# other nets' shapes over a site's column and band
proc ::sites::intruders {cell site} {
    variable padLayers
    lassign [rail_row [dict get $site rail]] pin b1 b2
    lassign [dict get $site column] c1 c2
    set box [list $c1 $b1 $c2 $b2]
    set found {}
    foreach shape [dict get $cell shapes] {
        lassign $shape owner layer rect line
        if {$layer in $padLayers && $owner ne "PIN $pin" && [::tracks::overlaps $rect $box]} {
            lappend found "$owner $layer RECT [rect_text $rect] (line $line)"
        }
    }
    return $found
}

# cut counts of Via1 to Via4 in a site's stack
proc ::sites::site_counts {cell cuts site} {
    variable stackCuts
    lassign [rail_row [dict get $site rail]] pin b1 b2 s1 s2
    lassign [dict get $site column] c1 c2
    region_counts $cell $cuts $pin [list $c1 $s1 $c2 $s2] $stackCuts
}

proc ::sites::site_text {site} {
    format "%s x %s" [dict get $site rail] [um [dict get $site x]]
}

# Items of one cell's sites. USED gathers the doc rows that found a site.
proc ::sites::site_items {name cell sites docRows docError usedName} {
    upvar 1 $usedName used
    set items {}
    foreach site $sites {
        set rail  [dict get $site rail]
        set x     [dict get $site x]
        set label "site_${rail}_x[key_x $x]"
        set where [format "%s site x %s (Metal5 RECT %s, line %d)" [rail_label $rail] \
                       [um $x] [rect_text [dict get $site rect]] [dict get $site line]]
        if {$docError ne ""} {
            lappend items [broken $name $label "$where, the doc table cannot be read"]
            continue
        }

        # nearest row within 0.005 um
        set match ""
        set best  ""
        foreach row $docRows {
            lassign $row rowCell rowRail rowX line
            set distance [expr {abs($rowX - $x)}]
            if {$rowCell eq $name && $rowRail eq $rail && $distance <= [units 0.005]
                && ![dict exists $used $row] && ($best eq "" || $distance < $best)} {
                set match $row
                set best  $distance
            }
        }

        set problems {}
        set others [intruders $cell $site]
        if {[llength $others]} {
            lappend problems "other nets over the column: [join $others {, }]"
        }
        if {$match eq ""} {
            lappend problems "no row in the doc table"
        } else {
            dict set used $match 1
        }
        lassign [dict get $site column] c1 c2
        lassign [rail_row $rail] pin b1 b2
        set text "$where, column [um $c1] to [um $c2] over y [um $b1] to [um $b2]"
        if {[llength $problems]} {
            append text ": [join $problems {, }]"
        } else {
            append text ", clear of other nets, doc row line [lindex $match 3]"
        }
        lappend items [item $name $label [verdict [expr {![llength $problems]}]] $text]
    }
    return $items
}

# doc rows that found no site
proc ::sites::row_items {cells docRows used} {
    set items {}
    foreach row $docRows {
        if {[dict exists $used $row]} {
            continue
        }
        lassign $row rowCell rowRail rowX line
        set label "site_${rowRail}_x[key_x $rowX]"
        set text  "doc row line $line, [rail_label $rowRail] x [um $rowX]"
        if {![dict exists $cells $rowCell]} {
            lappend items [broken $rowCell $label "$text, no LEF of $rowCell was read"]
        } else {
            lappend items [item $rowCell $label fail "$text: no such site in the LEF"]
        }
    }
    return $items
}

proc ::sites::vdd_site_item {name sites} {
    variable siteWidth
    set xs {}
    foreach site $sites {
        if {[dict get $site rail] eq "vdd"} {
            lappend xs [um [dict get $site x]]
        }
    }
    if {[llength $xs]} {
        set plural [expr {[llength $xs] == 1 ? "" : "s"}]
        return [item $name vdd_site pass "[llength $xs] VDD site$plural, x [join $xs {, }]"]
    }
    lassign [rail_row vdd] pin b1 b2
    item $name vdd_site fail "no VDD site: no Metal5 RECT of PIN VDD at least\
        [format %.2f $siteWidth] um wide over y [um $b1] to [um $b2]"
}

# Items of one cell's supply pieces: the column, the rail, the cuts of the
# stack and the TopVia1 rows at the piece's ff current
proc ::sites::piece_items {name cell pieces sites cuts cutsError ff ffError} {
    variable siteWidth
    variable strapReach
    variable pieceCuts
    variable topAmps
    set items {}
    foreach piece $pieces {
        set pin   [dict get $piece pin]
        set label "piece_$pin"
        lassign [dict get $piece column] c1 c2
        lassign [dict get $piece rows] r1 r2
        set where [format "piece %s (Metal5 RECT %s, line %d), column %s to %s over y %s to %s" \
                       $pin [rect_text [dict get $piece rect]] [dict get $piece line] \
                       [um $c1] [um $c2] [um $r1] [um $r2]]

        # column
        set problems {}
        if {$c2 - $c1 < [units $siteWidth]} {
            lappend problems [format "narrower than %.2f um" $siteWidth]
        }
        set others [piece_intruders $cell $piece]
        if {[llength $others]} {
            lappend problems "other nets over the column: [join $others {, }]"
        }
        set nearest ""
        set straps {}
        foreach site $sites {
            lappend straps [list [dict get $site x] "[rail_label [dict get $site rail]] site x\
                [um [dict get $site x]]"]
        }
        foreach other $pieces {
            if {[dict get $other pin] ne $pin} {
                lappend straps [list [dict get $other x] "piece [dict get $other pin]"]
            }
        }
        foreach strap $straps {
            lassign $strap x text
            set distance [expr {abs($x - [dict get $piece x])}]
            if {$distance < [units $strapReach]} {
                lappend problems [format "%s um from the strap of the %s, under the %.2f um\
                    between two straps" [um $distance] $text $strapReach]
            }
            if {$nearest eq "" || $distance < [lindex $nearest 0]} {
                set nearest [list $distance $text]
            }
        }
        set text $where
        if {[llength $problems]} {
            append text ": [join $problems {, }]"
        } else {
            append text ", clear of other nets"
            if {$nearest ne ""} {
                append text ", [um [lindex $nearest 0]] um from the strap of the [lindex $nearest 1]"
            }
        }
        lappend items [item $name $label [verdict [expr {![llength $problems]}]] $text]

        # rail
        set rail [dict get $piece rail]
        if {$cutsError ne ""} {
            lappend items [broken $name ${label}_via1 "the layout cannot be read"]
        } else {
            set onRail [piece_rail_cuts $cell $cuts $piece]
            if {[llength $onRail]} {
                lappend items [item $name ${label}_via1 fail [format \
                    "%d Via1 cuts within the column onto PIN %s Metal1, the first at %s" \
                    [llength $onRail] $rail [rect_text [lindex $onRail 0]]]]
            } else {
                lappend items [item $name ${label}_via1 pass \
                    "no Via1 cut within the column onto PIN $rail Metal1"]
            }
        }

        # current
        set amps ""
        if {$ffError ne ""} {
            set reason "the ff current table cannot be read"
        } else {
            set amps [current $ff $name $pin]
            set reason "no row of $name $pin in the ff current table"
        }
        if {$amps eq ""} {
            lappend items [broken $name ${label}_cuts $reason]
            lappend items [broken $name ${label}_topvia1 $reason]
            continue
        }

        # Via2 to Via4
        if {$cutsError ne ""} {
            lappend items [broken $name ${label}_cuts "the layout cannot be read"]
        } else {
            set counts [piece_counts $cell $cuts $piece]
            set capacity ""
            foreach type $pieceCuts n $counts {
                set carried [expr {$n * [dict get [cut_rule $type] amps]}]
                if {$capacity eq "" || $carried < $capacity} {
                    set capacity $carried
                }
            }
            lappend items [item $name ${label}_cuts \
                [verdict [::block_checks::within $amps $capacity]] [format \
                "%s %.3f mA at ff, capacity %.3f mA at 0.4 mA a cut (cuts %s (Via2 to Via4),\
                 least %d)" $pin $amps $capacity [join $counts { }] \
                [tcl::mathfunc::min {*}$counts]]]
        }

        # TopVia1
        set rows [piece_top_count $piece]
        set capacity [expr {$rows * $topAmps}]
        lappend items [item $name ${label}_topvia1 [verdict [::block_checks::within $amps $capacity]] \
            [format "%s %.3f mA at ff, capacity %.3f mA at %.1f mA a cut (%d TopVia1 rows on the\
                pad, y %s to %s)" $pin $amps $capacity $topAmps $rows [um $r1] [um $r2]]]
    }
    return $items
}

# capacity and drop of one supply pin's sites
proc ::sites::supply_items {name cell sites cuts cutsError ff tt ffError ttError} {
    variable railLimit
    variable cutOhms
    variable dropLimit
    variable stackCuts
    set items {}
    foreach pin {VDD VSS} {
        set label "[string tolower $pin]_capacity"
        if {$ffError ne ""} {
            lappend items [broken $name $label "the ff current table cannot be read"]
            continue
        }
        set amps [current $ff $name $pin]
        if {$amps eq ""} {
            lappend items [broken $name $label "no row of $name $pin in the ff current table"]
            continue
        }
        if {$cutsError ne "" && $amps <= $railLimit} {
            lappend items [item $name $label pass [format \
                "%s %.3f mA at ff, not over the rail's %.2f mA (stacks not counted, the layout\
                 cannot be read)" $pin $amps $railLimit]]
            continue
        }
        if {$cutsError ne ""} {
            lappend items [broken $name $label "the layout cannot be read"]
            if {$pin eq "VSS"} {
                lappend items [broken $name vss_drop "the layout cannot be read"]
            }
            continue
        }

        # stacks of the pin's sites
        set capacity 0.0
        set conductance 0.0
        set parts {}
        set count 0
        foreach site $sites {
            if {[dict get $site pin] ne $pin} {
                continue
            }
            incr count
            set counts [site_counts $cell $cuts $site]
            set least  [tcl::mathfunc::min {*}$counts]
            set carried {}
            foreach type $stackCuts n $counts {
                lappend carried [expr {$n * [dict get [cut_rule $type] amps]}]
            }
            set capacity [expr {$capacity + [tcl::mathfunc::min {*}$carried]}]
            if {$least > 0} {
                set ohms 0.0
                foreach n $counts {
                    set ohms [expr {$ohms + $cutOhms / $n}]
                }
                set conductance [expr {$conductance + 1.0 / $ohms}]
            }
            lappend parts "[site_text $site] cuts [join $counts { }] (Via1 to Via4), least $least"
        }
        set stacks [expr {$count ? [join $parts {, }] : "no $pin site"}]

        if {$amps <= $railLimit} {
            lappend items [item $name $label pass [format \
                "%s %.3f mA at ff, not over the rail's %.2f mA, capacity %.3f mA (%s)" \
                $pin $amps $railLimit $capacity $stacks]]
            continue
        }
        lappend items [item $name $label [verdict [::block_checks::within $amps $capacity]] \
            [format "%s %.3f mA at ff, capacity %.3f mA at 0.4 mA a cut (%s)" \
                 $pin $amps $capacity $stacks]]

        # drop of the VSS stacks at tt
        if {$pin ne "VSS"} {
            continue
        }
        if {$ttError ne ""} {
            lappend items [broken $name vss_drop "the tt current table cannot be read"]
            continue
        }
        set typical [current $tt $name VSS]
        if {$typical eq ""} {
            lappend items [broken $name vss_drop "no row of $name VSS in the tt current table"]
            continue
        }
        set scope "Via1 to Via4 of the cell's stacks only,\
            the rails, TopVia1 and the grid are the block's"
        if {$conductance <= 0} {
            lappend items [item $name vss_drop fail [format \
                "VSS %.3f mA at tt, no VSS site with a cut on every layer, limit %.1f mV (%s)" \
                $typical $dropLimit $scope]]
            continue
        }
        set ohms [expr {1.0 / $conductance}]
        set drop [expr {$typical * $ohms}]
        lappend items [item $name vss_drop [verdict [::block_checks::within $drop $dropLimit]] \
            [format "VSS %.3f mA at tt x %.3f ohm of %d site%s in parallel = %.3f mV,\
                limit %.1f mV (%s)" $typical $ohms $count [expr {$count == 1 ? "" : "s"}] \
                $drop $dropLimit $scope]]
    }
    return $items
}

# capacity and rule of a line RECT of WIDTH units on LAYER, a capacity of ""
# when the line is narrower than the kit allows, and "" for a layer with no limit
proc ::sites::line_capacity {layer width} {
    variable lineLimits
    variable unitsPerMicron
    foreach {name least narrowTo narrow perMicron} $lineLimits {
        if {$name ne $layer} {
            continue
        }
        set microns [expr {double($width) / $unitsPerMicron}]
        if {$width < [units $least]} {
            return [list "" "narrower than $least um"]
        }
        if {$width <= [units $narrowTo]} {
            return [list $narrow "$narrow mA in all up to $narrowTo um"]
        }
        return [list [expr {$perMicron * $microns}] "$perMicron mA per um"]
    }
    return ""
}

proc ::sites::pin_items {name cell cuts cutsError ff pins} {
    variable metals
    set items {}
    set shapes [pin_shapes $cell]
    foreach pin $pins {
        set label "pin_$pin"
        set amps  [current $ff $name $pin]
        if {$amps eq ""} {
            lappend items [broken $name $label "no row of $name $pin in the ff current table"]
            continue
        }
        if {$pin ni [dict get $cell pins]} {
            lappend items [broken $name $label "MACRO $name has no PIN $pin"]
            continue
        }

        # access shape, the largest RECT on the highest metal
        set top ""
        foreach layer $metals {
            if {[shapes_of $shapes $pin $layer] ne {}} {
                set top $layer
            }
        }
        if {$top eq ""} {
            lappend items [item $name $label fail "PIN $pin has no metal RECT"]
            continue
        }
        set largest ""
        set area -1
        foreach rect [shapes_of $shapes $pin $top] {
            lassign $rect x1 y1 x2 y2
            set size [expr {($x2 - $x1) * ($y2 - $y1)}]
            if {$size > $area} {
                set largest $rect
                set area $size
            }
        }
        lassign $largest x1 y1 x2 y2
        set width [expr {min($x2 - $x1, $y2 - $y1)}]
        set limit [line_capacity $top $width]
        if {$limit eq ""} {
            lappend items [item $name $label fail "PIN $pin access shape on $top, which has no\
                current limit here"]
        } else {
            lassign $limit capacity rule
            set where [format "PIN %s %s RECT %s, %s um wide" \
                           $pin $top [rect_text $largest] [um $width]]
            if {$capacity eq ""} {
                lappend items [item $name $label fail \
                    [format "%s: %s, %.3f mA at ff" $where $rule $amps]]
            } else {
                set pass [::block_checks::within $amps $capacity]
                lappend items [item $name $label [verdict $pass] \
                    [format "%s: capacity %.3f mA (%s), %.3f mA at ff" \
                         $where $capacity $rule $amps]]
            }
        }

        # cuts between the pin's own layers
        foreach type [cut_types] {
            set rule  [cut_rule $type]
            set lower [shapes_of $shapes $pin [dict get $rule lower]]
            set upper [shapes_of $shapes $pin [dict get $rule upper]]
            if {$lower eq {} || $upper eq {}} {
                continue
            }
            set cutLabel "${label}_$type"
            if {$cutsError ne ""} {
                lappend items [broken $name $cutLabel "the layout cannot be read"]
                continue
            }
            set count 0
            foreach cut [dict get $cuts $type] {
                if {[covered $lower $cut] && [covered $upper $cut]} {
                    incr count
                }
            }
            set amount [dict get $rule amps]
            set capacity [expr {$count * $amount}]
            lappend items [item $name $cutLabel [verdict [::block_checks::within $amps $capacity]] \
                [format "PIN %s %s between %s and %s: %d cuts, capacity %.3f mA at %.1f mA a cut,\
                    %.3f mA at ff" $pin $type [dict get $rule lower] [dict get $rule upper] \
                     $count $capacity $amount $amps]]
        }
    }
    return $items
}

# line pins of a cell: the ff table's other pins and the known ones, less
# the cell's supply pieces
proc ::sites::line_pins {name ff {pieces {}}} {
    variable linePins
    variable supplyPins
    set pins {}
    if {[dict exists $linePins $name]} {
        set pins [dict get $linePins $name]
    }
    if {$ff ne "" && [dict exists $ff $name]} {
        foreach pin [dict keys [dict get $ff $name]] {
            if {$pin ni $supplyPins && $pin ni $pieces && $pin ni $pins} {
                lappend pins $pin
            }
        }
    }
    return $pins
}

# ==============================================================================
# Run
# ==============================================================================

# a current table, its error and its input item
proc ::sites::current_input {label path} {
    if {[catch {read_currents $path} table]} {
        set message [string map [list "there is no file $path" "no such file"] $table]
        return [list "" $message [broken input $label "$path: $message"]]
    }
    set rows 0
    dict for {master pins} $table {
        incr rows [dict size $pins]
    }
    list $table "" [item input $label pass "$path, $rows rows"]
}

proc ::sites::collect {lefPaths options} {
    set items {}

    # tables
    lassign [current_input currents_ff [dict get $options ff]] ff ffError entry
    lappend items $entry
    lassign [current_input currents_tt [dict get $options tt]] tt ttError entry
    lappend items $entry
    set docPath  [dict get $options doc]
    set docError ""
    set docRows  {}
    if {[catch {read_doc $docPath} docRows]} {
        set docError $docRows
        set docRows {}
        lappend items [broken input doc_table "$docPath: $docError"]
    } else {
        lappend items [item input doc_table pass \
            "$docPath, [llength $docRows] rows under 'Strap sites'"]
    }

    # LEF
    set cells [dict create]
    set files [dict create]
    foreach path $lefPaths {
        set root [file rootname [file tail $path]]
        if {[catch {read_lef $path} macros]} {
            lappend items [broken $root lef "$path: $macros"]
            continue
        }
        foreach cell $macros {
            set name [dict get $cell name]
            if {[dict exists $cells $name]} {
                lappend items [broken $name lef \
                    "$path: MACRO $name is also in [dict get $files $name]"]
                continue
            }
            dict set cells $name $cell
            dict set files $name $path
            lappend items [item $name lef pass [format "%s, MACRO %s, %s by %s um" $path $name \
                [um [dict get $cell width]] [um [dict get $cell height]]]]
        }
    }

    # each cell's sites, supplies and lines
    set used [dict create]
    dict for {name cell} $cells {
        set sites [find_sites $cell]
        lappend items {*}[site_items $name $cell $sites $docRows $docError used]

        set magDir [dict get $options mag]
        if {$magDir eq ""} {
            set parent [file dirname [file dirname [dict get $files $name]]]
            set magDir [expr {$parent eq "." ? "mag" : [file join $parent mag]}]
        }
        set magPath [file join $magDir $name.mag]
        set cutsError ""
        if {[catch {read_layout $magPath [dict get $cell width] [dict get $cell height]} cuts]} {
            set cutsError $cuts
            set cuts {}
            lappend items [broken $name layout "$magPath: $cutsError"]
        } else {
            set parts {}
            dict for {type list} $cuts {
                lappend parts "[llength $list] $type"
            }
            lappend items [item $name layout pass "$magPath, cuts [join $parts {, }]"]
        }

        lappend items [vdd_site_item $name $sites]
        lappend items {*}[supply_items $name $cell $sites $cuts $cutsError \
                              $ff $tt $ffError $ttError]
        set pieces [find_pieces $cell]
        lappend items {*}[piece_items $name $cell $pieces $sites $cuts $cutsError $ff $ffError]
        set own [lmap piece $pieces {dict get $piece pin}]
        if {$ffError ne ""} {
            foreach pin [line_pins $name "" $own] {
                lappend items [broken $name pin_$pin "the ff current table cannot be read"]
            }
        } else {
            lappend items {*}[pin_items $name $cell $cuts $cutsError $ff [line_pins $name $ff $own]]
        }
    }
    lappend items {*}[row_items $cells $docRows $used]
    return $items
}

# pending rows of the form check:sites:..., each a key that may end in *
proc ::sites::pending_rows {path} {
    variable keyPrefix
    set rows {}
    foreach key [::block_checks::pending_keys $path] {
        if {[string match "$keyPrefix:*" $key]} {
            lappend rows $key
        }
    }
    return $rows
}

proc ::sites::matches {row key} {
    if {[string index $row end] eq "*"} {
        set stem [string range $row 0 end-1]
        return [string equal -length [string length $stem] $stem $key]
    }
    string equal $row $key
}

proc ::sites::run {lefPaths options} {
    set lines {}
    set pendingPath [dict get $options pending]
    set rows {}
    if {$pendingPath ne "" && [catch {pending_rows $pendingPath} rows]} {
        lappend lines "FAIL  check:sites:input:pending  cannot run: $pendingPath: $rows"
        lappend lines "SITE CHECK FAIL (the pending list cannot be read)"
        return [list 1 [join $lines \n]]
    }

    # A fault of the check itself fails the run.
    if {[catch {collect $lefPaths $options} items]} {
        lappend lines "FAIL  check:sites:input:run  cannot run: [lindex [split $items \n] 0]"
        lappend lines "SITE CHECK FAIL (the check stopped)"
        return [list 1 [join $lines \n]]
    }
    set counts [dict create pass 0 open 0 fail 0]
    set failing {}
    foreach entry $items {
        set key   [dict get $entry key]
        set state [dict get $entry state]
        set listed 0
        foreach row $rows {
            if {[matches $row $key]} {
                set listed 1
            }
        }
        set text [dict get $entry text]
        switch -- $state {
            pass {
                set word pass
            }
            fail {
                set word [expr {$listed ? "OPEN" : "FAIL"}]
                lappend failing $key
            }
            broken {
                set word FAIL
                lappend failing $key
                if {$listed} {
                    append text " (listed as pending, but a check that cannot run fails)"
                }
            }
        }
        dict incr counts [string tolower $word]
        lappend lines "$word  $key  $text"
    }

    # pending rows under which nothing fails
    set stale 0
    foreach row $rows {
        set hit 0
        foreach key $failing {
            if {[matches $row $key]} {
                set hit 1
            }
        }
        if {!$hit} {
            incr stale
            lappend lines "FAIL  $row  nothing fails under this pending row, so the row must go"
        }
    }

    set total [llength $items]
    set word PASS
    if {[dict get $counts fail] || $stale} {
        set word FAIL
    } elseif {[dict get $counts open]} {
        set word OPEN
    }
    set summary [format "SITE CHECK %s (%d items, %d pass, %d open, %d fail" $word $total \
                     [dict get $counts pass] [dict get $counts open] [dict get $counts fail]]
    if {$stale} {
        append summary ", $stale stale pending row[expr {$stale == 1 ? "" : "s"}]"
    }
    lappend lines "$summary)"
    list [expr {$word eq "FAIL"}] [join $lines \n]
}

proc ::sites::main {arguments} {
    variable root
    set options [dict create \
        ff      [file join $root flow currents_ff.txt] \
        tt      [file join $root flow currents_tt.txt] \
        doc     [file join $root doc template.rst] \
        mag     "" \
        pending ""]
    set usage "usage: check_sites.tcl ?--ff FILE? ?--tt FILE? ?--doc FILE? ?--mag DIR?\
        ?--pending FILE? LEF ..."
    set paths {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {[regexp {^--(ff|tt|doc|mag|pending)$} $argument -> option]} {
            if {![llength $arguments]} {
                puts stderr $usage
                return 1
            }
            set arguments [lassign $arguments value]
            dict set options $option $value
        } elseif {[string match -* $argument]} {
            puts stderr $usage
            return 1
        } else {
            lappend paths $argument
        }
    }
    if {![llength $paths]} {
        puts stderr $usage
        return 1
    }
    lassign [run $paths $options] status report
    puts $report
    return $status
}

if {[info exists ::argv0]
    && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::sites::main $::argv]
}
