# ============================================================================
# netlist.test    Sizes reach the schematic netlist
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ossa sizes.tcl]

set pair {
    M1  {model sg13_lv_nmos  w 10.0  l 0.13  ng 2}
    R1  {model rppd          w 0.5   l 2.0   b 0}
    C1  {model cap_cmim      w 20.0  l 20.0  count 2}
}

proc differences {case} {
    set path [file join $::root tests cases netlist $case.spice]
    return [ossa::sizes::netlist_differences $path $::pair]
}

# ----------------------------------------------------------------------------
# The LNA netlist
# ----------------------------------------------------------------------------

# make test builds the netlist first; a missing netlist fails here.
test netlist-lna-1 {the xschem netlist of the LNA carries every size} -body {
    ossa::sizes::netlist_differences [file join $root build netlist lna.spice] \
        [ossa::sizes::load [file join $root design lna sizes.tcl]]
} -result {}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

test netlist-case-1 {a netlist that agrees gives no difference} -body {
    differences agree
} -result {}

test netlist-case-2 {a width 10 nm off is found} -body {
    differences wide
} -result {{M1 w is 10.01, not 10.0}}

test netlist-case-3 {one capacitor instance too few is found} -body {
    differences count
} -result {{C1_2 is missing from the netlist}}

test netlist-case-4 {a device that the sizes lack is found} -body {
    differences extra
} -result {{M9 is in the netlist but not in the sizes}}

test netlist-case-5 {one finger too many is found} -body {
    differences fingers
} -result {{M1 ng is 3, not 2}}

test netlist-case-6 {an unknown model fails} -body {
    differences garbled
} -returnCodes error -match glob -result {*garbled.spice:3: no known model*}

test netlist-case-7 {a width in no SPICE unit fails} -body {
    differences unit
} -returnCodes error -result {sizes: '0.5q' is not a SPICE length}

test netlist-case-8 {a missing netlist fails} -body {
    differences no_such_case
} -returnCodes error -match glob -result {sizes: cannot read netlist *}

cleanupTests
