# ==============================================================================
# draw_lib.tcl  Magic drawing procedures for IBRIC cells
# ==============================================================================

namespace eval ::draw {
    variable height     7.56
    variable site       0.48
    variable site_width 2.40
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# folder the drawn layout is saved to: MAG_OUT, else the project's mag/
proc ::draw::out_dir {} {
    if {[info exists ::env(MAG_OUT)]} {
        return $::env(MAG_OUT)
    }
    return [file normalize [file join [file dirname [info script]] .. mag]]
}

# Magic's full rule count, printed for the log and failing the run if not zero
proc ::draw::report_drc {} {
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "drc count: $count"
    if {$count != 0} {
        puts [drc listall why]
        error "Magic DRC found $count errors"
    }
}

# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

# paint one box, coordinates in um
proc ::draw::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a port label over a box, on the named layer
proc ::draw::pin {name layer x1 y1 x2 y2 index {use signal} {dir inout}} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    select area label
    port make $index
    port use $use
    port class $dir
    select clear
}

# a row of contact or via squares of the given drawn size along x
proc ::draw::cut_row {layer x1 x2 y size pitch} {
    set count [expr {int(floor(($x2 - $x1 - $size) / $pitch + 1e-9)) + 1}]
    set span  [expr {($count - 1) * $pitch + $size}]
    set start [expr {$x1 + (($x2 - $x1) - $span) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$start + $i * $pitch}]
        rect $layer [format %.3f $x] $y [format %.3f [expr {$x + $size}]] \
            [format %.3f [expr {$y + $size}]]
    }
    return $count
}

# an array of via squares filling a box, with the drawn size and the pitch
# across (x) and along (y); arrays over three by three need a wider pitch in
# one direction (V2.b1 and its kin)
proc ::draw::via_array {layer x1 y1 x2 y2 size xpitch ypitch} {
    set rows [expr {int(floor(($y2 - $y1 - $size) / $ypitch + 1e-9)) + 1}]
    set span [expr {($rows - 1) * $ypitch + $size}]
    set y0   [expr {$y1 + (($y2 - $y1) - $span) / 2.0}]
    set total 0
    for {set j 0} {$j < $rows} {incr j} {
        set y [format %.3f [expr {$y0 + $j * $ypitch}]]
        incr total [cut_row $layer $x1 $x2 $y $size $xpitch]
    }
    return $total
}

# ------------------------------------------------------------------------------
# Cell template
# ------------------------------------------------------------------------------

# rails, NWell band, ties, bias tracks and their straps for a cell of the
# given width; the straps are Metal4 columns at the given x centres, or none
# for an empty x
proc ::draw::template {width tailb_strap_x swref_strap_x} {
    variable height
    variable site
    set sites [expr {$width / $site}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "width $width is not a multiple of $site"
    }

    # rails
    rect metal1 0 -0.22 $width 0.22
    rect metal1 0 7.34  $width 7.78
    rect metal1 0 3.56  $width 4.00

    # NWell band, as far past each side as the kit's cells
    rect nwell -0.24 1.75 [expr {$width + 0.24}] 5.81

    # substrate ties under both VSS rails, well tie under VDD
    rect psubdiff 0 -0.15 $width 0.15
    rect psubdiff 0 7.41  $width 7.71
    rect nsubdiff 0 3.63  $width 3.93
    for {set x 0.16} {$x + 0.16 <= $width} {set x [expr {$x + $site}]} {
        set x2 [expr {$x + 0.16}]
        rect psubdiffcont $x -0.08 $x2 0.08
        rect psubdiffcont $x 7.48  $x2 7.64
        rect nsubdiffcont $x 3.70  $x2 3.86
    }

    # bias tracks, mirrored about the VDD rail
    foreach y {1.26 6.30 2.10 5.46} {
        rect metal3 0 [expr {$y - 0.10}] $width [expr {$y + 0.10}]
    }

    # straps joining each pair of tracks, left out where the cell's
    # subcells hold them
    if {$tailb_strap_x ne ""} {
        strap $tailb_strap_x 1.26 6.30
    }
    if {$swref_strap_x ne ""} {
        strap $swref_strap_x 2.10 5.46
    }

    property FIXED_BBOX  "0 0 $width $height"
    property LEFclass    "CORE"
    property LEFsite     "CoreSite"
    property LEFsymmetry "X Y"
}

# a Metal4 column with a via3 on each end
proc ::draw::strap {x ylow yhigh} {
    set x1 [expr {$x - 0.10}]
    set x2 [expr {$x + 0.10}]
    rect metal4 $x1 [expr {$ylow - 0.15}] $x2 [expr {$yhigh + 0.15}]
    rect via3   $x1 [expr {$ylow - 0.10}] $x2 [expr {$ylow + 0.10}]
    rect via3   $x1 [expr {$yhigh - 0.10}] $x2 [expr {$yhigh + 0.10}]
}

# ------------------------------------------------------------------------------
# Supply strap sites
# ------------------------------------------------------------------------------

# A site is a column 2.40 um wide over a rail band, holding the rail's own
# pads on Metal2 to Metal5 with via arrays down to the rail, so that a
# TopMetal1 strap centred on it needs only TopVia1 onto the Metal5 pad.
# Rail is vdd, vss_lower or vss_upper; x is the column's centre; metal5_to
# stretches the Metal5 pad away from the rail to y (um, lower half of the
# cell; the upper rail takes its image) to leave room for more TopVia1 rows.
proc ::draw::site {rail x {metal5_to ""}} {
    variable height
    variable site_width
    set x1 [format %.3f [expr {$x - $site_width / 2.0}]]
    set x2 [format %.3f [expr {$x + $site_width / 2.0}]]
    switch -- $rail {
        vdd {
            rect metal1 $x1 3.46 $x2 4.10
            foreach layer {metal2 metal3 metal4 metal5} {
                rect $layer $x1 3.36 $x2 4.20
            }
            if {$metal5_to ne ""} {
                rect metal5 $x1 $metal5_to $x2 [expr {$height - $metal5_to}]
            }
            foreach via {via1 via2 via3 via4} {
                site_cuts $via $x1 $x2 {3.47 3.88} 0.51
            }
        }
        vss_lower - vss_upper {
            set m5_top [expr {$metal5_to eq "" ? 0.92 : $metal5_to}]
            # Pads wider than 0.39 um keep 0.12 um from the edge, so that two
            # rows' pads lie 0.24 um apart (Mn.e). The narrower Metal2 pad
            # keeps 0.11 um.
            site_rect $rail metal1 $x1 -0.22 $x2 0.32
            site_rect $rail metal2 $x1 0.11 $x2 0.32
            foreach layer {metal3 metal4} {
                site_rect $rail $layer $x1 0.12 $x2 0.92
            }
            site_rect $rail metal5 $x1 0.12 $x2 $m5_top
            site_cuts via1 $x1 $x2 [site_rows $rail {0.11}] 0.41
            site_cuts via2 $x1 $x2 [site_rows $rail {0.12}] 0.41
            foreach via {via3 via4} {
                site_cuts $via $x1 $x2 [site_rows $rail {0.12 0.53}] 0.51
            }
        }
        default {
            error "no rail '$rail'"
        }
    }
}

# a box of a VSS site, mirrored about the cell's centre for the upper rail
proc ::draw::site_rect {rail layer x1 y1 x2 y2} {
    variable height
    if {$rail eq "vss_upper"} {
        lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
    }
    rect $layer $x1 $y1 $x2 $y2
}

# lower edges of a VSS site's cut rows on the given rail
proc ::draw::site_rows {rail rows} {
    variable height
    if {$rail eq "vss_lower"} {
        return $rows
    }
    return [lmap y $rows {expr {$height - $y - 0.20}}]
}

# Rows of 0.20 um cuts across a site, 0.05 um in from its sides. Two rows at
# a 0.41 um row pitch keep every cut to one neighbour within 0.311 um when
# the pitch along the row is 0.51 um, so the 0.22 um cut spacing holds
# (V1.b, Vn.b) rather than the 0.29 um of larger arrays.
proc ::draw::site_cuts {via x1 x2 rows pitch} {
    foreach y $rows {
        cut_row $via [expr {$x1 + 0.05}] [expr {$x2 - 0.05}] $y 0.20 $pitch
    }
}

# labels of the template's ports
proc ::draw::template_ports {width tailb_index swref_index vdd_index vss_index} {
    pin TAILB  metal3 0 1.16 $width 1.36 $tailb_index signal inout
    pin SWREF  metal3 0 2.00 $width 2.20 $swref_index signal inout
    pin VDD    metal1 0 3.56 $width 4.00 $vdd_index power inout
    pin VSS    metal1 0 -0.22 $width 0.22 $vss_index ground inout
    pin VSS    metal1 0 7.34 $width 7.78 $vss_index ground inout
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# rppd with its body running along y from ybody to ybody + l and its
# width along x from x to x + w; each head carries a contact row, and its
# Metal1 sits flush with the contacts on the rail side to keep the wide-metal
# spacing to a rail
proc ::draw::rppd {x ybody w l} {
    set x2    [expr {$x + $w}]
    set ytop  [expr {$ybody + $l}]
    rect ppolyres $x $ybody $x2 $ytop

    # heads
    rect poly $x [expr {$ybody - 0.43}] $x2 $ybody
    rect poly $x $ytop $x2 [expr {$ytop + 0.43}]
    rect polycont [expr {$x + 0.07}] [expr {$ybody - 0.36}] \
        [expr {$x2 - 0.07}] [expr {$ybody - 0.20}]
    rect polycont [expr {$x + 0.07}] [expr {$ytop + 0.20}] \
        [expr {$x2 - 0.07}] [expr {$ytop + 0.36}]
    rect metal1 [expr {$x + 0.02}] [expr {$ybody - 0.36}] \
        [expr {$x2 - 0.02}] [expr {$ybody - 0.10}]
    rect metal1 [expr {$x + 0.02}] [expr {$ytop + 0.10}] \
        [expr {$x2 - 0.02}] [expr {$ytop + 0.36}]
}

# rppd with its body running along x from x to x + l, 0.5 um wide from y;
# returns the Metal1 boxes of the left and right heads
proc ::draw::rppd_h {x y l} {
    set w  0.5
    set xr [expr {$x + $l}]
    set yt [expr {$y + $w}]
    rect ppolyres $x $y $xr $yt
    rect poly [expr {$x - 0.43}] $y $x $yt
    rect poly $xr $y [expr {$xr + 0.43}] $yt
    rect polycont [expr {$x - 0.36}] [expr {$y + 0.07}] [expr {$x - 0.20}] [expr {$yt - 0.07}]
    rect polycont [expr {$xr + 0.20}] [expr {$y + 0.07}] [expr {$xr + 0.36}] [expr {$yt - 0.07}]
    set left  [list [expr {$x - 0.41}] [expr {$y + 0.07}] [expr {$x - 0.15}] [expr {$yt - 0.07}]]
    set right [list [expr {$xr + 0.15}] [expr {$y + 0.07}] [expr {$xr + 0.41}] [expr {$yt - 0.07}]]
    rect metal1 {*}$left
    rect metal1 {*}$right
    return [list $left $right]
}

# rppd with its body running along x from x to x + l and w wide from y, each
# head holding cols columns of contacts across its width so that it carries
# cols times the rows of 0.3 mA; returns the Metal1 boxes of the two heads
proc ::draw::rppd_wide {x y l w cols} {
    set xr   [expr {$x + $l}]
    set yt   [expr {$y + $w}]
    set head [expr {0.43 + 0.34 * ($cols - 1)}]
    set span [expr {0.16 + 0.34 * ($cols - 1)}]
    rect ppolyres $x $y $xr $yt
    rect poly [expr {$x - $head}] $y $x $yt
    rect poly $xr $y [expr {$xr + $head}] $yt
    rect polycont [expr {$x - 0.20 - $span}] [expr {$y + 0.07}] [expr {$x - 0.20}] [expr {$yt - 0.07}]
    rect polycont [expr {$xr + 0.20}] [expr {$y + 0.07}] [expr {$xr + 0.20 + $span}] [expr {$yt - 0.07}]
    set left  [list [expr {$x - 0.25 - $span}] [expr {$y + 0.07}] [expr {$x - 0.15}] [expr {$yt - 0.07}]]
    set right [list [expr {$xr + 0.15}] [expr {$y + 0.07}] [expr {$xr + 0.25 + $span}] [expr {$yt - 0.07}]]
    rect metal1 {*}$left
    rect metal1 {*}$right
    return [list $left $right]
}

# MOS of n fingers of width w and length l, channels from y to y + w, the
# first gate at x; neighbouring fingers share a source or drain. The gates
# are joined by a poly bar on the given side (top or bottom) that carries
# one contact. Returns a dict: strips (Metal1 boxes of the source and drain
# strips, left to right, even ones are sources) and gate (Metal1 pad)
proc ::draw::fingers {type x y w l n side} {
    if {$type eq "nmos"} {
        set diff ndiff
        set cont ndiffc
    } else {
        set diff pdiff
        set cont pdiffc
    }
    set pitch [expr {$l + 0.38}]
    set xlast [expr {$x + ($n - 1) * $pitch}]
    set yt    [expr {$y + $w}]
    rect $diff [expr {$x - 0.34}] $y [expr {$xlast + $l + 0.34}] $yt

    # channels
    for {set i 0} {$i < $n} {incr i} {
        set gx [expr {$x + $i * $pitch}]
        rect $type $gx $y [expr {$gx + $l}] $yt
    }

    # source and drain strips
    set strips {}
    for {set j 0} {$j <= $n} {incr j} {
        if {$j == 0} {
            set cx [expr {$x - 0.27}]
        } else {
            set cx [expr {$x + ($j - 1) * $pitch + $l + 0.11}]
        }
        rect $cont $cx [expr {$y + 0.07}] [expr {$cx + 0.16}] [expr {$yt - 0.07}]
        set box [list [expr {$cx - 0.05}] [expr {$y + 0.07}] [expr {$cx + 0.21}] [expr {$yt - 0.07}]]
        rect metal1 {*}$box
        lappend strips $box
    }

    # gates and their bar, 0.12 um off the diffusion so that the 0.26 um
    # Metal1 pad over the bar contact keeps its spacing to the strips
    set bx1 $x
    set bx2 [expr {$xlast + $l}]
    set xc  [expr {($bx1 + $bx2) / 2.0}]
    set bx1 [expr {min($bx1, $xc - 0.15)}]
    set bx2 [expr {max($bx2, $xc + 0.15)}]
    if {$side eq "top"} {
        set far [expr {$y - 0.18}]
        set by1 [expr {$yt + 0.12}]
    } else {
        set far [expr {$yt + 0.18}]
        set by1 [expr {$y - 0.42}]
    }
    set by2 [expr {$by1 + 0.30}]
    for {set i 0} {$i < $n} {incr i} {
        set gx [expr {$x + $i * $pitch}]
        if {$side eq "top"} {
            rect poly $gx $far [expr {$gx + $l}] $by1
        } else {
            rect poly $gx $by2 [expr {$gx + $l}] $far
        }
    }
    rect poly $bx1 $by1 $bx2 $by2
    rect polycont [expr {$xc - 0.08}] [expr {$by1 + 0.07}] [expr {$xc + 0.08}] [expr {$by1 + 0.23}]
    set gate [list [expr {$xc - 0.30}] [expr {$by1 + 0.02}] [expr {$xc + 0.30}] [expr {$by1 + 0.28}]]
    rect metal1 {*}$gate
    return [dict create strips $strips gate $gate bar [list $bx1 $by1 $bx2 $by2]]
}

# via1 centred in a box, drawn 0.2 um square
proc ::draw::via1_at {xc yc} {
    rect via1 [expr {$xc - 0.10}] [expr {$yc - 0.10}] [expr {$xc + 0.10}] [expr {$yc + 0.10}]
}

proc ::draw::via2_at {xc yc} {
    rect via2 [expr {$xc - 0.10}] [expr {$yc - 0.10}] [expr {$xc + 0.10}] [expr {$yc + 0.10}]
}

# centre of a box
proc ::draw::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Metal2 wire 0.2 um wide between two via centres on one axis, reaching
# 0.15 um past each centre so that the via ends keep their enclosure
proc ::draw::m2 {x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2) - ($x1 == $x2 ? 0.10 : 0.15)}]
    set xb [expr {max($x1, $x2) + ($x1 == $x2 ? 0.10 : 0.15)}]
    set ya [expr {min($y1, $y2) - ($y1 == $y2 ? 0.10 : 0.15)}]
    set yb [expr {max($y1, $y2) + ($y1 == $y2 ? 0.10 : 0.15)}]
    rect metal2 $xa $ya $xb $yb
}
