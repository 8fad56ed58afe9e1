# Hand-written test input: limits with a spec line that has no equals sign.

[[spec]]
name   = "demo_swing"
min      70
