# ----------------------------------------------------------------------------
# unknown_corner.toml: configuration naming a corner the kit has not
# ----------------------------------------------------------------------------
name    = "unknown_corner"
corner  = "nokit_025C_1v80"
options = ""

[grid]
slews_ns = [0.0192, 0.136]
loads_ff = [2.54, 15.2]
