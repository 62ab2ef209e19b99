# ============================================================================
#  limits_unclosed.toml      an array without its closing bracket
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name    = "gain"
figure  = "sp.gain_db"
min     = 14
corners = ["tt", "ss_cold", "ff_hot"
unit    = "dB"
