# ==============================================================================
# lef.tcl  Write one cell's LEF abstract with detailed obstructions
# ==============================================================================

set cell $::env(CELL)
set out  $::env(OUT)

addpath mag
load $cell -silent
select top cell
lef write $out
quit -noprompt
