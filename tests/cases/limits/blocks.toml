# Hand-written test input: a table, two spec blocks and a corner, with a
# comment after a value and a # inside a string.
version = 1

[signoff]
name = "not a block"

[[spec]]
name  = "first_row"   # the first row
about = "a # inside a string"
min   = 1

[[corner]]
name = "tt"

[[spec]]
name = "last_row"
max  = 2
