# ==============================================================================
# draw_TERM50.tcl  Layout of the 50 ohm termination pair
# ==============================================================================

source [file join [file dirname [info script]] draw_lib.tcl]

# A leg 4.13 um wide, rather than 4.0 um, makes up for the wiring from the pin
# and the rail to the heads, so that the extracted leg is 50 ohm at tt.
set width  6.72
set leg_x  1.36
set leg_w  4.13
set leg_l  0.5
set leg_x2 [expr {$leg_x + $leg_w}]
set p_body 0.815
set n_body [expr {7.56 - $p_body - $leg_l}]

load TERM50 -silent
select top cell
erase *

::draw::template $width 2.88 3.84

# ------------------------------------------------------------------------------
# Legs
# ------------------------------------------------------------------------------

# P leg between the VSS rail's spacing and the NWell edge, N leg its image
# turned by 180 degrees
::draw::rppd $leg_x $p_body $leg_w $leg_l
::draw::rppd $leg_x $n_body $leg_w $leg_l

# ------------------------------------------------------------------------------
# VDD plates from the inner heads to the rail
# ------------------------------------------------------------------------------

set plate_x1 [expr {$leg_x + 0.02}]
set plate_x2 [expr {$leg_x2 - 0.02}]
::draw::rect metal1 $plate_x1 [expr {$p_body + $leg_l + 0.10}] $plate_x2 3.56
::draw::rect metal1 $plate_x1 4.00 $plate_x2 [expr {$n_body - 0.10}]

# ------------------------------------------------------------------------------
# Line pins, sized for 3 mA (2.4 mA with 25% margin)
# ------------------------------------------------------------------------------

# The outer head's Metal1 runs on over the body to the inner plate's spacing,
# so that two Via1 rows reach the Metal2 plate and halve the via resistance.
set cut_x1 [expr {$leg_x + 0.12}]
set cut_x2 [expr {$leg_x2 - 0.12}]

# P: plate over the outer head, column to the pin, pin on Metal2 and Metal3
::draw::rect     metal1 $plate_x1 [expr {$p_body - 0.36}] $plate_x2 [expr {$p_body + $leg_l - 0.12}]
::draw::cut_row  via1   $cut_x1 $cut_x2 [expr {$p_body - 0.33}] 0.20 0.41
::draw::cut_row  via1   $cut_x1 $cut_x2 [expr {$p_body + 0.08}] 0.20 0.41
::draw::rect     metal2 0.24 0.20 $plate_x2 1.85
::draw::rect     metal2 0.24 0.20 1.84 5.14
::draw::rect     metal3 0.24 2.44 1.84 5.12
::draw::via_array via2  0.28 2.48 1.80 5.08 0.20 0.50 0.41

# N: the same turned by 180 degrees
::draw::rect     metal1 $plate_x1 [expr {$n_body + 0.12}] $plate_x2 [expr {$n_body + $leg_l + 0.36}]
::draw::cut_row  via1   $cut_x1 $cut_x2 [expr {$n_body + $leg_l + 0.13}] 0.20 0.41
::draw::cut_row  via1   $cut_x1 $cut_x2 [expr {$n_body + $leg_l - 0.28}] 0.20 0.41
::draw::rect     metal2 $plate_x1 5.71 6.48 7.36
::draw::rect     metal2 4.88 2.42 6.48 7.36
::draw::rect     metal3 4.88 2.44 6.48 5.12
::draw::via_array via2  4.92 2.48 6.44 5.08 0.20 0.50 0.41

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

::draw::pin P metal3 0.24 2.44 1.84 5.12 1
::draw::pin N metal3 4.88 2.44 6.48 5.12 2
::draw::template_ports $width 3 4 5 6

property GENERATOR "scripts/draw_TERM50.tcl"
::draw::report_drc
save [file join [::draw::out_dir] TERM50.mag]
quit -noprompt
