# Hand-written test input: limits with a tighter rxamp swing and energy agreement.

[[spec]]
name   = "rxamp_swing"
figure = "rxamp.swing_mv"
min    = 210
unit   = "mV"

[[spec]]
name   = "rxamp_energy_agree"
figure = "rxamp.energy_agree_pct"
max    = 0.5
unit   = "%"

[[spec]]
name   = "txdrv_x1_swing"
figure = "txdrv_x1.swing_mv"
min    = 300
unit   = "mV"

[[spec]]
name   = "txdrv_x1_energy_agree"
figure = "txdrv_x1.energy_agree_pct"
max    = 2
unit   = "%"
