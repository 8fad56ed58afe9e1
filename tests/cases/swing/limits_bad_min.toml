# Hand-written test input: limits whose swing min is a string, not a number.

[[spec]]
name   = "demo_swing"
min    = "70"
