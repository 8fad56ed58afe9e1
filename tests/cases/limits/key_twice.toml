# Hand-written test input: a key other than name, min or max given twice.

[[spec]]
name   = "demo_row"
figure = "demo.swing_mv"
figure = "demo.rate_gbps"
