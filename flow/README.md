<!--
==============================================================================
README.md  Routed block of IBRIC
==============================================================================
-->

# Routed block

This folder holds the ORFS configuration, the floorplan Tcl, the structural
Verilog and the own current-density and IR-drop checks of the block that
places and routes every IBRIC row cell beside the kit's cells. The block comes
with C2S, and until then `ibric:routed`, `check:block_current_density` and
`check:block_ir_drop` stand in `signoff/pending`.
