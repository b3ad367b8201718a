# ============================================================================
# passives.tcl    Resistor and MIM capacitor values from the kit
# ============================================================================

namespace eval ossa::passives {
    namespace export resistor resistance length capacitor capacitance side plate forget

    # Library sections of cornerRES.lib and cornerCAP.lib. The bcs sections
    # hold the low values (rppd 234 ohm/sq, MIM 0.9 of nominal) and the wcs
    # sections the high ones (rppd 286 ohm/sq, MIM 1.1 of nominal).
    variable resistor_corners  {res_typ res_bcs res_wcs}
    variable capacitor_corners {cap_typ cap_bcs cap_wcs}

    # Devices of the two decks, in um
    variable widths   {0.5 1.0}
    variable lengths  {2.0 10.0 40.0}
    variable sides    {10.0 30.0 70.0}

    # Keep the drive of each resistor small, so that the deck reads the
    # small-signal resistance. The model's depletion term makes 1 V read
    # 1e-5 high and moves the fitted end resistance by 0.1 ohm.
    variable drive 0.01

    # Greatest relative distance of the middle device from the fitted line
    variable linearity 1e-3

    # Layout limits, in um and um2. The three minimums are rppd_minL,
    # rppd_minW and cmim_minLW of the kit's PCell parameters, and agree with
    # rules Rppd.e, Rppd.a and MIM.a of its DRC deck. Rule MIM.g allows
    # 5625 um2 per MIM device.
    variable minimum_length  0.5
    variable minimum_width   0.5
    variable minimum_side    1.14
    variable maximum_area    5625.0
    variable length_grid     0.01
    variable side_grid       0.1

    # The MIM model changes by 3.6e-6 per kelvin, under 0.03 % from -40 to
    # 85 C, so one run at its nominal 27 C serves every corner.
    variable capacitor_temperature 27
    variable frequency             1e6

    # Magic gives capacitances in aF/um2 and aF/um with 'units microns'.
    variable attofarad 1e-18

    # Runs go to build/runs/passives unless a test points elsewhere.
    variable folder [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] build runs passives]
    variable resistors
    variable capacitors
    array set resistors  {}
    array set capacitors {}
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# A finite number, or fail naming the input.
proc ossa::passives::number {name value} {
    if {![string is double -strict $value]
        || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]
        || [catch {expr {double($value)}} result]
        || abs($result) > 1e300} {
        error "passives: $name '$value' is not a number"
    }
    return $result
}

proc ossa::passives::positive {name value} {
    set result [number $name $value]
    if {$result <= 0} {
        error "passives: $name $value is not positive"
    }
    return $result
}

proc ossa::passives::check_corner {corner known kind} {
    if {$corner ni $known} {
        error "passives: unknown $kind corner '$corner', known corners are [join $known {, }]"
    }
    return $corner
}

proc ossa::passives::check_width {width} {
    variable minimum_width
    set width [positive width $width]
    if {$width < $minimum_width} {
        error "passives: width $width um is below the rppd minimum of $minimum_width um"
    }
    return $width
}

# Cache keys and folder names take numbers in one spelling, so that 1 and
# 1.0 name the same width.
proc ossa::passives::spelling {value} {
    return [format %g $value]
}

proc ossa::passives::forget {} {
    variable resistors
    variable capacitors
    array unset resistors
    array unset capacitors
    array set resistors  {}
    array set capacitors {}
}

# ----------------------------------------------------------------------------
# Straight line
# ----------------------------------------------------------------------------

# Intercept and slope of the line through the first and last of three
# points. The middle point must lie on it, or the model is not linear and
# the fit would mislead.
proc ossa::passives::line {abscissas values where} {
    variable linearity
    if {[llength $abscissas] != 3 || [llength $values] != 3} {
        error "passives: $where: three points are needed, [llength $values] were given"
    }
    lassign $abscissas x1 x2 x3
    lassign $values y1 y2 y3
    foreach value $values {
        positive "$where value" $value
    }

    set slope [expr {($y3 - $y1) / double($x3 - $x1)}]
    set intercept [expr {$y1 - $slope * $x1}]
    set expected [expr {$intercept + $slope * $x2}]
    set distance [expr {abs($y2 - $expected) / abs($y2)}]
    if {$distance > $linearity} {
        error "passives: $where: the middle point is [format %.3g $distance] off the line in relative terms, more than $linearity"
    }
    return [list $intercept $slope]
}

# ----------------------------------------------------------------------------
# Resistor deck
# ----------------------------------------------------------------------------

# One op deck of rppd devices, each with the drive across it and its body
# at ground. A result r_<width>_<length> names each device by its indices.
proc ossa::passives::resistor_deck {corner temperature width_list} {
    variable lengths
    variable drive

    set lines [list "* rppd resistance, section $corner at $temperature C"]
    lappend lines ".lib cornerRES.lib $corner"
    lappend lines ".temp $temperature"

    set devices [dict create]
    set names {}
    set width_index 0
    foreach width $width_list {
        incr width_index
        set length_index 0
        lappend lines ""
        lappend lines "* Width $width um"
        foreach length $lengths {
            incr length_index
            set name r_${width_index}_$length_index
            lappend lines [format "v%s n%s 0 %s" $name $name $drive]
            lappend lines [format "x%s n%s 0 0 rppd w=%su l=%su m=1 b=0" $name $name $width $length]
            dict set devices [spelling $width] $length $name
            lappend names $name
        }
    }

    lappend lines ""
    lappend lines ".control"
    lappend lines "op"
    foreach name $names {
        lappend lines "let $name = -$drive / i(v$name)"
    }
    lappend lines "echo \"$::ossa::ngspice::begin_marker\""
    lappend lines "print [join $names]"
    lappend lines "echo \"$::ossa::ngspice::end_marker\""
    lappend lines ".endc"
    lappend lines ".end"
    return [dict create text [join $lines \n] names $names devices $devices]
}

# End and per-um resistance of one width from the results of a deck.
proc ossa::passives::fit_resistor {deck results width where} {
    set key [spelling $width]
    if {![dict exists $deck devices $key]} {
        error "passives: $where holds no width $width um, it holds [join [dict keys [dict get $deck devices]] {, }] um"
    }
    set list_lengths {}
    set values {}
    dict for {length name} [dict get $deck devices $key] {
        if {![dict exists $results $name]} {
            error "passives: $where gave no result $name"
        }
        lappend list_lengths $length
        lappend values [dict get $results $name]
    }
    lassign [line $list_lengths $values "$where, width $width um"] end per_um
    if {$end <= 0} {
        error "passives: $where, width $width um: the end resistance [format %.4g $end] ohm is not positive"
    }
    return [dict create end $end per_um $per_um]
}

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

# End resistance in ohm and resistance per um of length of one rppd width.
# Each section and temperature runs once, and a width not yet run is added
# to the widths of the deck and the deck run again.
proc ossa::passives::resistor {corner temperature width} {
    variable resistor_corners
    variable widths
    variable resistors
    variable folder

    check_corner $corner $resistor_corners resistor
    set temperature [number temperature $temperature]
    set width [check_width $width]
    set key $corner,[spelling $temperature]
    if {[info exists resistors($key)] && [dict exists $resistors($key) [spelling $width]]} {
        return [dict get $resistors($key) [spelling $width]]
    }

    set width_list {}
    set held {}
    if {[info exists resistors($key)]} {
        set held [dict keys $resistors($key)]
    }
    foreach value [concat $widths $held [list $width]] {
        if {[spelling $value] ni $width_list} {
            lappend width_list [spelling $value]
        }
    }

    set name resistor_${corner}_[string map {- m . p} [spelling $temperature]]
    set deck [resistor_deck $corner [spelling $temperature] $width_list]
    set results [ossa::ngspice::run [file join $folder $name] $name [dict get $deck text] [dict get $deck names]]

    set fits [dict create]
    foreach value $width_list {
        dict set fits $value [fit_resistor $deck $results $value "the $corner deck at [spelling $temperature] C"]
    }
    set resistors($key) $fits
    return [dict get $fits [spelling $width]]
}

# Resistance in ohm of one rppd device.
proc ossa::passives::resistance {corner temperature width length} {
    variable minimum_length
    set length [positive length $length]
    if {$length < $minimum_length} {
        error "passives: length $length um is below the rppd minimum of $minimum_length um"
    }
    set fit [resistor $corner $temperature $width]
    return [expr {[dict get $fit end] + [dict get $fit per_um] * $length}]
}

# Length in um, on the layout grid, of the rppd device of a resistance.
proc ossa::passives::length {corner temperature width resistance} {
    variable minimum_length
    variable length_grid

    set resistance [positive resistance $resistance]
    set fit [resistor $corner $temperature $width]
    set end [dict get $fit end]
    if {$resistance <= $end} {
        error "passives: $resistance ohm is not above the end resistance [format %.4g $end] ohm of rppd $width um wide"
    }

    set length [grid [expr {($resistance - $end) / [dict get $fit per_um]}] $length_grid]
    if {$length < $minimum_length} {
        error "passives: $resistance ohm needs a length of $length um, below the rppd minimum of $minimum_length um"
    }
    return $length
}

# A value rounded to the nearest point of a grid, spelt without the
# binary remainder that a product of the grid leaves.
proc ossa::passives::grid {value step} {
    set places [expr {max(0, int(round(-log10($step))))}]
    return [format %.${places}f [expr {round($value / $step) * $step}]]
}

# ----------------------------------------------------------------------------
# Capacitor deck
# ----------------------------------------------------------------------------

# One ac deck of square cap_cmim devices, each driven by its own source.
# The 55 mohm in series with the capacitor moves the imaginary part of the
# current by a fraction of (2 pi f R C) squared, about 1e-13 at 1 MHz, so
# that the imaginary part over 2 pi f reads C.
proc ossa::passives::capacitor_deck {corner} {
    variable sides
    variable capacitor_temperature
    variable frequency

    set lines [list "* cap_cmim capacitance, section $corner"]
    lappend lines ".lib cornerCAP.lib $corner"
    lappend lines ".temp $capacitor_temperature"
    lappend lines ""

    set devices [dict create]
    set names {}
    set index 0
    foreach side $sides {
        incr index
        set name c_$index
        lappend lines [format "v%s n%s 0 dc 0 ac 1" $name $name]
        lappend lines [format "x%s n%s 0 cap_cmim w=%su l=%su m=1" $name $name $side $side]
        dict set devices $side $name
        lappend names $name
    }

    lappend lines ""
    lappend lines ".control"
    lappend lines "ac lin 1 $frequency $frequency"
    foreach name $names {
        lappend lines "let $name = imag(-i(v$name)) / (2 * pi * $frequency)"
    }
    lappend lines "echo \"$::ossa::ngspice::begin_marker\""
    lappend lines "print [join $names]"
    lappend lines "echo \"$::ossa::ngspice::end_marker\""
    lappend lines ".endc"
    lappend lines ".end"
    return [dict create text [join $lines \n] names $names devices $devices]
}

# Area and perimeter capacitance from the results of a deck. C over the side
# s is area x s + 4 x perimeter, a straight line in s.
proc ossa::passives::fit_capacitor {deck results where} {
    set list_sides {}
    set values {}
    dict for {side name} [dict get $deck devices] {
        if {![dict exists $results $name]} {
            error "passives: $where gave no result $name"
        }
        set value [positive "$where capacitance" [dict get $results $name]]
        lappend list_sides $side
        lappend values [expr {$value / $side}]
    }
    lassign [line $list_sides $values $where] intercept area
    if {$intercept < 0} {
        error "passives: $where: the perimeter capacitance [format %.4g [expr {$intercept / 4}]] F/um is negative"
    }
    return [dict create area $area perimeter [expr {$intercept / 4.0}]]
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# Area capacitance in F/um2 and perimeter capacitance in F/um of cap_cmim.
proc ossa::passives::capacitor {corner} {
    variable capacitor_corners
    variable capacitors
    variable folder

    check_corner $corner $capacitor_corners capacitor
    if {[info exists capacitors($corner)]} {
        return $capacitors($corner)
    }

    set name capacitor_$corner
    set deck [capacitor_deck $corner]
    set results [ossa::ngspice::run [file join $folder $name] $name [dict get $deck text] [dict get $deck names]]
    set capacitors($corner) [fit_capacitor $deck $results "the $corner deck"]
    return $capacitors($corner)
}

# Capacitance in F of one cap_cmim device of w by l um.
proc ossa::passives::capacitance {corner width length} {
    variable minimum_side
    variable maximum_area

    set width  [positive width $width]
    set length [positive length $length]
    foreach {name value} [list width $width length $length] {
        if {$value < $minimum_side} {
            error "passives: $name $value um is below the cmim minimum of $minimum_side um"
        }
    }
    if {$width * $length > $maximum_area} {
        error "passives: $width by $length um exceeds the MIM area of $maximum_area um2 per device"
    }

    set fit [capacitor $corner]
    return [expr {[dict get $fit area] * $width * $length + [dict get $fit perimeter] * 2.0 * ($width + $length)}]
}

# Side in um, on the layout grid, of the square cap_cmim of a capacitance.
# The rounded side is checked, because that is the side that is drawn.
proc ossa::passives::side {corner capacitance} {
    variable minimum_side
    variable maximum_area
    variable side_grid

    set capacitance [positive capacitance $capacitance]
    set fit [capacitor $corner]
    set area [dict get $fit area]
    set edge [expr {4.0 * [dict get $fit perimeter]}]

    # Root of area x s2 + edge x s = C
    set exact [expr {(-$edge + sqrt($edge * $edge + 4.0 * $area * $capacitance)) / (2.0 * $area)}]
    set side [grid $exact $side_grid]

    set maximum [expr {sqrt($maximum_area)}]
    if {$side > $maximum} {
        error "passives: [format %.4g $capacitance] F needs a side of $side um, above the [format %g $maximum] um of the MIM area per device"
    }
    if {$side < $minimum_side} {
        error "passives: [format %.4g $capacitance] F needs a side of $side um, below the cmim minimum of $minimum_side um"
    }
    return $side
}

# ----------------------------------------------------------------------------
# Metal5 plate
# ----------------------------------------------------------------------------

proc ossa::passives::extraction_file {} {
    return [file join [ossa::kit::root] libs.tech magic ihp-sg13g2-extract.tech]
}

# Area and perimeter capacitance of Metal5 to substrate, in F/um2 and F/um,
# from the nominal variant () of the kit's Magic extraction rules. A line
# counts for () when the variants statement above it names () or *.
proc ossa::passives::plate {{path ""}} {
    variable attofarad
    if {$path eq ""} {
        set path [extraction_file]
    }
    if {![file isfile $path]} {
        error "passives: $path not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set inside 0
    set nominal 1
    set units 0
    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        set keyword [lindex $fields 0]
        if {!$inside} {
            set inside [expr {$keyword eq "extract"}]
            continue
        }
        if {$keyword eq "end"} {
            break
        }
        if {$keyword eq "units" && [lindex $fields 1] eq "microns"} {
            set units 1
        }
        if {$keyword eq "variants"} {
            set names [split [join [lrange $fields 1 end] ""] ,]
            set nominal [expr {"()" in $names || "*" in $names}]
            continue
        }
        if {!$nominal || $keyword ni {defaultareacap defaultperimeter}
            || [lrange $fields 1 2] ne {allm5 metal5}} {
            continue
        }
        if {[llength $fields] != 4} {
            error "passives: $path line $number: '[string trim $line]' is not '$keyword allm5 metal5 value'"
        }
        if {[dict exists $found $keyword]} {
            error "passives: $path line $number: a second $keyword line for allm5 metal5 in variant ()"
        }
        set value [lindex $fields 3]
        if {[catch {positive "$keyword of allm5 metal5" $value} result]} {
            error "passives: $path line $number: $keyword of allm5 metal5 '$value' is not a positive number"
        }
        dict set found $keyword $result
    }

    if {!$inside} {
        error "passives: $path has no extract section"
    }
    if {!$units} {
        error "passives: $path has no 'units microns' line, so its capacitances are not in aF/um2 and aF/um"
    }
    foreach keyword {defaultareacap defaultperimeter} {
        if {![dict exists $found $keyword]} {
            error "passives: $path has no $keyword line for allm5 metal5 in variant ()"
        }
    }
    return [dict create area [expr {[dict get $found defaultareacap] * $attofarad}] \
                        perimeter [expr {[dict get $found defaultperimeter] * $attofarad}]]
}
