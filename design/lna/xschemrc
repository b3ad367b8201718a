# ============================================================================
# xschemrc    xschem start-up for the LNA schematics and testbenches
# ============================================================================

# Kit settings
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
