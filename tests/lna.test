# ============================================================================
# lna.test    Tests of the LNA expressions, stages and sizing helpers
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1

set cases [file join $here cases lna]

# ----------------------------------------------------------------------------
# Scratch folder and helpers
# ----------------------------------------------------------------------------

# The capacitor and resistor decks of the passives run here.
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-lna-test-[pid]]
} else {
    set scratch [file join /tmp ossa-lna-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch
set ossa::passives::folder $scratch

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {$tolerance * 100}] % of $expected"
}

# A complex value against a complex expectation, relative to its magnitude.
proc near_complex {value expected tolerance} {
    lassign $value a b
    lassign $expected c d
    if {hypot($a - $c, $b - $d) <= $tolerance * hypot($c, $d)} {
        return ok
    }
    return "$value is not within [expr {$tolerance * 100}] % of $expected"
}

proc finite {value} {
    return [expr {abs($value) < 1e300}]
}

proc rounded {values {places 6}} {
    return [lmap value $values {format %.${places}g $value}]
}

# One gate branch of a stage, an ideal one unless told otherwise: gm in S,
# capacitances in F, rb in ohm.
proc gate {args} {
    return [dict merge {gm 0.05  cgs 0.0  cgd 0.0  cdd 0.0  cdg 0.0  coupling 1.0  plate 0.0
                        rb 1e15  return ground} $args]
}

# ----------------------------------------------------------------------------
# Test amplifier
# ----------------------------------------------------------------------------

# Devices: gm and gds in S, capacitances in F.
set amplifier [dict create \
    devices {
        M1  {gm 0.03  gds 0.002   cgg 150e-15  cgd 40e-15  cdd 80e-15  cdg 45e-15  gamma 1.58}
        M2  {gm 0.05  gds 0.003   cgg  80e-15  cgd 20e-15  cdd 40e-15  cdg 22e-15  gamma 0.84}
        M3  {gm 0.01  gds 0.0008  cgg  60e-15  cgd 15e-15  cdd 30e-15  cdg 17e-15  gamma 1.58}
        M4  {gm 0.02  gds 0.0012  cgg  30e-15  cgd  8e-15  cdd 16e-15  cdg  9e-15  gamma 0.84}
        M5  {gm 0.03  gds 0.001   cgg  40e-15  cgd 10e-15  cdd 20e-15  cdg 11e-15  gamma 0.84}
    } \
    resistors {
        R1   400.0  R2   3000.0  RD   340.0
        RB1 3000.0  RB2  3000.0  RB3 3000.0  RB4 3000.0  RB5 3000.0
    } \
    capacitors {
        C1  1.0e-12  C2  2.0e-12  C3  2.0e-12  C4  0.5e-12
        C5  1.0e-12  C6  0.4e-12  C7  3.0e-12
    } \
    nodes {
        IN   20e-15  GN1  20e-15  GP1  20e-15  D1   20e-15
        X2   20e-15  GN2  20e-15  GP2  20e-15  D2   20e-15
        G5   20e-15  D3   20e-15  OUT  20e-15
    } \
    dc_block 25e-12 \
    port_ohm 50.0 \
    kelvin   300.15]

# The amplifier with every capacitance tiny, every coupling capacitor and
# the DC block 1 F, and every Rb 1e12 ohm, so that only gm, gds and the
# feedback resistors are left.
proc resistive {design} {
    set tiny 1e-21
    foreach name [dict keys [dict get $design devices]] {
        foreach key {cgg cgd cdd cdg} {
            dict set design devices $name $key $tiny
        }
    }
    foreach name [dict keys [dict get $design nodes]] {
        dict set design nodes $name $tiny
    }
    foreach name [dict keys [dict get $design capacitors]] {
        dict set design capacitors $name 1.0
    }
    foreach name {RB1 RB2 RB3 RB4 RB5} {
        dict set design resistors $name 1e12
    }
    dict set design dc_block 1.0
    return $design
}

# ----------------------------------------------------------------------------
# Complex numbers
# ----------------------------------------------------------------------------

test lna-complex-add {three values add part by part} -body {
    ossa::lna::add {1 2} {3 -5} {0.5 0}
} -result {4.5 -3.0}

test lna-complex-subtract {the second value is taken from the first} -body {
    list [rounded [ossa::lna::subtract {1 2} {3 -5}]] [rounded [ossa::lna::subtract {3 -5} {1 2}]]
} -result {{-2 7} {2 -7}}

# (1 + 2j)(3 - 5j) = 3 - 5j + 6j + 10 = 13 + j
test lna-complex-multiply {one product against a hand calculation} -body {
    ossa::lna::multiply {1 2} {3 -5}
} -result {13.0 1.0}

# (13 + j)(3 + 5j) / 34 = (39 - 5 + j(65 + 3)) / 34 = 1 + 2j
test lna-complex-divide {one quotient against a hand calculation} -body {
    near_complex [ossa::lna::divide {13.0 1.0} {3.0 -5.0}] {1.0 2.0} 1e-12
} -result ok

test lna-complex-divide-integers {integer parts divide as real numbers} -body {
    near_complex [ossa::lna::divide {1 0} {2 0}] {0.5 0.0} 1e-12
} -result ok

test lna-complex-divide-zero {division by a complex zero fails} -body {
    ossa::lna::divide {1 0} {0.0 0.0}
} -returnCodes error -result {lna: division by a complex zero}

# 1 / (3 + 4j) = (3 - 4j) / 25
test lna-complex-inverse {one inverse against a hand calculation} -body {
    ossa::lna::inverse {3 4}
} -result {0.12 -0.16}

test lna-complex-inverse-zero {the inverse of zero fails} -body {
    ossa::lna::inverse {0.0 0.0}
} -returnCodes error -result {lna: division by a complex zero}

test lna-complex-scale {both parts are scaled} -body {
    ossa::lna::scale {1.5 -2} -2.0
} -result {-3.0 4.0}

test lna-complex-magnitude {|3 - 4j| is 5} -body {
    ossa::lna::magnitude {3 -4}
} -result 5.0

# 20 log10 |10j| = 20, and 20 log10 5 = 13.979; a power ratio would give 10.
test lna-complex-decibels {decibels are of the amplitude} -body {
    list [ossa::lna::decibels {0 10}] [format %.3f [ossa::lna::decibels {3 4}]]
} -result {20.0 13.979}

# -1 / (1e9 x 1e-12) = -1000 ohm
test lna-complex-capacitor {1 pF at 1e9 rad/s is -1000j ohm} -body {
    near_complex [ossa::lna::capacitor 1e9 1e-12] {0.0 -1000.0} 1e-12
} -result ok

test lna-complex-capacitor-zero {a capacitance of zero fails} -body {
    ossa::lna::capacitor 1e9 0.0
} -returnCodes error -result {lna: capacitance 0.0 is not positive}

test lna-complex-capacitor-negative {a negative capacitance fails} -body {
    ossa::lna::capacitor 1e9 -1e-12
} -returnCodes error -result {lna: capacitance -1e-12 is not positive}

test lna-complex-capacitor-garbled {a capacitance with a unit fails} -body {
    ossa::lna::capacitor 1e9 1pF
} -returnCodes error -match glob -result {*non-numeric*}

# 1 / (1/(-100j) + 1/100) = 1 / (0.01 + 0.01j) = 50 - 50j
test lna-complex-parallel {two impedances in parallel} -body {
    list [ossa::lna::parallel {100 0} {100 0}] [ossa::lna::parallel {0 -100} {100 0}]
} -result {{50.0 0.0} {50.0 -50.0}}

test lna-complex-value {a plain number becomes real, a pair stays} -body {
    list [ossa::lna::value 5] [ossa::lna::value {1 2}]
} -result {{5.0 0.0} {1 2}}

test lna-complex-value-garbled {a word fails} -body {
    ossa::lna::value abc
} -returnCodes error -match glob -result {*floating-point number*}

# ----------------------------------------------------------------------------
# Expressions of the paper
# ----------------------------------------------------------------------------

# 1 / (1/100 + 0.01 + 0.01j) = (0.02 - 0.01j) / 0.0005 = 40 - 20j
test lna-equation-1 {Zin is Rf in parallel with 1 / Ygates} -body {
    near_complex [ossa::lna::input_impedance {100 0} {0.01 0.01}] {40.0 -20.0} 1e-9
} -result ok

# (300 + 100) / (1 + 0.05 x 100) = 400 / 6 = 66.667 ohm
test lna-equation-3 {Rf of a resistive stage} -body {
    near_complex [ossa::lna::feedback_resistance {300 0} 0.05 {100 0}] {66.6667 0.0} 1e-6
} -result ok

# (300 - 100j) / (1 - 5j) = (300 - 100j)(1 + 5j) / 26 = (800 + 1400j) / 26
test lna-equation-3-reactive {Rf of a stage with a capacitive drain} -body {
    near_complex [ossa::lna::feedback_resistance {300 0} 0.05 {0 -100}] {30.7692 53.8462} 1e-6
} -result ok

# 1 / (1e9 x 1e-12) = 1000 ohm of coupling in series with 200 - 300j
test lna-equation-4 {ZL is the coupling capacitor in series with the gate} -body {
    near_complex [ossa::lna::load_impedance 1e9 1e-12 {200 -300}] {200.0 -1300.0} 1e-9
} -result ok

# -gm / YD = -0.05 / 0.01
test lna-equation-5-open {A of a stage without feedback is -gm / YD} -body {
    near_complex [ossa::lna::stage_gain 0.05 {0 0} {0.01 0}] {-5.0 0.0} 1e-12
} -result ok

# (1/300 - 15/300) / (1/300 + 3/300) = -14 / 4
test lna-equation-5 {A of a stage with feedback} -body {
    near_complex [ossa::lna::stage_gain 0.05 [list [expr {1.0 / 300.0}] 0] {0.01 0}] {-3.5 0.0} 1e-12
} -result ok

# 1 + |2|^2 (S/8) / (|1|^2 S) = 1 + 4/8
test lna-equation-6 {F of one contribution beside the source} -body {
    ossa::lna::noise_factor {1 0} 1.6e-20 [list {2 0} 0.2e-20]
} -result 1.5

# 1 + |2j|^2 (S/8) / (|0.5|^2 S) = 1 + 0.5 / 0.25; |Hs| in place of |Hs|^2 gives 2.0
test lna-equation-6-squares {F takes the squares of both transfers} -body {
    list [ossa::lna::noise_factor {0 1} 1.0 {{0 -2} 0.125}] \
         [ossa::lna::noise_factor {0.5 0} 1.0 {{0 2} 0.125}]
} -result {1.5 3.0}

test lna-equation-6-quiet {F without contributions is 1} -body {
    ossa::lna::noise_factor {1 0} 1.6e-20 {}
} -result 1.0

test lna-equation-6-no-transfer {a source with no transfer fails} -body {
    ossa::lna::noise_factor {0 0} 1.6e-20 [list {2 0} 0.2e-20]
} -returnCodes error -result {lna: the source has no transfer to the output}

test lna-equation-6-no-density {a source with no density fails} -body {
    ossa::lna::noise_factor {1 0} 0.0 [list {2 0} 0.2e-20]
} -returnCodes error -result {lna: the source has no transfer to the output}

# 10 log10 1.5 = 1.761 dB; 20 log10 would give 3.522 dB
test lna-noise-figure {NF is 10 log10 F} -body {
    list [format %.3f [ossa::lna::noise_figure 1.5]] [ossa::lna::noise_figure 10.0]
} -result {1.761 10.0}

test lna-noise-figure-zero {a noise factor of zero fails} -body {
    ossa::lna::noise_figure 0.0
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

set omega [expr {2.0 * acos(-1.0) * 1e9}]

# Yf = 1/300 S, YD = 0.002 + 0.008 = 0.01 S, gm = 0.05 S:
# A = (1/300 - 15/300) / (1/300 + 3/300) = -3.5
test lna-stage-gain {an ideal gate gives the gain of equation 5} -body {
    set stage [ossa::lna::stage $omega [list [gate]] 300.0 0.002 {0.008 0.0}]
    near_complex [dict get $stage gain] {-3.5 0.0} 1e-6
} -result ok

# Rf = (300 + 100) / (1 + 0.05 x 100) = 400 / 6 ohm, so Yin = 0.015 S
test lna-stage-input {an ideal gate gives the input admittance 1 / Rf of equation 3} -body {
    set stage [ossa::lna::stage $omega [list [gate]] 300.0 0.002 {0.008 0.0}]
    near_complex [dict get $stage input] {0.015 0.0} 1e-6
} -result ok

test lna-stage-branches {two gates of 25 mS act as one of 50 mS} -body {
    set half [gate gm 0.025]
    set stage [ossa::lna::stage $omega [list $half $half] 300.0 0.002 {0.008 0.0}]
    list [near_complex [dict get $stage gain] {-3.5 0.0} 1e-6] \
         [near_complex [dict get $stage input] {0.015 0.0} 1e-6]
} -result {ok ok}

# At 1e9 rad/s: Ycc = 1 mS j, Ygs = (0.5 + 0.1) mS j with the plate, 1/rb = 0.5 mS.
# Divider Ycc / (Ycc + Ygs + 1/rb) = j / (0.5 + 1.6j) = (1.6 + 0.5j) / 2.81
#   = 0.569395 + 0.177936j
# Without feedback A = -gm divider / YL = -5 divider = -2.846975 - 0.889680j
test lna-stage-divider {the gate divider scales gm} -body {
    set branch [gate coupling 1e-12 cgs 0.5e-12 plate 0.1e-12 rb 2000.0]
    set stage [ossa::lna::stage 1e9 [list $branch] "" 0.0 {0.01 0.0}]
    near_complex [dict get $stage gain] {-2.846975 -0.889680} 1e-6
} -result ok

# Ycc (1 - divider) = 1 mS j (0.430605 - 0.177936j) = (0.177936 + 0.430605j) mS,
# which is Ycc in series with Ygs + 1/rb.
test lna-stage-divider-input {without feedback the input is the gate branch} -body {
    set branch [gate coupling 1e-12 cgs 0.5e-12 plate 0.1e-12 rb 2000.0]
    set stage [ossa::lna::stage 1e9 [list $branch] "" 0.0 {0.01 0.0}]
    near_complex [dict get $stage input] {0.177936e-3 0.430605e-3} 1e-6
} -result ok

# With the coupling capacitor 1 F the gate is the input, and an Rb of
# 1000 ohm to the drain is a feedback resistor.
# A = (1/1000 - 0.05) / (1/1000 + 0.01) = -0.049 / 0.011 = -4.4545
# Rf = (1000 + 100) / (1 + 0.05 x 100) = 183.33 ohm, Yin = 5.4545 mS
test lna-stage-drain-return {an Rb returned to the drain acts as feedback} -body {
    set stage [ossa::lna::stage $omega [list [gate rb 1000.0 return drain]] "" 0.0 {0.01 0.0}]
    list [near_complex [dict get $stage gain] {-4.454545 0.0} 1e-6] \
         [near_complex [dict get $stage input] {5.454545e-3 0.0} 1e-6]
} -result {ok ok}

# Without feedback, at 1e9 rad/s, cgd = 0 and cdd = 10 pF:
#   YD = 0.01 + 0.01j S, so A = -0.05 / (0.01 + 0.01j) = -2.5 + 2.5j
test lna-stage-drain-capacitance {the drain capacitance loads the drain} -body {
    set stage [ossa::lna::stage 1e9 [list [gate cdd 10e-12]] "" 0.0 {0.01 0.0}]
    near_complex [dict get $stage gain] {-2.5 2.5} 1e-6
} -result ok

# Without feedback, at 1e9 rad/s, cgd = 0 and cdg = 20 pF:
#   the drain takes gm - j w Cdg = 0.05 - 0.02j, so A = -(0.05 - 0.02j) / 0.01 = -5 + 2j
test lna-stage-transcapacitance {the drain-gate transcapacitance lowers the forward transadmittance} -body {
    set stage [ossa::lna::stage 1e9 [list [gate cdg 20e-12]] "" 0.0 {0.01 0.0}]
    near_complex [dict get $stage gain] {-5.0 2.0} 1e-6
} -result ok

test lna-stage-missing {a gate branch without rb fails} -body {
    ossa::lna::stage $omega [list [dict remove [gate] rb]] 300.0 0.002 {0.008 0.0}
} -returnCodes error -match glob -result {*rb*}

# Ys = 0.02 S, Yf = 1/300 S, gm = 0.05 S, YD = 0.01 S:
#   (0.02 + 1/300) vx - 1/300 vd       = ix
#   (0.05 - 1/300) vx + (1/300 + 0.01) vd = id
# det = (7/300)(4/300) + (1/300)(14/300) = 42/90000 = 7/15000
# ix = 1 mA: vx = (4/300) 1e-3 / det = 0.2/7 V,  vd = -(14/300) 1e-3 / det = -0.1 V
# id = 1 mA: vx = (1/300) 1e-3 / det = 0.05/7 V, vd = (7/300) 1e-3 / det = 0.05 V
test lna-solve {node voltages of a stage against a hand solution} -body {
    set stage [ossa::lna::stage $omega [list [gate]] 300.0 0.0 {0.01 0.0}]
    lassign [ossa::lna::solve $stage {0.02 0.0} {1e-3 0.0} {0.0 0.0}] input1 drain1
    lassign [ossa::lna::solve $stage {0.02 0.0} {0.0 0.0} {1e-3 0.0}] input2 drain2
    list [near_complex $input1 [list [expr {0.2 / 7}] 0.0] 1e-6] [near_complex $drain1 {-0.1 0.0} 1e-6] \
         [near_complex $input2 [list [expr {0.05 / 7}] 0.0] 1e-6] [near_complex $drain2 {0.05 0.0} 1e-6]
} -result {ok ok ok ok}

# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------

test lna-network-finite {every figure is finite at both band edges} -body {
    set bad {}
    foreach frequency {0.7e9 4.6e9} {
        set result [ossa::lna::network $amplifier $frequency]
        foreach name {zin s11 s21} {
            foreach part [dict get $result $name] {
                if {![finite $part]} {
                    lappend bad "$name at $frequency"
                }
            }
        }
        if {![finite [dict get $result nf]]} {
            lappend bad "nf at $frequency"
        }
    }
    set bad
} -result {}

# Stage 2: ZD = 1 / (0.0008 + 0.0012) = 500 ohm,
#   Rf2 = (3000 + 500) / (1 + 0.03 x 500) = 3500 / 16 = 218.75 ohm
# Stage 1: YD = 0.002 + 0.003 + 1/218.75 = 0.0095714 S, ZD = 104.478 ohm,
#   Rf1 = (400 + 104.478) / (1 + 0.08 x 104.478) = 504.478 / 9.3582 = 53.908 ohm
test lna-network-resistive-input {the input resistance is equation 3 nested for stages 1 and 2} -body {
    set result [ossa::lna::network [resistive $amplifier] 1e9]
    near_complex [dict get $result zin] {53.908 0.0} 0.01
} -result ok

# A1 = (1/400 - 0.08) / (1/400 + 0.0095714) = -0.0775 / 0.0120714 = -6.4201
# A2 = (1/3000 - 0.03) / (1/3000 + 0.002) = -0.0296667 / 0.0023333 = -12.714
# A3 = -0.03 / (0.001 + 1/340 + 1/50) = -0.03 / 0.0239412 = -1.2531
# S21 = 2 x 53.908 / 103.908 x A1 A2 A3 = 1.03761 x (-102.285) = -106.13
test lna-network-resistive-gain {S21 is 2 Zin / (Rs + Zin) A1 A2 A3} -body {
    set result [ossa::lna::network [resistive $amplifier] 1e9]
    near_complex [dict get $result s21] {-106.13 0.0} 0.01
} -result ok

# By the resistive form, R1 400 ohm gives 53.9 ohm and |S11| = 3.9 / 103.9,
# or -28.5 dB; R1 4000 ohm gives 4104.5 / 9.358 = 438.6 ohm and
# |S11| = 388.6 / 488.6, or -2.0 dB.
test lna-network-match {S11 is below -10 dB near 50 ohm and above it far from it} -body {
    set design $amplifier
    dict set design resistors R1 4000.0
    set matched [ossa::lna::network $amplifier 1e9]
    set far [ossa::lna::network $design 1e9]
    list [expr {[ossa::lna::decibels [dict get $matched s11]] < -10.0}] \
         [expr {[ossa::lna::decibels [dict get $far s11]] > -10.0}]
} -result {1 1}

# The break of the match on the resistive amplifier, where Zin is Rf1 of
# equation 3 with ZD1 = 104.478 ohm and gm1 = 0.08 S. S11 reaches -10 dB
# where |S11| = 10^-0.5 = 0.316228 and Zin = 50 x 1.316228 / 0.683772 =
# 96.2475 ohm, so R1 = 96.2475 x (1 + 0.08 x 104.478) - 104.478
# = 900.704 - 104.478 = 796.23 ohm. A resistor line of no end and 1 ohm
# per um makes the length the resistance at either corner.
test lna-r1-break-resistive {R1 at which S11 reaches -10 dB against a hand calculation} -body {
    set line {end 0.0  per_um 1.0}
    set targets {band {0.7e9 4.6e9}  band_points 3}
    near [ossa::lna::bisect [list ossa::lna::r1_error [resistive $amplifier] $targets $line $line -10.0] \
        400.0 4000.0 "the break of R1"] 796.23 1e-3
} -result ok

test lna-network-noise {NF is above 0 dB} -body {
    expr {[dict get [ossa::lna::network $amplifier 1e9] nf] > 0.0}
} -result 1

test lna-network-missing-resistor {a design without RB3 fails} -body {
    set design $amplifier
    ossa::lna::network [dict unset design resistors RB3] 1e9
} -returnCodes error -match glob -result {*RB3*}

test lna-network-missing-capacitor {a design without C7 fails} -body {
    set design $amplifier
    ossa::lna::network [dict unset design capacitors C7] 1e9
} -returnCodes error -match glob -result {*C7*}

test lna-network-garbled-resistor {an R2 of 3k fails} -body {
    set design $amplifier
    ossa::lna::network [dict set design resistors R2 3k] 1e9
} -returnCodes error -match glob -result {*non-numeric*}

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

test lna-targets-real {the design's targets load} -body {
    set targets [ossa::lna::targets [file join $root design lna targets.tcl]]
    list [dict get $targets supply] [dict get $targets sizing_corner]
} -result {1.2 typical}

test lna-targets-missing-file {a missing file fails} -body {
    ossa::lna::targets [file join $cases no_such_targets.tcl]
} -returnCodes error -match glob -result {lna: cannot read targets */no_such_targets.tcl}

test lna-targets-none {a file that sets no targets fails} -body {
    ossa::lna::targets [file join $cases targets_none.tcl]
} -returnCodes error -match glob -result {lna: targets */targets_none.tcl sets no variable 'targets'}

test lna-targets-not-dictionary {targets that are no dictionary fail} -body {
    ossa::lna::targets [file join $cases targets_not_dictionary.tcl]
} -returnCodes error -match glob -result {lna: targets in */targets_not_dictionary.tcl are not a dictionary}

test lna-targets-missing-key {targets without dc_block_range fail} -body {
    ossa::lna::targets [file join $cases targets_missing_key.tcl]
} -returnCodes error -match glob -result {lna: targets in */targets_missing_key.tcl have no 'dc_block_range'}

test lna-targets-unknown-key {targets with an unknown key fail} -body {
    ossa::lna::targets [file join $cases targets_unknown_key.tcl]
} -returnCodes error -match glob -result {lna: targets in */targets_unknown_key.tcl have an unknown key 'temperature'}

test lna-targets-garbled {a supply of 1.2V fails} -body {
    ossa::lna::targets [file join $cases targets_garbled.tcl]
} -returnCodes error -match glob -result {lna: targets in */targets_garbled.tcl: supply '1.2V' is not a positive number}

test lna-targets-zero {a divider of zero fails} -body {
    ossa::lna::targets [file join $cases targets_zero.tcl]
} -returnCodes error -match glob -result {lna: targets in */targets_zero.tcl: divider '0.0' is not a positive number}

test lna-targets-negative {a negative stage-1 current fails} -body {
    ossa::lna::targets [file join $cases targets_negative.tcl]
} -returnCodes error -match glob -result {lna: targets in */targets_negative.tcl: stage1 current '-3.95e-3' is not a positive number}

test lna-targets-garbled-band {a band edge of 4.6GHz fails} -body {
    ossa::lna::targets [file join $cases targets_garbled_band.tcl]
} -returnCodes error -match glob -result {lna: targets in */targets_garbled_band.tcl: *band*}

# ----------------------------------------------------------------------------
# Band points
# ----------------------------------------------------------------------------

test lna-band-frequencies {nine points from 0.7 to 4.6 GHz, 0.4875 GHz apart} -body {
    set frequencies [ossa::lna::band_frequencies {band {0.7e9 4.6e9} band_points 9}]
    list [llength $frequencies] [lindex $frequencies 0] [lindex $frequencies 1] [lindex $frequencies end]
} -result {9 700000000.0 1187500000.0 4600000000.0}

test lna-band-frequencies-two {two points are the band edges} -body {
    ossa::lna::band_frequencies {band {0.7e9 4.6e9} band_points 2}
} -result {700000000.0 4600000000.0}

test lna-band-frequencies-one {one point fails} -body {
    ossa::lna::band_frequencies {band {0.7e9 4.6e9} band_points 1}
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# Limits and margins
# ----------------------------------------------------------------------------

test lna-limits-real {the binding limits of the specification} -body {
    set limits [ossa::lna::limits [file join $root signoff lna.limits.toml]]
    lmap {name bound} {s11 max  s21 min  nf max  power max  power min} {
        dict get $limits $name $bound
    }
} -result {-10 10.8 5.88 11.7 2.0}

test lna-limits-missing-file {a missing file fails} -body {
    ossa::lna::limits [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {lna: cannot read limits */no_such_limits.toml}

test lna-limits-no-nf {a copy without the nf entry fails} -body {
    ossa::lna::limits [file join $cases limits_no_nf.toml]
} -returnCodes error -match glob -result {lna: */limits_no_nf.toml has no max of spec nf}

test lna-limits-garbled {an nf max of 5.8.8 fails} -body {
    ossa::lna::limits [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {lna: */limits_garbled.toml spec nf max '5.8.8' is not a number}

# S11 -10 - (-12) - 0.26 = 1.74, NF 5.88 - 4 - 0.26 = 1.62,
# S21 14 - 1.12 - 10.8 = 2.08
test lna-margins {margins after the allowances against a hand calculation} -body {
    set margins [ossa::lna::margins {s11_max_db -12.0  s21_min_db 14.0  nf_max_db 4.0} \
        {s11 {max -10}  s21 {min 10.8}  nf {max 5.88}} \
        {allowance {s11_db 0.26  s21_db 1.12  nf_db 0.26}}]
    lmap name {s11 nf s21} {format %.2f [dict get $margins $name]}
} -result {1.74 1.62 2.08}

test lna-margins-missing {targets without allowances fail} -body {
    ossa::lna::margins {s11_max_db -12.0  s21_min_db 14.0  nf_max_db 4.0} \
        {s11 {max -10}  s21 {min 10.8}  nf {max 5.88}} {}
} -returnCodes error -match glob -result {*allowance*}

# ----------------------------------------------------------------------------
# Sizing helpers
# ----------------------------------------------------------------------------

# 10.007 / 2 = 5.0035 rounds to 5.00; 10.013 / 2 = 5.0065 rounds to 5.01,
# so the total is 2 x 5.01 = 10.02.
test lna-fingers-grid {each finger is on the 0.01 um grid} -body {
    list [ossa::lna::fingers 10.007 5.0] [ossa::lna::fingers 10.013 5.0]
} -result {{10.00 2} {10.02 2}}

# 12.4 / 5 = 2.48 and 12.6 / 5 = 2.52
test lna-fingers-count {the count is the nearest to width over finger} -body {
    list [ossa::lna::fingers 12.4 5.0] [ossa::lna::fingers 12.6 5.0]
} -result {{12.40 2} {12.60 3}}

test lna-fingers-one {below half a finger there is still one} -body {
    list [ossa::lna::fingers 2.4 5.0] [ossa::lna::fingers 1.0 5.0]
} -result {{2.40 1} {1.00 1}}

# 13 / 5 = 2.6 is nearest to 3 fingers. Each finger is 4.33 um on the
# 10 nm grid, so the drawn width is 3 x 4.33 = 12.99 um.
test lna-fingers-integers {integer width and finger round as real numbers} -body {
    ossa::lna::fingers 13 5
} -result {12.99 3}

test lna-fingers-zero-width {a width of zero fails} -body {
    ossa::lna::fingers 0.0 5.0
} -returnCodes error -match glob -result *

test lna-fingers-zero-finger {a finger of zero fails} -body {
    ossa::lna::fingers 10.0 0.0
} -returnCodes error -match glob -result {*cannot be drawn*}

test lna-fingers-garbled {a width of 1O.0 fails} -body {
    ossa::lna::fingers 1O.0 5.0
} -returnCodes error -match glob -result {*cannot be drawn*}

# 100 x 100^(1/2) = 1000
test lna-log-points-rising {rising ends are included} -body {
    rounded [ossa::lna::log_points 100.0 10000.0 3]
} -result {100 1000 10000}

test lna-log-points-falling {falling ends are included} -body {
    rounded [ossa::lna::log_points 10000.0 100.0 3]
} -result {10000 1000 100}

# The feedback ranges of the targets are written as integers.
test lna-log-points-integers-falling {falling integer ends are included} -body {
    rounded [ossa::lna::log_points 10000 100 3]
} -result {10000 1000 100}

# sqrt(200 x 700) = 374.166
test lna-log-points-integers {integer ends that are not multiples are included} -body {
    rounded [ossa::lna::log_points 200 700 3]
} -result {200 374.166 700}

test lna-log-points-one {a single point fails} -body {
    ossa::lna::log_points 100.0 1000.0 1
} -returnCodes error -match glob -result *

test lna-bisect-rising {the root of x2 - 2} -body {
    near [ossa::lna::bisect {apply {{x} {expr {$x * $x - 2.0}}}} 0.0 2.0 "the square"] [expr {sqrt(2.0)}] 1e-12
} -result ok

test lna-bisect-falling {the root of 3 - x2} -body {
    near [ossa::lna::bisect {apply {{x} {expr {3.0 - $x * $x}}}} 0.0 2.0 "the square"] [expr {sqrt(3.0)}] 1e-12
} -result ok

test lna-bisect-none {no sign change fails} -body {
    ossa::lna::bisect {apply {{x} {expr {$x * $x - 2.0}}}} 2.0 3.0 "the square"
} -returnCodes error -result {lna: the square has no solution between 2.0 and 3.0 V}

test lna-bisect-edge {a root just past the end fails, one just inside is found} -body {
    set line {apply {{x} {expr {$x - 1.0}}}}
    list [catch {ossa::lna::bisect $line 0.0 0.999 "the line"} message] $message \
         [near [ossa::lna::bisect $line 0.0 1.001 "the line"] 1.0 1e-12]
} -result {1 {lna: the line has no solution between 0.0 and 0.999 V} ok}

test lna-score-lesser {the lesser of the S11 and NF margins, in both orders} -body {
    list [ossa::lna::feedback_score {s11 0.5  nf 1.2  s21 0.3}] \
         [ossa::lna::feedback_score {s11 1.2  nf 0.5  s21 0.3}]
} -result {0.5 0.5}

test lna-score-s21-edge {an S21 margin of zero is met, one just below is not} -body {
    list [ossa::lna::feedback_score {s11 1.0  nf 2.0  s21 0.0}] \
         [format %.2f [ossa::lna::feedback_score {s11 1.0  nf 2.0  s21 -0.01}]]
} -result {1.0 -100.01}

test lna-score-s21-below {S21 missed scores below a poor point with S21 met} -body {
    expr {[ossa::lna::feedback_score {s11 5.0  nf 5.0  s21 -0.01}]
          < [ossa::lna::feedback_score {s11 -20.0  nf -20.0  s21 0.0}]}
} -result 1

test lna-score-missing {margins without S21 fail} -body {
    ossa::lna::feedback_score {s11 1.0  nf 2.0}
} -returnCodes error -match glob -result {*s21*}

# ----------------------------------------------------------------------------
# Predicted power against the limit
# ----------------------------------------------------------------------------

test lna-power-edge {11.69 mW is within the 11.7 mW limit, 11.71 mW is not} -body {
    list [format %.2f [ossa::lna::check_powers {typical 0.01169} 11.7]] \
         [catch {ossa::lna::check_powers {typical 0.01171} 11.7} message] $message
} -result {11.69 1 {lna: the predicted power at typical is 11.710 mW, above the limit of 11.7 mW}}

test lna-power-zero {a power of zero fails} -body {
    ossa::lna::check_powers {typical 0.0} 11.7
} -returnCodes error -result {lna: the predicted power at typical is 0.000 mW, which is not positive}

# The supply power that a stage current taken off in place of added gave.
test lna-power-negative {a negative power fails} -body {
    ossa::lna::check_powers {typical 0.009  slow_hot -0.00067  fast_cold 0.0105} 11.7
} -returnCodes error -result {lna: the predicted power at slow_hot is -0.670 mW, which is not positive}

test lna-power-greatest {the greatest power is judged in either order} -body {
    lmap powers {{typical 0.009  fast_cold 0.0118} {fast_cold 0.0118  typical 0.009}} {
        catch {ossa::lna::check_powers $powers 11.7} message
        set message
    }
} -result {{lna: the predicted power at fast_cold is 11.800 mW, above the limit of 11.7 mW} {lna: the predicted power at fast_cold is 11.800 mW, above the limit of 11.7 mW}}

test lna-power-least {the least power is judged in either order} -body {
    lmap powers {{typical 0.009  slow_hot -0.001} {slow_hot -0.001  typical 0.009}} {
        catch {ossa::lna::check_powers $powers 11.7} message
        set message
    }
} -result {{lna: the predicted power at slow_hot is -1.000 mW, which is not positive} {lna: the predicted power at slow_hot is -1.000 mW, which is not positive}}

test lna-power-none {no predicted power fails} -body {
    ossa::lna::check_powers {} 11.7
} -returnCodes error -result {lna: no predicted power to check}

test lna-power-garbled {a power of 9mW fails} -body {
    ossa::lna::check_powers {typical 9mW} 11.7
} -returnCodes error -result {lna: the predicted power '9mW' at typical is not a number}

test lna-power-limit-garbled {a limit of 11.7mW fails} -body {
    ossa::lna::check_powers {typical 0.009} 11.7mW
} -returnCodes error -result {lna: a power limit of '11.7mW' mW is not a positive number}

# ----------------------------------------------------------------------------
# Agreement with ngspice
# ----------------------------------------------------------------------------

# The tolerances are 1 dB of gain, 10 % of the ngspice input resistance
# and 0.5 dB of NF.
proc row {gain gain_ngspice rin rin_ngspice nf nf_ngspice} {
    return [dict create gain_db $gain gain_db_ngspice $gain_ngspice rin $rin rin_ngspice $rin_ngspice \
        nf_db $nf nf_db_ngspice $nf_ngspice]
}

# Each tolerance of ossa::lna::agreement, with 0.01 on either side of it.
set tolerance [dict get $::ossa::lna::agreement gain_db]
test lna-agreement-gain {gain just inside and just past its tolerance, both signs} -body {
    lmap gain [list [expr {12.0 + $tolerance - 0.01}] [expr {12.0 + $tolerance + 0.01}] \
                    [expr {12.0 - $tolerance + 0.01}] [expr {12.0 - $tolerance - 0.01}]] {
        ossa::lna::agreement_misses [row $gain 12.0  50.0 50.0  4.0 4.0]
    }
} -result {{} gain {} gain}

# A fraction of 50 ohm, so 0.01 of it is 0.5 ohm.
set tolerance [dict get $::ossa::lna::agreement rin_fraction]
test lna-agreement-rin {input resistance just inside and just past its tolerance, both signs} -body {
    lmap rin [list [expr {50.0 * (1.0 + $tolerance - 0.01)}] [expr {50.0 * (1.0 + $tolerance + 0.01)}] \
                   [expr {50.0 * (1.0 - $tolerance + 0.01)}] [expr {50.0 * (1.0 - $tolerance - 0.01)}]] {
        ossa::lna::agreement_misses [row 12.0 12.0  $rin 50.0  4.0 4.0]
    }
} -result {{} rin {} rin}

set tolerance [dict get $::ossa::lna::agreement nf_db]
test lna-agreement-nf {NF just inside and just past its tolerance, both signs} -body {
    lmap nf [list [expr {4.0 + $tolerance - 0.01}] [expr {4.0 + $tolerance + 0.01}] \
                  [expr {4.0 - $tolerance + 0.01}] [expr {4.0 - $tolerance - 0.01}]] {
        ossa::lna::agreement_misses [row 12.0 12.0  50.0 50.0  $nf 4.0]
    }
} -result {{} nf {} nf}

test lna-agreement-all {every figure missed} -body {
    ossa::lna::agreement_misses [row 14.0 12.0  60.0 50.0  3.0 4.0]
} -result {gain rin nf}

test lna-agreement-missing {a row without the ngspice NF fails} -body {
    ossa::lna::agreement_misses [dict remove [row 12.0 12.0  50.0 50.0  4.0 4.0] nf_db_ngspice]
} -returnCodes error -match glob -result {*nf_db_ngspice*}

test lna-agreement-garbled {an input resistance of fifty fails} -body {
    ossa::lna::agreement_misses [row 12.0 12.0  fifty 50.0  4.0 4.0]
} -returnCodes error -match glob -result {*non-numeric*}

# ----------------------------------------------------------------------------
# Capacitors and time constants
# ----------------------------------------------------------------------------

# cap_bcs holds 0.9 of the nominal 1.5 fF/um2, so 5625 um2 is 7.59 pF,
# below the PCell's 8 pF: the area rule MIM.g decides.
test lna-mim-area {just under and just over 5625 um2 at cap_bcs} -body {
    set area [dict get [ossa::passives::capacitor cap_bcs] area]
    lmap factor {0.999 1.001} {
        dict get [ossa::lna::mim [expr {$area * 5625.0 * $factor}] cap_bcs] count
    }
} -result {1 2}

# 7.99 pF at 1.5 fF/um2 is 5327 um2, below MIM.g: the 8 pF limit decides.
test lna-mim-farad {just under and just over 8 pF at cap_typ} -body {
    lmap farad {7.99e-12 8.01e-12} {
        dict get [ossa::lna::mim $farad cap_typ] count
    }
} -result {1 2}

test lna-mim-enough {the instances hold at least the capacitance within MIM.g} -body {
    set short {}
    foreach {farad cap} {7.58e-12 cap_bcs  7.61e-12 cap_bcs  7.99e-12 cap_typ  8.01e-12 cap_typ} {
        set device [ossa::lna::mim $farad $cap]
        set w [dict get $device w]
        set l [dict get $device l]
        if {[dict get $device count] * [ossa::passives::capacitance $cap $w $l] < $farad || $w * $l > 5625.0} {
            lappend short "$farad at $cap"
        }
    }
    set short
} -result {}

test lna-mim-zero {a capacitance of zero fails} -body {
    ossa::lna::mim 0.0 cap_typ
} -returnCodes error -match glob -result {passives: capacitance * is not positive}

test lna-mim-corner {an unknown capacitor corner fails} -body {
    ossa::lna::mim 1e-12 cap_nokit
} -returnCodes error -match glob -result {passives: unknown capacitor corner 'cap_nokit'*}

set coupling {model cap_cmim  w 30.0  l 30.0  count 2}

# rppd 1 um wide at res_typ: 70 + 260 x 10 / 1.012 = 2639.17 ohm.
# Two 30 um squares at cap_typ: 2 x (1.5e-15 x 900 + 40e-18 x 120) = 2.7096 pF.
# Rb Cc = 2639.17 x 2.7096e-12 = 7.1511 ns
test lna-time-constant-typical {Rb Cc at typical against a hand calculation} -body {
    near [dict get [ossa::lna::time_constants 1.0 10.0 $coupling] typical] 7.1511e-9 1e-3
} -result ok

test lna-time-constant-corners {slow_hot is the largest and fast_cold the least} -body {
    set constants [ossa::lna::time_constants 1.0 10.0 $coupling]
    list [dict keys $constants] \
         [expr {[dict get $constants slow_hot] > [dict get $constants typical]
                && [dict get $constants typical] > [dict get $constants fast_cold]}] \
         [expr {[ossa::lna::largest_time_constant 1.0 $coupling 10.0] == [dict get $constants slow_hot]}]
} -result {{typical slow_hot fast_cold} 1 1}

test lna-time-constant-parts {slow_hot holds the largest rppd and the largest cap_cmim} -body {
    set ohms {}
    set farads {}
    foreach corner [ossa::kit::corners] {
        set entry [ossa::kit::corner $corner]
        dict set ohms $corner [ossa::passives::resistance [dict get $entry res] [dict get $entry temp] 1.0 10.0]
        dict set farads $corner [ossa::passives::capacitance [dict get $entry cap] 30.0 30.0]
    }
    lmap values [list $ohms $farads] {
        expr {[dict get $values slow_hot] == [::tcl::mathfunc::max {*}[dict values $values]]}
    }
} -result {1 1}

# A stand-in for time_constants hands its capacitor argument back as the
# constants, so that the largest can stand first, in the middle or last.
# A stand-in for network gives S11, S21 and NF that rise or fall with the
# frequency, so that the worst of each stands at either band edge. Rising,
# step = 4.6 at the top: 20 log10 0.046 = -26.745, 20 log10 5.4 = 14.648,
# NF 7.6. Falling, step = 4.3 at the bottom: 20 log10 0.043 = -27.331,
# 20 log10 5.7 = 15.117, NF 7.3.
test lna-band-worst {the worst S11 and NF and the least S21 are picked at either edge} -setup {
    rename ::ossa::lna::network ::ossa::lna::kit_network
    proc ::ossa::lna::network {design frequency} {
        set step [expr {$design eq "rising" ? $frequency / 1e9 : 5.0 - $frequency / 1e9}]
        return [dict create s11 [list [expr {0.01 * $step}] 0.0] s21 [list [expr {10.0 - $step}] 0.0] \
            nf [expr {3.0 + $step}]]
    }
} -body {
    lmap design {rising falling} {
        set figures [ossa::lna::band $design {band {0.7e9 4.6e9} band_points 9}]
        lmap key {s11_max_db s21_min_db nf_max_db} {format %.3f [dict get $figures $key]}
    }
} -cleanup {
    rename ::ossa::lna::network {}
    rename ::ossa::lna::kit_network ::ossa::lna::network
} -result {{-26.745 14.648 7.600} {-27.331 15.117 7.300}}

test lna-tables-missing {an operating point without tables fails} -setup {
    set saved $::ossa::tables::folder
    set ::ossa::tables::folder [file join $scratch no_tables]
    ossa::tables::forget
} -body {
    ossa::lna::operating_point [ossa::sizes::load [file join $root design lna sizes.tcl]] \
        [ossa::lna::targets [file join $root design lna targets.tcl]] typical {M1 1 M2 1 M3 1 M4 1 M5 1 M6 1}
} -cleanup {
    set ::ossa::tables::folder $saved
    ossa::tables::forget
} -returnCodes error -match glob -result {tables: *}

test lna-time-constant-largest {the largest is picked wherever it stands} -setup {
    rename ::ossa::lna::time_constants ::ossa::lna::kit_time_constants
    proc ::ossa::lna::time_constants {width length capacitor} {
        return $capacitor
    }
} -body {
    lmap constants {
        {typical 5e-9  slow_hot 2e-9  fast_cold 1e-9}
        {typical 2e-9  slow_hot 5e-9  fast_cold 1e-9}
        {typical 1e-9  slow_hot 2e-9  fast_cold 5e-9}
    } {
        format %.3g [ossa::lna::largest_time_constant 1.0 $constants 10.0]
    }
} -cleanup {
    rename ::ossa::lna::time_constants {}
    rename ::ossa::lna::kit_time_constants ::ossa::lna::time_constants
} -result {5e-09 5e-09 5e-09}

test lna-time-constant-missing {a capacitor without a count fails} -body {
    ossa::lna::time_constants 1.0 10.0 {model cap_cmim  w 30.0  l 30.0}
} -returnCodes error -match glob -result {*count*}

# A PMOS gate: Cc from the input, Rb to a drain that a noiseless source
# holds at -A times the gate. With Rb = 2 kohm, Cc = 1 pF and A = 4 the
# corner is (1 + 4) / (2 pi 2e-9 s) = 397.9 MHz, where the gate is 3 dB
# below the input.
test lna-pmos-corner {the PMOS gate corner against a small-signal run} -body {
    set corner [ossa::lna::high_pass_corner 5.0 2e-9]
    set deck [join [list "* PMOS gate high-pass" \
        "vin in 0 dc 0 ac 1" "cc in g 1p" "rb g d 2k" "ed d 0 g 0 -4" \
        ".control" "ac lin 1 $corner $corner" "let loss = db(v(g))" \
        "echo \"ossa results begin\"" "print loss" "echo \"ossa results end\"" ".endc" ".end"] \n]
    set values [ossa::ngspice::run [file join $scratch corner] corner $deck {loss} -seed 1]
    list [format %.1f [expr {$corner * 1e-6}]] [format %.2f [dict get $values loss]]
} -result {397.9 -3.01}

test lna-pmos-corner-garbled {a Miller factor below 1 gives no corner} -body {
    ossa::lna::high_pass_corner 0.5 2e-9
} -returnCodes error -match glob -result {*no corner*}

test lna-cases-current {the targets and limits cases are those that cases.tcl writes from the current sources} -body {
    set folder [file join $scratch cases]
    exec [info nameofexecutable] [file join $cases cases.tcl] $folder
    set stale {}
    foreach path [lsort [glob -directory $folder *]] {
        set written [open $path r]
        set committed [open [file join $cases [file tail $path]] r]
        if {[read $written] ne [read $committed]} {
            lappend stale [file tail $path]
        }
        close $written
        close $committed
    }
    set stale
} -result {}

# ----------------------------------------------------------------------------
# Committed sizes against ngspice
# ----------------------------------------------------------------------------

# These runs read the committed sizes, the netlist that make netlist wrote
# from them and the built tables, which make test builds first.
set committed [ossa::sizes::load [file join $root design lna sizes.tcl]]
set committed_targets [ossa::lna::targets [file join $root design lna targets.tcl]]
set netlist [file join $root build netlist lna.spice]

proc agreement_rows {} {
    if {![info exists ::agreement_rows]} {
        set ::agreement_rows [ossa::lna::compare $::committed $::committed_targets $::netlist \
            [file join $::scratch agreement]]
    }
    return $::agreement_rows
}

proc agreement_of {figure} {
    set misses {}
    foreach row [agreement_rows] {
        if {$figure in [dict get $row misses]} {
            lappend misses [format %.3g [dict get $row frequency]]
        }
    }
    return $misses
}

test lna-ngspice-gain {the predicted gain agrees with ngspice at every band point at typical} -body {
    agreement_of gain
} -result {}

test lna-ngspice-rin {the predicted input resistance agrees with ngspice at every band point at typical} -body {
    agreement_of rin
} -result {}

test lna-ngspice-nf {the predicted NF agrees with ngspice at every band point at typical} -body {
    agreement_of nf
} -result {}

# The report gives the capacitance seen into IN at the top of the band,
# where the admittance of the gate branches dominates that of R1. The
# model and ngspice are compared there within 5 % of ngspice.
test lna-ngspice-cin {the capacitance into IN at 4.6 GHz agrees with ngspice at typical} -body {
    set row [lindex [agreement_rows] end]
    set model [dict get $row cin]
    set simulated [dict get $row cin_ngspice]
    list [format %.2f [expr {[dict get $row frequency] * 1e-9}]] \
        [expr {abs($model - $simulated) <= 0.05 * abs($simulated) ? "ok" : "$model against $simulated"}]
} -result {4.60 ok}

test lna-ngspice-points {ngspice gives a figure at each of the band points} -body {
    llength [agreement_rows]
} -result [dict get $committed_targets band_points]

# The search ranks points at slow_hot and the power at fast_cold, so the
# model is held to ngspice there as well.
proc agreement_rows_at {corner} {
    if {![info exists ::agreement_at($corner)]} {
        set ::agreement_at($corner) [ossa::lna::compare $::committed $::committed_targets $::netlist \
            [file join $::scratch agreement_$corner] $corner]
    }
    return $::agreement_at($corner)
}

proc agreement_at {corner figure} {
    set misses {}
    foreach row [agreement_rows_at $corner] {
        if {$figure in [dict get $row misses]} {
            lappend misses [format %.3g [dict get $row frequency]]
        }
    }
    return $misses
}

test lna-ngspice-gain-slow-hot {the predicted gain agrees with ngspice at every band point at slow_hot} -body {
    agreement_at slow_hot gain
} -result {}

test lna-ngspice-rin-slow-hot {the predicted input resistance agrees with ngspice at every band point at slow_hot} -body {
    agreement_at slow_hot rin
} -result {}

test lna-ngspice-nf-slow-hot {the predicted NF agrees with ngspice at every band point at slow_hot} -body {
    agreement_at slow_hot nf
} -result {}

# The power of the model at fast_cold against an ngspice operating point of
# the schematic, within 1 % of ngspice.
test lna-ngspice-power-fast-cold {the predicted power agrees with ngspice at fast_cold} -body {
    set result [ossa::lna::compare_power $committed $committed_targets $netlist \
        [file join $scratch power_fast_cold] fast_cold]
    set model [dict get $result power]
    set simulated [dict get $result power_ngspice]
    expr {abs($model - $simulated) <= 0.01 * $simulated && $simulated > 0.008 ? "ok" : "$model W against $simulated W"}
} -result ok

# The table widths carry the stage currents, so each device alone at the
# bias that the tables gave it must draw its current within 1 %.
test lna-direct-currents {the kit's drain current of each stage device at its table bias} -body {
    set point [ossa::lna::operating_point $committed $committed_targets typical]
    set bias {}
    foreach {name vgs vds} [list \
            M1 [expr {1.2 - [dict get $point points D1]}] [expr {1.2 - [dict get $point points D1]}] \
            M2 [dict get $point points VBN] [dict get $point points D1] \
            M4 [dict get $point points VBN] [dict get $point points D2] \
            M5 [dict get $point points VBN] [dict get $point points D3]] {
        dict set bias $name [dict create vgs $vgs vds $vds]
    }
    set direct [ossa::lna::direct $committed $bias typical [file join $scratch direct]]
    set apart {}
    dict for {name values} $direct {
        set table [dict get $point devices $name id]
        if {abs([dict get $values id] - $table) > 0.01 * $table} {
            lappend apart $name
        }
    }
    set apart
} -result {}

test lna-command-targets {the size command fails on a garbled targets file before it sizes} -body {
    exec [info nameofexecutable] [file join $root bin ossa] size lna --output [file join $scratch sizes.tcl] \
        --targets [file join $here cases lna targets_garbled.tcl]
} -returnCodes error -match glob -result {*targets*}

test lna-command-usage {the size command needs an output file} -body {
    exec [info nameofexecutable] [file join $root bin ossa] size lna
} -returnCodes error -match glob -result {*usage*}

file delete -force $scratch
cleanupTests
