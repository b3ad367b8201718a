# ============================================================================
# fom.test    Tests of the figure of merit and the paper's comparison table
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1

# Runs the command line and returns its exit status and its output, only
# the first line of it when the command fails.
proc ossa_command {args} {
    global root
    set command [list [info nameofexecutable] [file join $root bin ossa] {*}$args]
    set failed [catch {exec {*}$command < /dev/null 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "the command did not run: $output"
    }
    # exec appends its own line about the exit status to the output
    return [list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]]
}

# The comparison of one row, by its reference label.
proc compared {reference {tolerance ""}} {
    foreach result [ossa::fom::compare $tolerance] {
        if {[dict get $result reference] eq $reference} {
            return $result
        }
    }
    error "no row $reference"
}

# ----------------------------------------------------------------------------
# Equation 13
# ----------------------------------------------------------------------------

test fom-paper {the paper's own figures give its 9.67} -body {
    format %.2f [ossa::fom::figure 15.3 9.18 11.7 5.74]
} -result 9.67

# S21 20 dB is a power ratio of 10^(20/10) = 100; NF 10 log10(5) dB is a
# noise factor of 5, so NF - 1 = 4. FOM = 100 x 3 GHz / (5 mW x 4)
# = 300 / 20 = 15. Swapping bandwidth and power would give 100 x 5 / (3 x 4)
# = 41.67, and S21 as an amplitude ratio (10) would give 1.5.
test fom-hand {one point against a hand calculation} -body {
    format %.6f [ossa::fom::figure 20 3 5 [expr {10.0 * log10(5.0)}]]
} -result 15.000000

test fom-power-zero {a power of zero fails} -body {
    ossa::fom::figure 15.3 9.18 0 5.74
} -returnCodes error -result {fom: the power of 0 mW is not positive}

test fom-power-negative {a negative power fails} -body {
    ossa::fom::figure 15.3 9.18 -11.7 5.74
} -returnCodes error -result {fom: the power of -11.7 mW is not positive}

test fom-bandwidth-zero {a bandwidth of zero fails} -body {
    ossa::fom::figure 15.3 0.0 11.7 5.74
} -returnCodes error -result {fom: the bandwidth of 0.0 GHz is not positive}

test fom-bandwidth-negative {a negative bandwidth, the band edges swapped, fails} -body {
    ossa::fom::figure 15.3 [expr {1.16 - 10.34}] 11.7 5.74
} -returnCodes error -match glob -result {fom: the bandwidth of -9.18* GHz is not positive}

test fom-nf-zero {an NF of 0 dB leaves NF - 1 at zero and fails} -body {
    ossa::fom::figure 15.3 9.18 11.7 0
} -returnCodes error -result {fom: the noise figure of 0 dB is not above 0 dB}

test fom-nf-negative {an NF below 0 dB fails} -body {
    ossa::fom::figure 15.3 9.18 11.7 -0.5
} -returnCodes error -result {fom: the noise figure of -0.5 dB is not above 0 dB}

test fom-garbled-gain {a gain with a unit after it fails} -body {
    ossa::fom::figure 15.3dB 9.18 11.7 5.74
} -returnCodes error -result {fom: s21_db '15.3dB' is not a finite number}

test fom-garbled-bandwidth {an empty bandwidth fails} -body {
    ossa::fom::figure 15.3 {} 11.7 5.74
} -returnCodes error -result {fom: bandwidth_ghz '' is not a finite number}

test fom-garbled-power {a word for the power fails} -body {
    ossa::fom::figure 15.3 9.18 eleven 5.74
} -returnCodes error -result {fom: power_mw 'eleven' is not a finite number}

test fom-garbled-nf {a range for the NF fails} -body {
    ossa::fom::figure 15.3 9.18 11.7 5.7~5.8
} -returnCodes error -result {fom: nf_db '5.7~5.8' is not a finite number}

test fom-nan {NaN fails} -body {
    ossa::fom::figure NaN 9.18 11.7 5.74
} -returnCodes error -result {fom: s21_db 'NaN' is not a finite number}

test fom-infinite {an infinite bandwidth fails} -body {
    ossa::fom::figure 15.3 Inf 11.7 5.74
} -returnCodes error -result {fom: bandwidth_ghz 'Inf' is not a finite number}

test fom-missing {a missing NF fails} -body {
    ossa::fom::figure 15.3 9.18 11.7
} -returnCodes error -match glob -result {wrong # args*}

# ----------------------------------------------------------------------------
# Table 1
# ----------------------------------------------------------------------------

test fom-table-references {the rows keep the paper's labels and column order} -body {
    lmap row [ossa::fom::rows] {dict get $row reference}
} -result {{This Work} {[4]} {[5]} {[1]} {[10]} {[2]}}

test fom-table-published {the published figures of merit} -body {
    lmap row [ossa::fom::rows] {dict get $row fom}
} -result {9.67 8.16 22.7 0.74 20.89 6.65}

test fom-table-order {each row's NF minimum is not above its maximum and its band is ordered} -body {
    lmap row [ossa::fom::rows] {
        expr {[dict get $row nf_min_db] <= [dict get $row nf_max_db]
              && [dict get $row low_ghz] < [dict get $row high_ghz]}
    }
} -result {1 1 1 1 1 1}

test fom-compare-keys {each comparison is a dict of four fields} -body {
    lsort -unique [lmap result [ossa::fom::compare] {dict keys $result}]
} -result {{reference published recomputed status}}

test fom-this-work {the This Work row reproduces its published 9.67} -body {
    dict get [compared "This Work"] status
} -result reproduces

# [2]: 10^1.502 x 7.5 GHz / (18.9 mW x (10^0.31 - 1)) = 12.1, against 6.65.
test fom-compare-2 {row [2] recomputed with its NF minimum does not reproduce} -body {
    set result [compared {[2]}]
    list [format %.2f [dict get $result recomputed]] [dict get $result status]
} -result {12.10 {compared only}}

test fom-compare-nf-minimum {the comparison takes the NF minimum, not the maximum} -body {
    set result [compared {[2]}]
    expr {[dict get $result recomputed] == [ossa::fom::figure 15.02 [expr {10.6 - 3.1}] 18.9 3.1]}
} -result 1

test fom-compare-statuses {the status of every row at the default tolerance} -body {
    lmap result [ossa::fom::compare] {dict get $result status}
} -result {reproduces {compared only} {compared only} {compared only} {compared only} {compared only}}

# ----------------------------------------------------------------------------
# Reproduce tolerance
# ----------------------------------------------------------------------------

test fom-tolerance-default {the default tolerance is 3.5 %} -body {
    set ossa::fom::tolerance
} -result 0.035

# Published 10 and tolerance 0.035 put the limits at 9.65 and 10.35.
test fom-tolerance-above-inside {just inside above the published figure reproduces} -body {
    ossa::fom::status 10.3499 10.0
} -result reproduces

test fom-tolerance-above-outside {just outside above the published figure is compared only} -body {
    ossa::fom::status 10.3501 10.0
} -result {compared only}

test fom-tolerance-below-inside {just inside below the published figure reproduces} -body {
    ossa::fom::status 9.6501 10.0
} -result reproduces

test fom-tolerance-below-outside {just outside below the published figure is compared only} -body {
    ossa::fom::status 9.6499 10.0
} -result {compared only}

# The This Work row lies 1.25 % above its published 9.67; a tolerance just
# above that reproduces it and one just below does not.
test fom-tolerance-row {the This Work row on each side of its own deviation} -body {
    set recomputed [ossa::fom::figure 15.3 [expr {10.34 - 1.16}] 11.7 5.7]
    set deviation [expr {abs($recomputed - 9.67) / 9.67}]
    list [format %.4f $deviation] \
        [dict get [compared "This Work" [expr {$deviation * 1.001}]] status] \
        [dict get [compared "This Work" [expr {$deviation * 0.999}]] status]
} -result {0.0125 reproduces {compared only}}

test fom-tolerance-garbled {a tolerance that is not a number fails} -body {
    ossa::fom::compare 3%
} -returnCodes error -result {fom: tolerance '3%' is not a finite number}

test fom-tolerance-negative {a negative tolerance fails} -body {
    ossa::fom::compare -0.01
} -returnCodes error -result {fom: the tolerance -0.01 is negative}

test fom-status-published {a published figure that is not positive fails} -body {
    ossa::fom::status 1.0 0
} -returnCodes error -result {fom: the published figure of merit 0 is not positive}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test fom-command {ossa fom prints the comparison table and exits with 0} -body {
    lassign [ossa_command fom] status output
    set lines [split $output \n]
    list $status [llength $lines] [regexp -all -inline {\S+} [lindex $lines 0]] \
        [regexp -all -inline {\S+} [lindex $lines 1]] \
        [regexp -all -inline {\S+} [lindex $lines end]]
} -result {0 7 {reference band GHz gain dB power mW NFmin dB published recomputed status} {This Work 1.16-10.34 15.3 11.7 5.7 9.67 9.79 reproduces} {{[2]} 3.1-10.6 15.02 18.9 3.1 6.65 12.10 compared only}}

test fom-command-aligned {the status column starts at the same place on every line} -body {
    lassign [ossa_command fom] status output
    set lines [split $output \n]
    set column [string first status [lindex $lines 0]]
    lmap line [lrange $lines 1 end] {string range $line $column end}
} -result {reproduces {compared only} {compared only} {compared only} {compared only} {compared only}}

test fom-command-arguments {ossa fom takes no arguments} -body {
    ossa_command fom extra
} -result {1 {ossa: usage: ossa fom}}

cleanupTests
