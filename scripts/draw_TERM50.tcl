# ==============================================================================
# draw_TERM50.tcl  Layout of the 50 ohm termination pair
# ==============================================================================

source [file join [file dirname [info script]] draw_lib.tcl]

# Legs are 4.20 um wide instead of 4.0 um to make up for the wiring to their
# heads, so that the extracted leg is 50 ohm at tt. The piece's stack (about
# 0.8 ohm) is shared by both legs and drops out of the line's differential
# swing, so it is not made up for.
set leg_x  2.80
set leg_w  4.20
set leg_l  0.5
set leg_x2 [expr {$leg_x + $leg_w}]
set p_body 0.815
set n_body [expr {7.56 - $p_body - $leg_l}]

# Both line pins stand left of the piece and the site and span y 1.16 to 6.40
# as TXDRV_X1's do, so that a line wire from the left lands on them without
# crossing either column.
set p_x1    0.24
set p_x2    2.04
set n_x1    2.28
set n_x2    4.08

# The cell is 10.56 um wide, the least multiple of 0.48 um that holds the
# piece column right of the line pins, the bias straps and the site column,
# because the straps over the two columns stand 3.28 um apart and a site's
# centre 1.44 um inside the cell's side.
set width   10.56
set piece_x 5.52
set site_x  9.12

load TERM50 -silent
select top cell
erase *

::draw::template $width 7.06 7.47

# ------------------------------------------------------------------------------
# Legs
# ------------------------------------------------------------------------------

# P leg and its turned image
::draw::rppd $leg_x $p_body $leg_w $leg_l
::draw::rppd $leg_x $n_body $leg_w $leg_l

# ------------------------------------------------------------------------------
# Supply piece VDDT
# ------------------------------------------------------------------------------

# The lower pads span y 1.74 to 5.82, 0.24 um clear of the stepped line
# plates. The Metal5 pad stands between the inner SWREF tracks, so that no
# other net crosses the piece's column over its rows, and holds four TopVia1
# rows (5.6 mA at 1.4 mA a cut).
set piece_x1 [expr {$piece_x - $::draw::site_width / 2.0}]
set piece_x2 [expr {$piece_x + $::draw::site_width / 2.0}]
set piece_y1 1.74
set piece_y2 [expr {7.56 - $piece_y1}]
set pad_y1   2.21
set pad_y2   [expr {7.56 - $pad_y1}]

# inner heads, stopped short of the VDD rail
set plate_x1 [expr {$leg_x + 0.02}]
set plate_x2 [expr {$leg_x2 - 0.02}]
::draw::rect metal1 $plate_x1 [expr {$p_body + $leg_l + 0.10}] $plate_x2 3.34
::draw::rect metal1 $plate_x1 4.22 $plate_x2 [expr {$n_body - 0.10}]

# Metal2 across the VDD band, with no Via1 onto the rail
::draw::rect      metal2 $piece_x1 $piece_y1 $piece_x2 $piece_y2
::draw::via_array via1   [expr {$piece_x1 + 0.04}] [expr {$piece_y1 + 0.04}] \
                         [expr {$piece_x2 - 0.04}] 3.30 0.20 0.50 0.41
::draw::via_array via1   [expr {$piece_x1 + 0.04}] 4.26 \
                         [expr {$piece_x2 - 0.04}] [expr {$piece_y2 - 0.04}] 0.20 0.50 0.41

# stack to the Metal5 pad, Metal3 between the inner SWREF tracks
::draw::rect metal3 $piece_x1 2.44 $piece_x2 5.12
::draw::rect metal4 $piece_x1 $piece_y1 $piece_x2 $piece_y2
::draw::rect metal5 $piece_x1 $pad_y1 $piece_x2 $pad_y2
foreach via {via2 via3} {
    ::draw::via_array $via [expr {$piece_x1 + 0.04}] 2.48 [expr {$piece_x2 - 0.04}] 5.08 \
        0.20 0.50 0.41
}
::draw::via_array via4 [expr {$piece_x1 + 0.04}] [expr {$pad_y1 + 0.04}] \
                       [expr {$piece_x2 - 0.04}] [expr {$pad_y2 - 0.04}] 0.20 0.50 0.41

# ------------------------------------------------------------------------------
# VDD strap site
# ------------------------------------------------------------------------------

::draw::site vdd $site_x

# ------------------------------------------------------------------------------
# Line pins
# ------------------------------------------------------------------------------

# The outer head's Metal1 runs on over the body, so that a second Via1 row
# reaches the Metal2 plate and halves the via resistance.
set cut_x1 [expr {$leg_x + 0.12}]
set cut_x2 [expr {$leg_x2 - 0.12}]

# The plates step down under the piece, where they carry only the share of
# the leg current from the cuts to the right, so that the piece's Metal2
# keeps the wide-metal spacing to them.
set step_y 1.50

# P plate, column and pin
::draw::rect      metal1 $plate_x1 [expr {$p_body - 0.36}] $plate_x2 [expr {$p_body + $leg_l - 0.12}]
::draw::cut_row   via1   $cut_x1 $cut_x2 [expr {$p_body - 0.33}] 0.20 0.41
::draw::cut_row   via1   $cut_x1 $cut_x2 [expr {$p_body + 0.08}] 0.20 0.41
::draw::rect      metal2 $p_x1 0.20 $n_x2 1.85
::draw::rect      metal2 $n_x2 0.20 $plate_x2 $step_y
::draw::rect      metal2 $p_x1 0.20 $p_x2 5.14
::draw::rect      metal3 $p_x1 2.44 $p_x2 5.12
::draw::rect      metal4 $p_x1 1.16 $p_x2 6.40
::draw::via_array via2   [expr {$p_x1 + 0.04}] 2.48 [expr {$p_x2 - 0.04}] 5.08 0.20 0.50 0.41
::draw::via_array via3   [expr {$p_x1 + 0.04}] 2.48 [expr {$p_x2 - 0.04}] 5.08 0.20 0.50 0.41

# N plate, column and pin
::draw::rect      metal1 $plate_x1 [expr {$n_body + 0.12}] $plate_x2 [expr {$n_body + $leg_l + 0.36}]
::draw::cut_row   via1   $cut_x1 $cut_x2 [expr {$n_body + $leg_l + 0.13}] 0.20 0.41
::draw::cut_row   via1   $cut_x1 $cut_x2 [expr {$n_body + $leg_l - 0.28}] 0.20 0.41
::draw::rect      metal2 $n_x2 [expr {7.56 - $step_y}] $plate_x2 7.36
::draw::rect      metal2 $n_x1 2.42 $n_x2 7.36
::draw::rect      metal3 $n_x1 2.44 $n_x2 5.12
::draw::rect      metal4 $n_x1 1.16 $n_x2 6.40
::draw::via_array via2   [expr {$n_x1 + 0.04}] 2.48 [expr {$n_x2 - 0.04}] 5.08 0.20 0.50 0.41
::draw::via_array via3   [expr {$n_x1 + 0.04}] 2.48 [expr {$n_x2 - 0.04}] 5.08 0.20 0.50 0.41

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

::draw::pin P    metal4 $p_x1 1.16 $p_x2 6.40 1
::draw::pin N    metal4 $n_x1 1.16 $n_x2 6.40 2
::draw::pin VDDT metal5 $piece_x1 $pad_y1 $piece_x2 $pad_y2 3 power
::draw::template_ports $width 4 5 6 7

property GENERATOR "scripts/draw_TERM50.tcl"
::draw::report_drc
save [file join [::draw::out_dir] TERM50.mag]
quit -noprompt
