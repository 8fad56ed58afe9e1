<!--
==============================================================================
README.md  Liberty views of IBRIC
==============================================================================
-->

# Liberty views

No Liberty file is written yet. The folder will hold `ibric_tt_1p20V_25C.lib`
and `ibric_ss_1p08V_125C.lib`, written by Tcl in `char/` from the project's
own ngspice runs on the extracted netlists. The Liberty writer comes first for
RXLATCH, RXMSFF and C2S. TERM50 and BIASMIR have no timing arcs. TXDRV_X1,
RXAMP, C2S, RXLATCH and RXMSFF have Verilog models, whose logic the sign-off
compares with ngspice.
