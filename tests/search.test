# ============================================================================
# search.test    Tests of the LNA operating-point search
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1
source [file join $here bench.tcl]

set cases [file join $here cases search]

# ----------------------------------------------------------------------------
# Scratch folder and helpers
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-search-test-[pid]]
} else {
    set scratch [file join /tmp ossa-search-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch
set ossa::passives::folder [file join $scratch passives]
set ossa::lna::folder [file join $scratch lna]

set targets_path [file join $root design lna targets.tcl]
set limits_path  [file join $root signoff lna.limits.toml]
set targets [ossa::lna::targets $targets_path]
set limits  [ossa::lna::limits $limits_path]

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc rounded {values {places 6}} {
    return [lmap value $values {format %.${places}g $value}]
}

# A copy of the design's targets in the scratch folder with the value of
# each given key replaced. Each key must be set by exactly one command.
proc targets_copy {name changes} {
    set commands {}
    set command ""
    foreach line [split [read_text $::targets_path] \n] {
        append command $line \n
        if {[info complete $command]} {
            lappend commands $command
            set command ""
        }
    }
    dict for {key value} $changes {
        set found 0
        set index 0
        foreach command $commands {
            if {[string index [string trimleft $command] 0] ne "#" &&
                    [lrange $command 0 3] eq [list dict set targets $key]} {
                lset commands $index "[list dict set targets $key $value]\n"
                incr found
            }
            incr index
        }
        if {$found != 1} {
            error "targets_copy: $found commands set '$key' in $::targets_path"
        }
    }
    set folder [file join $::scratch targets]
    file mkdir $folder
    set path [file join $folder $name.tcl]
    write_text $path [join $commands ""]
    return $path
}

# A drawn candidate with a score and a power at the fast corner, in the
# form that ossa::search::evaluate returns.
proc candidate {score power {values {alpha 1.0}}} {
    return [dict create values $values score $score least $score meets [expr {$score >= 0.0}] \
        figures [dict create fast [dict create power_mw $power]]]
}

# ----------------------------------------------------------------------------
# Ranges and grid
# ----------------------------------------------------------------------------

set axis_order {
    mirror_current mirror_gm_id stage1_current stage1_gm_id
    stage2_current stage2_gm_id stage3_current stage3_drain
}

# The design's ranges with one axis changed or removed.
proc ranges_with {name {range ""}} {
    set search [dict get $::targets search]
    if {$range eq ""} {
        set search [dict remove $search $name]
    } else {
        dict set search $name $range
    }
    return [ossa::search::ranges [dict create search $search]]
}

test search-ranges-order {the ranges come back in the order of the axes, whatever the order given} -body {
    set given {}
    foreach name [lreverse $axis_order] {
        dict set given $name [dict get $targets search $name]
    }
    set result [ossa::search::ranges [dict create search $given]]
    list [expr {[dict keys $result] eq [list {*}$axis_order]}] [dict get $result stage3_drain] \
        [dict get $result mirror_current]
} -result {1 {0.5 0.8 5} {0.0002 0.0006 5}}

test search-ranges-none {targets without search ranges fail} -body {
    ossa::search::ranges {aim {}}
} -returnCodes error -result {search: the targets have no search ranges}

test search-ranges-missing-axis {a missing axis fails naming it} -body {
    ranges_with stage2_gm_id
} -returnCodes error -result {search: the search ranges have no axis 'stage2_gm_id'}

test search-ranges-unknown-axis {an unknown axis fails naming it} -body {
    set search [dict get $targets search]
    dict set search stage4_current {1e-3 2e-3 3}
    ossa::search::ranges [dict create search $search]
} -returnCodes error -match glob -result {search: unknown axis 'stage4_current', known axes are mirror_current, *}

test search-ranges-count-one {a count of 1 fails naming the axis} -body {
    ranges_with stage1_gm_id {4.0 7.0 1}
} -returnCodes error -result {search: axis stage1_gm_id has a count of '1', and two points or more are needed}

test search-ranges-count-two {a count of 2 is the least that holds} -body {
    dict get [ranges_with stage1_gm_id {4.0 7.0 2}] stage1_gm_id
} -result {4.0 7.0 2}

test search-ranges-count-garbled {a count that is no whole number fails naming the axis} -body {
    ranges_with mirror_gm_id {6.0 10.0 five}
} -returnCodes error -result {search: axis mirror_gm_id has a count of 'five', and two points or more are needed}

test search-ranges-low-garbled {a low end with a unit fails naming the axis} -body {
    ranges_with stage3_drain {0.5V 0.8 5}
} -returnCodes error -result {search: axis stage3_drain runs from '0.5V' to '0.8', which is no range of positive values}

test search-ranges-high-garbled {a high end that is no number fails naming the axis} -body {
    ranges_with stage2_current {0.8e-3 2.0mA 5}
} -returnCodes error -result {search: axis stage2_current runs from '0.8e-3' to '2.0mA', which is no range of positive values}

test search-ranges-reversed {a low end above the high end fails naming the axis} -body {
    ranges_with stage3_current {2.2e-3 1.2e-3 5}
} -returnCodes error -result {search: axis stage3_current runs from '2.2e-3' to '1.2e-3', which is no range of positive values}

test search-ranges-equal {a low end equal to the high end fails naming the axis} -body {
    ranges_with stage1_current {3.0e-3 3.0e-3 5}
} -returnCodes error -result {search: axis stage1_current runs from '3.0e-3' to '3.0e-3', which is no range of positive values}

test search-ranges-short {a range of two numbers fails naming the axis} -body {
    ranges_with mirror_current {0.2e-3 0.6e-3}
} -returnCodes error -result {search: axis mirror_current must give a low end, a high end and a count}

test search-grid-ends {the grid holds both ends of the range} -body {
    set values [ossa::search::grid 0.2e-3 0.6e-3 5]
    list [llength $values] [within [lindex $values 0] 0.2e-3 1e-18] [within [lindex $values end] 0.6e-3 1e-18]
} -result {5 ok ok}

# 1 to 2 in 5 points steps by 0.25.
test search-grid-steps {the grid steps evenly between its ends} -body {
    set values [ossa::search::grid 1.0 2.0 5]
    set steps {}
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        lappend steps [format %.12f [expr {$b - $a}]]
    }
    list [rounded $values] [lsort -unique $steps]
} -result {{1 1.25 1.5 1.75 2} 0.250000000000}

# ----------------------------------------------------------------------------
# Least quotient and ranking
# ----------------------------------------------------------------------------

test search-least-order {the least of two unequal quotients, in both orders} -body {
    list [ossa::search::least {s11_typical 0.30 power -0.25}] \
        [ossa::search::least {power -0.25 s11_typical 0.30}]
} -result {{power -0.25} {power -0.25}}

test search-least-three {the least quotient in the middle of three} -body {
    ossa::search::least {s11_typical 1.2 nf_slow_hot 0.05 power 0.4}
} -result {nf_slow_hot 0.05}

test search-least-tie {of two equal quotients the row listed first binds} -body {
    list [ossa::search::least {s11_slow_hot 0.2 nf_slow_hot 0.2}] \
        [ossa::search::least {nf_slow_hot 0.2 s11_slow_hot 0.2}]
} -result {{s11_slow_hot 0.2} {nf_slow_hot 0.2}}

test search-least-empty {no quotient fails} -body {
    ossa::search::least {}
} -returnCodes error -result {search: no quotient to rank}

test search-better-score {a greater score wins in both orders} -body {
    set high [candidate 0.31 10.0]
    set low [candidate 0.30 5.0]
    list [ossa::search::better $high $low] [ossa::search::better $low $high]
} -result {1 0}

test search-better-power {of equal scores the lower power at the fast corner wins, in both orders} -body {
    set lean [candidate 0.30 9.99]
    set heavy [candidate 0.30 10.0]
    list [ossa::search::better $lean $heavy] [ossa::search::better $heavy $lean]
} -result {1 0}

test search-better-equal {a candidate does not rank above its equal} -body {
    ossa::search::better [candidate 0.30 10.0] [candidate 0.30 10.0]
} -result 0

test search-better-failed {a failed candidate never ranks above a drawn one, in both orders} -body {
    set drawn [candidate -250.0 12.0]
    set failed [ossa::search::failed {alpha 1.0} "no rppd of that length"]
    list [ossa::search::better $failed $drawn] [ossa::search::better $drawn $failed]
} -result {0 1}

test search-better-none {any candidate ranks above none} -body {
    list [ossa::search::better [candidate -1.0 10.0] ""] \
        [ossa::search::better [ossa::search::failed {alpha 1.0} "no point"] ""]
} -result {1 1}

# ----------------------------------------------------------------------------
# Quotients
# ----------------------------------------------------------------------------

proc margins_of {margin} {
    set margins {}
    foreach key {s11_typical s21_typical nf_typical s11_slow_hot s21_slow_hot nf_slow_hot power} {
        dict set margins $key $margin
    }
    return $margins
}

# With the design's aims and the 11.7 mW limit: S11 and S21 over 1 dB,
# NF over 0.3 dB, 0.001 / 0.3 = 0.00333333, and power over 0.2 x 11.7 =
# 2.34 mW, 0.001 / 2.34 = 0.000427350.
test search-quotients-inside {margins just inside the aim's zero give positive quotients} -body {
    rounded [dict values [ossa::search::quotients [margins_of 0.001] $targets $limits]]
} -result {0.001 0.001 0.00333333 0.001 0.001 0.00333333 0.00042735}

test search-quotients-past {margins just past the aim's zero give negative quotients} -body {
    rounded [dict values [ossa::search::quotients [margins_of -0.001] $targets $limits]]
} -result {-0.001 -0.001 -0.00333333 -0.001 -0.001 -0.00333333 -0.00042735}

# Aims of 2, 4 and 0.5 dB and a power share of 0.25 of a 10 mW limit set
# apart every divisor: 1 / 2 = 0.5, 1 / 4 = 0.25, 1 / 0.5 = 2 and
# 1 / 2.5 = 0.4.
test search-quotients-divisors {each row is divided by its own aim} -body {
    set aims [dict create aim {s11_db 2.0  s21_db 4.0  nf_db 0.5  power_share 0.25}]
    ossa::search::quotients [margins_of 1.0] $aims {power {min 2.0 max 10.0}}
} -result {s11_typical 0.5 s21_typical 0.25 nf_typical 2.0 s11_slow_hot 0.5 s21_slow_hot 0.25 nf_slow_hot 2.0 power 0.4}

# ----------------------------------------------------------------------------
# Ends of the ranges and best figures
# ----------------------------------------------------------------------------

set small_ranges {alpha {1.0 2.0 5}  beta {10.0 20.0 5}  gamma {0.5 0.8 3}}

test search-on-bounds {values at the low end, at the high end and inside} -body {
    list [ossa::search::on_bounds {values {alpha 1.0 beta 20.0 gamma 0.65}} $small_ranges] \
        [ossa::search::on_bounds {values {alpha 1.25 beta 19.9 gamma 0.5}} $small_ranges] \
        [ossa::search::on_bounds {values {alpha 1.5 beta 15.0 gamma 0.65}} $small_ranges]
} -result {{alpha low beta high} {gamma low} {}}

proc figured {values s11 s21 nf power {failed ""}} {
    set figures {}
    foreach role {sizing check} {
        dict set figures $role [dict create s11_max_db $s11 s21_min_db $s21 nf_max_db $nf]
    }
    dict set figures fast power_mw $power
    set result [dict create values $values figures $figures score 0.0]
    if {$failed ne ""} {
        dict set result failed $failed
    }
    return $result
}

test search-best-figures-order {the least S11, NF and power and the greatest S21, in both orders} -body {
    set first [figured {alpha 1.0} -11.0 15.0 4.5 9.0]
    set second [figured {alpha 2.0} -12.0 14.0 4.0 10.0]
    set forward [ossa::search::best_figures [list $first $second]]
    set backward [ossa::search::best_figures [list $second $first]]
    list [expr {$forward eq $backward}] [dict get $forward s11_typical] [dict get $forward s21_slow_hot] \
        [dict get $forward nf_slow_hot] [dict get $forward power]
} -result {1 {-12.0 {alpha 2.0}} {15.0 {alpha 1.0}} {4.0 {alpha 2.0}} {9.0 {alpha 1.0}}}

test search-best-figures-failed {a failed candidate is skipped, even with better figures} -body {
    set drawn [figured {alpha 1.0} -11.0 15.0 4.5 9.0]
    set failed [figured {alpha 3.0} -30.0 30.0 1.0 1.0 "no rppd of that length"]
    set plain [ossa::search::failed {alpha 4.0} "no point"]
    set result [ossa::search::best_figures [list $failed $plain $drawn]]
    lsort -unique [lmap {key found} $result {lindex $found 1}]
} -result {{alpha 1.0}}

# ----------------------------------------------------------------------------
# Gate charge and gate returns
# ----------------------------------------------------------------------------

# C1 + C4 + C6 + C8 = 1 + 2 + 0.5 + 3 pF and M2 + M4 + M5 + M6 cgg =
# 0.6 + 0.4 + 0.3 + 0.2 pF, 8 pF in all, charged to 0.65 V by 0.26 mA:
# 8e-12 x 0.65 / 0.26e-3 = 20 ns. C2 and M1 are large and must not count.
test search-charge-time {the gate charge time of a small design against a hand calculation} -body {
    set design {
        capacitors {C1 1e-12  C2 100e-12  C4 2e-12  C6 0.5e-12  C8 3e-12}
        devices {M1 {cgg 50e-12}  M2 {cgg 0.6e-12}  M4 {cgg 0.4e-12}  M5 {cgg 0.3e-12}  M6 {cgg 0.2e-12}}
    }
    set result [ossa::search::charge_time $design 0.65 0.26e-3]
    list [within [dict get $result farad] 8e-12 1e-24] [within [dict get $result seconds] 20e-9 1e-20]
} -result {ok ok}

set committed [ossa::sizes::load [file join $root design lna sizes.tcl]]

# The gain magnitude A of each stage at the band's low edge, Rb from the
# rppd fit at res_bcs and -40 C, and Cc from the MIM fit at cap_bcs, all
# at fast_cold. A factor of 2 in Rb Cc or 1 in place of 1 + A is far
# outside the 1e-9 held here.
test search-gate-corners {each PMOS gate return against (1 + A) / (2 pi Rb Cc) at fast_cold} -body {
    set point [ossa::lna::operating_point $committed $targets fast_cold]
    set design [ossa::lna::design $committed $targets $point layout]
    set gates [ossa::search::gate_corners $design $committed $targets fast_cold]
    set at_low [ossa::lna::network $design 0.7e9]
    set pi [expr {acos(-1.0)}]
    set rows {}
    foreach {capacitor resistor gain} {C2 RB2 gain1 C5 RB4 gain2} {
        lassign [dict get $at_low $gain] real imaginary
        set swing [expr {hypot($real, $imaginary)}]
        set cc [dict get $committed $capacitor]
        set farad [expr {[dict get $cc count] * [ossa::passives::capacitance cap_bcs [dict get $cc w] [dict get $cc l]]}]
        set rb [dict get $committed $resistor]
        set ohm [ossa::passives::resistance res_bcs -40 [dict get $rb w] [dict get $rb l]]
        set hand [expr {(1.0 + $swing) / (2.0 * $pi * $ohm * $farad)}]
        set entry [dict get $gates $capacitor]
        lappend rows $capacitor [within [dict get $entry hertz] $hand [expr {1e-9 * $hand}]] \
            [within [dict get $entry seconds] [expr {$ohm * $farad}] [expr {1e-9 * $ohm * $farad}]] \
            [expr {[dict get $entry hertz] > 0.1e9 && [dict get $entry hertz] < 1e9}]
    }
    set rows
} -result {C2 ok ok 1 C5 ok ok 1}

# ----------------------------------------------------------------------------
# Search with a stand-in evaluation
# ----------------------------------------------------------------------------

# A score peaked at a known point, falling with the square of the distance
# on each axis scaled by its range. Points in the forbidden part of an axis
# fail as an undrawable point does. Every batch is counted.
set evaluated 0
proc peaked {peak forbidden batch} {
    incr ::evaluated [llength $batch]
    lmap values $batch {
        set failed 0
        dict for {name limit} $forbidden {
            if {[dict get $values $name] > $limit} {
                set failed 1
            }
        }
        if {$failed} {
            ossa::search::failed $values "the stand-in forbids this point"
        } else {
            set score 0.0
            foreach {name centre scale} $peak {
                set score [expr {$score - (([dict get $values $name] - $centre) / $scale) ** 2}]
            }
            candidate $score 10.0 $values
        }
    }
}

set peak_ranges {alpha {1.0 2.0 5}  beta {10.0 20.0 5}}

# The last grid steps 0.25 / 8 in alpha and 2.5 / 8 in beta after three
# halvings, so the best point lies within half a step of the peak.
test search-search-peak {the search finds a peak inside the ranges within half the last step} -body {
    set result [ossa::search::search $peak_ranges 2 3 [list peaked {alpha 1.37 1.0 beta 16.2 10.0} {}]]
    set best [dict get $result best values]
    list [within [dict get $best alpha] 1.37 [expr {0.125 / 8}]] [within [dict get $best beta] 16.2 [expr {1.25 / 8}]] \
        [ossa::search::on_bounds [dict get $result best] $peak_ranges]
} -result {ok ok {}}

# 2 passes x ((5 - 1) + (7 - 1)) x (3 + 1) + 1 = 81
test search-search-count {the search counts passes x sum (count - 1) x (refinements + 1) + 1 candidates} -body {
    set ::evaluated 0
    set ranges {alpha {1.0 2.0 5}  beta {10.0 20.0 7}}
    set result [ossa::search::search $ranges 2 3 [list peaked {alpha 1.37 1.0 beta 16.2 10.0} {}]]
    list [dict get $result count] [llength [dict get $result tried]] $::evaluated
} -result {81 81 81}

test search-search-start {the first candidate is the middle of every range} -body {
    set result [ossa::search::search $peak_ranges 1 0 [list peaked {alpha 1.37 1.0 beta 16.2 10.0} {}]]
    rounded [dict values [dict get [lindex [dict get $result tried] 0] values]]
} -result {1.5 15}

test search-search-low-high {a peak below alpha and above beta is found on those ends} -body {
    set result [ossa::search::search $peak_ranges 2 2 [list peaked {alpha 0.5 1.0 beta 25.0 10.0} {}]]
    list [rounded [dict values [dict get $result best values]]] [ossa::search::on_bounds [dict get $result best] $peak_ranges]
} -result {{1 20} {alpha low beta high}}

test search-search-high-low {a peak above alpha and below beta is found on those ends} -body {
    set result [ossa::search::search $peak_ranges 2 2 [list peaked {alpha 2.6 1.0 beta 5.0 10.0} {}]]
    list [rounded [dict values [dict get $result best values]]] [ossa::search::on_bounds [dict get $result best] $peak_ranges]
} -result {{2 10} {alpha high beta low}}

test search-search-failed-middle {a middle point that cannot be drawn fails the search} -body {
    ossa::search::search $peak_ranges 1 0 [list peaked {alpha 1.37 1.0 beta 16.2 10.0} {alpha 0.0}]
} -returnCodes error -result {search: the middle of the ranges cannot be drawn: the stand-in forbids this point}

# Alpha above 1.5 fails while the peak sits at 1.9, so the best drawn point
# is alpha 1.5.
test search-search-failed-skipped {the search never keeps a failed candidate} -body {
    set result [ossa::search::search $peak_ranges 2 2 [list peaked {alpha 1.9 1.0 beta 16.2 10.0} {alpha 1.5}]]
    set best [dict get $result best]
    list [dict exists $best failed] [rounded [dict get $best values alpha]]
} -result {0 1.5}

# ----------------------------------------------------------------------------
# Frontier
# ----------------------------------------------------------------------------

# A stand-in search that keeps the limits it was given and returns them.
set frontier_limits {}
proc limits_search {limits} {
    lappend ::frontier_limits $limits
    set best [dict create limits $limits meets [expr {[dict get $limits power max] >= 9.0}]]
    return [dict create best $best count 1 tried [list $best]]
}

set frontier_base {s11 {max -10.0}  power {min 2.0 max 11.7}}

test search-frontier-lines {one line per level, with the level in place of the power maximum} -body {
    set ::frontier_limits {}
    set lines [ossa::search::frontier {7.0 9.5 11.7} $frontier_base limits_search]
    list [llength $lines] [llength $::frontier_limits] \
        [lmap line $lines {list [lindex $line 0] [dict get [lindex $line 1] limits power]}] \
        [lsort -unique [lmap line $lines {dict get [lindex $line 1] limits s11}]]
} -result {3 3 {{7.0 {min 2.0 max 7.0}} {9.5 {min 2.0 max 9.5}} {11.7 {min 2.0 max 11.7}}} {{max -10.0}}}

test search-frontier-above {a level just above the power limit fails} -body {
    ossa::search::frontier {7.0 11.71} $frontier_base limits_search
} -returnCodes error -result {search: a frontier level of 11.71 mW lies above the power limit of 11.7 mW}

test search-frontier-garbled {a level with a unit fails} -body {
    ossa::search::frontier {7.0 9mW} $frontier_base limits_search
} -returnCodes error -result {search: a frontier level of '9mW' mW is not a positive number}

test search-frontier-zero {a level of zero fails} -body {
    ossa::search::frontier {0.0 7.0} $frontier_base limits_search
} -returnCodes error -result {search: a frontier level of '0.0' mW is not a positive number}

test search-frontier-negative {a negative level fails} -body {
    ossa::search::frontier {-7.0} $frontier_base limits_search
} -returnCodes error -result {search: a frontier level of '-7.0' mW is not a positive number}

set rising {{7.0 {meets 0}} {8.0 {meets 1}} {9.0 {meets 1}}}
set missing {{7.0 {meets 0}} {8.0 {meets 0}} {9.0 {meets 0}}}

test search-nearest-meets {the least level that meets, with the levels rising} -body {
    lindex [ossa::search::nearest $rising] 0
} -result 8.0

test search-nearest-meets-falling {the least level that meets, with the levels falling} -body {
    lindex [ossa::search::nearest [lreverse $rising]] 0
} -result 8.0

test search-nearest-none {the highest level when none meets, with the levels rising} -body {
    lindex [ossa::search::nearest $missing] 0
} -result 9.0

test search-nearest-none-falling {the highest level when none meets, with the levels falling} -body {
    lindex [ossa::search::nearest [lreverse $missing]] 0
} -result 9.0

# ----------------------------------------------------------------------------
# Worker processes
# ----------------------------------------------------------------------------

proc stand_in {script args} {
    return [concat [list [info nameofexecutable] [file join $::cases $script]] $args]
}

set requests [lmap index {1 2 3 4 5} {list targets limits factors [list alpha $index]}]

test search-share-order {answers of two workers come back in the order of the requests} -setup {
    set workers [ossa::search::start_workers 2 [stand_in worker_echo.tcl]]
} -body {
    set answers [ossa::search::share $workers $requests]
    set ids [lmap answer $answers {lindex $answer 0}]
    list [expr {[lmap answer $answers {lindex $answer 1}] eq $requests}] \
        [expr {[lindex $ids 0] != [lindex $ids 1]}] \
        [expr {[lindex $ids 0] == [lindex $ids 2] && [lindex $ids 2] == [lindex $ids 4]}] \
        [expr {[lindex $ids 1] == [lindex $ids 3]}]
} -cleanup {
    ossa::search::stop_workers $workers
} -result {1 1 1 1}

test search-share-failed {failed answers become failed candidates of the values asked for} -setup {
    set workers [ossa::search::start_workers 2 [stand_in worker_failed.tcl]]
} -body {
    set answers [ossa::search::share $workers [lrange $requests 0 2]]
    lmap answer $answers {
        list [dict get $answer values] [dict get $answer failed] [dict get $answer meets] \
            [ossa::search::better [candidate -500.0 12.0] $answer]
    }
} -cleanup {
    ossa::search::stop_workers $workers
} -result {{{alpha 1} {the stand-in draws no point} 0 1} {{alpha 2} {the stand-in draws no point} 0 1} {{alpha 3} {the stand-in draws no point} 0 1}}

# A worker that has already exited fails the write of the request, one
# that exits later the read of the answer. Either fails the batch.
test search-share-stopped {a worker that stops fails the batch} -setup {
    set workers [ossa::search::start_workers 2 [stand_in worker_exit.tcl]]
} -body {
    ossa::search::share $workers $requests
} -cleanup {
    ossa::search::stop_workers $workers
} -returnCodes error -match regexp -result {^search: a worker stopped (without an answer|before its request)$}

test search-share-garbage {an answer of an unknown kind fails the batch} -setup {
    set workers [ossa::search::start_workers 2 [stand_in worker_garbage.tcl {done 42}]]
} -body {
    ossa::search::share $workers $requests
} -cleanup {
    ossa::search::stop_workers $workers
} -returnCodes error -result {search: a worker answered 'done 42'}

test search-share-garbled {an answer that is no list fails the batch} -setup {
    set workers [ossa::search::start_workers 2 [stand_in worker_garbage.tcl "\{ok 42"]]
} -body {
    ossa::search::share $workers $requests
} -cleanup {
    ossa::search::stop_workers $workers
} -returnCodes error -result "search: a worker answered '\{ok 42'"

test search-share-empty {an empty answer fails the batch} -setup {
    set workers [ossa::search::start_workers 1 [stand_in worker_garbage.tcl ""]]
} -body {
    ossa::search::share $workers $requests
} -cleanup {
    ossa::search::stop_workers $workers
} -returnCodes error -result {search: a worker answered ''}

# The worker command of the package answers a request without every axis
# and a line that is no list each with failed, and serves on after both.
test search-serve-failed {the search worker answers failed to a bad request and serves on} -body {
    set input "targets limits factors {mirror_current 0.24e-3}\n\{\n"
    set output [exec [info nameofexecutable] [file join $root bin ossa] search-worker \
        --tables [file join $root build tables] --run [file join $scratch serve] << $input]
    lmap line [split $output \n] {list [lindex $line 0] [lindex $line 1]}
} -result {{failed {search: no value of axis 'mirror_gm_id'}} {failed {unmatched open brace in list}}}

# ----------------------------------------------------------------------------
# Targets of the search
# ----------------------------------------------------------------------------

proc read_targets {name changes} {
    ossa::lna::targets [targets_copy $name $changes]
}

test search-targets-copy {an unchanged copy of the targets loads} -body {
    expr {[read_targets unchanged {}] eq $targets}
} -result 1

test search-targets-aim-missing {an aim without power_share fails naming the file} -body {
    read_targets aim_missing [list aim [dict remove [dict get $targets aim] power_share]]
} -returnCodes error -match glob -result {lna: targets in */aim_missing.tcl: aim must give s11_db, s21_db, nf_db, power_share and nothing else}

test search-targets-aim-unknown {an aim with an unknown key fails naming the file} -body {
    read_targets aim_unknown [list aim [dict replace [dict get $targets aim] gain_db 1.0]]
} -returnCodes error -match glob -result {lna: targets in */aim_unknown.tcl: aim must give s11_db, s21_db, nf_db, power_share and nothing else}

test search-targets-aim-zero {an NF aim of zero fails naming the file} -body {
    read_targets aim_zero [list aim [dict replace [dict get $targets aim] nf_db 0.0]]
} -returnCodes error -match glob -result {lna: targets in */aim_zero.tcl: aim nf_db '0.0' is not a positive number}

test search-targets-aim-garbled {an S11 aim with a unit fails naming the file} -body {
    read_targets aim_garbled [list aim [dict replace [dict get $targets aim] s11_db 1dB]]
} -returnCodes error -match glob -result {lna: targets in */aim_garbled.tcl: aim s11_db '1dB' is not a positive number}

test search-targets-wake-missing {a wake without charge_share fails naming the file} -body {
    read_targets wake_missing [list wake [dict remove [dict get $targets wake] charge_share]]
} -returnCodes error -match glob -result {lna: targets in */wake_missing.tcl: wake must give aim_ns, charge_share and nothing else}

test search-targets-wake-unknown {a wake with an unknown key fails naming the file} -body {
    read_targets wake_unknown [list wake {aim_ns 20.0  charge_part 0.5}]
} -returnCodes error -match glob -result {lna: targets in */wake_unknown.tcl: wake must give aim_ns, charge_share and nothing else}

test search-targets-wake-negative {a negative wake aim fails naming the file} -body {
    read_targets wake_negative [list wake {aim_ns -20.0  charge_share 0.5}]
} -returnCodes error -match glob -result {lna: targets in */wake_negative.tcl: wake aim_ns '-20.0' is not a positive number}

test search-targets-counts-missing {search counts without jobs fail naming the file} -body {
    read_targets counts_missing [list search_counts {passes 2  refinements 2}]
} -returnCodes error -match glob -result {lna: targets in */counts_missing.tcl: search_counts must give passes, refinements, jobs and nothing else}

test search-targets-counts-unknown {search counts with an unknown key fail naming the file} -body {
    read_targets counts_unknown [list search_counts {passes 2  refinements 2  jobs 2  threads 2}]
} -returnCodes error -match glob -result {lna: targets in */counts_unknown.tcl: search_counts must give passes, refinements, jobs and nothing else}

test search-targets-counts-zero {no pass fails naming the file} -body {
    read_targets counts_zero [list search_counts {passes 0  refinements 2  jobs 2}]
} -returnCodes error -match glob -result {lna: targets in */counts_zero.tcl: search_counts passes '0' is not a whole count}

test search-targets-counts-negative {a refinement count of -1 fails naming the file} -body {
    read_targets counts_negative [list search_counts {passes 2  refinements -1  jobs 2}]
} -returnCodes error -match glob -result {lna: targets in */counts_negative.tcl: search_counts refinements '-1' is not a whole count}

test search-targets-counts-fraction {a job count of 1.5 fails naming the file} -body {
    read_targets counts_fraction [list search_counts {passes 2  refinements 2  jobs 1.5}]
} -returnCodes error -match glob -result {lna: targets in */counts_fraction.tcl: search_counts jobs '1.5' is not a whole count}

test search-targets-counts-least {one pass, no refinement and one job load} -body {
    dict get [read_targets counts_least [list search_counts {passes 1  refinements 0  jobs 1}]] search_counts
} -result {passes 1  refinements 0  jobs 1}

test search-targets-frontier-flat {a frontier level repeated fails naming the file} -body {
    read_targets frontier_flat [list frontier_mw {7.0  8.0  8.0  9.0}]
} -returnCodes error -match glob -result {lna: targets in */frontier_flat.tcl: frontier_mw must rise through positive levels, '8.0' does not}

test search-targets-frontier-falling {frontier levels that fall fail naming the file} -body {
    read_targets frontier_falling [list frontier_mw {9.0  8.0  7.0}]
} -returnCodes error -match glob -result {lna: targets in */frontier_falling.tcl: frontier_mw must rise through positive levels, '8.0' does not}

test search-targets-frontier-zero {a frontier level of zero fails naming the file} -body {
    read_targets frontier_zero [list frontier_mw {0.0  8.0}]
} -returnCodes error -match glob -result {lna: targets in */frontier_zero.tcl: frontier_mw must rise through positive levels, '0.0' does not}

test search-targets-frontier-empty {a frontier without levels fails naming the file} -body {
    read_targets frontier_empty [list frontier_mw {}]
} -returnCodes error -match glob -result {lna: targets in */frontier_empty.tcl: frontier_mw holds no level}

test search-targets-fast-corner {a fast corner that is no corner of the kit fails naming the file} -body {
    read_targets fast_corner [list fast_corner nocorner]
} -returnCodes error -match glob -result {lna: targets in */fast_corner.tcl: fast_corner: kit: unknown corner 'nocorner', known corners are typical, slow_hot, fast_cold}

test search-targets-allowance-power {an allowance without power_mw fails naming the file} -body {
    read_targets allowance_power [list allowance [dict remove [dict get $targets allowance] power_mw]]
} -returnCodes error -match glob -result {lna: targets in */allowance_power.tcl: allowance holds 3 numbers, 4 are expected}

# The allowance keeps four numbers, so only its keys tell the misspelling.
test search-targets-allowance-key {an allowance with power_mw misspelled fails naming the file} -body {
    set allowance [dict remove [dict get $targets allowance] power_mw]
    read_targets allowance_key [list allowance [dict replace $allowance power_mv 0.83]]
} -returnCodes error -match glob -result {lna: targets in */allowance_key.tcl: *allowance*}

test search-targets-range {a search range that falls fails naming the file and the axis} -body {
    set search [dict replace [dict get $targets search] stage3_drain {0.80 0.50 5}]
    read_targets range_falling [list search $search]
} -returnCodes error -match glob -result {*/range_falling.tcl*stage3_drain*}

# ----------------------------------------------------------------------------
# One search from the command line
# ----------------------------------------------------------------------------

# Two points an axis with no refinement keep the run short. With a count
# of 2 the middle point is the high end, so each range ends at the
# targets' own point. 1 pass x 8 axes x (2 - 1) x 1 + 1 = 9 candidates.
set command_ranges {
    mirror_current   {0.22e-3  0.24e-3  2}
    mirror_gm_id     {7.8      8.2      2}
    stage1_current   {3.8e-3   3.95e-3  2}
    stage1_gm_id     {5.2      5.5      2}
    stage2_current   {1.3e-3   1.4e-3   2}
    stage2_gm_id     {4.2      4.5      2}
    stage3_current   {1.55e-3  1.65e-3  2}
    stage3_drain     {0.62     0.645    2}
}
set command_error [catch {
    set command_targets [targets_copy command [list search $command_ranges \
        search_counts {passes 1  refinements 0  jobs 2}]]
    set command_output [exec [info nameofexecutable] [file join $root bin ossa] search lna \
        --targets $command_targets --limits $limits_path --tables [file join $root build tables] \
        --run [file join $scratch command run] --report [file join $scratch command report.txt] 2>@1]
} command_message]

proc command_report {} {
    if {$::command_error} {
        error "the search failed: $::command_message"
    }
    return [read_text [file join $::scratch command report.txt]]
}

proc command_lines {pattern what} {
    set rows {}
    foreach line [split [command_report] \n] {
        set found [regexp -inline -- $pattern $line]
        if {[llength $found]} {
            lappend rows [lrange $found 1 end]
        }
    }
    if {![llength $rows]} {
        error "the search report holds no line of $what"
    }
    return $rows
}

test search-command-runs {the search exits 0 and prints what it writes to the report} -body {
    expr {"$command_output\n" eq [command_report]}
} -result 1

test search-command-count {the search prints its count of candidates on two processes} -body {
    command_lines {^  (\d+) candidates on (\d+) processes in [\d.]+ s, \d+ ms a candidate on one$} "the count"
} -result {{9 2}}

# Figures, margins and aims are printed to 0.01, so a quotient printed
# from unrounded values lies within 0.005 / aim + 0.005 of the printed
# margin over the printed aim, 0.022 for the 0.3 dB aim of NF. The test
# allows 0.001 more for the printing of the aims.
test search-command-rows {one row each with figure, margin, aim and quotient} -body {
    set number {(-?[\d.]+)}
    set rows [command_lines "^  (\\S+)\\s+$number (dB|mW)\\s+$number (dB|mW)\\s+$number (dB|mW)\\s+$number\$" "the rows"]
    lmap row $rows {
        lassign $row key figure unit margin - aim - quotient
        list $key $unit $aim [within $quotient [expr {$margin / $aim}] [expr {0.005 / $aim + 0.006}]]
    }
} -result {{s11_typical dB 1.00 ok} {s21_typical dB 1.00 ok} {nf_typical dB 0.30 ok} {s11_slow_hot dB 1.00 ok} {s21_slow_hot dB 1.00 ok} {nf_slow_hot dB 0.30 ok} {power mW 2.34 ok}}

test search-command-charge {the gate charge line holds the allowed 20 ns x 0.5 and its verdict} -body {
    lassign [lindex [command_lines {^  gate charge: ([\d.]+) pF to VBN in ([\d.]+) ns, allowed ([\d.]+) ns, (met|missed)$} \
        "the gate charge"] 0] farad seconds allowed verdict
    list $allowed [expr {($seconds <= $allowed) == ($verdict eq "met")}] [expr {$farad > 1.0 && $farad < 20.0}]
} -result {10.00 1 1}

test search-command-window {the gate return lines and the Rb Cc window line} -body {
    set gates [command_lines {^  (C\d) gate return at (\S+): A [\d.]+, Rb Cc [\d.]+ ns, corner [\d.]+ GHz$} "the gate returns"]
    list $gates [llength [command_lines {^  Rb Cc window: (met|missed)$} "the Rb Cc window"]]
} -result {{{C2 fast_cold} {C5 fast_cold}} 1}

test search-command-usage {the search command names only the lna} -body {
    exec [info nameofexecutable] [file join $root bin ossa] search amplifier
} -returnCodes error -match glob -result {*usage: ossa search lna*}

# ----------------------------------------------------------------------------
# One candidate against the sizer
# ----------------------------------------------------------------------------

# The targets' own point with unity factors, against the prediction of the
# committed sizes, which the sizer writes from that point. The candidate
# takes R1 and R2 from a 5 x 3 grid and runs the coupling rules once, so
# its figures at slow_hot stand some tenths of a dB from the sizer's. A
# tolerance of 0.5 dB still holds a factor of 2 in |S11|, |S21| or the
# noise factor, 6 dB or 3 dB away, and any swapped sign.
set own_point {
    mirror_current 0.24e-3  mirror_gm_id 8.2  stage1_current 3.95e-3  stage1_gm_id 5.5
    stage2_current 1.4e-3   stage2_gm_id 4.5  stage3_current 1.65e-3  stage3_drain 0.645
}
set unity {M1 1.0 M2 1.0 M3 1.0 M4 1.0 M5 1.0 M6 1.0}

proc own_candidate {} {
    if {![info exists ::own_candidate]} {
        set ::own_candidate [ossa::search::evaluate $::targets $::limits $::own_point $::unity]
    }
    return $::own_candidate
}

test search-evaluate-sizer {S11, S21 and NF of the targets' point at slow_hot against the sizer within 0.5 dB} -body {
    set predicted [ossa::lna::predict [dict create sizes $committed] $targets $limits]
    set sizer [dict get $predicted corners {slow_hot layout}]
    set figures [dict get [own_candidate] figures check]
    lmap key {s11_max_db s21_min_db nf_max_db} {
        list $key [within [dict get $figures $key] [dict get $sizer $key] 0.5]
    }
} -result {{s11_max_db ok} {s21_min_db ok} {nf_max_db ok}}

# 11.7 mW less the power at fast_cold and the 0.83 mW allowance, and
# the S11 margin at slow_hot, -10 dB less the figure and 0.26 dB.
test search-evaluate-margins {the power and S11 margins of the targets' point against a hand calculation} -body {
    set own [own_candidate]
    set power [dict get $own figures fast power_mw]
    set s11 [dict get $own figures check s11_max_db]
    list [within [dict get $own margins power] [expr {11.7 - $power - 0.83}] 1e-9] \
        [within [dict get $own margins s11_slow_hot] [expr {-10.0 - $s11 - 0.26}] 1e-9] \
        [within [dict get $own quotients power] [expr {(11.7 - $power - 0.83) / 2.34}] 1e-9]
} -result {ok ok ok}

# ----------------------------------------------------------------------------
# Checks in the score
# ----------------------------------------------------------------------------

# Gate returns at 0.10 GHz pass the 0.15 GHz window; one at 0.30 GHz
# misses it by a factor of 2.
set gates_pass {C2 {gain 3.0 seconds 5e-9 hertz 1.0e8} C5 {gain 3.0 seconds 5e-9 hertz 1.0e8}}
set gates_miss {C2 {gain 3.0 seconds 5e-9 hertz 1.0e8} C5 {gain 9.0 seconds 5e-9 hertz 3.0e8}}
set charge_pass {farad 8e-12 seconds 9e-9 allowed 1e-8 met 1}
set charge_miss {farad 8e-12 seconds 1.5e-8 allowed 1e-8 met 0}

test search-score-pass {a candidate that passes both checks scores its least quotient} -body {
    ossa::search::score 0.4 $charge_pass $gates_pass 1 0.15e9
} -result 0.4

test search-score-charge {the best candidate that misses the gate charge ranks below a worse one that passes} -body {
    set missed [ossa::search::score 2.0 $charge_miss $gates_pass 1 0.15e9]
    set passed [ossa::search::score 0.1 $charge_pass $gates_pass 1 0.15e9]
    list [expr {$passed > $missed}] [format %.3f $missed]
} -result {1 -98.500}

test search-score-window {the best candidate that misses the Rb Cc window ranks below a worse one that passes} -body {
    set missed [ossa::search::score 2.0 $charge_pass $gates_miss 0 0.15e9]
    set passed [ossa::search::score 0.1 $charge_pass $gates_pass 1 0.15e9]
    list [expr {$passed > $missed}] [format %.3f $missed]
} -result {1 -99.000}

test search-score-nearer {of two that miss the window, the nearer one scores higher} -body {
    set far [ossa::search::score 1.0 $charge_pass $gates_miss 0 0.15e9]
    set near [ossa::search::score 1.0 $charge_pass \
        {C2 {gain 3.0 seconds 5e-9 hertz 1.0e8} C5 {gain 5.0 seconds 5e-9 hertz 1.8e8}} 0 0.15e9]
    expr {$near > $far}
} -result 1

# ----------------------------------------------------------------------------
# A specification that no point meets
# ----------------------------------------------------------------------------

# NF at most 3 dB is tighter than the locked 5.88 dB and out of reach of
# every point, so the sizer must still write the sizes of the best point,
# mark the unmet rows, print the best figure of each and the nearest
# frontier line, and exit non-zero.
set unmet_limits [file join $scratch unmet limits.toml]
file mkdir [file dirname $unmet_limits]
write_text $unmet_limits [string map {"max     = 5.88" "max     = 3.0"} [read_text $limits_path]]
set unmet_sizes [file join $scratch unmet sizes.tcl]
set unmet_report [file join $scratch unmet report.txt]
set unmet_failed [catch {
    exec [info nameofexecutable] [file join $root bin ossa] size lna --search \
        --output $unmet_sizes --report $unmet_report --targets $command_targets --limits $unmet_limits \
        --tables [file join $root build tables] --run [file join $scratch unmet run] 2>@1
} unmet_output]

test search-unmet-exit {the sizer exits non-zero and says that no point meets} -body {
    list $unmet_failed [string match "*size: no point of the search meets every row and check*" $unmet_output]
} -result {1 1}

test search-unmet-sizes {the sizes of the best point are written and mark both NF rows} -body {
    set text [read_text $unmet_sizes]
    list [llength [regexp -all -inline {# Unmet: nf_typical, [0-9.]+ dB past its limit} $text]] \
        [llength [regexp -all -inline {# Unmet: nf_slow_hot, [0-9.]+ dB past its limit} $text]] \
        [dict exists [ossa::sizes::load $unmet_sizes] M1]
} -result {1 1 1}

test search-unmet-best {the report gives the best NF reached, its limit and the point that reached it} -body {
    set text [read_text $unmet_report]
    list [regexp {nf_slow_hot unmet: best [0-9.]+ dB against the limit of 3.0 dB, at mirror_current} $text] \
        [regexp {nf_typical unmet: best [0-9.]+ dB against the limit of 3.0 dB, at mirror_current} $text]
} -result {1 1}

test search-unmet-frontier {the report ends its search with the nearest frontier line} -body {
    set lines [split [read_text $unmet_report] \n]
    set at [lsearch $lines "*Nearest line of the frontier:*"]
    list [expr {$at >= 0}] [regexp {^\s+11\.70 } [lindex $lines $at+2]]
} -result {1 1}

test search-unmet-garbled-limits {a garbled limits file fails naming the file} -body {
    set path [file join $scratch unmet garbled.toml]
    write_text $path "\[\[spec\]\]\nfigure = \"rf.nf_max_db\"\nmax = 3.0\n"
    catch {exec [info nameofexecutable] [file join $root bin ossa] size lna --search \
        --output [file join $scratch unmet garbled.tcl] --limits $path --targets $command_targets 2>@1} output
    set output
} -match glob -result {*garbled.toml*}

test search-unmet-missing-limits {a missing limits file fails naming the file} -body {
    catch {exec [info nameofexecutable] [file join $root bin ossa] size lna --search \
        --output [file join $scratch unmet missing.tcl] --limits [file join $scratch absent.toml] \
        --targets $command_targets 2>@1} output
    set output
} -match glob -result {*absent.toml*}

file delete -force $scratch

cleanupTests
