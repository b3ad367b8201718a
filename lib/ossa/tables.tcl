# ============================================================================
# tables.tcl    gm/ID tables of the kit's MOS devices
# ============================================================================

package require csv

namespace eval ossa::tables {
    namespace export deck build write load lookup point lengths

    # Sweep grid of each device class. The gate and drain sources sweep
    # indices, and each class scales them to its own voltages, so one
    # nested sweep serves lv and hv devices at once.
    variable gate_points   121
    variable drain_points  24
    variable grid {
        lv  {gate_step 0.01    drain_step 0.05    lengths {0.13 0.18 0.26 0.5 1.0 2.0}}
        hv  {gate_step 0.0275  drain_step 0.1375  lengths {0.45 0.6 1.0 2.0 5.0}}
    }
    variable vsb_values {0}

    # The kit's model gives ID/W that depends on the finger width (30.4 uA/um
    # with one 10 um finger and 22.1 with four 2.5 um fingers, at VGS = VDS =
    # 0.6 V typical). The tables use 5 um fingers, near those of the LNA.
    # The model's overlaps also hold a part per device that does not scale
    # with W, 1 fF in each overlap of the lv NMOS, or 20 % of its Cgd at
    # 10 um and 2.4 % at 100 um. The tables use 100 um, near the widths of
    # the LNA's devices.
    variable width   100.0
    variable fingers 20

    # Operating-point values read from each PSP instance.
    variable parameters {ids gm gds vth fug cgg cgd cgsol cgdol cdd cdg cjd}

    # Columns of a table file. Voltages are magnitudes from the source, and
    # the kit's model gives the PMOS drain current and threshold as positive
    # values and its capacitances with the NMOS sign, so a PMOS row reads as
    # an NMOS row does.
    variable columns {
        device length_um width_um fingers vsb_v vgs_v vds_v
        id_a gm_s gds_s vth_v ft_hz cgg_f cgd_f cdd_f cdg_f
    }

    # Two grid values closer than this are the same point.
    variable voltage_tolerance 1e-6
    variable length_tolerance  1e-6

    # The internal nodes of the hv models settle only to the solver's
    # tolerance, so the two builds of the bench differ by up to 3.5e-5.
    variable agreement 1e-4

    # Tables are read from build/tables unless a test points elsewhere.
    variable folder [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] build tables]
    variable cache
    array set cache {}
}

# ----------------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------------

proc ossa::tables::instance {device index} {
    return x${device}_$index
}

proc ossa::tables::node {kind class polarity} {
    return ${kind}_${class}_$polarity
}

# One deck for one corner: every device and length, one nested DC sweep for
# each source-bulk voltage, one data file for each device and sweep.
proc ossa::tables::deck {corner {device_list {}} {length_lists {}}} {
    variable gate_points
    variable drain_points
    variable grid
    variable vsb_values
    variable width
    variable fingers
    variable parameters

    if {$device_list eq ""} {
        set device_list [ossa::kit::devices]
    }
    set temperature [dict get [ossa::kit::corner $corner] temp]

    set lines [list "* gm/ID table sweep, corner $corner"]
    lappend lines [ossa::kit::library_lines $corner $device_list]
    lappend lines ".temp $temperature"
    lappend lines ""
    lappend lines "* Swept indices and bulk sources"
    lappend lines "vgate  gate  0  0"
    lappend lines "vdrain drain 0  1"
    lappend lines "vbulk_n  bulk_n  0  0"
    lappend lines "vbulk_p  bulk_p  0  0"

    set biases {}
    set files {}
    set length_lists [deck_lengths $device_list $length_lists]
    foreach device $device_list {
        set kind [ossa::kit::device $device]
        set class [dict get $kind class]
        set polarity [dict get $kind polarity]
        set sign [expr {$polarity eq "n" ? 1 : -1}]
        set gate  [node gate $class $polarity]
        set drain [node drain $class $polarity]

        if {$gate ni $biases} {
            lappend biases $gate
            lappend lines ""
            lappend lines "* Bias of the $class [string toupper $polarity]MOS devices"
            lappend lines [format "e%s %s 0 gate  0 %s" $gate $gate [expr {$sign * [dict get $grid $class gate_step]}]]
            lappend lines [format "e%s %s 0 drain 0 %s" $drain $drain [expr {$sign * [dict get $grid $class drain_step]}]]
        }

        lappend lines ""
        lappend lines "* $device"
        set vectors [list v($gate) v($drain)]
        set index 0
        foreach length [dict get $length_lists $device] {
            incr index
            set name [instance $device $index]
            lappend lines [format "%s %s %s 0 bulk_%s %s w=%su l=%su ng=%d" \
                $name $drain $gate $polarity $device $width $length $fingers]
            foreach parameter $parameters {
                lappend vectors "[ossa::kit::inner $name $device]\[$parameter\]"
            }
        }
        dict set files $device $vectors
    }

    lappend lines ""
    lappend lines ".control"
    set all_vectors {}
    dict for {device vectors} $files {
        foreach vector $vectors {
            if {$vector ni $all_vectors} {
                lappend all_vectors $vector
            }
        }
    }
    lappend lines "save v(gate) [join $all_vectors]"

    set sweep [format "dc vgate 0 %d 1 vdrain 1 %d 1" [expr {$gate_points - 1}] $drain_points]
    set index 0
    set counts {}
    foreach vsb $vsb_values {
        lappend lines ""
        lappend lines "alter vbulk_n dc = [expr {-$vsb}]"
        lappend lines "alter vbulk_p dc = $vsb"
        lappend lines $sweep
        dict for {device vectors} $files {
            lappend lines "write [data_file $device $index] [join $vectors]"
        }
        lappend lines "let rows_$index = length(v(gate))"
        lappend counts rows_$index
        incr index
    }

    lappend lines ""
    lappend lines "echo \"$::ossa::ngspice::begin_marker\""
    foreach count $counts {
        lappend lines "print $count"
    }
    lappend lines "echo \"$::ossa::ngspice::end_marker\""
    lappend lines ".endc"
    lappend lines ".end"
    return [dict create text [join $lines \n] counts $counts files $files lengths $length_lists]
}

proc ossa::tables::deck_lengths {device_list length_lists} {
    variable grid
    set result {}
    foreach device $device_list {
        if {[dict exists $length_lists $device]} {
            dict set result $device [dict get $length_lists $device]
        } else {
            dict set result $device [dict get $grid [dict get [ossa::kit::device $device] class] lengths]
        }
    }
    return $result
}

proc ossa::tables::data_file {device index} {
    return ${device}_vsb$index.raw
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# Run the deck of one corner in its own folder and return the table rows.
proc ossa::tables::build {corner folder args} {
    variable gate_points
    variable drain_points
    variable vsb_values

    set options [dict merge {-devices {} -lengths {}} $args]
    set deck [deck $corner [dict get $options -devices] [dict get $options -lengths]]
    set results [ossa::ngspice::run $folder tables_$corner [dict get $deck text] [dict get $deck counts]]

    set expected [expr {$gate_points * $drain_points}]
    foreach count [dict get $deck counts] {
        if {[dict get $results $count] != $expected} {
            error "tables: $folder: $count is [dict get $results $count], $expected points were swept"
        }
    }

    set rows {}
    set index 0
    foreach vsb $vsb_values {
        dict for {device vectors} [dict get $deck files] {
            set path [file join $folder [data_file $device $index]]
            lappend rows {*}[read_sweep $path $device [dict get $deck lengths $device] $vsb $expected]
        }
        incr index
    }
    return $rows
}

# Rows of one raw file, one row per length and point.
proc ossa::tables::read_sweep {path device device_lengths vsb expected} {
    variable parameters
    variable width
    variable fingers

    set raw [ossa::ngspice::read_raw $path]
    set polarity [dict get [ossa::kit::device $device] polarity]
    set class [dict get [ossa::kit::device $device] class]

    # Column of each vector, by its name in the header.
    set column [dict create]
    set position 0
    foreach name [dict get $raw names] {
        dict set column $name $position
        incr position
    }
    set gate_column  [column_of $column [node gate $class $polarity] $path]
    set drain_column [column_of $column [node drain $class $polarity] $path]
    set parameter_columns {}
    set index 0
    foreach length $device_lengths {
        incr index
        set inner [ossa::kit::inner [instance $device $index] $device]
        set list {}
        foreach parameter $parameters {
            lappend list [column_of $column "$inner\[$parameter\]" $path]
        }
        lappend parameter_columns $length $list
    }

    set points [dict get $raw rows]
    if {[llength $points] != $expected} {
        error "tables: $path holds [llength $points] points, $expected were swept"
    }
    set rows {}
    foreach fields $points {
        set vgs [expr {abs([lindex $fields $gate_column])}]
        set vds [expr {abs([lindex $fields $drain_column])}]
        foreach {length list} $parameter_columns {
            lassign [lmap position $list {lindex $fields $position}] \
                ids gm gds vth fug cgg cgd cgsol cgdol cdd cdg cjd
            lappend rows [format "%s,%s,%s,%s,%s,%.6g,%.6g,%.7g,%.7g,%.7g,%.7g,%.7g,%.7g,%.7g,%.7g,%.7g" \
                $device $length $width $fingers $vsb $vgs $vds $ids $gm $gds $vth $fug \
                [expr {$cgg + $cgsol + $cgdol}] [expr {$cgd + $cgdol}] \
                [expr {$cdd + $cjd + $cgdol}] [expr {$cdg + $cgdol}]]
        }
    }
    return $rows
}

proc ossa::tables::column_of {column name path} {
    if {![dict exists $column $name]} {
        error "tables: $path has no column $name"
    }
    return [dict get $column $name]
}

# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

# CSV with a header record and a closing record 'end' that carries the row
# count, so that a cut file is told from a whole one. Each row comes as one
# CSV record of names and numbers, which need no quoting.
proc ossa::tables::write {path rows} {
    variable columns
    file mkdir [file dirname $path]
    set temporary $path.partial
    set channel [open $temporary w]
    puts $channel [csv::join $columns]
    foreach row $rows {
        puts $channel $row
    }
    puts $channel [csv::join [list end [llength $rows]]]
    close $channel
    file rename -force $temporary $path
}

# Read a table file into look-up form, or fail naming the file and line.
proc ossa::tables::read_table {path} {
    variable columns
    variable voltage_tolerance

    if {![file isfile $path]} {
        error "tables: $path not found (make tables builds it)"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] < 3} {
        error "tables: $path is truncated: it holds no table"
    }
    if {[lrange [csv::split [lindex $lines 0]] 0 end] ne [lrange $columns 0 end]} {
        error "tables: $path line 1 is not the table header"
    }
    set closing [csv::split [lindex $lines end]]
    if {[lindex $closing 0] ne "end"} {
        error "tables: $path is truncated: the closing record 'end' is missing"
    }
    set count [lindex $closing 1]
    if {[llength $closing] != 2 || ![string is integer -strict $count] || $count != [llength $lines] - 2} {
        error "tables: $path is truncated: the closing record gives $count rows, the file holds [expr {[llength $lines] - 2}]"
    }

    set curves [dict create]
    set number 1
    set field_count [llength $columns]
    foreach line [lrange $lines 1 end-1] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != $field_count} {
            error "tables: $path line $number does not hold $field_count fields"
        }
        set device [lindex $fields 0]
        if {[catch {ossa::kit::device $device}]} {
            error "tables: $path line $number: unknown device '$device'"
        }
        set values [lrange $fields 1 end]
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "tables: $path line $number: '$value' is not a number"
            }
        }
        lassign $values length width_um finger_count vsb vgs vds id gm gds vth ft cgg cgd cdd cdg
        if {$width_um <= 0 || $length <= 0} {
            error "tables: $path line $number: width $width_um or length $length is not positive"
        }
        set key [list $device [format %.6g $length] [format %.6g $vsb]]
        dict lappend curves $key [list $vds $vgs $id $gm $gds $vth $ft $cgg $cgd $cdd $cdg $width_um]
    }

    # Each curve becomes a dictionary of drain voltages, each with its gate
    # sweep in rising VGS.
    set table [dict create]
    dict for {key points} $curves {
        set sweeps [dict create]
        foreach point [lsort -real -index 1 $points] {
            dict lappend sweeps [format %.6g [lindex $point 0]] [lrange $point 1 end]
        }
        set size ""
        dict for {vds sweep} $sweeps {
            if {[llength $sweep] < 2} {
                error "tables: $path: [join $key {, }] at VDS $vds has fewer than two gate points"
            }
            if {$size eq ""} {
                set size [llength $sweep]
            } elseif {[llength $sweep] != $size} {
                error "tables: $path: [join $key {, }] has gate sweeps of unequal length"
            }
            set previous ""
            foreach point $sweep {
                set vgs [lindex $point 0]
                if {$previous ne "" && $vgs - $previous < $voltage_tolerance} {
                    error "tables: $path: [join $key {, }] at VDS $vds holds VGS $vgs twice"
                }
                set previous $vgs
            }
        }
        dict set table $key $sweeps
    }
    return $table
}

# ----------------------------------------------------------------------------
# Look-up
# ----------------------------------------------------------------------------

proc ossa::tables::path {corner} {
    variable folder
    ossa::kit::corner $corner
    return [file join $folder $corner.tbl]
}

proc ossa::tables::load {corner} {
    variable cache
    set path [path $corner]
    if {![info exists cache($path)]} {
        set cache($path) [read_table $path]
    }
    return $cache($path)
}

proc ossa::tables::forget {} {
    variable cache
    array unset cache
}

# Lengths of one device in a corner's table, in um.
proc ossa::tables::lengths {device corner {vsb 0}} {
    ossa::kit::device $device
    set result {}
    dict for {key sweeps} [load $corner] {
        lassign $key name length at
        if {$name eq $device && abs($at - $vsb) < 1e-9} {
            lappend result $length
        }
    }
    if {[llength $result] == 0} {
        error "tables: no $device curves in the $corner table"
    }
    return [lsort -real $result]
}

proc ossa::tables::curve {device corner length vsb} {
    variable length_tolerance
    set table [load $corner]
    foreach known [lengths $device $corner $vsb] {
        if {abs($known - $length) < $length_tolerance} {
            return [dict get $table [list $device $known [format %.6g $vsb]]]
        }
    }
    error "tables: no $device curve of length $length um in the $corner table, it holds [join [lengths $device $corner $vsb] {, }]"
}

# The figures of one gate-sweep point, and their blend with the next.
proc ossa::tables::figures {point} {
    lassign $point vgs id gm gds vth ft cgg cgd cdd cdg width
    if {$id <= 0 || $gds <= 0} {
        error "tables: the point at VGS $vgs has a drain current of $id and gds of $gds"
    }
    return [list $vgs [expr {$id / $width}] $ft [expr {$gm / $gds}] \
                [expr {$cgg / $width}] [expr {$cgd / $width}] \
                [expr {$cdd / $width}] [expr {$cdg / $width}] [expr {$gm / $id}] $vth]
}

# ID/W and fT grow exponentially with VGS in weak inversion, where one hv
# gate step multiplies ID by about two, so they are blended on a log scale.
# A linear blend gave ID/W of the hv PMOS 5 % high at gm/ID = 24.
proc ossa::tables::blend {first second fraction} {
    set result {}
    foreach a $first b $second index {0 1 2 3 4 5 6 7 8 9} {
        if {$index in {1 2} && $a > 0 && $b > 0} {
            lappend result [expr {exp(log($a) + $fraction * (log($b) - log($a)))}]
        } else {
            lappend result [expr {$a + $fraction * ($b - $a)}]
        }
    }
    return $result
}

# Invert one gate sweep at a gm/ID, on the branch from the peak of gm/ID
# towards strong inversion. Near VGS = 0 the drain current and gm of some
# devices fall to leakage and change sign, so the sweep is taken from the
# top down only while ID and gm are positive and gm/ID stays below q/kT.
proc ossa::tables::invert {sweep gm_id bound where} {
    set ratios {}
    set first [llength $sweep]
    for {set index [expr {[llength $sweep] - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $sweep $index] vgs id gm
        if {$id <= 0 || $gm <= 0 || $gm / $id >= $bound} {
            break
        }
        set ratios [linsert $ratios 0 [expr {$gm / $id}]]
        set first $index
    }
    if {[llength $ratios] < 2} {
        error "tables: $where holds fewer than two points of positive ID and gm"
    }
    set sweep [lrange $sweep $first end]

    set peak 0
    set index 0
    foreach ratio $ratios {
        if {$ratio > [lindex $ratios $peak]} {
            set peak $index
        }
        incr index
    }
    set greatest [lindex $ratios $peak]
    set least $greatest
    foreach ratio [lrange $ratios $peak end] {
        set least [expr {min($least, $ratio)}]
    }
    if {$gm_id > $greatest} {
        error "tables: gm/ID $gm_id is above the greatest value [format %.4g $greatest] of $where"
    }
    if {$gm_id < $least} {
        error "tables: gm/ID $gm_id is below the least value [format %.4g $least] of $where"
    }
    for {set index $peak} {$index < [llength $ratios] - 1} {incr index} {
        set high [lindex $ratios $index]
        set low  [lindex $ratios $index+1]
        if {$gm_id <= $high && $gm_id >= $low} {
            set fraction [expr {$high == $low ? 0.0 : ($high - $gm_id) / ($high - $low)}]
            return [blend [figures [lindex $sweep $index]] [figures [lindex $sweep $index+1]] $fraction]
        }
    }
    error "tables: gm/ID $gm_id is not reached on the falling branch of $where"
}

# Greatest gm/ID that a subthreshold device can show, q/kT.
proc ossa::tables::bound {corner} {
    set kelvin [expr {[dict get [ossa::kit::corner $corner] temp] + 273.15}]
    return [expr {1.602176634e-19 / (1.380649e-23 * $kelvin)}]
}

# Figures at a gm/ID and VDS, interpolated in gm/ID along each gate sweep
# and then in VDS between the two nearest drain voltages.
proc ossa::tables::lookup {device corner length vds gm_id {vsb 0}} {
    variable voltage_tolerance
    foreach {name value} [list length $length VDS $vds gm/ID $gm_id VSB $vsb] {
        if {![string is double -strict $value]} {
            error "tables: $name '$value' is not a number"
        }
    }
    set sweeps [curve $device $corner $length $vsb]
    set where "$device L=$length um at $corner"
    lassign [bracket $sweeps $vds $where] below above

    set bound [bound $corner]
    set first [invert [dict get $sweeps $below] $gm_id $bound "$where, VDS $below V"]
    if {abs($above - $below) < $voltage_tolerance} {
        set result $first
    } else {
        set second [invert [dict get $sweeps $above] $gm_id $bound "$where, VDS $above V"]
        set result [blend $first $second [expr {($vds - $below) / ($above - $below)}]]
    }
    lassign $result vgs id_w ft gm_gds cgg_w cgd_w cdd_w cdg_w ratio vth
    return [dict create vgs $vgs id_w $id_w ft $ft gm_gds $gm_gds cgg_w $cgg_w cgd_w $cgd_w \
        cdd_w $cdd_w cdg_w $cdg_w vth $vth]
}

# The stored figures at one grid bias, which must be a point of the table.
# The two drain voltages of the sweep nearest to vds, below and above.
proc ossa::tables::bracket {sweeps vds where} {
    variable voltage_tolerance
    set drains [lsort -real [dict keys $sweeps]]
    set lowest [lindex $drains 0]
    set highest [lindex $drains end]
    if {$vds < $lowest - $voltage_tolerance || $vds > $highest + $voltage_tolerance} {
        error "tables: VDS $vds is outside $lowest to $highest V of $where"
    }
    set below $lowest
    set above $lowest
    foreach drain $drains {
        if {$drain <= $vds + $voltage_tolerance} {
            set below $drain
        }
        if {$drain >= $vds - $voltage_tolerance} {
            set above $drain
            break
        }
    }
    return [list $below $above]
}

# Figures at a bias, interpolated in VGS along each gate sweep and then in
# VDS between the two nearest drain voltages.
proc ossa::tables::bias {device corner length vgs vds {vsb 0}} {
    variable voltage_tolerance
    foreach {name value} [list length $length VGS $vgs VDS $vds VSB $vsb] {
        if {![string is double -strict $value]} {
            error "tables: $name '$value' is not a number"
        }
    }
    set sweeps [curve $device $corner $length $vsb]
    set where "$device L=$length um at $corner"
    lassign [bracket $sweeps $vds $where] below above

    set results {}
    foreach drain [lsort -unique -real [list $below $above]] {
        set sweep [dict get $sweeps $drain]
        set lowest [lindex $sweep 0 0]
        set highest [lindex $sweep end 0]
        if {$vgs < $lowest - $voltage_tolerance || $vgs > $highest + $voltage_tolerance} {
            error "tables: VGS $vgs is outside $lowest to $highest V of $where"
        }
        set found 0
        for {set index 0} {$index < [llength $sweep] - 1} {incr index} {
            set low [lindex $sweep $index 0]
            set high [lindex $sweep $index+1 0]
            if {$vgs <= $high + $voltage_tolerance} {
                set fraction [expr {max(0.0, min(1.0, ($vgs - $low) / ($high - $low)))}]
                lappend results [blend [figures [lindex $sweep $index]] \
                    [figures [lindex $sweep $index+1]] $fraction]
                set found 1
                break
            }
        }
        if {!$found} {
            error "tables: VGS $vgs is not inside a gate step of $where"
        }
    }
    if {[llength $results] == 1} {
        set result [lindex $results 0]
    } else {
        set result [blend {*}$results [expr {($vds - $below) / ($above - $below)}]]
    }
    lassign $result vgs id_w ft gm_gds cgg_w cgd_w cdd_w cdg_w ratio vth
    return [dict create vgs $vgs id_w $id_w ft $ft gm_gds $gm_gds cgg_w $cgg_w cgd_w $cgd_w \
        cdd_w $cdd_w cdg_w $cdg_w gm_id $ratio vth $vth]
}

proc ossa::tables::point {device corner length vgs vds {vsb 0}} {
    variable voltage_tolerance
    set sweeps [curve $device $corner $length $vsb]
    foreach drain [dict keys $sweeps] {
        if {abs($drain - $vds) >= $voltage_tolerance} {
            continue
        }
        foreach entry [dict get $sweeps $drain] {
            if {abs([lindex $entry 0] - $vgs) < $voltage_tolerance} {
                lassign [figures $entry] vgs id_w ft gm_gds cgg_w cgd_w cdd_w cdg_w ratio vth
                return [dict create vgs $vgs id_w $id_w ft $ft gm_gds $gm_gds cgg_w $cgg_w cgd_w $cgd_w \
                    cdd_w $cdd_w cdg_w $cdg_w gm_id $ratio vth $vth]
            }
        }
    }
    error "tables: VGS $vgs and VDS $vds is not a grid point of $device L=$length um at $corner"
}

# ----------------------------------------------------------------------------
# Build-time bench
# ----------------------------------------------------------------------------

# Build the grid of every corner twice, one job at a time: one session per
# corner, then one ngspice run per device and length. Both write the same
# table files, which must agree value for value.
proc ossa::tables::bench {folder} {
    set corners [ossa::kit::corners]
    set devices [ossa::kit::devices]
    file delete -force $folder

    set start [clock milliseconds]
    foreach corner $corners {
        set rows [build $corner [file join $folder session $corner]]
        write [file join $folder session $corner.tbl] $rows
    }
    set session_ms [expr {[clock milliseconds] - $start}]

    set runs 0
    set start [clock milliseconds]
    foreach corner $corners {
        set rows {}
        foreach device $devices {
            set index 0
            foreach length [dict get [deck_lengths [list $device] {}] $device] {
                incr index
                incr runs
                lappend rows {*}[build $corner [file join $folder per_length $corner ${device}_$index] \
                    -devices [list $device] -lengths [dict create $device [list $length]]]
            }
        }
        write [file join $folder per_length $corner.tbl] $rows
    }
    set per_length_ms [expr {[clock milliseconds] - $start}]

    set difference 0.0
    foreach corner $corners {
        set first  [read_table [file join $folder session $corner.tbl]]
        set second [read_table [file join $folder per_length $corner.tbl]]
        set difference [expr {max($difference, [agree $first $second $corner])}]
    }
    return [dict create sessions [llength $corners] session_s [expr {$session_ms / 1000.0}] \
        runs $runs per_length_s [expr {$per_length_ms / 1000.0}] \
        ratio [expr {double($per_length_ms) / $session_ms}] difference $difference]
}

# The greatest relative difference of two builds, which must stay within the
# agreement.
proc ossa::tables::agree {first second where} {
    variable agreement
    set difference [compare $first $second $where]
    if {$difference > $agreement} {
        error "tables: the two $where tables differ by [format %.3g $difference] in relative terms, more than $agreement"
    }
    return $difference
}

# Greatest relative difference between two tables of the same grid.
proc ossa::tables::compare {first second where} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        error "tables: the two $where tables hold different curves"
    }
    set greatest 0.0
    dict for {key sweeps} $first {
        set other [dict get $second $key]
        if {[lsort [dict keys $sweeps]] ne [lsort [dict keys $other]]} {
            error "tables: the two $where tables differ in the drain voltages of [join $key {, }]"
        }
        dict for {vds sweep} $sweeps {
            foreach point $sweep match [dict get $other $vds] {
                if {$match eq "" || $point eq ""} {
                    error "tables: the two $where tables differ in the gate sweep of [join $key {, }] at VDS $vds"
                }
                foreach a $point b $match {
                    set scale [expr {max(abs($a), abs($b))}]
                    if {$scale > 0} {
                        set greatest [expr {max($greatest, abs($a - $b) / $scale)}]
                    }
                }
            }
        }
    }
    return $greatest
}
