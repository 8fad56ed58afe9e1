# ==============================================================================
# draw_ibric_template.tcl  Template layout every IBRIC cell starts from
# ==============================================================================

source [file join [file dirname [info script]] draw_lib.tcl]

set width 1.44
load ibric_template -silent
select top cell
erase *

::draw::template $width 0.48 0.96
::draw::template_ports $width 1 2 3 4

property GENERATOR "scripts/draw_ibric_template.tcl"
::draw::report_drc
save [file join [::draw::out_dir] ibric_template.mag]
quit -noprompt
