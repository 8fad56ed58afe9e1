# Hand-written test input: swing rows for the rate walk, one of them without a min.

kind = "cells"

[[corner]]
name = "tt"
vdd  = 1.20

[[spec]]
name   = "demo_swing"
figure = "demo.swing_mv"
min    = 70     # mV
unit   = "mV"
about  = "a # inside a string is no comment"

[[spec]]
name   = "maxonly_swing"
figure = "maxonly.swing_mv"
max    = 400
unit   = "mV"

[[spec]]
name   = "demo_energy_agree"
figure = "demo.energy_agree_pct"
max    = 2
unit   = "%"
