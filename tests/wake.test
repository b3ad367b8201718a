# ============================================================================
# wake.test    Tests of the LNA wake figures and post script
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
# Scratch folders
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-wake-test-[pid]]
} else {
    set scratch [file join /tmp ossa-wake-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch
set folder_count 0

proc new_folder {} {
    global scratch folder_count
    incr folder_count
    set folder [file join $scratch case$folder_count]
    file mkdir $folder
    return $folder
}

# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------

# One tone period bounds the exponential rise. A step envelope is met to
# 1 ps. The overshoot is met to 50 ps, which holds the error of
# interpolating its curved level between period centres, about
# T^2 / (8 tau) = 1.4286^2 / 160 = 0.013 ns.
set period_ns           1.4286
set step_tolerance_ns   0.001
set curve_tolerance_ns  0.05
set tau_tolerance       0.005
set integral_tolerance  1e-4

# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

# A 1 mV source at 0.7 GHz, so that its rising zero crossings lie at
# k T with T = 1.42857 ns. EN ramps from 0 to 1.2 V between 5.0 and 5.1 ns
# and crosses 0.6 V at 5.05 ns. The run ends 500 ns after the edge.
set tone_hz     0.7e9
set edge_ns     5.05
set end_ns      505.05
set source_v    1e-3
set output_v    3e-3
set input_v     0.5e-3

# Steps alternate between 14 and 20 ps, in whole picoseconds so that the
# grid does not drift.
proc time_grid {end_ns} {
    set times {}
    set picoseconds 0
    set step 14
    set last [expr {round($end_ns * 1000.0)}]
    while {1} {
        lappend times [expr {$picoseconds * 1e-12}]
        if {$picoseconds >= $last} {
            break
        }
        incr picoseconds $step
        set step [expr {34 - $step}]
    }
    return $times
}

# Envelopes of the output tone, in times of ns.
proc rise {tau t} {
    global edge_ns
    expr {$t < $edge_ns ? 0.0 : 1.0 - exp(-($t - $edge_ns) / $tau)}
}

proc overshoot {tau t} {
    global edge_ns
    expr {$t < $edge_ns ? 0.0 : 1.0 + (10.0 ** 0.1 - 1.0) * exp(-($t - $edge_ns) / $tau)}
}

# Stretches as start, end and level in dB, the level 0 dB elsewhere.
proc stretches {list t} {
    foreach {start end level_db} $list {
        if {$t >= $start && $t < $end} {
            return [expr {10.0 ** ($level_db / 20.0)}]
        }
    }
    return 1.0
}

proc silent {t} {
    return 0.0
}

# IN without its tone.
proc decay_in {tau t} {
    global edge_ns
    expr {$t < $edge_ns ? 1.1 : 0.45 + 0.65 * exp(-($t - $edge_ns) / $tau)}
}

proc scaled_in {size tau t} {
    global edge_ns
    expr {$t < $edge_ns ? 0.45 + $size : 0.45 + $size * exp(-($t - $edge_ns) / $tau)}
}

proc flat_in {t} {
    return 0.45
}

# A bowl with its bottom at three quarters of the window, so that IN falls
# by 0.1 / 16 = 6.25 mV over the third quarter and rises as much over the
# last. The window W runs to 499.2357 ns after the edge.
proc bowl_in {t} {
    global edge_ns
    set window 499.2357
    expr {0.45 + 0.1 * (($t - $edge_ns - 0.75 * $window) / $window) ** 2}
}

# A fall that speeds up, 0.65 (9 - 4) / 16 = 203 mV over the third quarter
# and 0.65 (16 - 9) / 16 = 284 mV over the last.
proc accelerating_in {t} {
    global edge_ns
    set window 499.2357
    expr {$t < $edge_ns ? 1.1 : 1.1 - 0.65 * (($t - $edge_ns) / $window) ** 2}
}

# EN, in times of ns.
proc enable_ramp {t} {
    expr {$t < 5.0 ? 0.0 : $t > 5.1 ? 1.2 : 1.2 * ($t - 5.0) / 0.1}
}

proc enable_low {t} {
    return 0.0
}

proc enable_falling {t} {
    expr {$t < 5.0 ? 1.2 : $t > 5.1 ? 0.0 : 1.2 * (5.1 - $t) / 0.1}
}

# The files in the layout that wrdata gives with wr_singlescale and
# wr_vecnames. The output and the input carry the tone in phase with the
# source.
proc write_case {folder args} {
    global tone_hz end_ns source_v output_v input_v
    set options [dict merge [dict create \
        envelope {rise 40.0} \
        in       {decay_in 60.0} \
        en       enable_ramp \
        source_v $source_v \
        dc_v     0.0 \
        end_ns   $end_ns \
        power_w  7e-10] $args]

    set channel [open [file join $folder wake_op.txt] w]
    puts $channel " in              sleep_power    "
    puts $channel [format " %.12e  %.12e " 0.0 [dict get $options power_w]]
    close $channel

    set omega [expr {2.0 * acos(-1.0) * $tone_hz}]
    set envelope [dict get $options envelope]
    set in       [dict get $options in]
    set en       [dict get $options en]
    set tone     [dict get $options source_v]
    set dc       [dict get $options dc_v]

    set channel [open [file join $folder wake_tran.txt] w]
    puts $channel " time            v(EN)           v(src)          v(OUT)          v(IN)           "
    foreach time [time_grid [dict get $options end_ns]] {
        set t [expr {$time * 1e9}]
        set sine [expr {sin($omega * $time)}]
        puts $channel [format " %.12e  %.12e  %.12e  %.12e  %.12e " $time [{*}$en $t] \
            [expr {$tone * $sine}] \
            [expr {$dc + $output_v * [{*}$envelope $t] * $sine}] \
            [expr {[{*}$in $t] + $input_v * $sine}]]
    }
    close $channel
}

proc case_of {args} {
    set folder [new_folder]
    write_case $folder {*}$args
    return $folder
}

proc figures_of {args} {
    return [dict get [ossa::wake::figures [case_of {*}$args]] figures]
}

proc wake_of {args} {
    return [dict get [figures_of {*}$args] wake_ns]
}

# The expected value when the figure lies within the tolerance of it, and
# the figure itself otherwise.
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return $expected
    }
    return $value
}

# Text edits of one file of a case.
proc edit_line {path number script} {
    set lines [split [read_text $path] \n]
    set index [expr {$number - 1}]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    lset lines $index " [join [apply [list fields $script] $fields] {  }] "
    write_text $path [join $lines \n]
}

# One baseline case, copied for the tests that edit its files.
set baseline [case_of]

proc baseline_copy {} {
    global baseline
    set folder [new_folder]
    foreach name {wake_op.txt wake_tran.txt} {
        file copy [file join $baseline $name] $folder
    }
    return $folder
}

# ----------------------------------------------------------------------------
# Period integrals
# ----------------------------------------------------------------------------

# 0.2 V of DC and a 3 mV tone give a mean of 0.2 V and an amplitude of
# 3 mV in each of the first three periods.
test wake-integrals {period mean and amplitude of a tone on DC over uneven steps} -body {
    set time [time_grid 6.0]
    set omega [expr {2.0 * acos(-1.0) * $tone_hz}]
    set values [lmap value $time {expr {0.2 + 3e-3 * sin($omega * $value)}}]
    set crossings [lmap k {1 2 3 4} {expr {$k / $tone_hz}}]
    lmap integrals [ossa::wake::period_integrals $time $values $crossings] {
        lassign $integrals mean amplitude
        list [near $mean 0.2 [expr {0.2 * $integral_tolerance}]] \
            [near $amplitude 3e-3 [expr {3e-3 * $integral_tolerance}]]
    }
} -result {{0.2 3e-3} {0.2 3e-3} {0.2 3e-3}}

# ----------------------------------------------------------------------------
# Sleep power
# ----------------------------------------------------------------------------

# 1.5e-6 W is 1.5 uW.
test wake-sleep-power {the sleep power reads in uW} -body {
    format %.4f [dict get [figures_of power_w 1.5e-6] sleep_uw]
} -result 1.5000

test wake-sleep-rows {an operating-point file of two rows fails} -body {
    set folder [baseline_copy]
    write_text [file join $folder wake_op.txt] " in  sleep_power \n 0.0  7e-10 \n 0.0  8e-10 \n"
    ossa::wake::figures $folder
} -returnCodes error -match glob -result {*wake_op.txt line 3: 2 operating points, one is expected}

test wake-sleep-negative {a negative sleep power fails} -body {
    set folder [baseline_copy]
    write_text [file join $folder wake_op.txt] " in  sleep_power \n 0.0  -7e-10 \n"
    ossa::wake::figures $folder
} -returnCodes error -match glob -result {*wake_op.txt line 2: negative sleep power -7e-10 W}

test wake-sleep-infinite {a sleep power past the range of a double fails} -body {
    set folder [baseline_copy]
    write_text [file join $folder wake_op.txt] " in  sleep_power \n 0.0  1e999 \n"
    ossa::wake::figures $folder
} -returnCodes error -match glob -result {*wake_op.txt line 2: the sleep power Inf W is not finite}

test wake-sleep-column {an operating-point file without sleep_power fails} -body {
    set folder [baseline_copy]
    write_text [file join $folder wake_op.txt] " in  supply_power \n 0.0  7e-10 \n"
    ossa::wake::figures $folder
} -returnCodes error -match glob -result {*wake_op.txt line 1: the header holds 0 columns named sleep_power*}

# ----------------------------------------------------------------------------
# Wake time
# ----------------------------------------------------------------------------

# A (1 - exp(-x / 40 ns)) reaches 10^(-1/20) = 0.891251 of A where
# exp(-x / 40) = 0.108749, at x = 40 ln(9.19549) = 40 * 2.21871 = 88.7485 ns.
test wake-rise {an exponential rise of 40 ns reaches the 1 dB band 2.2187 tau after the edge} -body {
    near [wake_of envelope {rise 40.0}] 88.7485 $period_ns
} -result 88.7485

# The first period after the edge at 5.05 ns runs from 4 T = 5.7143 ns to
# 5 T = 7.1429 ns. Its centre lies at 6.4286 ns, 1.3786 ns after the edge.
# The stretch from 30 to 40 ns covers the periods from 21 T to 28 T.
test wake-band-inside {a stretch at -0.95 or +0.95 dB leaves the first-period bound} -body {
    list [near [wake_of envelope {stretches {30 40 -0.95}}] 1.3786 $step_tolerance_ns] \
        [near [wake_of envelope {stretches {30 40 0.95}}] 1.3786 $step_tolerance_ns]
} -result {1.3786 1.3786}

# The last period of the stretch is centred at 39.2857 ns at -1.05 dB, the
# next at 40.7143 ns at 0 dB. The level crosses -1 dB at
# 39.2857 + 1.42857 * 0.05 / 1.05 = 39.3537 ns, 34.3037 ns after the edge,
# and at +1.05 dB it crosses +1 dB at the same time.
test wake-band-past {a stretch at -1.05 or +1.05 dB ending at 40 ns sets the wake time} -body {
    list [near [wake_of envelope {stretches {30 40 -1.05}}] 34.3037 $step_tolerance_ns] \
        [near [wake_of envelope {stretches {30 40 1.05}}] 34.3037 $step_tolerance_ns]
} -result {34.3037 34.3037}

# As wake-band-past, with 0.5 V of DC on OUT.
test wake-output-dc {DC on the output does not move the wake time} -body {
    near [wake_of envelope {stretches {30 40 -1.05}} dc_v 0.5] 34.3037 $step_tolerance_ns
} -result 34.3037

# 1 + 0.258925 exp(-x / 20 ns) falls through 10^(1/20) = 1.122018 where
# exp(-x / 20) = 0.122018 / 0.258925 = 0.471249, at
# x = 20 ln(2.12202) = 20 * 0.752368 = 15.0474 ns.
test wake-overshoot {an overshoot to +2 dB sets the wake time where it falls through +1 dB} -body {
    near [wake_of envelope {overshoot 20.0}] 15.0474 $curve_tolerance_ns
} -result 15.0474

# Stretches from 20 to 30 ns and from 60 to 70 ns. The last period of the
# later one is centred at 69.2857 ns, the next at 70.7143 ns.
#   late at -1.5 dB: 69.2857 + 1.42857 * 0.5 / 1.5 = 69.7619 ns, 64.7119 ns
#   late at +6 dB:   69.2857 + 1.42857 * 5 / 6   = 70.4762 ns, 65.4262 ns
test wake-excursions {the wake time follows the later of two excursions, large or small, in either order} -body {
    list [near [wake_of envelope {stretches {20 30 6.0 60 70 -1.5}}] 64.7119 $step_tolerance_ns] \
        [near [wake_of envelope {stretches {20 30 -1.5 60 70 6.0}}] 65.4262 $step_tolerance_ns]
} -result {64.7119 65.4262}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# After the edge come 349 periods, from 4 T to 353 T = 504.286 ns. The last
# quarter holds 349 / 4 = 87.25, so 88 of them, from 265 T = 378.571 ns.
# The last 20 start at 333 T = 475.714 ns. The stretch from 400 to 420 ns
# (280 T to 294 T) lies inside the last quarter and before the last 20, so
# the final amplitude is the full one.
test wake-settle-inside {a stretch at -0.09 or +0.09 dB in the last quarter passes} -body {
    list [near [wake_of envelope {stretches {400 420 -0.09}}] 1.3786 $step_tolerance_ns] \
        [near [wake_of envelope {stretches {400 420 0.09}}] 1.3786 $step_tolerance_ns]
} -result {1.3786 1.3786}

test wake-settle-below {a stretch at -0.11 dB in the last quarter fails} -body {
    figures_of envelope {stretches {400 420 -0.11}}
} -returnCodes error -match glob -result {*wake_tran.txt: the output tone did not settle inside the window, the period at 419.286 ns lies -0.1* dB*}

test wake-settle-above {a stretch at +0.11 dB in the last quarter fails} -body {
    figures_of envelope {stretches {400 420 0.11}}
} -returnCodes error -match glob -result {*wake_tran.txt: the output tone did not settle inside the window, the period at 419.286 ns lies +0.1* dB*}

# One period at -0.5 dB, from 264 T = 377.143 ns just before the last
# quarter, or from 265 T = 378.571 ns as its first period, centred at
# 379.286 ns.
test wake-quarter-before {a period at -0.5 dB just before the last quarter passes} -body {
    near [wake_of envelope {stretches {377.142857 378.571429 -0.5}}] 1.3786 $step_tolerance_ns
} -result 1.3786

test wake-quarter-first {a period at -0.5 dB as the first of the last quarter fails} -body {
    figures_of envelope {stretches {378.571429 380.0 -0.5}}
} -returnCodes error -match glob -result {*did not settle inside the window, the period at 379.286 ns lies -0.* dB*, outside the 0.1 dB that the last 88 periods must keep}

# A (1 - exp(-x / 400 ns)) is 1 - exp(-373.5 / 400) = 0.607 of A at the
# start of the last quarter and 0.70 of A over the last 20 periods, 1.3 dB
# apart.
test wake-unsettled {a rise of 400 ns in a 500 ns window does not settle} -body {
    figures_of envelope {rise 400.0}
} -returnCodes error -match glob -result {*wake_tran.txt: the output tone did not settle inside the window*}

# 40 periods of 1.0 with a 2.0 at the 21st from last give a final
# amplitude of 20 / 20 = 1.0. At the 20th from last it gives 21 / 20 = 1.05.
test wake-final-periods {the final amplitude is the mean of the last 20 periods} -body {
    set amplitudes [lrepeat 40 1.0]
    list [ossa::wake::final_amplitude test [lreplace $amplitudes end-20 end-20 2.0]] \
        [ossa::wake::final_amplitude test [lreplace $amplitudes end-19 end-19 2.0]]
} -result {1.0 1.05}

test wake-final-count {fewer than 20 periods leave the final amplitude undefined} -body {
    ossa::wake::final_amplitude test [lrepeat 19 1.0]
} -returnCodes error -result {test: 19 tone periods, the final amplitude takes the last 20}

# ----------------------------------------------------------------------------
# Decay of IN
# ----------------------------------------------------------------------------

# The three means are exact for one exponential, so tau reads 60 ns.
test wake-in-tau {a decay of IN from 1.1 to 0.45 V with 60 ns reads 60 ns} -body {
    set tau [dict get [figures_of in {decay_in 60.0}] in_tau_ns]
    near $tau 60.0 [expr {60.0 * $tau_tolerance}]
} -result 60.0

test wake-in-flat {a flat IN is not measured and the other figures stand} -body {
    set result [ossa::wake::figures [case_of in flat_in]]
    list [dict keys [dict get $result figures]] [dict get $result unmeasured]
} -match glob -result {{sleep_uw wake_ns} {in_tau_ns {* mV over the last, less than the 10 uV that is measured, so IN had settled}}}

# W = 353 T - 5.05 = 504.2857 - 5.05 = 499.2357 ns, and 5 tau = 600 ns.
test wake-in-window {a decay of 120 ns in a 500 ns window fails on five time constants} -body {
    figures_of in {decay_in 120.0}
} -returnCodes error -match glob -result {*wake_tran.txt: the window of 499.236 ns after the enable edge is shorter than 5 time constants of IN (120.0* ns each)*}

# W / 5 = 99.847 ns. A tau of 98.85 ns is 0.99 of it, 100.85 ns 1.01.
test wake-in-window-inside {a decay of 98.85 ns in a window of 499.24 ns passes} -body {
    set tau [dict get [figures_of in {decay_in 98.85}] in_tau_ns]
    near $tau 98.85 [expr {98.85 * $tau_tolerance}]
} -result 98.85

test wake-in-window-past {a decay of 100.85 ns in a window of 499.24 ns fails} -body {
    figures_of in {decay_in 100.85}
} -returnCodes error -match glob -result {*shorter than 5 time constants of IN (100.8* ns each)*}

# IN = 0.45 + B exp(-x / 60 ns) changes over the last quarter by
# B (exp(-374.43 / 60) - exp(-499.24 / 60)) = B (0.0019490 - 0.0002435)
# = 0.0017055 B, so B = 6.4496 mV gives 11 uV and B = 5.2769 mV 9 uV.
test wake-in-floor-inside {a change of 11 uV over the last quarter is measured} -body {
    set tau [dict get [figures_of in {scaled_in 6.4496e-3 60.0}] in_tau_ns]
    near $tau 60.0 [expr {60.0 * $tau_tolerance}]
} -result 60.0

test wake-in-floor-past {a change of 9 uV over the last quarter is not measured} -body {
    dict get [ossa::wake::figures [case_of in {scaled_in 5.2769e-3 60.0}]] unmeasured
} -match glob -result {in_tau_ns {*by -0.009* mV over the last, less than the 10 uV that is measured, so IN had settled}}

test wake-in-sign {an IN that falls and then rises is not measured} -body {
    dict get [ossa::wake::figures [case_of in bowl_in]] unmeasured
} -match glob -result {in_tau_ns {IN changes by -6.25 mV over the third quarter of the window and by 6.2* mV over the last, which differ in sign*}}

test wake-in-speeding {an IN whose fall speeds up is not measured} -body {
    dict get [ossa::wake::figures [case_of in accelerating_in]] unmeasured
} -match glob -result {in_tau_ns {IN changes by -203.1 mV * and by -284.4 mV over the last, and the later change is not the smaller*}}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

foreach name {wake_op.txt wake_tran.txt} {
    test wake-missing-$name "a missing $name fails" -body {
        set folder [baseline_copy]
        file delete [file join $folder $name]
        ossa::wake::figures $folder
    } -returnCodes error -match glob -result "*$name: file not found"

    test wake-empty-$name "an empty $name fails" -body {
        set folder [baseline_copy]
        write_text [file join $folder $name] ""
        ossa::wake::figures $folder
    } -returnCodes error -match glob -result "*$name: the file is empty"

    test wake-truncated-$name "a $name cut inside its last line fails" -body {
        set folder [baseline_copy]
        set path [file join $folder $name]
        write_text $path [string range [read_text $path] 0 end-10]
        ossa::wake::figures $folder
    } -returnCodes error -match glob -result "*$name line *: the file ends inside a line, so it was cut short"

    test wake-garbled-$name "a garbled number in $name fails, naming the file and line" -body {
        set folder [baseline_copy]
        edit_line [file join $folder $name] 2 {lreplace $fields 1 1 1.2.3e-01}
        ossa::wake::figures $folder
    } -returnCodes error -match glob -result "*$name line 2: '1.2.3e-01' is not a number"
}

test wake-missing-column {a transient without v(src) fails, naming the column} -body {
    set folder [baseline_copy]
    set path [file join $folder wake_tran.txt]
    set kept {}
    foreach line [split [string trimright [read_text $path] \n] \n] {
        set fields [regexp -all -inline {\S+} $line]
        lappend kept " [join [lreplace $fields 2 2] {  }] "
    }
    write_text $path "[join $kept \n]\n"
    ossa::wake::figures $folder
} -returnCodes error -match glob -result {*wake_tran.txt line 1: the header holds 0 columns named v(src)*}

test wake-time-falling {a time that does not rise fails, naming the line} -body {
    set folder [baseline_copy]
    edit_line [file join $folder wake_tran.txt] 100 {lreplace $fields 0 0 1.0e-09}
    ossa::wake::figures $folder
} -returnCodes error -match glob -result {*wake_tran.txt line 100: the time 1e-9 s does not rise above *}

test wake-enable-low {an EN that never rises fails} -body {
    figures_of en enable_low
} -returnCodes error -match glob -result {*wake_tran.txt: v(en) never rises above 0 V, so the run has no enable edge}

test wake-enable-high {an EN that starts high fails} -body {
    figures_of en enable_falling
} -returnCodes error -match glob -result {*wake_tran.txt: v(en) starts at 1.2 V, at or above half its greatest value of 1.2 V, so the run does not start asleep}

test wake-source-silent {a v(src) without a tone fails} -body {
    figures_of source_v 0.0
} -returnCodes error -match glob -result {*wake_tran.txt: v(src) holds 0 whole tone periods after the enable edge at 5.05 ns, at least 80 are needed}

# A run to 119.9 ns holds the crossings from 4 T to 83 T = 118.571 ns,
# 79 periods in all.
test wake-source-short {a run with 79 periods after the edge fails} -body {
    figures_of end_ns 119.9
} -returnCodes error -match glob -result {*wake_tran.txt: v(src) holds 79 whole tone periods after the enable edge at 5.05 ns, at least 80 are needed}

test wake-output-silent {an output without a tone fails} -body {
    figures_of envelope silent
} -returnCodes error -match glob -result {*wake_tran.txt: no tone at the output, its final amplitude of 0 uV is below the floor of 1 uV}

# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

set post [file join $root benches lna_wake_post.tcl]

# Runs the post script on a folder and returns its exit code, its output
# and its error stream.
proc run_post {folder} {
    global post
    set errors $folder.stderr
    set code [catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] $post 2> $errors} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output [string trim [read_text $errors]]]
}

proc figure_lines {output} {
    return [regexp -all -line -inline {^\w+ += .*$} $output]
}

# 1.5e-6 W reads 1.5 uW, and the other two figures are those of
# wake-rise and wake-in-tau.
test wake-post-prints {the post script prints the three figures as name = number} -body {
    lassign [run_post [case_of power_w 1.5e-6]] code output errors
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) += (-?[0-9.]+(e[-+][0-9]+)?)$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        dict set values $name $value
    }
    list $code $errors [dict keys $values] [dict get $values sleep_uw] \
        [near [dict get $values wake_ns] 88.7485 $period_ns] \
        [near [dict get $values in_tau_ns] 60.0 [expr {60.0 * $tau_tolerance}]] \
        [lindex [split $output \n] 0]
} -result {0 {} {sleep_uw wake_ns in_tau_ns} 1.5 88.7485 60.0 {sleep_uw     = 1.5}}

test wake-post-unmeasured {on a flat IN the post script prints two figures and names the missing one} -body {
    lassign [run_post [case_of in flat_in]] code output errors
    list $code [llength [figure_lines $output]] [regexp -line {^in_tau_ns } $output] $errors
} -match glob -result {0 2 0 {lna_wake_post: in_tau_ns not measured: IN changes by *, so IN had settled}}

test wake-post-broken {on a cut transient the post script exits non-zero and prints no figure} -body {
    set folder [baseline_copy]
    set path [file join $folder wake_tran.txt]
    write_text $path [string range [read_text $path] 0 end-10]
    lassign [run_post $folder] code output errors
    list $code [figure_lines $output] $errors
} -match glob -result {1 {} {lna_wake_post: *wake_tran.txt line *: the file ends inside a line, so it was cut short}}

test wake-post-unsettled {on a tone that does not settle the post script prints no wake_ns} -body {
    lassign [run_post [case_of envelope {rise 400.0}]] code output errors
    list $code [figure_lines $output] $errors
} -match glob -result {1 {} {lna_wake_post: *did not settle inside the window*}}

test wake-post-window {on a window shorter than five time constants the post script prints nothing} -body {
    lassign [run_post [case_of in {decay_in 120.0}]] code output errors
    list $code [figure_lines $output] $errors
} -match glob -result {1 {} {lna_wake_post: *shorter than 5 time constants of IN*}}

test wake-post-folder {without SIGNOFF_DIR the post script reads the current folder} -body {
    set previous [pwd]
    cd $baseline
    set failed [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] $post} output]
    cd $previous
    if {$failed} {
        error $output
    }
    regexp -line -inline {^sleep_uw .*$} $output
} -result {{sleep_uw     = 0.0007}}

# ----------------------------------------------------------------------------
# Stand-in block through the netlisted testbench and ngspice
# ----------------------------------------------------------------------------

# The stand-in of tests/cases/lna_wake_standin.spice gives these figures
# as a hand calculation:
#   sleep_uw  = 1.2^2 / 1.2e6 W = 1.2 uW from its supply resistor;
#   wake_ns   = 40 ns ln(1 / (1 - 10^(-1/20))) = 88.75 ns from its envelope;
#   in_tau_ns = 100 pF (450 + 50) ohm = 50 ns from the bench's largest
#               DC block, the 50 ohm source and its input resistor.
# A sleep power read in W or mW, or a wake time from the wrong edge of EN,
# would miss each by far more than its tolerance.
set standin_folder [new_folder]
set standin_error [catch {run_bench $standin_folder wake [file join $here cases lna_wake_standin.spice]} standin_message]

test wake-bench-runs {the netlisted testbench runs with the stand-in as the block} -body {
    if {$standin_error} {
        error $standin_message
    }
    lsort [glob -tails -directory $standin_folder wake_*.txt]
} -result {wake_op.txt wake_tran.txt}

# The tone, the ports and the block are the targets', set as the deck's only
# three parameters.
test wake-bench-deck {the deck holds the largest DC block, the tone and the EN step} -body {
    set deck [read_text [file join $standin_folder lna_wake.spice]]
    list [regexp {(?m)^xdut IN OUT EN VDD VSS lna$} $deck] \
        [regexp {(?mi)^\.subckt} $deck] \
        [regexp {(?mi)^\.(temp|include)} $deck] \
        [regexp -all {(?mi)^\.param} $deck] \
        [regexp {(?m)^\.param band_low_hz=0\.7e9$} $deck] \
        [regexp {(?m)^\.param port_ohm=50\.0$} $deck] \
        [regexp {(?m)^\.param dc_block_largest=100e-12$} $deck] \
        [regexp {(?m)^Vvdd VDD 0 \{vdd\}$} $deck] \
        [regexp {(?m)^Ven EN 0 pwl\(0 0 5n 0 5\.1n \{vdd\}\)$} $deck] \
        [regexp {(?m)^Vsrc src 0 sin\(0 1m \{band_low_hz\}\)$} $deck] \
        [regexp {(?m)^Rsrc src p1 \{port_ohm\} } $deck] \
        [regexp {(?m)^C1 p1 IN \{dc_block_largest\} } $deck] \
        [regexp {(?m)^Rload OUT 0 \{port_ohm\} } $deck] \
        [regexp {(?m)^tran 20p 505n$} $deck]
} -result {1 0 0 3 1 1 1 1 1 1 1 1 1 1}

test wake-bench-sleep {sleep power of the stand-in through ngspice against a hand calculation} -body {
    format %.4f [dict get [dict get [ossa::wake::figures $standin_folder] figures] sleep_uw]
} -result 1.2000

test wake-bench-wake {wake time of the stand-in through ngspice against a hand calculation} -body {
    near [dict get [dict get [ossa::wake::figures $standin_folder] figures] wake_ns] 88.75 $period_ns
} -result 88.75

test wake-bench-in-tau {time constant of IN through ngspice against a hand calculation} -body {
    near [dict get [dict get [ossa::wake::figures $standin_folder] figures] in_tau_ns] 50.0 [expr {50.0 * $tau_tolerance}]
} -result 50.0

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
