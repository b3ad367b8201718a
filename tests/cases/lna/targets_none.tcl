# ============================================================================
# targets_none.tcl    Targets case that sets no targets
# ============================================================================
# Hand-written. `ossa size lna` reads this file and writes sizes.tcl.
# Currents are in A, voltages in V, lengths in um, capacitances in F and
# frequencies in Hz.

set goals {}

# ----------------------------------------------------------------------------
# Corners and band
# ----------------------------------------------------------------------------

# The band, the supply, the port impedance and the board's DC block stand
# here alone. The benches, the testbenches and the CACE datasheet read them
# from this file, the Python scripts from build/targets/lna.json. The supply
# must equal the vdd of every corner of the locked specification.
dict set goals supply          1.2
dict set goals sizing_corner   typical
dict set goals check_corner    slow_hot
dict set goals fast_corner     fast_cold
dict set goals band            {0.7e9 4.6e9}
dict set goals band_points     9
dict set goals port_ohm        50.0

# The board's DC block, least and largest. The sizer and the rf bench hold
# the least, the wake bench the largest.
dict set goals dc_block_range  {25e-12 100e-12}

# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

# Every NMOS gate sits at the mirror's VBN, so one gm/ID sets them all.
# Each PMOS is diode-connected at DC, and its gm/ID sets the drain level.
dict set goals mirror          {current 0.24e-3  gm_id 8.2}
dict set goals stage1          {current 3.95e-3  pmos_gm_id 5.5}
dict set goals stage2          {current 1.4e-3   pmos_gm_id 4.5}
dict set goals stage3          {current 1.65e-3  drain 0.645}
dict set goals length          0.13
dict set goals finger          5.0

# Channel noise against 4 k T gm, from doc/cases/channel_noise.spice.
dict set goals gamma           {sg13_lv_nmos 0.84  sg13_lv_pmos 1.58}

# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

dict set goals resistor_width  {R1 1.0  R2 0.5  RD 1.0  RREF 0.5  RB 0.5}
dict set goals corner_hz       0.15e9
dict set goals divider         8.0
dict set goals wake_ns         7.0
# The search stops R2 at 8 kohm. The margins gain about 0.05 dB from 8 to
# 50 kohm, while R2 times the capacitance of X2 sets how fast X2 settles
# after a wake.
dict set goals feedback_range  {R1 {200 800}  R2 {1000 8000}}

# Devices that the sizer does not size.
dict set goals fixed {
    M7    {model sg13_lv_pmos  w  10.0  l 0.13  ng  2}
    M8    {model sg13_lv_nmos  w   1.0  l 0.13  ng  1}
    M9    {model sg13_lv_pmos  w   1.0  l 0.13  ng  1}
    M10   {model sg13_lv_nmos  w   0.5  l 0.13  ng  1}
    C8    {model cap_cmim      w  30.0  l 30.0  count 1}
}

# ----------------------------------------------------------------------------
# Layout allowances
# ----------------------------------------------------------------------------

# Wiring capacitance of each node, from the capacitance removed per net in
# the noise budget of the landed layout, less the Metal5 plates of the
# landed capacitors on that node.
dict set goals wiring {
    IN      22.6e-15
    GN1     22.6e-15
    GP1     24.3e-15
    D1      54.7e-15
    X2      25.4e-15
    GN2     11.6e-15
    GP2     11.4e-15
    D2      23.9e-15
    G5       8.3e-15
    D3      20.6e-15
    OUT     19.2e-15
}

# What the wiring resistance and the 40 mismatch samples cost at slow_hot
# in the landed design's sign-off, taken off each margin. The power
# allowance is three standard deviations of the 200 samples of make mc at
# fast_cold, 0.277 mW at commit 6733374.
dict set goals allowance       {s11_db 0.26  s21_db 1.12  nf_db 0.26  power_mw 0.83}

# ----------------------------------------------------------------------------
# Operating-point search
# ----------------------------------------------------------------------------

# Range of each axis of the search, from a low end to a high end in a
# count of evenly spaced points. Currents are in A, the stage-3 drain in V.
dict set goals search {
    mirror_current   {0.20e-3  0.60e-3  5}
    mirror_gm_id     {6.0      10.0     5}
    stage1_current   {3.0e-3   4.6e-3   5}
    stage1_gm_id     {4.0      7.0      5}
    stage2_current   {0.8e-3   2.0e-3   5}
    stage2_gm_id     {3.5      6.5      5}
    stage3_current   {1.2e-3   2.2e-3   5}
    stage3_drain     {0.50     0.80     5}
}

# Passes over every axis, halvings of the spans about the best point, and
# worker processes that share the candidates.
dict set goals search_counts   {passes 2  refinements 2  jobs 2}

# The margin that the design aims at in each row. Each margin is divided by
# it, and the point with the greatest least quotient wins.
dict set goals aim             {s11_db 1.0  s21_db 1.0  nf_db 0.3  power_share 0.2}

# The reference current charges the NMOS gate networks to VBN within this
# share of the wake aim. The self-biased nodes slew in the rest of it.
dict set goals wake            {aim_ns 20.0  charge_share 0.5}

# Power levels of the frontier, in mW.
dict set goals frontier_mw     {7.0  8.0  9.0  10.0  11.0  11.7}
