<!--
==============================================================================
README.md  Routed block of IBRIC
==============================================================================
-->

# Routed block

This folder holds the ORFS configuration, the floorplan Tcl, the structural
Verilog and the own current-density, IR-drop and strap-stack checks of the
block that places and routes every IBRIC row cell beside the kit's cells.
`make block` builds it into `build/block`, and `make block-checks` runs the
checks on it.
The main README's section 5 describes the block and gives its figures.

`tclsh flow/neighbour.tcl CELL NET` judges one cell's supply rail on its own,
with the ff current drawn as the block checks draw it and an ideal stack of a
neighbour at each of the cell's edges, from the cell's committed LEF and
layout.
