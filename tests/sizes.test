# ============================================================================
# sizes.test    Reader and checks of the sizes files
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ossa sizes.tcl]
set cases [file join $root tests cases sizes]

proc case {name} {
    return [file join $::cases $name.tcl]
}

# ----------------------------------------------------------------------------
# The LNA sizes file
# ----------------------------------------------------------------------------

test sizes-lna-1 {the LNA sizes file loads and holds every device} -body {
    set sizes [ossa::sizes::load [file join $root design lna sizes.tcl]]
    lsort [dict keys $sizes]
} -result [lsort {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 R1 R2 RD RREF RB1 RB2 RB3 RB4 RB5
                  C1 C2 C3 C4 C5 C6 C7 C8}]

test sizes-lna-2 {device_size serves the schematic attributes} -body {
    ossa::sizes::use [file join $root design lna sizes.tcl]
    list [device_size M2 model] [device_size C7 count]
} -match glob -result {sg13_lv_nmos *}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

test sizes-limit-1 {a 0.3 um finger and a 75 x 75 um cmim pass} -body {
    dict size [ossa::sizes::load [case finger_edge]]
} -result 3

test sizes-limit-2 {a 0.29 um finger fails} -body {
    ossa::sizes::load [case finger_narrow]
} -returnCodes error -match glob -result {*M1 finger 0.290 um is under 0.3 um}

test sizes-limit-3 {a finger off the 10 nm grid fails} -body {
    ossa::sizes::load [case finger_grid]
} -returnCodes error -match glob -result {*no multiple of 10 nm}

test sizes-limit-4 {a cmim of 5625.75 um2 fails MIM.g} -body {
    ossa::sizes::load [case mim_over]
} -returnCodes error -match glob -result {*over the 5625.0 um2 of MIM.g}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test sizes-input-1 {a missing file fails} -body {
    ossa::sizes::load [case no_such_case]
} -returnCodes error -match glob -result {sizes: cannot read *}

test sizes-input-2 {a width that is no number fails} -body {
    ossa::sizes::load [case garbled]
} -returnCodes error -match glob -result {*w '1O.0' is not a number}

test sizes-input-3 {a truncated file fails} -body {
    ossa::sizes::load [case truncated]
} -returnCodes error -match glob -result {sizes: *truncated.tcl: *}

test sizes-input-4 {a file without the sizes variable fails} -body {
    ossa::sizes::load [case nosizes]
} -returnCodes error -match glob -result {*sets no variable 'sizes'}

test sizes-input-5 {a sizes file cannot run a program} -setup {
    set here [pwd]
    cd [makeDirectory sizes_unsafe]
} -body {
    list [catch {ossa::sizes::load [case unsafe]}] [file exists unsafe_ran]
} -cleanup {
    cd $here
    removeDirectory sizes_unsafe
} -result {1 0}

test sizes-input-6 {a device without a model fails} -body {
    ossa::sizes::check {M1 {w 1.0 l 0.13 ng 1}}
} -returnCodes error -match glob -result {*M1 has no model}

test sizes-input-7 {an unknown model fails} -body {
    ossa::sizes::check {M1 {model nokit_nmos w 1.0 l 0.13 ng 1}}
} -returnCodes error -match glob -result {*unknown model 'nokit_nmos'}

test sizes-input-8 {a missing key fails} -body {
    ossa::sizes::check {R1 {model rppd w 1.0 l 2.0}}
} -returnCodes error -match glob -result {*R1 has no 'b'}

test sizes-input-9 {an unknown key fails} -body {
    ossa::sizes::check {R1 {model rppd w 1.0 l 2.0 b 0 m 2}}
} -returnCodes error -match glob -result {*R1 has unknown key 'm'}

test sizes-input-10 {a fractional finger count fails} -body {
    ossa::sizes::check {M1 {model sg13_lv_nmos w 2.0 l 0.13 ng 2.5}}
} -returnCodes error -match glob -result {*ng '2.5' is not a whole count}

test sizes-input-11 {a zero capacitor count fails} -body {
    ossa::sizes::check {C1 {model cap_cmim w 10.0 l 10.0 count 0}}
} -returnCodes error -match glob -result {*count '0' is not a whole count}

test sizes-input-12 {an empty dictionary fails} -body {
    ossa::sizes::check {}
} -returnCodes error -match glob -result {*holds no device dictionary}

# ----------------------------------------------------------------------------
# Committed sizes against the sizer's
# ----------------------------------------------------------------------------

set committed [file join $root design lna sizes.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
    ossa-sizes-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# A copy of the committed sizes with one replacement
proc sizes_copy {name old new} {
    global committed scratch
    set channel [open $committed rb]
    set text [read $channel]
    close $channel
    if {$old ne "" && [string first $old $text] < 0} {
        error "sizes_copy: '$old' is not in $committed"
    }
    set path [file join $scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel [expr {$old eq "" ? $text : [string map [list $old $new] $text]}]
    close $channel
    return $path
}

test sizes-compare-1 {an equal copy has no difference} -body {
    ossa::sizes::first_difference $committed [sizes_copy same.tcl "" ""]
} -result {}

test sizes-compare-2 {one changed size names its line and both texts} -body {
    set path [sizes_copy changed.tcl "w  99.40" "w  99.41"]
    set line [lsearch [split [read [set channel [open $committed]]] \n] "*M1 *"]
    close $channel
    string equal [ossa::sizes::first_difference $committed $path] \
        "line [expr {$line + 1}]: $committed has '    M1    {model sg13_lv_pmos  w  99.40  l 0.13  ng 20}',\
 the sizer wrote '    M1    {model sg13_lv_pmos  w  99.41  l 0.13  ng 20}'"
} -result 1

test sizes-compare-3 {a sizer file with an extra last line is named at that line} -body {
    set path [sizes_copy longer.tcl "\n\}\n" "\n\}\n# extra\n"]
    ossa::sizes::first_difference $committed $path
} -match glob -result {line *: * has '', the sizer wrote '# extra'}

test sizes-compare-4 {a sizer file cut short is named at its end} -body {
    set path [sizes_copy shorter.tcl "\n\}\n" "\n"]
    ossa::sizes::first_difference $committed $path
} -match glob -result {line *: * has '\}', the sizer wrote ''}

test sizes-compare-5 {a missing file fails} -body {
    ossa::sizes::first_difference $committed [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {sizes: */absent.tcl: file not found}

test sizes-compare-6 {ossa check-sizes exits 1 on one changed size and names the line} -body {
    set path [sizes_copy command.tcl "ng 21" "ng 22"]
    set failed [catch {exec [info nameofexecutable] [file join $root bin ossa] check-sizes \
        --committed $committed --written $path 2>@1} output]
    list $failed [string match "*check-sizes: the committed sizes differ from the sizer's at line *ng 22*" $output]
} -result {1 1}

test sizes-compare-7 {ossa check-sizes passes on an equal copy} -body {
    exec [info nameofexecutable] [file join $root bin ossa] check-sizes \
        --committed $committed --written [sizes_copy same.tcl "" ""]
} -match glob -result {*agrees with the sizer}

file delete -force $scratch

cleanupTests
