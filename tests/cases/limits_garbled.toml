# ============================================================================
#  limits_garbled.toml      a bound given with its unit
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name   = "idd"
figure = "dc.idd_ma"
max    = 8 mA
unit   = "mA"
