# ----------------------------------------------------------------------------
# tiny_ss.toml: two-by-two grid at the slow corner
# ----------------------------------------------------------------------------
name     = "tiny_ss"
corner   = "ss_125C_1v60"
options  = ""
sign_off = true
roles    = ["keeper-hold", "keeper-flip"]

[grid]
slews_ns = [0.0192, 0.136]
loads_ff = [2.54, 15.2]
