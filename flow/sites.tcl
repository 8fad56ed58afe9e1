# ==============================================================================
# sites.tcl  Straps and stacks on the IBRIC cells' strap sites
# ==============================================================================

# Sourced by ORFS as POST_PDN_TCL, after pdngen has built the grid.

namespace eval ::ibric_sites {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # TopMetal1 strap over a site or piece, and the 1.90 um widening that
    # encloses a TopVia2 cut over the whole height of a TopMetal2 crossing
    # (per-cut patches on a ring segment leave notches under the TopMetal1
    # spacing). The least distance between the centres of two straps where
    # one is widened is the site check's.
    variable strap_width  1.64
    variable patch_width  1.90

    # The cell's own Via1 to Via4 cuts are repeated as block vias at the same
    # places, so that the grid analysis sees the stack. Their metal reaches
    # 0.05 um past the cuts along x, and along y 0.01 um below (V1.c on
    # Metal1) and 0.005 um elsewhere, inside the cell's own pads.
    # cut    cut layer  lower   upper   lower y  upper y
    variable stack {
        via1   Via1       Metal1  Metal2  0.010    0.005
        via2   Via2       Metal2  Metal3  0.005    0.005
        via3   Via3       Metal3  Metal4  0.005    0.005
        via4   Via4       Metal4  Metal5  0.005    0.005
    }
    variable along_x 0.05

    # A piece repeats only Via2 to Via4, because it never touches the rail.
    variable piece_stack {via2 via3 via4}

    # TopVia2 rows on a ring segment: 0.90 um cuts on a 1.96 um pitch,
    # 0.50 um inside the segment
    variable ring_cut    0.90
    variable ring_pitch  1.96
    variable ring_inset  0.50

    variable masters [dict create]
    variable vias    [dict create]
}

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::ibric_sites::root scripts check_sites.tcl]

# ------------------------------------------------------------------------------
# Sites of a master, from its committed LEF and layout
# ------------------------------------------------------------------------------

proc ::ibric_sites::um {units} {
    expr {double($units) / $::sites::unitsPerMicron}
}

# Sites and pieces of a master, a list of dicts: kind (site or piece), pin,
# rail, x, pad {x1 y1 x2 y2}, vias (type -> the vias of piece_groups) and,
# for a piece, metal (layer -> the pin's own rects in its column and rows),
# in um in the master's own frame
proc ::ibric_sites::master_sites {name} {
    variable root
    variable masters
    variable along_x
    variable piece_stack
    if {[dict exists $masters $name]} {
        return [dict get $masters $name]
    }
    set lef [file join $root lef $name.lef]
    set mag [file join $root mag $name.mag]
    foreach path [list $lef $mag] {
        if {![file isfile $path]} {
            utl::error FLW 9030 "ibric: there is no $path for the strap sites of $name"
        }
    }
    if {[catch {
        set cell   [lindex [::sites::read_lef $lef] 0]
        set cuts   [::sites::read_layout $mag [dict get $cell width] [dict get $cell height]]
        set shapes [::sites::pin_shapes $cell]
    } message]} {
        utl::error FLW 9031 "ibric: cannot read the strap sites of $name: $message"
    }

    set sites {}
    foreach site [::sites::find_sites $cell] {
        lassign [::sites::rail_row [dict get $site rail]] pin b1 b2 s1 s2
        lassign [dict get $site column] c1 c2
        set region [list $c1 $s1 $c2 $s2]
        set kept [dict create]
        foreach type $::sites::stackCuts {
            set rule  [::sites::cut_rule $type]
            set lower [::sites::shapes_of $shapes $pin [dict get $rule lower]]
            set upper [::sites::shapes_of $shapes $pin [dict get $rule upper]]
            set rects {}
            foreach cut [dict get $cuts $type] {
                if {[::tracks::inside $cut $region] && [::sites::covered $lower $cut]
                    && [::sites::covered $upper $cut]} {
                    lappend rects [lmap value $cut {um $value}]
                }
            }
            if {![llength $rects]} {
                utl::error FLW 9032 "ibric: the [dict get $site rail] site of $name at x\
                    [format %.3f [um [dict get $site x]]] has no $type cut"
            }
            lassign [margins $type] below above
            dict set kept $type [list [list $rects [list $along_x $below] [list $along_x $above]]]
        }
        lappend sites [dict create kind site pin $pin rail [dict get $site rail] \
            x [um [dict get $site x]] pad [lmap value [dict get $site rect] {um $value}] \
            vias $kept]
    }
    if {![llength $sites]} {
        utl::error FLW 9033 "ibric: $name has no strap site"
    }

    foreach piece [::sites::find_pieces $cell] {
        set pin [dict get $piece pin]
        lassign [dict get $piece column] c1 c2
        lassign [dict get $piece rows] r1 r2
        set region [list $c1 $r1 $c2 $r2]
        set kept [dict create]
        foreach type $piece_stack {
            set rule  [::sites::cut_rule $type]
            set lower [::sites::shapes_of $shapes $pin [dict get $rule lower]]
            set upper [::sites::shapes_of $shapes $pin [dict get $rule upper]]
            set rects {}
            foreach cut [dict get $cuts $type] {
                if {[::tracks::inside $cut $region] && [::sites::covered $lower $cut]
                    && [::sites::covered $upper $cut]} {
                    lappend rects $cut
                }
            }
            if {![llength $rects]} {
                utl::error FLW 9041 "ibric: the piece $pin of $name at x\
                    [format %.3f [um [dict get $piece x]]] has no $type cut"
            }
            dict set kept $type [piece_groups $type $rects $lower $upper]
        }
        set metal [dict create]
        foreach layer $::sites::padLayers {
            foreach rect [::sites::shapes_of $shapes $pin $layer] {
                lassign $rect x1 y1 x2 y2
                set clipped [list [expr {max($x1, $c1)}] [expr {max($y1, $r1)}] \
                                  [expr {min($x2, $c2)}] [expr {min($y2, $r2)}]]
                lassign $clipped x1 y1 x2 y2
                if {$x2 > $x1 && $y2 > $y1} {
                    dict lappend metal $layer [lmap value $clipped {um $value}]
                }
            }
        }
        lappend sites [dict create kind piece pin $pin rail piece_$pin \
            x [um [dict get $piece x]] pad [lmap value [dict get $piece rect] {um $value}] \
            vias $kept metal $metal]
    }
    dict set masters $name $sites
    return $sites
}

# metal reach of a stack via below and above its cuts along y
proc ::ibric_sites::margins {type} {
    variable stack
    foreach {cut cut_layer lower upper below above} $stack {
        if {$cut eq $type} {
            return [list $below $above]
        }
    }
    error "no stack via $type"
}

# whether a box of cuts, grown by a margin {x y} in um on each metal, lies
# within the pin's own metal of both (rects in units)
proc ::ibric_sites::enclosed {box lower upper lowerMargin upperMargin} {
    lassign $box x1 y1 x2 y2
    foreach shapes [list $lower $upper] margin [list $lowerMargin $upperMargin] {
        lassign [lmap value $margin {::sites::units $value}] mx my
        set grown [list [expr {$x1 - $mx}] [expr {$y1 - $my}] [expr {$x2 + $mx}] [expr {$y2 + $my}]]
        if {![::sites::covered $shapes $grown]} {
            return 0
        }
    }
    return 1
}

# The vias that repeat a piece's cuts of one layer, each {rects lower upper}
# with its cuts in um and the metal margins {x y} of its lower and upper
# boxes. A piece's cuts may stand in several arrays with other metal between
# them, so one via over all of them is drawn only where its boxes stay within
# the piece's own metal, and otherwise one via a cut, with the margins that
# the pin's metal holds.
proc ::ibric_sites::piece_groups {type cuts lower upper} {
    variable along_x
    lassign [margins $type] below above
    set choices [list [list [list $along_x $below] [list $along_x $above]] \
                      [list [list $below $along_x] [list $above $along_x]] \
                      [list {0 0} {0 0}]]
    set bound [lindex $cuts 0]
    foreach cut $cuts {
        lassign $cut x1 y1 x2 y2
        lassign $bound bx1 by1 bx2 by2
        set bound [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                        [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    lassign [lindex $choices 0] lowerMargin upperMargin
    if {[enclosed $bound $lower $upper $lowerMargin $upperMargin]} {
        return [list [list [lmap cut $cuts {lmap value $cut {um $value}}] $lowerMargin $upperMargin]]
    }
    set groups {}
    foreach cut $cuts {
        foreach choice $choices {
            lassign $choice lowerMargin upperMargin
            if {[enclosed $cut $lower $upper $lowerMargin $upperMargin]} {
                break
            }
        }
        lappend groups [list [list [lmap value $cut {um $value}]] $lowerMargin $upperMargin]
    }
    return $groups
}

# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

proc ::ibric_sites::dbu {microns} {
    ord::microns_to_dbu $microns
}

# A block via repeating one array of a site's or piece's cuts, mirrored about
# the master's middle for MY. Its boxes are drawn about the centre of its
# cuts, because the grid analysis puts a via's node at the point where it is
# placed. Returns the via, that centre in the master's frame (um), and its
# upper layer and box there.
proc ::ibric_sites::stack_via {master site type index orient} {
    variable stack
    variable vias
    set key [list $master [dict get $site rail] [dict get $site x] $type $index $orient]
    if {[dict exists $vias $key]} {
        return [dict get $vias $key]
    }
    foreach {cut cut_layer lower upper below above} $stack {
        if {$cut eq $type} {
            break
        }
    }
    lassign [lindex [dict get $site vias $type] $index] rects lowerMargin upperMargin
    set width [ord::dbu_to_microns [[[ord::get_db] findMaster $master] getWidth]]
    if {$orient eq "MY"} {
        set rects [lmap rect $rects {
            lassign $rect x1 y1 x2 y2
            list [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
        }]
    }
    lassign [lindex $rects 0] bx1 by1 bx2 by2
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]
        set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]
        set by2 [expr {max($by2, $y2)}]
    }
    set xc [expr {round(($bx1 + $bx2) * 1000) / 2000.0}]
    set yc [expr {round(($by1 + $by2) * 1000) / 2000.0}]

    set name [format "ibric_%s_%s_%s_%s_%s" $master [dict get $site rail] \
                  [string map {. p} [format %.3f [dict get $site x]]] $type $orient]
    if {[dict get $site kind] eq "piece"} {
        append name _$index
    }
    set via [odb::dbVia_create [ord::get_db_block] $name]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        odb::dbBox_create $via [::ibric_block::layer $cut_layer] [dbu [expr {$x1 - $xc}]] [dbu [expr {$y1 - $yc}]] \
            [dbu [expr {$x2 - $xc}]] [dbu [expr {$y2 - $yc}]]
    }
    set boxes {}
    foreach margin [list $lowerMargin $upperMargin] {
        lassign $margin mx my
        lappend boxes [list [expr {$bx1 - $mx}] [expr {$by1 - $my}] [expr {$bx2 + $mx}] [expr {$by2 + $my}]]
    }
    set top [lindex $boxes 1]
    foreach metal [list $lower $upper] box $boxes {
        lassign $box x1 y1 x2 y2
        odb::dbBox_create $via [::ibric_block::layer $metal] [dbu [expr {$x1 - $xc}]] [dbu [expr {$y1 - $yc}]] \
            [dbu [expr {$x2 - $xc}]] [dbu [expr {$y2 - $yc}]]
    }
    dict set vias $key [list $via [list $xc $yc] $upper $top]
    return [dict get $vias $key]
}

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------

# horizontal TopMetal2 ring and stripe boxes of a net, {x1 y1 x2 y2} in dbu
proc ::ibric_sites::crossings {net} {
    set boxes {}
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            if {[$box isVia] || [[$box getTechLayer] getName] ne "TopMetal2"
                || [$box getDX] <= [$box getDY]} {
                continue
            }
            lappend boxes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax] \
                              [$box getWireShapeType]]
        }
    }
    return $boxes
}

# Every site and piece of every placed IBRIC instance, in the block's frame.
# A site's net is its pin's, and a piece's the net that its pin is tied to.
proc ::ibric_sites::placed_sites {} {
    set block  [ord::get_db_block]
    set placed {}
    foreach inst [$block getInsts] {
        if {![::ibric_block::double_height $inst]} {
            continue
        }
        set master [[$inst getMaster] getName]
        set orient [$inst getOrient]
        if {$orient ni {R0 MY}} {
            utl::error FLW 9035 "ibric: [$inst getName] is $orient, not R0 or MY"
        }
        lassign [$inst getOrigin] x0 y0
        set bbox  [$inst getBBox]
        set width [ord::dbu_to_microns [[$inst getMaster] getWidth]]
        foreach site [master_sites $master] {
            set x [dict get $site x]
            if {$orient eq "MY"} {
                set x [expr {$width - $x}]
            }
            set pin [dict get $site pin]
            if {[dict get $site kind] eq "site"} {
                set net [$block findNet $pin]
                if {$net eq "NULL"} {
                    utl::error FLW 9037 "ibric: there is no $pin net"
                }
            } else {
                set iterm [$inst findITerm $pin]
                set net [expr {$iterm eq "NULL" ? "NULL" : [$iterm getNet]}]
                if {$net eq "NULL"} {
                    utl::error FLW 9042 "ibric: the piece $pin of [$inst getName] is tied to no net"
                }
            }
            lappend placed [dict create inst $inst master $master orient $orient site $site \
                net $net x [expr {[$bbox xMin] + [dbu $x]}] y0 [$bbox yMin] width $width]
        }
    }
    return $placed
}

proc ::ibric_sites::draw {} {
    variable strap_width
    variable patch_width
    variable ring_cut
    variable ring_pitch
    variable ring_inset
    set block  [ord::get_db_block]
    set placed [placed_sites]
    if {![llength $placed]} {
        utl::error FLW 9036 "ibric: the block has no IBRIC strap site"
    }
    set half  [dbu [expr {$strap_width / 2.0}]]
    set patch_half [dbu [expr {$patch_width / 2.0}]]
    set drawn {}

    foreach entry $placed {
        set site [dict get $entry site]
        set x    [dict get $entry x]
        set y0   [dict get $entry y0]
        set inst [dict get $entry inst]
        set net  [dict get $entry net]
        set kind [dict get $site kind]

        # rings and stripes of the net that the strap crosses
        set rings [crossings $net]
        set ring_boxes [lmap box $rings {expr {[lindex $box 4] eq "RING" ? $box : [continue]}}]
        if {[llength $ring_boxes] < 2} {
            utl::error FLW 9038 "ibric: the [$net getName] ring has [llength $ring_boxes]\
                horizontal TopMetal2 segments, not two"
        }
        set low  [tcl::mathfunc::min {*}[lmap box $ring_boxes {lindex $box 1}]]
        set high [tcl::mathfunc::max {*}[lmap box $ring_boxes {lindex $box 3}]]

        set wire   [odb::dbSWire_create $net ROUTED]
        set column [list [$net getName] $x]
        set first  [expr {$column ni $drawn}]

        # The cell's stack, repeated, with a pad between each two vias, because
        # the grid analysis joins stacked vias only through a wire shape. A
        # piece's own metal of its column is drawn as that pad, so that its
        # arrays join wherever they stand.
        set x0 [[$inst getBBox] xMin]
        dict for {type groups} [dict get $site vias] {
            for {set index 0} {$index < [llength $groups]} {incr index} {
                lassign [stack_via [dict get $entry master] $site $type $index [dict get $entry orient]] \
                    via centre upper box
                lassign $centre xc yc
                odb::dbSBox_create $wire $via [expr {$x0 + [dbu $xc]}] [expr {$y0 + [dbu $yc]}] STRIPE
                if {$kind eq "site"} {
                    lassign $box bx1 by1 bx2 by2
                    odb::dbSBox_create $wire [::ibric_block::layer $upper] [expr {$x0 + [dbu $bx1]}] [expr {$y0 + [dbu $by1]}] \
                        [expr {$x0 + [dbu $bx2]}] [expr {$y0 + [dbu $by2]}] STRIPE
                }
            }
        }
        if {$kind eq "piece"} {
            dict for {layer rects} [dict get $site metal] {
                foreach rect $rects {
                    lassign $rect bx1 by1 bx2 by2
                    if {[dict get $entry orient] eq "MY"} {
                        set width [dict get $entry width]
                        lassign [list [expr {$width - $bx2}] [expr {$width - $bx1}]] bx1 bx2
                    }
                    odb::dbSBox_create $wire [::ibric_block::layer $layer] [expr {$x0 + [dbu $bx1]}] [expr {$y0 + [dbu $by1]}] \
                        [expr {$x0 + [dbu $bx2]}] [expr {$y0 + [dbu $by2]}] STRIPE
                }
            }
        }

        # TopVia1 rows on the Metal5 pad
        lassign [dict get $site pad] px1 py1 px2 py2
        set centres [::sites::top_rows $py1 $py2]
        if {![llength $centres]} {
            utl::error FLW 9039 "ibric: the Metal5 pad of a $kind of [$inst getName] holds no TopVia1"
        }
        foreach yc $centres {
            odb::dbSBox_create $wire [::ibric_block::tech_via TopVia1_site] $x [expr {$y0 + [dbu $yc]}] STRIPE
        }

        # One strap a column, with TopVia2 onto every crossing of the net's
        # TopMetal2, where a patch keeps its spacing to the neighbouring straps
        set joins 0
        if {$first} {
            lappend drawn $column
            odb::dbSBox_create $wire [::ibric_block::layer TopMetal1] [expr {$x - $half}] $low \
                [expr {$x + $half}] $high STRIPE
            set near 0
            foreach other $placed {
                set distance [expr {abs([dict get $other x] - $x)}]
                if {$distance > 0 && $distance < [dbu $::sites::strapReach]} {
                    set near 1
                }
            }
            if {!$near} {
                foreach box $rings {
                    lassign $box bx1 by1 bx2 by2
                    if {$x - $half < $bx1 || $x + $half > $bx2} {
                        continue
                    }
                    set centres2 [::sites::rows [ord::dbu_to_microns $by1] [ord::dbu_to_microns $by2] \
                                      $ring_cut $ring_pitch $ring_inset]
                    if {![llength $centres2]} {
                        continue
                    }
                    odb::dbSBox_create $wire [::ibric_block::layer TopMetal1] [expr {$x - $patch_half}] $by1 \
                        [expr {$x + $patch_half}] $by2 STRIPE
                    foreach yc $centres2 {
                        odb::dbSBox_create $wire [::ibric_block::tech_via TopVia2_strap] $x [dbu $yc] STRIPE
                        incr joins
                    }
                }
            }
            if {$joins == 0} {
                utl::error FLW 9040 "ibric: the strap over a $kind of [$inst getName] at x\
                    [format %.2f [ord::dbu_to_microns $x]] um joins no TopMetal2 of [$net getName]"
            }
        }
        utl::report [format "ibric: %-3s %-5s at x = %8.2f um of %-12s %-10s %d TopVia1 rows, %s" \
            [$net getName] $kind [ord::dbu_to_microns $x] [$inst getName] [dict get $site rail] \
            [llength $centres] [expr {$first ? "strap with $joins TopVia2 cuts" : "strap shared"}]]
    }
}

::ibric_sites::draw
