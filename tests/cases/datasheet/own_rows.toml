# ==============================================================================
# own_rows.toml  Configuration with one row of the project's own
# ==============================================================================

parasitics = "rc"

[[spec]]
name    = "rxmsff_fullclk_sens"
figure  = "rxmsff_fullclk.sens_mv"
cell    = "RXMSFF"
max     = 100
unit    = "mV"
about   = "smallest input retimed without error, ideal full-swing clocks"
corners = ["ss"]
reason  = "stated at ss"
