# ==============================================================================
# draw_RXMSFF_M.tcl  Layout of RXMSFF's master latch
# ==============================================================================

# The master is RXLATCH with a hold tail of 6 units (15 fingers in each half)
# in place of 7. The slave, which holds RXMSFF's output while the master
# tracks, is RXLATCH itself.
set latch_cell      RXMSFF_M
set latch_generator scripts/draw_RXMSFF_M.tcl
set htails(lower)   15
set htails(upper)   15
source [file join [file dirname [info script]] draw_RXLATCH.tcl]
