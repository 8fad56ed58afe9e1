# ==============================================================================
# draw_TERM50.tcl  Layout of the 50 ohm termination pair
# ==============================================================================

source [file join [file dirname [info script]] draw_lib.tcl]

set width 6.72
load TERM50 -silent
select top cell
erase *

::draw::template $width 2.88 3.84

# ------------------------------------------------------------------------------
# Legs
# ------------------------------------------------------------------------------

# P leg centred between the VSS rail's spacing and the NWell edge, N leg its
# image turned by 180 degrees
::draw::rppd 1.36 0.815 4.0 0.5
::draw::rppd 1.36 6.245 4.0 0.5

# ------------------------------------------------------------------------------
# VDD plates from the inner heads to the rail
# ------------------------------------------------------------------------------

::draw::rect metal1 1.38 1.415 5.34 3.56
::draw::rect metal1 1.38 4.00  5.34 6.145

# ------------------------------------------------------------------------------
# Line pins, sized for 3 mA (2.4 mA with 25% margin)
# ------------------------------------------------------------------------------

# P: plate over the outer head, column to the pin, pin on Metal2 and Metal3
::draw::cut_row  via1   1.48 5.24 0.485 0.20 0.41
::draw::rect     metal2 0.24 0.20 5.34 1.85
::draw::rect     metal2 0.24 0.20 1.84 5.14
::draw::rect     metal3 0.24 2.44 1.84 5.12
::draw::via_array via2  0.28 2.48 1.80 5.08 0.20 0.50 0.41

# N: the same turned by 180 degrees
::draw::cut_row  via1   1.48 5.24 6.875 0.20 0.41
::draw::rect     metal2 1.38 5.71 6.48 7.36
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
