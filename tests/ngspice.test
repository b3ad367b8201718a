# ============================================================================
# ngspice.test    Tests of the ngspice batch runner
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1

# ----------------------------------------------------------------------------
# Scratch folders
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-ngspice-test-[pid]]
} else {
    set scratch [file join /tmp ossa-ngspice-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch
set folder_count 0

proc new_folder {} {
    global scratch folder_count
    incr folder_count
    return [file join $scratch run$folder_count]
}

# A divider of 1 k and 3 k from 4 V, which puts 1 mA through both.
proc divider_deck {{control {}}} {
    return [join [list "* divider" \
        "v1 a 0 4" "r1 a b 1k" "r2 b 0 3k" \
        ".control" "op" \
        "echo \"ossa results begin\"" \
        "let current = -i(v1)" \
        "let middle = v(b)" \
        "print current middle" \
        {*}$control \
        "echo \"ossa results end\"" \
        ".endc" ".end"] \n]
}

# ----------------------------------------------------------------------------
# Deck preparation
# ----------------------------------------------------------------------------

test ngspice-prepare-1 {limits and seed follow the title line, one thread opens the control block} -body {
    set lines [split [ossa::ngspice::prepare [divider_deck] 7 {itl1 30 itl2 20}] \n]
    list [lindex $lines 0] [lindex $lines 1] [lsearch -exact $lines "set num_threads=1"] \
         [lsearch -exact $lines "set rndseed=7"] [lsearch -exact $lines ".control"]
} -result {{* divider} {.options itl1=30 itl2=20 seed=7} 6 7 5}

test ngspice-prepare-2 {a deck without a control block fails} -body {
    ossa::ngspice::prepare "* title\nr1 a 0 1k\n.end"
} -returnCodes error -result {ngspice: the deck has no title line followed by a .control block}

test ngspice-prepare-3 {a seed that is not an integer fails} -body {
    ossa::ngspice::prepare [divider_deck] 1.5
} -returnCodes error -result {ngspice: seed '1.5' is not an integer}

test ngspice-prepare-4 {a limit of zero steps fails} -body {
    ossa::ngspice::prepare [divider_deck] 1 {itl1 0}
} -returnCodes error -result {ngspice: limit itl1 '0' is not a positive count}

test ngspice-prepare-5 {the default limits are step counts} -body {
    set line [lindex [split [ossa::ngspice::prepare [divider_deck]] \n] 1]
    regexp {^\.options itl1=\d+ itl2=\d+ itl4=\d+ itl6=\d+ gminsteps=\d+ seed=1$} $line
} -result 1

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

set chatter "Note: No compatibility mode selected!\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"

test ngspice-results-1 {name = value lines between the markers} -body {
    ossa::ngspice::results "${chatter}ossa results begin\na = 1.5e-3\nb = -2\nossa results end\n" {a b} deck
} -result {a 0.0015 b -2.0}

test ngspice-results-2 {a missing opening line fails} -body {
    ossa::ngspice::results "${chatter}a = 1\nossa results end\n" {a} deck.sp
} -returnCodes error -result {ngspice: deck.sp: no line 'ossa results begin' in the output}

test ngspice-results-3 {a missing closing line fails} -body {
    ossa::ngspice::results "ossa results begin\na = 1\n" {a} deck.sp
} -returnCodes error -result {ngspice: deck.sp: no line 'ossa results end' after the results}

test ngspice-results-4 {an unparsed line between the markers fails} -body {
    ossa::ngspice::results "ossa results begin\na = 1\nIndex   v(a)\nossa results end\n" {a} deck.sp
} -returnCodes error -result {ngspice: deck.sp: unparsed result line 'Index   v(a)'}

test ngspice-results-5 {a value that is not a number fails} -body {
    ossa::ngspice::results "ossa results begin\na = 1.0e-3x\nossa results end\n" {a} deck.sp
} -returnCodes error -result {ngspice: deck.sp: unparsed result line 'a = 1.0e-3x'}

test ngspice-results-6 {nan fails} -body {
    ossa::ngspice::results "ossa results begin\na = nan\nossa results end\n" {a} deck.sp
} -returnCodes error -result {ngspice: deck.sp: unparsed result line 'a = nan'}

test ngspice-results-7 {a missing value fails} -body {
    ossa::ngspice::results "ossa results begin\na = 1\nossa results end\n" {a b} deck.sp
} -returnCodes error -result {ngspice: deck.sp: result 'b' is missing}

test ngspice-results-8 {a value printed twice fails} -body {
    ossa::ngspice::results "ossa results begin\na = 1\na = 2\nossa results end\n" {a} deck.sp
} -returnCodes error -result {ngspice: deck.sp: result 'a' printed twice}

test ngspice-problems-1 {the usual chatter of a clean run is no problem} -body {
    ossa::ngspice::problems "$chatter\nUsing SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 1\nNote: Simulation executed from .control section"
} -result {}

test ngspice-problems-2 {error, warning of a missing vector and abort lines are problems} -body {
    ossa::ngspice::problems "Error on line 3 :\nok\nWarning from checkvalid: vector x is not available or has zero length.\nrun simulation(s) aborted"
} -result {{Error on line 3 :} {Warning from checkvalid: vector x is not available or has zero length.} {run simulation(s) aborted}}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

test ngspice-run-1 {a clean run returns its values, against a hand calculation} -body {
    set values [ossa::ngspice::run [new_folder] divider [divider_deck] {current middle}]
    list [dict get $values current] [dict get $values middle]
} -result {0.001 3.0}

test ngspice-run-2 {the run folder holds the deck and the kit's .spiceinit} -body {
    set folder [new_folder]
    ossa::ngspice::run $folder divider [divider_deck] {current}
    list [file isfile [file join $folder divider.sp]] [file isfile [file join $folder .spiceinit]]
} -result {1 1}

test ngspice-run-3 {an ngspice error fails, naming the deck and the line} -body {
    set deck [string map {"r2 b 0 3k" "x2 b 0 nosubcircuit"} [divider_deck]]
    ossa::ngspice::run [new_folder] broken $deck {current}
} -returnCodes error -match glob -result {ngspice: */broken.sp: *nosubcircuit*}

test ngspice-run-4 {a vector that does not exist fails} -body {
    ossa::ngspice::run [new_folder] missing [divider_deck {"print nosuchvector"}] {current}
} -returnCodes error -match glob -result {ngspice: */missing.sp: *nosuchvector*}

test ngspice-run-5 {a result the deck does not print fails} -body {
    ossa::ngspice::run [new_folder] short [divider_deck] {current voltage}
} -returnCodes error -match glob -result {ngspice: */short.sp: result 'voltage' is missing}

test ngspice-run-6 {the fixed seed gives the same draw in two runs} -body {
    set draws {}
    foreach run {1 2} {
        set deck [divider_deck {"let draw = sgauss(0)" "print draw"}]
        lappend draws [dict get [ossa::ngspice::run [new_folder] seeded $deck {draw} -seed 11] draw]
    }
    expr {[lindex $draws 0] == [lindex $draws 1]}
} -result 1

test ngspice-run-7 {an unknown kit fails before ngspice runs} -body {
    ossa::ngspice::run [new_folder] divider [divider_deck] {current} -kit nokit
} -returnCodes error -result {kit: unknown kit 'nokit', only ihp-sg13g2 is supported}

test ngspice-run-8 {a missing output stream fails} -body {
    ossa::ngspice::read_text [file join $scratch nothing.stdout]
} -returnCodes error -match glob -result {ngspice: */nothing.stdout not found}

# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

proc raw_run {} {
    set folder [new_folder]
    set deck [join [list "* raw" "v1 a 0 0" "r1 a 0 2k" ".control" \
        "dc v1 0 2 1" "write sweep.raw v(a) i(v1)" \
        "echo \"ossa results begin\"" "echo \"ossa results end\"" ".endc" ".end"] \n]
    ossa::ngspice::run $folder raw $deck {}
    return [file join $folder sweep.raw]
}

test ngspice-raw-1 {a binary raw file gives its names and points} -body {
    set raw [ossa::ngspice::read_raw [raw_run]]
    list [dict get $raw names] [lmap row [dict get $raw rows] {lrange $row 1 2}]
} -result {{v-sweep a v1} {{0.0 0.0} {1.0 -0.0005} {2.0 -0.001}}}

test ngspice-raw-2 {a raw file cut short fails} -body {
    set path [raw_run]
    set size [file size $path]
    set channel [open $path r+]
    chan truncate $channel [expr {$size - 8}]
    close $channel
    ossa::ngspice::read_raw $path
} -returnCodes error -match glob -result {ngspice: */sweep.raw holds 64 bytes of data, 72 are expected}

test ngspice-raw-3 {a raw file without data fails} -body {
    set path [file join $scratch header_only.raw]
    set channel [open $path w]
    puts $channel "Title: * raw\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv-sweep\tvoltage"
    close $channel
    ossa::ngspice::read_raw $path
} -returnCodes error -match glob -result {ngspice: */header_only.raw has no binary data}

test ngspice-raw-4 {a raw file whose variables do not match its count fails} -body {
    set path [file join $scratch garbled.raw]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel "Title: * raw\nFlags: real\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tv-sweep\tvoltage\n\t1\tv(a)\tvoltage\nBinary:\n"
    puts -nonewline $channel [binary format q3 {0 1 2}]
    close $channel
    ossa::ngspice::read_raw $path
} -returnCodes error -match glob -result {ngspice: */garbled.raw has a garbled header}

test ngspice-raw-5 {a missing raw file fails} -body {
    ossa::ngspice::read_raw [file join $scratch nothing.raw]
} -returnCodes error -match glob -result {ngspice: */nothing.raw not found}

file delete -force $scratch
cleanupTests
