#!/usr/bin/env tclsh
# ==============================================================================
# check_tracks.tcl  Bias-track offsets in cell LEF and Magic layouts
# ==============================================================================

namespace eval ::tracks {

    # --------------------------------------------------------------------------
    # Cell template
    # --------------------------------------------------------------------------

    # 0.005 um grid
    variable stepsPerMicron 200

    # lengths in um
    variable cellHeight     7.56
    variable siteWidth      0.48
    variable trackWidth     0.20

    # pin    centre (um)
    variable trackCentres {
        TAILB  1.26
        TAILB  6.30
        SWREF  2.10
        SWREF  5.46
    }

    variable lefLayer Metal3

    # Magic types of the metal3 plane
    variable magConducting {metal3 rmetal3 via2 via3}
    variable magPlane      {metal3 rmetal3 via2 via3 obsm3 m3fill sealvia3}
}

# ==============================================================================
# Geometry
# ==============================================================================

proc ::tracks::on_grid {microns} {
    variable stepsPerMicron
    expr {round($microns * $stepsPerMicron)}
}

proc ::tracks::microns {steps} {
    variable stepsPerMicron
    format %.3f [expr {double($steps) / $stepsPerMicron}]
}

proc ::tracks::rect_text {rect} {
    lassign $rect x1 y1 x2 y2
    return "[microns $x1] [microns $y1] [microns $x2] [microns $y2]"
}

proc ::tracks::normalise {x1 y1 x2 y2} {
    list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
         [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# track bands of a cell
proc ::tracks::bands {x0 y0 width} {
    variable trackCentres
    variable trackWidth
    set half [expr {[on_grid $trackWidth] / 2}]
    set result {}
    foreach {pin centre} $trackCentres {
        set middle [expr {$y0 + [on_grid $centre]}]
        lappend result [list $pin $x0 [expr {$middle - $half}] \
                            [expr {$x0 + $width}] [expr {$middle + $half}]]
    }
    return $result
}

proc ::tracks::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

proc ::tracks::inside {inner outer} {
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    expr {$ix1 >= $ox1 && $iy1 >= $oy1 && $ix2 <= $ox2 && $iy2 <= $oy2}
}

# first uncovered part of a box
proc ::tracks::first_gap {rects box} {
    lassign $box bx1 by1 bx2 by2

    # clip to the box
    set clipped {}
    set levels [list $by1 $by2]
    foreach rect $rects {
        if {![overlaps $rect $box]} {
            continue
        }
        lassign $rect x1 y1 x2 y2
        set piece [list [expr {max($x1, $bx1)}] [expr {max($y1, $by1)}] \
                        [expr {min($x2, $bx2)}] [expr {min($y2, $by2)}]]
        lappend clipped $piece
        lappend levels [lindex $piece 1] [lindex $piece 3]
    }
    set levels [lsort -integer -unique $levels]

    # sweep each horizontal strip
    foreach ya [lrange $levels 0 end-1] yb [lrange $levels 1 end] {
        set spans {}
        foreach piece $clipped {
            lassign $piece x1 y1 x2 y2
            if {$y1 <= $ya && $y2 >= $yb} {
                lappend spans [list $x1 $x2]
            }
        }
        set reach $bx1
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span x1 x2
            if {$x1 > $reach} {
                break
            }
            set reach [expr {max($reach, $x2)}]
        }
        if {$reach < $bx2} {
            set gapEnd $bx2
            foreach span $spans {
                if {[lindex $span 0] > $reach} {
                    set gapEnd [expr {min($gapEnd, [lindex $span 0])}]
                }
            }
            return [list $reach $ya $gapEnd $yb]
        }
    }
    return {}
}

# ==============================================================================
# Template checks shared by both views
# ==============================================================================

proc ::tracks::check_size {width height} {
    variable cellHeight
    variable siteWidth
    set problems {}
    if {$height != [on_grid $cellHeight]} {
        lappend problems "height [microns $height] is not [microns [on_grid $cellHeight]]"
    }
    if {$width <= 0 || $width % [on_grid $siteWidth] != 0} {
        lappend problems "width [microns $width] is not a multiple of\
            [microns [on_grid $siteWidth]]"
    }
    return $problems
}

proc ::tracks::check_cover {pin rects bands} {
    set problems {}
    foreach band $bands {
        if {[lindex $band 0] ne $pin} {
            continue
        }
        set box  [lrange $band 1 end]
        set gap  [first_gap $rects $box]
        if {$gap ne {}} {
            lassign $box x1 y1 x2 y2
            lappend problems "$pin track y [microns $y1]..[microns $y2] is not\
                covered at [rect_text $gap]"
        }
    }
    return $problems
}

proc ::tracks::band_text {band} {
    lassign $band pin x1 y1 x2 y2
    return "$pin track y [microns $y1]..[microns $y2]"
}

# ==============================================================================
# Input
# ==============================================================================

proc ::tracks::read_text {path} {
    if {![file isfile $path]} {
        error "no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::tracks::steps {token where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token]} {
        error "$where: '$token' is not a number"
    }
    scan $token %f value
    on_grid $value
}

# ==============================================================================
# LEF
# ==============================================================================

# LEF tokens with line numbers
proc ::tracks::lef_tokens {text} {
    set tokens {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        foreach token [regexp -all -inline {"[^"]*"|#.*|;|[^\s;]+} $line] {
            if {[string index $token 0] eq "#"} {
                break
            }
            lappend tokens [list $token $lineNumber]
        }
    }
    return $tokens
}

proc ::tracks::lef_next {} {
    variable lefTokens
    variable lefIndex
    variable lefLine
    if {$lefIndex >= [llength $lefTokens]} {
        error "line $lefLine: the file ends inside a statement or block"
    }
    lassign [lindex $lefTokens $lefIndex] token lefLine
    incr lefIndex
    return $token
}

# statement up to its closing ;
# The ; must share the keyword's line unless the statement is a list of points,
# because a truncated line would otherwise swallow the next.
proc ::tracks::lef_statement {keyword {points 0}} {
    variable lefLine
    set start $lefLine
    set words {}
    while 1 {
        set token [lef_next]
        if {$lefLine != $start && !$points} {
            error "line $start: $keyword has no closing ; on its line"
        }
        if {$token eq ";"} {
            return $words
        }
        lappend words $token
    }
}

proc ::tracks::lef_skip_block {closing} {
    while 1 {
        if {[lef_next] eq "END" && [lef_next] eq $closing} {
            return
        }
    }
}

# shapes of one PORT or OBS
proc ::tracks::lef_geometry {owner shapesName} {
    variable lefLine
    variable lefLayer
    upvar 1 $shapesName shapes
    set layer ""
    while 1 {
        set token [lef_next]
        set line  $lefLine
        switch -- $token {
            END {
                return
            }
            LAYER {
                set layer [lindex [lef_statement LAYER] 0]
            }
            RECT {
                set words [lef_statement RECT]
                if {[lindex $words 0] eq "MASK"} {
                    set words [lrange $words 2 end]
                }
                if {[llength $words] != 4} {
                    error "line $line: RECT in $owner does not hold four numbers"
                }
                if {$layer eq ""} {
                    error "line $line: RECT in $owner comes before any LAYER"
                }
                set values {}
                foreach word $words {
                    lappend values [steps $word "line $line"]
                }
                lappend shapes [list $owner $layer [normalise {*}$values] $line]
            }
            POLYGON - PATH {
                set words [lef_statement $token 1]
                if {[lindex $words 0] eq "MASK"} {
                    set words [lrange $words 2 end]
                }
                foreach word $words {
                    steps $word "line $line"
                }
                if {$layer eq $lefLayer} {
                    error "line $line: $token on $lefLayer in $owner, only RECTs\
                        can be checked"
                }
            }
            VIA - CLASS - WIDTH {
                lef_statement $token
            }
            default {
                error "line $line: '$token' is not a statement of $owner"
            }
        }
    }
}

proc ::tracks::lef_pin {name shapesName} {
    variable lefLine
    upvar 1 $shapesName shapes
    while 1 {
        set token [lef_next]
        set line  $lefLine
        switch -regexp -- $token {
            {^END$} {
                if {[set closing [lef_next]] ne $name} {
                    error "line $lefLine: END $closing inside PIN $name"
                }
                return
            }
            {^PORT$} {
                lef_geometry "PIN $name" shapes
            }
            {^(DIRECTION|USE|SHAPE|MUSTJOIN|NETEXPR|SUPPLYSENSITIVITY|GROUNDSENSITIVITY|TAPERRULE|PROPERTY|ANTENNA[A-Z]*)$} {
                lef_statement $token
            }
            default {
                error "line $line: '$token' is not a statement of PIN $name"
            }
        }
    }
}

# one MACRO as a dict
proc ::tracks::lef_macro {name} {
    variable lefLine
    set macro [dict create name $name origin {0 0} pins {} shapes {}]
    set shapes {}
    while 1 {
        set token [lef_next]
        set line  $lefLine
        switch -- $token {
            END {
                if {[set closing [lef_next]] ne $name} {
                    error "line $lefLine: END $closing inside MACRO $name"
                }
                dict set macro shapes $shapes
                return $macro
            }
            PIN {
                set pin [lef_next]
                dict lappend macro pins $pin
                lef_pin $pin shapes
            }
            OBS {
                lef_geometry OBS shapes
            }
            SIZE {
                set words [lef_statement SIZE]
                if {[llength $words] != 3 || [lindex $words 1] ne "BY"} {
                    error "line $line: SIZE is not of the form W BY H"
                }
                dict set macro size [list [steps [lindex $words 0] "line $line"] \
                                          [steps [lindex $words 2] "line $line"]]
            }
            ORIGIN {
                set words [lef_statement ORIGIN]
                if {[llength $words] != 2} {
                    error "line $line: ORIGIN does not hold two numbers"
                }
                dict set macro origin [list [steps [lindex $words 0] "line $line"] \
                                            [steps [lindex $words 1] "line $line"]]
            }
            CLASS - FOREIGN - EEQ - LEQ - SYMMETRY - SITE - SOURCE - POWER -
            PROPERTY - FIXEDMASK {
                lef_statement $token
            }
            DENSITY {
                lef_skip_block DENSITY
            }
            default {
                error "line $line: '$token' is not a statement of MACRO $name"
            }
        }
    }
}

proc ::tracks::lef_parse {text} {
    variable lefTokens [lef_tokens $text]
    variable lefIndex  0
    variable lefLine   0
    set macros {}
    while {$lefIndex < [llength $lefTokens]} {
        set token [lef_next]
        set line  $lefLine
        switch -- $token {
            MACRO {
                lappend macros [lef_macro [lef_next]]
            }
            END {
                if {[set closing [lef_next]] ne "LIBRARY"} {
                    error "line $line: END $closing outside any block"
                }
                break
            }
            VERSION - NAMESCASESENSITIVE - NOWIREEXTENSIONATPIN - BUSBITCHARS -
            DIVIDERCHAR - MANUFACTURINGGRID - USEMINSPACING - CLEARANCEMEASURE -
            FIXEDMASK {
                lef_statement $token
            }
            UNITS - PROPERTYDEFINITIONS {
                lef_skip_block $token
            }
            SITE - LAYER - VIA - VIARULE - NONDEFAULTRULE {
                lef_skip_block [lef_next]
            }
            default {
                error "line $line: '$token' is not a LEF statement"
            }
        }
    }
    if {$macros eq {}} {
        error "no MACRO"
    }
    return $macros
}

proc ::tracks::check_lef_macro {macro} {
    variable lefLayer
    set name [dict get $macro name]
    if {![dict exists $macro size]} {
        return [list "MACRO $name has no SIZE"]
    }
    lassign [dict get $macro size] width height
    set problems [check_size $width $height]
    if {$problems ne {}} {
        return $problems
    }
    set bands [bands 0 0 $width]

    # Metal3 shapes in the placed frame
    lassign [dict get $macro origin] dx dy
    set pinRects [dict create TAILB {} SWREF {}]
    set others   {}
    foreach shape [dict get $macro shapes] {
        lassign $shape owner layer rect line
        if {$layer ne $lefLayer} {
            continue
        }
        lassign $rect x1 y1 x2 y2
        set rect [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                       [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        set pin [lindex $owner 1]
        if {$owner in {"PIN TAILB" "PIN SWREF"}} {
            dict lappend pinRects $pin [list $rect $line]
        } else {
            lappend others [list $owner $rect $line]
        }
    }

    # bias pins
    foreach pin {TAILB SWREF} {
        if {$pin ni [dict get $macro pins]} {
            lappend problems "MACRO $name has no PIN $pin"
            continue
        }
        set rects {}
        foreach entry [dict get $pinRects $pin] {
            lassign $entry rect line
            lappend rects $rect
            set home 0
            foreach band $bands {
                if {[lindex $band 0] eq $pin && [inside $rect [lrange $band 1 end]]} {
                    set home 1
                }
            }
            if {!$home} {
                lappend problems "line $line: PIN $pin $lefLayer RECT [rect_text $rect]\
                    reaches outside its tracks"
            }
        }
        lappend problems {*}[check_cover $pin $rects $bands]
    }

    # other pins and obstructions
    foreach entry $others {
        lassign $entry owner rect line
        foreach band $bands {
            if {[overlaps $rect [lrange $band 1 end]]} {
                lappend problems "line $line: $owner $lefLayer RECT [rect_text $rect]\
                    overlaps the [band_text $band]"
            }
        }
    }
    return $problems
}

proc ::tracks::check_lef {path} {
    if {[catch {lef_parse [read_text $path]} macros]} {
        return [list $macros]
    }
    set problems {}
    foreach macro $macros {
        lappend problems {*}[check_lef_macro $macro]
    }
    return $problems
}

# ==============================================================================
# Magic layout
# ==============================================================================

# Magic layout as a dict
proc ::tracks::mag_parse {text} {
    set lines [split [string trimright $text \n] \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "line 1: the header does not start with 'magic'"
    }
    if {[string trim [lindex $lines 1]] ne "tech ihp-sg13g2"} {
        error "line 2: the tech line is not 'tech ihp-sg13g2'"
    }

    # Magic leaves out magscale when all geometry lies on the 0.01 um lambda grid.
    set scale 2
    set first 2
    if {[lindex [regexp -all -inline {\S+} [lindex $lines 2]] 0] eq "magscale"} {
        if {[string trim [lindex $lines 2]] ne "magscale 1 2"} {
            error "line 3: '[string trim [lindex $lines 2]]' is not 'magscale 1 2'"
        }
        set scale 1
        set first 3
    }

    set layout [dict create scale $scale paint {} labels {} properties {}]
    set section ""
    set ended   0
    set number  $first
    set int     {-?[0-9]+}
    foreach line [lrange $lines $first end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
                break
            }
            continue
        }
        set words   [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        switch -- $keyword {
            rect {
                if {![regexp "^rect ($int) ($int) ($int) ($int)$" $line -> x1 y1 x2 y2]
                    || $section eq ""} {
                    error "line $number: '$line' is not a paint rect"
                }
                dict lappend layout paint [list $section \
                    [normalise {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]] \
                    $number]
            }
            tri {
                if {$section in $::tracks::magPlane} {
                    error "line $number: a triangle on $section cannot be checked"
                }
            }
            rlabel - flabel {
                set pattern [expr {$keyword eq "rlabel"
                    ? "^rlabel (\\S+) (?:s )?($int) ($int) ($int) ($int) $int (.+)$"
                    : "^flabel (\\S+) (?:s )?($int) ($int) ($int) ($int) $int \\S+ $int $int $int $int (.+)$"}]
                if {![regexp $pattern $line -> type x1 y1 x2 y2 label]} {
                    error "line $number: '$line' is not a label"
                }
                dict lappend layout labels [list [string trim $label] $type \
                    [normalise {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]] \
                    $number]
            }
            string - double - integer - dimension {
                if {$section ne "properties" || [llength $words] < 2} {
                    error "line $number: '$line' is not a property"
                }
                dict set layout properties [lindex $words 1] [lrange $words 2 end]
            }
            label - port - use - array - timestamp - transform - box - parameters {
            }
            default {
                error "line $number: '$line' cannot be read"
            }
        }
    }
    if {!$ended} {
        error "no '<< end >>' line"
    }
    return $layout
}

proc ::tracks::check_mag {path} {
    variable magConducting
    variable magPlane
    if {[catch {mag_parse [read_text $path]} layout]} {
        return [list $layout]
    }
    set scale [dict get $layout scale]

    # outline from FIXED_BBOX
    if {![dict exists $layout properties FIXED_BBOX]} {
        return [list "no FIXED_BBOX property"]
    }
    set box [dict get $layout properties FIXED_BBOX]
    if {[llength $box] != 4 || ![regexp {^-?[0-9]+( -?[0-9]+){3}$} [join $box]]} {
        return [list "FIXED_BBOX '$box' is not four integers"]
    }
    lassign [normalise {*}[lmap v $box {expr {$v * $scale}}]] x0 y0 x1 y1
    set problems [check_size [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    if {$problems ne {}} {
        return [lmap problem $problems {string cat "FIXED_BBOX $problem"}]
    }
    set bands [bands $x0 $y0 [expr {$x1 - $x0}]]

    # metal3 plane
    set conducting {}
    foreach entry [dict get $layout paint] {
        lassign $entry type rect line
        if {$type ni $magPlane} {
            continue
        }
        if {$type in $magConducting} {
            lappend conducting $rect
        }
        foreach band $bands {
            set bandBox [lrange $band 1 end]
            if {[overlaps $rect $bandBox] && ![inside $rect $bandBox]} {
                lappend problems "line $line: $type [rect_text $rect] overlaps the\
                    [band_text $band] and reaches outside it"
            }
        }
    }
    foreach pin {TAILB SWREF} {
        lappend problems {*}[check_cover $pin $conducting $bands]
    }

    # labels on their tracks
    foreach pin {TAILB SWREF} {
        set found 0
        foreach entry [dict get $layout labels] {
            lassign $entry text type rect line
            if {$text ne $pin} {
                continue
            }
            set found 1
            set home 0
            foreach band $bands {
                if {[lindex $band 0] eq $pin && $type in $magConducting
                    && [inside $rect [lrange $band 1 end]]} {
                    set home 1
                }
            }
            if {!$home} {
                lappend problems "line $line: label $pin on $type [rect_text $rect] is\
                    not on a $pin track"
            }
        }
        if {!$found} {
            lappend problems "no $pin label"
        }
    }
    return $problems
}

# ==============================================================================
# Files
# ==============================================================================

proc ::tracks::check_file {path} {
    switch -- [file extension $path] {
        .lef    { return [check_lef $path] }
        .mag    { return [check_mag $path] }
        default { return [list "not a .lef or .mag file"] }
    }
}

proc ::tracks::main {paths} {
    if {$paths eq {}} {
        puts stderr "usage: check_tracks.tcl FILE ..."
        return 1
    }
    set status 0
    foreach path $paths {
        set problems [check_file $path]
        if {$problems eq {}} {
            puts "pass $path"
        } else {
            puts "FAIL $path: [join $problems {; }]"
            set status 1
        }
    }
    return $status
}

if {[info exists ::argv0]
    && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::tracks::main $::argv]
}
