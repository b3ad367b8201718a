#!/usr/bin/env tclsh
# ============================================================================
# lna_rf_post.tcl    Stand-in post script that prints a figures file
# ============================================================================

# The run folder's figures.txt goes to standard output as it stands, and a
# folder without one fails, as a post script of a failed run does.
set path [file join $env(SIGNOFF_DIR) figures.txt]
if {![file isfile $path]} {
    puts stderr "stand-in post: no $path"
    exit 1
}
set channel [open $path r]
puts -nonewline [read $channel]
close $channel
