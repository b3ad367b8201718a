# ============================================================================
# passives.test    Tests of the rppd and cap_cmim values
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1

set cases  [file join $here cases passives]
set models [file join [ossa::kit::root] libs.tech ngspice models]

# ----------------------------------------------------------------------------
# Scratch folders
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-passives-test-[pid]]
} else {
    set scratch [file join /tmp ossa-passives-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch
set ossa::passives::folder $scratch

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {$tolerance * 100}] % of $expected"
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Capacitance of a square cap_cmim at cap_typ, a hand calculation: 1.5 fF/um2 of area
# and 40 aF/um of perimeter from the model card cmim_core.
proc typical_mim {side} {
    return [expr {1.5e-15 * $side * $side + 40e-18 * 4 * $side}]
}

# Resistance of rppd 1 um wide at res_typ and 27 C, a hand calculation. The subcircuit
# widens w by 0.006 um and the model card's xw adds 0.006 um again, so weff
# is 1.012 um. Each end adds rz = 35e-6/w = 35 ohm.
proc typical_rppd {length} {
    return [expr {70.0 + 260.0 * $length / 1.012}]
}

# ----------------------------------------------------------------------------
# Kit sections
# ----------------------------------------------------------------------------

test passives-kit-1 {every corner names a section of the kit's corner files} -body {
    set missing {}
    foreach {file corners} [list cornerRES.lib $ossa::passives::resistor_corners \
                                 cornerCAP.lib $ossa::passives::capacitor_corners] {
        set text [read_file [file join $models $file]]
        foreach corner $corners {
            if {![regexp -nocase -line "^\\.lib\\s+$corner\\s*\$" $text]} {
                lappend missing "$file $corner"
            }
        }
    }
    set missing
} -result {}

test passives-kit-2 {res_bcs holds the low and res_wcs the high rppd sheet resistance} -body {
    set text [read_file [file join $models cornerRES.lib]]
    set sheets {}
    foreach corner {res_bcs res_typ res_wcs} {
        regexp -nocase "\\.lib $corner\\n(.*?)\\.endl" $text -> block
        regexp {rsh_rppd\s*=\s*([0-9.]+)} $block -> sheet
        lappend sheets $sheet
    }
    set sheets
} -result {234.0 260.0 286.0}

test passives-kit-3 {cap_bcs holds the low and cap_wcs the high MIM area capacitance} -body {
    set text [read_file [file join $models cornerCAP.lib]]
    set areas {}
    foreach corner {cap_bcs cap_typ cap_wcs} {
        regexp -nocase "\\.lib $corner\\n(.*?)\\.endl" $text -> block
        regexp {cap_carea\s*=\s*(\S+)} $block -> area
        lappend areas $area
    }
    set areas
} -result {0.9*1.5E-15 1.5E-15 1.1*1.5E-15}

# ----------------------------------------------------------------------------
# Straight line
# ----------------------------------------------------------------------------

# y = 10 + 2 x at x = 2, 10 and 40
test passives-line-1 {three points on a line give its intercept and slope} -body {
    ossa::passives::line {2 10 40} {14 30 90} test
} -result {10.0 2.0}

# The line gives 30 at x = 10, and 30 x 1.0011 = 30.033.
test passives-line-2 {a middle point 1.1e-3 above the line fails} -body {
    ossa::passives::line {2 10 40} {14 30.033 90} test
} -returnCodes error -match glob -result {passives: test: the middle point is 0.0011 off the line in relative terms, more than 1e-3}

test passives-line-3 {a middle point 1.1e-3 below the line fails} -body {
    ossa::passives::line {2 10 40} {14 29.967 90} test
} -returnCodes error -match glob -result {passives: test: the middle point is 0.0011 off the line*}

test passives-line-4 {middle points 0.9e-3 above and below the line pass} -body {
    list [ossa::passives::line {2 10 40} {14 30.027 90} test] \
         [ossa::passives::line {2 10 40} {14 29.973 90} test]
} -result {{10.0 2.0} {10.0 2.0}}

test passives-line-5 {a garbled value fails} -body {
    ossa::passives::line {2 10 40} {14 3o 90} test
} -returnCodes error -result {passives: test value '3o' is not a number}

test passives-line-6 {a missing point fails} -body {
    ossa::passives::line {2 40} {14 90} test
} -returnCodes error -result {passives: test: three points are needed, 2 were given}

test passives-line-7 {a value of nan fails} -body {
    ossa::passives::line {2 10 40} {14 nan 90} test
} -returnCodes error -result {passives: test value 'nan' is not a number}

# ----------------------------------------------------------------------------
# Resistor fit
# ----------------------------------------------------------------------------

test passives-fit-1 {a width that the deck did not hold fails} -body {
    set deck [ossa::passives::resistor_deck res_typ 27 {0.5 1.0}]
    ossa::passives::fit_resistor $deck {} 2.0 deck
} -returnCodes error -result {passives: deck holds no width 2.0 um, it holds 0.5, 1 um}

test passives-fit-2 {a result missing from the output fails} -body {
    set deck [ossa::passives::resistor_deck res_typ 27 {0.5 1.0}]
    ossa::passives::fit_resistor $deck {r_1_1 200.0 r_1_3 400.0} 0.5 deck
} -returnCodes error -result {passives: deck gave no result r_1_2}

# 10 + 2 x at 2, 10 and 40 um, then 0 and 1 ohm at 0 um
test passives-fit-3 {an end resistance above zero passes, one of zero fails} -body {
    set deck [ossa::passives::resistor_deck res_typ 27 {0.5 1.0}]
    list [ossa::passives::fit_resistor $deck {r_2_1 14 r_2_2 30 r_2_3 90} 1 deck] \
         [catch {ossa::passives::fit_resistor $deck {r_2_1 4 r_2_2 20 r_2_3 80} 1 deck} message] $message
} -result {{end 10.0 per_um 2.0} 1 {passives: deck, width 1 um: the end resistance 0 ohm is not positive}}

test passives-deck-1 {the deck holds each width at three lengths with its body at ground} -body {
    set deck [ossa::passives::resistor_deck res_wcs 85 {0.5 1.0}]
    set lines [split [dict get $deck text] \n]
    list [lsearch -inline $lines .lib*] [lsearch -inline $lines .temp*] \
         [llength [lsearch -all $lines x*rppd*]] [lsearch -inline $lines xr_2_3*]
} -result {{.lib cornerRES.lib res_wcs} {.temp 85} 6 {xr_2_3 nr_2_3 0 0 rppd w=1.0u l=40.0u m=1 b=0}}

# ----------------------------------------------------------------------------
# Resistor inputs
# ----------------------------------------------------------------------------

test passives-input-1 {an unknown resistor corner fails} -body {
    ossa::passives::resistor nocorner 27 1.0
} -returnCodes error -result {passives: unknown resistor corner 'nocorner', known corners are res_typ, res_bcs, res_wcs}

test passives-input-2 {a garbled temperature fails} -body {
    ossa::passives::resistor res_typ warm 1.0
} -returnCodes error -result {passives: temperature 'warm' is not a number}

test passives-input-3 {a garbled width fails} -body {
    ossa::passives::resistor res_typ 27 1.0u
} -returnCodes error -result {passives: width '1.0u' is not a number}

test passives-input-4 {a width of 0.49 um, below the rppd minimum, fails} -body {
    ossa::passives::resistor res_typ 27 0.49
} -returnCodes error -result {passives: width 0.49 um is below the rppd minimum of 0.5 um}

test passives-input-5 {a temperature of inf fails} -body {
    ossa::passives::resistor res_typ inf 1.0
} -returnCodes error -result {passives: temperature 'inf' is not a number}

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

# Ends 2 x 35e-6 / 1e-6 = 70 ohm, body 260 / 1.012 = 256.917 ohm/um
test passives-resistor-1 {rppd 1 um wide at res_typ and 27 C against the model card} -body {
    set fit [ossa::passives::resistor res_typ 27 1.0]
    list [near [dict get $fit end] 70.0 1e-3] [near [dict get $fit per_um] [expr {260.0 / 1.012}] 1e-3]
} -result {ok ok}

# 70 + 260 x 10 / 1.012 = 70 + 2569.17 = 2639.17 ohm
test passives-resistor-2 {R of rppd 1 by 10 um at res_typ and 27 C against a hand calculation} -body {
    near [ossa::passives::resistance res_typ 27 1.0 10] 2639.17 1e-3
} -result ok

# Ends 2 x 35e-6 / 0.5e-6 = 140 ohm, body 260 / 0.512 = 507.81 ohm/um
test passives-resistor-3 {rppd 0.5 um wide at res_typ and 27 C against the model card} -body {
    set fit [ossa::passives::resistor res_typ 27 0.5]
    list [near [dict get $fit end] 140.0 1e-3] [near [dict get $fit per_um] 507.81 1e-3]
} -result {ok ok}

# 58 K above the model's 27 C. Ends 70 x (1 - 950e-6 x 58) = 66.143 ohm,
# body 256.917 x (1 + 170e-6 x 58 + 0.4e-6 x 58 x 58) = 256.917 x 1.011206
# = 259.796 ohm/um.
test passives-resistor-4 {rppd 1 um wide at res_typ and 85 C with the model's temperature terms} -body {
    set fit [ossa::passives::resistor res_typ 85 1.0]
    list [near [dict get $fit end] 66.143 1e-3] [near [dict get $fit per_um] 259.796 1e-4]
} -result {ok ok}

# Bodies 234 x 10 / 1.012 = 2312.25 and 286 x 10 / 1.012 = 2826.09 ohm
test passives-resistor-5 {res_bcs below res_typ below res_wcs, res_wcs asked first} -body {
    ossa::passives::forget
    set high [ossa::passives::resistance res_wcs 27 1.0 10]
    set typical [ossa::passives::resistance res_typ 27 1.0 10]
    set low [ossa::passives::resistance res_bcs 27 1.0 10]
    list [near $low [expr {70 + 2312.25}] 1e-3] [near $high [expr {70 + 2826.09}] 1e-3] \
         [expr {$low < $typical && $typical < $high}]
} -result {ok ok 1}

test passives-resistor-6 {res_bcs below res_typ below res_wcs, res_bcs asked first} -body {
    ossa::passives::forget
    set low [ossa::passives::resistance res_bcs 27 1.0 10]
    set typical [ossa::passives::resistance res_typ 27 1.0 10]
    set high [ossa::passives::resistance res_wcs 27 1.0 10]
    list [near $low [expr {70 + 2312.25}] 1e-3] [near $high [expr {70 + 2826.09}] 1e-3] \
         [expr {$low < $typical && $typical < $high}]
} -result {ok ok 1}

test passives-resistor-7 {a second call takes the cached fit and runs nothing} -body {
    set first [ossa::passives::resistor res_typ 27 0.5]
    file delete -force [file join $scratch resistor_res_typ_27]
    set second [ossa::passives::resistor res_typ 27 0.5]
    list [expr {$first eq $second}] [file exists [file join $scratch resistor_res_typ_27]]
} -result {1 0}

# Ends 2 x 35e-6 / 2e-6 = 35 ohm, body 260 / 2.012 = 129.225 ohm/um
test passives-resistor-8 {a width not yet run is added to the deck of 0.5 and 1 um} -body {
    set fit [ossa::passives::resistor res_typ 27 2.0]
    set text [read_file [file join $scratch resistor_res_typ_27 resistor_res_typ_27.sp]]
    list [near [dict get $fit end] 35.0 1e-3] [near [dict get $fit per_um] 129.225 1e-3] \
         [regexp -all {rppd w=} $text] [lsort [dict keys $ossa::passives::resistors(res_typ,27)]]
} -result {ok ok 9 {0.5 1 2}}

test passives-resistor-9 {a deck that cannot run fails and caches nothing} -body {
    ossa::passives::forget
    set saved $ossa::ngspice::program
    set ossa::ngspice::program [file join $scratch no_ngspice]
    try {
        list [catch {ossa::passives::resistor res_typ 27 1.0} message] [string match ngspice:* $message] \
             [array size ossa::passives::resistors]
    } finally {
        set ossa::ngspice::program $saved
    }
} -result {1 1 0}

test passives-resistance-1 {a length of 0.49 um, below the rppd minimum, fails} -body {
    ossa::passives::resistance res_typ 27 1.0 0.49
} -returnCodes error -result {passives: length 0.49 um is below the rppd minimum of 0.5 um}

test passives-resistance-2 {a garbled length fails} -body {
    ossa::passives::resistance res_typ 27 1.0 ten
} -returnCodes error -result {passives: length 'ten' is not a number}

# ----------------------------------------------------------------------------
# Lengths
# ----------------------------------------------------------------------------

test passives-length-1 {2639.17 ohm at res_typ and 27 C is 10 um of rppd 1 um wide} -body {
    ossa::passives::length res_typ 27 1.0 2639.17
} -result 10.00

test passives-length-2 {lengths round to the 0.01 um grid} -body {
    list [ossa::passives::length res_typ 27 1.0 [typical_rppd 10.004]] \
         [ossa::passives::length res_typ 27 1.0 [typical_rppd 10.006]]
} -result {10.00 10.01}

test passives-length-3 {a length that rounds to 0.49 um fails, one of 0.50 um passes} -body {
    list [catch {ossa::passives::length res_typ 27 1.0 [typical_rppd 0.494]} message] $message \
         [ossa::passives::length res_typ 27 1.0 [typical_rppd 0.50]]
} -match glob -result {1 {passives: * ohm needs a length of 0.49 um, below the rppd minimum of 0.5 um} 0.50}

test passives-length-4 {a resistance of the end resistance fails} -body {
    ossa::passives::length res_typ 27 1.0 70.0
} -returnCodes error -result {passives: 70.0 ohm is not above the end resistance 70 ohm of rppd 1.0 um wide}

test passives-length-5 {a garbled resistance fails} -body {
    ossa::passives::length res_typ 27 1.0 2k
} -returnCodes error -result {passives: resistance '2k' is not a number}

test passives-length-6 {a negative resistance fails} -body {
    ossa::passives::length res_typ 27 1.0 -100
} -returnCodes error -result {passives: resistance -100 is not positive}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

test passives-capacitor-1 {cap_cmim at cap_typ against the model card} -body {
    set fit [ossa::passives::capacitor cap_typ]
    list [near [dict get $fit area] 1.5e-15 1e-3] [near [dict get $fit perimeter] 40e-18 1e-3]
} -result {ok ok}

# 1.5e-15 x 900 + 40e-18 x 120 = 1.35e-12 + 4.8e-15 = 1.3548e-12 F
test passives-capacitor-2 {C of a 30 um square at cap_typ against a hand calculation} -body {
    near [ossa::passives::capacitance cap_typ 30 30] 1.3548e-12 1e-3
} -result ok

# Area 0.9 x 1.5e-15 = 1.35e-15 and 1.1 x 1.5e-15 = 1.65e-15 F/um2. The
# model card's perimeter term of 40 aF/um does not follow the corner.
test passives-capacitor-3 {cap_bcs below cap_typ below cap_wcs, cap_wcs asked first} -body {
    ossa::passives::forget
    set high [ossa::passives::capacitor cap_wcs]
    set typical [ossa::passives::capacitor cap_typ]
    set low [ossa::passives::capacitor cap_bcs]
    list [near [dict get $low area] 1.35e-15 1e-3] [near [dict get $high area] 1.65e-15 1e-3] \
         [near [dict get $low perimeter] 40e-18 1e-3] [near [dict get $high perimeter] 40e-18 1e-3] \
         [expr {[dict get $low area] < [dict get $typical area] && [dict get $typical area] < [dict get $high area]}]
} -result {ok ok ok ok 1}

test passives-capacitor-4 {cap_bcs below cap_typ below cap_wcs, cap_bcs asked first} -body {
    ossa::passives::forget
    set low [ossa::passives::capacitor cap_bcs]
    set typical [ossa::passives::capacitor cap_typ]
    set high [ossa::passives::capacitor cap_wcs]
    list [near [dict get $low area] 1.35e-15 1e-3] [near [dict get $high area] 1.65e-15 1e-3] \
         [expr {[dict get $low area] < [dict get $typical area] && [dict get $typical area] < [dict get $high area]}]
} -result {ok ok 1}

test passives-capacitor-5 {an unknown capacitor corner fails} -body {
    ossa::passives::capacitor nocorner
} -returnCodes error -result {passives: unknown capacitor corner 'nocorner', known corners are cap_typ, cap_bcs, cap_wcs}

test passives-capacitor-6 {the deck reads C from an ac run at 1 MHz} -body {
    set lines [split [dict get [ossa::passives::capacitor_deck cap_wcs] text] \n]
    list [lsearch -inline $lines .lib*] [lsearch -inline $lines ac*] [lsearch -inline $lines xc_3*]
} -result {{.lib cornerCAP.lib cap_wcs} {ac lin 1 1e6 1e6} {xc_3 nc_3 0 cap_cmim w=70.0u l=70.0u m=1}}

test passives-capacitance-1 {a width of 1.13 um, below the cmim minimum, fails} -body {
    ossa::passives::capacitance cap_typ 1.13 30
} -returnCodes error -result {passives: width 1.13 um is below the cmim minimum of 1.14 um}

test passives-capacitance-2 {75 by 75.01 um fails the MIM area, 75 by 75 um passes} -body {
    list [catch {ossa::passives::capacitance cap_typ 75 75.01} message] $message \
         [near [ossa::passives::capacitance cap_typ 75 75] [typical_mim 75] 1e-3]
} -result {1 {passives: 75.0 by 75.01 um exceeds the MIM area of 5625.0 um2 per device} ok}

test passives-capacitance-3 {a garbled length fails} -body {
    ossa::passives::capacitance cap_typ 30 thirty
} -returnCodes error -result {passives: length 'thirty' is not a number}

# ----------------------------------------------------------------------------
# Sides
# ----------------------------------------------------------------------------

test passives-side-1 {1.3548 pF at cap_typ is a 30 um square} -body {
    ossa::passives::side cap_typ 1.3548e-12
} -result 30.0

test passives-side-2 {sides round to the 0.1 um grid} -body {
    list [ossa::passives::side cap_typ [typical_mim 30.04]] [ossa::passives::side cap_typ [typical_mim 30.06]]
} -result {30.0 30.1}

test passives-side-3 {a side that rounds to 75.1 um fails, one of 75.0 um passes} -body {
    list [catch {ossa::passives::side cap_typ [typical_mim 75.06]} message] $message \
         [ossa::passives::side cap_typ [typical_mim 74.96]]
} -match glob -result {1 {passives: * F needs a side of 75.1 um, above the 75 um of the MIM area per device} 75.0}

test passives-side-4 {a side that rounds to 1.1 um fails, one of 1.2 um passes} -body {
    list [catch {ossa::passives::side cap_typ [typical_mim 1.14]} message] $message \
         [ossa::passives::side cap_typ [typical_mim 1.16]]
} -match glob -result {1 {passives: * F needs a side of 1.1 um, below the cmim minimum of 1.14 um} 1.2}

test passives-side-5 {a garbled capacitance fails} -body {
    ossa::passives::side cap_typ 1pF
} -returnCodes error -result {passives: capacitance '1pF' is not a number}

test passives-side-6 {a capacitance of zero fails} -body {
    ossa::passives::side cap_typ 0
} -returnCodes error -result {passives: capacitance 0 is not positive}

# ----------------------------------------------------------------------------
# Metal5 plate
# ----------------------------------------------------------------------------

# 7.136 aF/um2 and 27.527 aF/um. A plate of 50 by 50 um holds
# 7.136 x 2500 + 27.527 x 200 = 17840 + 5505.4 = 23345.4 aF.
test passives-plate-1 {the kit's nominal Metal5 plate to substrate} -body {
    set plate [ossa::passives::plate]
    list [near [dict get $plate area] 7.136e-18 1e-6] [near [dict get $plate perimeter] 27.527e-18 1e-6] \
         [near [expr {[dict get $plate area] * 2500 + [dict get $plate perimeter] * 200}] 23345.4e-18 1e-3]
} -result {ok ok ok}

test passives-plate-2 {the nominal block is read when it comes before another variant} -body {
    set plate [ossa::passives::plate [file join $cases nominal_first.tech]]
    list [near [dict get $plate area] 7.136e-18 1e-6] [near [dict get $plate perimeter] 27.527e-18 1e-6]
} -result {ok ok}

test passives-plate-3 {the nominal block is read when it comes after another variant} -body {
    set plate [ossa::passives::plate [file join $cases nominal_last.tech]]
    list [near [dict get $plate area] 7.136e-18 1e-6] [near [dict get $plate perimeter] 27.527e-18 1e-6]
} -result {ok ok}

test passives-plate-4 {a missing file fails} -body {
    ossa::passives::plate [file join $cases none.tech]
} -returnCodes error -match glob -result {passives: */none.tech not found}

test passives-plate-5 {a perimeter line only in another variant fails} -body {
    ossa::passives::plate [file join $cases no_perimeter.tech]
} -returnCodes error -match glob -result {passives: */no_perimeter.tech has no defaultperimeter line for allm5 metal5 in variant ()}

test passives-plate-6 {a garbled area value fails} -body {
    ossa::passives::plate [file join $cases garbled_area.tech]
} -returnCodes error -match glob -result {passives: */garbled_area.tech line 9: defaultareacap of allm5 metal5 '7.1x6' is not a positive number}

test passives-plate-7 {a line with a fifth field fails} -body {
    ossa::passives::plate [file join $cases extra_field.tech]
} -returnCodes error -match glob -result {passives: */extra_field.tech line 10: 'defaultperimeter   allm5 metal5 27.527 0.021' is not*}

test passives-plate-8 {a file without 'units microns' fails} -body {
    ossa::passives::plate [file join $cases no_units.tech]
} -returnCodes error -match glob -result {passives: */no_units.tech has no 'units microns' line*}

test passives-plate-9 {a second area line for variant () fails} -body {
    ossa::passives::plate [file join $cases twice.tech]
} -returnCodes error -match glob -result {passives: */twice.tech line 14: a second defaultareacap line for allm5 metal5 in variant ()}

test passives-plate-10 {an empty file fails} -body {
    ossa::passives::plate [file join $cases empty.tech]
} -returnCodes error -match glob -result {passives: */empty.tech has no extract section}

file delete -force $scratch
cleanupTests
