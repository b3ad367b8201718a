# ============================================================================
# rf.tcl    Figures of the LNA rf bench from S-parameters and noise
# ============================================================================

namespace eval ossa::rf {
    namespace export figures band_figures merit read_sweeps bandwidth fom

    # ------------------------------------------------------------------------
    # Constants
    # ------------------------------------------------------------------------

    variable boltzmann         1.380649e-23
    variable reference_kelvin  290.0

    # The band and the source impedance come from the design's targets.
    variable edge_hz           1.0

    # A magnitude below 1e-15 reads as -300 dB, so that an exact match
    # still gives a finite figure.
    variable floor_magnitude   1e-15

    # ------------------------------------------------------------------------
    # Files written by the testbench deck
    # ------------------------------------------------------------------------

    variable operating_file    rf_op.txt
    variable sparameter_file   rf_sp.txt
    variable noise_file        rf_noise.txt

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

# Reads a wrdata table with a header of vector names. A complex vector
# holds two columns of the same name, the real part first.
proc ossa::rf::read_table {path} {
    variable number_pattern

    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {$text eq ""} {
        error "$path: the file is empty"
    }
    set lines [split $text \n]
    if {[lindex $lines end] ne ""} {
        error "$path line [llength $lines]: the file ends inside a line, so it was cut short"
    }

    set names   {}
    set rows    {}
    set numbers {}
    set number  0
    foreach line [lrange $lines 0 end-1] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            error "$path line $number: empty line"
        }

        if {![llength $names]} {
            foreach field $fields {
                if {[regexp $number_pattern $field]} {
                    error "$path line $number: a header of vector names is expected, found '$field'"
                }
            }
            set names [string tolower $fields]
            continue
        }

        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] fields under a header of [llength $names]"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows    $fields
        lappend numbers $number
    }

    if {![llength $rows]} {
        error "$path: no data rows under the header"
    }
    return [dict create path $path names $names rows $rows lines $numbers]
}

# Positions of a named column in the header.
proc ossa::rf::positions {table name} {
    return [lsearch -all -exact [dict get $table names] [string tolower $name]]
}

proc ossa::rf::column {table name} {
    set found [positions $table $name]
    if {[llength $found] != 1} {
        error "[dict get $table path] line 1: the header holds [llength $found] columns named $name, one is expected"
    }
    set position [lindex $found 0]

    set values {}
    foreach row [dict get $table rows] {
        lappend values [expr {double([lindex $row $position])}]
    }
    return $values
}

proc ossa::rf::complex_column {table name} {
    set found [positions $table $name]
    if {[llength $found] != 2 || [lindex $found 1] != [lindex $found 0] + 1} {
        error "[dict get $table path] line 1: the header holds no complex column $name (two adjacent columns of that name)"
    }
    lassign $found real imaginary

    set values {}
    foreach row [dict get $table rows] {
        lappend values [list [expr {double([lindex $row $real])}] [expr {double([lindex $row $imaginary])}]]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Frequency grid
# ----------------------------------------------------------------------------

proc ossa::rf::check_grid {table frequency} {
    variable edge_hz
    lassign [dict get [ossa::targets::design] band] band_low_hz band_high_hz

    set path [dict get $table path]
    set lines [dict get $table lines]

    # Rising frequencies
    set previous {}
    foreach value $frequency line $lines {
        if {$previous ne {} && $value <= $previous} {
            error "$path line $line: the frequency [ghz $value] GHz does not rise above [ghz $previous] GHz"
        }
        set previous $value
    }

    # Band coverage
    set first [lindex $frequency 0]
    set last  [lindex $frequency end]
    if {$first > $band_low_hz + $edge_hz || $last < $band_high_hz - $edge_hz} {
        error "$path: the sweep from [ghz $first] to [ghz $last] GHz does not cover the band from [ghz $band_low_hz] to [ghz $band_high_hz] GHz"
    }
    if {![llength [band_indices $frequency]]} {
        error "$path: no frequency of the sweep lies in the band from [ghz $band_low_hz] to [ghz $band_high_hz] GHz"
    }
}

# Grid points within 1 Hz of the band or inside it.
proc ossa::rf::band_indices {frequency} {
    variable edge_hz
    lassign [dict get [ossa::targets::design] band] band_low_hz band_high_hz

    set indices {}
    set index 0
    foreach value $frequency {
        if {$value >= $band_low_hz - $edge_hz && $value <= $band_high_hz + $edge_hz} {
            lappend indices $index
        }
        incr index
    }
    return $indices
}

proc ossa::rf::ghz {hertz} {
    return [format %.6g [expr {$hertz / 1e9}]]
}

# ----------------------------------------------------------------------------
# Complex arithmetic
# ----------------------------------------------------------------------------

proc ossa::rf::magnitude {value} {
    lassign $value real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc ossa::rf::product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ossa::rf::difference {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc ossa::rf::decibel {value} {
    variable floor_magnitude
    set size [magnitude $value]
    if {$size < $floor_magnitude} {
        set size $floor_magnitude
    }
    return [expr {20.0 * log10($size)}]
}

# ----------------------------------------------------------------------------
# Stability and noise at one point
# ----------------------------------------------------------------------------

# Rollett K and the magnitude of D = S11 S22 - S12 S21.
proc ossa::rf::stability {s11 s21 s12 s22} {
    set determinant [magnitude [difference [product $s11 $s22] [product $s12 $s21]]]
    set transfer [expr {[magnitude $s12] * [magnitude $s21]}]
    if {$transfer == 0.0} {
        error "S12 S21 is zero, so K is undefined"
    }

    set k [expr {(1.0 - [magnitude $s11] ** 2 - [magnitude $s22] ** 2 + $determinant ** 2) / (2.0 * $transfer)}]
    return [list $k $determinant]
}

# Noise factor of a noiseless source of the port impedance referred to
# 290 K, from the input-referred noise density in V per root hertz.
proc ossa::rf::noise_factor {inoise} {
    variable boltzmann
    variable reference_kelvin
    set source_ohm [dict get [ossa::targets::design] port_ohm]
    return [expr {1.0 + $inoise ** 2 / (4.0 * $boltzmann * $reference_kelvin * $source_ohm)}]
}

# ----------------------------------------------------------------------------
# Sweeps of one run
# ----------------------------------------------------------------------------

proc ossa::rf::read_sweeps {folder} {
    variable operating_file
    variable sparameter_file
    variable noise_file

    # Operating point
    set table [read_table [file join $folder $operating_file]]
    set power [column $table supply_power]
    if {[llength $power] != 1} {
        error "[dict get $table path] line [lindex [dict get $table lines] end]: [llength $power] operating points, one is expected"
    }
    dict set data power_w [lindex $power 0]

    # S-parameters
    set table [read_table [file join $folder $sparameter_file]]
    set frequency [column $table frequency]
    check_grid $table $frequency
    dict set data sp_path      [dict get $table path]
    dict set data sp_lines     [dict get $table lines]
    dict set data sp_frequency $frequency
    foreach name {S_1_1 S_2_1 S_1_2 S_2_2} key {s11 s21 s12 s22} {
        dict set data $key [complex_column $table $name]
    }

    # Noise
    set table [read_table [file join $folder $noise_file]]
    set frequency [column $table frequency]
    check_grid $table $frequency
    set inoise [column $table inoise_spectrum]
    foreach value $inoise line [dict get $table lines] {
        if {$value < 0.0} {
            error "[dict get $table path] line $line: negative noise density $value"
        }
    }
    dict set data noise_path      [dict get $table path]
    dict set data noise_lines     [dict get $table lines]
    dict set data noise_frequency $frequency
    dict set data inoise          $inoise

    # One grid for both analyses
    set sp_frequency [dict get $data sp_frequency]
    if {[llength $frequency] != [llength $sp_frequency]} {
        error "[dict get $table path]: [llength $frequency] noise points against [llength $sp_frequency] S-parameter points in [dict get $data sp_path]"
    }
    foreach value $frequency other $sp_frequency line [dict get $table lines] {
        if {abs($value - $other) > 1.0} {
            error "[dict get $table path] line $line: noise at [ghz $value] GHz where the S-parameters are at [ghz $other] GHz"
        }
    }
    return $data
}

# ----------------------------------------------------------------------------
# Figures over the band
# ----------------------------------------------------------------------------

proc ossa::rf::band_figures {data} {
    set frequency [dict get $data sp_frequency]
    set band [band_indices $frequency]

    # Supply power
    dict set result power_mw [expr {1000.0 * [dict get $data power_w]}]

    # Gains and match
    set s11_db {}
    set s21_db {}
    set s12_db {}
    foreach index $band {
        lappend s11_db [decibel [lindex [dict get $data s11] $index]]
        lappend s21_db [decibel [lindex [dict get $data s21] $index]]
        lappend s12_db [decibel [lindex [dict get $data s12] $index]]
    }
    set peak_db {}
    foreach value [dict get $data s21] {
        lappend peak_db [decibel $value]
    }
    dict set result s11_max_db  [tcl::mathfunc::max {*}$s11_db]
    dict set result s21_min_db  [tcl::mathfunc::min {*}$s21_db]
    dict set result s21_peak_db [tcl::mathfunc::max {*}$peak_db]
    dict set result s12_max_db  [tcl::mathfunc::max {*}$s12_db]

    # Stability
    set k_values {}
    set d_values {}
    foreach index $band {
        set point {}
        foreach key {s11 s21 s12 s22} {
            lappend point [lindex [dict get $data $key] $index]
        }
        if {[catch {stability {*}$point} answer]} {
            error "[dict get $data sp_path] line [lindex [dict get $data sp_lines] $index]: $answer"
        }
        lappend k_values [lindex $answer 0]
        lappend d_values [lindex $answer 1]
    }
    dict set result k_min     [tcl::mathfunc::min {*}$k_values]
    dict set result delta_max [tcl::mathfunc::max {*}$d_values]

    # Noise figure
    set nf_db {}
    foreach index [band_indices [dict get $data noise_frequency]] {
        lappend nf_db [expr {10.0 * log10([noise_factor [lindex [dict get $data inoise] $index]])}]
    }
    dict set result nf_max_db [tcl::mathfunc::max {*}$nf_db]
    return $result
}

# ----------------------------------------------------------------------------
# 3 dB bandwidth
# ----------------------------------------------------------------------------

# The two frequencies nearest the peak where S21 in dB falls to the peak
# less 3 dB, interpolated linearly between grid points. An edge beyond the
# sweep fails rather than stopping at the last point.
proc ossa::rf::bandwidth {frequency gain_db {source S21}} {
    set peak [tcl::mathfunc::max {*}$gain_db]
    set top [lsearch -exact -real $gain_db $peak]
    set level [expr {$peak - 3.0}]
    set last [expr {[llength $gain_db] - 1}]

    # Lower edge
    set low {}
    for {set index [expr {$top - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $gain_db $index] <= $level} {
            set low [crossing $frequency $gain_db $index [expr {$index + 1}] $level]
            break
        }
    }
    if {$low eq {}} {
        error "$source: S21 stays within 3 dB of its peak of [format %.4g $peak] dB down to the first point at [ghz [lindex $frequency 0]] GHz, so the lower 3 dB edge lies outside the sweep"
    }

    # Upper edge
    set high {}
    for {set index [expr {$top + 1}]} {$index <= $last} {incr index} {
        if {[lindex $gain_db $index] <= $level} {
            set high [crossing $frequency $gain_db [expr {$index - 1}] $index $level]
            break
        }
    }
    if {$high eq {}} {
        error "$source: S21 stays within 3 dB of its peak of [format %.4g $peak] dB up to the last point at [ghz [lindex $frequency end]] GHz, so the upper 3 dB edge lies outside the sweep"
    }
    return [list $low $high]
}

proc ossa::rf::crossing {frequency gain_db first second level} {
    set f1 [lindex $frequency $first]
    set f2 [lindex $frequency $second]
    set g1 [lindex $gain_db $first]
    set g2 [lindex $gain_db $second]
    return [expr {$f1 + ($level - $g1) * ($f2 - $f1) / ($g2 - $g1)}]
}

# ----------------------------------------------------------------------------
# Figure of merit
# ----------------------------------------------------------------------------

# Equation 13 of the reference paper, with the linear power gain at the
# peak and the least noise figure inside the 3 dB band.
proc ossa::rf::fom {gain_db bandwidth_ghz power_mw nf_db} {
    return [ossa::fom::figure $gain_db $bandwidth_ghz $power_mw $nf_db]
}

# ----------------------------------------------------------------------------
# All figures of one run
# ----------------------------------------------------------------------------

proc ossa::rf::figures {folder} {
    set data [read_sweeps $folder]
    set result [band_figures $data]
    dict set result fom [merit $data $result]
    finite $folder $result
    return $result
}

# The figure of merit of one run from its sweeps and band figures.
proc ossa::rf::merit {data band} {

    # 3 dB band from the whole S21 curve
    set gain_db {}
    foreach value [dict get $data s21] {
        lappend gain_db [decibel $value]
    }
    lassign [bandwidth [dict get $data sp_frequency] $gain_db [dict get $data sp_path]] low high

    # Least noise figure inside the 3 dB band
    set nf_db {}
    foreach value [dict get $data noise_frequency] inoise [dict get $data inoise] {
        if {$value >= $low && $value <= $high} {
            lappend nf_db [expr {10.0 * log10([noise_factor $inoise])}]
        }
    }
    if {![llength $nf_db]} {
        error "[dict get $data noise_path]: no noise point lies inside the 3 dB band from [ghz $low] to [ghz $high] GHz"
    }

    return [fom [dict get $band s21_peak_db] [expr {($high - $low) / 1e9}] \
        [dict get $band power_mw] [tcl::mathfunc::min {*}$nf_db]]
}

# Finite figures only
proc ossa::rf::finite {where figures} {
    dict for {name value} $figures {
        if {$value != $value || abs($value) == Inf} {
            error "$where: the figure $name is $value"
        }
    }
    return $figures
}
