# ============================================================================
# layout_checks.test    Tests of the guard ring, dummy and matching check
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here bench.tcl]

set checker [file join $root layout check_layout.py]
set cases   [file join $here cases layout_checks]
set groups  [file join $cases groups.toml]
set sizes   [file join $cases sizes.json]

# ----------------------------------------------------------------------------
# Scratch folder
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-layout-checks-test-[pid]]
} else {
    set scratch [file join /tmp ossa-layout-checks-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch
set folder [file join $scratch gds]

# ----------------------------------------------------------------------------
# KLayout runs
# ----------------------------------------------------------------------------

# Exit code and output, with stderr, of one KLayout script. The kit's
# library is not loaded, since neither script draws a PCell, and each run
# gets a temporary folder of its own.
proc klayout_run {script args} {
    global scratch
    set defines {}
    foreach {name value} $args {
        lappend defines -rd $name=$value
    }
    set temporary [file join $scratch tmp-[clock clicks]]
    file mkdir $temporary
    set command [list env -u KLAYOUT_PATH TMPDIR=$temporary klayout -zz -r $script {*}$defines]
    set failed [catch {exec {*}$command < /dev/null 2>@1} output options]
    file delete -force $temporary
    set code 0
    if {$failed} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "klayout did not run: $output"
        }
        set code [lindex $status 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc check_run {args} {
    global checker
    return [klayout_run $checker {*}$args]
}

# The check on one case with the cases' groups and sizes files, run once
# for each case
set case_runs [dict create]

proc check_case {name} {
    global folder groups sizes case_runs
    if {![dict exists $case_runs $name]} {
        dict set case_runs $name [check_run gds [file join $folder $name] groups $groups sizes $sizes]
    }
    return [dict get $case_runs $name]
}

proc lines_starting {text start} {
    return [lsearch -all -inline -glob [split $text \n] "$start*"]
}

# Exit code and the lines of every miss
proc misses {name} {
    lassign [check_case $name] code text
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(guard ring|dummy|matched): } $line]} {
            lappend lines $line
        }
    }
    return [list $code $lines]
}

# Exit code and the line of one group
proc group_line {name group} {
    lassign [check_case $name] code text
    return [list $code [lines_starting $text "group $group "]]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

set writer_run [klayout_run [file join $cases write_cases.py] folder $folder]

test layout-write-cases {the committed script writes the GDS cases} -body {
    lassign $writer_run code text
    list $code [string match "*write_cases: wrote the cases in $folder*" $text] \
        [llength [glob -nocomplain -directory $folder *.gds]]
} -result {0 1 25}

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

test layout-ring-closed {a closed ptap ring passes} -body {
    misses ring_closed.gds
} -result {0 {}}

test layout-ring-gap {a ring with a gap of 0.21 um, the least Activ space, fails} -body {
    misses ring_gap.gds
} -result {1 {{guard ring: row_a: no closed ptap ring around 4 NMOS fingers in (0.250, 20.000; 1.880, 21.000) um}}}

test layout-ring-wrong-kind {PMOS fingers inside a closed ptap ring fail} -body {
    misses ring_wrong_kind.gds
} -result {1 {{guard ring: row_a: no closed ntap ring around 4 PMOS fingers in (0.250, 20.000; 1.880, 21.000) um}}}

test layout-ring-open-left {of two rows, the left one without its ring is named} -body {
    misses ring_open_left.gds
} -result {1 {{guard ring: row_a: no closed ptap ring around 4 NMOS fingers in (0.250, 20.000; 1.880, 21.000) um}}}

test layout-ring-open-right {of two rows, the right one without its ring is named} -body {
    misses ring_open_right.gds
} -result {1 {{guard ring: row_b: no closed ptap ring around 4 NMOS fingers in (15.250, 20.000; 16.880, 21.000) um}}}

# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------

test layout-dummies-both {a PMOS row with a dummy at each end passes} -body {
    misses dummies_both.gds
} -result {0 {}}

test layout-dummy-left {a row without its left dummy fails at the left end} -body {
    misses dummy_left_missing.gds
} -result {1 {{dummy: row_a: no dummy at the left end of the row, live finger at (0.315, 20.500) um}}}

test layout-dummy-right {a row without its right dummy fails at the right end} -body {
    misses dummy_right_missing.gds
} -result {1 {{dummy: row_a: no dummy at the right end of the row, live finger at (1.815, 20.500) um}}}

# ----------------------------------------------------------------------------
# Matched groups
# ----------------------------------------------------------------------------

test layout-matched-base {the groups of the base case are measured and pass} -body {
    lassign [check_case base.gds] code text
    list $code {*}[lines_starting $text "group "]
} -result {0 {group pair (axis vertical): MP in pair_p and MN in pair_n, arrangement [MP] [MN], greatest centroid distance 0.000 um} {group mirror (axis point): MX in mirror and MR in mirror, arrangement [MX MR MX], greatest centroid distance 0.000 um}}

test layout-summary {the summary counts groups, fingers, rings and misses} -body {
    lassign [check_case base.gds] code text
    regsub { [0-9.]+ s,} [lines_starting $text "summary: "] { T s,}
} -result {{summary: 2 groups, 16 fingers, 3 rings checked, 0 misses, T s, pass}}

test layout-matched-centroids {each device's finger count and centroid are printed} -body {
    lassign [check_case base.gds] code text
    lines_starting $text "    M"
} -result {{    MP: 2 fingers, centroid (1.315, 8.500) um} {    MN: 3 fingers, centroid (1.315, 0.500) um} {    MX: 4 fingers, centroid (16.815, 0.500) um} {    MR: 1 finger, centroid (16.815, 0.500) um}}

test layout-pair-inside-right {MP 0.100 um right of MN passes on a vertical axis} -body {
    group_line pair_inside_right.gds pair
} -result {0 {{group pair (axis vertical): MP in pair_p and MN in pair_n, arrangement [MP] [MN], greatest centroid distance 0.100 um}}}

test layout-pair-inside-left {MP 0.100 um left of MN passes} -body {
    group_line pair_inside_left.gds pair
} -result {0 {{group pair (axis vertical): MP in pair_p and MN in pair_n, arrangement [MP] [MN], greatest centroid distance 0.100 um}}}

test layout-pair-past-right {MP 0.105 um right of MN fails} -body {
    misses pair_past_right.gds
} -result {1 {{matched: pair: greatest centroid distance 0.105 um exceeds the tolerance of 0.100 um}}}

test layout-pair-past-left {MP 0.105 um left of MN fails} -body {
    misses pair_past_left.gds
} -result {1 {{matched: pair: greatest centroid distance 0.105 um exceeds the tolerance of 0.100 um}}}

test layout-mirror-inside-right {MR 0.100 um right of the centre of MX passes} -body {
    group_line mirror_inside_right.gds mirror
} -result {0 {{group mirror (axis point): MX in mirror and MR in mirror, arrangement [MX MR MX], greatest centroid distance 0.100 um}}}

test layout-mirror-inside-left {MR 0.100 um left of the centre of MX passes} -body {
    group_line mirror_inside_left.gds mirror
} -result {0 {{group mirror (axis point): MX in mirror and MR in mirror, arrangement [MX MR MX], greatest centroid distance 0.100 um}}}

test layout-mirror-past-right {MR 0.105 um right of the centre of MX fails} -body {
    misses mirror_past_right.gds
} -result {1 {{matched: mirror: greatest centroid distance 0.105 um exceeds the tolerance of 0.100 um}}}

test layout-mirror-past-left {MR 0.105 um left of the centre of MX fails} -body {
    misses mirror_past_left.gds
} -result {1 {{matched: mirror: greatest centroid distance 0.105 um exceeds the tolerance of 0.100 um}}}

# MR stands on an island of its own, 0.2 or 0.21 um wider than the halves
# of MX, so its centroid lies 0.100 or 0.105 um higher.
test layout-mirror-taller-inside {a point group 0.100 um apart in y passes} -body {
    group_line mirror_taller_inside.gds mirror
} -result {0 {{group mirror (axis point): MX in mirror and MR in mirror, arrangement [MX MR MX], greatest centroid distance 0.100 um}}}

test layout-mirror-taller-past {a point group 0.105 um apart in y fails} -body {
    misses mirror_taller_past.gds
} -result {1 {{matched: mirror: greatest centroid distance 0.105 um exceeds the tolerance of 0.100 um}}}

# ----------------------------------------------------------------------------
# Layouts that cannot be judged
# ----------------------------------------------------------------------------

test layout-device-missing {a device whose finger count no gate net has fails} -body {
    misses device_missing.gds
} -result {1 {{matched: mirror: MR: no gate net in mirror has 1 live finger (counts 2 4)}}}

test layout-device-ambiguous {two gate nets with the finger count of a device fail} -body {
    misses device_ambiguous.gds
} -result {1 {{matched: mirror: MX: 2 gate nets in mirror have 4 live fingers, so MX is ambiguous} {matched: mirror: MR: no gate net in mirror has 1 live finger (counts 4 4)}}}

test layout-cell-missing {a group cell that is not in the GDS fails} -body {
    misses cell_missing.gds
} -result {1 {{matched: mirror: cell mirror is not in the layout}}}

test layout-gds-no-transistor {a GDS without a transistor fails} -body {
    check_case no_transistor.gds
} -match glob -result {2 {check_layout: */no_transistor.gds: no transistor (GatPoly over Activ) in cell top}}

test layout-gds-empty {an empty GDS fails} -body {
    check_case empty.gds
} -match glob -result {2 {check_layout: */empty.gds: GDS is empty}}

test layout-gds-missing {a missing GDS fails} -body {
    check_case absent.gds
} -match glob -result {2 {check_layout: */absent.gds: GDS not found}}

test layout-gds-garbled {a GDS cut short fails} -body {
    check_case garbled.gds
} -match glob -result {2 {check_layout: */garbled.gds: the GDS cannot be read (Unexpected end-of-file *)}}

# ----------------------------------------------------------------------------
# Groups and sizes files
# ----------------------------------------------------------------------------

proc scratch_file {name text} {
    global scratch
    set path [file join $scratch $name]
    write_text $path $text
    return $path
}

proc check_files {groups_path sizes_path} {
    global folder
    return [check_run gds [file join $folder base.gds] groups $groups_path sizes $sizes_path]
}

test layout-groups-missing {a missing groups file fails} -body {
    check_files [file join $scratch absent.toml] $sizes
} -match glob -result {2 {check_layout: */absent.toml: groups file not found}}

test layout-groups-garbled {a groups file that is not TOML fails} -body {
    check_files [scratch_file garbled.toml "tolerance = \[0.1\n"] $sizes
} -match glob -result {2 {check_layout: */garbled.toml: not a TOML file (*)}}

test layout-groups-axis {a group with an unknown axis fails} -body {
    set text [string map {{axis    = "point"} {axis    = "diagonal"}} [read_text $groups]]
    check_files [scratch_file axis.toml $text] $sizes
} -match glob -result {2 {check_layout: */axis.toml: group 2: axis 'diagonal' is none of point vertical}}

test layout-groups-tolerance {a groups file without a tolerance fails} -body {
    set text [regsub -line {^tolerance.*$} [read_text $groups] {}]
    check_files [scratch_file tolerance.toml $text] $sizes
} -match glob -result {2 {check_layout: */tolerance.toml: tolerance must be a positive number of um}}

test layout-sizes-missing {a missing sizes file fails} -body {
    check_files $groups [file join $scratch absent.json]
} -match glob -result {2 {check_layout: */absent.json: sizes file not found}}

test layout-sizes-garbled {a sizes file that is not JSON fails} -body {
    check_files $groups [scratch_file garbled.json "MP ng = 2\n"]
} -match glob -result {2 {check_layout: */garbled.json: not a JSON file (*)}}

test layout-sizes-device {a sizes file without a grouped device fails} -body {
    set text [string map {{"MR"} {"MQ"}} [read_text $sizes]]
    check_files $groups [scratch_file device.json $text]
} -match glob -result {2 {check_layout: */device.json: no sizes of MR}}

test layout-argument-missing {a run without the sizes argument fails} -body {
    check_run gds [file join $folder base.gds] groups $groups
} -result {2 {check_layout: no sizes given: run with -rd sizes=PATH}}

# ----------------------------------------------------------------------------
# The LNA
# ----------------------------------------------------------------------------

set lna_gds   [file join $root build gds lna.gds]
set lna_sizes [file join $root build sizes lna.json]

proc lna_run {} {
    global lna_gds lna_sizes root
    foreach path [list $lna_gds $lna_sizes] {
        if {![file isfile $path]} {
            error "$path is missing: run make gds first"
        }
    }
    return [check_run gds $lna_gds groups [file join $root layout matched.toml] sizes $lna_sizes]
}

set lna_result [catch {lna_run} lna_output]

proc lna_text {} {
    global lna_result lna_output
    if {$lna_result} {
        error $lna_output
    }
    return [lindex $lna_output 1]
}

test layout-lna-groups {the check measures the three groups of the LNA} -body {
    set lines {}
    foreach line [lines_starting [lna_text] "group "] {
        lappend lines [regsub {, greatest centroid distance [0-9.]+ um$} $line {}]
    }
    set lines
} -result {{group mirror 3 (axis point): M5 in lna_cc and M6 in lna_cc, arrangement [M5 M6 M5]} {group inverter 1 (axis vertical): M1 in lna_m1 and M2 in lna_m2, arrangement [M1] [M2]} {group inverter 2 (axis vertical): M3 in lna_m3 and M4 in lna_m4, arrangement [M3] [M4]}}

test layout-lna-rings {every finger of the LNA stands in its ring between dummies} -body {
    set text [lna_text]
    list [lines_starting $text "guard ring:"] [lines_starting $text "dummy:"] \
        [regexp -inline {\d+ rings checked} $text]
} -result {{} {} {{9 rings checked}}}

test layout-lna-pass {the check passes on the LNA} -body {
    set text [lna_text]
    list [lindex $lna_output 0] [lines_starting $text "matched:"]
} -result {0 {}}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
