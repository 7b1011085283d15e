# ----------------------------------------------------------------------------
# tiny_other.toml: two-by-two grid at tt, not a sign-off configuration
# ----------------------------------------------------------------------------
name    = "tiny_other"
corner  = "tt_025C_1v80"
options = ""

[grid]
slews_ns = [0.0192, 0.136]
loads_ff = [2.54, 15.2]
