# ==============================================================================
# abstract.tcl  Routing abstracts of the IBRIC cells for the block
# ==============================================================================

# usage: tclsh flow/abstract.tcl OUT_DIR CELL.lef ...
#
# OpenROAD's pin access tries every pair of access points of neighbouring
# pins against every shape of the cell, and on the drawn LEF of TXDRV_X1 it
# ran for over half an hour. The block is therefore routed on an abstract of
# each cell: every signal pin keeps one access shape, and all other metal of
# Metal1 to Metal3 becomes obstruction that covers the cell, with the drawn
# shapes kept as they are inside a clearance around each access shape. The
# GDS of the block holds the drawn cells, so the abstract only narrows where
# the router may go.

namespace eval ::ibric_abstract {
    # access shapes longer than this are cut to a window at their right end
    variable long_shape 6.0
    variable window     2.0

    # clearance kept open around an access shape, and the gap between a
    # window and the rest of its own shape
    variable clearance 0.6
    variable gap       0.3

    variable layers  {Metal1 Metal2 Metal3 Metal4 Metal5}
    variable covered {Metal1 Metal2 Metal3}
    variable access  {Metal2 Metal3 Metal4}

    # supply pins on the rails; any other supply pin is a piece
    variable rail_pins {VDD VSS}
}

# ------------------------------------------------------------------------------
# Rectangles {x1 y1 x2 y2}
# ------------------------------------------------------------------------------

proc ::ibric_abstract::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$x1 >= $x2 || $y1 >= $y2} {
        return ""
    }
    return [list $x1 $y1 $x2 $y2]
}

proc ::ibric_abstract::grow {rect amount} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
                 [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# the parts of rect outside every hole, as x slabs
proc ::ibric_abstract::subtract {rect holes} {
    lassign $rect rx1 ry1 rx2 ry2
    set xs [list $rx1 $rx2]
    foreach hole $holes {
        foreach x [list [lindex $hole 0] [lindex $hole 2]] {
            if {$x > $rx1 && $x < $rx2} {
                lappend xs $x
            }
        }
    }
    set xs [lsort -real -unique $xs]

    set parts {}
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        set spans {}
        foreach hole $holes {
            lassign $hole hx1 hy1 hx2 hy2
            if {$hx1 < $xb && $hx2 > $xa && $hy2 > $ry1 && $hy1 < $ry2} {
                lappend spans [list $hy1 $hy2]
            }
        }
        set y $ry1
        foreach span [lsort -real -index 0 $spans] {
            lassign $span low high
            if {$low > $y} {
                lappend parts [list $xa $y $xb [expr {min($low, $ry2)}]]
            }
            set y [expr {max($y, $high)}]
        }
        if {$y < $ry2} {
            lappend parts [list $xa $y $xb $ry2]
        }
    }
    return $parts
}

# ------------------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------------------

# dict: name, width, height, head (lines from MACRO to the first PIN), pins
# (name -> dict of head lines, use, shapes {layer rect}) and obstructions
proc ::ibric_abstract::read_lef {path} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file

    set cell [dict create name "" width 0 height 0 head {} pins {} obstructions {}]
    set pin ""
    set layer ""
    set place head
    foreach line $lines {
        set text [string trim $line]
        if {[regexp {^MACRO (\S+)} $text -> name]} {
            dict set cell name $name
            set place macro
        }
        if {$place eq "head"} {
            continue
        }
        if {[regexp {^PIN (\S+)} $text -> pin]} {
            set place pin
            dict set cell pins $pin [dict create head {} use SIGNAL shapes {}]
            continue
        }
        if {$text eq "OBS"} {
            set place obs
            continue
        }
        if {$place eq "macro"} {
            if {[regexp {^SIZE (\S+) BY (\S+)} $text -> width height]} {
                dict set cell width $width
                dict set cell height $height
            }
            dict lappend cell head $text
            continue
        }
        if {$place eq "pin" && $text eq "END $pin"} {
            set place done
            continue
        }
        if {[regexp {^LAYER (\S+)} $text -> layer]} {
            continue
        }
        if {[regexp {^RECT (\S+) (\S+) (\S+) (\S+)} $text -> x1 y1 x2 y2]} {
            set shape [list $layer [list $x1 $y1 $x2 $y2]]
            if {$place eq "pin"} {
                set shapes [dict get $cell pins $pin shapes]
                lappend shapes $shape
                dict set cell pins $pin shapes $shapes
            } elseif {$place eq "obs"} {
                dict lappend cell obstructions $shape
            }
            continue
        }
        if {$place eq "pin" && [regexp {^(DIRECTION|USE) (\S+)} $text -> key value]} {
            set lines_of_pin [dict get $cell pins $pin head]
            lappend lines_of_pin $text
            dict set cell pins $pin head $lines_of_pin
            if {$key eq "USE"} {
                dict set cell pins $pin use $value
            }
        }
    }
    if {[dict get $cell name] eq "" || [dict get $cell width] == 0} {
        error "abstract: $path holds no macro with a size"
    }
    return $cell
}

proc ::ibric_abstract::format_rect {rect} {
    return [format "RECT %.3f %.3f %.3f %.3f ;" {*}$rect]
}

# LEF lines of {layer rect} shapes, grouped by layer in the order of layers
proc ::ibric_abstract::layer_lines {shapes} {
    variable layers
    set out {}
    foreach layer $layers {
        set rects [lmap shape $shapes {
            expr {[lindex $shape 0] eq $layer ? [lindex $shape 1] : [continue]}
        }]
        if {[llength $rects] > 0} {
            lappend out "      LAYER $layer ;"
            foreach rect $rects {
                lappend out "        [format_rect $rect]"
            }
        }
    }
    return $out
}

proc ::ibric_abstract::write_lef {path cell pins obstructions} {
    set name [dict get $cell name]
    set out {}
    lappend out "VERSION 5.7 ;" {  DIVIDERCHAR "/" ;} {  BUSBITCHARS "[]" ;}
    lappend out "MACRO $name"
    foreach text [lrange [dict get $cell head] 1 end] {
        lappend out "  $text"
    }
    dict for {pin shapes} $pins {
        lappend out "  PIN $pin"
        foreach text [dict get $cell pins $pin head] {
            lappend out "    $text"
        }
        lappend out "    PORT" {*}[layer_lines $shapes] "    END" "  END $pin"
    }
    lappend out "  OBS" {*}[layer_lines $obstructions]
    lappend out "  END" "END $name" "END LIBRARY"

    set file [open $path w]
    puts $file [join $out \n]
    close $file
}

# ------------------------------------------------------------------------------
# Abstract
# ------------------------------------------------------------------------------

# the access shape of a signal pin: on the highest of Metal2 to Metal4, the
# largest, and a window at the right end of a long one
proc ::ibric_abstract::access_shape {shapes} {
    variable access
    variable long_shape
    variable window
    set best ""
    set best_key {-1 0}
    foreach shape $shapes {
        lassign $shape layer rect
        set level [lsearch $access $layer]
        if {$level < 0} {
            continue
        }
        lassign $rect x1 y1 x2 y2
        set key [list $level [expr {($x2 - $x1) * ($y2 - $y1)}]]
        if {[lindex $key 0] > [lindex $best_key 0] ||
            ([lindex $key 0] == [lindex $best_key 0] && [lindex $key 1] > [lindex $best_key 1])} {
            set best $shape
            set best_key $key
        }
    }
    if {$best eq ""} {
        return ""
    }
    lassign $best layer rect
    lassign $rect x1 y1 x2 y2
    if {$x2 - $x1 > $long_shape} {
        set rect [list [expr {$x2 - $window}] $y1 $x2 $y2]
    }
    return [list $layer $rect]
}

proc ::ibric_abstract::make {path out_dir} {
    variable layers
    variable rail_pins
    variable covered
    variable clearance
    variable gap

    set cell   [read_lef $path]
    set name   [dict get $cell name]
    set width  [dict get $cell width]
    set height [dict get $cell height]
    set box    [list 0 0 $width $height]

    # Access shapes, rails and the rest of the metal
    set pins  [dict create]
    set rails {}
    set metal {}
    foreach shape [dict get $cell obstructions] {
        if {[lindex $shape 0] in $layers} {
            lappend metal [list "" {*}$shape]
        }
    }
    dict for {pin info} [dict get $cell pins] {
        set shapes [dict get $info shapes]
        if {[dict get $info use] in {POWER GROUND}} {

            # A supply piece keeps only its Metal5 pad, where the strap's
            # TopVia1 cuts land, because its Metal1 meets nothing of the grid
            # and the grid analysis would find the pin open.
            set kept_layer [expr {$pin in $rail_pins ? "Metal1" : "Metal5"}]
            set kept [lmap shape $shapes {
                expr {[lindex $shape 0] eq $kept_layer ? $shape : [continue]}
            }]
            dict set pins $pin $kept

            # strap-site pads stay as obstruction, so that no wire meets them
            foreach shape $shapes {
                if {[lindex $shape 0] in $layers && $shape ni $kept} {
                    lappend metal [list "" {*}$shape]
                }
            }
            foreach shape $kept {
                lassign [lindex $shape 1] x1 y1 x2 y2
                if {$x1 <= 0 && $x2 >= $width} {
                    lappend rails [lindex $shape 1]
                }
            }
            continue
        }
        set chosen [access_shape $shapes]
        if {$chosen eq ""} {
            error "abstract: pin $pin of $name has no shape on Metal2 to Metal4"
        }
        dict set pins $pin [list $chosen]
        foreach shape $shapes {
            if {[lindex $shape 0] in $layers} {
                lappend metal [list $pin {*}$shape]
            }
        }
    }

    # Holes on the access layer and the one above, open to the nearer side of
    # the cell so that a wire can leave on the access layer. A hole that stops
    # short of the side left the router only an access wire through the
    # obstruction, which it did not give up in 64 iterations.
    set holes [dict create]
    dict for {pin shapes} $pins {
        if {[dict get $cell pins $pin use] in {POWER GROUND}} {
            continue
        }
        lassign [lindex $shapes 0] layer rect
        lassign [grow $rect $clearance] x1 y1 x2 y2
        if {([lindex $rect 0] + [lindex $rect 2]) / 2.0 < $width / 2.0} {
            set x1 0
        } else {
            set x2 $width
        }
        set hole [overlap [list $x1 $y1 $x2 $y2] $box]
        set above [lindex $layers [expr {[lsearch $layers $layer] + 1}]]
        dict lappend holes $layer [list $pin $hole]
        dict lappend holes $above [list $pin $hole]
    }

    # Obstructions
    set obstructions {}
    foreach layer $layers {
        set used [lmap entry $metal {
            expr {[lindex $entry 1] eq $layer ? $entry : [continue]}
        }]
        set layer_holes [expr {[dict exists $holes $layer] ? [dict get $holes $layer] : {}}]
        if {$layer ni $covered} {
            foreach entry $used {
                lassign $entry pin shape_layer rect
                if {$pin ne "" && [list $layer $rect] in [dict get $pins $pin]} {
                    continue
                }
                lappend obstructions [list $layer $rect]
            }
            continue
        }
        if {[llength $used] == 0} {
            continue
        }

        # cover the cell, the full-width rails and the holes left out
        set areas [list $box]
        if {$layer eq "Metal1"} {
            set areas [subtract $box $rails]
        }
        set hole_rects [lmap entry $layer_holes {lindex $entry 1}]
        foreach area $areas {
            foreach part [subtract $area $hole_rects] {
                lappend obstructions [list $layer $part]
            }
        }

        # drawn metal inside the holes, kept clear of each access window
        foreach entry $layer_holes {
            set hole [lindex $entry 1]
            foreach shape_entry $used {
                lassign $shape_entry pin shape_layer rect
                set piece [overlap $rect $hole]
                if {$piece eq ""} {
                    continue
                }
                set windows {}
                if {$pin ne ""} {
                    foreach own [dict get $pins $pin] {
                        if {[lindex $own 0] eq $layer} {
                            lappend windows [grow [lindex $own 1] $gap]
                        }
                    }
                }
                foreach part [subtract $piece $windows] {
                    lappend obstructions [list $layer $part]
                }
            }
        }
    }

    write_lef [file join $out_dir $name.lef] $cell $pins $obstructions
    puts [format "abstract: %-9s %3d pins, %4d obstructions" \
        $name [dict size $pins] [llength $obstructions]]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "abstract.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh flow/abstract.tcl OUT_DIR CELL.lef ..."
        exit 2
    }
    set out_dir [lindex $argv 0]
    file mkdir $out_dir
    foreach path [lrange $argv 1 end] {
        if {[catch {::ibric_abstract::make $path $out_dir} message]} {
            puts stderr $message
            exit 1
        }
    }
}
