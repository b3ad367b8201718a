#!/usr/bin/env tclsh
# ============================================================================
# sizes_patches.tcl    Writes the fault patches of the LNA sizes file
# ============================================================================
# Run from the project root after make size:
#   tclsh tests/faults/sizes_patches.tcl
# It reads design/lna/sizes.tcl and the R1 break of build/size/lna_report.txt
# and writes m5_quarter_width.patch and r1_past_break.patch beside itself.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require ossa
set ossa::passives::folder [file join $root build runs size passives]

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# One changed line with three lines of context on each side.
proc patch_text {lines index replacement} {
    set first [expr {max(0, $index - 3)}]
    set last [expr {min([llength $lines] - 1, $index + 3)}]
    set count [expr {$last - $first + 1}]
    set out [list "--- a/design/lna/sizes.tcl" "+++ b/design/lna/sizes.tcl" \
        "@@ -[expr {$first + 1}],$count +[expr {$first + 1}],$count @@"]
    for {set line $first} {$line <= $last} {incr line} {
        if {$line == $index} {
            lappend out "-[lindex $lines $line]" "+$replacement"
        } else {
            lappend out " [lindex $lines $line]"
        }
    }
    return [join $out \n]
}

proc write_patch {path header body} {
    set channel [open $path w]
    puts $channel "$header\n\n$body"
    close $channel
}

proc line_of {lines name} {
    set index [lsearch -regexp $lines "^    $name +\\x7b"]
    if {$index < 0} {
        error "sizes_patches: design/lna/sizes.tcl has no line for $name"
    }
    return $index
}

set lines [read_lines [file join $root design lna sizes.tcl]]
set sizes [ossa::sizes::load [file join $root design lna sizes.tcl]]
set here [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# M5 cut to a quarter
# ----------------------------------------------------------------------------

set m5 [dict get $sizes M5]
set fingers [dict get $m5 ng]
set finger [expr {round([dict get $m5 w] / $fingers / 4.0 * 100.0) / 100.0}]
set width [format %.2f [expr {$fingers * $finger}]]
set index [line_of $lines M5]
set replacement [string map [list [format "w %6.2f" [dict get $m5 w]] [format "w %6.2f" $width]] [lindex $lines $index]]
write_patch [file join $here m5_quarter_width.patch] [join [list \
    "Deliberate test bug: M5 is cut to a quarter of its width, $width um in the" \
    "same $fingers fingers, on the 10 nm finger grid. The mirror then sets a" \
    "quarter of the stage-3 current, the gain of stage 3 falls by about 10 dB," \
    "and spec:s21 must fail. Written by tests/faults/sizes_patches.tcl." ] \n] \
    [patch_text $lines $index $replacement]

# ----------------------------------------------------------------------------
# R1 past the break of the match
# ----------------------------------------------------------------------------

set report [read_lines [file join $root build size lna_report.txt]]
set found [lsearch -inline -regexp $report {R1 at which S11 reaches}]
if {![regexp {: ([0-9.]+) ohm at typical} $found -> break]} {
    error "sizes_patches: build/size/lna_report.txt gives no R1 break at typical"
}
set r1 [dict get $sizes R1]
set length [ossa::passives::length res_typ 27 [dict get $r1 w] [expr {1.5 * $break}]]
set ohm [format %.0f [ossa::passives::resistance res_typ 27 [dict get $r1 w] $length]]
set index [line_of $lines R1]
set replacement [string map [list [format "l %6.2f" [dict get $r1 l]] [format "l %6.2f" $length]] [lindex $lines $index]]
write_patch [file join $here r1_past_break.patch] [join [list \
    "Deliberate test bug: R1 is set to $ohm ohm at typical, 1.5 times the" \
    "$break ohm at which the sizer predicts that the worst in-band S11" \
    "reaches -10 dB at typical (make size, section 4 of its report). The input" \
    "resistance then rises above 50 ohm by more than the match allows, and" \
    "spec:s11 must fail. Written by tests/faults/sizes_patches.tcl." ] \n] \
    [patch_text $lines $index $replacement]
