# ============================================================================
# crossings.toml    Two corner crossings of the Monte Carlo tests
# ============================================================================

include = "signoff/lna.toml"

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.2
temp    = -40
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 1.2
temp    = 85
res     = "bcs"
cap     = "bcs"
