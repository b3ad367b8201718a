# ============================================================================
# sizes.tcl    Reader and checks of a block's sizes file
# ============================================================================

namespace eval ossa::sizes {
    namespace export load check device

    # Keys that every model kind must carry, in um or counts.
    variable keys
    array set keys {
        sg13_lv_nmos  {w l ng}
        sg13_lv_pmos  {w l ng}
        sg13_hv_nmos  {w l ng}
        sg13_hv_pmos  {w l ng}
        rppd          {w l b}
        rsil          {w l b}
        rhigh         {w l b}
        cap_cmim      {w l count}
    }

    # Rule MIM.g of the kit's full deck, per cap_cmim device.
    variable mim_area_max 5625.0

    # Narrowest MOS finger that the PCell draws with contacts.
    variable finger_min 0.3
}

# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

# Evaluate the file in a safe interpreter, so that a sizes file can only set
# variables, and return its dictionary of devices.
proc ossa::sizes::load {path} {
    if {![file readable $path]} {
        error "sizes: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {[catch {safe_value $text sizes "sizes: $path"} sizes]} {
        error "sizes: $path: $sizes"
    }
    check $sizes $path
    return $sizes
}

# Value of one variable that a script sets in a safe interpreter.
proc ossa::sizes::safe_value {text name where} {
    set child [interp create -safe]
    try {
        $child eval $text
        if {![$child eval [list info exists $name]]} {
            error "$where sets no variable '$name'"
        }
        return [$child eval [list set $name]]
    } finally {
        interp delete $child
    }
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

proc ossa::sizes::check {sizes {where sizes}} {
    variable keys
    variable mim_area_max
    variable finger_min

    if {[catch {dict size $sizes} count] || $count == 0} {
        error "sizes: $where holds no device dictionary"
    }
    dict for {name device} $sizes {
        if {[catch {dict get $device model} model]} {
            error "sizes: $where: $name has no model"
        }
        if {![info exists keys($model)]} {
            error "sizes: $where: $name has unknown model '$model'"
        }
        foreach key $keys($model) {
            if {![dict exists $device $key]} {
                error "sizes: $where: $name has no '$key'"
            }
            set value [dict get $device $key]
            if {![string is double -strict $value]} {
                error "sizes: $where: $name $key '$value' is not a number"
            }
        }
        foreach key [dict keys $device] {
            if {$key ne "model" && $key ni $keys($model)} {
                error "sizes: $where: $name has unknown key '$key'"
            }
        }

        # Ranges per kind
        set w [dict get $device w]
        set l [dict get $device l]
        if {$w <= 0 || $l <= 0} {
            error "sizes: $where: $name needs w and l above zero"
        }
        switch -glob -- $model {
            sg13_* {
                set ng [dict get $device ng]
                if {![string is entier -strict $ng] || $ng < 1} {
                    error "sizes: $where: $name ng '$ng' is not a whole count"
                }
                set finger [expr {$w / $ng}]
                if {$finger < $finger_min} {
                    error "sizes: $where: $name finger [format %.3f $finger] um is under $finger_min um"
                }
                if {abs($finger * 100.0 - round($finger * 100.0)) > 1e-6} {
                    error "sizes: $where: $name finger [format %.4f $finger] um is no multiple of 10 nm"
                }
            }
            cap_cmim {
                set count [dict get $device count]
                if {![string is entier -strict $count] || $count < 1} {
                    error "sizes: $where: $name count '$count' is not a whole count"
                }
                if {$w * $l > $mim_area_max} {
                    error "sizes: $where: $name is [expr {$w * $l}] um2, over the $mim_area_max um2 of MIM.g"
                }
            }
            default {
                set bends [dict get $device b]
                if {![string is entier -strict $bends] || $bends < 0} {
                    error "sizes: $where: $name b '$bends' is not a whole count"
                }
            }
        }
    }
    return $sizes
}

# ----------------------------------------------------------------------------
# Use in xschem
# ----------------------------------------------------------------------------

# Load a sizes file for schematic attributes of the form
# tcleval([device_size M1 w]u).
proc ossa::sizes::use {path} {
    set ::ossa::sizes::current [load $path]
    proc ::device_size {name key} {
        return [dict get $::ossa::sizes::current $name $key]
    }
    return
}

# ----------------------------------------------------------------------------
# Agreement with a netlist
# ----------------------------------------------------------------------------

# Value of a SPICE number in um, such as 60.0u or 6e-05.
proc ossa::sizes::micro {text} {
    array set scale {f 1e-9 p 1e-6 n 1e-3 u 1.0 m 1e3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]
            && [string is double -strict $number]} {
        if {$suffix eq ""} {
            return [expr {$number * 1e6}]
        }
        return [expr {$number * $scale([string tolower $suffix])}]
    }
    error "sizes: '$text' is not a SPICE length"
}

# Compare the devices of one subcircuit with a sizes dictionary. A capacitor
# of count N appears as instances NAME_1 to NAME_N. Returns a list of
# differences, empty when the two agree.
proc ossa::sizes::netlist_differences {path sizes} {
    variable keys
    if {![file readable $path]} {
        error "sizes: cannot read netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Instances by name
    set found {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {![string match -nocase x* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set model ""
        set values {}
        foreach word [lrange $words 1 end] {
            if {[info exists keys($word)]} {
                set model $word
            } elseif {$model ne "" && [regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set values $key $value
            }
        }
        if {$model eq ""} {
            error "sizes: $path:$number: no known model in '$line'"
        }
        dict set found [string range [lindex $words 0] 1 end] [list $model $values]
    }

    # Device by device
    set differences {}
    dict for {name device} $sizes {
        set model [dict get $device model]
        set instances [list $name]
        if {$model eq "cap_cmim" && [dict get $device count] > 1} {
            set instances {}
            for {set index 1} {$index <= [dict get $device count]} {incr index} {
                lappend instances ${name}_$index
            }
        }
        foreach instance $instances {
            if {![dict exists $found $instance]} {
                lappend differences "$instance is missing from the netlist"
                continue
            }
            lassign [dict get $found $instance] seen values
            dict unset found $instance
            if {$seen ne $model} {
                lappend differences "$instance is $seen, not $model"
                continue
            }
            foreach key $keys($model) {
                if {$key eq "count"} {
                    continue
                }
                if {![dict exists $values $key]} {
                    lappend differences "$instance has no $key"
                    continue
                }
                set want [dict get $device $key]
                set have [dict get $values $key]
                if {$key in {w l}} {
                    set have [micro $have]
                }
                if {![string is double -strict $have]
                        || abs($have - $want) > 1e-6 * max(1.0, abs($want))} {
                    lappend differences "$instance $key is $have, not $want"
                }
            }
        }
    }
    foreach instance [dict keys $found] {
        lappend differences "$instance is in the netlist but not in the sizes"
    }
    return $differences
}

# ----------------------------------------------------------------------------
# Committed sizes against the sizer's
# ----------------------------------------------------------------------------

# The first line at which the committed sizes file and the one the sizer
# wrote differ, as a sentence, or "" when they are equal byte for byte.
proc ossa::sizes::first_difference {committed written} {
    set texts {}
    foreach path [list $committed $written] {
        if {![file isfile $path]} {
            error "sizes: $path: file not found"
        }
        set channel [open $path rb]
        lappend texts [read $channel]
        close $channel
    }
    lassign $texts old new
    if {$old eq $new} {
        return ""
    }
    set old_lines [split $old \n]
    set new_lines [split $new \n]
    set count [expr {max([llength $old_lines], [llength $new_lines])}]
    for {set index 0} {$index < $count} {incr index} {
        set a [lindex $old_lines $index]
        set b [lindex $new_lines $index]
        if {$a ne $b || $index >= [llength $old_lines] || $index >= [llength $new_lines]} {
            set a [expr {$index < [llength $old_lines] ? "'$a'" : "the end of the file"}]
            set b [expr {$index < [llength $new_lines] ? "'$b'" : "the end of the file"}]
            return "line [expr {$index + 1}]: $committed has $a, the sizer wrote $b"
        }
    }
    return "the files differ in their line endings"
}
