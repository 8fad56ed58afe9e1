# Hand-written test input: limits with a spec block that has no name.

[[spec]]
name   = "demo_swing"
min    = 70

[[spec]]
figure = "demo.rate_gbps"
min    = 3.2
