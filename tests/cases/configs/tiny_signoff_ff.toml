# ----------------------------------------------------------------------------
# tiny_signoff_ff.toml: two-by-two grid as a sign-off configuration
# ----------------------------------------------------------------------------
name     = "tiny_signoff_ff"
corner   = "ff_n40C_1v95"
options  = ""
sign_off = true
roles    = ["keeper-flip"]

[grid]
slews_ns = [0.0192, 0.136]
loads_ff = [2.54, 15.2]
