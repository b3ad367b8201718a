# ============================================================================
# rf.test    Tests of the LNA rf figures and testbench
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1
source [file join $here bench.tcl]

# ----------------------------------------------------------------------------
# Scratch folders
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-rf-test-[pid]]
} else {
    set scratch [file join /tmp ossa-rf-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch
set folder_count 0

proc new_folder {} {
    global scratch folder_count
    incr folder_count
    set folder [file join $scratch case$folder_count]
    file mkdir $folder
    return $folder
}

# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------

set boltzmann 1.380649e-23

# Complex value from a level in dB and a phase in degrees.
proc polar {level_db degrees} {
    set size [expr {10.0 ** ($level_db / 20.0)}]
    set angle [expr {$degrees * acos(-1.0) / 180.0}]
    return [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
}

# Input noise density that gives a noise figure in dB at 290 K and 50 ohm.
proc inoise_for {nf_db} {
    global boltzmann
    return [expr {sqrt((10.0 ** ($nf_db / 10.0) - 1.0) * 4.0 * $boltzmann * 290.0 * 50.0)}]
}

# The baseline peaks at 15.5 dB at 2 GHz. Its 3 dB edges lie at
# 0.3 + (12.5 - 11) / (13 - 11) * 0.2 = 0.45 GHz and
# 6 + (13 - 12.5) / (13 - 11) * 2 = 6.5 GHz. Its least in-band S21 is
# 14.2 dB at 4.6 GHz, its worst in-band noise figure 4.5 dB, and its least
# noise figure inside the 3 dB band 4.0 dB at 2 GHz. The 3.0 dB points at
# 0.3 and 8 GHz lie outside both bands.
set baseline_table {
      100   8.0  6.0
      300  11.0  3.0
      500  13.0  4.5
      650  14.0  4.5
      700  14.5  4.5
     1000  15.0  4.5
     2000  15.5  4.0
     3000  15.2  4.5
     4000  14.8  4.5
     4600  14.2  4.5
     4650  14.1  4.5
     6000  13.0  4.5
     8000  11.0  3.0
    10000   9.0  6.0
    15000   6.0  7.0
    20000   3.0  8.0
}

# Points keyed by frequency in Hz. S11 is -15 dB, S22 -12 dB and S12
# -40 dB everywhere, each at its own phase.
proc baseline {} {
    set points [dict create]
    foreach {mhz s21_db nf_db} $::baseline_table {
        dict set points [expr {$mhz * 1e6}] [dict create \
            s11    [polar -15.0 -60.0] \
            s21    [polar $s21_db 160.0] \
            s12    [polar -40.0 80.0] \
            s22    [polar -12.0 45.0] \
            inoise [inoise_for $nf_db]]
    }
    return $points
}

proc change {points mhz key value} {
    dict set points [expr {$mhz * 1e6}] $key $value
    return $points
}

# The files in the layout that wrdata gives with wr_singlescale and
# wr_vecnames.
proc write_case {folder points {power_w 0.0084}} {
    set channel [open [file join $folder rf_op.txt] w]
    puts $channel " in              supply_power   "
    puts $channel [format " %.12e  %.12e " 0.0 $power_w]
    close $channel

    set sp [open [file join $folder rf_sp.txt] w]
    set noise [open [file join $folder rf_noise.txt] w]
    puts $sp " frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2 "
    puts $noise " frequency inoise_spectrum "
    foreach frequency [lsort -real [dict keys $points]] {
        set point [dict get $points $frequency]
        set row [format " %.12e" $frequency]
        foreach key {s11 s21 s12 s22} {
            lassign [dict get $point $key] real imaginary
            append row [format "  %.12e  %.12e" $real $imaginary]
        }
        puts $sp $row
        puts $noise [format " %.12e  %.12e " $frequency [dict get $point inoise]]
    }
    close $sp
    close $noise
}

proc case_of {points {power_w 0.0084}} {
    set folder [new_folder]
    write_case $folder $points $power_w
    return $folder
}

proc figures_of {points {power_w 0.0084}} {
    return [ossa::rf::figures [case_of $points $power_w]]
}

proc band_of {points {power_w 0.0084}} {
    return [ossa::rf::band_figures [ossa::rf::read_sweeps [case_of $points $power_w]]]
}

proc figure {figures name {digits 4}} {
    return [format %.${digits}f [dict get $figures $name]]
}

# Text edits of one file of a case.
proc edit_line {path number script} {
    set lines [split [read_text $path] \n]
    set index [expr {$number - 1}]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    lset lines $index " [join [apply [list fields $script] $fields] {  }] "
    write_text $path [join $lines \n]
}

# ----------------------------------------------------------------------------
# Figure of merit
# ----------------------------------------------------------------------------

# 10^1.53 = 33.884, 10^0.574 - 1 = 2.7497,
# 33.884 * 9.18 / (11.7 * 2.7497) = 311.06 / 32.172 = 9.669
test rf-fom-paper {equation 13 gives 9.67 from the paper's own figures} -body {
    format %.2f [ossa::rf::fom 15.3 9.18 11.7 5.74]
} -result 9.67

test rf-fom-power {a supply power of zero leaves the figure of merit undefined} -body {
    ossa::rf::fom 15.3 9.18 0.0 5.74
} -returnCodes error -match glob -result {*not positive*}

# ----------------------------------------------------------------------------
# Matched 6 dB pad, synthetic files
# ----------------------------------------------------------------------------

# S11 = S22 = 0 and S21 = S12 = 0.5 at every point.
#   D     = 0 * 0 - 0.5 * 0.5 = -0.25, so delta = 0.25
#   K     = (1 - 0 - 0 + 0.25^2) / (2 * 0.5 * 0.5) = 1.0625 / 0.5 = 2.125
# A pad of loss L = 4 at T = 300.15 K has inoise^2 = 4 k T R (L - 1)
#         = 4 * 1.380649e-23 * 300.15 * 50 * 3 = 2.48641e-18 V^2/Hz
#   NF    = 1 + 2.48641e-18 / (4 * 1.380649e-23 * 290 * 50)
#         = 1 + 3 * 300.15 / 290 = 4.1050, which is 6.1331 dB
# Referred to 300.15 K it would read 1 + 3 = 4 (6.0206 dB), and a factor
# of 2 in the density would read 7.21 (8.58 dB).
proc attenuator {} {
    global boltzmann
    set points [dict create]
    set inoise [expr {sqrt(4.0 * $boltzmann * 300.15 * 50.0 * 3.0)}]
    foreach {mhz s21_db nf_db} $::baseline_table {
        dict set points [expr {$mhz * 1e6}] [dict create \
            s11 {0.0 0.0} s21 {0.5 0.0} s12 {0.5 0.0} s22 {0.0 0.0} inoise $inoise]
    }
    return $points
}

test rf-pad-synthetic-stability {K and delta of the pad against a hand calculation} -body {
    set figures [band_of [attenuator] 0.01]
    list [figure $figures k_min] [figure $figures delta_max]
} -result {2.1250 0.2500}

test rf-pad-synthetic-noise {noise figure of the pad at 27 C against a hand calculation} -body {
    figure [band_of [attenuator] 0.01] nf_max_db
} -result 6.1331

test rf-pad-synthetic-gain {S21, S12 and power of the pad, S11 at the -300 dB floor} -body {
    set figures [band_of [attenuator] 0.01]
    list [figure $figures s21_min_db] [figure $figures s21_peak_db] [figure $figures s12_max_db] \
        [figure $figures s11_max_db 1] [figure $figures power_mw]
} -result {-6.0206 -6.0206 -6.0206 -300.0 10.0000}

test rf-pad-synthetic-bandwidth {a flat S21 has no 3 dB edge inside the sweep, so the FOM fails} -body {
    figures_of [attenuator] 0.01
} -returnCodes error -match glob -result {*rf_sp.txt: S21 stays within 3 dB*lower 3 dB edge lies outside the sweep}

# ----------------------------------------------------------------------------
# Complex S-parameters, synthetic files
# ----------------------------------------------------------------------------

# S11 = -0.3j, S22 = 0.4j and S21 = S12 = 0.5 at -45 degrees, so that
# every product of K and delta has an imaginary part.
#   S12 S21 = 0.25 at -90 degrees = -0.25j
#   S11 S22 = (-0.3j) (0.4j)      = 0.12
#   D       = 0.12 + 0.25j, delta = sqrt(0.0144 + 0.0625) = 0.2773
#   K       = (1 - 0.09 - 0.16 + 0.0769) / (2 * 0.25) = 0.8269 / 0.5 = 1.6538
# A product whose cross term has the wrong sign reads S11 S22 = -0.12 and
# S12 S21 = 0.25 - 0.25j, so D = -0.37 + 0.25j, delta = 0.4465 and
# K = (0.75 + 0.1994) / 0.5 = 1.8988.
proc reflecting {} {
    set points [dict create]
    set part [expr {sqrt(0.125)}]
    foreach {mhz s21_db nf_db} $::baseline_table {
        dict set points [expr {$mhz * 1e6}] [dict create \
            s11 {0.0 -0.3} s21 [list $part -$part] s12 [list $part -$part] s22 {0.0 0.4} \
            inoise [inoise_for $nf_db]]
    }
    return $points
}

test rf-complex-stability {K and delta of complex S-parameters against a hand calculation} -body {
    set figures [band_of [reflecting]]
    list [figure $figures k_min] [figure $figures delta_max]
} -result {1.6538 0.2773}

# ----------------------------------------------------------------------------
# Matched 6 dB pad through the netlisted testbench and ngspice
# ----------------------------------------------------------------------------

set pad_folder [new_folder]
set pad_error [catch {run_bench $pad_folder rf [file join $here cases lna_attenuator.spice]} pad_message]

test rf-bench-runs {the netlisted testbench runs with the pad as the block} -body {
    if {$pad_error} {
        error $pad_message
    }
    lsort [glob -tails -directory $pad_folder rf_*.txt]
} -result {rf_noise.txt rf_op.txt rf_sp.txt}

# The hand values below take the ports and the block that the targets give
# the deck as its only two parameters.
test rf-bench-deck {the deck instantiates the block by name and holds no definition of it} -body {
    set deck [read_text [file join $pad_folder lna_rf.spice]]
    list [regexp {(?m)^xdut IN OUT EN VDD VSS lna$} $deck] \
        [regexp {(?mi)^\.subckt} $deck] \
        [regexp {(?m)^Vvdd VDD 0 \{vdd\}$} $deck] \
        [regexp {(?mi)^\.(temp|include)} $deck] \
        [regexp -all {(?mi)^\.param} $deck] \
        [regexp {(?m)^\.param port_ohm=50\.0$} $deck] \
        [regexp {(?m)^\.param dc_block_least=25e-12$} $deck] \
        [regexp {(?m)^V1 p1 0 dc 0 ac 1 portnum 1 z0 \{port_ohm\}$} $deck] \
        [regexp {(?m)^V2 OUT 0 dc 0 ac 1 portnum 2 z0 \{port_ohm\}$} $deck] \
        [regexp {(?m)^C1 p1 IN \{dc_block_least\} } $deck]
} -result {1 0 1 0 2 1 1 1 1 1}

# The 25 pF block in series with port 1 reads X = -j9.0946 ohm at 0.7 GHz,
# z = X / 50 = -j0.18189, and -j1.3841 ohm at 4.6 GHz. In front of the
# matched pad (S11 = S22 = 0, S21 = S12 = 1/2) the cascade has
# S11 = z / (z + 2), S21 = S12 = 1 / (z + 2) and S22 = z / (4 (z + 2)).
# The band's worst points are at 0.7 GHz for S11 and S21 and at 4.6 GHz
# for S12:
#   S11 = 20 log10(0.18189 / 2.00825)              = -20.8601 dB
#   S21 = -10 log10(4 + 0.18189^2) = -10 log10(4.033085) = -6.0564 dB
#   S12 = -10 log10(4 + 0.027682^2)                 = -6.0214 dB
# delta = (z^2 - 4) / (4 (z + 2)^2) = (z - 2) / (4 (z + 2)), and |z - 2| =
# |z + 2| for an imaginary z, so |delta| = 0.25 at every frequency. With
# x = |z|^2 and |S11|^2 = x / (4 + x), K = (17/16) (4 / (4 + x)) (4 + x) / 2
# = 2.125 at every frequency as well.
# The capacitor is lossless, so the pad at T = 300.15 K has the noise
# factor 1 + (T / 290) (1 / Ga - 1), where Ga is its available gain from
# the source behind the capacitor. At 0.7 GHz |Gs|^2 = 9.0946^2 /
# (100^2 + 9.0946^2) = 0.0082033 and Ga = (1/4) (1 - |Gs|^2) /
# (1 - |Gs|^2 / 16) = 0.248076, so F = 1 + 1.035 * 3.031017 = 4.137102 and
# NF = 6.1670 dB. The noise figure is compared to three decimals and the
# rest to four.
test rf-bench-pad-stability {K and delta of the pad through ngspice} -body {
    set figures [ossa::rf::band_figures [ossa::rf::read_sweeps $pad_folder]]
    list [figure $figures k_min] [figure $figures delta_max]
} -result {2.1250 0.2500}

test rf-bench-pad-noise {noise figure of the pad through ngspice at 27 C} -body {
    figure [ossa::rf::band_figures [ossa::rf::read_sweeps $pad_folder]] nf_max_db 3
} -result 6.167

test rf-bench-pad-gain {S-parameters and supply power of the pad through ngspice} -body {
    set figures [ossa::rf::band_figures [ossa::rf::read_sweeps $pad_folder]]
    list [figure $figures s21_min_db] [figure $figures s12_max_db] \
        [figure $figures s11_max_db] [figure $figures power_mw]
} -result {-6.0564 -6.0214 -20.8601 10.0000}

test rf-bench-pad-post {on the flat pad the post script prints the band figures and names the missing 3 dB edge} -body {
    set output [exec env SIGNOFF_DIR=$pad_folder [info nameofexecutable] \
        [file join $root benches lna_rf_post.tcl] 2>@1]
    list [llength [regexp -all -line -inline {^\w+ += \S+$} $output]] \
        [regexp -line -inline {^lna_rf_post: fom not measured: .*lower 3 dB edge lies outside the sweep$} $output] \
        [regexp -line {^fom } $output]
} -match glob -result {8 {{lna_rf_post: fom not measured: *}} 0}

# ----------------------------------------------------------------------------
# Baseline sweep
# ----------------------------------------------------------------------------

# FOM = 10^1.55 * 6.05 / (8.4 * (10^0.4 - 1))
#     = 35.481 * 6.05 / (8.4 * 1.5119) = 214.66 / 12.700 = 16.903
test rf-baseline {every figure of the baseline against a hand calculation} -body {
    set figures [figures_of [baseline]]
    list [dict keys $figures] \
        [figure $figures power_mw] [figure $figures s11_max_db] [figure $figures s21_min_db] \
        [figure $figures s21_peak_db] [figure $figures s12_max_db] [figure $figures nf_max_db] \
        [figure $figures fom 3]
} -result {{power_mw s11_max_db s21_min_db s21_peak_db s12_max_db k_min delta_max nf_max_db fom} 8.4000 -15.0000 14.2000 15.5000 -40.0000 4.5000 16.903}

test rf-bandwidth-interpolated {3 dB edges interpolated between grid points} -body {
    set gain {}
    set frequency {}
    foreach {mhz s21_db nf_db} $::baseline_table {
        lappend frequency [expr {$mhz * 1e6}]
        lappend gain $s21_db
    }
    lmap edge [ossa::rf::bandwidth $frequency $gain] {format %.4f [expr {$edge / 1e9}]}
} -result {0.4500 6.5000}

test rf-bandwidth-low-missing {a lower 3 dB edge below the sweep fails} -body {
    figures_of [change [change [baseline] 100 s21 [polar 13.0 160.0]] 300 s21 [polar 13.0 160.0]]
} -returnCodes error -match glob -result {*rf_sp.txt: S21 stays within 3 dB of its peak of 15.5 dB down to the first point at 0.1 GHz*}

test rf-bandwidth-high-missing {an upper 3 dB edge above the sweep fails} -body {
    set points [baseline]
    foreach mhz {8000 10000 15000 20000} {
        set points [change $points $mhz s21 [polar 12.6 160.0]]
    }
    figures_of $points
} -returnCodes error -match glob -result {*rf_sp.txt: S21 stays within 3 dB of its peak of 15.5 dB up to the last point at 20 GHz*}

test rf-bandwidth-peak-first {a peak at the first point of the sweep has no lower edge} -body {
    figures_of [change [baseline] 100 s21 [polar 16.0 160.0]]
} -returnCodes error -match glob -result {*lower 3 dB edge lies outside the sweep}

# Points exactly on the 3 dB level, with the peak at 15 dB, the level at
# 12 dB and whole numbers of GHz, so that every value is exact in binary.
# Here the first point lies on the level, so the lower edge is 1 GHz, and
# the upper edge lies halfway from 13 dB at 4 GHz to 11 dB at 5 GHz.
test rf-bandwidth-level-first {a first point on the 3 dB level is the lower edge} -body {
    ossa::rf::bandwidth {1e9 2e9 3e9 4e9 5e9} {12.0 13.5 15.0 13.0 11.0}
} -result {1000000000.0 4500000000.0}

# S21 dips onto the level at 3 GHz and 7 GHz and rises above it again
# further out, so each edge is the point on the level nearest the peak.
# Past the dip S21 falls through the level again at 1.667 GHz, which is not
# the lower edge.
test rf-bandwidth-level-dip {a point on the 3 dB level nearest the peak is the edge} -body {
    ossa::rf::bandwidth {1e9 2e9 3e9 4e9 5e9 6e9 7e9 8e9 9e9} {10.0 13.0 12.0 13.5 15.0 13.5 12.0 13.0 10.0}
} -result {3000000000.0 7000000000.0}

# ----------------------------------------------------------------------------
# Band edges
# ----------------------------------------------------------------------------

test rf-edge-high-out {a bad S11 at 4.65 GHz lies outside the band} -body {
    figure [band_of [change [baseline] 4650 s11 [polar -5.0 0.0]]] s11_max_db
} -result -15.0000

test rf-edge-high-in {a bad S11 at 4.6 GHz counts} -body {
    figure [band_of [change [baseline] 4600 s11 [polar -5.0 0.0]]] s11_max_db
} -result -5.0000

test rf-edge-low-out {a bad S11 at 0.65 GHz lies outside the band} -body {
    figure [band_of [change [baseline] 650 s11 [polar -5.0 0.0]]] s11_max_db
} -result -15.0000

test rf-edge-low-in {a bad S11 at 0.7 GHz counts} -body {
    figure [band_of [change [baseline] 700 s11 [polar -5.0 0.0]]] s11_max_db
} -result -5.0000

# A grid point within 1 Hz of an edge counts as in band.
proc with_point {hertz level_db} {
    set points [baseline]
    dict set points $hertz [dict get $points 4600000000.0]
    dict set points $hertz s11 [polar $level_db 0.0]
    return $points
}

test rf-edge-tolerance {points 0.9 Hz past an edge count, points 1.1 Hz past do not} -body {
    list [figure [band_of [with_point [expr {4.6e9 + 0.9}] -5.0]] s11_max_db] \
        [figure [band_of [with_point [expr {4.6e9 + 1.1}] -5.0]] s11_max_db] \
        [figure [band_of [with_point [expr {0.7e9 - 0.9}] -5.0]] s11_max_db] \
        [figure [band_of [with_point [expr {0.7e9 - 1.1}] -5.0]] s11_max_db]
} -result {-5.0000 -15.0000 -5.0000 -15.0000}

# ----------------------------------------------------------------------------
# Worst points, first and last in the band
# ----------------------------------------------------------------------------

proc two_points {key first last} {
    return [change [change [baseline] 700 $key $first] 4600 $key $last]
}

test rf-worst-s11 {S11 takes the highest in-band point in either order} -body {
    list [figure [band_of [two_points s11 [polar -5.0 0.0] [polar -8.0 0.0]]] s11_max_db] \
        [figure [band_of [two_points s11 [polar -8.0 0.0] [polar -5.0 0.0]]] s11_max_db]
} -result {-5.0000 -5.0000}

test rf-worst-s21 {S21 takes the lowest in-band point in either order} -body {
    list [figure [band_of [two_points s21 [polar 12.8 0.0] [polar 13.5 0.0]]] s21_min_db] \
        [figure [band_of [two_points s21 [polar 13.5 0.0] [polar 12.8 0.0]]] s21_min_db]
} -result {12.8000 12.8000}

test rf-worst-s12 {S12 takes the highest in-band point in either order} -body {
    list [figure [band_of [two_points s12 [polar -20.0 0.0] [polar -25.0 0.0]]] s12_max_db] \
        [figure [band_of [two_points s12 [polar -25.0 0.0] [polar -20.0 0.0]]] s12_max_db]
} -result {-20.0000 -20.0000}

test rf-worst-nf {the noise figure takes the highest in-band point in either order} -body {
    list [figure [band_of [two_points inoise [inoise_for 5.5] [inoise_for 5.0]]] nf_max_db] \
        [figure [band_of [two_points inoise [inoise_for 5.0] [inoise_for 5.5]]] nf_max_db]
} -result {5.5000 5.5000}

# With S11 = S22 = 0, S21 = 2 and S12 = x, the product p = 2x gives
# K = (1 + p^2) / (2p) and delta = p. So p = 1 gives K = 1 and delta = 1,
# and p = 0.5 gives K = 1.25 / 1 = 1.25 and delta = 0.5.
proc unilateral {points mhz s12} {
    foreach key {s11 s22} {
        set points [change $points $mhz $key {0.0 0.0}]
    }
    set points [change $points $mhz s21 {2.0 0.0}]
    return [change $points $mhz s12 [list $s12 0.0]]
}

test rf-worst-stability {K takes the least and delta the greatest in-band point in either order} -body {
    set one [band_of [unilateral [unilateral [baseline] 700 0.5] 4600 0.25]]
    set two [band_of [unilateral [unilateral [baseline] 700 0.25] 4600 0.5]]
    list [figure $one k_min] [figure $one delta_max] [figure $two k_min] [figure $two delta_max]
} -result {1.0000 1.0000 1.0000 1.0000}

test rf-worst-stability-outside {K and delta ignore a point at 4.65 GHz} -body {
    set figures [band_of [unilateral [baseline] 4650 0.5]]
    list [expr {[dict get $figures k_min] > 1.25}] [expr {[dict get $figures delta_max] < 0.5}]
} -result {1 1}

test rf-peak-order {the S21 peak takes the highest point of the sweep in either order} -body {
    set one [figures_of [change [change [baseline] 1000 s21 [polar 16.5 0.0]] 3000 s21 [polar 16.0 0.0]]]
    set two [figures_of [change [change [baseline] 1000 s21 [polar 16.0 0.0]] 3000 s21 [polar 16.5 0.0]]]
    list [figure $one s21_peak_db] [figure $two s21_peak_db]
} -result {16.5000 16.5000}

# The least noise figure inside the 3 dB band (0.45 to 6.5 GHz) enters the
# FOM, 3.6 dB at 0.5 or 6 GHz, both outside the specification band.
# FOM = 35.481 * 6.05 / (8.4 * (10^0.36 - 1)) = 214.66 / (8.4 * 1.2909) = 19.797
test rf-fom-nf-order {the FOM takes the least noise figure inside the 3 dB band in either order} -body {
    set one [figures_of [change [change [baseline] 500 inoise [inoise_for 3.6]] 6000 inoise [inoise_for 3.8]]]
    set two [figures_of [change [change [baseline] 500 inoise [inoise_for 3.8]] 6000 inoise [inoise_for 3.6]]]
    list [figure $one fom 3] [figure $two fom 3] [figure $one nf_max_db]
} -result {19.797 19.797 4.5000}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

foreach name {rf_op.txt rf_sp.txt rf_noise.txt} {
    test rf-missing-$name "a missing $name fails" -body {
        set folder [case_of [baseline]]
        file delete [file join $folder $name]
        ossa::rf::figures $folder
    } -returnCodes error -match glob -result "*$name: file not found"
}

test rf-truncated {a file cut inside a line fails, naming the file and line} -body {
    set folder [case_of [baseline]]
    set path [file join $folder rf_sp.txt]
    write_text $path [string range [read_text $path] 0 end-40]
    ossa::rf::figures $folder
} -returnCodes error -match glob -result {*rf_sp.txt line 17: the file ends inside a line*}

test rf-garbled {a garbled number fails, naming the file and line} -body {
    set folder [case_of [baseline]]
    edit_line [file join $folder rf_sp.txt] 7 {lreplace $fields 3 3 1.2.3e-01}
    ossa::rf::figures $folder
} -returnCodes error -match glob -result {*rf_sp.txt line 7: '1.2.3e-01' is not a number}

test rf-nan {a NaN fails, naming the file and line} -body {
    set folder [case_of [baseline]]
    edit_line [file join $folder rf_noise.txt] 5 {lreplace $fields 1 1 nan}
    ossa::rf::figures $folder
} -returnCodes error -match glob -result {*rf_noise.txt line 5: 'nan' is not a number}

test rf-missing-column {a missing S21 column fails, naming the file} -body {
    set folder [case_of [baseline]]
    set path [file join $folder rf_sp.txt]
    set lines [split [string trimright [read_text $path] \n] \n]
    set kept {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        lappend kept " [join [lreplace $fields 3 4] {  }] "
    }
    write_text $path "[join $kept \n]\n"
    ossa::rf::figures $folder
} -returnCodes error -match glob -result {*rf_sp.txt line 1: the header holds no complex column S_2_1*}

test rf-missing-power {an operating-point file without the power column fails} -body {
    set folder [case_of [baseline]]
    write_text [file join $folder rf_op.txt] " in  other \n 0.0  8.4e-03 \n"
    ossa::rf::figures $folder
} -returnCodes error -match glob -result {*rf_op.txt line 1: the header holds 0 columns named supply_power*}

test rf-short-row {a row with a field too few fails} -body {
    set folder [case_of [baseline]]
    edit_line [file join $folder rf_noise.txt] 9 {lrange $fields 0 0}
    ossa::rf::figures $folder
} -returnCodes error -match glob -result {*rf_noise.txt line 9: 1 fields under a header of 2}

test rf-no-header {a file without its header fails} -body {
    set folder [case_of [baseline]]
    set path [file join $folder rf_noise.txt]
    write_text $path [join [lrange [split [read_text $path] \n] 1 end] \n]
    ossa::rf::figures $folder
} -returnCodes error -match glob -result {*rf_noise.txt line 1: a header of vector names is expected*}

test rf-header-only {a file without data rows fails} -body {
    set folder [case_of [baseline]]
    write_text [file join $folder rf_op.txt] " in  supply_power \n"
    ossa::rf::figures $folder
} -returnCodes error -match glob -result {*rf_op.txt: no data rows under the header}

test rf-empty-line {an empty line fails} -body {
    set folder [case_of [baseline]]
    set path [file join $folder rf_sp.txt]
    set lines [split [read_text $path] \n]
    write_text $path [join [linsert $lines 5 ""] \n]
    ossa::rf::figures $folder
} -returnCodes error -match glob -result {*rf_sp.txt line 6: empty line}

test rf-negative-noise {a negative noise density fails} -body {
    figures_of [change [baseline] 2000 inoise -1e-9]
} -returnCodes error -match glob -result {*rf_noise.txt line 8: negative noise density*}

test rf-zero-transfer {a point with S12 S21 of zero leaves K undefined and fails} -body {
    band_of [change [baseline] 2000 s12 {0.0 0.0}]
} -returnCodes error -match glob -result {*rf_sp.txt line 8: S12 S21 is zero, so K is undefined}

# ----------------------------------------------------------------------------
# Frequency grid
# ----------------------------------------------------------------------------

proc keep_points {points mhz_list} {
    set kept [dict create]
    foreach mhz $mhz_list {
        dict set kept [expr {$mhz * 1e6}] [dict get $points [expr {$mhz * 1e6}]]
    }
    return $kept
}

test rf-grid-short {a sweep that stops below 4.6 GHz fails} -body {
    band_of [keep_points [baseline] {100 300 500 700 1000 2000 3000 4000}]
} -returnCodes error -match glob -result {*rf_sp.txt: the sweep from 0.1 to 4 GHz does not cover the band*}

test rf-grid-late {a sweep that starts above 0.7 GHz fails} -body {
    band_of [keep_points [baseline] {1000 2000 3000 4000 4600 6000}]
} -returnCodes error -match glob -result {*rf_sp.txt: the sweep from 1 to 6 GHz does not cover the band*}

test rf-grid-empty-band {a sweep with no point in the band fails} -body {
    band_of [keep_points [baseline] {100 300 500 650 4650 6000}]
} -returnCodes error -match glob -result {*rf_sp.txt: no frequency of the sweep lies in the band*}

test rf-grid-falling {a frequency that does not rise fails, naming the line} -body {
    set folder [case_of [baseline]]
    edit_line [file join $folder rf_sp.txt] 6 {lreplace $fields 0 0 6.0e+08}
    ossa::rf::figures $folder
} -returnCodes error -match glob -result {*rf_sp.txt line 6: the frequency 0.6 GHz does not rise above 0.65 GHz}

test rf-grid-mismatch {noise on another grid than the S-parameters fails} -body {
    set folder [case_of [baseline]]
    edit_line [file join $folder rf_noise.txt] 8 {lreplace $fields 0 0 2.1e+09}
    ossa::rf::figures $folder
} -returnCodes error -match glob -result {*rf_noise.txt line 8: noise at 2.1 GHz where the S-parameters are at 2 GHz}

test rf-grid-count {noise with fewer points than the S-parameters fails} -body {
    set folder [case_of [baseline]]
    set path [file join $folder rf_noise.txt]
    set lines [split [read_text $path] \n]
    write_text $path [join [lreplace $lines end-1 end-1] \n]
    ossa::rf::figures $folder
} -returnCodes error -match glob -result {*rf_noise.txt: 15 noise points against 16 S-parameter points*}

# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

set post [file join $root benches lna_rf_post.tcl]

test rf-post-prints {the post script prints each figure once as name = number} -body {
    set output [exec env SIGNOFF_DIR=[case_of [baseline]] [info nameofexecutable] $post]
    set names {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) += (-?[0-9.]+(e[-+][0-9]+)?)$} $line -> name]} {
            error "unparsed line '$line'"
        }
        lappend names $name
    }
    set names
} -result {power_mw s11_max_db s21_min_db s21_peak_db s12_max_db k_min delta_max nf_max_db fom}

test rf-post-folder {without SIGNOFF_DIR the post script reads the current folder} -body {
    set previous [pwd]
    cd [case_of [baseline]]
    set failed [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] $post} output]
    cd $previous
    if {$failed} {
        error $output
    }
    regexp -line -inline {^fom .*$} $output
} -result {{fom          = 16.9027}}

test rf-post-fails {the post script exits non-zero on a missing file} -body {
    set folder [case_of [baseline]]
    file delete [file join $folder rf_noise.txt]
    exec env SIGNOFF_DIR=$folder [info nameofexecutable] $post
} -returnCodes error -match glob -result {*lna_rf_post: *rf_noise.txt: file not found*}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
