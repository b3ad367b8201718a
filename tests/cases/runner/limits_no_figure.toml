# ============================================================================
# limits_no_figure.toml    Runner case with a spec entry of no figure
# ============================================================================

[[spec]]
name    = "power"
figure  = "rf.power_mw"
max     = 11.7
unit    = "mW"

[[spec]]
name    = "s11"
max     = -10
unit    = "dB"
