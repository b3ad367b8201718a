# ============================================================================
# make_case.tcl    Writes the small runs of the Monte Carlo tests
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

# Centre of each sampled row at each corner, and its step. Sample i of a
# Monte Carlo run is the centre plus the step times the i-th deviation, so
# the mean is the centre and sigma is the step times sqrt(2/3).
set run_corners      {typical slow_hot fast_cold}
set crossing_corners {slow_cold fast_hot}
set deviations       {0 1 -1 0}
set signoff_offsets  {0.5 -0.5 0.8}
set nominal_offset   0.2

set rows {
    s11   rf.s11_max_db dB {-12.0 -11.0 -12.5  -11.5 -12.2}  0.3
    s21   rf.s21_min_db dB {16.0  13.5  18.5   14.0  17.0}   0.5
    nf    rf.nf_max_db  dB {4.3   5.3   3.3    5.8   3.9}    0.1
    power rf.power_mw   mW {9.0   7.7   10.75  7.3   11.4}   0.3
    k     rf.k_min      {} {30    34    27     33    29}     1
    delta rf.delta_max  {} {0.16  0.18  0.15   0.17  0.155}  0.01
    s12   rf.s12_max_db dB {-57   -56   -58    -56.5 -57.5}  0.5
}

# Centres of typical, slow_hot, fast_cold, slow_cold and fast_hot
proc centre {row corner} {
    global rows
    set index [lsearch -exact {typical slow_hot fast_cold slow_cold fast_hot} $corner]
    foreach {name figure unit centres step} $rows {
        if {$name eq $row} {
            return [lindex $centres $index]
        }
    }
    error "no row $row"
}

proc step {row} {
    global rows
    foreach {name figure unit centres step} $rows {
        if {$name eq $row} {
            return $step
        }
    }
    error "no row $row"
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Values as signoff prints them, with six significant digits.
proc value {number} {
    return [format %.6g $number]
}

proc sample_lines {corners offsets} {
    global rows
    set text ""
    foreach {name figure unit centres step} $rows {
        foreach corner $corners {
            set index 0
            foreach offset $offsets {
                incr index
                append text "$name,$corner sample $index,[value [expr {[centre $name $corner] + $step * $offset}]],$unit,layout\n"
            }
        }
    }
    return $text
}

# Rows without samples, printed once at each corner.
proc nominal_lines {corners names} {
    set text ""
    foreach {name unit number} $names {
        foreach corner $corners {
            append text "$name,$corner,$number,$unit,layout\n"
        }
    }
    return $text
}

# git ignores *.log files, so the post log of each nominal run is kept as
# post.txt, and the tests copy it to post.log.
proc post_text {corner} {
    global rows nominal_offset
    set text ""
    foreach {name figure unit centres step} $rows {
        set number [expr {[centre $name $corner] + $nominal_offset * $step}]
        append text [format "%-12s = %s\n" [lindex [split $figure .] 1] [value $number]]
    }
    append text [format "%-12s = %s\n" s21_peak_db 25.5]
    append text [format "%-12s = %s\n" fom 101.25]
    return $text
}

set header "row,where,value,unit,netlist\n"
set stretch {s21_peak dB 25.5 fom {} 101.25}

# ----------------------------------------------------------------------------
# Monte Carlo runs
# ----------------------------------------------------------------------------

file delete -force [file join $here runs] [file join $here crossings]

foreach corner $run_corners {
    set folder [file join $here runs rf $corner]
    write_file [file join $folder spec values.csv] \
        "$header[sample_lines [list $corner] $deviations][nominal_lines [list $corner] $stretch]"
    write_file [file join $folder spec rf $corner post.txt] [post_text $corner]
}

# ----------------------------------------------------------------------------
# Last sign-off
# ----------------------------------------------------------------------------

write_file [file join $here signoff_values.csv] \
    "$header[sample_lines $run_corners $signoff_offsets][nominal_lines $run_corners $stretch][nominal_lines $run_corners {sleep uW 0.0105}]"

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

set folder [file join $here crossings rf]
write_file [file join $folder spec values.csv] \
    "$header[sample_lines $crossing_corners $deviations][nominal_lines $crossing_corners $stretch]"
foreach corner $crossing_corners {
    write_file [file join $folder spec rf $corner post.txt] [post_text $corner]
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# The locked limits with three samples a row, so that the last sign-off of
# the case stays short.
set channel [open [file join $root signoff lna.limits.toml] r]
set limits [read $channel]
close $channel
set count [regsub -all -line {^samples = 40$} $limits {samples = 3} limits]
if {$count != 7} {
    error "the limits hold $count rows of 40 samples, 7 are expected"
}
set count [regsub -all {40 mismatch samples} $limits {3 mismatch samples} limits]
if {$count != 7} {
    error "the limits give $count reasons of 40 samples, 7 are expected"
}
if {![regsub -line {^# lna.limits.toml .*$} $limits \
        {# lna.limits.toml    Locked LNA limits with three samples a row} limits]} {
    error "the limits have no banner line"
}
write_file [file join $here lna.limits.toml] $limits
