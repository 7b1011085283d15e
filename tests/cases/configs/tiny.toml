# ----------------------------------------------------------------------------
# tiny.toml: two-by-two grid for fast flow tests
# ----------------------------------------------------------------------------
name     = "tiny"
corner   = "tt_025C_1v80"
options  = ""
sign_off = true
roles    = ["keeper-flip", "verilog"]

[grid]
slews_ns = [0.0192, 0.136]
loads_ff = [2.54, 15.2]
