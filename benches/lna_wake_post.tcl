#!/usr/bin/env tclsh
# ============================================================================
# lna_wake_post.tcl    Figures of the LNA wake bench from its run folder
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require ossa 0.1

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [pwd]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Every figure is found before any is printed, so that a run that fails
# prints none. An IN that had settled, or that does not decay as one
# exponential, gives no time constant, and only that figure is then
# reported as not measured.
if {[catch {ossa::wake::figures $folder} result]} {
    puts stderr "lna_wake_post: $result"
    exit 1
}
dict for {name value} [dict get $result figures] {
    puts [format "%-12s = %.6g" $name $value]
}
dict for {name reason} [dict get $result unmeasured] {
    puts stderr "lna_wake_post: $name not measured: $reason"
}
