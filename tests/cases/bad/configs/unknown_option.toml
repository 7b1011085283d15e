# ----------------------------------------------------------------------------
# unknown_option.toml: configuration with an option ngspice is not given
# ----------------------------------------------------------------------------
name    = "unknown_option"
corner  = "tt_025C_1v80"
options = "reltol=1e-2 sprinkle=3"

[grid]
slews_ns = [0.0192, 0.136]
loads_ff = [2.54, 15.2]
