#!/usr/bin/env tclsh
# ============================================================================
# cace_data.tcl    CACE data line of an LNA bench run
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossa 0.1

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

if {[llength $argv] < 3} {
    puts stderr "usage: cace_data.tcl BENCH DATA_FILE FIGURE ..."
    exit 2
}
lassign $argv bench data_file
set names [lrange $argv 2 end]
set post [file join $root benches lna_${bench}_post.tcl]

# ----------------------------------------------------------------------------
# Figures of the run folder
# ----------------------------------------------------------------------------

# The post script reads the folder that ngspice ran in, which CACE makes the
# working folder, so SIGNOFF_DIR is cleared in case the caller set it.
unset -nocomplain env(SIGNOFF_DIR)
if {[catch {exec [info nameofexecutable] $post 2>@ stderr} output]} {
    puts stderr "cace_data: $post failed: $output"
    exit 1
}
if {[catch {
    set line [ossa::bench::data_line [ossa::bench::figures $output $post] $names $post]
} message]} {
    puts stderr "cace_data: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Data file
# ----------------------------------------------------------------------------

set channel [open $data_file w]
puts $channel $line
close $channel
