# ============================================================================
# squarelaw.tcl    Square-law W/L cross-check of the table widths
# ============================================================================

namespace eval ossa::squarelaw {
    namespace export card process_transconductance aspect width crosscheck

    # Permittivity of the gate oxide, as EPSROXO = 3.9 of the kit's cards.
    variable oxide_permittivity [expr {3.9 * 8.854e-12}]

    # Low-field mobility UO (m2/Vs) and oxide thickness TOXO (m) of the PSP
    # card of each device, in the kit's sg13g2_moslv_parm.lib and
    # sg13g2_moshv_parm.lib. The cards multiply TOXO by a corner factor,
    # which the mos_tt sections of cornerMOSlv.lib and cornerMOShv.lib set
    # to 1.0000, and take UO unscaled. A test reads both files and compares.
    variable cards {
        sg13_lv_nmos  {uo 0.045582  toxo 2.2404e-09  model sg13g2_lv_nmos_psp  file sg13g2_moslv_parm.lib}
        sg13_lv_pmos  {uo 0.017232  toxo 1.9704e-09  model sg13g2_lv_pmos_psp  file sg13g2_moslv_parm.lib}
        sg13_hv_nmos  {uo 0.046687  toxo 7.4256e-09  model sg13g2_hv_nmos_psp  file sg13g2_moshv_parm.lib}
        sg13_hv_pmos  {uo 0.018428  toxo 6.945e-09   model sg13g2_hv_pmos_psp  file sg13g2_moshv_parm.lib}
    }
}

# ----------------------------------------------------------------------------
# Process constants
# ----------------------------------------------------------------------------

proc ossa::squarelaw::card {device} {
    variable cards
    if {![dict exists $cards $device]} {
        error "squarelaw: unknown device '$device', known devices are [join [dict keys $cards] {, }]"
    }
    return [dict get $cards $device]
}

# mu Cox in A/V2.
proc ossa::squarelaw::process_transconductance {device} {
    variable oxide_permittivity
    set card [card $device]
    return [expr {[dict get $card uo] * $oxide_permittivity / [dict get $card toxo]}]
}

# ----------------------------------------------------------------------------
# Square law
# ----------------------------------------------------------------------------

proc ossa::squarelaw::number {name value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number] || !(abs($number) < Inf)} {
        error "squarelaw: $name '$value' is not a number"
    }
    return $number
}

proc ossa::squarelaw::positive {name value unit} {
    set number [number $name $value]
    if {$number <= 0} {
        error "squarelaw: $name $value $unit is not positive"
    }
    return $number
}

# W/L from I = 1/2 mu Cox (W/L) (VGS - Vth)^2, the law by which the paper
# sizes its transistors ("Ultra-wideband low-noise amplifier using resistive
# feedback and a current-reuse structure", section 2.4, equations 7 to 11,
# and section 2.5, equation 12). The paper prints the factor as mu alone,
# and the mu Cox of the kit's card is taken here. Current and overdrive are
# magnitudes, as in the tables, so a PMOS is sized as an NMOS is.
proc ossa::squarelaw::aspect {device current overdrive} {
    set factor    [process_transconductance $device]
    set current   [positive current $current A]
    set overdrive [positive overdrive $overdrive V]

    # An overdrive below about 1e-160 V squares to zero or gives an infinite
    # W/L, so such a result fails here rather than coming back as Inf.
    set denominator [expr {$factor * $overdrive ** 2}]
    if {$denominator == 0.0 || 2.0 * $current / $denominator == Inf} {
        error "squarelaw: W/L at $current A and overdrive $overdrive V is beyond the range of a double"
    }
    return [expr {2.0 * $current / $denominator}]
}

# Width in um for a length in um.
proc ossa::squarelaw::width {device current overdrive length} {
    set length [positive length $length um]
    return [expr {[aspect $device $current $overdrive] * $length}]
}

# ----------------------------------------------------------------------------
# Cross-check
# ----------------------------------------------------------------------------

# Square-law width beside a table width, at the VGS and Vth that the table
# gives at the sized bias.
proc ossa::squarelaw::crosscheck {device current vgs vth length table_width} {
    card $device
    set vgs         [number VGS $vgs]
    set vth         [number Vth $vth]
    set table_width [positive "table width" $table_width um]
    if {$vgs <= $vth} {
        error "squarelaw: VGS $vgs V is not above the threshold $vth V"
    }

    set aspect [aspect $device $current [expr {$vgs - $vth}]]
    set width  [expr {$aspect * [positive length $length um]}]
    return [dict create aspect $aspect width_um $width table_width_um $table_width ratio [expr {$width / $table_width}]]
}
