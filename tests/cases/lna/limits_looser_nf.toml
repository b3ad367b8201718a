# ============================================================================
# limits_looser_nf.toml    Limits case with an NF limit looser than the locked one
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

# Wire resistance is extracted as well as capacitance, because the gate and
# source wiring of stage 1 adds noise at 4.6 GHz.
[[cell]]
name       = "lna"
parasitics = "rc"

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 1.2
temp    = 85
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "fast_cold"
process = "ff"
vdd     = 1.2
temp    = -40
res     = "bcs"
cap     = "bcs"

# ----------------------------------------------------------------------------
# Binding rows, 0.7 to 4.6 GHz, 50 ohm ports
# ----------------------------------------------------------------------------

[[spec]]
name    = "s11"
figure  = "rf.s11_max_db"
max     = -10
unit    = "dB"
samples = 40
corners = ["typical", "slow_hot", "fast_cold"]
reason  = "40 mismatch samples at each corner"
about   = "input match, worst point across the band"

[[spec]]
name    = "s21"
figure  = "rf.s21_min_db"
min     = 10.8
unit    = "dB"
samples = 40
corners = ["typical", "slow_hot", "fast_cold"]
reason  = "40 mismatch samples at each corner"
about   = "forward gain, lowest point across the band"

[[spec]]
name    = "nf"
figure  = "rf.nf_max_db"
max     = 5.89
unit    = "dB"
samples = 40
corners = ["typical", "slow_hot", "fast_cold"]
reason  = "40 mismatch samples at each corner"
about   = "noise figure with a 50 ohm source, worst point across the band"

[[spec]]
name    = "power"
figure  = "rf.power_mw"
min     = 2.0
max     = 11.7
unit    = "mW"
samples = 40
corners = ["typical", "slow_hot", "fast_cold"]
reason  = "40 mismatch samples at each corner"
about   = "total supply power with EN high, bias included; below 2 mW the block is not biased"

[[spec]]
name    = "k"
figure  = "rf.k_min"
min     = 1
samples = 40
corners = ["typical", "slow_hot", "fast_cold"]
reason  = "40 mismatch samples at each corner"
about   = "Rollett stability factor K, lowest point across the band (must exceed 1)"

[[spec]]
name    = "delta"
figure  = "rf.delta_max"
max     = 1
samples = 40
corners = ["typical", "slow_hot", "fast_cold"]
reason  = "40 mismatch samples at each corner"
about   = "magnitude of the S-parameter determinant, highest point across the band (must stay below 1)"

[[spec]]
name    = "s12"
figure  = "rf.s12_max_db"
max     = -30
unit    = "dB"
samples = 40
corners = ["typical", "slow_hot", "fast_cold"]
reason  = "40 mismatch samples at each corner"
about   = "reverse isolation, worst point across the band"

[[spec]]
name    = "sleep"
figure  = "wake.sleep_uw"
max     = 2
unit    = "uW"
about   = "total supply power with EN low"

# ----------------------------------------------------------------------------
# Stretch rows, printed only
# ----------------------------------------------------------------------------

[[spec]]
name    = "s21_peak"
figure  = "rf.s21_peak_db"
min     = 15.3
unit    = "dB"
stretch = true
about   = "peak forward gain"

[[spec]]
name    = "fom"
figure  = "rf.fom"
min     = 9.67
stretch = true
about   = "figure of merit of the reference paper, equation 13"

[[spec]]
name    = "wake"
figure  = "wake.wake_ns"
unit    = "ns"
stretch = true
about   = "time from the EN rising edge until the gain stays within 1 dB of its final value"
