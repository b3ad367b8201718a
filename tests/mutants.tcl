# ============================================================================
# mutants.tcl    make test under each mutant in a scratch copy
# ============================================================================

namespace eval ::mutants {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable patches  [file join $root tests mutants]
    variable folder   [file join $root build mutants]

    # The copy without a patch, whose make test must pass.
    variable reference unpatched

    # Built views that make test reads, copied with their times so that make
    # rebuilds in a copy only what a patch makes out of date.
    variable built {build/tables build/netlist build/bench build/gds build/sizes}

    variable marker "Deliberate test bug"
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

# Options, then pairs of a patch name and the test that must fail under it.
proc ::mutants::arguments {words} {
    variable reference
    set usage "usage: mutants.tcl ?--jobs COUNT? NAME TEST ?NAME TEST ...?"
    set jobs 1
    while {[llength $words] && [string match --* [lindex $words 0]]} {
        set words [lassign $words option]
        if {$option ne "--jobs" || ![llength $words]} {
            error "mutants: unknown option '$option', $usage"
        }
        set words [lassign $words jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "mutants: --jobs '$jobs' is not a positive whole number"
        }
    }
    if {![llength $words] || [llength $words] % 2} {
        error "mutants: a patch name and a test name are expected in pairs, $usage"
    }
    set pairs [dict create]
    foreach {name test} $words {
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || $name eq $reference} {
            error "mutants: '$name' is not a patch name"
        }
        if {[dict exists $pairs $name]} {
            error "mutants: $name is listed twice"
        }
        dict set pairs $name $test
    }
    return [dict create jobs $jobs pairs $pairs]
}

# ----------------------------------------------------------------------------
# Scratch copies
# ----------------------------------------------------------------------------

# Tracked and untracked files of the working tree that git does not ignore,
# as make test sees them there. Files deleted from the tree are left out.
proc ::mutants::working_files {root} {
    set listing [exec git -C $root ls-files -z --cached --others --exclude-standard]
    set files {}
    foreach path [split $listing \0] {
        if {$path ne "" && ([file exists [file join $root $path]]
                            || ![catch {file type [file join $root $path]}])} {
            lappend files $path
        }
    }
    if {![llength $files]} {
        error "mutants: git lists no file in $root"
    }
    return $files
}

proc ::mutants::copy_tree {root files list copy} {
    file delete -force $copy
    file mkdir $copy
    set channel [open $list w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [join $files \0]
    close $channel
    exec rsync -a --from0 --files-from=$list $root/ $copy/ 2>@1

    # The tests list the project's files through git, and a copy under
    # build/ lies inside the checkout, where git ignores it. Each copy
    # therefore gets the checkout's .git, and git lists the same files there.
    if {![file isdirectory [file join $root .git]]} {
        error "mutants: $root has no .git folder to copy"
    }
    exec rsync -a [file join $root .git] $copy/ 2>@1
    variable built
    foreach path $built {
        if {[file isdirectory [file join $root $path]]} {
            file mkdir [file dirname [file join $copy $path]]
            exec cp -a [file join $root $path] [file join $copy $path] 2>@1
        }
    }
}

# The first line of a patch says that it is a deliberate test bug.
proc ::mutants::check_header {path} {
    variable marker
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    if {![string match "$marker*" $first]} {
        error "[file tail $path] does not begin with '$marker'"
    }
}

# Applied without fuzz, so that a patch whose context has changed fails
# rather than landing on another line.
proc ::mutants::apply {path copy} {
    check_header $path
    if {[catch {exec patch -p1 -s -f --fuzz=0 --no-backup-if-mismatch -d $copy -i $path 2>@1} message]} {
        set first [lindex [split [string trim $message] \n] 0]
        error "[file tail $path] does not apply: $first"
    }
}

# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

# Names of the tests that the output of tests/all.tcl reports as failed.
proc ::mutants::failures {output} {
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> name] && $name ni $names} {
            lappend names $name
        }
    }
    return $names
}

proc ::mutants::broken_suites {output} {
    set suites {}
    foreach line [split $output \n] {
        if {[regexp {^did not load:\s+(\S+)$} $line -> suite]} {
            lappend suites $suite
        }
    }
    return $suites
}

# A mutant is caught when make test fails and its own test is among the
# failures. A failure that lacks it, such as a suite that did not load,
# does not count.
proc ::mutants::judge {test status output} {
    if {$status == 0} {
        return [dict create caught 0 text "survived, make test passed"]
    }
    set failed [failures $output]
    if {$test in $failed} {
        return [dict create caught 1 text "caught, $test failed among [llength $failed] failed tests"]
    }
    set text "not caught, make test failed but $test did not"
    set broken [broken_suites $output]
    if {[llength $broken]} {
        append text " (did not load: [join $broken {, }])"
    } elseif {![llength $failed]} {
        append text " (no test failed, see the log)"
    }
    return [dict create caught 0 text $text]
}

# The copy without a patch must pass make test, and no catching test may
# fail there, not even as a listed miss.
proc ::mutants::judge_reference {tests status output} {
    if {$status != 0} {
        return [dict create sound 0 text "failed make test, so no mutant can count as caught"]
    }
    set failing {}
    foreach test $tests {
        if {$test in [failures $output]} {
            lappend failing $test
        }
    }
    if {[llength $failing]} {
        return [dict create sound 0 text "passed make test, but [join $failing {, }] failed there"]
    }
    return [dict create sound 1 text "passed make test"]
}

# ----------------------------------------------------------------------------
# Parallel runs of make test
# ----------------------------------------------------------------------------

# Each copy runs make test as a fresh make in its own folder, with the CACE
# venv's Python of the working tree, which is not copied.
proc ::mutants::start {name copy} {
    variable root
    variable runs
    global env
    foreach setting {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain env($setting)
    }
    set python [file join $root build venv cace bin python]
    if {(![info exists env(OSSA_CACE_PYTHON)] || $env(OSSA_CACE_PYTHON) eq "") && [file executable $python]} {
        set env(OSSA_CACE_PYTHON) $python
    }
    set here [pwd]
    cd $copy
    set env(PWD) $copy
    set channel [open |[list make --no-print-directory test 2>@1] r]
    cd $here
    set env(PWD) $here
    fconfigure $channel -blocking 0
    set log [open $copy.log w]
    dict set runs $name [dict create output "" status ""]
    fileevent $channel readable [list ::mutants::collect $name $channel $log]
}

proc ::mutants::collect {name channel log} {
    variable runs
    variable finished
    set data [read $channel]
    puts -nonewline $log $data
    dict with runs $name {
        append output $data
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        if {$status == -1} {
            puts $log "\nmutants: $message"
        }
    }
    close $log
    dict set runs $name status $status
    set finished $name
}

# make test in every copy, at most jobs at a time. Each wait ends one run.
proc ::mutants::run_all {copies jobs} {
    variable runs
    variable finished
    set runs [dict create]
    set waiting [dict keys $copies]
    set running 0
    set count [llength $waiting]
    for {set done 0} {$done < $count} {incr done} {
        while {$running < $jobs && [llength $waiting]} {
            set waiting [lassign $waiting name]
            start $name [dict get $copies $name]
            incr running
        }
        vwait ::mutants::finished
        incr running -1
    }
    return $runs
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc ::mutants::main {words} {
    variable root
    variable patches
    variable folder
    variable reference

    set options [arguments $words]
    set pairs [dict get $options pairs]
    file mkdir $folder
    set files [working_files $root]
    set list [file join $folder files.txt]

    # Copies and patches
    set copies [dict create]
    set problems [dict create]
    foreach name [list $reference {*}[dict keys $pairs]] {
        set copy [file join $folder $name]
        file delete -force $copy $copy.log
        if {$name ne $reference} {
            set patch [file join $patches $name.patch]
            if {[catch {check_header $patch} message]} {
                dict set problems $name $message
                continue
            }
        }
        copy_tree $root $files $list $copy
        if {$name ne $reference && [catch {apply $patch $copy} message]} {
            dict set problems $name $message
            continue
        }
        dict set copies $name $copy
    }

    set runs [run_all $copies [dict get $options jobs]]

    # One line for the reference and for each mutant
    set width [tcl::mathfunc::max {*}[lmap name [list $reference {*}[dict keys $pairs]] {string length $name}]]
    set verdict [judge_reference [dict values $pairs] [dict get $runs $reference status] \
        [dict get $runs $reference output]]
    puts [format "%-*s  %s" $width $reference [dict get $verdict text]]
    set caught 0
    set missed {}
    dict for {name test} $pairs {
        if {[dict exists $problems $name]} {
            set text [dict get $problems $name]
            set result [dict create caught 0 text $text]
        } else {
            dict with runs $name {
                set result [judge $test $status $output]
            }
        }
        puts [format "%-*s  %s" $width $name [dict get $result text]]
        if {[dict get $result caught]} {
            incr caught
        } else {
            lappend missed $name
        }
    }

    set count [dict size $pairs]
    set closing "make mutants: $caught of $count mutants caught"
    if {[llength $missed]} {
        append closing ", not caught: [join $missed {, }]"
    }
    if {![dict get $verdict sound]} {
        append closing ", and the unpatched copy did not pass"
    }
    append closing ", logs in [file join build mutants]"
    puts $closing
    return [expr {$caught == $count && [dict get $verdict sound]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::mutants::main $argv} passed]} {
        puts stderr $passed
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
