# ============================================================================
# datasheet.test    Tests of the generated datasheet and the NF comparison
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
source [file join $here bench.tcl]

set generator [file join $root cace datasheet.py]
set datasheet [file join $root cace lna.yaml]
set limits    [file join $root signoff lna.limits.toml]
set good      [file join $here cases datasheet RUN_case]
set pictures  [file join $here cases datasheet pictures]

# ----------------------------------------------------------------------------
# Scratch folders
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-datasheet-test-[pid]]
} else {
    set scratch [file join /tmp ossa-datasheet-test-[pid]]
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
            error "datasheet.py did not run: $output"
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

# A copy of the good run folder, for one test to break.
proc copy_case {} {
    global good
    set folder [new_folder]
    file copy $good [file join $folder RUN_case]
    return [file join $folder RUN_case]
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

proc copy_file {path} {
    set copy [file join [new_folder] [file tail $path]]
    file copy $path $copy
    return $copy
}

# The datasheet and its passives, copied for one test to change.
proc copy_datasheet {} {
    global root
    set folder [new_folder]
    file copy [file join $root cace lna.yaml] $folder
    file copy [file join $root cace passives] $folder
    return [file join $folder lna.yaml]
}

proc rf_run {run n} {
    return [file join $run parameters rf run_$n]
}

proc wake_run {run n} {
    return [file join $run parameters wake run_$n]
}

# The write command on a run folder. Returns the exit code, the output,
# the document path and the plot folder. The stand-in pictures are copied
# beside the document, as doc/pictures lies beside doc/lna_datasheet.md.
proc write_run {run args} {
    global datasheet limits pictures
    set out [file join [new_folder] out]
    file mkdir $out
    file copy $pictures [file join $out pictures]
    set options [dict create --datasheet $datasheet --limits $limits --pictures [file join $out pictures]]
    foreach {key value} $args {
        dict set options $key $value
    }
    set output [file join $out lna_datasheet.md]
    set plots  [file join $out lna_datasheet]
    lassign [run_generator write {*}$options --run $run --output $output --plots $plots \
        --command "make datasheet" --commit 0123abc] code text
    return [list $code $text $output $plots]
}

# A failed write: exit 1, the message, and no document or plot left.
proc write_fails {run args} {
    lassign [write_run $run {*}$args] code text output plots
    return [list $code [file exists $output] [file exists $plots] $text]
}

proc post_log {lines} {
    set path [file join [new_folder] post.log]
    write_text $path "[join $lines \n]\n"
    return $path
}

# A sign-off log of the layout that benches/lna_rf_post.tcl prints.
proc signoff_log {nf} {
    return [post_log [list "power_mw     = 9.08212" "s11_max_db   = -12.1377" "nf_max_db    = $nf" \
        "fom          = 61.2033"]]
}

# ----------------------------------------------------------------------------
# Document of the good case
# ----------------------------------------------------------------------------

# The CACE nf of the case at mos_tt and 27 C is 3.14123 dB, in run_3.
set good_log [signoff_log 3.14100]
set good_result [catch {write_run $good --signoff $good_log} good_run]
set again_result [catch {write_run $good} again_run]

proc good_text {} {
    global good_result good_run
    if {$good_result} {
        error "the write command did not run: $good_run"
    }
    lassign $good_run code text output plots
    if {$code != 0} {
        error "the write command failed: $text"
    }
    return [read_text $output]
}

# Table rows whose first cell is the given text, with runs of blanks made
# one.
proc rows_of {text first} {
    set rows {}
    foreach line [split $text \n] {
        set cells [split $line |]
        if {[string index $line 0] eq "|" && [string trim [lindex $cells 1]] eq $first} {
            lappend rows [regsub -all { +} $line { }]
        }
    }
    return $rows
}

test datasheet-python {the Python of the CACE venv loads PyYAML, matplotlib and tomllib} -body {
    exec [python] -c "import yaml, matplotlib, tomllib; print('loaded')"
} -result loaded

test datasheet-write-runs {the write command succeeds on the good case and says what it wrote} -body {
    lassign $good_run code text
    list $code [string match "*wrote*lna_datasheet.md and 3 plots*" $text]
} -result {0 1}

test datasheet-write-header {the first lines say the document is generated, by what, from which run and commit} -body {
    lindex [split [good_text] \n] 0
} -result {Generated file, do not edit. Written by `make datasheet` with cace/datasheet.py from the CACE run RUN_case, netlist source case, at commit 0123abc.}

test datasheet-write-sections {the sections are numbered in datasheet order} -body {
    regexp -all -inline -line {^#+ .*$} [good_text]
} -result {{# LNA datasheet} {## 1 Design} {## 2 Pins} {## 3 Conditions} {## 4 Results} {### 4.1 RF} {### 4.2 Wake} {## 5 Plots} {## 6 Comparison with sign-off}}

test datasheet-write-pins {the pin table comes from the datasheet} -body {
    list {*}[rows_of [good_text] EN] {*}[rows_of [good_text] VDD]
} -result {{| EN | digital | input | 0 to 1.2 V | Enable, high biases the amplifier, low takes it to leakage |} {| VDD | power | inout | 1.2 V | Supply |}}

# CACE numbers the runs with the corner inside the temperature, so each
# point's folder differs from its place in the table.
test datasheet-write-conditions {each point names its passives, supply and run folders} -body {
    set text [good_text]
    set rows {}
    foreach point {1 2 3 4 5 6 7 8 9} {
        lappend rows {*}[rows_of $text $point]
    }
    join $rows \n
} -result {| 1 | mos_tt | res_typ | cap_typ | -40 | 1.2 | run_0 | run_0 |
| 2 | mos_tt | res_typ | cap_typ | 27 | 1.2 | run_3 | run_3 |
| 3 | mos_tt | res_typ | cap_typ | 85 | 1.2 | run_6 | run_6 |
| 4 | mos_ss | res_wcs | cap_wcs | -40 | 1.2 | run_1 | run_1 |
| 5 | mos_ss | res_wcs | cap_wcs | 27 | 1.2 | run_4 | run_4 |
| 6 | mos_ss | res_wcs | cap_wcs | 85 | 1.2 | run_7 | run_7 |
| 7 | mos_ff | res_bcs | cap_bcs | -40 | 1.2 | run_2 | run_2 |
| 8 | mos_ff | res_bcs | cap_bcs | 27 | 1.2 | run_5 | run_5 |
| 9 | mos_ff | res_bcs | cap_bcs | 85 | 1.2 | run_8 | run_8 |}

test datasheet-write-point-columns {the value columns are the points in corner then temperature order} -body {
    lindex [rows_of [good_text] Result] 0
} -result {| Result | Unit | Min | Max | Row | mos_tt -40 °C | mos_tt 27 °C | mos_tt 85 °C | mos_ss -40 °C | mos_ss 27 °C | mos_ss 85 °C | mos_ff -40 °C | mos_ff 27 °C | mos_ff 85 °C | Status |}

# The case gives each result its own range and each point its own value.
test datasheet-write-rf {the rf table holds the locked limits, the values of each point in the display unit and CACE's status} -body {
    set text [good_text]
    set rows {}
    foreach name {Power S11 S21 NF K Delta S12 {S21 peak} FOM} {
        lappend rows {*}[rows_of $text $name]
    }
    join $rows \n
} -result {| Power | mW | 2.0 | 11.7 | binding | 7.125 | 7.250 | 7.375 | 7.500 | 7.625 | 7.750 | 7.875 | 8.000 | 8.125 | Pass ✅ |
| S11 | dB | | -10 | binding | -12.01 | -12.02 | -12.03 | -12.04 | -12.05 | -12.06 | -12.07 | -12.08 | -12.09 | Pass ✅ |
| S21 | dB | 10.8 | | binding | 20.11 | 20.22 | 20.33 | 20.44 | 20.55 | 20.66 | 20.77 | 20.88 | 20.99 | Pass ✅ |
| NF | dB | | 5.88 | binding | 3.07 | 3.14 | 3.21 | 3.28 | 3.35 | 3.42 | 3.49 | 3.56 | 3.63 | Pass ✅ |
| K | | 1 | | binding | 21.500 | 23.000 | 24.500 | 26.000 | 27.500 | 29.000 | 30.500 | 32.000 | 33.500 | Pass ✅ |
| Delta | | | 1 | binding | 0.105 | 0.110 | 0.115 | 0.120 | 0.125 | 0.130 | 0.135 | 0.140 | 0.145 | Pass ✅ |
| S12 | dB | | -30 | binding | -57.20 | -57.40 | -57.60 | -57.80 | -58.00 | -58.20 | -58.40 | -58.60 | -58.80 | Fail ❌ |
| S21 peak | dB | 15.3 | | stretch | 25.30 | 25.60 | 25.90 | 26.20 | 26.50 | 26.80 | 27.10 | 27.40 | 27.70 | Pass ✅ |
| FOM | | 9.67 | | stretch | 110.250 | 120.500 | 130.750 | 141.000 | 151.250 | 161.500 | 171.750 | 182.000 | 192.250 | Pass ✅ |}

# Sleep power keeps three significant digits over four decades. The wake
# time has no limit, so CACE's Pass is shown as Measured.
test datasheet-write-wake {the wake table gives sleep power in uW and wake time in ns, measured} -body {
    set text [good_text]
    join [list {*}[rows_of $text {Sleep power}] {*}[rows_of $text {Wake time}]] \n
} -result {| Sleep power | µW | | 2 | binding | 0.000211 | 0.000532 | 0.00143 | 0.00387 | 0.0118 | 0.0342 | 0.107 | 0.318 | 0.946 | Pass ✅ |
| Wake time | ns | | | stretch | 57.3 | 64.6 | 71.9 | 79.2 | 86.5 | 93.8 | 101.1 | 108.4 | 115.7 | Measured |}

test datasheet-write-status-note {each results paragraph says that a row without a limit is shown as measured} -body {
    regexp -all {The status is CACE's, as summary.md gives it, except that a row without a limit is shown as measured\.} \
        [good_text]
} -result 2

test datasheet-write-run-named {each section that shows figures names the run that made them} -body {
    set text [good_text]
    set counts {}
    foreach title {{## 3 Conditions} {### 4.1 RF} {### 4.2 Wake} {## 5 Plots} {## 6 Comparison}} {
        set start [string first $title $text]
        set paragraph [lindex [split [string range $text $start end] \n] 2]
        lappend counts [string match "*CACE run RUN_case*" $paragraph]
    }
    set counts
} -result {1 1 1 1 1}

test datasheet-write-comparison {the comparison section gives both figures, their difference and the tolerance} -body {
    rows_of [good_text] "NF (mos_tt, 27 °C)"
} -result {{| NF (mos_tt, 27 °C) | 3.14123 | 3.14100 | +0.00023 | 0.005 | within |}}

test datasheet-write-no-comparison {without a sign-off log the document has no comparison section} -body {
    if {$again_result} {
        error $again_run
    }
    lassign $again_run code text output
    list $code [string match "*Comparison*" [read_text $output]]
} -result {0 0}

# ----------------------------------------------------------------------------
# Plots of the good case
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

test datasheet-plots-files {the document links three PNG plots of 640 by 400 pixels, each under 60 kB} -body {
    set text [good_text]
    lassign $good_run code message output plots
    set found {}
    foreach {whole link} [regexp -all -inline {\]\((lna_datasheet/[^)]+\.png)\)} $text] {
        set path [file join [file dirname $output] $link]
        lappend found $link {*}[png_size $path] [expr {[file size $path] < 60000}]
    }
    set found
} -result {lna_datasheet/s21.png 640 400 1 lna_datasheet/s11.png 640 400 1 lna_datasheet/nf.png 640 400 1}

test datasheet-plots-numbered {the plots are Figures 3 to 5, after the two pictures of the design} -body {
    set text [good_text]
    set start [string first "## 5 Plots" $text]
    list [lindex [split [string range $text $start end] \n] 2] \
        [regexp -all -inline -line {^Figure [0-9]+\. .*$} [string range $text $start end]]
} -result {{Figures 3 to 5 show S21, S11 and the noise figure of the nine points of the CACE run RUN_case against frequency. The grey span is the band from 0.7 to 4.6 GHz, and the black line in it is the locked limit.} {{Figure 3. S21 against frequency, run RUN_case.} {Figure 4. S11 against frequency, run RUN_case.} {Figure 5. Noise figure against frequency, run RUN_case.}}}

test datasheet-plots-repeat {a second run on the same data writes the same PNG bytes} -body {
    if {$good_result || $again_result} {
        error "a write command did not run"
    }
    set same {}
    foreach name {s21.png s11.png nf.png} {
        set first [open [file join [lindex $good_run 3] $name] rb]
        set second [open [file join [lindex $again_run 3] $name] rb]
        lappend same [expr {[read $first] eq [read $second]}]
        close $first
        close $second
    }
    set same
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Pictures of the design
# ----------------------------------------------------------------------------

test datasheet-pictures-links {the design section links the schematic and the layout beside the document} -body {
    set text [good_text]
    set start [string first "## 1 Design" $text]
    set end [string first "## 2 Pins" $text]
    string trim [string range $text $start [expr {$end - 1}]]
} -result {## 1 Design

Figures 1 and 2 show the schematic and the layout of the block, as `make pictures` writes them.

![Figure 1. Schematic](pictures/lna.svg)

Figure 1. Schematic of the LNA.

![Figure 2. Layout](pictures/lna_layout.png)

Figure 2. Layout of the LNA.}

test datasheet-pictures-other-folder {a picture folder away from the document is linked by its relative path} -body {
    set folder [file join [new_folder] art]
    file copy $pictures $folder
    lassign [write_run $good --pictures $folder] code text output
    if {$code != 0} {
        error $text
    }
    set link [lindex [regexp -inline {\]\(([^)]+lna\.svg)\)} [read_text $output]] 1]
    set target [file normalize [file join [file dirname $output] $link]]
    list [string match ../../case*/art/lna.svg $link] [expr {$target eq [file normalize [file join $folder lna.svg]]}]
} -result {1 1}

# Each failure leaves no document and no plot folder behind.
test datasheet-fail-no-schematic {a missing schematic picture fails} -body {
    set folder [file join [new_folder] pictures]
    file copy $pictures $folder
    file delete [file join $folder lna.svg]
    write_fails $good --pictures $folder
} -match glob -result {1 0 0 {datasheet.py: */pictures/lna.svg: picture of the schematic not found, `make pictures` writes it}}

test datasheet-fail-no-layout {a missing layout picture fails} -body {
    set folder [file join [new_folder] pictures]
    file copy $pictures $folder
    file delete [file join $folder lna_layout.png]
    write_fails $good --pictures $folder
} -match glob -result {1 0 0 {datasheet.py: */pictures/lna_layout.png: picture of the layout not found, `make pictures` writes it}}

test datasheet-fail-no-picture-folder {a missing picture folder fails} -body {
    write_fails $good --pictures [file join [new_folder] pictures]
} -match glob -result {1 0 0 {datasheet.py: */pictures/lna.svg: picture of the schematic not found, `make pictures` writes it}}

test datasheet-fail-garbled-layout {a layout picture cut to its first four bytes fails} -body {
    set folder [file join [new_folder] pictures]
    file copy $pictures $folder
    set path [file join $folder lna_layout.png]
    set channel [open $path rb]
    set head [read $channel 4]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel $head
    close $channel
    write_fails $good --pictures $folder
} -match glob -result {1 0 0 {datasheet.py: */pictures/lna_layout.png: the picture of the layout is not a PNG file}}

test datasheet-fail-garbled-schematic {a schematic picture without an svg element fails} -body {
    set folder [file join [new_folder] pictures]
    file copy $pictures $folder
    replace_in [file join $folder lna.svg] "<svg " "<sv "
    write_fails $good --pictures $folder
} -match glob -result {1 0 0 {datasheet.py: */pictures/lna.svg: the picture of the schematic holds no svg element}}

test datasheet-fail-empty-schematic {an empty schematic picture fails} -body {
    set folder [file join [new_folder] pictures]
    file copy $pictures $folder
    write_text [file join $folder lna.svg] ""
    write_fails $good --pictures $folder
} -match glob -result {1 0 0 {datasheet.py: */pictures/lna.svg: the picture of the schematic holds no svg element}}

# ----------------------------------------------------------------------------
# Points and statuses follow their files
# ----------------------------------------------------------------------------

# run_0 (mos_tt, -40 C, 7.125 mW) and run_4 (mos_ss, 27 C, 7.625 mW) trade
# their conditions, so their values must trade columns.
test datasheet-points-follow-conditions {a value goes to the point that its conditions.yaml names, not to its run number} -body {
    set run [copy_case]
    foreach n {0 4} {
        set saved($n) [read_text [file join [rf_run $run $n] conditions.yaml]]
    }
    write_text [file join [rf_run $run 0] conditions.yaml] [string map {"N: 4" "N: 0"} $saved(4)]
    write_text [file join [rf_run $run 4] conditions.yaml] [string map {"N: 0" "N: 4"} $saved(0)]
    lassign [write_run $run] code text output
    if {$code != 0} {
        error $text
    }
    rows_of [read_text $output] Power
} -result {{| Power | mW | 2.0 | 11.7 | binding | 7.625 | 7.250 | 7.375 | 7.500 | 7.125 | 7.750 | 7.875 | 8.000 | 8.125 | Pass ✅ |}}

# The text to replace is read and written in the system encoding, as the
# literal status in this file is, so the test holds without a UTF-8 locale.
test datasheet-status-copied {the status is the one of summary.md, not judged again} -body {
    set run [copy_case]
    replace_in [file join $run summary.md] "|      5.88 dB |   3.631 dB |     Pass ✅ |" \
        "|      5.88 dB |   3.631 dB |     Fail ❌ |"
    lassign [write_run $run] code text output
    if {$code != 0} {
        error $text
    }
    lindex [split [lindex [rows_of [read_text $output] NF] 0] |] end-1
} -result { Fail ❌ }

# Only blanks are trimmed. Without a UTF-8 locale the last byte of the
# status mark reads as U+0085, which string trim takes for white space.
proc status_of {text name} {
    return [string trim [lindex [split [lindex [rows_of $text $name] 0] |] end-1] " "]
}

# Sleep power loses its limit in copies of the datasheet and the locked
# limits, so it must be shown as measured like the wake time.
test datasheet-status-no-limit {a binding row whose limit is removed is shown as measured} -body {
    set sheet [copy_datasheet]
    replace_in $sheet "unit: µW\n        maximum:\n          value: 2\n" "unit: µW\n        maximum:\n          value: any\n"
    set copy [copy_file $limits]
    replace_in $copy "figure  = \"wake.sleep_uw\"\nmax     = 2\n" "figure  = \"wake.sleep_uw\"\n"
    lassign [write_run $good --datasheet $sheet --limits $copy] code text output
    if {$code != 0} {
        error $text
    }
    set text [read_text $output]
    list [lindex [rows_of $text {Sleep power}] 0] [status_of $text {Wake time}] [status_of $text {S21 peak}]
} -result {{| Sleep power | µW | | | binding | 0.000211 | 0.000532 | 0.00143 | 0.00387 | 0.0118 | 0.0342 | 0.107 | 0.318 | 0.946 | Measured |} Measured {Pass ✅}}

test datasheet-status-limit-kept {rows with a limit keep CACE's Pass and Fail, a stretch row too} -body {
    set text [good_text]
    lmap name {Power S12 {S21 peak} FOM {Sleep power}} {status_of $text $name}
} -result {{Pass ✅} {Fail ❌} {Pass ✅} {Pass ✅} {Pass ✅}}

test datasheet-status-no-limit-error {a row without a limit keeps an error status of CACE} -body {
    set run [copy_case]
    replace_in [file join $run summary.md] "|          any | 115.700 ns |     Pass ✅ |" \
        "|          any | 115.700 ns |     Error ❗ |"
    lassign [write_run $run] code text output
    if {$code != 0} {
        error $text
    }
    status_of [read_text $output] {Wake time}
} -result {Error ❗}

# ----------------------------------------------------------------------------
# Failures of the write command
# ----------------------------------------------------------------------------

test datasheet-fail-no-run {a missing run folder fails} -body {
    write_fails [file join [new_folder] RUN_none]
} -match glob -result {1 0 0 {datasheet.py: */RUN_none: run folder not found}}

test datasheet-fail-no-summary {a run folder without summary.md fails} -body {
    set run [copy_case]
    file delete [file join $run summary.md]
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */RUN_case/summary.md: CACE summary not found}}

test datasheet-fail-no-data {a run_N folder without its data file fails} -body {
    set run [copy_case]
    file delete [file join [rf_run $run 4] tb_rf_4.data]
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_4/tb_rf_4.data: data file not found}}

test datasheet-fail-garbled-data {a garbled number in a data file fails} -body {
    set run [copy_case]
    replace_in [file join [rf_run $run 3] tb_rf_3.data] 3.14123 3.14l23
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_3/tb_rf_3.data value 4 (nf): '3.14l23' is not a number}}

test datasheet-fail-nan-data {a value that is not finite fails} -body {
    set run [copy_case]
    replace_in [file join [wake_run $run 5] tb_wake_5.data] 3.18e-07 nan
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */wake/run_5/tb_wake_5.data value 1 (sleep): 'nan' is not a number}}

test datasheet-fail-short-data {a data line with one value fewer than the variables fails} -body {
    set run [copy_case]
    replace_in [file join [rf_run $run 3] tb_rf_3.data] " 120.5" ""
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_3/tb_rf_3.data: 8 values for the 9 variables power s11 s21 nf k delta s12 s21_peak fom}}

test datasheet-fail-long-data {a data line with one value more than the variables fails} -body {
    set run [copy_case]
    replace_in [file join [wake_run $run 2] tb_wake_2.data] 1.011e-07 "1.011e-07 1"
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */wake/run_2/tb_wake_2.data: 3 values for the 2 variables sleep wake}}

test datasheet-fail-two-data-lines {a data file of two lines fails} -body {
    set run [copy_case]
    set path [file join [wake_run $run 2] tb_wake_2.data]
    write_text $path "[read_text $path][read_text $path]"
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */wake/run_2/tb_wake_2.data: 2 data lines, one is expected}}

test datasheet-fail-no-result {a spec entry without a variable of the data line fails} -body {
    set sheet [copy_datasheet]
    replace_in $sheet "s21_peak, fom\]" "s21_peak, merit\]"
    write_fails [copy_case] --datasheet $sheet
} -match glob -result {1 0 0 {datasheet.py: */lna.yaml parameter rf: spec entry fom has no result in the data line, *}}

test datasheet-fail-no-status {a spec entry without a row in summary.md fails} -body {
    set run [copy_case]
    set path [file join $run summary.md]
    set kept {}
    foreach line [split [read_text $path] \n] {
        if {![string match "| FOM *" $line]} {
            lappend kept $line
        }
    }
    write_text $path [join $kept \n]
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */summary.md: no status of result fom of parameter rf}}

test datasheet-fail-unknown-status {a status that CACE does not write fails} -body {
    set run [copy_case]
    replace_in [file join $run summary.md] "Fail ❌" "Failed"
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */summary.md line 15: unknown status 'Failed'}}

test datasheet-fail-short-summary-row {a summary row with a cell too few fails} -body {
    set run [copy_case]
    replace_in [file join $run summary.md] "| ngspice              | s12 " "| s12 "
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */summary.md line 15: a table row of 10 cells is expected}}

test datasheet-fail-no-source {a summary without the netlist source line fails} -body {
    set run [copy_case]
    replace_in [file join $run summary.md] "**netlist source**: case" ""
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */summary.md: no netlist source line}}

test datasheet-fail-no-spec-entry {a locked row without a spec entry in the datasheet fails} -body {
    set copy [copy_file $limits]
    set channel [open $copy a]
    puts $channel "\n\[\[spec\]\]\nname    = \"gain_flatness\"\nfigure  = \"rf.gain_flatness_db\"\nmax     = 3\nunit    = \"dB\""
    close $channel
    write_fails [copy_case] --limits $copy
} -match glob -result {1 0 0 {datasheet.py: */lna.limits.toml row gain_flatness: no spec entry gain_flatness under parameter rf in */lna.yaml}}

test datasheet-fail-no-locked-row {a spec entry without a locked row fails} -body {
    set copy [copy_file $limits]
    replace_in $copy "\[\[spec\]\]\nname    = \"fom\"" "\[\[withdrawn\]\]\nname    = \"fom\""
    write_fails [copy_case] --limits $copy
} -match glob -result {1 0 0 {datasheet.py: */lna.yaml spec fom of parameter rf: no locked row}}

test datasheet-fail-limit-above {a datasheet limit above the locked one fails} -body {
    set copy [copy_file $limits]
    replace_in $copy "max     = 5.88" "max     = 5.87"
    write_fails [copy_case] --limits $copy
} -match glob -result {1 0 0 {datasheet.py: */lna.yaml spec nf: maximum 5.88 against the locked max 5.87 in *}}

test datasheet-fail-limit-below {a datasheet limit below the locked one fails} -body {
    set copy [copy_file $limits]
    replace_in $copy "max     = 5.88" "max     = 5.89"
    write_fails [copy_case] --limits $copy
} -match glob -result {1 0 0 {datasheet.py: */lna.yaml spec nf: maximum 5.88 against the locked max 5.89 in *}}

test datasheet-fail-stretch-binding {a stretch row whose spec entry fails the run fails} -body {
    set sheet [copy_datasheet]
    replace_in $sheet "value: 15.3\n          fail: false" "value: 15.3"
    write_fails [copy_case] --datasheet $sheet
} -match glob -result {1 0 0 {datasheet.py: */lna.yaml spec s21_peak: the minimum fails the run, but */lna.limits.toml row s21_peak is a stretch row}}

test datasheet-fail-binding-stretch {a binding row whose spec entry does not fail the run fails} -body {
    set sheet [copy_datasheet]
    replace_in $sheet "value: 5.88" "value: 5.88\n          fail: false"
    write_fails [copy_case] --datasheet $sheet
} -match glob -result {1 0 0 {datasheet.py: */lna.yaml spec nf: the maximum is marked fail: false, but */lna.limits.toml row nf is binding}}

test datasheet-fail-no-conditions {a run_N folder without conditions.yaml fails} -body {
    set run [copy_case]
    file delete [file join [wake_run $run 5] conditions.yaml]
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */wake/run_5/conditions.yaml: conditions file not found}}

test datasheet-fail-garbled-conditions {a conditions.yaml that is not YAML fails} -body {
    set run [copy_case]
    replace_in [file join [rf_run $run 7] conditions.yaml] "corner: mos_ss" "corner: \[mos_ss"
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_7/conditions.yaml line *: garbled YAML}}

test datasheet-fail-conditions-no-temperature {a conditions.yaml without a temperature fails} -body {
    set run [copy_case]
    replace_in [file join [rf_run $run 7] conditions.yaml] "temperature: '85'\n" ""
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_7/conditions.yaml: no temperature}}

test datasheet-fail-conditions-garbled-temperature {a temperature that is not a number fails} -body {
    set run [copy_case]
    replace_in [file join [rf_run $run 7] conditions.yaml] "temperature: '85'" "temperature: '85C'"
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_7/conditions.yaml temperature: '85C' is not a number}}

test datasheet-fail-conditions-other-n {a conditions.yaml whose N is not its folder's fails} -body {
    set run [copy_case]
    replace_in [file join [rf_run $run 7] conditions.yaml] "N: 7" "N: 8"
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_7/conditions.yaml: N is 8 in folder run_7}}

test datasheet-fail-point-twice {two runs of one point fail} -body {
    set run [copy_case]
    replace_in [file join [rf_run $run 4] conditions.yaml] "corner: mos_ss" "corner: mos_tt"
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_4: corner mos_tt at 27 C was run already in */rf/run_3}}

test datasheet-fail-point-missing {a run folder without one of the nine points fails} -body {
    set run [copy_case]
    file delete -force [rf_run $run 8]
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */RUN_case: parameter rf has no run at corner mos_ff and 85 C}}

test datasheet-fail-no-sparameters {an rf run without rf_sp.txt fails} -body {
    set run [copy_case]
    file delete [file join [rf_run $run 6] rf_sp.txt]
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_6/rf_sp.txt: sweep file not found}}

test datasheet-fail-no-noise {an rf run without rf_noise.txt fails} -body {
    set run [copy_case]
    file delete [file join [rf_run $run 6] rf_noise.txt]
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_6/rf_noise.txt: sweep file not found}}

test datasheet-fail-garbled-sparameters {a garbled number in rf_sp.txt fails} -body {
    set run [copy_case]
    replace_in [file join [rf_run $run 6] rf_sp.txt] " 2.00000000e+09 " " 2.0000000oe+09 "
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_6/rf_sp.txt line 4: '2.0000000oe+09' is not a number}}

test datasheet-fail-short-sparameters {a row of rf_sp.txt without its last column fails} -body {
    set run [copy_case]
    set path [file join [rf_run $run 6] rf_sp.txt]
    set lines [split [read_text $path] \n]
    lset lines 2 [lrange [lindex $lines 2] 0 end-1]
    write_text $path [join $lines \n]
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_6/rf_sp.txt line 3: 8 fields under a header of 9}}

test datasheet-fail-garbled-noise {an rf_noise.txt without the inoise_spectrum column fails} -body {
    set run [copy_case]
    replace_in [file join [rf_run $run 6] rf_noise.txt] inoise_spectrum onoise_spectrum
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_6/rf_noise.txt line 1: the header holds 0 columns named inoise_spectrum, 1 adjacent are expected}}

test datasheet-fail-falling-noise {an rf_noise.txt whose frequency does not rise fails} -body {
    set run [copy_case]
    replace_in [file join [rf_run $run 6] rf_noise.txt] " 4.60000000e+09 " " 1.90000000e+09 "
    write_fails $run
} -match glob -result {1 0 0 {datasheet.py: */rf/run_6/rf_noise.txt line 5: the frequency does not rise}}

# ----------------------------------------------------------------------------
# Curves against the data line
# ----------------------------------------------------------------------------

# Run 3 gets hand values in the band. A noise density of 2 nV/sqrt(Hz)
# gives NF = 10 log10(1 + (2e-9)^2 / (4 k 290 K 50 ohm)) = 7.7780 dB, and
# 1 nV/sqrt(Hz) gives 3.5194 dB. S21 of 3 + 4j gives 13.9794 dB and 6 + 8j
# gives 19.9994 dB. The out-of-band points keep 9.2 dB of NF at 20 GHz, so
# a band that took them in would fail too.
proc hand_case {extreme_at nf s21 s11} {
    set run [copy_case]
    set folder [rf_run $run 3]
    set noise " frequency       inoise_spectrum\n 1.00000000e+08  1.57877997e-09 \n"
    set sp [lindex [split [read_text [file join $folder rf_sp.txt]] \n] 0]\n
    foreach frequency {7.00000000e+08 2.00000000e+09 4.60000000e+09} {
        if {$frequency eq $extreme_at} {
            append noise " $frequency  2.00000000e-09 \n"
            set gain "3.00000000e+00 4.00000000e+00"
        } else {
            append noise " $frequency  1.00000000e-09 \n"
            set gain "6.00000000e+00 8.00000000e+00"
        }
        append sp " $frequency  -2.50610925e-01 0.00000000e+00  $gain  1.34896288e-03 0.00000000e+00  2.00000000e-01 1.00000000e-01 \n"
    }
    append noise " 2.00000000e+10  2.40213781e-09 \n"
    append sp " 2.00000000e+10  -5.00034535e-01 0.00000000e+00  1.54579269e+00 -2.06105693e+00  1.34896288e-03 0.00000000e+00  2.00000000e-01 1.00000000e-01 \n"
    write_text [file join $folder rf_noise.txt] $noise
    write_text [file join $folder rf_sp.txt] $sp
    replace_in [file join $folder tb_rf_3.data] "-12.02 20.22 3.14123" "$s11 $s21 $nf"
    return $run
}

test datasheet-curve-hand-first {hand NF and S21 extremes at the first band point agree with the data line} -body {
    lindex [write_run [hand_case 7.00000000e+08 7.7780 13.9794 -12.02]] 0
} -result 0

test datasheet-curve-hand-last {hand NF and S21 extremes at the last band point agree with the data line} -body {
    lindex [write_run [hand_case 4.60000000e+09 7.7780 13.9794 -12.02]] 0
} -result 0

test datasheet-curve-nf-inside {an NF 0.0009 dB above the curve's maximum passes} -body {
    lindex [write_run [hand_case 2.00000000e+09 7.7789 13.9794 -12.02]] 0
} -result 0

test datasheet-curve-nf-above {an NF 0.0011 dB above the curve's maximum fails} -body {
    write_fails [hand_case 2.00000000e+09 7.7791 13.9794 -12.02]
} -match glob -result {1 0 0 {datasheet.py: */rf/run_3: the maximum of the nf curve in the band is 7.7780 dB, the data line gives 7.7791 dB}}

test datasheet-curve-nf-below {an NF 0.0011 dB below the curve's maximum fails} -body {
    write_fails [hand_case 2.00000000e+09 7.7769 13.9794 -12.02]
} -match glob -result {1 0 0 {datasheet.py: */rf/run_3: the maximum of the nf curve in the band is 7.7780 dB, the data line gives 7.7769 dB}}

test datasheet-curve-s21-inside {an S21 0.0009 dB above the curve's minimum passes} -body {
    lindex [write_run [hand_case 2.00000000e+09 7.7780 13.9803 -12.02]] 0
} -result 0

test datasheet-curve-s21-above {an S21 0.0011 dB above the curve's minimum fails} -body {
    write_fails [hand_case 2.00000000e+09 7.7780 13.9805 -12.02]
} -match glob -result {1 0 0 {datasheet.py: */rf/run_3: the minimum of the s21 curve in the band is 13.9794 dB, the data line gives 13.9805 dB}}

test datasheet-curve-s11-below {an S11 0.0011 dB below the curve's maximum fails} -body {
    write_fails [hand_case 2.00000000e+09 7.7780 13.9794 -12.0211]
} -match glob -result {1 0 0 {datasheet.py: */rf/run_3: the maximum of the s11 curve in the band is -12.0200 dB, the data line gives -12.0211 dB}}

# A point above the band that is worse than every point in it, with a
# noise density of 3 nV/sqrt(Hz) (NF 10.877 dB), S21 of 1 + 1j (3.0103 dB)
# and S11 of -0.5 (-6.0206 dB). The band reaches EDGE_HZ = 1 Hz past
# 4.6 GHz, so such a point counts only within 1 Hz of the edge.
proc worse_point {run frequency} {
    set folder [rf_run $run 3]
    foreach {name row} [list \
            rf_noise.txt " $frequency  3.00000000e-09 " \
            rf_sp.txt " $frequency  -5.00000000e-01 0.00000000e+00  1.00000000e+00 1.00000000e+00  1.34896288e-03 0.00000000e+00  2.00000000e-01 1.00000000e-01 "] {
        set path [file join $folder $name]
        set lines [split [string trimright [read_text $path] \n] \n]
        set at [llength $lines]
        for {set index 1} {$index < [llength $lines]} {incr index} {
            if {[lindex $lines $index 0] > $frequency} {
                set at $index
                break
            }
        }
        write_text $path "[join [linsert $lines $at $row] \n]\n"
    }
    return $run
}

# The point at 6 GHz lies between the band edge of 4.6 GHz and twice it,
# so a band that reached 9.2 GHz would take its S21 as the least.
test datasheet-curve-band-high {a worse point at 6 GHz, above the band, leaves the extremes alone} -body {
    lassign [write_run [worse_point [hand_case 7.00000000e+08 7.7780 13.9794 -12.02] 6.00000000e+09]] code text
    list $code $text
} -match glob -result {0 {datasheet.py: wrote *}}

test datasheet-curve-edge-past {a worse point 1.5 Hz above the band edge is outside the band} -body {
    lindex [write_run [worse_point [hand_case 7.00000000e+08 7.7780 13.9794 -12.02] 4.6000000015e+09]] 0
} -result 0

test datasheet-curve-edge-inside {a worse point 0.5 Hz above the band edge is inside the band} -body {
    write_fails [worse_point [hand_case 7.00000000e+08 7.7780 13.9794 -12.02] 4.6000000005e+09]
} -match glob -result {1 0 0 {datasheet.py: */rf/run_3: the minimum of the s21 curve in the band is 3.0103 dB, the data line gives 13.9794 dB}}

test datasheet-fail-comparison-outside {a write whose comparison falls outside the tolerance fails} -body {
    write_fails [copy_case] --signoff [signoff_log 3.14633]
} -match glob -result {1 0 0 {datasheet.py: */post.log: nf_max_db 3.14633 dB differs from CACE's 3.14123 dB by more than 0.005 dB, so no datasheet is written}}

# ----------------------------------------------------------------------------
# Comparison with sign-off
# ----------------------------------------------------------------------------

proc compare_run {run log} {
    return [run_generator compare --run $run --signoff $log]
}

# The CACE figure is 3.14123 dB. The tolerance is 0.005 dB, and each case
# lies 0.0001 dB inside or outside it.
test datasheet-compare-inside-above {a sign-off figure 0.0049 dB above CACE's passes} -body {
    compare_run $good [signoff_log 3.14613]
} -match glob -result {0 {CACE nf             = 3.14123 dB  (RUN_case run_3, mos_tt 27 C)
sign-off nf_max_db  = 3.14613 dB  (*/post.log)
difference          = -0.00490 dB
tolerance           = 0.00500 dB
within the tolerance}}

test datasheet-compare-outside-above {a sign-off figure 0.0051 dB above CACE's fails} -body {
    compare_run $good [signoff_log 3.14633]
} -match glob -result {1 {*difference          = -0.00510 dB*outside the tolerance}}

test datasheet-compare-inside-below {a sign-off figure 0.0049 dB below CACE's passes} -body {
    compare_run $good [signoff_log 3.13633]
} -match glob -result {0 {*difference          = +0.00490 dB*within the tolerance}}

test datasheet-compare-outside-below {a sign-off figure 0.0051 dB below CACE's fails} -body {
    compare_run $good [signoff_log 3.13613]
} -match glob -result {1 {*difference          = +0.00510 dB*outside the tolerance}}

test datasheet-compare-no-log {a missing post.log fails} -body {
    compare_run $good [file join [new_folder] post.log]
} -match glob -result {1 {datasheet.py: */post.log: sign-off post log not found}}

test datasheet-compare-garbled-log {a garbled number in post.log fails} -body {
    compare_run $good [post_log {"power_mw     = 9.08212" "nf_max_db    = 3.1o100"}]
} -match glob -result {1 {datasheet.py: */post.log line 2: '3.1o100' is not a number}}

test datasheet-compare-unparsed-log {a line of post.log that is not name = number fails} -body {
    compare_run $good [post_log {"nf_max_db    = 3.14100" "post: warning, no bandwidth"}]
} -match glob -result {1 {datasheet.py: */post.log line 2: unparsed line 'post: warning, no bandwidth'}}

test datasheet-compare-no-figure {a post.log without nf_max_db fails} -body {
    compare_run $good [post_log {"power_mw     = 9.08212" "nf_min_db    = 3.14100"}]
} -match glob -result {1 {datasheet.py: */post.log: no figure nf_max_db}}

test datasheet-compare-no-point {a run without the mos_tt 27 C point fails} -body {
    set run [copy_case]
    replace_in [file join [rf_run $run 3] conditions.yaml] "temperature: '27'" "temperature: '26'"
    compare_run $run [signoff_log 3.14100]
} -match glob -result {1 {datasheet.py: */RUN_case: parameter rf has no run at corner mos_tt and 27 C}}

test datasheet-compare-no-run {a missing run folder fails} -body {
    compare_run [file join [new_folder] RUN_none] [signoff_log 3.14100]
} -match glob -result {1 {datasheet.py: */RUN_none: run folder not found}}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
