# ============================================================================
# kit.tcl    IHP SG13G2 paths, corners and device libraries
# ============================================================================

namespace eval ossa::kit {
    namespace export check root spiceinit copy_spiceinit corner corners device library_lines environment

    variable name ihp-sg13g2

    # The corners of the locked specification. A test compares them with
    # the corner entries of signoff/lna.limits.toml.
    variable corners {
        typical   {process tt  vdd 1.2  temp 27   res res_typ  cap cap_typ}
        slow_hot  {process ss  vdd 1.2  temp 85   res res_wcs  cap cap_wcs}
        fast_cold {process ff  vdd 1.2  temp -40  res res_bcs  cap cap_bcs}
    }

    # Library file and polarity of each MOS device that the tables sweep.
    variable devices {
        sg13_lv_nmos  {library cornerMOSlv.lib  polarity n  class lv}
        sg13_lv_pmos  {library cornerMOSlv.lib  polarity p  class lv}
        sg13_hv_nmos  {library cornerMOShv.lib  polarity n  class hv}
        sg13_hv_pmos  {library cornerMOShv.lib  polarity p  class hv}
    }
}

# ----------------------------------------------------------------------------
# Kit and paths
# ----------------------------------------------------------------------------

proc ossa::kit::check {kit} {
    variable name
    if {$kit ne $name} {
        error "kit: unknown kit '$kit', only $name is supported"
    }
    return $kit
}

proc ossa::kit::root {{kit ihp-sg13g2}} {
    global env
    check $kit
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory $path]} {
        error "kit: $path is not a folder"
    }
    return $path
}

proc ossa::kit::spiceinit {{kit ihp-sg13g2}} {
    set path [file join [root $kit] libs.tech ngspice .spiceinit]
    if {![file isfile $path]} {
        error "kit: $path not found"
    }
    return $path
}

proc ossa::kit::copy_spiceinit {folder {kit ihp-sg13g2}} {
    file copy -force [spiceinit $kit] [file join $folder .spiceinit]
}

# The kit's .spiceinit reads PDK to find its models, and the machine sets
# PDK to another kit. Every child process gets these values.
proc ossa::kit::environment {{kit ihp-sg13g2}} {
    global env
    root $kit
    return [list PDK $kit PDK_ROOT $env(PDK_ROOT) OMP_NUM_THREADS 1]
}

# ----------------------------------------------------------------------------
# Corners and devices
# ----------------------------------------------------------------------------

proc ossa::kit::corners {} {
    variable corners
    return [dict keys $corners]
}

proc ossa::kit::corner {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "kit: unknown corner '$corner', known corners are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $corner]
}

proc ossa::kit::device {device} {
    variable devices
    if {![dict exists $devices $device]} {
        error "kit: unknown device '$device', known devices are [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $device]
}

proc ossa::kit::devices {} {
    variable devices
    return [dict keys $devices]
}

# One .lib line for each library file that the devices need.
proc ossa::kit::library_lines {corner device_list} {
    set process [dict get [corner $corner] process]
    set files {}
    foreach device $device_list {
        set file [dict get [device $device] library]
        if {$file ni $files} {
            lappend files $file
        }
    }
    set lines {}
    foreach file $files {
        lappend lines ".lib $file mos_$process"
    }
    return [join $lines \n]
}

# Path of the PSP instance inside a device subcircuit, for @-vectors.
proc ossa::kit::inner {instance device} {
    device $device
    return "@n.[string tolower $instance].n$device"
}
