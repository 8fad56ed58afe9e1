# Hand-written test input: a block header with one closing bracket.

[[spec]
name = "half_row"
min  = 1
