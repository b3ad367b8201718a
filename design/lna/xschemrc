# ============================================================================
# xschemrc    xschem start-up for the LNA schematics and testbenches
# ============================================================================

# Kit settings. The kit's xschemrc reads env(PWD), which a shell sets and
# a process started with an empty environment lacks, so it is set first.
if {![info exists env(PWD)]} {
    set env(PWD) [pwd]
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# Symbols of this folder
set lna_folder [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$lna_folder

# Device sizes of the schematic
source [file join $lna_folder .. .. lib ossa sizes.tcl]
ossa::sizes::use [file join $lna_folder sizes.tcl]

# Runs that start together lose their netlists unless the undo buffer is
# kept in memory.
set undo_type memory
