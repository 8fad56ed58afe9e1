# ==============================================================================
# gds.tcl  Write one cell's GDS from its Magic layout
# ==============================================================================

set cell $::env(CELL)
set out  $::env(OUT)

addpath mag
load $cell -silent
select top cell
gds write $out
quit -noprompt
