# Hand-written test input: limits whose demo bench allows a 5 % energy agreement.

kind = "cells"

[[corner]]
name = "tt"

[[spec]]
name   = "demo_energy_agree"
figure = "demo.energy_agree_pct"
max    = 5
unit   = "%"
about  = "Tcl trapezoid against .meas integration"

[[spec]]
name   = "demo_swing"
figure = "demo.swing_mv"
min    = 70
unit   = "mV"
