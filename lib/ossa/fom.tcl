# ============================================================================
# fom.tcl    Figure of merit and the paper's comparison table
# ============================================================================

namespace eval ossa::fom {
    namespace export figure rows status compare

    # Inputs rounded to half a printed digit (0.05 dB of gain and NF, 0.05 mW)
    # move the FOM of the "This Work" row by up to 3.3 %, so 3.5 % is allowed.
    variable tolerance 0.035

    # ------------------------------------------------------------------------
    # Table 1 of the paper
    # ------------------------------------------------------------------------

    # The rows are transcribed from Table 1 (section 4) of "Ultra-wideband
    # low-noise amplifier using resistive feedback and a current-reuse
    # structure", in the order of its columns: This Work, [4], [5], [1],
    # [10], [2]. Bold math digits and minus signs of the text layer are
    # written here in ASCII, and a band "a~b" is split into low and high.
    # Reference [1] gives a single NF of 3.5 dB, so its minimum and maximum
    # are both 3.5. The table gives the NF of This Work as 5.7~5.8 dB,
    # rounded from the 5.74-5.88 dB of the text of section 3.
    #
    # Fields: reference, band low and high (GHz), gain (dB), supply (V),
    # power (mW), process, NF min and max (dB), S11 (dB, as text), FOM.
    variable table {
        {reference "This Work" low_ghz 1.16 high_ghz 10.34 gain_db 15.3
         supply_v 1.8 power_mw 11.7 process "180 nm" nf_min_db 5.7 nf_max_db 5.8
         s11 "< -10" fom 9.67}
        {reference "[4]" low_ghz 0.4 high_ghz 2.9 gain_db 20
         supply_v 1.2 power_mw 29 process "65 nm" nf_min_db 2 nf_max_db 2.5
         s11 "-" fom 8.16}
        {reference "[5]" low_ghz 1 high_ghz 20 gain_db 12.8
         supply_v 1.6 power_mw 20.3 process "180 nm" nf_min_db 3.3 nf_max_db 5.5
         s11 "< -10" fom 22.7}
        {reference "[1]" low_ghz 0.7 high_ghz 4.6 gain_db 10.8
         supply_v 1.4 power_mw 6.16 process "130 nm" nf_min_db 3.5 nf_max_db 3.5
         s11 "-" fom 0.74}
        {reference "[10]" low_ghz 0.1 high_ghz 7 gain_db 12.6
         supply_v 0.5 power_mw 0.75 process "90 nm" nf_min_db 5.5 nf_max_db 6.5
         s11 "< -10" fom 20.89}
        {reference "[2]" low_ghz 3.1 high_ghz 10.6 gain_db 15.02
         supply_v 1.5 power_mw 18.9 process "180 nm" nf_min_db 3.1 nf_max_db 4.4
         s11 "< -9.4" fom 6.65}
    }
}

# ----------------------------------------------------------------------------
# Figure of merit
# ----------------------------------------------------------------------------

# Equation 13 of the paper (section 3.1), whose text layer garbles it:
#
#     FOM = S21 (linear) x BW (GHz) / (Pdc (mW) x (NFmin (linear) - 1))
#
# with S21 as a linear power ratio 10^(S21 dB / 10) and the noise factor
# as 10^(NFmin dB / 10). The paper's own figures (15.3 dB, 9.18 GHz,
# 11.7 mW, 5.74 dB) give its 9.67 in this form only.
proc ossa::fom::figure {s21_db bandwidth_ghz power_mw nf_db} {
    foreach {name value} [list s21_db $s21_db bandwidth_ghz $bandwidth_ghz \
                              power_mw $power_mw nf_db $nf_db] {
        number $name $value
    }
    if {$bandwidth_ghz <= 0.0} {
        error "fom: the bandwidth of $bandwidth_ghz GHz is not positive"
    }
    if {$power_mw <= 0.0} {
        error "fom: the power of $power_mw mW is not positive"
    }
    set excess [expr {10.0 ** ($nf_db / 10.0) - 1.0}]
    if {$excess <= 0.0} {
        error "fom: the noise figure of $nf_db dB is not above 0 dB"
    }
    set gain [expr {10.0 ** ($s21_db / 10.0)}]
    return [expr {$gain * $bandwidth_ghz / ($power_mw * $excess)}]
}

# A finite number, or an error that names the argument.
proc ossa::fom::number {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "fom: $name '$value' is not a finite number"
    }
}

# ----------------------------------------------------------------------------
# Comparison with Table 1
# ----------------------------------------------------------------------------

# The rows of Table 1 as a list of dicts.
proc ossa::fom::rows {} {
    variable table
    return $table
}

# "reproduces" when the recomputed FOM lies within tolerance x published
# of the published one, on either side, and "compared only" otherwise.
proc ossa::fom::status {recomputed published {tolerance ""}} {
    if {$tolerance eq ""} {
        set tolerance $::ossa::fom::tolerance
    }
    number recomputed $recomputed
    number published $published
    number tolerance $tolerance
    if {$published <= 0.0} {
        error "fom: the published figure of merit $published is not positive"
    }
    if {$tolerance < 0.0} {
        error "fom: the tolerance $tolerance is negative"
    }
    if {abs($recomputed - $published) <= $tolerance * $published} {
        return reproduces
    }
    return "compared only"
}

# Each row's FOM recomputed by equation 13 from its band width, gain,
# power and least NF, against the FOM the paper prints.
proc ossa::fom::compare {{tolerance ""}} {
    set result {}
    foreach row [rows] {
        set recomputed [figure [dict get $row gain_db] \
            [expr {[dict get $row high_ghz] - [dict get $row low_ghz]}] \
            [dict get $row power_mw] [dict get $row nf_min_db]]
        set published [dict get $row fom]
        lappend result [dict create \
            reference  [dict get $row reference] \
            published  $published \
            recomputed $recomputed \
            status     [status $recomputed $published $tolerance]]
    }
    return $result
}
