# Hand-written test input: limits that hold the swing row twice.

[[spec]]
name   = "demo_swing"
min    = 70

[[spec]]
name   = "demo_swing"
min    = 80
