# ============================================================================
# enable.test    Tests of the LNA enable circuit check
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1

set cases   [file join $here cases enable]
set netlist [file join $root build netlist lna.spice]
set targets [file join $root design lna targets.tcl]

# ----------------------------------------------------------------------------
# Scratch folders
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-enable-test-[pid]]
} else {
    set scratch [file join /tmp ossa-enable-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch

proc design_targets {} {
    return [ossa::lna::targets $::targets]
}

proc structure_of {case} {
    return [ossa::enable::structure [ossa::enable::read_netlist [file join $::cases $case.spice]]]
}

# ----------------------------------------------------------------------------
# Measured values
# ----------------------------------------------------------------------------

# Values of the schematic at typical, rounded, which meet every limit.
set passing {
    low {
        m7_a  3.6e-10  vbn_v 3.9e-7  gn1_v 5.4e-7  gn2_v 4.8e-7  g5_v 7.5e-7
        m2_a  4.7e-9   m4_a  1.7e-9  m5_a  1.9e-9  m6_a  8.2e-16 m8_a  5.6e-10
        supply_a 8.9e-9
    }
    high {
        enb_v 3.1e-7   m8_a  1.6e-11 m6_a  2.4e-4  supply_a 7.5e-3
    }
}

proc values {level args} {
    set values [dict get $::passing $level]
    foreach {quantity value} $args {
        dict set values $quantity $value
    }
    return $values
}

# Quantities of one level that miss their limits.
proc missed {level values} {
    set names {}
    foreach row [ossa::enable::findings $level $values] {
        if {![dict get $row met]} {
            lappend names [dict get $row quantity]
        }
    }
    return $names
}

# Operating points of two corners, typical and slow_hot, with one quantity
# changed at each.
proc two_corners {level quantity first second} {
    set points {}
    foreach corner {typical slow_hot} value [list $first $second] {
        foreach each {low high} {
            dict set points $corner $each [values $each]
        }
        dict set points $corner $level $quantity $value
    }
    return $points
}

proc worst_of {points level quantity} {
    foreach row [ossa::enable::worst $points] {
        if {[dict get $row level] eq $level && [dict get $row quantity] eq $quantity} {
            return [list [dict get $row value] [dict get $row corner]]
        }
    }
    error "no worst row of $quantity at EN $level"
}

# ----------------------------------------------------------------------------
# The LNA schematic
# ----------------------------------------------------------------------------

# make test builds the netlist first; a missing netlist fails here.
test enable-schematic {the LNA schematic meets every limit at every corner and EN level} -body {
    set result [ossa::enable::check $netlist [file join $scratch schematic] [design_targets]]
    set levels {}
    dict for {corner by_level} [dict get $result points] {
        lappend levels $corner [dict keys $by_level]
    }
    list $levels [ossa::enable::misses $result]
} -result {{typical {low high} slow_hot {low high} fast_cold {low high}} {}}

test enable-schematic-structure {the enable circuit of the LNA schematic} -body {
    set structure [ossa::enable::structure [ossa::enable::read_netlist $netlist]]
    list [dict get $structure switches] [lsort [dict get $structure driven]] [dict get $structure misses]
} -result {{M7 M8 M9 M10} {ENB NREF VBN} {}}

# ----------------------------------------------------------------------------
# Limits at each level
# ----------------------------------------------------------------------------

test enable-limit-passing {the values of the schematic at typical meet every limit} -body {
    list [missed low [values low]] [missed high [values high]]
} -result {{} {}}

# A shorted M7 has its drain on its source, so it carries nothing itself.
# The reference current then flows through RREF into the pull-down M8,
# 1.375 mA in the operating point of the patched extraction at typical.
test enable-limit-shorted-switch {a shorted reference switch misses on the pull-down current with EN low} -body {
    missed low [values low m7_a 0.0 m8_a 1.375e-3]
} -result m8_a

# Each limit with a value 0.1 % inside it and 0.1 % past it.
foreach {level quantity bound name} $ossa::enable::checks {
    set limit [set ossa::enable::$name]
    if {$bound eq "max"} {
        set inside [expr {$limit * 0.999}]
        set past   [expr {$limit * 1.001}]
    } else {
        set inside [expr {$limit * 1.001}]
        set past   [expr {$limit * 0.999}]
    }
    test enable-limit-$level-$quantity "$quantity with EN $level just inside and just past $name" -body {
        list [missed $level [values $level $quantity $inside]] \
             [missed $level [values $level $quantity $past]]
    } -result [list {} $quantity]
}

test enable-limit-equal {a value at its limit meets it} -body {
    list [missed low [values low m7_a $ossa::enable::switch_off_a]] \
         [missed high [values high m6_a $ossa::enable::mirror_floor_a]]
} -result {{} {}}

test enable-limit-dead {a dead mirror with EN high misses its floor} -body {
    missed high [values high m6_a 1e-12]
} -result {m6_a}

test enable-limit-missing {a missing value fails} -body {
    missed low [dict remove [values low] gn2_v]
} -returnCodes error -result {enable: EN low: no value of gn2_v}

test enable-limit-garbled {a value that is no number fails} -body {
    missed high [values high enb_v 3.1e-7x]
} -returnCodes error -result {enable: EN high: enb_v '3.1e-7x' is not a finite number}

test enable-limit-level {an unknown EN level fails} -body {
    missed middle [values low]
} -returnCodes error -result {enable: unknown EN level 'middle', known levels are low, high}

# ----------------------------------------------------------------------------
# Worst over the corners
# ----------------------------------------------------------------------------

test enable-worst-current {the greatest current with EN low in either order} -body {
    list [worst_of [two_corners low m7_a 2e-7 5e-7] low m7_a] \
         [worst_of [two_corners low m7_a 5e-7 2e-7] low m7_a]
} -result {{5e-7 slow_hot} {5e-7 typical}}

test enable-worst-voltage {the greatest bias line voltage with EN low in either order} -body {
    list [worst_of [two_corners low g5_v 2e-3 4e-3] low g5_v] \
         [worst_of [two_corners low g5_v 4e-3 2e-3] low g5_v]
} -result {{4e-3 slow_hot} {4e-3 typical}}

test enable-worst-floor {the least mirror current with EN high in either order} -body {
    list [worst_of [two_corners high m6_a 2.1e-4 2.7e-4] high m6_a] \
         [worst_of [two_corners high m6_a 2.7e-4 2.1e-4] high m6_a]
} -result {{2.1e-4 typical} {2.1e-4 slow_hot}}

test enable-worst-leakage {the greatest mirror leakage with EN low in either order} -body {
    list [worst_of [two_corners low m6_a 3e-9 1e-9] low m6_a] \
         [worst_of [two_corners low m6_a 1e-9 3e-9] low m6_a]
} -result {{3e-9 typical} {3e-9 slow_hot}}

test enable-worst-missing-level {a corner without an EN level fails} -body {
    set points [two_corners low m7_a 2e-7 5e-7]
    dict unset points slow_hot high
    ossa::enable::worst $points
} -returnCodes error -result {enable: slow_hot: no operating point with EN high}

# ----------------------------------------------------------------------------
# Misses and table
# ----------------------------------------------------------------------------

proc result_of {points} {
    return [dict create netlist case.spice points $points \
        structure [dict create switches {} driven {} members {} misses {}]]
}

test enable-misses-line {a miss names its corner, level, quantity, value and limit} -body {
    ossa::enable::misses [result_of [two_corners low m7_a 3.6e-10 5e-4]]
} -result {{slow_hot EN low: m7_a 5.000e-04 A, limit at most 1.000e-06 A}}

test enable-misses-floor {a miss of a floor states it as a least value} -body {
    ossa::enable::misses [result_of [two_corners high m6_a 2e-5 2.4e-4]]
} -result {{typical EN high: m6_a 2.000e-05 A, limit at least 1.000e-04 A}}

test enable-misses-structure {a structure miss stands first} -body {
    set result [result_of [two_corners high m6_a 2e-5 2.4e-4]]
    dict set result structure misses {{M8 drain is the signal net GN1}}
    ossa::enable::misses $result
} -result {{structure: M8 drain is the signal net GN1} {typical EN high: m6_a 2.000e-05 A, limit at least 1.000e-04 A}}

test enable-table-miss {the table marks the missed row and its worst row} -body {
    set lines [ossa::enable::table [result_of [two_corners low m4_a 1.7e-9 3e-6]]]
    lsearch -all -inline -regexp $lines {\mmiss$}
} -result {{  slow_hot   low   m4_a        3.000e-06 A  at most    1.000e-06 A  miss} {  low   m4_a        3.000e-06 A  slow_hot   at most    1.000e-06 A  miss}}

# ----------------------------------------------------------------------------
# Structure cases
# ----------------------------------------------------------------------------

test enable-case-real {the real case holds the devices of the built netlist} -body {
    set case [dict get [ossa::enable::read_netlist [file join $cases real.spice]] devices]
    set built [dict get [ossa::enable::read_netlist $netlist] devices]
    set differences {}
    foreach name [lsort -unique [concat [dict keys $case] [dict keys $built]]] {
        if {![dict exists $case $name] || ![dict exists $built $name]
                || [dict remove [dict get $case $name] line] ne [dict remove [dict get $built $name] line]} {
            lappend differences $name
        }
    }
    set differences
} -result {}

test enable-case-real-passes {the real topology passes} -body {
    set structure [structure_of real]
    list [dict get $structure members] [dict get $structure misses]
} -result {{M7 M8 M9 M10 RB1 RB3 RB5 RREF M6 C8} {}}

test enable-case-switch-on-gate {a pull-down whose drain is a signal net fails and names it} -body {
    lindex [dict get [structure_of switch_on_gate] misses] 0
} -result {M8 drain is the signal net GN1}

test enable-case-bias-on-drain {a bias resistor from VBN to a drain fails} -body {
    dict get [structure_of bias_on_drain] misses
} -result {{RB3 end is the signal net D1}}

test enable-case-stack-switch {a switch in the source of a stack fails} -body {
    dict get [structure_of stack_switch] misses
} -result {{M2 drain is the signal net D1} {M2 gate is the signal net GN1}}

test enable-case-no-enable {a netlist with no device on EN fails} -body {
    dict get [structure_of no_enable] misses
} -result {{no device of the subcircuit lna has EN on a terminal}}

test enable-case-missing {a missing netlist fails} -body {
    ossa::enable::read_netlist [file join $cases no_such_case.spice]
} -returnCodes error -match glob -result {enable: */no_such_case.spice: file not found}

test enable-case-garbled {a garbled line fails, naming the file and line} -body {
    structure_of garbled
} -returnCodes error -match glob -result {enable: */garbled.spice line 27: 3 nets where sg13_lv_nmos has 4 in 'XM8 VBN ENB VSS sg13_lv_nmos *'}

test enable-case-no-subcircuit {a netlist without the subcircuit lna fails} -body {
    structure_of no_subcircuit
} -returnCodes error -match glob -result {enable: */no_subcircuit.spice: no subcircuit lna}

test enable-case-no-ends {a subcircuit without .ends fails} -body {
    structure_of no_ends
} -returnCodes error -match glob -result {enable: */no_ends.spice: the subcircuit lna has no .ends}

test enable-check-missing {the whole check of a missing netlist fails before any run} -body {
    ossa::enable::check [file join $cases no_such_case.spice] [file join $scratch missing] [design_targets]
} -returnCodes error -match glob -result {enable: */no_such_case.spice: file not found}

# ----------------------------------------------------------------------------
# Corner, kit and level
# ----------------------------------------------------------------------------

test enable-corner-unknown {an unknown corner fails} -body {
    ossa::enable::operating_point $netlist [file join $scratch corner] nocorner low [design_targets]
} -returnCodes error -match glob -result {kit: unknown corner 'nocorner'*}

test enable-kit-unknown {an unknown kit fails} -body {
    ossa::enable::check $netlist [file join $scratch kit] [design_targets] nokit
} -returnCodes error -match glob -result {kit: unknown kit 'nokit'*}

test enable-kit-unknown-point {an unknown kit fails at one operating point} -body {
    ossa::enable::operating_point $netlist [file join $scratch kit] typical low [design_targets] nokit
} -returnCodes error -match glob -result {kit: unknown kit 'nokit'*}

test enable-level-unknown {an unknown EN level fails at one operating point} -body {
    ossa::enable::operating_point $netlist [file join $scratch level] typical middle [design_targets]
} -returnCodes error -result {enable: unknown EN level 'middle', known levels are low, high}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

set ossa [file join $root bin ossa]

test enable-command-pass {ossa enable prints the table of the schematic and exits zero} -body {
    set output [exec [info nameofexecutable] $ossa enable --netlist $netlist \
        --run [file join $scratch command] --targets $targets 2>@1]
    set lines [split $output \n]
    list [lindex $lines 2] [llength [lsearch -all -regexp $lines {\mpass$}]] \
        [llength [lsearch -all -regexp $lines {\mmiss$}]]
} -result {{  No terminal of the enable circuit is a signal net.} 52 0}

test enable-command-miss {ossa enable exits non-zero and prints each miss} -body {
    set failed [catch {exec [info nameofexecutable] $ossa enable --netlist [file join $cases no_enable.spice] \
        --run [file join $scratch command_miss] --targets $targets 2>@1} output]
    set lines {}
    foreach line [lsearch -all -inline -regexp [split $output \n] {^(miss|ossa):}] {
        lappend lines [regsub { \S+ [VA], limit .*$} $line {}]
    }
    list $failed $lines
} -result {1 {{miss: structure: no device of the subcircuit lna has EN on a terminal} {miss: typical EN high: enb_v} {miss: typical EN high: m6_a} {miss: slow_hot EN high: enb_v} {miss: slow_hot EN high: m6_a} {miss: fast_cold EN high: enb_v} {miss: fast_cold EN high: m6_a} {ossa: enable: 7 misses}}}

test enable-command-usage {ossa enable without a run folder fails} -body {
    exec [info nameofexecutable] $ossa enable --netlist $netlist
} -returnCodes error -match glob -result {ossa: usage: ossa enable --netlist FILE --run FOLDER*}

test enable-command-kit {ossa enable with an unknown kit fails} -body {
    exec [info nameofexecutable] $ossa enable --netlist $netlist --run [file join $scratch command_kit] --kit nokit
} -returnCodes error -match glob -result {ossa: kit: unknown kit 'nokit'*}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
