# ============================================================================
# sizer.test    Printed sizer report against hand figures and ngspice
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1
source [file join $here bench.tcl]

# ----------------------------------------------------------------------------
# Scratch folder
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-sizer-test-[pid]]
} else {
    set scratch [file join /tmp ossa-sizer-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch
set ossa::passives::folder [file join $scratch passives]
set ossa::lna::folder [file join $scratch lna]

# ----------------------------------------------------------------------------
# One sizing run
# ----------------------------------------------------------------------------

# The sizer runs once, as make size runs it, on the tables that make test
# builds first. Every test reads what it printed and wrote.
set size_error [catch {
    exec [info nameofexecutable] [file join $root bin ossa] size lna \
        --output [file join $scratch sizes.tcl] --report [file join $scratch report.txt] \
        --run [file join $scratch run] 2>@1
} size_message]

proc report_text {} {
    if {$::size_error} {
        error "the sizer failed: $::size_message"
    }
    return [read_text [file join $::scratch report.txt]]
}

# Every matching report line, as a list of capture lists.
proc report_lines {pattern what} {
    set rows {}
    foreach line [split [report_text] \n] {
        set found [regexp -inline -- $pattern $line]
        if {[llength $found]} {
            lappend rows [lrange $found 1 end]
        }
    }
    if {![llength $rows]} {
        error "the report holds no line of $what"
    }
    return $rows
}

proc report_line {pattern what} {
    return [lindex [report_lines $pattern $what] 0]
}

proc written_sizes {} {
    if {$::size_error} {
        error "the sizer failed: $::size_message"
    }
    return [ossa::sizes::load [file join $::scratch sizes.tcl]]
}

set targets [ossa::lna::targets [file join $root design lna targets.tcl]]

# ----------------------------------------------------------------------------
# Kit values of the hand calculations
# ----------------------------------------------------------------------------

# cap_cmim is cmim_core with CJ = cap_carea per um2 and CJSW = 40 aF per um
# of perimeter. cap_bcs sets cap_carea to 0.9 x 1.5 fF/um2.
set mim_area_bcs      1.35e-15
set mim_perimeter     40e-18

# The Metal5 bottom plate to substrate in the kit's Magic extraction rules.
set plate_area        7.136e-18
set plate_perimeter   27.527e-18

proc mim_bcs {side count} {
    return [expr {$count * ($::mim_area_bcs * $side * $side + $::mim_perimeter * 4.0 * $side)}]
}

proc plate_of {side} {
    return [expr {$::plate_area * $side * $side + $::plate_perimeter * 4.0 * $side}]
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# ----------------------------------------------------------------------------
# Direct currents
# ----------------------------------------------------------------------------

set device_row {^  (M\d)\s+(sg13_lv_[np]mos)\s+([\d.]+)mA\s+([\d.]+)mA\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+(\d+)\s}
set drains_row {^  VBN ([\d.]+) V, drains D1 ([\d.]+) V, D2 ([\d.]+) V, D3 ([\d.]+) V,}

# The stage-1 stack at typical from the tables at the printed bias. M1 is
# a diode at VGS = VDS = 0.748 V, 39.779 uA/um x 99.40 um = 3.954 mA. M2
# has VGS 0.649 V and its drain at D1, 0.452 V, 37.114 uA/um x 106.68 um
# = 3.959 mA. Both have fingers within 0.1 um of the tables' 5 um. VGS is
# printed to 1 mV, which moves ID by at most 0.43 %, so the printed direct
# currents are held within 1 % and a factor of 2 or 1e6 is far outside.
test sizer-direct-current {the direct current of M1 and M2 against the tables at the printed bias} -body {
    lassign [report_line $drains_row "the drain voltages"] - drain1
    set rows {}
    foreach row [report_lines $device_row "the sized devices"] {
        lassign $row name model - direct vgs - - width
        dict set rows $name [list $model $direct $vgs $width]
    }
    lmap name {M1 M2} {
        lassign [dict get $rows $name] model direct vgs width
        set vds [expr {$name eq "M1" ? $vgs : $drain1}]
        set point [ossa::tables::bias $model typical [dict get $targets length] $vgs $vds]
        set hand [expr {$width * [dict get $point id_w] * 1e3}]
        list $name [format %.3f $hand] [within $direct $hand [expr {0.01 * $hand}]]
    }
} -result {{M1 3.954 ok} {M2 3.959 ok}}

# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

set current_row {^  (typical|slow_hot|fast_cold)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)$}

test sizer-runs {the sizer writes the committed sizes} -body {
    report_text
    expr {[read_text [file join $scratch sizes.tcl]] eq [read_text [file join $root design lna sizes.tcl]]}
} -result 1

# Each printed power is the supply times the printed currents, which are
# rounded to 1 uA, so the sum holds to 0.003 mA and the power to 0.01 mW.
test sizer-power-sum {the power at each corner is the supply times the sum of the printed currents} -body {
    set supply [dict get $targets supply]
    set apart {}
    set corners {}
    foreach row [report_lines $current_row "supply currents"] {
        lassign $row corner reference stage1 stage2 stage3 total power
        lappend corners $corner
        if {abs($reference + $stage1 + $stage2 + $stage3 - $total) > 0.003
            || abs($supply * ($reference + $stage1 + $stage2 + $stage3) - $power) > 0.01} {
            lappend apart $corner
        }
    }
    list $corners $apart
} -result {{typical slow_hot fast_cold} {}}

# At typical the trimmed widths carry the target currents within 0.5 %:
# 1.2 V x (0.24 + 3.95 + 1.40 + 1.65) mA = 1.2 x 7.24 = 8.688 mW.
test sizer-power-typical {the power at typical against the target currents} -body {
    set sum [expr {[dict get $targets mirror current] + [dict get $targets stage1 current]
                   + [dict get $targets stage2 current] + [dict get $targets stage3 current]}]
    set hand [expr {[dict get $targets supply] * $sum * 1e3}]
    lassign [lindex [report_lines $current_row "supply currents"] 0] corner - - - - - power
    list $corner [format %.3f $hand] [within $power $hand [expr {0.01 * $hand}]]
} -result {typical 8.688 ok}

test sizer-power-section-6 {the powers of section 6 are those of section 7} -body {
    set apart {}
    foreach row [report_lines $current_row "supply currents"] {
        lassign $row corner - - - - - power
        foreach view {schematic layout} {
            lassign [report_line "^  $corner\\s+$view\\s+(\[-\\d.\]+)\\s" "$corner $view figures"] printed
            if {$printed != $power} {
                lappend apart "$corner $view"
            }
        }
    }
    set apart
} -result {}

# ----------------------------------------------------------------------------
# High-pass corners
# ----------------------------------------------------------------------------

set divider_row {^  (C\d)\s+([\d.]+) um x (\d+), divider ([\d.]+) x ([\d.]+) fF, (RB\d) Rb Cc ([\d.]+)/([\d.]+)/([\d.]+) ns, (?:\(1 \+ A\) = ([\d.]+),)?\s*corner ([\d.]+) GHz$}
set drive_row {^  (C\d)\s+([\d.]+) um x (\d+), drives ([\d.]+) ohm, corner ([\d.]+) GHz$}

# C3 at cap bcs, 49.7 um square: 1.35e-15 x 2470.09 + 40e-18 x 198.8
# = 3.33462 pF + 7.952 fF = 3.34257 pF. With the printed 318.3 ohm the
# corner is 1 / (2 pi x 318.3 x 3.34257e-12) = 0.14959 GHz. C7, 50.9 um,
# holds 3.49759 + 0.00814 = 3.50574 pF and with 303.0 ohm gives 0.14983 GHz.
# The corner is printed to 1 MHz, so each is compared within 1.5 MHz.
test sizer-corner-drive {the C3 and C7 corners are 1 / (2 pi R C) of the printed R and side} -body {
    lmap row [report_lines $drive_row "the C3 and C7 corners"] {
        lassign $row capacitor side count ohm corner
        set hand [expr {1.0 / (2.0 * acos(-1.0) * $ohm * [mim_bcs $side $count]) * 1e-9}]
        list $capacitor [format %.4f $hand] [within $corner $hand 0.0015]
    }
} -result {{C3 0.1496 ok} {C7 0.1498 ok}}

# A gate capacitor's corner is (1 + A) / (2 pi Rb Cc) at the least of its
# three printed Rb Cc, which is fast_cold. C1: 1 / (2 pi x 4.73 ns) =
# 0.03365 GHz. C2: 5.83 / (2 pi x 4.71 ns) = 0.19700 GHz.
test sizer-corner-divider {each gate corner is (1 + A) / (2 pi Rb Cc) of the least printed Rb Cc} -body {
    set apart {}
    foreach row [report_lines $divider_row "the gate capacitors"] {
        lassign $row capacitor - - - - - typical slow_hot fast_cold factor corner
        if {$factor eq ""} {
            set factor 1.0
        }
        set least [expr {min($typical, $slow_hot, $fast_cold)}]
        set hand [expr {$factor / (2.0 * acos(-1.0) * $least * 1e-9) * 1e-9}]
        if {abs($corner - $hand) > 0.0005 + 0.002 * $hand} {
            lappend apart "$capacitor $corner against $hand"
        }
    }
    set apart
} -result {}

# C1 needs 8 x 400.5 fF = 3.2040 pF. A 48.7 um square at cap bcs holds
# 1.35e-15 x 2371.69 + 40e-18 x 194.8 = 3.20957 pF, a 48.6 um square
# 3.18865 + 0.00778 = 3.19642 pF, so 48.7 um is the least side on the
# 0.1 um grid. The load is printed to 0.1 fF, so the side is held to the
# load within half of that either way. C5 needs that at this sizing, whose
# printed 130.0 fF lies just below the load that the sizer used.
test sizer-divider-side {each gate capacitor is the least 0.1 um side that holds the divider times its load} -body {
    set apart {}
    foreach row [report_lines $divider_row "the gate capacitors"] {
        lassign $row capacitor side count divider load
        set least [expr {$divider * ($load - 0.05) * 1e-15}]
        set most [expr {$divider * ($load + 0.05) * 1e-15}]
        set smaller [expr {$side - 0.1}]
        if {[mim_bcs $side $count] < $least || [mim_bcs $smaller $count] >= $most} {
            lappend apart $capacitor
        }
    }
    set apart
} -result {}

# ----------------------------------------------------------------------------
# Rb Cc against ngspice
# ----------------------------------------------------------------------------

# Each Rb and each gate capacitor of the written sizes, alone in the kit's
# models at the corner's resistor and capacitor sections and temperature.
# The sizer takes Rb from straight lines fitted over three lengths and Cc
# from lines over three sides, so this run is a second route to Rb Cc.
proc rb_cc_deck {sizes corner pairs} {
    set entry [ossa::kit::corner $corner]
    set lines [list "* Rb Cc of the sized gate branches, $corner"]
    lappend lines ".lib cornerRES.lib [dict get $entry res]"
    lappend lines ".lib cornerCAP.lib [dict get $entry cap]"
    lappend lines ".temp [dict get $entry temp]"
    set prints {}
    set names {}
    foreach {capacitor resistor} $pairs {
        set rb [dict get $sizes $resistor]
        set cc [dict get $sizes $capacitor]
        set r [string tolower $resistor]
        set c [string tolower $capacitor]
        lappend lines "v$r n$r 0 dc 0 ac 1"
        lappend lines [format "x%s n%s 0 0 rppd w=%su l=%su m=1 b=0" $r $r [dict get $rb w] [dict get $rb l]]
        lappend lines "v$c n$c 0 dc 0 ac 1"
        lappend lines [format "x%s n%s 0 cap_cmim w=%su l=%su m=1" $c $c [dict get $cc w] [dict get $cc l]]
        lappend prints "let tau_$c = real(1 / -i(v$r)) * imag(-i(v$c)) / (2 * pi * 1e6) * [dict get $cc count]"
        lappend names tau_$c
    }
    lappend lines ".control" "ac lin 1 1e6 1e6" {*}$prints "echo \"$::ossa::ngspice::begin_marker\""
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines "echo \"$::ossa::ngspice::end_marker\"" ".endc" ".end"
    return [dict create text [join $lines \n] names $names]
}

# The products are printed to 10 ps, and the fitted lines hold within
# 0.1 %, so each is compared within 10 ps and 0.3 %. The typical,
# slow_hot and fast_cold figures lie 15 % and more apart, so a swapped
# corner or a factor of 2 is far outside.
test sizer-rb-cc {each printed Rb Cc at each corner against ngspice} -body {
    set sizes [written_sizes]
    set rows [report_lines $divider_row "the gate capacitors"]
    set pairs {}
    foreach row $rows {
        lappend pairs [lindex $row 0] [lindex $row 5]
    }
    set apart {}
    set index 6
    foreach corner {typical slow_hot fast_cold} {
        set deck [rb_cc_deck $sizes $corner $pairs]
        set values [ossa::ngspice::run [file join $::scratch rb_cc $corner] rb_cc [dict get $deck text] \
            [dict get $deck names] -seed 1]
        foreach row $rows {
            set capacitor [lindex $row 0]
            set printed [lindex $row $index]
            set simulated [expr {[dict get $values tau_[string tolower $capacitor]] * 1e9}]
            if {abs($printed - $simulated) > 0.01 + 0.003 * $simulated} {
                lappend apart "$capacitor $corner [format %.3f $simulated]"
            }
        }
        incr index
    }
    list [llength $rows] $apart
} -result {5 {}}

# ----------------------------------------------------------------------------
# Gate-node capacitance
# ----------------------------------------------------------------------------

set gate_row {^  (GN1|GP1|GN2|GP2|G5)\s+(M\d)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)$}
set drain_row {^  (D\d)\s+plates and wiring ([\d.]+) fF$}

# The capacitor whose Metal5 plate lies on each node.
set plate_capacitors {GN1 C1  GP1 C2  GN2 C4  GP2 C5  G5 C6  D1 C3  D3 C7}

# Each column is printed to 0.1 fF, so a row of five sums within 0.3 fF.
test sizer-gate-sum {gate, overlap, Miller, plate and wiring sum to each node's total} -body {
    set apart {}
    foreach row [report_lines $gate_row "gate-node capacitance"] {
        lassign $row node device gate overlap miller plate wiring total
        if {abs($gate + $overlap + $miller + $plate + $wiring - $total) > 0.3} {
            lappend apart $node
        }
    }
    set apart
} -result {}

# GN1 holds the plate of C1, 49.9 um square: 7.136e-18 x 2490.01 +
# 27.527e-18 x 199.6 = 17.769 + 5.494 = 23.26 fF, and 22.6 fF of wiring.
test sizer-gate-plate {the plate and wiring of each gate node against a hand calculation} -body {
    set sizes [written_sizes]
    set apart {}
    foreach row [report_lines $gate_row "gate-node capacitance"] {
        lassign $row node device - - - plate wiring
        set capacitor [dict get $plate_capacitors $node]
        set hand [expr {[dict get $sizes $capacitor count] * [plate_of [dict get $sizes $capacitor w]] * 1e15}]
        if {abs($plate - $hand) > 0.06
            || abs($wiring - [dict get $targets wiring $node] * 1e15) > 0.06} {
            lappend apart $node
        }
    }
    set apart
} -result {}

# D1 holds the plate of C3, 49.7 um square: 17.627 + 5.472 = 23.10 fF, and
# 54.7 fF of wiring, 77.8 fF in all. D2 holds no plate, and D3 the plate
# of C7, 25.19 fF, beside 20.6 fF of wiring.
test sizer-drain-plate {the plates and wiring of each drain node against a hand calculation} -body {
    set sizes [written_sizes]
    lmap row [report_lines $drain_row "drain-node capacitance"] {
        lassign $row node printed
        set hand [expr {[dict get $targets wiring $node] * 1e15}]
        if {[dict exists $plate_capacitors $node]} {
            set capacitor [dict get $plate_capacitors $node]
            set hand [expr {$hand + [dict get $sizes $capacitor count] * [plate_of [dict get $sizes $capacitor w]] * 1e15}]
        }
        list $node [within $printed $hand 0.06]
    }
} -result {{D1 ok} {D2 ok} {D3 ok}}

# Both gates of a stage swing with its gain A, which the PMOS gate line of
# section 3 prints as (1 + A): 5.83 for stage 1 and 9.77 for stage 2. The
# Miller part of each gate is Cgd at the typical bias times A, so GN1
# holds Cgd of M2 times 4.83.
test sizer-gate-miller {the Miller part of each stack gate is Cgd times the printed gain} -body {
    set sizes [written_sizes]
    set point [ossa::lna::operating_point $sizes $targets typical]
    set gains {}
    foreach row [report_lines $divider_row "the gate capacitors"] {
        lassign $row capacitor - - - - - - - - factor
        if {$factor ne ""} {
            dict set gains $capacitor [expr {$factor - 1.0}]
        }
    }
    set apart {}
    foreach row [report_lines $gate_row "gate-node capacitance"] {
        lassign $row node device - - miller
        set stage [dict get {GN1 C2  GP1 C2  GN2 C5  GP2 C5  G5 {}} $node]
        if {$stage eq ""} {
            continue
        }
        set hand [expr {[dict get $point devices $device cgd] * [dict get $gains $stage] * 1e15}]
        if {abs($miller - $hand) > 0.05 + 0.002 * $hand} {
            lappend apart "$node [format %.1f $hand]"
        }
    }
    list [dict keys $gains] $apart
} -result {{C2 C5} {}}

# ----------------------------------------------------------------------------
# Break of the match
# ----------------------------------------------------------------------------

# The model at typical in the layout view, with R1 set to the printed
# break, must put the worst in-band S11 on the limit. The break is printed
# to 0.1 ohm, which moves S11 by far less than 0.02 dB, and 5 % less R1
# must meet the limit.
test sizer-r1-break {S11 at the printed break of R1 lies on the limit} -body {
    lassign [report_line {R1 at which S11 reaches (-?[\d.]+) dB: ([\d.]+) ohm at (\w+)$} "the break of R1"] \
        limit ohm corner
    set sizes [written_sizes]
    set point [ossa::lna::operating_point $sizes $targets $corner]
    set design [ossa::lna::design $sizes $targets $point layout]
    set figures {}
    foreach factor {1.0 0.95} {
        dict set design resistors R1 [expr {$ohm * $factor}]
        lappend figures [dict get [ossa::lna::band $design $targets] s11_max_db]
    }
    list $corner [within [lindex $figures 0] $limit 0.02] [expr {[lindex $figures 1] < $limit}]
} -result {typical ok 1}

file delete -force $scratch
cleanupTests
