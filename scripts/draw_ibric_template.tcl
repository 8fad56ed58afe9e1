# ==============================================================================
# draw_ibric_template.tcl  Template layout every IBRIC cell starts from
# ==============================================================================

source [file join [file dirname [info script]] draw_lib.tcl]

set width  3.84
set site_x 1.44

load ibric_template -silent
select top cell
erase *

# The bias straps cross the VDD band, so both stand right of the site column
# with the wide-metal spacing to its pads.
::draw::template $width 3.00 3.48
::draw::site vdd $site_x
::draw::template_ports $width 1 2 3 4

property GENERATOR "scripts/draw_ibric_template.tcl"
::draw::report_drc
save [file join [::draw::out_dir] ibric_template.mag]
quit -noprompt
