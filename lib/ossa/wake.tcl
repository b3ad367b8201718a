# ============================================================================
# wake.tcl    Figures of the LNA wake bench from its run folder
# ============================================================================

namespace eval ossa::wake {
    namespace export figures read_run enable_edge tone_crossings period_integrals \
        final_amplitude levels check_settled wake_time decay

    # ------------------------------------------------------------------------
    # Constants
    # ------------------------------------------------------------------------

    variable band_db           1.0
    variable settle_db         0.1
    variable final_periods     20
    variable settle_fraction   0.25

    # An output tone below 1 uV counts as no tone. A period below it reads
    # as 1 uV, so that a silent period still has a finite level in dB.
    variable tone_floor_v      1e-6

    # IN counts as settled when it moves less than 10 uV over the last
    # quarter of the window, and its time constant is then not measured.
    variable settled_floor_v   1e-5
    variable window_constants  5.0

    # ------------------------------------------------------------------------
    # Files written by the testbench deck
    # ------------------------------------------------------------------------

    variable operating_file    wake_op.txt
    variable transient_file    wake_tran.txt
}

# ----------------------------------------------------------------------------
# Files of one run
# ----------------------------------------------------------------------------

proc ossa::wake::read_run {folder} {
    variable operating_file
    variable transient_file

    # Sleep power
    set table [ossa::rf::read_table [file join $folder $operating_file]]
    set power [ossa::rf::column $table sleep_power]
    set where "[dict get $table path] line [lindex [dict get $table lines] end]"
    if {[llength $power] != 1} {
        error "$where: [llength $power] operating points, one is expected"
    }
    set power [lindex $power 0]
    if {$power < 0.0} {
        error "$where: negative sleep power $power W"
    }
    if {$power == Inf} {
        error "$where: the sleep power $power W is not finite"
    }
    dict set data sleep_w $power

    # Transient
    set table [ossa::rf::read_table [file join $folder $transient_file]]
    set path [dict get $table path]
    dict set data path $path
    foreach name {time v(en) v(src) v(out) v(in)} key {time en src out in} {
        dict set data $key [ossa::rf::column $table $name]
    }

    # Rising time
    set previous {}
    foreach value [dict get $data time] line [dict get $table lines] {
        if {$previous ne {} && $value <= $previous} {
            error "$path line $line: the time $value s does not rise above $previous s"
        }
        set previous $value
    }
    return $data
}

# ----------------------------------------------------------------------------
# Enable edge and tone periods
# ----------------------------------------------------------------------------

# The first rising crossing of half the greatest v(EN).
proc ossa::wake::enable_edge {data} {
    set time [dict get $data time]
    set en   [dict get $data en]
    set path [dict get $data path]

    set peak [tcl::mathfunc::max {*}$en]
    if {$peak <= 0.0} {
        error "$path: v(en) never rises above 0 V, so the run has no enable edge"
    }
    set half [expr {$peak / 2.0}]
    set first [lindex $en 0]
    if {$first >= $half} {
        error "$path: v(en) starts at $first V, at or above half its greatest value of $peak V, so the run does not start asleep"
    }

    set index 0
    foreach value $en {
        if {$value >= $half} {
            break
        }
        incr index
    }
    return [ossa::rf::crossing $time $en [expr {$index - 1}] $index $half]
}

# Rising zero crossings of v(src) at or after the edge. Each period of the
# tone runs from one crossing to the next.
proc ossa::wake::tone_crossings {data edge} {
    variable final_periods
    variable settle_fraction

    set crossings {}
    set previous_time  {}
    set previous_value {}
    foreach time [dict get $data time] value [dict get $data src] {
        if {$previous_time ne {} && $previous_value < 0.0 && $value >= 0.0} {
            set crossing [expr {$previous_time - $previous_value * ($time - $previous_time) / ($value - $previous_value)}]
            if {$crossing >= $edge} {
                lappend crossings $crossing
            }
        }
        set previous_time  $time
        set previous_value $value
    }

    # The final periods must lie inside the last quarter.
    set least [expr {int(ceil($final_periods / $settle_fraction))}]
    set count [expr {max([llength $crossings] - 1, 0)}]
    if {$count < $least} {
        error "[dict get $data path]: v(src) holds $count whole tone periods after the enable edge at [ns $edge] ns, at least $least are needed"
    }
    return $crossings
}

proc ossa::wake::centres {crossings} {
    return [lmap start [lrange $crossings 0 end-1] end [lrange $crossings 1 end] {
        expr {($start + $end) / 2.0}
    }]
}

proc ossa::wake::ns {seconds} {
    return [format %.6g [expr {$seconds * 1e9}]]
}

# ----------------------------------------------------------------------------
# Period integrals
# ----------------------------------------------------------------------------

# The mean and the magnitude of the first Fourier component of a signal
# over each period, by the trapezoid rule on the samples inside the period
# with both ends interpolated. Each crossing lies between two samples, as
# it was found between them.
proc ossa::wake::period_integrals {time values crossings} {
    set turn  [expr {2.0 * acos(-1.0)}]
    set index 0
    set results {}
    foreach start [lrange $crossings 0 end-1] end [lrange $crossings 1 end] {
        set period [expr {$end - $start}]

        # Value at the start
        while {[lindex $time $index] <= $start} {
            incr index
        }
        set last_time   $start
        set last_value  [value_at $time $values $index $start]
        set last_cosine 1.0
        set last_sine   0.0

        # Samples inside the period
        set sum        0.0
        set cosine_sum 0.0
        set sine_sum   0.0
        while {[lindex $time $index] < $end} {
            set sample_time [lindex $time $index]
            set value       [lindex $values $index]
            set angle [expr {$turn * ($sample_time - $start) / $period}]
            set cosine [expr {cos($angle)}]
            set sine   [expr {sin($angle)}]
            set half_step [expr {($sample_time - $last_time) / 2.0}]
            set sum        [expr {$sum + $half_step * ($value + $last_value)}]
            set cosine_sum [expr {$cosine_sum + $half_step * ($value * $cosine + $last_value * $last_cosine)}]
            set sine_sum   [expr {$sine_sum + $half_step * ($value * $sine + $last_value * $last_sine)}]
            set last_time   $sample_time
            set last_value  $value
            set last_cosine $cosine
            set last_sine   $sine
            incr index
        }

        # Value at the end
        set value [value_at $time $values $index $end]
        set half_step [expr {($end - $last_time) / 2.0}]
        set sum        [expr {$sum + $half_step * ($value + $last_value)}]
        set cosine_sum [expr {$cosine_sum + $half_step * ($value + $last_value * $last_cosine)}]
        set sine_sum   [expr {$sine_sum + $half_step * $last_value * $last_sine}]

        lappend results [list [expr {$sum / $period}] [expr {2.0 * hypot($cosine_sum, $sine_sum) / $period}]]
    }
    return $results
}

# The value at a time between sample index - 1 and sample index.
proc ossa::wake::value_at {time values index at} {
    set t1 [lindex $time [expr {$index - 1}]]
    set t2 [lindex $time $index]
    set v1 [lindex $values [expr {$index - 1}]]
    set v2 [lindex $values $index]
    return [expr {$v1 + ($at - $t1) * ($v2 - $v1) / ($t2 - $t1)}]
}

# ----------------------------------------------------------------------------
# Output tone
# ----------------------------------------------------------------------------

# The mean amplitude of the last periods.
proc ossa::wake::final_amplitude {where amplitudes} {
    variable final_periods
    variable tone_floor_v

    if {[llength $amplitudes] < $final_periods} {
        error "$where: [llength $amplitudes] tone periods, the final amplitude takes the last $final_periods"
    }
    set final [expr {[tcl::mathop::+ {*}[lrange $amplitudes end-[expr {$final_periods - 1}] end]] / double($final_periods)}]
    if {!($final >= $tone_floor_v)} {
        error "$where: no tone at the output, its final amplitude of [format %.4g [expr {1e6 * $final}]] uV is below the floor of [format %.4g [expr {1e6 * $tone_floor_v}]] uV"
    }
    return $final
}

# Period amplitudes in dB relative to the final amplitude.
proc ossa::wake::levels {amplitudes final} {
    variable tone_floor_v
    return [lmap amplitude $amplitudes {
        expr {20.0 * log10(max($amplitude, $tone_floor_v) / $final)}
    }]
}

# Every period of the last quarter lies inside the settle band. The last
# quarter holds a quarter of the periods, rounded up.
proc ossa::wake::check_settled {where centres levels} {
    variable settle_db
    variable settle_fraction

    set count [expr {int(ceil([llength $levels] * $settle_fraction))}]
    for {set index [expr {[llength $levels] - 1}]} {$index >= [llength $levels] - $count} {incr index -1} {
        set level [lindex $levels $index]
        if {abs($level) > $settle_db} {
            error "$where: the output tone did not settle inside the window, the period at [ns [lindex $centres $index]] ns lies [format %+.4g $level] dB from the final amplitude, outside the $settle_db dB that the last $count periods must keep"
        }
    }
}

# Time from the edge until the tone stays inside the band, interpolated in
# dB between the centre of the last period outside it and the next centre.
# The tone must have settled, so the last period lies inside the band.
proc ossa::wake::wake_time {centres levels edge} {
    variable band_db

    for {set index [expr {[llength $levels] - 1}]} {$index >= 0} {incr index -1} {
        set level [lindex $levels $index]
        if {abs($level) > $band_db} {
            set bound [expr {$level > 0.0 ? $band_db : -$band_db}]
            return [expr {[ossa::rf::crossing $centres $levels $index [expr {$index + 1}] $bound] - $edge}]
        }
    }

    # Inside the band from the first period on. The figure is then a bound
    # of about one period, as the tone is first seen at that centre.
    return [expr {[lindex $centres 0] - $edge}]
}

# ----------------------------------------------------------------------------
# Decay of IN
# ----------------------------------------------------------------------------

# Time constant from the period means at half, three quarters and the end
# of the window W, exact for a single exponential whatever its final value.
# The end of the window lies half a period past the last centre, so the
# last two means are extended linearly to it. Returns the time constant as
# tau, or the reason it is not measured as reason.
proc ossa::wake::decay {where centres means edge window_end} {
    variable settled_floor_v
    variable window_constants

    set window [expr {$window_end - $edge}]
    set m1 [interpolate $centres $means [expr {$edge + $window / 2.0}]]
    set m2 [interpolate $centres $means [expr {$edge + 3.0 * $window / 4.0}]]
    set m3 [interpolate $centres $means $window_end]
    set early [expr {$m1 - $m2}]
    set late  [expr {$m2 - $m3}]

    # Conditions of a measurable decay
    set change "IN changes by [format %.4g [expr {-1000.0 * $early}]] mV over the third quarter of the window and by [format %.4g [expr {-1000.0 * $late}]] mV over the last"
    if {abs($late) < $settled_floor_v} {
        return [dict create reason "$change, less than the [format %.4g [expr {1e6 * $settled_floor_v}]] uV that is measured, so IN had settled"]
    }
    if {$early * $late <= 0.0} {
        return [dict create reason "$change, which differ in sign, so IN is not a single decay"]
    }
    if {abs($early) <= abs($late)} {
        return [dict create reason "$change, and the later change is not the smaller, as it is in a decay"]
    }

    set tau [expr {($window / 4.0) / log($early / $late)}]
    if {$window < $window_constants * $tau} {
        error "$where: the window of [ns $window] ns after the enable edge is shorter than [format %g $window_constants] time constants of IN ([ns $tau] ns each), and the bench must hold at least [format %g $window_constants]"
    }
    return [dict create tau $tau]
}

# Linear interpolation in a rising list of times, extended past either end
# along the first or last segment.
proc ossa::wake::interpolate {times values at} {
    set index 1
    set last [expr {[llength $times] - 1}]
    while {$index < $last && [lindex $times $index] < $at} {
        incr index
    }
    return [value_at $times $values $index $at]
}

# ----------------------------------------------------------------------------
# All figures of one run
# ----------------------------------------------------------------------------

# Returns the figures, and for each figure that is not measured the reason.
proc ossa::wake::figures {folder} {
    set data [read_run $folder]
    set where [dict get $data path]

    # Periods after the edge
    set edge [enable_edge $data]
    set crossings [tone_crossings $data $edge]
    set centres [centres $crossings]
    set time [dict get $data time]

    # Output tone
    set amplitudes [lmap integrals [period_integrals $time [dict get $data out] $crossings] {lindex $integrals 1}]
    set final [final_amplitude $where $amplitudes]
    set levels [levels $amplitudes $final]
    check_settled $where $centres $levels
    set wake [wake_time $centres $levels $edge]

    # Decay of IN
    set means [lmap integrals [period_integrals $time [dict get $data in] $crossings] {lindex $integrals 0}]
    set decay [decay $where $centres $means $edge [lindex $crossings end]]

    set figures [dict create sleep_uw [expr {1e6 * [dict get $data sleep_w]}] wake_ns [expr {1e9 * $wake}]]
    set unmeasured [dict create]
    if {[dict exists $decay tau]} {
        dict set figures in_tau_ns [expr {1e9 * [dict get $decay tau]}]
    } else {
        dict set unmeasured in_tau_ns [dict get $decay reason]
    }
    ossa::rf::finite $folder $figures
    return [dict create figures $figures unmeasured $unmeasured]
}
