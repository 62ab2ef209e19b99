# ============================================================================
#  limits_duplicate.toml      a row with its bound given twice
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name   = "ibody"
figure = "dc.ibody_ua"
max    = 1
max    = 10
unit   = "uA"
