# ============================================================================
# limits_no_such_figure.toml    Runner case naming a figure no bench prints
# ============================================================================

[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name    = "power"
figure  = "rf.power_mw"
max     = 11.7
unit    = "mW"

[[spec]]
name    = "missing"
figure  = "rf.no_such_figure"
max     = 1
