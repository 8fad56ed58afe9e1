# ==============================================================================
# own_rows_twice.toml  Configuration repeating a limits row
# ==============================================================================

parasitics = "rc"

[[spec]]
name    = "rxmsff_sens"
figure  = "rxmsff_fullclk.sens_mv"
cell    = "RXMSFF"
max     = 100
unit    = "mV"
about   = "smallest input retimed without error, ideal full-swing clocks"
corners = ["ss"]
reason  = "stated at ss"
