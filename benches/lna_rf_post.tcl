#!/usr/bin/env tclsh
# ============================================================================
# lna_rf_post.tcl    Figures of the LNA rf bench from its run folder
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

# A run whose S21 has no 3 dB edge inside the sweep, such as a block that
# is not biased, still gives its band figures, so that the rows which judge
# them fail on their values. Only the figure of merit is then reported as
# not measured.
if {[catch {
    set data [ossa::rf::read_sweeps $folder]
    ossa::rf::finite $folder [ossa::rf::band_figures $data]
} figures]} {
    puts stderr "lna_rf_post: $figures"
    exit 1
}
dict for {name value} $figures {
    puts [format "%-12s = %.6g" $name $value]
}
if {[catch {ossa::rf::finite $folder [dict create fom [ossa::rf::merit $data $figures]]} merit]} {
    puts stderr "lna_rf_post: fom not measured: $merit"
} else {
    puts [format "%-12s = %.6g" fom [dict get $merit fom]]
}
