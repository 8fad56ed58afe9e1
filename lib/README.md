<!--
==============================================================================
README.md  Liberty views of IBRIC
==============================================================================
-->

# Liberty views

This folder holds `ibric_tt_1p20V_25C.lib` and `ibric_ss_1p08V_125C.lib`,
written by Tcl in `char/` from the project's own ngspice runs on the extracted
netlists. TERM50 and BIASMIR have no timing arcs. TXDRV_X1 and RXAMP have
Verilog models, whose logic the sign-off compares with ngspice, but no Liberty
file is written for them yet. The Liberty writer comes with C2S and S2C.
