# ============================================================================
# all.tcl    Runs every test suite and counts the results
# ============================================================================

set here [file dirname [file normalize [info script]]]

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

# Each row names one test and gives the reason it fails.
proc read_misses {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set misses [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path line $number: a test name and a reason are expected"
        }
        if {[dict exists $misses $name]} {
            error "$path line $number: $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

# ----------------------------------------------------------------------------
# One suite
# ----------------------------------------------------------------------------

# Each suite runs in its own tclsh, so that a suite that fails to load
# cannot hide the results of another.
proc run_suite {path} {
    set command [list [info nameofexecutable] $path -verbose {pass body error skip}]
    set failed [catch {exec {*}$command < /dev/null 2>@1} output options]
    if {$failed && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return [dict create loaded 0 output $output passed {} failed {} skipped {}]
    }

    set passed  {}
    set failures {}
    set skipped {}
    set totals  {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend failures $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            lappend skipped $name
        } elseif {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total]} {
            set totals [lrange [regexp -all -inline {\d+} $line] end-3 end]
        }
    }

    # A suite loaded only if it ran to its summary and the counts agree.
    set loaded [expr {!$failed && [llength $totals] == 4}]
    if {$loaded} {
        lassign $totals total pass skip fail
        set loaded [expr {$pass == [llength $passed] && $fail == [llength $failures] && $skip == [llength $skipped]
                          && $total == $pass + $skip + $fail}]
    }
    return [dict create loaded $loaded output $output passed $passed failed $failures skipped $skipped]
}

# ----------------------------------------------------------------------------
# All suites
# ----------------------------------------------------------------------------

if {[catch {read_misses [file join $here misses.txt]} misses]} {
    puts "all.tcl: $misses"
    puts "0 passed, 0 failed"
    exit 1
}

set passed    0
set failed    0
set skipped   0
set broken    {}
set unlisted  {}
set expected  {}
set mended    {}
set seen      {}

set suites [lsort [glob -nocomplain -directory $here *.test]]
foreach suite $suites {
    set result [run_suite $suite]

    # Suite output without the lines of passed tests
    foreach line [split [dict get $result output] \n] {
        if {![regexp {^\+\+\+\+ \S+ PASSED} $line]} {
            puts $line
        }
    }

    if {![dict get $result loaded]} {
        lappend broken [file tail $suite]
    }
    incr passed  [llength [dict get $result passed]]
    incr failed  [llength [dict get $result failed]]
    incr skipped [llength [dict get $result skipped]]
    lappend seen {*}[dict get $result passed] {*}[dict get $result failed] {*}[dict get $result skipped]

    foreach name [dict get $result failed] {
        if {[dict exists $misses $name]} {
            lappend expected $name
        } else {
            lappend unlisted $name
        }
    }
    foreach name [dict get $result passed] {
        if {[dict exists $misses $name]} {
            lappend mended $name
        }
    }
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set stale {}
foreach name [dict keys $misses] {
    if {$name ni $seen} {
        lappend stale $name
    }
}

puts ""
foreach name $expected {
    puts "listed miss:       $name ([dict get $misses $name])"
}
foreach name $mended {
    puts "listed but passes: $name, remove its row from misses.txt"
}
foreach name $stale {
    puts "listed, not found: $name"
}
foreach name $unlisted {
    puts "failed:            $name"
}
foreach suite $broken {
    puts "did not load:      $suite"
}
if {![llength $suites]} {
    puts "no test suite found in $here"
}

set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary

# A skipped test fails the run, because nothing but a listed miss may stand
# unmet.
set clean [expr {[llength $suites] && $passed + $failed > 0 && !$skipped
                 && ![llength $unlisted] && ![llength $broken] && ![llength $stale]}]
exit [expr {$clean ? 0 : 1}]
