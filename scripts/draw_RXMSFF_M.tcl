# ==============================================================================
# draw_RXMSFF_M.tcl  Layout of RXMSFF's master latch
# ==============================================================================

# The master is RXLATCH with a hold tail of 6 units (15 fingers in each half)
# in place of 7, and loads of 4.22 um in place of 3.58 um (1154 ohm in place
# of 990 ohm at tt, 7/6 of RXLATCH's), so that it holds its output at
# RXLATCH's swing. The slave, which holds RXMSFF's output while the master
# tracks, is RXLATCH itself.
set latch_cell      RXMSFF_M
set latch_generator scripts/draw_RXMSFF_M.tcl
set htails(lower)   15
set htails(upper)   15
set load_l          4.22
source [file join [file dirname [info script]] draw_RXLATCH.tcl]
