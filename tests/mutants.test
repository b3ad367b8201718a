# ============================================================================
# mutants.test    Tests of the make mutants runner and its verdicts
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases mutants]
source [file join $here mutants.tcl]

# ----------------------------------------------------------------------------
# Scratch folders
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-mutants-test-[pid]]
} else {
    set scratch [file join /tmp ossa-mutants-test-[pid]]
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

# A fresh copy of the case tree, for one patch.
proc case_tree {} {
    set folder [new_folder]
    file copy [file join $::cases tree note.txt] [file join $folder note.txt]
    return $folder
}

proc fourth_line {folder} {
    set channel [open [file join $folder note.txt] r]
    set lines [split [read $channel] \n]
    close $channel
    return [lindex $lines 3]
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

test mutants-arguments-1 {pairs of a patch and its test, with a job count} -body {
    set options [::mutants::arguments {--jobs 2 blend_zero tables-small-16 invert_peak_start tables-invert-11}]
    list [dict get $options jobs] [dict get $options pairs]
} -result {2 {blend_zero tables-small-16 invert_peak_start tables-invert-11}}

test mutants-arguments-2 {a patch without its test fails} -body {
    ::mutants::arguments {blend_zero tables-small-16 invert_peak_start}
} -returnCodes error -match glob -result {mutants: a patch name and a test name are expected in pairs*}

test mutants-arguments-3 {no mutant fails} -body {
    ::mutants::arguments {--jobs 2}
} -returnCodes error -match glob -result {mutants: a patch name and a test name are expected in pairs*}

test mutants-arguments-4 {one job is the least} -body {
    list [dict get [::mutants::arguments {--jobs 1 blend_zero tables-small-16}] jobs] \
        [catch {::mutants::arguments {--jobs 0 blend_zero tables-small-16}} message] $message
} -result {1 1 {mutants: --jobs '0' is not a positive whole number}}

test mutants-arguments-5 {a job count that is not a number fails} -body {
    ::mutants::arguments {--jobs two blend_zero tables-small-16}
} -returnCodes error -result {mutants: --jobs 'two' is not a positive whole number}

test mutants-arguments-6 {an unknown option fails} -body {
    ::mutants::arguments {--fuzz 2 blend_zero tables-small-16}
} -returnCodes error -match glob -result {mutants: unknown option '--fuzz'*}

test mutants-arguments-7 {the name of the unpatched copy is not a patch name} -body {
    ::mutants::arguments {unpatched tables-small-16}
} -returnCodes error -result {mutants: 'unpatched' is not a patch name}

test mutants-arguments-8 {a patch listed twice fails} -body {
    ::mutants::arguments {blend_zero tables-small-16 blend_zero tables-small-15}
} -returnCodes error -result {mutants: blend_zero is listed twice}

# ----------------------------------------------------------------------------
# Patches
# ----------------------------------------------------------------------------

test mutants-apply-1 {a patch that applies changes its file} -body {
    set folder [case_tree]
    ::mutants::apply [file join $cases applies.patch] $folder
    fourth_line $folder
} -result {fourth line changed}

test mutants-apply-2 {a patch whose lines the file does not hold fails, naming the patch} -body {
    ::mutants::apply [file join $cases stale.patch] [case_tree]
} -returnCodes error -match glob -result {stale.patch does not apply: *}

test mutants-apply-3 {a patch that applies only with fuzz fails} -body {
    set folder [case_tree]
    list [catch {::mutants::apply [file join $cases fuzzy.patch] $folder} message] \
        [string match {fuzzy.patch does not apply: *} $message] [fourth_line $folder]
} -result {1 1 {fourth line}}

test mutants-apply-4 {a patch that holds no change fails} -body {
    ::mutants::apply [file join $cases garbage.patch] [case_tree]
} -returnCodes error -match glob -result {garbage.patch does not apply: *garbage*}

test mutants-apply-5 {a patch that does not begin as a test bug fails before it is applied} -body {
    set folder [case_tree]
    list [catch {::mutants::apply [file join $cases unmarked.patch] $folder} message] $message \
        [fourth_line $folder]
} -result {1 {unmarked.patch does not begin with 'Deliberate test bug'} {fourth line}}

test mutants-apply-6 {a missing patch fails} -body {
    ::mutants::apply [file join $cases missing.patch] [case_tree]
} -returnCodes error -match glob -result {*missing.patch not found}

test mutants-apply-7 {every patch of the project begins as a test bug} -body {
    set unmarked {}
    foreach path [lsort [glob -directory [file join $here mutants] *.patch]] {
        if {[catch {::mutants::check_header $path} message]} {
            lappend unmarked $message
        }
    }
    set unmarked
} -result {}

# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

# Output of tests/all.tcl as a mutant copy prints it.
set caught_output {
==== sizer-direct-current the direct current of M1 and M2 FAILED
==== sizer-direct-current FAILED
==== tables-build-6 FAILED

listed miss:       tables-build-6 (reason)
failed:            sizer-direct-current
790 passed, 2 failed
}

test mutants-judge-1 {a failed make test with the mutant's test among the failures is caught} -body {
    ::mutants::judge sizer-direct-current 2 $caught_output
} -result {caught 1 text {caught, sizer-direct-current failed among 2 failed tests}}

test mutants-judge-2 {a passed make test is a survivor, even with the test failed as a listed miss} -body {
    dict get [::mutants::judge sizer-direct-current 0 $caught_output] caught
} -result 0

test mutants-judge-3 {a failure of another test does not catch the mutant} -body {
    ::mutants::judge tables-small-16 2 $caught_output
} -result {caught 0 text {not caught, make test failed but tables-small-16 did not}}

test mutants-judge-4 {a suite that did not load does not catch the mutant, and is named} -body {
    ::mutants::judge tables-small-16 2 "sizer.test: 0 passed\n\ndid not load:      tables.test\n0 passed, 0 failed\n"
} -result {caught 0 text {not caught, make test failed but tables-small-16 did not (did not load: tables.test)}}

test mutants-judge-5 {a make test that stops before any suite does not catch the mutant} -body {
    ::mutants::judge tables-small-16 2 "make: *** \[Makefile:62: build/tables/typical.tbl\] Error 1\n"
} -result {caught 0 text {not caught, make test failed but tables-small-16 did not (no test failed, see the log)}}

test mutants-judge-6 {a test whose name only begins with the mutant's test does not catch it} -body {
    dict get [::mutants::judge sizer-direct 2 $caught_output] caught
} -result 0

test mutants-reference-1 {an unpatched copy that passes with no catching test failed is sound} -body {
    ::mutants::judge_reference {sizer-direct-current tables-small-16} 0 "790 passed, 0 failed\n"
} -result {sound 1 text {passed make test}}

test mutants-reference-2 {a catching test that fails in the unpatched copy as a listed miss is not sound} -body {
    ::mutants::judge_reference {tables-small-16 tables-build-6} 0 $caught_output
} -result {sound 0 text {passed make test, but tables-build-6 failed there}}

test mutants-reference-3 {an unpatched copy that fails make test is not sound} -body {
    dict get [::mutants::judge_reference {tables-small-16} 2 ""] sound
} -result 0

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Two folders whose make test prints a failure line, one ending with an
# exit status of 3 and one with 0. make reports the first as status 2.
proc make_folder {status} {
    set folder [new_folder]
    set channel [open [file join $folder Makefile] w]
    puts $channel "test:\n\t@echo '==== case-$status FAILED'\n\t@exit $status"
    close $channel
    return $folder
}

test mutants-run-1 {each run gives its own exit status and output, one job at a time and two at once} -body {
    set found {}
    foreach jobs {1 2} {
        set copies [dict create failing [make_folder 3] passing [make_folder 0]]
        set runs [::mutants::run_all $copies $jobs]
        foreach name {failing passing} {
            lappend found $name [dict get $runs $name status] \
                [::mutants::failures [dict get $runs $name output]] \
                [file exists [dict get $copies $name].log]
        }
    }
    set found
} -result {failing 2 case-3 1 passing 0 case-0 1 failing 2 case-3 1 passing 0 case-0 1}

test mutants-files-1 {the working tree's files hold the Makefile and this runner, and nothing built} -body {
    set files [::mutants::working_files $root]
    list [expr {"Makefile" in $files}] [expr {"tests/mutants.tcl" in $files}] \
        [llength [lsearch -all -glob $files build/*]]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
