# ============================================================================
# limits_two_figures.toml    Runner case with a spec entry of two figures
# ============================================================================

[[spec]]
name    = "power"
figure  = "rf.power_mw"
figure  = "rf.s11_max_db"
max     = 11.7
unit    = "mW"
