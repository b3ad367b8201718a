# ============================================================================
# rules.test    Tests of the LU.b and wide metal space scripts
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set latchup    [file join $root layout latchup.py]
set wide_space [file join $root layout wide_space.py]
set cases      [file join $here cases rules]

# ----------------------------------------------------------------------------
# Scratch folder
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-rules-test-[pid]]
} else {
    set scratch [file join /tmp ossa-rules-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch
set folder [file join $scratch gds]

# ----------------------------------------------------------------------------
# KLayout runs
# ----------------------------------------------------------------------------

# One KLayout script started in the background, with a temporary folder of
# its own. The kit's library is not loaded, since no script draws a PCell.
set run_count 0

proc klayout_start {script args} {
    global scratch run_count
    set defines {}
    foreach {name value} $args {
        lappend defines -rd $name=$value
    }
    set temporary [file join $scratch tmp-[incr run_count]]
    file mkdir $temporary
    set command [list env -u KLAYOUT_PATH TMPDIR=$temporary klayout -zz -r $script {*}$defines]
    set channel [open |[concat $command [list < /dev/null 2>@1]] r]
    return [list $channel $temporary]
}

# Exit code and output, with stderr, of a started run
proc klayout_finish {run} {
    lassign $run channel temporary
    set output [read $channel]
    set failed [catch {close $channel} message options]
    file delete -force $temporary
    set code 0
    if {$failed} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "klayout did not run: $message"
        }
        set code [lindex $status 2]
    }
    regsub {\n$} $output {} output
    return [list $code $output]
}

proc klayout_run {script args} {
    return [klayout_finish [klayout_start $script {*}$args]]
}

# One script on one case, run once for each pair
set case_runs [dict create]

proc case_run {script name} {
    global folder case_runs
    set key [list $script $name]
    if {![dict exists $case_runs $key]} {
        dict set case_runs $key [klayout_run $script gds [file join $folder $name.gds]]
    }
    return [dict get $case_runs $key]
}

# Runs of many pairs, two at a time, since KLayout takes some seconds to
# start and the tests may use two cores
proc case_runs_ahead {pairs} {
    global folder case_runs
    foreach {first second} $pairs {
        set started {}
        foreach pair [list $first $second] {
            if {$pair ne ""} {
                lassign $pair script name
                lappend started $pair [klayout_start $script gds [file join $folder $name.gds]]
            }
        }
        foreach {pair run} $started {
            dict set case_runs $pair [klayout_finish $run]
        }
    }
}

proc lines_starting {text start} {
    return [lsearch -all -inline -glob [split $text \n] "$start*"]
}

# Exit code, the figure line of LU.b and its misses
proc latchup_case {name} {
    global latchup
    lassign [case_run $latchup $name] code text
    return [list $code [lines_starting $text "LU.b    "] [lines_starting $text "LU.b:"]]
}

# Names of the wide space rules missed in an output
proc missed_rules {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^(M[1-5]\.[ef]|TM2\.bR): } $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# Exit code, the figure of one rule with the rule name removed, and the
# names of all rules missed
proc wide_case {name rule} {
    global wide_space
    lassign [case_run $wide_space $name] code text
    set figure {}
    foreach line [lines_starting $text "$rule "] {
        lappend figure [string trimleft [string range $line [string length $rule] end]]
    }
    return [list $code $figure [missed_rules $text]]
}

# Exit code and output of a case that cannot be measured
proc input_case {script name} {
    return [case_run $script $name]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

set writer_run [klayout_run [file join $cases write_cases.py] folder $folder]

test rules-write-cases {the committed script writes the GDS cases} -body {
    lassign $writer_run code text
    list $code [string match "*write_cases: wrote the cases in $folder*" $text] \
        [llength [glob -nocomplain -directory $folder *.gds]]
} -result {0 1 89}

# Every case of each script, and the inputs that neither can measure
set broken_inputs {empty_cell empty absent garbled truncated}
set pairs {}
foreach {script pattern} [list $latchup lu_*.gds $wide_space ws_*.gds] {
    set names [lmap path [lsort [glob -nocomplain -directory $folder $pattern]] {file rootname [file tail $path]}]
    foreach name [concat $names $broken_inputs] {
        lappend pairs [list $script $name]
    }
}
case_runs_ahead $pairs

# ----------------------------------------------------------------------------
# LU.b distance
# ----------------------------------------------------------------------------

test rules-lu-corner-inside {N+ Activ 19.900 um from a tie corner passes} -body {
    latchup_case lu_corner_inside
} -result {0 {{LU.b    greatest distance 19.900 um at (12.940, 16.920), limit 20 um}} {}}

test rules-lu-corner-past {N+ Activ 20.100 um from a tie corner fails} -body {
    latchup_case lu_corner_past
} -result {1 {{LU.b    greatest distance 20.100 um at (13.060, 17.080), limit 20 um}} {{LU.b: N+ Activ in PWell at (13.060, 17.080) lies 20.100 um from the nearest substrate tie, over the limit of 20 um}}}

test rules-lu-between-inside {a strip between two ties, 19.900 um at its middle, passes} -body {
    latchup_case lu_between_inside
} -result {0 {{LU.b    greatest distance 19.900 um at (20.900, 0.000), limit 20 um}} {}}

test rules-lu-between-past {a strip between two ties, 20.100 um at its middle, fails} -body {
    latchup_case lu_between_past
} -result {1 {{LU.b    greatest distance 20.100 um at (21.100, 0.000), limit 20 um}} {{LU.b: N+ Activ in PWell at (21.100, 0.000) lies 20.100 um from the nearest substrate tie, over the limit of 20 um}}}

test rules-lu-between-at {a strip 20.000 um from its ties at the middle passes} -body {
    latchup_case lu_between_at
} -result {0 {{LU.b    greatest distance 20.000 um at (21.000, 0.000), limit 20 um}} {}}

test rules-lu-between-step {a strip 20.005 um from its ties at the middle fails} -body {
    latchup_case lu_between_step
} -result {1 {{LU.b    greatest distance 20.005 um at (21.005, 0.000), limit 20 um}} {{LU.b: N+ Activ in PWell at (21.005, 0.000) lies 20.005 um from the nearest substrate tie, over the limit of 20 um}}}

test rules-lu-ring-inside {a square 19.900 um inside a tie ring at its centre passes} -body {
    latchup_case lu_ring_inside
} -result {0 {{LU.b    greatest distance 19.900 um at (20.900, 20.900), limit 20 um}} {}}

test rules-lu-ring-past {a square 20.100 um inside a tie ring at its centre fails} -body {
    latchup_case lu_ring_past
} -result {1 {{LU.b    greatest distance 20.100 um at (21.100, 21.100), limit 20 um}} {{LU.b: N+ Activ in PWell at (21.100, 21.100) lies 20.100 um from the nearest substrate tie, over the limit of 20 um}}}

test rules-lu-greater-right {of areas at 18.0 and 19.5 um, the right and farther one is named} -body {
    latchup_case lu_greater_right
} -result {0 {{LU.b    greatest distance 19.500 um at (12.700, 16.600), limit 20 um}} {}}

test rules-lu-greater-left {of areas at 18.0 and 19.5 um, the left and farther one is named} -body {
    latchup_case lu_greater_left
} -result {0 {{LU.b    greatest distance 19.500 um at (-11.700, -15.600), limit 20 um}} {}}

test rules-lu-nwell-nplus {N+ Activ in NWell is not measured} -body {
    latchup_case lu_nwell_nplus
} -result {0 {{LU.b    greatest distance 7.071 um at (6.000, 6.000), limit 20 um}} {}}

test rules-lu-nsd-block {Activ under nSD:block is not measured} -body {
    latchup_case lu_nsd_block
} -result {0 {{LU.b    greatest distance 7.071 um at (6.000, 6.000), limit 20 um}} {}}

test rules-lu-pwell-block {N+ Activ under PWell:block is not measured} -body {
    latchup_case lu_pwell_block
} -result {0 {{LU.b    greatest distance 7.071 um at (6.000, 6.000), limit 20 um}} {}}

test rules-lu-nwell-pplus {P+ Activ in NWell is no substrate tie} -body {
    latchup_case lu_nwell_pplus
} -result {1 {{LU.b    greatest distance 27.577 um at (20.500, 20.500), limit 20 um}} {{LU.b: N+ Activ in PWell at (20.500, 20.500) lies 27.577 um from the nearest substrate tie, over the limit of 20 um}}}

test rules-lu-child {a tie in a placed child cell counts} -body {
    latchup_case lu_child
} -result {0 {{LU.b    greatest distance 2.828 um at (33.000, 3.000), limit 20 um}} {}}

test rules-lu-no-tie {N+ Activ without any substrate tie fails} -body {
    latchup_case lu_no_tie
} -result {1 {} {{LU.b: no substrate tie for the N+ Activ in PWell between (0.000, 0.000) and (2.000, 2.000)}}}

# ----------------------------------------------------------------------------
# LU.b inputs that cannot be measured
# ----------------------------------------------------------------------------

test rules-lu-no-nplus {a layout without N+ Activ in PWell fails} -body {
    input_case $latchup lu_no_nplus
} -match glob -result {2 {latchup.py: */lu_no_nplus.gds: no N+ Activ in PWell in cell case, so LU.b has nothing to measure}}

test rules-lu-no-activ {a layout without Activ fails} -body {
    input_case $latchup empty_cell
} -match glob -result {2 {latchup.py: */empty_cell.gds: no Activ (1/0) in cell case}}

test rules-lu-empty {an empty file fails} -body {
    input_case $latchup empty
} -match glob -result {2 {latchup.py: */empty.gds: GDS is empty}}

test rules-lu-missing {a missing file fails} -body {
    input_case $latchup absent
} -match glob -result {2 {latchup.py: */absent.gds: GDS not found}}

test rules-lu-garbled {a file that is no GDS fails} -body {
    input_case $latchup garbled
} -match glob -result {2 {latchup.py: */garbled.gds: the GDS cannot be read (Stream has unknown format*)}}

test rules-lu-truncated {a GDS cut short fails} -body {
    input_case $latchup truncated
} -match glob -result {2 {latchup.py: */truncated.gds: the GDS cannot be read (Unexpected end-of-file*)}}

test rules-lu-argument {a run without the layout argument fails} -body {
    klayout_run $latchup
} -result {2 {latchup.py: no gds given: run with -rd gds=PATH}}

# ----------------------------------------------------------------------------
# Space beside wide lines, limits
# ----------------------------------------------------------------------------

# Each case has a wide line and a neighbour above it. The space cases use a
# line wider by a tenth of the width and a run longer by a tenth of the run.
# The width and run cases have a space one grid step of 5 nm under the
# limit, so they fail only where the rule applies. Each row gives the case,
# the rule, the exit code, the rule's figure and the rules missed.
set wide_rows {
    ws_m1e_space_at      M1.e    0  {least space 0.220 um at (0.550, 0.440), limit 0.22 um}                        {}
    ws_m1e_space_under   M1.e    1  {least space 0.215 um at (0.550, 0.437), limit 0.22 um}                        M1.e
    ws_m1e_width_below   M1.e    0  {no line wider than 0.3 um}                                                     {}
    ws_m1e_width_at      M1.e    0  {no line wider than 0.3 um}                                                     {}
    ws_m1e_width_above   M1.e    1  {least space 0.215 um at (0.550, 0.412), limit 0.22 um}                        M1.e
    ws_m1e_run_below     M1.e    0  {no metal beside a line wider than 0.3 um over a run above 1 um}                {}
    ws_m1e_run_at        M1.e    0  {no metal beside a line wider than 0.3 um over a run above 1 um}                {}
    ws_m1e_run_above     M1.e    1  {least space 0.215 um at (0.502, 0.437), limit 0.22 um}                        M1.e

    ws_m1f_space_at      M1.f    0  {least space 0.600 um at (5.500, 11.300), limit 0.6 um}                        {}
    ws_m1f_space_under   M1.f    1  {least space 0.595 um at (5.500, 11.297), limit 0.6 um}                        M1.f
    ws_m1f_width_below   M1.f    0  {no line wider than 10 um}                                                      {}
    ws_m1f_width_at      M1.f    0  {no line wider than 10 um}                                                      {}
    ws_m1f_width_above   M1.f    1  {least space 0.595 um at (5.500, 10.302), limit 0.6 um}                        M1.f
    ws_m1f_run_below     M1.f    0  {no metal beside a line wider than 10 um over a run above 10 um}                {}
    ws_m1f_run_at        M1.f    0  {no metal beside a line wider than 10 um over a run above 10 um}                {}
    ws_m1f_run_above     M1.f    1  {least space 0.595 um at (5.002, 11.297), limit 0.6 um}                        M1.f

    ws_m2e_space_at      M2.e    0  {least space 0.240 um at (0.550, 0.550), limit 0.24 um}                        {}
    ws_m2e_space_under   M2.e    1  {least space 0.235 um at (0.550, 0.547), limit 0.24 um}                        M2.e
    ws_m2e_width_below   M2.e    0  {no line wider than 0.39 um}                                                    {}
    ws_m2e_width_at      M2.e    0  {no line wider than 0.39 um}                                                    {}
    ws_m2e_width_above   M2.e    1  {least space 0.235 um at (0.550, 0.512), limit 0.24 um}                        M2.e
    ws_m2e_run_below     M2.e    0  {no metal beside a line wider than 0.39 um over a run above 1 um}               {}
    ws_m2e_run_at        M2.e    0  {no metal beside a line wider than 0.39 um over a run above 1 um}               {}
    ws_m2e_run_above     M2.e    1  {least space 0.235 um at (0.502, 0.547), limit 0.24 um}                        M2.e

    ws_m2f_space_at      M2.f    0  {least space 0.600 um at (5.500, 11.300), limit 0.6 um}                        {}
    ws_m2f_space_under   M2.f    1  {least space 0.595 um at (5.500, 11.297), limit 0.6 um}                        M2.f
    ws_m2f_width_below   M2.f    0  {no line wider than 10 um}                                                      {}
    ws_m2f_width_at      M2.f    0  {no line wider than 10 um}                                                      {}
    ws_m2f_width_above   M2.f    1  {least space 0.595 um at (5.500, 10.302), limit 0.6 um}                        M2.f
    ws_m2f_run_below     M2.f    0  {no metal beside a line wider than 10 um over a run above 10 um}                {}
    ws_m2f_run_at        M2.f    0  {no metal beside a line wider than 10 um over a run above 10 um}                {}
    ws_m2f_run_above     M2.f    1  {least space 0.595 um at (5.002, 11.297), limit 0.6 um}                        M2.f

    ws_m5e_space_at      M5.e    0  {least space 0.240 um at (0.550, 0.550), limit 0.24 um}                        {}
    ws_m5e_space_under   M5.e    1  {least space 0.235 um at (0.550, 0.547), limit 0.24 um}                        M5.e
    ws_m5e_width_below   M5.e    0  {no line wider than 0.39 um}                                                    {}
    ws_m5e_width_at      M5.e    0  {no line wider than 0.39 um}                                                    {}
    ws_m5e_width_above   M5.e    1  {least space 0.235 um at (0.550, 0.512), limit 0.24 um}                        M5.e
    ws_m5e_run_below     M5.e    0  {no metal beside a line wider than 0.39 um over a run above 1 um}               {}
    ws_m5e_run_at        M5.e    0  {no metal beside a line wider than 0.39 um over a run above 1 um}               {}
    ws_m5e_run_above     M5.e    1  {least space 0.235 um at (0.502, 0.547), limit 0.24 um}                        M5.e

    ws_m5f_space_at      M5.f    0  {least space 0.600 um at (5.500, 11.300), limit 0.6 um}                        {}
    ws_m5f_space_under   M5.f    1  {least space 0.595 um at (5.500, 11.297), limit 0.6 um}                        M5.f
    ws_m5f_width_below   M5.f    0  {no line wider than 10 um}                                                      {}
    ws_m5f_width_at      M5.f    0  {no line wider than 10 um}                                                      {}
    ws_m5f_width_above   M5.f    1  {least space 0.595 um at (5.500, 10.302), limit 0.6 um}                        M5.f
    ws_m5f_run_below     M5.f    0  {no metal beside a line wider than 10 um over a run above 10 um}                {}
    ws_m5f_run_at        M5.f    0  {no metal beside a line wider than 10 um over a run above 10 um}                {}
    ws_m5f_run_above     M5.f    1  {least space 0.595 um at (5.002, 11.297), limit 0.6 um}                        M5.f

    ws_tm2b_space_at     TM2.bR  0  {least space 5.000 um at (27.500, 8.000), limit 5 um}                          {}
    ws_tm2b_space_under  TM2.bR  1  {least space 4.995 um at (27.500, 7.997), limit 5 um}                          TM2.bR
    ws_tm2b_width_below  TM2.bR  0  {no line wider than 5 um outside IND}                                           {}
    ws_tm2b_width_at     TM2.bR  0  {no line wider than 5 um outside IND}                                           {}
    ws_tm2b_width_above  TM2.bR  1  {least space 4.995 um at (27.500, 7.502), limit 5 um}                          TM2.bR
    ws_tm2b_run_below    TM2.bR  0  {no metal beside a line wider than 5 um over a run above 50 um}                 {}
    ws_tm2b_run_at       TM2.bR  0  {no metal beside a line wider than 5 um over a run above 50 um}                 {}
    ws_tm2b_run_above    TM2.bR  1  {least space 4.995 um at (25.002, 7.997), limit 5 um}                          TM2.bR

    ws_m3e_space_under   M3.e    1  {least space 0.235 um at (0.550, 0.547), limit 0.24 um}                        M3.e
    ws_m3f_space_under   M3.f    1  {least space 0.595 um at (5.500, 11.297), limit 0.6 um}                        M3.f
    ws_m4e_space_under   M4.e    1  {least space 0.235 um at (0.550, 0.547), limit 0.24 um}                        M4.e
    ws_m4f_space_under   M4.f    1  {least space 0.595 um at (5.500, 11.297), limit 0.6 um}                        M4.f
}

foreach {name rule code figure missed} $wide_rows {
    set verdict [expr {$code ? "fails" : "passes"}]
    test rules-[string map {_ -} $name] "$rule on case $name $verdict" -body {
        wide_case $name $rule
    } -result [list $code [list $figure] $missed]
}

# ----------------------------------------------------------------------------
# Space beside wide lines, miss lines and places
# ----------------------------------------------------------------------------

test rules-ws-miss-line {a miss names the rule, the space, the place and the limit} -body {
    lassign [case_run $wide_space ws_m1e_space_under] code text
    lines_starting $text "M1.e:"
} -result {{M1.e: space 0.215 um at (0.550, 0.437) beside a line wider than 0.3 um over a run above 1 um, under the limit of 0.22 um}}

test rules-ws-miss-line-top {a TM2.bR miss names its width and run} -body {
    lassign [case_run $wide_space ws_tm2b_space_under] code text
    lines_starting $text "TM2.bR:"
} -result {{TM2.bR: space 4.995 um at (27.500, 7.997) beside a line wider than 5 um over a run above 50 um, under the limit of 5 um}}

test rules-ws-short-wide-at {a wide line 1.000 um long beside a longer neighbour passes} -body {
    wide_case ws_m1e_short_wide_at M1.e
} -result {0 {{no metal beside a line wider than 0.3 um over a run above 1 um}} {}}

test rules-ws-short-wide-above {a wide line 1.005 um long beside a longer neighbour fails} -body {
    wide_case ws_m1e_short_wide_above M1.e
} -result {1 {{least space 0.215 um at (0.502, 0.437), limit 0.22 um}} M1.e}

test rules-ws-least-right {of spaces of 0.25 and 0.23 um, the right and smaller one is named} -body {
    wide_case ws_least_right M1.e
} -result {0 {{least space 0.230 um at (11.000, 0.615), limit 0.22 um}} {}}

test rules-ws-least-left {of spaces of 0.25 and 0.23 um, the left and smaller one is named} -body {
    wide_case ws_least_left M1.e
} -result {0 {{least space 0.230 um at (1.000, 0.615), limit 0.22 um}} {}}

test rules-ws-notch {a notch of 0.2 um beside the wide arm of one line fails} -body {
    wide_case ws_m1e_notch M1.e
} -result {1 {{least space 0.200 um at (1.400, 0.600), limit 0.22 um}} M1.e}

test rules-ws-both-wide {a space of 0.235 um between two wide Metal2 lines fails} -body {
    wide_case ws_m2e_both_wide M2.e
} -result {1 {{least space 0.235 um at (1.000, 0.617), limit 0.24 um}} M2.e}

test rules-ws-tm2b-ind {a wide TopMetal2 line under IND is not checked} -body {
    wide_case ws_tm2b_ind TM2.bR
} -result {0 {{no line wider than 5 um outside IND}} {}}

test rules-ws-rules-listed {every rule has a figure line} -body {
    lassign [case_run $wide_space ws_m1e_space_at] code text
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^(M[1-5]\.[ef]|TM2\.bR) +(least space|no )} $line -> name]} {
            lappend names $name
        }
    }
    set names
} -result {M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}

# ----------------------------------------------------------------------------
# Space beside wide lines, inputs that cannot be measured
# ----------------------------------------------------------------------------

test rules-ws-no-metal {a layout without metal fails} -body {
    input_case $wide_space ws_no_metal
} -match glob -result {2 {wide_space.py: */ws_no_metal.gds: no metal (8/0, 10/0, 30/0, 50/0, 67/0, 134/0) in cell case}}

test rules-ws-empty-cell {a layout with an empty top cell fails} -body {
    input_case $wide_space empty_cell
} -match glob -result {2 {wide_space.py: */empty_cell.gds: no metal (*) in cell case}}

test rules-ws-empty {an empty file fails} -body {
    input_case $wide_space empty
} -match glob -result {2 {wide_space.py: */empty.gds: GDS is empty}}

test rules-ws-missing {a missing file fails} -body {
    input_case $wide_space absent
} -match glob -result {2 {wide_space.py: */absent.gds: GDS not found}}

test rules-ws-garbled {a file that is no GDS fails} -body {
    input_case $wide_space garbled
} -match glob -result {2 {wide_space.py: */garbled.gds: the GDS cannot be read (Stream has unknown format*)}}

test rules-ws-truncated {a GDS cut short fails} -body {
    input_case $wide_space truncated
} -match glob -result {2 {wide_space.py: */truncated.gds: the GDS cannot be read (Unexpected end-of-file*)}}

test rules-ws-argument {a run without the layout argument fails} -body {
    klayout_run $wide_space
} -result {2 {wide_space.py: no gds given: run with -rd gds=PATH}}

# ----------------------------------------------------------------------------
# The LNA
# ----------------------------------------------------------------------------

# Both scripts run on the LNA from make gds. A missing layout fails these
# tests rather than skipping them. The figures are printed for the record.
set lna_gds [file join $root build gds lna.gds]

proc lna_run {script} {
    global lna_gds
    if {![file isfile $lna_gds]} {
        error "$lna_gds is missing: run make gds first"
    }
    return [klayout_run $script gds $lna_gds]
}

set lna_latchup_failed [catch {lna_run $latchup} lna_latchup]
set lna_wide_failed    [catch {lna_run $wide_space} lna_wide]

proc lna_result {failed result} {
    if {$failed} {
        error $result
    }
    return $result
}

test rules-lna-latchup {LU.b holds on the LNA and its greatest distance is printed} -body {
    lassign [lna_result $lna_latchup_failed $lna_latchup] code text
    set figure [lines_starting $text "LU.b    "]
    foreach line $figure {
        puts "LNA figure: $line"
    }
    list $code [llength $figure] \
        [regexp {^LU\.b    greatest distance [0-9]+\.[0-9]{3} um at \(-?[0-9.]+, -?[0-9.]+\), limit 20 um$} \
            [lindex $figure 0]] \
        [lines_starting $text "LU.b:"]
} -result {0 1 1 {}}

test rules-lna-wide-space {the wide metal spaces hold on the LNA and the least are printed} -body {
    lassign [lna_result $lna_wide_failed $lna_wide] code text
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^(M[1-5]\.[ef]|TM2\.bR) +(least space [0-9]+\.[0-9]{3} um at |no )} $line -> name]} {
            puts "LNA figure: $line"
            lappend names $name
        }
    }
    list $code $names [missed_rules $text]
} -result {0 {M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR} {}}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
