# ============================================================================
# search.tcl    Operating-point search and frontier of the LNA sizer
# ============================================================================

namespace eval ossa::search {
    namespace export ranges evaluate search frontier

    # Axes of the search and the place of each in the operating point
    variable axes {
        mirror_current   {mirror current}
        mirror_gm_id     {mirror gm_id}
        stage1_current   {stage1 current}
        stage1_gm_id     {stage1 pmos_gm_id}
        stage2_current   {stage2 current}
        stage2_gm_id     {stage2 pmos_gm_id}
        stage3_current   {stage3 current}
        stage3_drain     {stage3 drain}
    }

    # Rows that a candidate is judged on, with the corner of each
    variable rows {
        s11_typical   {row s11  corner sizing}
        s21_typical   {row s21  corner sizing}
        nf_typical    {row nf   corner sizing}
        s11_slow_hot  {row s11  corner check}
        s21_slow_hot  {row s21  corner check}
        nf_slow_hot   {row nf   corner check}
        power         {row power corner fast}
    }

    # Feedback grid of one candidate, log points per resistor
    variable feedback_points {R1 5 R2 3}

    # A candidate that fails a check scores this far below every candidate
    # that passes both.
    variable check_penalty 100.0
}

# ----------------------------------------------------------------------------
# Ranges of the targets
# ----------------------------------------------------------------------------

# The search ranges of the targets, each axis {low high count} with two
# points or more, in the order of the axes.
proc ossa::search::ranges {targets} {
    variable axes
    if {![dict exists $targets search]} {
        error "search: the targets have no search ranges"
    }
    set given [dict get $targets search]
    if {[catch {dict size $given}]} {
        error "search: the search ranges are not a dictionary"
    }
    foreach name [dict keys $given] {
        if {![dict exists $axes $name]} {
            error "search: unknown axis '$name', known axes are [join [dict keys $axes] {, }]"
        }
    }
    set result {}
    foreach name [dict keys $axes] {
        if {![dict exists $given $name]} {
            error "search: the search ranges have no axis '$name'"
        }
        set range [dict get $given $name]
        if {[llength $range] != 3} {
            error "search: axis $name must give a low end, a high end and a count"
        }
        lassign $range low high count
        if {![string is double -strict $low] || ![string is double -strict $high] || $low <= 0 || $high <= $low} {
            error "search: axis $name runs from '$low' to '$high', which is no range of positive values"
        }
        if {![string is integer -strict $count] || $count < 2} {
            error "search: axis $name has a count of '$count', and two points or more are needed"
        }
        dict set result $name [list [expr {double($low)}] [expr {double($high)}] $count]
    }
    return $result
}

# Evenly spaced values between two ends, ends included.
proc ossa::search::grid {low high count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$low + ($high - $low) * $index / double($count - 1)}]
    }
    return $values
}

# The operating point of the sizer for one value of each axis.
proc ossa::search::point {values} {
    variable axes
    set point {}
    dict for {name place} $axes {
        if {![dict exists $values $name]} {
            error "search: no value of axis '$name'"
        }
        dict set point {*}$place [dict get $values $name]
    }
    return $point
}

# ----------------------------------------------------------------------------
# Aims and checks
# ----------------------------------------------------------------------------

# Margin of each row in the specification's units, and the quotient of each
# over the margin that the design aims at.
proc ossa::search::quotients {margins targets limits} {
    variable rows
    set aim [dict get $targets aim]
    set power_aim [expr {[dict get $aim power_share] * [dict get $limits power max]}]
    set result {}
    dict for {key entry} $rows {
        set margin [dict get $margins $key]
        set divisor [expr {[dict get $entry row] eq "power" ? $power_aim :
            [dict get $aim "[dict get $entry row]_db"]}]
        dict set result $key [expr {$margin / $divisor}]
    }
    return $result
}

# The least quotient and its row. Of two equal quotients the one listed
# first in the rows binds.
proc ossa::search::least {quotients} {
    set row ""
    set value ""
    dict for {key quotient} $quotients {
        if {$value eq "" || $quotient < $value} {
            set row $key
            set value $quotient
        }
    }
    if {$row eq ""} {
        error "search: no quotient to rank"
    }
    return [list $row $value]
}

# Time for the reference current to charge the NMOS gate networks to VBN:
# the coupling capacitors of the NMOS gates, the VBN capacitor C8 and the
# gates themselves.
proc ossa::search::charge_time {design vbn current} {
    set farad 0.0
    foreach name {C1 C4 C6 C8} {
        set farad [expr {$farad + [dict get $design capacitors $name]}]
    }
    foreach name {M2 M4 M5 M6} {
        set farad [expr {$farad + [dict get $design devices $name cgg]}]
    }
    return [dict create farad $farad seconds [expr {$farad * $vbn / $current}]]
}

# Corner of each PMOS gate return at the corner of the highest stage gain,
# where Rb Cc is also the least: (1 + A) / (2 pi Rb Cc).
proc ossa::search::gate_corners {design sizes targets corner} {
    set low [lindex [dict get $targets band] 0]
    set at_low [ossa::lna::network $design $low]
    set result {}
    foreach {capacitor resistor gain} {C2 RB2 gain1 C5 RB4 gain2} {
        set swing [ossa::lna::magnitude [dict get $at_low $gain]]
        set seconds [dict get [ossa::lna::time_constants [dict get $sizes $resistor w] \
            [dict get $sizes $resistor l] [dict get $sizes $capacitor]] $corner]
        dict set result $capacitor [dict create gain $swing seconds $seconds \
            hertz [ossa::lna::high_pass_corner [expr {1.0 + $swing}] $seconds]]
    }
    return $result
}

# Score of a candidate: its least quotient, less the penalty and how far a
# check is missed when either is, so that the search still moves toward
# the points that pass.
proc ossa::search::score {lowest charge gates window_met corner_hz} {
    variable check_penalty
    if {[dict get $charge met] && $window_met} {
        return $lowest
    }
    set excess [expr {max(0.0, [dict get $charge seconds] / [dict get $charge allowed] - 1.0)}]
    dict for {capacitor entry} $gates {
        set excess [expr {$excess + max(0.0, [dict get $entry hertz] / $corner_hz - 1.0)}]
    }
    return [expr {$lowest - $check_penalty - $excess}]
}

# ----------------------------------------------------------------------------
# One candidate
# ----------------------------------------------------------------------------

# R1 and R2 of a candidate from a small log grid at the check corner, with
# the band figures of the best pair there.
proc ossa::search::feedback {sizes targets limits factors} {
    variable feedback_points
    set point [ossa::lna::operating_point $sizes $targets [dict get $targets check_corner] $factors]
    set design [ossa::lna::design $sizes $targets $point layout]
    lassign [dict get $targets feedback_range] - range1 - range2
    set best ""
    foreach r1 [ossa::lna::log_points {*}$range1 [dict get $feedback_points R1]] {
        foreach r2 [ossa::lna::log_points {*}$range2 [dict get $feedback_points R2]] {
            set margins [ossa::lna::feedback_margins $design $sizes $targets $limits $r1 $r2]
            set score [ossa::lna::feedback_score $margins]
            if {$best eq "" || $score > [lindex $best 0]} {
                set best [list $score $r1 $r2 [dict get $margins figures]]
            }
        }
    }
    set widths [dict get $targets resistor_width]
    dict set sizes R1 [ossa::lna::rppd $targets [dict get $widths R1] [lindex $best 1]]
    dict set sizes R2 [ossa::lna::rppd $targets [dict get $widths R2] [lindex $best 2]]
    return [list $sizes [lindex $best 3] $point]
}

# Figures, margins, quotients and checks of one point of the axes. The
# kit's current over the table's moves with the finger width, which every
# candidate shares, so one set of factors stands for all of them and no
# candidate runs ngspice. The coupling rules run once, before the
# feedback grid, and the figures at the check corner are those of the
# grid's best pair.
proc ossa::search::evaluate {targets limits values factors} {
    set drawn [ossa::lna::devices $targets [point $values]]
    set sizes [ossa::lna::passives [dict get $drawn sizes] $targets]

    # The factors are held by the transistor sizes, which the passives
    # below leave alone, so one call serves every operating point.
    ossa::lna::keep_factors $sizes $factors
    set sizes [dict get [ossa::lna::coupling_rules $sizes $targets] sizes]
    lassign [feedback $sizes $targets $limits $factors] sizes check_figures check_point

    # Figures at the sizing and fast corners
    set sizing [dict get $targets sizing_corner]
    set fast [dict get $targets fast_corner]
    set figures [dict create check [dict merge $check_figures \
        [dict create power_mw [expr {[dict get $check_point power] * 1e3}]]]]
    set designs {}
    foreach role {sizing fast} corner [list $sizing $fast] {
        set at [ossa::lna::operating_point $sizes $targets $corner $factors]
        set design [ossa::lna::design $sizes $targets $at layout]
        dict set designs $role [list $at $design]
        dict set figures $role [dict merge [ossa::lna::band $design $targets] \
            [dict create power_mw [expr {[dict get $at power] * 1e3}]]]
    }

    # Margins after the allowances
    set margins {}
    foreach role {sizing check} suffix {typical slow_hot} {
        set row_margins [ossa::lna::margins [dict get $figures $role] $limits $targets]
        foreach row {s11 s21 nf} {
            dict set margins ${row}_$suffix [dict get $row_margins $row]
        }
    }
    dict set margins power [expr {[dict get $limits power max] - [dict get $figures fast power_mw] - \
        [dict get $targets allowance power_mw]}]
    set quotients [quotients $margins $targets $limits]
    lassign [least $quotients] binding lowest

    # Checks that the search variables set
    lassign [dict get $designs sizing] at design
    set charge [charge_time $design [dict get $at points VBN] [dict get $at reference_current]]
    set wake [dict get $targets wake]
    set allowed [expr {[dict get $wake aim_ns] * [dict get $wake charge_share] * 1e-9}]
    dict set charge allowed $allowed
    dict set charge met [expr {[dict get $charge seconds] <= $allowed}]
    lassign [dict get $designs fast] - design
    set gates [gate_corners $design $sizes $targets $fast]
    set window_met 1
    dict for {capacitor entry} $gates {
        if {[dict get $entry hertz] > [dict get $targets corner_hz] ||
                [dict get $entry seconds] > [dict get $targets wake_ns] * 1e-9} {
            set window_met 0
        }
    }
    set checks [dict create charge $charge window [dict create met $window_met gates $gates]]

    set meets [expr {$lowest >= 0.0 && [dict get $charge met] && $window_met}]
    set score [score $lowest $charge $gates $window_met [dict get $targets corner_hz]]
    return [dict create values $values figures $figures margins $margins quotients $quotients \
        binding $binding least $lowest score $score meets $meets checks $checks]
}

# A point that cannot be drawn, such as one that asks for a resistor below
# the kit's least length. It ranks below every point that can.
proc ossa::search::failed {values message} {
    return [dict create values $values failed $message score -1e300 least -1e300 meets 0]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# Whether candidate a ranks above candidate b: a greater score, and of two
# equal scores the lower power at the fast corner.
proc ossa::search::better {a b} {
    if {$b eq ""} {
        return 1
    }
    if {[dict get $a score] != [dict get $b score] || [dict exists $a failed] || [dict exists $b failed]} {
        return [expr {[dict get $a score] > [dict get $b score]}]
    }
    return [expr {[dict get $a figures fast power_mw] < [dict get $b figures fast power_mw]}]
}

# Best point of a bounded coordinate search. Each pass tries every grid
# value of each axis in turn about the best point so far, and each
# refinement halves the span of every axis about the best point. The
# evaluate command takes a list of value dicts and returns a list of
# candidates, so that the caller can share it between processes.
proc ossa::search::search {ranges passes refinements evaluate} {
    set spans {}
    set values {}
    dict for {name range} $ranges {
        lassign $range low high count
        dict set spans $name [list $low $high]
        dict set values $name [lindex [grid $low $high $count] [expr {$count / 2}]]
    }
    set best [lindex [{*}$evaluate [list $values]] 0]
    if {[dict exists $best failed]} {
        error "search: the middle of the ranges cannot be drawn: [dict get $best failed]"
    }
    set count 1
    set tried [list $best]

    for {set refinement 0} {$refinement <= $refinements} {incr refinement} {
        for {set pass 0} {$pass < $passes} {incr pass} {
            dict for {name span} $spans {
                set here [dict get $best values $name]
                set batch {}
                foreach value [grid {*}$span [lindex [dict get $ranges $name] 2]] {
                    if {abs($value - $here) > 1e-12 * abs($here)} {
                        lappend batch [dict replace [dict get $best values] $name $value]
                    }
                }
                foreach candidate [{*}$evaluate $batch] {
                    incr count
                    lappend tried $candidate
                    if {[better $candidate $best]} {
                        set best $candidate
                    }
                }
            }
        }

        # Halve every span about the best point, within the range
        dict for {name range} $ranges {
            lassign $range low high
            lassign [dict get $spans $name] from to
            set half [expr {($to - $from) / 4.0}]
            set here [dict get $best values $name]
            set from [expr {max($low, $here - $half)}]
            set to [expr {min($high, $here + $half)}]
            dict set spans $name [list $from $to]
        }
    }
    return [dict create best $best count $count tried $tried]
}

# Axes of a candidate that sit on an end of their range.
proc ossa::search::on_bounds {candidate ranges} {
    set result {}
    dict for {name range} $ranges {
        lassign $range low high
        set value [dict get $candidate values $name]
        if {abs($value - $low) <= 1e-9 * abs($low)} {
            lappend result $name low
        } elseif {abs($value - $high) <= 1e-9 * abs($high)} {
            lappend result $name high
        }
    }
    return $result
}

# Best figure of each row over every candidate tried, with the candidate
# that reached it, in the specification's units.
proc ossa::search::best_figures {tried} {
    set picks {
        s11_typical   {sizing s11_max_db min}
        s21_typical   {sizing s21_min_db max}
        nf_typical    {sizing nf_max_db  min}
        s11_slow_hot  {check  s11_max_db min}
        s21_slow_hot  {check  s21_min_db max}
        nf_slow_hot   {check  nf_max_db  min}
        power         {fast   power_mw   min}
    }
    set result {}
    dict for {key pick} $picks {
        lassign $pick role figure sense
        set found ""
        foreach candidate $tried {
            if {[dict exists $candidate failed]} {
                continue
            }
            set value [dict get $candidate figures $role $figure]
            if {$found eq "" || ($sense eq "min" ? $value < [lindex $found 0] : $value > [lindex $found 0])} {
                set found [list $value [dict get $candidate values]]
            }
        }
        dict set result $key $found
    }
    return $result
}

# ----------------------------------------------------------------------------
# Frontier
# ----------------------------------------------------------------------------

# Best point at each power level, with the level in place of the power
# limit. The search command takes the limits and returns a search result.
proc ossa::search::frontier {levels limits search} {
    set lines {}
    foreach level $levels {
        if {![string is double -strict $level] || $level <= 0} {
            error "search: a frontier level of '$level' mW is not a positive number"
        }
        if {$level > [dict get $limits power max]} {
            error "search: a frontier level of $level mW lies above the power limit of [dict get $limits power max] mW"
        }
        set result [{*}$search [dict replace $limits power [dict replace [dict get $limits power] max $level]]]
        lappend lines [list $level [dict get $result best]]
    }
    return $lines
}

# The frontier line nearest to a limit: the line of the least level whose
# best point meets, or of the highest level when none does.
proc ossa::search::nearest {lines} {
    set found ""
    set highest ""
    foreach line $lines {
        set level [lindex $line 0]
        if {[dict get [lindex $line 1] meets] && ($found eq "" || $level < [lindex $found 0])} {
            set found $line
        }
        if {$highest eq "" || $level > [lindex $highest 0]} {
            set highest $line
        }
    }
    return [expr {$found ne "" ? $found : $highest}]
}

# ----------------------------------------------------------------------------
# Report lines
# ----------------------------------------------------------------------------

# Text of the axes of a candidate, currents in mA.
proc ossa::search::point_text {values} {
    set parts {}
    dict for {name value} $values {
        if {[string match *_current $name]} {
            lappend parts [format "%s %.3f mA" $name [expr {$value * 1e3}]]
        } elseif {[string match *_drain $name]} {
            lappend parts [format "%s %.3f V" $name $value]
        } else {
            lappend parts [format "%s %.2f" $name $value]
        }
    }
    return [join $parts ", "]
}

# One line of the frontier table.
proc ossa::search::frontier_line {level candidate} {
    set values [dict get $candidate values]
    set figures [dict get $candidate figures]
    set s11 [expr {max([dict get $figures sizing s11_max_db], [dict get $figures check s11_max_db])}]
    set s21 [expr {min([dict get $figures sizing s21_min_db], [dict get $figures check s21_min_db])}]
    set nf [expr {max([dict get $figures sizing nf_max_db], [dict get $figures check nf_max_db])}]
    return [format "  %6.2f %8.2f %7.3f %7.3f %7.3f %7.3f %7.2f %7.2f %6.2f %7.2f  %-13s %s" \
        $level [dict get $figures fast power_mw] \
        {*}[lmap name {mirror_current stage1_current stage2_current stage3_current} {
            expr {[dict get $values $name] * 1e3}}] \
        $s11 $s21 $nf [dict get $candidate least] [dict get $candidate binding] \
        [expr {[dict get $candidate meets] ? "meets" : "misses"}]]
}

proc ossa::search::frontier_header {} {
    return [format "  %6s %8s %7s %7s %7s %7s %7s %7s %6s %7s  %-13s %s" \
        level_mW power_mW Iref_mA I1_mA I2_mA I3_mA s11_dB s21_dB nf_dB least binds verdict]
}

# Lines of the chosen point: every margin, the checks and the axes that sit
# on an end of their range.
proc ossa::search::chosen_lines {result ranges targets limits} {
    set best [dict get $result best]
    set lines {}
    lappend lines "  [point_text [dict get $best values]]"
    lappend lines [format "  %-13s %9s %9s %9s %9s" row figure margin aim quotient]
    set aim [dict get $targets aim]
    dict for {key quotient} [dict get $best quotients] {
        switch -glob -- $key {
            s11_* {set figure [dict get $best figures [expr {[string match *typical $key] ? "sizing" : "check"}] s11_max_db]}
            s21_* {set figure [dict get $best figures [expr {[string match *typical $key] ? "sizing" : "check"}] s21_min_db]}
            nf_*  {set figure [dict get $best figures [expr {[string match *typical $key] ? "sizing" : "check"}] nf_max_db]}
            default {set figure [dict get $best figures fast power_mw]}
        }
        set unit [expr {$key eq "power" ? "mW" : "dB"}]
        set target [expr {$key eq "power" ? [dict get $aim power_share] * [dict get $limits power max] :
            [dict get $aim "[lindex [split $key _] 0]_db"]}]
        lappend lines [format "  %-13s %6.2f %s %6.2f %s %6.2f %s %9.2f" $key $figure $unit \
            [dict get $best margins $key] $unit $target $unit $quotient]
    }
    lappend lines [format "  least quotient %.2f, of %s" [dict get $best least] [dict get $best binding]]
    set charge [dict get $best checks charge]
    lappend lines [format "  gate charge: %.2f pF to VBN in %.2f ns, allowed %.2f ns, %s" \
        [expr {[dict get $charge farad] * 1e12}] [expr {[dict get $charge seconds] * 1e9}] \
        [expr {[dict get $charge allowed] * 1e9}] [expr {[dict get $charge met] ? "met" : "missed"}]]
    dict for {capacitor entry} [dict get $best checks window gates] {
        lappend lines [format "  %s gate return at %s: A %.2f, Rb Cc %.2f ns, corner %.3f GHz" \
            $capacitor [dict get $targets fast_corner] [dict get $entry gain] \
            [expr {[dict get $entry seconds] * 1e9}] [expr {[dict get $entry hertz] * 1e-9}]]
    }
    lappend lines "  Rb Cc window: [expr {[dict get $best checks window met] ? {met} : {missed}}]"
    foreach {name end} [on_bounds $best $ranges] {
        lappend lines "  $name sits on the $end end of its range."
    }
    return $lines
}

# Lines of a search whose best point misses a row: the best figure of
# each row over every candidate, with the point that reached it.
proc ossa::search::unmet_lines {result limits} {
    set best [dict get $result best]
    set lines {}
    set bests [best_figures [dict get $result tried]]
    dict for {key margin} [dict get $best margins] {
        if {$margin >= 0.0} {
            continue
        }
        lassign [dict get $bests $key] value values
        set row [lindex [split $key _] 0]
        set bound [expr {$row eq "s21" ? "min" : "max"}]
        set unit [expr {$row eq "power" ? "mW" : "dB"}]
        lappend lines [format "  %s unmet: best %.2f %s against the limit of %s %s, at %s" \
            $key $value $unit [dict get $limits $row $bound] $unit [point_text $values]]
    }
    return $lines
}

# Marks of the rows and checks that a candidate misses, one sentence each,
# for the sizes file and the report.
proc ossa::search::unmet_marks {candidate} {
    set marks {}
    dict for {key margin} [dict get $candidate margins] {
        if {$margin < 0.0} {
            set unit [expr {$key eq "power" ? "mW" : "dB"}]
            lappend marks [format "Unmet: %s, %.2f %s past its limit after the allowances." \
                $key [expr {-$margin}] $unit]
        }
    }
    set charge [dict get $candidate checks charge]
    if {![dict get $charge met]} {
        lappend marks [format "Unmet: the gate charge takes %.2f ns of %.2f ns allowed." \
            [expr {[dict get $charge seconds] * 1e9}] [expr {[dict get $charge allowed] * 1e9}]]
    }
    if {![dict get $candidate checks window met]} {
        lappend marks "Unmet: the Rb Cc window of the PMOS gate returns at the fast corner."
    }
    return $marks
}

# ----------------------------------------------------------------------------
# Processes
# ----------------------------------------------------------------------------

# Worker processes that each read one request per line and answer with one
# line: ok and the candidate, or error and the message. Each loads the
# tables once, so a worker lives for the whole search.
proc ossa::search::start_workers {count command} {
    set channels {}
    for {set index 0} {$index < $count} {incr index} {
        set channel [open |[concat $command [list 2>@1]] r+]
        fconfigure $channel -buffering line -translation lf
        lappend channels $channel
    }
    return $channels
}

proc ossa::search::stop_workers {channels} {
    foreach channel $channels {
        catch {close $channel}
    }
}

# Candidates of a batch of requests, shared round the workers and returned
# in the order of the batch. Each worker holds one request at a time, so
# that no pipe fills while its reader waits.
proc ossa::search::share {channels requests} {
    set count [llength $channels]
    set results {}
    for {set first 0} {$first < [llength $requests]} {incr first $count} {
        set round [lrange $requests $first [expr {$first + $count - 1}]]
        foreach request $round channel [lrange $channels 0 [llength $round]-1] {
            if {[catch {puts $channel [string map {\n " "} $request]; flush $channel}]} {
                error "search: a worker stopped before its request"
            }
        }
        foreach request $round channel [lrange $channels 0 [llength $round]-1] {
            if {[catch {gets $channel line} length] || $length < 0} {
                error "search: a worker stopped without an answer"
            }
            if {[catch {lassign $line status body}] || $status ni {ok failed}} {
                error "search: a worker answered '[string range $line 0 200]'"
            }
            if {$status eq "failed"} {
                set body [failed [lindex $request 3] $body]
            }
            lappend results $body
        }
    }
    return $results
}

# Answer requests from standard input until it ends: each request is a
# list of the targets, the limits, the factors and the axis values.
proc ossa::search::serve {} {
    while {[gets stdin line] >= 0} {
        if {[catch {
            lassign $line targets limits factors values
            evaluate $targets $limits $values $factors
        } candidate]} {
            puts [list failed [string map {\n " "} $candidate]]
        } else {
            puts [list ok $candidate]
        }
        flush stdout
    }
}
