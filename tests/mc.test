# ============================================================================
# mc.test    Tests of the Monte Carlo and crossings reports
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here bench.tcl]

set generator [file join $root doc mc lna_mc.py]
set cases     [file join $here cases mc]
set targets   [file join $root design lna targets.tcl]

# ----------------------------------------------------------------------------
# Scratch folders
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-mc-test-[pid]]
} else {
    set scratch [file join /tmp ossa-mc-test-[pid]]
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
# Python of the CACE venv
# ----------------------------------------------------------------------------

# OSSA_CACE_PYTHON comes first, then the venv that .ci/install makes. With
# neither, every test that runs the generator fails with this message.
proc python {} {
    global env root
    if {[info exists env(OSSA_CACE_PYTHON)] && $env(OSSA_CACE_PYTHON) ne ""} {
        set path $env(OSSA_CACE_PYTHON)
        if {![file executable $path]} {
            error "OSSA_CACE_PYTHON names $path, which is not an executable file"
        }
        return $path
    }
    set path [file join $root build venv cace bin python]
    if {![file executable $path]} {
        error "no Python of the CACE venv: $path is missing (.ci/install makes it) and OSSA_CACE_PYTHON is not set"
    }
    return $path
}

# Exit code and output, with stderr, of one generator command.
proc run_generator {args} {
    global generator
    set command [list [python] $generator {*}$args]
    set failed [catch {exec {*}$command < /dev/null 2>@1} output options]
    set code 0
    if {$failed} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "lna_mc.py did not run: $output"
        }
        set code [lindex $status 2]
        # exec appends its own line about the exit status to the output
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# A copy of the committed cases. git ignores *.log files, so each post log
# is kept as post.txt and becomes post.log here.
proc copy_case {} {
    global cases
    set folder [file join [new_folder] mc]
    file copy $cases $folder
    foreach path [exec find $folder -name post.txt] {
        file rename $path [file join [file dirname $path] post.log]
    }
    return $folder
}

# Replaces one text in a file, and fails when the text is not there, so
# that a case cannot stay unbroken by mistake.
proc replace_in {path old new} {
    set text [read_text $path]
    if {[string first $old $text] < 0} {
        error "$path holds no '$old'"
    }
    write_text $path [string map [list $old $new] $text]
}

proc values_file {case corner} {
    return [file join $case runs rf $corner spec values.csv]
}

proc post_file {case corner} {
    return [file join $case runs rf $corner spec rf $corner post.log]
}

# Sets samples 1 to n of one row at one corner of the case's runs.
proc set_samples {case row corner values} {
    set path [values_file $case $corner]
    set lines [split [read_text $path] \n]
    set index 0
    foreach value $values {
        incr index
        set at [lsearch -glob $lines "$row,$corner sample $index,*"]
        if {$at < 0} {
            error "$path has no sample $index of $row at $corner"
        }
        lset lines $at [join [lreplace [split [lindex $lines $at] ,] 2 2 $value] ,]
    }
    write_text $path [join $lines \n]
    return $case
}

# Drops the lines of a file that match a pattern, and fails when none does.
proc drop_lines {path pattern} {
    set lines [split [read_text $path] \n]
    set kept [lsearch -all -inline -not -glob $lines $pattern]
    if {[llength $kept] == [llength $lines]} {
        error "$path has no line '$pattern'"
    }
    write_text $path [join $kept \n]
}

# The design's targets with the allowance line of the case.
proc targets_case {allowance} {
    global targets
    set path [file join [new_folder] targets.tcl]
    set text [read_text $targets]
    if {![regsub -line {^dict set targets allowance .*$} $text "dict set targets allowance {$allowance}" text]} {
        error "$targets has no allowance line"
    }
    write_text $path $text
    return $path
}

set case_targets [targets_case {s11_db 0.26  s21_db 1.12  nf_db 0.26 power_mw 0.83}]

# The mc command on a case. Returns the exit code, the output, the report
# path and the histogram folder.
proc mc_run {case args} {
    global case_targets
    set out [file join [new_folder] out]
    set options [dict create --limits [file join $case lna.limits.toml] --runs [file join $case runs] \
        --samples 4 --signoff [file join $case signoff_values.csv] --targets $case_targets]
    foreach {key value} $args {
        dict set options $key $value
    }
    set output [file join $out lna_mc.md]
    set plots  [file join $out lna_mc]
    lassign [run_generator mc {*}$options --output $output --plots $plots --command "make mc" \
        --commit 0123abc] code text
    return [list $code $text $output $plots]
}

# A failed mc command: exit 1, the message, and no report or histogram.
proc mc_fails {case args} {
    lassign [mc_run $case {*}$args] code text output plots
    return [list $code [file exists $output] [file exists $plots] $text]
}

proc mc_text {case args} {
    lassign [mc_run $case {*}$args] code text output
    if {$code != 0} {
        error "the mc command failed: $text"
    }
    return [read_text $output]
}

# Table rows whose first two cells are the given texts, with runs of
# blanks made one.
proc row_of {text first second} {
    set rows {}
    foreach line [split $text \n] {
        set cells [split $line |]
        if {[string index $line 0] eq "|" && [string trim [lindex $cells 1]] eq $first
                && [string trim [lindex $cells 2]] eq $second} {
            lappend rows [regsub -all { +} $line { }]
        }
    }
    return [join $rows \n]
}

# Worst, its sample and the count past the limit of one capability row.
proc worst_of {text row corner} {
    set cells [split [row_of $text $row $corner] |]
    return [list [string trim [lindex $cells 8]] [string trim [lindex $cells 9]] [string trim [lindex $cells 12]]]
}

proc lines_starting {text start} {
    return [lsearch -all -inline -glob [split $text \n] "$start*"]
}

# ----------------------------------------------------------------------------
# Report of the good case
# ----------------------------------------------------------------------------

set good_case [copy_case]
set good_result [catch {mc_run $good_case} good_run]

proc good_text {} {
    global good_result good_run
    if {$good_result} {
        error "the mc command did not run: $good_run"
    }
    lassign $good_run code text output plots
    if {$code != 0} {
        error "the mc command failed: $text"
    }
    return [read_text $output]
}

test mc-python {the Python of the CACE venv loads matplotlib, Pillow and tomllib} -body {
    exec [python] -c "import matplotlib, PIL, tomllib; print('loaded')"
} -result loaded

test mc-write-runs {the mc command succeeds on the good case and says what it wrote} -body {
    lassign $good_run code text
    list $code [string match "lna_mc.py: wrote *lna_mc.md and 21 histograms in *lna_mc" $text]
} -result {0 1}

test mc-write-header {the first line names the generator, the command, N and the commit} -body {
    lindex [split [good_text] \n] 0
} -result {Generated file, do not edit. Written by `make mc` with doc/mc/lna_mc.py from N = 4 mismatch samples of each sampled row at each corner, at commit 0123abc.}

test mc-write-sections {the sections are numbered} -body {
    regexp -all -inline -line {^#+ .*$} [good_text]
} -result {{# Monte Carlo yield of the LNA} {## 1 Runs} {## 2 Capability} {## 3 Mismatch allowances} {## 4 Histograms}}

test mc-write-runs-table {the runs table names each corner's folder, samples and netlist} -body {
    set text [good_text]
    lindex [split [row_of $text rf slow_hot] |] 3
} -match glob -result { */runs/rf/slow_hot }

test mc-write-repeat-none {the runs are compared with the last sign-off value for value} -body {
    lines_starting [good_text] "Samples 1 to"
} -match glob -result {{Samples 1 to 3 of the runs equal the 3 samples of the last sign-off, read from */signoff_values.csv, in 0 of the 21 rows and corners.}}

test mc-write-repeat-one {a row and corner whose first samples are those of sign-off is counted} -body {
    set case [copy_case]
    set path [file join $case signoff_values.csv]
    replace_in $path "s11,typical sample 1,-11.85," "s11,typical sample 1,-12,"
    replace_in $path "s11,typical sample 2,-12.15," "s11,typical sample 2,-11.7,"
    replace_in $path "s11,typical sample 3,-11.76," "s11,typical sample 3,-12.3,"
    lines_starting [mc_text $case] "Samples 1 to"
} -match glob -result {{Samples 1 to 3 of the runs equal the 3 samples of the last sign-off, read from *, in 1 of the 21 rows and corners.}}

test mc-write-repeat-fewer {runs of fewer samples than sign-off are not compared} -body {
    set case [copy_case]
    foreach corner {typical slow_hot fast_cold} {
        drop_lines [values_file $case $corner] "*,$corner sample \[34\],*"
    }
    lassign [mc_run $case --samples 2] code text output
    list $code [lines_starting [read_text $output] "The runs hold"]
} -result {0 {{The runs hold fewer samples than the 3 of sign-off, so they are not compared with those of the last sign-off.}}}

test mc-write-sigma-named {the capability section says which standard deviation and capability it uses} -body {
    set text [good_text]
    list [string match "*Sigma is the sample standard deviation, with n - 1 in the divisor.*" $text] \
        [string match "*the lesser of the two for a row with both.*" $text]
} -result {1 1}

# ----------------------------------------------------------------------------
# Capability against hand calculations
# ----------------------------------------------------------------------------

# The samples of slow_hot s11 are -11.0, -10.7, -11.3 and -11.0 dB. The
# mean is -11.0, sigma = 0.3 sqrt(2/3) = 0.24495 and Cpk = (-10 + 11) /
# (3 0.24495) = 1.3608. The nominal run is -10.94 and the worst of the
# three sign-off samples -11 + 0.8 0.3 = -10.76.
test mc-capability-max {a row with a maximum against a hand calculation} -body {
    row_of [good_text] s11 slow_hot
} -result {| s11 | slow_hot | at most -10 | dB | -10.940 | -11.000 | 0.245 | -10.700 | sample 2 | -10.760 | 1.36 | 0 |}

# 13.5, 14.0, 13.0 and 13.5 dB: sigma = 0.5 sqrt(2/3) = 0.40825 and
# Cpk = (13.5 - 10.8) / (3 0.40825) = 2.2045.
test mc-capability-min {a row with a minimum against a hand calculation} -body {
    row_of [good_text] s21 slow_hot
} -result {| s21 | slow_hot | at least 10.8 | dB | 13.600 | 13.500 | 0.408 | 13.000 | sample 3 | 13.250 | 2.20 | 0 |}

# 10.75, 11.05, 10.45 and 10.75 mW: Cpk is the lesser of (11.7 - 10.75)
# / 0.73485 = 1.2928 and (10.75 - 2) / 0.73485 = 11.907.
test mc-capability-both-upper {a row with both limits takes the upper side when it is nearer} -body {
    row_of [good_text] power fast_cold
} -result {| power | fast_cold | 2 to 11.7 | mW | 10.810 | 10.750 | 0.245 | 11.050 | sample 2 | 10.990 | 1.29 | 0 |}

# 2.6, 2.9, 2.3 and 2.6 mW: (2.6 - 2) / 0.73485 = 0.8165 against
# (11.7 - 2.6) / 0.73485 = 12.38.
test mc-capability-both-lower {a row with both limits takes the lower side when it is nearer} -body {
    set text [mc_text [set_samples [copy_case] power typical {2.6 2.9 2.3 2.6}]]
    list [row_of $text power typical] [lines_starting $text "The lowest capability"]
} -result {{| power | typical | 2 to 11.7 | mW | 9.060 | 2.600 | 0.245 | 2.300 | sample 3 | 9.240 | 0.82 | 0 |} {{The lowest capability over the rows and corners is Cpk = 0.82, of row power at typical. No sample of any row lies past its limit at any corner.}}}

# 30, 31, 29 and 30: sigma = sqrt(2/3) = 0.81650 and Cpk = 29 / 2.4495 =
# 11.839. A row without a unit keeps four significant digits.
test mc-capability-unitless {a row without a unit against a hand calculation} -body {
    row_of [good_text] k typical
} -result {| k | typical | at least 1 | none | 30.20 | 30.00 | 0.816 | 29.00 | sample 3 | 29.50 | 11.84 | 0 |}

test mc-capability-lowest {the lowest capability is named with its row and corner} -body {
    lines_starting [good_text] "The lowest capability"
} -result {{The lowest capability over the rows and corners is Cpk = 1.29, of row power at fast_cold. No sample of any row lies past its limit at any corner.}}

test mc-capability-equal {a row whose samples are all equal fails} -body {
    mc_fails [set_samples [copy_case] nf typical {4.3 4.3 4.3 4.3}]
} -result {1 0 0 {lna_mc.py: row nf at typical: the 4 samples are equal, so there is no capability}}

# ----------------------------------------------------------------------------
# Worst sample in both orders
# ----------------------------------------------------------------------------

test mc-worst-max-first {the greatest of a row with a maximum, first of two} -body {
    worst_of [mc_text [set_samples [copy_case] s11 typical {-11.2 -11.5 -12.0 -12.1}]] s11 typical
} -result {-11.200 {sample 1} 0}

test mc-worst-max-second {the greatest of a row with a maximum, second of two} -body {
    worst_of [mc_text [set_samples [copy_case] s11 typical {-11.5 -11.2 -12.0 -12.1}]] s11 typical
} -result {-11.200 {sample 2} 0}

test mc-worst-min-first {the least of a row with a minimum, first of two} -body {
    worst_of [mc_text [set_samples [copy_case] s21 typical {15.2 15.6 16.4 16.8}]] s21 typical
} -result {15.200 {sample 1} 0}

test mc-worst-min-second {the least of a row with a minimum, second of two} -body {
    worst_of [mc_text [set_samples [copy_case] s21 typical {15.6 15.2 16.4 16.8}]] s21 typical
} -result {15.200 {sample 2} 0}

# 11.5 mW lies 0.2 mW under the maximum and 2.3 mW 0.3 mW over the minimum.
test mc-worst-both-upper {the sample nearest to either limit, the upper one in both orders} -body {
    set first [worst_of [mc_text [set_samples [copy_case] power typical {2.3 11.5 9 9}]] power typical]
    set second [worst_of [mc_text [set_samples [copy_case] power typical {11.5 2.3 9 9}]] power typical]
    list $first $second
} -result {{11.500 {sample 2} 0} {11.500 {sample 1} 0}}

# 2.1 mW lies 0.1 mW over the minimum, nearer than 11.5 mW to the maximum.
test mc-worst-both-lower {the sample nearest to either limit, the lower one in both orders} -body {
    set first [worst_of [mc_text [set_samples [copy_case] power typical {2.1 11.5 9 9}]] power typical]
    set second [worst_of [mc_text [set_samples [copy_case] power typical {11.5 2.1 9 9}]] power typical]
    list $first $second
} -result {{2.100 {sample 1} 0} {2.100 {sample 2} 0}}

test mc-worst-equal {of two equal worst samples the first is named} -body {
    worst_of [mc_text [set_samples [copy_case] s11 typical {-12.1 -11.2 -11.2 -12.0}]] s11 typical
} -result {-11.200 {sample 2} 0}

# ----------------------------------------------------------------------------
# Samples at the limits
# ----------------------------------------------------------------------------

test mc-limit-max-inside {a sample 0.0001 dB under a maximum is not past it} -body {
    worst_of [mc_text [set_samples [copy_case] s11 typical {-12.0 -10.0001 -12.3 -12.0}]] s11 typical
} -result {-10.000 {sample 2} 0}

test mc-limit-max-on {a sample on a maximum is not past it} -body {
    worst_of [mc_text [set_samples [copy_case] s11 typical {-12.0 -10 -12.3 -12.0}]] s11 typical
} -result {-10.000 {sample 2} 0}

# -12.0, -9.9999, -12.3 and -12.0 dB: the mean is -11.574975, sigma is
# 1.05953 and Cpk = 1.574975 / (3 1.05953) = 0.4955.
test mc-limit-max-past {a sample 0.0001 dB over a maximum is past it and named} -body {
    set text [mc_text [set_samples [copy_case] s11 typical {-12.0 -9.9999 -12.3 -12.0}]]
    list [worst_of $text s11 typical] [lines_starting $text "The lowest capability"]
} -result {{-10.000 {sample 2} 1} {{The lowest capability over the rows and corners is Cpk = 0.50, of row s11 at typical. Row s11 at typical has 1 of 4 samples past its limit.}}}

test mc-limit-min-inside {a sample 0.0001 dB over a minimum is not past it} -body {
    worst_of [mc_text [set_samples [copy_case] s21 typical {16.0 16.5 10.8001 16.0}]] s21 typical
} -result {10.800 {sample 3} 0}

test mc-limit-min-past {a sample 0.0001 dB under a minimum is past it} -body {
    worst_of [mc_text [set_samples [copy_case] s21 typical {16.0 16.5 10.7999 16.0}]] s21 typical
} -result {10.800 {sample 3} 1}

test mc-limit-both-inside {a sample 0.0001 mW under the maximum of power is not past it} -body {
    worst_of [mc_text [set_samples [copy_case] power typical {9.0 11.6999 8.7 9.0}]] power typical
} -result {11.700 {sample 2} 0}

test mc-limit-both-past {samples 0.0001 mW past either limit of power are both counted} -body {
    worst_of [mc_text [set_samples [copy_case] power typical {9.0 11.7001 1.9999 9.0}]] power typical
} -result {11.700 {sample 2} 2}

# ----------------------------------------------------------------------------
# Allowances
# ----------------------------------------------------------------------------

# At slow_hot 3 sigma is 0.73485 dB for s11, 1.22474 dB for s21 and
# 0.24495 dB for nf. The worst sample lies 0.24, 0.60 and 0.08 dB from the
# nominal run towards the limit.
test mc-allowance-table {each allowance against 3 sigma at slow_hot, with a hand calculation} -body {
    set text [good_text]
    list [row_of $text s11 dB] [row_of $text s21 dB] [row_of $text nf dB]
} -result {{| s11 | dB | slow_hot | 0.260 | 0.735 | 0.240 | smaller than 3 sigma |} {| s21 | dB | slow_hot | 1.120 | 1.225 | 0.600 | smaller than 3 sigma |} {| nf | dB | slow_hot | 0.260 | 0.245 | 0.080 | at least 3 sigma |}}

# The case's power samples at fast_cold are 10.75, 11.05, 10.45 and 10.75
# mW around a nominal 10.81 mW: sigma is sqrt(0.18 / 3) = 0.2449 mW, so
# 3 sigma is 0.735 mW, and the worst sample lies 0.24 mW above nominal.
test mc-allowance-power {the power allowance is compared at fast_cold, with a hand calculation} -body {
    row_of [good_text] power mW
} -result {| power | mW | fast_cold | 0.830 | 0.735 | 0.240 | at least 3 sigma |}

test mc-allowance-sentence {the rows whose allowance is smaller than 3 sigma are named, and those without one} -body {
    lines_starting [good_text] "The allowances of"
} -result {{The allowances of s11 and s21 are smaller than three standard deviations at their corners. The sizer has no allowance for k, delta and s12.}}

test mc-allowance-wiring {the report says that the allowance holds the wiring as well as mismatch} -body {
    string match "*The allowance holds the cost of the wiring as well as that of mismatch, and it is set here against three standard deviations of mismatch alone.*" [good_text]
} -result 1

# 3 sigma of nf at slow_hot is 0.244949 dB.
test mc-allowance-inside {an allowance of 0.2450 dB holds 3 sigma of 0.24495 dB} -body {
    row_of [mc_text [copy_case] --targets [targets_case {s11_db 0.26 s21_db 1.12 nf_db 0.2450 power_mw 0.83}]] nf dB
} -result {| nf | dB | slow_hot | 0.245 | 0.245 | 0.080 | at least 3 sigma |}

test mc-allowance-short {an allowance of 0.2449 dB is smaller than 3 sigma of 0.24495 dB} -body {
    set text [mc_text [copy_case] --targets [targets_case {s11_db 0.26 s21_db 1.12 nf_db 0.2449 power_mw 0.83}]]
    list [row_of $text nf dB] [lines_starting $text "The allowances of"]
} -result {{| nf | dB | slow_hot | 0.245 | 0.245 | 0.080 | smaller than 3 sigma |} {{The allowances of s11, s21 and nf are smaller than three standard deviations at their corners. The sizer has no allowance for k, delta and s12.}}}

# The worst s11 sample at slow_hot lies -10.70 + 10.94 = 0.24 dB from
# the nominal run.
test mc-allowance-travel-inside {an allowance of 0.2401 dB holds the worst sample 0.24 dB from nominal} -body {
    lines_starting [mc_text [copy_case] --targets [targets_case {s11_db 0.2401 s21_db 1.12 nf_db 0.26 power_mw 0.83}]] "The allowances of"
} -result {{The allowances of s11 and s21 are smaller than three standard deviations at their corners. The sizer has no allowance for k, delta and s12.}}

test mc-allowance-travel-past {an allowance of 0.2399 dB does not hold the worst sample 0.24 dB from nominal} -body {
    lines_starting [mc_text [copy_case] --targets [targets_case {s11_db 0.2399 s21_db 1.12 nf_db 0.26 power_mw 0.83}]] "The allowances of"
} -result {{The allowances of s11 and s21 are smaller than three standard deviations at their corners. The worst of the 4 samples lies further from the nominal run than the allowance for s11. The sizer has no allowance for k, delta and s12.}}

test mc-allowance-none-short {with every allowance at least 3 sigma the report says so} -body {
    lines_starting [mc_text [copy_case] --targets [targets_case {s11_db 0.8 s21_db 1.3 nf_db 0.26 power_mw 0.83}]] "Every allowance"
} -result {{Every allowance is at least three standard deviations at its corner. The sizer has no allowance for k, delta and s12.}}

test mc-allowance-one-short {a single short allowance is named alone} -body {
    lines_starting [mc_text [copy_case] --targets [targets_case {s11_db 0.8 s21_db 1.12 nf_db 0.26 power_mw 0.83}]] "The allowance of"
} -result {{The allowance of s21 is smaller than three standard deviations at its corner. The sizer has no allowance for k, delta and s12.}}

test mc-allowance-unknown-row {an allowance that names no sampled row fails} -body {
    mc_fails [copy_case] --targets [targets_case {s11_db 0.26 s21_db 1.12 gain_db 0.26 power_mw 0.83}]
} -match glob -result {1 0 0 {lna_mc.py: */targets.tcl: the sizer's targets reader failed, lna: targets in */targets.tcl: allowance must give s11_db, s21_db, nf_db, power_mw and nothing else}}

test mc-allowance-garbled {an allowance that is not a number fails in the sizer's reader} -body {
    mc_fails [copy_case] --targets [targets_case {s11_db 0.26 s21_db 1.1o nf_db 0.26 power_mw 0.83}]
} -match glob -result {1 0 0 {lna_mc.py: */targets.tcl: the sizer's targets reader failed, lna: targets in */targets.tcl: allowance '1.1o' is not a positive number}}

test mc-allowance-no-targets {a missing targets file fails} -body {
    mc_fails [copy_case] --targets [file join [new_folder] targets.tcl]
} -match glob -result {1 0 0 {lna_mc.py: */targets.tcl: the sizer's targets reader failed, lna: cannot read targets */targets.tcl}}

# ----------------------------------------------------------------------------
# Histograms
# ----------------------------------------------------------------------------

# Width and height from the IHDR chunk that follows the PNG signature.
proc png_size {path} {
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $head 12 15] ne "IHDR"} {
        error "$path is not a PNG file"
    }
    binary scan [string range $head 16 23] II width height
    return [list $width $height]
}

test mc-plots-files {the report links 21 PNG histograms of 500 by 250 pixels, each under 60 kB} -body {
    set text [good_text]
    lassign $good_run code message output plots
    set links [regexp -all -inline {\]\((lna_mc/[^)]+\.png)\)} $text]
    set sizes {}
    foreach {whole link} $links {
        set path [file join [file dirname $output] $link]
        lappend sizes "[png_size $path] [expr {[file size $path] < 60000}]"
    }
    list [expr {[llength $links] / 2}] [lsort -unique $sizes] [llength [glob -directory $plots *.png]]
} -result {21 {{500 250 1}} 21}

test mc-plots-placed {the histogram table places each row and corner} -body {
    row_of [good_text] nf {![nf at typical](lna_mc/nf_typical.png)}
} -result {| nf | ![nf at typical](lna_mc/nf_typical.png) | ![nf at slow_hot](lna_mc/nf_slow_hot.png) | ![nf at fast_cold](lna_mc/nf_fast_cold.png) |}

test mc-plots-repeat {a second run on the same data writes the same PNG bytes} -body {
    lassign [mc_run $good_case] code text output plots
    if {$code != 0} {
        error $text
    }
    set same {}
    foreach name {s11_typical.png power_fast_cold.png k_slow_hot.png} {
        lappend same [expr {[read_text [file join $plots $name]] eq [read_text [file join [lindex $good_run 3] $name]]}]
    }
    set same
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Broken values files
# ----------------------------------------------------------------------------

test mc-fail-missing {a run without a values file fails} -body {
    set case [copy_case]
    file delete [values_file $case slow_hot]
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */runs/rf/slow_hot/spec/values.csv: values file not found}}

test mc-fail-empty {an empty values file fails} -body {
    set case [copy_case]
    write_text [values_file $case slow_hot] ""
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */slow_hot/spec/values.csv: the values file is empty}}

test mc-fail-cut-in-line {a values file cut inside its last line fails} -body {
    set case [copy_case]
    set path [values_file $case slow_hot]
    set text [read_text $path]
    write_text $path [string range $text 0 end-10]
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */slow_hot/spec/values.csv: the last line has no line end, so the file is cut short}}

test mc-fail-cut-at-line {a values file cut after a whole line, without the last sample of a row, fails} -body {
    set case [copy_case]
    drop_lines [values_file $case slow_hot] "s12,slow_hot sample 4,*"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */slow_hot/spec/values.csv: row s12 at slow_hot has 3 samples, 4 are expected}}

test mc-fail-garbled-number {a garbled value fails} -body {
    set case [copy_case]
    replace_in [values_file $case slow_hot] "nf,slow_hot sample 2,5.4," "nf,slow_hot sample 2,5.4o,"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */slow_hot/spec/values.csv line 11: '5.4o' is not a number}}

test mc-fail-garbled-header {a values file with another header fails} -body {
    set case [copy_case]
    replace_in [values_file $case slow_hot] "row,where,value,unit,netlist" "row,where,value,unit"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */slow_hot/spec/values.csv line 1: the header is not 'row,where,value,unit,netlist'}}

test mc-fail-short-line {a line without its last field fails} -body {
    set case [copy_case]
    replace_in [values_file $case slow_hot] "k,slow_hot sample 3,33,,layout" "k,slow_hot sample 3,33,"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */slow_hot/spec/values.csv line 20: 4 fields, 5 are expected}}

test mc-fail-one-sample {a row with one sample fails} -body {
    set case [copy_case]
    drop_lines [values_file $case typical] "delta,typical sample \[234\],*"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */typical/spec/values.csv: row delta at typical has 1 sample, fewer than two}}

test mc-fail-one-sample-asked {a run of one sample a row fails, though it holds what was asked} -body {
    mc_fails [copy_case] --samples 1
} -result {1 0 0 {lna_mc.py: --samples 1: two or more are needed for a standard deviation}}

test mc-fail-no-sample {a row without any sample fails} -body {
    set case [copy_case]
    drop_lines [values_file $case typical] "delta,*"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */typical/spec/values.csv: no sample of row delta at typical}}

test mc-fail-more-samples {a run with fewer samples than asked fails} -body {
    mc_fails [copy_case] --samples 5
} -match glob -result {1 0 0 {lna_mc.py: */typical/spec/values.csv: row s11 at typical has 4 samples, 5 are expected}}

test mc-fail-sample-twice {a sample given twice fails} -body {
    set case [copy_case]
    replace_in [values_file $case typical] "s11,typical sample 4," "s11,typical sample 3,"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */typical/spec/values.csv line 5: sample 3 of row s11 at typical is given twice}}

test mc-fail-sample-numbers {samples numbered past N fail} -body {
    set case [copy_case]
    replace_in [values_file $case typical] "s11,typical sample 4," "s11,typical sample 5,"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */typical/spec/values.csv: the samples of row s11 at typical are not numbered 1 to 4}}

test mc-fail-other-corner {a sample of a corner that the folder does not hold fails} -body {
    set case [copy_case]
    replace_in [values_file $case typical] "s21,typical sample 2," "s21,slow_hot sample 2,"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */typical/spec/values.csv line 7: corner slow_hot is not one of typical}}

test mc-fail-unknown-row {a row that the limits do not hold fails} -body {
    set case [copy_case]
    replace_in [values_file $case typical] "fom,typical," "gain,typical,"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */typical/spec/values.csv line 31: row 'gain' is not in */lna.limits.toml}}

test mc-fail-unit {a value in another unit than the limits give fails} -body {
    set case [copy_case]
    replace_in [values_file $case typical] "power,typical sample 1,9,mW," "power,typical sample 1,9,uW,"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */typical/spec/values.csv line 14: unit 'uW' of row power, the limits give 'mW'}}

test mc-fail-netlists {values of two netlists in one run fail} -body {
    set case [copy_case]
    replace_in [values_file $case typical] "power,typical sample 1,9,mW,layout" "power,typical sample 1,9,mW,schematic"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */typical/spec/values.csv: the values name the netlists layout, schematic, one is expected}}

test mc-fail-not-sample {a sampled row printed without a sample fails} -body {
    set case [copy_case]
    replace_in [values_file $case typical] "k,typical sample 2," "k,typical,"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */typical/spec/values.csv line 19: 'typical' of the sampled row k is not a sample}}

# ----------------------------------------------------------------------------
# Nominal runs, last sign-off and limits
# ----------------------------------------------------------------------------

test mc-fail-no-post {a corner without the post log of its nominal run fails} -body {
    set case [copy_case]
    file delete [post_file $case fast_cold]
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */rf/fast_cold/spec/rf/fast_cold/post.log: post log of the nominal run not found}}

test mc-fail-post-figure {a post log without the figure of a row fails} -body {
    set case [copy_case]
    replace_in [post_file $case fast_cold] "nf_max_db" "nf_min_db"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */fast_cold/post.log: no figure nf_max_db of row nf}}

test mc-fail-post-unparsed {a line of the post log that is not name = number fails} -body {
    set case [copy_case]
    replace_in [post_file $case fast_cold] "fom          = 101.25" "post: no bandwidth"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */fast_cold/post.log line 9: unparsed line 'post: no bandwidth'}}

test mc-fail-post-garbled {a garbled number in the post log fails} -body {
    set case [copy_case]
    replace_in [post_file $case fast_cold] "= 10.81" "= 10.8l"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */fast_cold/post.log line 4: '10.8l' is not a number}}

test mc-fail-no-signoff {a missing values file of the last sign-off fails} -body {
    mc_fails [copy_case] --signoff [file join [new_folder] values.csv]
} -match glob -result {1 0 0 {lna_mc.py: */values.csv: values file not found}}

test mc-fail-signoff-short {a last sign-off without one of its samples fails} -body {
    set case [copy_case]
    drop_lines [file join $case signoff_values.csv] "nf,fast_cold sample 3,*"
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */signoff_values.csv: row nf at fast_cold has 2 samples, 3 are expected}}

test mc-fail-garbled-limits {a garbled limits file fails} -body {
    set case [copy_case]
    replace_in [file join $case lna.limits.toml] {max     = 5.88} {max     = 5.88.1}
    mc_fails $case
} -match glob -result {1 0 0 {lna_mc.py: */lna.limits.toml: garbled TOML, *}}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

proc crossings_run {case args} {
    set out [file join [new_folder] out]
    set options [dict create --limits [file join $case lna.limits.toml] --config [file join $case crossings.toml] \
        --run [file join $case crossings] --samples 4]
    foreach {key value} $args {
        dict set options $key $value
    }
    set output [file join $out lna_crossings.md]
    lassign [run_generator crossings {*}$options --output $output --command "make crossings" --commit 0123abc] code text
    if {$code != 0} {
        return [list $code [file exists $output] $text]
    }
    return [list $code [read_text $output]]
}

set crossings_case [copy_case]
set crossings_result [crossings_run $crossings_case]

proc crossings_text {} {
    global crossings_result
    lassign $crossings_result code text
    if {$code != 0} {
        error "the crossings command failed: [lindex $crossings_result 2]"
    }
    return $text
}

test crossings-header {the first line names the generator, the command, the samples and the commit} -body {
    lindex [split [crossings_text] \n] 0
} -result {Generated file, do not edit. Written by `make crossings` with doc/mc/lna_mc.py from 4 mismatch samples of each sampled row at each crossing, at commit 0123abc.}

test crossings-corners-table {each crossing of the configuration is listed with its process, temperature and passives} -body {
    set text [crossings_text]
    list [row_of $text slow_cold ss] [row_of $text fast_hot ff]
} -result {{| slow_cold | ss | -40 | 1.2 | wcs | wcs |} {| fast_hot | ff | 85 | 1.2 | bcs | bcs |}}

# 5.8, 5.9, 5.7 and 5.8 dB against 5.88 dB: one sample is past, and Cpk =
# 0.08 / 0.24495 = 0.3266.
test crossings-past {a row with a sample past its limit at a crossing is counted and named} -body {
    set text [crossings_text]
    list [row_of $text nf slow_cold] [lines_starting $text "Row nf"]
} -result {{| nf | slow_cold | at most 5.88 | dB | 5.820 | 5.800 | 0.0816 | 5.900 | sample 2 | 0.33 | 1 |} {{Row nf at slow_cold has 1 of 4 samples past its limit. The lowest capability over the rows and crossings is Cpk = 0.33, of row nf at slow_cold.}}}

test crossings-on-limit {a sample on the limit at a crossing is not past it} -body {
    row_of [crossings_text] power fast_hot
} -result {| power | fast_hot | 2 to 11.7 | mW | 11.460 | 11.400 | 0.245 | 11.700 | sample 2 | 0.41 | 0 |}

# 5.8, 5.88, 5.7 and 5.8 dB: the mean is 5.795, sigma is 0.073711 and
# Cpk = 0.085 / (3 0.073711) = 0.3844.
test crossings-held {with a sample on the limit and none past it the report says so} -body {
    set case [copy_case]
    replace_in [file join $case crossings rf spec values.csv] "nf,slow_cold sample 2,5.9," "nf,slow_cold sample 2,5.88,"
    lassign [crossings_run $case] code text
    lines_starting $text "No sample"
} -result {{No sample of any row lies past its limit at any crossing. The lowest capability over the rows and crossings is Cpk = 0.38, of row nf at slow_cold.}}

test crossings-corners-command {the corners command prints the configuration's own corners} -body {
    run_generator corners --limits [file join $crossings_case lna.limits.toml] \
        --config [file join $crossings_case crossings.toml]
} -result {0 slow_cold,fast_hot}

test crossings-corners-product {the crossings configuration of the project adds four corners} -body {
    run_generator corners --limits [file join $root signoff lna.limits.toml] \
        --config [file join $root signoff lna_crossings.toml]
} -result {0 slow_cold,fast_hot,slow_hot_bcs,fast_cold_wcs}

test crossings-fail-no-corner {a configuration without corners of its own fails} -body {
    set case [copy_case]
    set path [file join $case crossings.toml]
    write_text $path "include = \"signoff/lna.toml\"\n"
    crossings_run $case
} -match glob -result {1 0 {lna_mc.py: */crossings.toml: no \[\[corner\]\] of its own}}

test crossings-fail-spec-corner {a configuration that repeats a corner of the specification fails} -body {
    set case [copy_case]
    replace_in [file join $case crossings.toml] {name    = "fast_hot"} {name    = "slow_hot"}
    crossings_run $case
} -match glob -result {1 0 {lna_mc.py: */crossings.toml: corner slow_hot is a corner of the specification}}

test crossings-fail-missing-crossing {a run without the samples of one crossing fails} -body {
    set case [copy_case]
    drop_lines [file join $case crossings rf spec values.csv] "*,fast_hot sample *"
    crossings_run $case
} -match glob -result {1 0 {lna_mc.py: */crossings/rf/spec/values.csv: no sample of row s11 at fast_hot}}

test crossings-fail-no-post {a crossing without the post log of its nominal run fails} -body {
    set case [copy_case]
    file delete [file join $case crossings rf spec rf fast_hot post.log]
    crossings_run $case
} -match glob -result {1 0 {lna_mc.py: */spec/rf/fast_hot/post.log: post log of the nominal run not found}}

test crossings-fail-missing {a crossings run without a values file fails} -body {
    set case [copy_case]
    file delete [file join $case crossings rf spec values.csv]
    crossings_run $case
} -match glob -result {1 0 {lna_mc.py: */crossings/rf/spec/values.csv: values file not found}}

# ----------------------------------------------------------------------------
# Runs of make mc
# ----------------------------------------------------------------------------

# One run of the Makefile's mc-rf-typical in a scratch folder, with the
# stand-in of tests/cases/mc in place of signoff. Returns the exit code of
# make and whether the run's log was printed.
proc make_run {status values} {
    global root cases env
    set folder [new_folder]
    file mkdir [file join $folder bin]
    file copy [file join $cases signoff_standin.sh] [file join $folder bin signoff]
    file attributes [file join $folder bin signoff] -permissions 0755
    set command [list env PATH=[file join $folder bin]:$env(PATH) STANDIN_STATUS=$status STANDIN_VALUES=$values \
        make --no-print-directory -f [file join $root Makefile] -C $folder mc-rf-typical N=4 MC_CORES=2]
    set failed [catch {exec {*}$command < /dev/null 2>@1} output options]
    set code 0
    if {$failed} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "make did not run: $output"
        }
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code [string match "*signoff stand-in: status $status*" $output]]
}

test mc-make-values {a run that exits 0 with values passes} -body {
    make_run 0 1
} -result {0 1}

test mc-make-missed {a run that exits 1 with values passes, for the report to judge} -body {
    make_run 1 1
} -result {0 1}

test mc-make-failed-no-values {a run that exits 1 without values fails} -body {
    lindex [make_run 1 ""] 0
} -result 2

test mc-make-no-values {a run that exits 0 without values fails} -body {
    lindex [make_run 0 ""] 0
} -result 2

test mc-make-error {a run that exits 2 fails though it left values} -body {
    make_run 2 1
} -result {2 1}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
