# ----------------------------------------------------------------------------
# fast_options.toml: fast-sim simulator options on the small grid
# ----------------------------------------------------------------------------
name    = "fast_options"
corner  = "tt_025C_1v80"
options = "reltol=1e-2 method=trap"

[grid]
slews_ns = [0.0192, 0.136]
loads_ff = [2.54, 15.2]
