# ==============================================================================
# draw_TERM50.tcl  Layout of the 50 ohm termination pair
# ==============================================================================

source [file join [file dirname [info script]] draw_lib.tcl]

# Legs are 4.15 um wide instead of 4.0 um to make up for the wiring to their
# heads, so that the extracted leg is 50 ohm at tt.
set width  7.68
set leg_x  2.80
set leg_w  4.15
set leg_l  0.5
set leg_x2 [expr {$leg_x + $leg_w}]
set p_body 0.815
set n_body [expr {7.56 - $p_body - $leg_l}]

# Both line pins stand left of the VDD site and span y 1.16 to 6.40 as
# TXDRV_X1's do, so that a line wire from the left lands on them without
# crossing the site.
set p_x1    0.24
set p_x2    2.04
set n_x1    2.28
set n_x2    4.08
set site_x  5.52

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
# VDD plates and strap site
# ------------------------------------------------------------------------------

# inner heads to the VDD rail
set plate_x1 [expr {$leg_x + 0.02}]
set plate_x2 [expr {$leg_x2 - 0.02}]
::draw::rect metal1 $plate_x1 [expr {$p_body + $leg_l + 0.10}] $plate_x2 3.56
::draw::rect metal1 $plate_x1 4.00 $plate_x2 [expr {$n_body - 0.10}]

# The site is sized for a 3.3 mA leg at ff, so its Metal5 pad spans the band
# between the inner SWREF tracks to hold three TopVia1 rows.
::draw::site vdd $site_x 2.44

# ------------------------------------------------------------------------------
# Line pins
# ------------------------------------------------------------------------------

# The outer head's Metal1 runs on over the body, so that a second Via1 row
# reaches the Metal2 plate and halves the via resistance.
set cut_x1 [expr {$leg_x + 0.12}]
set cut_x2 [expr {$leg_x2 - 0.12}]

# P plate, column and pin
::draw::rect      metal1 $plate_x1 [expr {$p_body - 0.36}] $plate_x2 [expr {$p_body + $leg_l - 0.12}]
::draw::cut_row   via1   $cut_x1 $cut_x2 [expr {$p_body - 0.33}] 0.20 0.41
::draw::cut_row   via1   $cut_x1 $cut_x2 [expr {$p_body + 0.08}] 0.20 0.41
::draw::rect      metal2 $p_x1 0.20 $plate_x2 1.85
::draw::rect      metal2 $p_x1 0.20 $p_x2 5.14
::draw::rect      metal3 $p_x1 2.44 $p_x2 5.12
::draw::rect      metal4 $p_x1 1.16 $p_x2 6.40
::draw::via_array via2   [expr {$p_x1 + 0.04}] 2.48 [expr {$p_x2 - 0.04}] 5.08 0.20 0.50 0.41
::draw::via_array via3   [expr {$p_x1 + 0.04}] 2.48 [expr {$p_x2 - 0.04}] 5.08 0.20 0.50 0.41

# N plate, column and pin
::draw::rect      metal1 $plate_x1 [expr {$n_body + 0.12}] $plate_x2 [expr {$n_body + $leg_l + 0.36}]
::draw::cut_row   via1   $cut_x1 $cut_x2 [expr {$n_body + $leg_l + 0.13}] 0.20 0.41
::draw::cut_row   via1   $cut_x1 $cut_x2 [expr {$n_body + $leg_l - 0.28}] 0.20 0.41
::draw::rect      metal2 $n_x1 5.71 $plate_x2 7.36
::draw::rect      metal2 $n_x1 2.42 $n_x2 7.36
::draw::rect      metal3 $n_x1 2.44 $n_x2 5.12
::draw::rect      metal4 $n_x1 1.16 $n_x2 6.40
::draw::via_array via2   [expr {$n_x1 + 0.04}] 2.48 [expr {$n_x2 - 0.04}] 5.08 0.20 0.50 0.41
::draw::via_array via3   [expr {$n_x1 + 0.04}] 2.48 [expr {$n_x2 - 0.04}] 5.08 0.20 0.50 0.41

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

::draw::pin P metal4 $p_x1 1.16 $p_x2 6.40 1
::draw::pin N metal4 $n_x1 1.16 $n_x2 6.40 2
::draw::template_ports $width 3 4 5 6

property GENERATOR "scripts/draw_TERM50.tcl"
::draw::report_drc
save [file join [::draw::out_dir] TERM50.mag]
quit -noprompt
