# ----------------------------------------------------------------------------
# tiny_signoff_ss.toml: two-by-two grid as a sign-off configuration
# ----------------------------------------------------------------------------
name     = "tiny_signoff_ss"
corner   = "ss_125C_1v60"
options  = ""
sign_off = true
roles    = ["keeper-hold", "keeper-flip"]

[grid]
slews_ns = [0.0192, 0.136]
loads_ff = [2.54, 15.2]
