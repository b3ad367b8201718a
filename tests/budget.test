# ============================================================================
# budget.test    Failures of the noise budget script before any run
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases budget]
set script [file join $root doc noise_budget noise_budget.tcl]

# ----------------------------------------------------------------------------
# Script runs
# ----------------------------------------------------------------------------

# Runs the script on one folder and returns its exit status and its message.
# Each case fails before ngspice starts, so no run folder is written.
proc budget {folder} {
    global script
    set failed [catch {exec [info nameofexecutable] $script $folder < /dev/null 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "the script did not run: $output"
    }
    return [list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]]
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test budget-folder-missing {a folder that does not exist fails} -body {
    budget [case no_such_folder]
} -match glob -result {1 {*no_such_folder: folder not found}}

test budget-deck-include {a deck that does not include the cell netlist fails} -body {
    budget [case no_include]
} -match glob -result {1 {*run.sp: the deck does not include cells.spice*}}

test budget-deck-corner {a deck without a corner in its title line fails} -body {
    budget [case no_corner]
} -match glob -result {1 {*run.sp line 1: no corner in the title line*}}

test budget-figure-missing {a sign-off log without the noise figure fails} -body {
    budget [case no_figure]
} -match glob -result {1 {*post.log: no figure nf_max_db}}

test budget-figure-garbled {a figure with a unit after it fails} -body {
    budget [case garbled_figure]
} -match glob -result {1 {*post.log line 3: cannot parse*}}

test budget-net-missing {a netlist without a net of the groups fails} -body {
    budget [case missing_net]
} -match glob -result {1 {*cells.spice: net 'x2' does not occur in cell lna}}

cleanupTests
