# ============================================================================
# squarelaw.test    Tests of the square-law cross-check
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1

set models [file join [ossa::kit::root] libs.tech ngspice models]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {$tolerance * 100}] % of $expected"
}

# ----------------------------------------------------------------------------
# Model cards of the kit
# ----------------------------------------------------------------------------

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The value of one parameter of a .model card, as the card writes it.
proc card_value {path model parameter} {
    set lines [split [read_file $path] \n]
    set start [lsearch -regexp $lines "^\\.model\\s+$model\\s"]
    if {$start < 0} {
        error "$path holds no card $model"
    }
    set text ""
    foreach line [lrange $lines $start+1 end] {
        if {[string index [string trimleft $line] 0] ne "+"} {
            break
        }
        append text " " [string range [string trimleft $line] 1 end]
    }
    set values [regexp -all -inline -nocase "(?:^|\\s)$parameter\\s*=\\s*('\[^'\]*'|\\S+)" $text]
    if {[llength $values] != 2} {
        error "$path card $model gives $parameter [expr {[llength $values] / 2}] times"
    }
    return [string trim [lindex $values 1] ']
}

# A corner factor set by .param in the mos_tt section of a corner library.
proc typical_factor {path name} {
    set text [read_file $path]
    if {![regexp -nocase {\n\.LIB mos_tt\s*\n(.*?)\n\.ENDL mos_tt} $text -> section]} {
        error "$path holds no section mos_tt"
    }
    if {![regexp -nocase -line "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $section -> value]} {
        error "$path mos_tt sets no $name"
    }
    return $value
}

# A card value at the typical corner, a number or a number times a factor.
proc typical_value {device parameter} {
    global models
    set card [ossa::squarelaw::card $device]
    set value [card_value [file join $models [dict get $card file]] [dict get $card model] $parameter]
    set library [file join $models [dict get [ossa::kit::device $device] library]]
    if {[string is double -strict $value]} {
        return $value
    }
    if {[regexp {^([-+0-9.eE]+)\*(\w+)$} $value -> number factor]} {
        return [expr {$number * [typical_factor $library $factor]}]
    }
    error "$device: $parameter = '$value' is neither a number nor a number times a factor"
}

test squarelaw-card-1 {UO and TOXO of each device agree with the kit's card at mos_tt} -body {
    set differences {}
    foreach device [ossa::kit::devices] {
        set card [ossa::squarelaw::card $device]
        foreach parameter {uo toxo} {
            set value [typical_value $device $parameter]
            if {$value != [dict get $card $parameter]} {
                lappend differences "$device $parameter: card $value, table [dict get $card $parameter]"
            }
        }
    }
    set differences
} -result {}

test squarelaw-card-2 {every device of the kit has a card} -body {
    lmap device [ossa::kit::devices] {dict get [ossa::squarelaw::card $device] model}
} -result {sg13g2_lv_nmos_psp sg13g2_lv_pmos_psp sg13g2_hv_nmos_psp sg13g2_hv_pmos_psp}

test squarelaw-card-3 {an unknown device fails} -body {
    ossa::squarelaw::card sg13_lv_nfet
} -returnCodes error -result {squarelaw: unknown device 'sg13_lv_nfet', known devices are sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos}

# Cox = 3.9 x 8.854e-12 / 2.2404e-9 = 3.45306e-11 / 2.2404e-9 = 1.54127e-2 F/m2
# mu Cox = 0.045582 x 1.54127e-2 = 7.0254e-4 A/V2
test squarelaw-constant-1 {mu Cox of sg13_lv_nmos against a hand calculation} -body {
    near [ossa::squarelaw::process_transconductance sg13_lv_nmos] 7.0254e-4 1e-4
} -result ok

# ----------------------------------------------------------------------------
# Aspect ratio
# ----------------------------------------------------------------------------

# W/L = 2 x 1e-3 / (7.0254e-4 x 0.2^2) = 2e-3 / 2.81016e-5 = 71.170
test squarelaw-aspect-1 {W/L of sg13_lv_nmos at 1 mA and 0.2 V overdrive against a hand calculation} -body {
    near [ossa::squarelaw::aspect sg13_lv_nmos 1e-3 0.2] 71.170 1e-4
} -result ok

# W/L = 2 x 1e-3 / (7.0254e-4 x 1e-12) = 2.8468e12
test squarelaw-aspect-2 {an overdrive just above zero passes} -body {
    near [ossa::squarelaw::aspect sg13_lv_nmos 1e-3 1e-6] 2.8468e12 1e-4
} -result ok

test squarelaw-aspect-3 {a zero overdrive fails} -body {
    ossa::squarelaw::aspect sg13_lv_nmos 1e-3 0
} -returnCodes error -result {squarelaw: overdrive 0 V is not positive}

test squarelaw-aspect-4 {a negative overdrive fails} -body {
    ossa::squarelaw::aspect sg13_lv_nmos 1e-3 -0.1
} -returnCodes error -result {squarelaw: overdrive -0.1 V is not positive}

test squarelaw-aspect-5 {an overdrive that squares to zero fails} -body {
    ossa::squarelaw::aspect sg13_lv_nmos 1e-3 1e-170
} -returnCodes error -result {squarelaw: W/L at 0.001 A and overdrive 1e-170 V is beyond the range of a double}

# W/L = 2 x 1e-12 / (7.0254e-4 x 0.2^2) = 2e-12 / 2.81016e-5 = 7.1170e-8
test squarelaw-aspect-6 {a current just above zero passes} -body {
    near [ossa::squarelaw::aspect sg13_lv_nmos 1e-12 0.2] 7.1170e-8 1e-4
} -result ok

test squarelaw-aspect-7 {a zero current fails} -body {
    ossa::squarelaw::aspect sg13_lv_nmos 0 0.2
} -returnCodes error -result {squarelaw: current 0 A is not positive}

test squarelaw-aspect-8 {a negative current fails} -body {
    ossa::squarelaw::aspect sg13_lv_nmos -1e-3 0.2
} -returnCodes error -result {squarelaw: current -1e-3 A is not positive}

test squarelaw-aspect-9 {a current with a unit suffix fails} -body {
    ossa::squarelaw::aspect sg13_lv_nmos 1m 0.2
} -returnCodes error -result {squarelaw: current '1m' is not a number}

test squarelaw-aspect-10 {a missing overdrive fails} -body {
    ossa::squarelaw::aspect sg13_lv_nmos 1e-3 {}
} -returnCodes error -result {squarelaw: overdrive '' is not a number}

test squarelaw-aspect-11 {a NaN overdrive fails} -body {
    ossa::squarelaw::aspect sg13_lv_nmos 1e-3 NaN
} -returnCodes error -result {squarelaw: overdrive 'NaN' is not a number}

test squarelaw-aspect-12 {an infinite current fails} -body {
    ossa::squarelaw::aspect sg13_lv_nmos Inf 0.2
} -returnCodes error -result {squarelaw: current 'Inf' is not a number}

test squarelaw-aspect-13 {an unknown device fails} -body {
    ossa::squarelaw::aspect nmos 1e-3 0.2
} -returnCodes error -match glob -result {squarelaw: unknown device 'nmos', known devices are *}

# ----------------------------------------------------------------------------
# Width
# ----------------------------------------------------------------------------

# W = 71.170 x 0.13 um = 9.2521 um
test squarelaw-width-1 {width of sg13_lv_nmos at 1 mA, 0.2 V and L = 0.13 um against a hand calculation} -body {
    near [ossa::squarelaw::width sg13_lv_nmos 1e-3 0.2 0.13] 9.2521 1e-4
} -result ok

# W = 71.170 x 1e-9 um = 7.1170e-8 um
test squarelaw-width-2 {a length just above zero passes} -body {
    near [ossa::squarelaw::width sg13_lv_nmos 1e-3 0.2 1e-9] 7.1170e-8 1e-4
} -result ok

test squarelaw-width-3 {a zero length fails} -body {
    ossa::squarelaw::width sg13_lv_nmos 1e-3 0.2 0
} -returnCodes error -result {squarelaw: length 0 um is not positive}

test squarelaw-width-4 {a length with a unit suffix fails} -body {
    ossa::squarelaw::width sg13_lv_nmos 1e-3 0.2 0.13u
} -returnCodes error -result {squarelaw: length '0.13u' is not a number}

# ----------------------------------------------------------------------------
# Cross-check
# ----------------------------------------------------------------------------

# Overdrive = 0.8 - 0.45 = 0.35 V, 0.35^2 = 0.1225
# W/L = 2e-3 / (7.0254e-4 x 0.1225) = 2e-3 / 8.6061e-5 = 23.239
# W = 23.239 x 0.13 = 3.0211 um, ratio = 3.0211 / 6 = 0.50352
test squarelaw-crosscheck-1 {cross-check of sg13_lv_nmos at 1 mA against a 6 um table width against a hand calculation} -body {
    set result [ossa::squarelaw::crosscheck sg13_lv_nmos 1e-3 0.8 0.45 0.13 6]
    list [lsort [dict keys $result]] \
         [near [dict get $result aspect] 23.239 1e-4] \
         [near [dict get $result width_um] 3.0211 1e-4] \
         [dict get $result table_width_um] \
         [near [dict get $result ratio] 0.50352 1e-4]
} -result {{aspect ratio table_width_um width_um} ok ok 6.0 ok}

# W/L = 2e-3 / (7.0254e-4 x 1e-12) = 2.8468e12
test squarelaw-crosscheck-2 {VGS just above the threshold passes} -body {
    set result [ossa::squarelaw::crosscheck sg13_lv_nmos 1e-3 0.5 0.499999 0.13 6]
    near [dict get $result aspect] 2.8468e12 1e-4
} -result ok

test squarelaw-crosscheck-3 {VGS at the threshold fails} -body {
    ossa::squarelaw::crosscheck sg13_lv_nmos 1e-3 0.45 0.45 0.13 6
} -returnCodes error -result {squarelaw: VGS 0.45 V is not above the threshold 0.45 V}

test squarelaw-crosscheck-4 {VGS below the threshold fails} -body {
    ossa::squarelaw::crosscheck sg13_lv_nmos 1e-3 0.4 0.45 0.13 6
} -returnCodes error -result {squarelaw: VGS 0.4 V is not above the threshold 0.45 V}

# ratio = 3.0211 / 1e-9 = 3.0211e9
test squarelaw-crosscheck-5 {a table width just above zero passes} -body {
    near [dict get [ossa::squarelaw::crosscheck sg13_lv_nmos 1e-3 0.8 0.45 0.13 1e-9] ratio] 3.0211e9 1e-4
} -result ok

test squarelaw-crosscheck-6 {a zero table width fails} -body {
    ossa::squarelaw::crosscheck sg13_lv_nmos 1e-3 0.8 0.45 0.13 0
} -returnCodes error -result {squarelaw: table width 0 um is not positive}

test squarelaw-crosscheck-7 {a garbled threshold fails} -body {
    ossa::squarelaw::crosscheck sg13_lv_nmos 1e-3 0.8 0.45V 0.13 6
} -returnCodes error -result {squarelaw: Vth '0.45V' is not a number}

test squarelaw-crosscheck-8 {a missing VGS fails} -body {
    ossa::squarelaw::crosscheck sg13_lv_nmos 1e-3 {} 0.45 0.13 6
} -returnCodes error -result {squarelaw: VGS '' is not a number}

test squarelaw-crosscheck-9 {an unknown device fails} -body {
    ossa::squarelaw::crosscheck sg13_lv_nmos_rf 1e-3 0.8 0.45 0.13 6
} -returnCodes error -match glob -result {squarelaw: unknown device 'sg13_lv_nmos_rf', known devices are *}

# ----------------------------------------------------------------------------
# Built tables
# ----------------------------------------------------------------------------

# The square law is expected to miss in this short-channel device, so only a
# finite, positive ratio is asserted.
test squarelaw-table-1 {cross-check of sg13_lv_nmos at L = 0.13 um, VGS 0.8 V, VDS 0.6 V, typical} -body {
    ossa::tables::forget
    set ::ossa::tables::folder [file join $root build tables]
    set point [ossa::tables::point sg13_lv_nmos typical 0.13 0.8 0.6]
    set table_width $::ossa::tables::width
    set current [expr {[dict get $point id_w] * $table_width}]
    set result [ossa::squarelaw::crosscheck sg13_lv_nmos $current 0.8 [dict get $point vth] 0.13 $table_width]
    set ratio [dict get $result ratio]
    expr {$ratio > 0 && $ratio < Inf}
} -result 1

cleanupTests
