# ============================================================================
# ngspice.tcl    Batch runner for ngspice decks
# ============================================================================

namespace eval ossa::ngspice {
    namespace export run execute prepare results problems name_values

    variable program ngspice
    variable seed    1

    # Iteration limits per point, never a time. itl2 bounds each point of a
    # DC sweep, itl4 each transient step, itl6 the source steps.
    variable limits {
        itl1       200
        itl2       100
        itl4       20
        itl6       50
        gminsteps  50
    }

    # A deck prints its results between these two lines.
    variable begin_marker "ossa results begin"
    variable end_marker   "ossa results end"

    # Output lines that mean the run went wrong, in either stream. ngspice
    # only warns of an element line that it cannot parse and then runs
    # without the element, so that warning is a problem too.
    variable problem_patterns {
        {\merror\M}
        {\mfatal\M}
        {\maborted\M}
        {doanalyses}
        {iteration limit}
        {timestep too small}
        {singular matrix}
        {no such vector}
        {not available}
        {not found}
        {could not find}
        {can't find}
        {cannot}
        {unknown}
        {not a valid}
    }
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Put the limits after the title line, and one thread and the seed at the
# start of the control block.
proc ossa::ngspice::prepare {deck_text {seed_value ""} {limit_values ""}} {
    variable seed
    variable limits
    if {$seed_value eq ""} {
        set seed_value $seed
    }
    if {$limit_values eq ""} {
        set limit_values $limits
    }
    if {![string is integer -strict $seed_value]} {
        error "ngspice: seed '$seed_value' is not an integer"
    }
    dict for {key value} $limit_values {
        if {![string is integer -strict $value] || $value <= 0} {
            error "ngspice: limit $key '$value' is not a positive count"
        }
    }

    set lines [split $deck_text \n]
    set control [lsearch -regexp $lines {^\s*\.control\s*$}]
    set endc    [lsearch -regexp $lines {^\s*\.endc\s*$}]
    if {$control < 1 || $endc < $control} {
        error "ngspice: the deck has no title line followed by a .control block"
    }

    set options ".options"
    dict for {key value} $limit_values {
        append options " $key=$value"
    }
    append options " seed=$seed_value"
    set settings [list "set num_threads=1" "set rndseed=$seed_value"]

    set lines [linsert $lines [expr {$control + 1}] {*}$settings]
    set lines [linsert $lines 1 $options]
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Every line of either stream that matches a problem pattern.
proc ossa::ngspice::problems {text} {
    variable problem_patterns
    set found {}
    foreach line [split $text \n] {
        foreach pattern $problem_patterns {
            if {[regexp -nocase -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# The name = value lines between the markers, every expected name present
# once, every value a finite number.
proc ossa::ngspice::results {text names where} {
    variable begin_marker
    variable end_marker

    set lines [split $text \n]
    set begin [lsearch -exact [lmap line $lines {string trim $line}] $begin_marker]
    set end   [lsearch -exact [lmap line $lines {string trim $line}] $end_marker]
    if {$begin < 0} {
        error "ngspice: $where: no line '$begin_marker' in the output"
    }
    if {$end < $begin} {
        error "ngspice: $where: no line '$end_marker' after the results"
    }

    set values [name_values [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]] "ngspice: $where" result]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice: $where: result '$name' is missing"
        }
    }
    return $values
}

# The name = number lines of a list, as a dictionary. Every line that is not
# blank must parse, every value must be a finite decimal number and no name
# may come twice. The value is read with scan, because expr takes 0x10 as
# hexadecimal and 010 as octal, and a decimal past the largest double
# becomes infinite.
proc ossa::ngspice::name_values {lines where noun} {
    set largest 1.7976931348623157e308
    set values [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]
                || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || [scan $value %g number] != 1 || abs($number) > $largest} {
            error "$where: unparsed $noun line '$line'"
        }
        if {[dict exists $values $name]} {
            error "$where: $noun '$name' printed twice"
        }
        dict set values $name $number
    }
    return $values
}

# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

# Vector names and values of a binary raw file of real vectors, one list of
# values for each point. A name loses the v() or i() that ngspice adds.
proc ossa::ngspice::read_raw {path} {
    if {![file isfile $path]} {
        error "ngspice: $path not found"
    }

    # Header lines up to 'Binary:', then the data as bytes, which are never
    # taken as text because that copies the whole file.
    set channel [open $path r]
    fconfigure $channel -translation binary
    set count ""
    set points ""
    set names {}
    set reading 0
    set binary 0
    while {[gets $channel line] >= 0} {
        if {$line eq "Binary:"} {
            set binary 1
            break
        }
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            close $channel
            error "ngspice: $path holds '[string trim $flags]' vectors, real ones are expected"
        }
        regexp {^No\. Variables:\s*(\d+)} $line -> count
        regexp {^No\. Points:\s*(\d+)} $line -> points
        if {$reading && [regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name]} {
            regexp {^[vi]\((.*)\)$} $name -> name
            lappend names [string tolower $name]
        }
        if {[string match Variables:* $line]} {
            set reading 1
        }
    }
    set data [read $channel]
    close $channel
    if {!$binary} {
        error "ngspice: $path has no binary data"
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count} {
        error "ngspice: $path has a garbled header"
    }

    set expected [expr {8 * $count * $points}]
    if {[string length $data] != $expected} {
        error "ngspice: $path holds [string length $data] bytes of data, $expected are expected"
    }
    binary scan $data q* values
    set rows {}
    for {set index 0} {$index < $points} {incr index} {
        lappend rows [lrange $values [expr {$index * $count}] [expr {($index + 1) * $count - 1}]]
    }
    return [dict create names $names rows $rows]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Run one deck in a fresh folder of its own and return its results.
proc ossa::ngspice::run {folder name deck_text names args} {
    set output [execute $folder $name $deck_text {*}$args]
    return [results $output $names [file join $folder $name.sp]]
}

# Run one prepared deck in a fresh folder with the kit's .spiceinit and
# return its standard output. A problem line in either stream or a failed
# run fails.
proc ossa::ngspice::execute {folder name deck_text args} {
    variable program
    set defaults {-kit ihp-sg13g2 -seed {} -limits {}}
    if {[llength $args] % 2 != 0} {
        error "ngspice: options '$args' are not pairs of a name and a value"
    }
    foreach key [dict keys $args] {
        if {![dict exists $defaults $key]} {
            error "ngspice: unknown option '$key', known options are [join [dict keys $defaults] {, }]"
        }
    }
    set options [dict merge $defaults $args]

    # The folder is deleted first, so one that holds the current folder is
    # refused rather than taking the working tree with it.
    set target [file normalize $folder]
    set here [file normalize [pwd]]
    if {[llength [file split $target]] < 2 || [string first $target/ $here/] == 0} {
        error "ngspice: run folder $folder holds the current folder [pwd]"
    }
    file delete -force $folder
    file mkdir $folder
    ossa::kit::copy_spiceinit $folder [dict get $options -kit]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [prepare $deck_text [dict get $options -seed] [dict get $options -limits]]
    close $channel

    set environment {}
    dict for {key value} [ossa::kit::environment [dict get $options -kit]] {
        lappend environment $key=$value
    }
    set here [pwd]
    cd $folder
    try {
        set failed [catch {
            exec env {*}$environment $program -b $name.sp > $name.stdout 2> $name.stderr
        } message]
    } finally {
        cd $here
    }

    set output [read_text [file join $folder $name.stdout]]
    set errors [read_text [file join $folder $name.stderr]]
    set found [problems "$output\n$errors"]
    if {[llength $found] > 0} {
        error "ngspice: $deck: [lindex $found 0]"
    }
    if {$failed} {
        error "ngspice: $deck: [string trim $message]"
    }
    return $output
}

proc ossa::ngspice::read_text {path} {
    if {![file isfile $path]} {
        error "ngspice: $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
