# ============================================================================
# targets.tcl    The LNA targets as the benches and datasheets read them
# ============================================================================

namespace eval ossa::targets {
    namespace export design parameters

    # The design's targets file, unless a caller names another.
    variable root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable file  [file join $root design lna targets.tcl]

    # Targets read once, on first use, so that the package loads without them.
    variable cache {}

    # Each value that the testbenches, the CACE datasheet and the datasheet
    # generator take from the targets, by the name they know it by, with its
    # key and its place in a list target.
    variable names {
        supply            {supply          {}}
        band_low_hz       {band            0}
        band_high_hz      {band            1}
        band_points       {band_points     {}}
        port_ohm          {port_ohm        {}}
        dc_block_least    {dc_block_range  0}
        dc_block_largest  {dc_block_range  1}
    }
}

# The targets of the design, read by the sizer's own reader.
proc ossa::targets::design {} {
    variable file
    variable cache
    if {![dict size $cache]} {
        set cache [ossa::lna::targets $file]
    }
    return $cache
}

# The values of the targets by those names, in the order above, from a
# targets dictionary that the sizer's reader returned.
proc ossa::targets::parameters {targets} {
    variable names
    set result {}
    dict for {name place} $names {
        lassign $place key index
        set value [dict get $targets $key]
        if {$index ne ""} {
            set value [lindex $value $index]
        }
        dict set result $name $value
    }
    return $result
}
