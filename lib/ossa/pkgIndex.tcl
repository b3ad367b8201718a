# ============================================================================
# pkgIndex.tcl    Package index of the ossa sizer
# ============================================================================

package ifneeded ossa 0.1 [list apply {{dir} {
    foreach file {
        kit.tcl
        ngspice.tcl
        tables.tcl
        sizes.tcl
        netlist.tcl
        rf.tcl
        wake.tcl
        enable.tcl
        wiring.tcl
        bench.tcl
        passives.tcl
        squarelaw.tcl
        fom.tcl
        lna.tcl
        search.tcl
        targets.tcl
    } {
        uplevel #0 [list source [file join $dir $file]]
    }
    package provide ossa 0.1
}} $dir]
