# ============================================================================
# limits_garbled_figure.toml    Runner case with a figure that names no bench
# ============================================================================

[[spec]]
name    = "power"
figure  = "rf.power_mw"
max     = 11.7
unit    = "mW"

[[spec]]
name    = "s11"
figure  = "s11_max_db"
max     = -10
unit    = "dB"
