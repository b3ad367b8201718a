# ============================================================================
# kit.test    Tests of the kit paths, corners and libraries
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1

# ----------------------------------------------------------------------------
# Kit name and paths
# ----------------------------------------------------------------------------

test kit-name-1 {the machine's kit is accepted} -body {
    ossa::kit::check ihp-sg13g2
} -result ihp-sg13g2

test kit-name-2 {an unknown kit fails} -body {
    ossa::kit::check nokit
} -returnCodes error -result {kit: unknown kit 'nokit', only ihp-sg13g2 is supported}

test kit-name-3 {the command line refuses an unknown kit before it runs ngspice} -body {
    exec [info nameofexecutable] [file join $root bin ossa] tables --corner typical \
        --output [file join $root build tests nokit.tbl] --run [file join $root build tests nokit] --kit nokit
} -returnCodes error -match glob -result {*unknown kit 'nokit'*}

test kit-path-1 {the kit's .spiceinit is found under PDK_ROOT} -body {
    file tail [ossa::kit::spiceinit]
} -result .spiceinit

test kit-path-2 {an unset PDK_ROOT fails} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        ossa::kit::root
    } finally {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -result {kit: PDK_ROOT is not set}

test kit-path-3 {a PDK_ROOT without the kit fails} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $root tests cases]
    try {
        ossa::kit::root
    } finally {
        set env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {kit: */tests/cases/ihp-sg13g2 is not a folder}

test kit-path-4 {the copy of .spiceinit is the kit's own file} -body {
    set folder [file join $root build tests kit-copy]
    file delete -force $folder
    file mkdir $folder
    ossa::kit::copy_spiceinit $folder
    set channel [open [ossa::kit::spiceinit]]
    set original [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit]]
    set copy [read $channel]
    close $channel
    expr {$copy eq $original && [string match *psp103.osdi* $copy]}
} -result 1

test kit-environment-1 {child processes get PDK=ihp-sg13g2 and one thread} -body {
    set values [ossa::kit::environment]
    list [dict get $values PDK] [dict get $values OMP_NUM_THREADS]
} -result {ihp-sg13g2 1}

# ----------------------------------------------------------------------------
# Corners and libraries
# ----------------------------------------------------------------------------

test kit-corner-1 {the three corners of the specification} -body {
    ossa::kit::corners
} -result {typical slow_hot fast_cold}

test kit-corner-2 {an unknown corner fails} -body {
    ossa::kit::corner nocorner
} -returnCodes error -match glob -result {kit: unknown corner 'nocorner'*}

# The limits file is read here with a plain pattern for its corner entries.
test kit-corner-3 {the corners, their supplies and their resistor and capacitor corners agree with the locked limits of the LNA} -body {
    set channel [open [file join $root signoff lna.limits.toml]]
    set text [read $channel]
    close $channel
    set locked {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        regexp {name\s*=\s*"([^"]+)"} $block -> name
        regexp {process\s*=\s*"([^"]+)"} $block -> process
        set vdd none
        regexp {vdd\s*=\s*([0-9.]+)} $block -> vdd
        regexp {temp\s*=\s*(-?[0-9.]+)} $block -> temp
        set res typ
        set cap typ
        regexp {res\s*=\s*"([^"]+)"} $block -> res
        regexp {cap\s*=\s*"([^"]+)"} $block -> cap
        lappend locked $name $process $vdd $temp res_$res cap_$cap
    }
    set known {}
    foreach corner [ossa::kit::corners] {
        set entry [ossa::kit::corner $corner]
        lappend known $corner [dict get $entry process] [dict get $entry vdd] [dict get $entry temp] \
            [dict get $entry res] [dict get $entry cap]
    }
    expr {$known eq $locked ? "agree" : "kit $known, limits $locked"}
} -result agree

test kit-library-1 {lv and hv devices load both libraries at the typical section} -body {
    ossa::kit::library_lines typical {sg13_lv_nmos sg13_hv_pmos sg13_lv_pmos}
} -result ".lib cornerMOSlv.lib mos_tt\n.lib cornerMOShv.lib mos_tt"

test kit-library-2 {slow_hot takes mos_ss and fast_cold mos_ff} -body {
    list [ossa::kit::library_lines slow_hot sg13_hv_nmos] [ossa::kit::library_lines fast_cold sg13_lv_pmos]
} -result {{.lib cornerMOShv.lib mos_ss} {.lib cornerMOSlv.lib mos_ff}}

test kit-library-3 {every library section named exists in the kit's file} -body {
    set missing {}
    foreach corner [ossa::kit::corners] {
        foreach line [split [ossa::kit::library_lines $corner [ossa::kit::devices]] \n] {
            lassign $line command file section
            set channel [open [file join [ossa::kit::root] libs.tech ngspice models $file]]
            set text [read $channel]
            close $channel
            if {![regexp -nocase -line "^\\.lib\\s+$section\\s*\$" $text]} {
                lappend missing "$file $section"
            }
        }
    }
    set missing
} -result {}

test kit-device-1 {an unknown device fails} -body {
    ossa::kit::device nodevice
} -returnCodes error -match glob -result {kit: unknown device 'nodevice'*}

test kit-device-2 {the PSP instance inside a device subcircuit} -body {
    ossa::kit::inner XM1 sg13_hv_pmos
} -result {@n.xm1.nsg13_hv_pmos}

file delete -force [file join $root build tests]
cleanupTests
