# ============================================================================
# tables.test    Tests of the gm/ID tables and their look-up
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1
package require csv

set cases    [file join $here cases tables]
set fixtures [file join $here fixtures tables]
set built    [file join $root build tables]

# ----------------------------------------------------------------------------
# Scratch folders
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-tables-test-[pid]]
} else {
    set scratch [file join /tmp ossa-tables-test-[pid]]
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

# Point the look-up at one folder of table files. The cache is kept while
# the folder stays the same, because a built table takes a second to read.
proc use_tables {folder} {
    if {$::ossa::tables::folder ne $folder} {
        ossa::tables::forget
        set ::ossa::tables::folder $folder
    }
}

# A case file copied in as the typical table of a fresh folder.
proc use_case {name} {
    set folder [new_folder]
    file copy [file join $::cases $name.tbl] [file join $folder typical.tbl]
    use_tables $folder
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {$tolerance * 100}] % of $expected"
}

# Rows of a table file that match a device, length and VDS, read with csv
# apart from the look-up. Each row is the bias and figures, then the width.
proc fixture_rows {path device length vds} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set rows {}
    foreach line [lrange $lines 1 end-1] {
        set fields [csv::split $line]
        if {[lindex $fields 0] eq $device && abs([lindex $fields 1] - $length) < 1e-9
            && abs([lindex $fields 6] - $vds) < 1e-6} {
            lappend rows [concat [lrange $fields 5 end] [lindex $fields 2]]
        }
    }
    return [lsort -real -index 0 $rows]
}

# ----------------------------------------------------------------------------
# Hand-written table
# ----------------------------------------------------------------------------

test tables-small-1 {a grid point of the small table gives its own figures} -body {
    use_case small
    set result [ossa::tables::lookup sg13_lv_nmos typical 0.13 0.5 10]
    list [dict get $result vgs] [near [dict get $result id_w] 5e-6 1e-9] \
         [near [dict get $result gm_gds] 25 1e-9] [near [dict get $result cgg_w] 1.4e-15 1e-9] \
         [near [dict get $result cdd_w] 6.4e-16 1e-9] [near [dict get $result cdg_w] 4.0e-16 1e-9]
} -result {0.4 ok ok ok ok ok}

# At VDS 0.5 V, gm/ID 15 lies halfway between 20 (0.3 V) and 10 (0.4 V).
# ID and fT are blended on a log scale, so ID = sqrt(10 * 50) uA and
# fT = sqrt(5 * 10) GHz. At 0.6 V they are sqrt(12 * 60) uA and
# sqrt(6 * 12) GHz. Halfway at 0.55 V the look-up gives
# (10 * 50 * 12 * 60) ^ 0.25 = 24.495 uA, or 2.4495 uA/um over 10 um, and
# (5 * 10 * 6 * 12) ^ 0.25 = 7.7460 GHz. VGS and the capacitances are
# blended linearly. Cdd is (6.2 + 6.4) / 2 = 6.3 fF at 0.5 V and
# (5.8 + 6.0) / 2 = 5.9 fF at 0.6 V, so 6.1 fF or 0.61 fF/um at 0.55 V.
# Cdg is 3.5 fF and 3.7 fF, so 3.6 fF or 0.36 fF/um.
test tables-small-2 {a point between grid points in gm/ID and VDS, against a hand calculation} -body {
    use_case small
    set result [ossa::tables::lookup sg13_lv_nmos typical 0.13 0.55 15]
    list [near [dict get $result vgs] 0.35 1e-9] [near [dict get $result id_w] 2.44949e-6 1e-5] \
         [near [dict get $result ft] 7.74597e9 1e-5] [near [dict get $result cgd_w] 4.5e-16 1e-9] \
         [near [dict get $result cdd_w] 6.1e-16 1e-9] [near [dict get $result cdg_w] 3.6e-16 1e-9]
} -result {ok ok ok ok ok ok}

test tables-small-3 {gm/ID just above the greatest value fails} -body {
    use_case small
    ossa::tables::lookup sg13_lv_nmos typical 0.13 0.5 25.001
} -returnCodes error -match glob -result {*gm/ID 25.001 is above the greatest value 25 *}

test tables-small-4 {gm/ID just below the least value fails} -body {
    use_case small
    ossa::tables::lookup sg13_lv_nmos typical 0.13 0.5 4.999
} -returnCodes error -match glob -result {*gm/ID 4.999 is below the least value 5 *}

test tables-small-5 {VDS just below the lowest drain voltage fails} -body {
    use_case small
    ossa::tables::lookup sg13_lv_nmos typical 0.13 0.4999 10
} -returnCodes error -match glob -result {*VDS 0.4999 is outside 0.5 to 0.6 V*}

test tables-small-6 {VDS just above the highest drain voltage fails} -body {
    use_case small
    ossa::tables::lookup sg13_lv_nmos typical 0.13 0.6001 10
} -returnCodes error -match glob -result {*VDS 0.6001 is outside 0.5 to 0.6 V*}

test tables-small-7 {the two edges of VDS are inside} -body {
    use_case small
    list [dict get [ossa::tables::lookup sg13_lv_nmos typical 0.13 0.5 20] vgs] \
         [dict get [ossa::tables::lookup sg13_lv_nmos typical 0.13 0.6 20] vgs]
} -result {0.3 0.3}

test tables-small-8 {a length that the table does not hold fails} -body {
    use_case small
    ossa::tables::lookup sg13_lv_nmos typical 0.18 0.5 10
} -returnCodes error -match glob -result {*no sg13_lv_nmos curve of length 0.18 um*holds 0.13}

test tables-small-9 {a device that the table does not hold fails} -body {
    use_case small
    ossa::tables::lookup sg13_lv_pmos typical 0.13 0.5 10
} -returnCodes error -match glob -result {*no sg13_lv_pmos curves in the typical table*}

test tables-small-10 {a corner that the kit does not know fails} -body {
    use_case small
    ossa::tables::lookup sg13_lv_nmos nocorner 0.13 0.5 10
} -returnCodes error -match glob -result {*unknown corner 'nocorner'*}

test tables-small-11 {a gm/ID that is not a number fails} -body {
    use_case small
    ossa::tables::lookup sg13_lv_nmos typical 0.13 0.5 ten
} -returnCodes error -result {tables: gm/ID 'ten' is not a number}

test tables-small-12 {a grid bias gives the stored point} -body {
    use_case small
    set result [ossa::tables::point sg13_lv_nmos typical 0.13 0.3 0.6]
    list [near [dict get $result gm_id] 20 1e-9] [near [dict get $result id_w] 1.2e-6 1e-9] \
         [near [dict get $result cdd_w] 5.8e-16 1e-9] [near [dict get $result cdg_w] 3.2e-16 1e-9]
} -result {ok ok ok ok}

test tables-small-13 {a bias off the grid is not a point} -body {
    use_case small
    ossa::tables::point sg13_lv_nmos typical 0.13 0.35 0.6
} -returnCodes error -match glob -result {*VGS 0.35 and VDS 0.6 is not a grid point*}

# VGS 0.32 V is 0.2 of the gate step above 0.3 V, and VDS 0.58 V is 0.8 of
# the drain step above 0.5 V. Cdd is 6.24 fF at 0.5 V and 5.84 fF at 0.6 V,
# so 5.92 fF or 0.592 fF/um. Cdg is 3.2 fF and 3.4 fF, so 3.36 fF or
# 0.336 fF/um.
test tables-small-14 {the drain capacitances at a bias between grid points, against a hand calculation} -body {
    use_case small
    set result [ossa::tables::bias sg13_lv_nmos typical 0.13 0.32 0.58]
    list [near [dict get $result cdd_w] 5.92e-16 1e-9] [near [dict get $result cdg_w] 3.36e-16 1e-9]
} -result {ok ok}

# ft_zero.tbl holds fT = 0 at VGS 0.3 V and VDS 0.5 V, so fT is blended
# linearly on either side of it. At 0.25 V fT is (1 + 0) / 2 = 0.5 GHz
# and ID/W sqrt(1 * 10) uA over 10 um = 0.31623 uA/um. At 0.35 V fT is
# (0 + 10) / 2 = 5 GHz and ID/W sqrt(10 * 50) / 10 = 2.2361 uA/um.
test tables-small-15 {a zero fT on the upper point of a gate step is blended linearly} -body {
    use_case ft_zero
    set result [ossa::tables::bias sg13_lv_nmos typical 0.13 0.25 0.5]
    list [near [dict get $result ft] 0.5e9 1e-9] [near [dict get $result id_w] 3.16228e-7 1e-5]
} -result {ok ok}

test tables-small-16 {a zero fT on the lower point of a gate step is blended linearly} -body {
    use_case ft_zero
    set result [ossa::tables::bias sg13_lv_nmos typical 0.13 0.35 0.5]
    list [near [dict get $result ft] 5e9 1e-9] [near [dict get $result id_w] 2.23607e-6 1e-5]
} -result {ok ok}

# ----------------------------------------------------------------------------
# Broken table files
# ----------------------------------------------------------------------------

test tables-file-1 {a missing table file fails} -body {
    use_tables [new_folder]
    ossa::tables::lookup sg13_lv_nmos typical 0.13 0.5 10
} -returnCodes error -match glob -result {tables: */typical.tbl not found (make tables builds it)}

foreach {name pattern} {
    empty       {*is truncated: it holds no table}
    truncated   {*is truncated: the closing record 'end' is missing}
    cut         {*is truncated: the closing record 'end' is missing}
    count       {*is truncated: the closing record gives 7 rows, the file holds 8}
    field       {*line 3: '1.2e-1x' is not a number}
    nan         {*line 7: 'nan' is not a number}
    old         {*line 1 is not the table header}
    header      {*line 1 is not the table header}
    device      {*line 4: unknown device 'nodevice'}
    unequal     {*has gate sweeps of unequal length}
    duplicate   {*at VDS 0.5 holds VGS 0.3 twice}
    fields      {*line 6 does not hold 16 fields}
} {
    test tables-file-$name "a table file that is $name fails" -body {
        use_case $name
        ossa::tables::lookup sg13_lv_nmos typical 0.13 0.5 10
    } -returnCodes error -match glob -result $pattern
}

# ----------------------------------------------------------------------------
# Inversion of one gate sweep
# ----------------------------------------------------------------------------

# A gate sweep from gm/ID values, one point per 0.1 V, ID rising tenfold.
proc sweep {ratios} {
    set points {}
    set vgs 0.0
    set id 1e-7
    foreach ratio $ratios {
        lappend points [list $vgs $id [expr {$ratio * $id}] 1e-6 0.4 1e9 1e-14 5e-15 6e-15 3e-15 10.0]
        set vgs [expr {$vgs + 0.1}]
        set id [expr {$id * 10}]
    }
    return $points
}

test tables-invert-1 {with the peak inside, the falling branch is used} -body {
    set result [ossa::tables::invert [sweep {20 25 10 5}] 22 40 test]
    near [lindex $result 0] 0.12 1e-9
} -result ok

test tables-invert-2 {with the peak first, the same gm/ID lies before 0.1 V} -body {
    set result [ossa::tables::invert [sweep {25 20 10 5}] 22 40 test]
    near [lindex $result 0] 0.06 1e-9
} -result ok

test tables-invert-3 {the greatest value is the peak, not the first point} -body {
    ossa::tables::invert [sweep {20 25 10 5}] 25.5 40 test
} -returnCodes error -match glob -result {*above the greatest value 25 *}

test tables-invert-4 {the least value is the last point when it is least} -body {
    ossa::tables::invert [sweep {25 10 6 5}] 4.9 40 test
} -returnCodes error -match glob -result {*below the least value 5 *}

test tables-invert-5 {the least value is found when the last point is not least} -body {
    ossa::tables::invert [sweep {25 10 5 6}] 4.9 40 test
} -returnCodes error -match glob -result {*below the least value 5 *}

test tables-invert-6 {a gm/ID reached twice is taken on the first falling segment} -body {
    set result [ossa::tables::invert [sweep {25 10 5 6}] 5.5 40 test]
    near [lindex $result 0] 0.19 1e-9
} -result ok

test tables-invert-7 {points of leakage below the sweep's valid part are left out} -body {
    set points [sweep {25 20 10 5}]
    lset points 0 2 -1e-9
    ossa::tables::invert $points 22 40 test
} -returnCodes error -match glob -result {*above the greatest value 20 *}

test tables-invert-8 {a gm/ID above q/kT marks leakage and ends the valid part} -body {
    set points [sweep {60 25 10 5}]
    set result [ossa::tables::invert $points 25 40 test]
    near [lindex $result 0] 0.1 1e-9
} -result ok

test tables-invert-9 {q/kT at the three corners} -body {
    list [near [ossa::tables::bound typical] 38.68 1e-3] [near [ossa::tables::bound slow_hot] 32.41 1e-3] \
         [near [ossa::tables::bound fast_cold] 49.78 1e-3]
} -result {ok ok ok}

# A gate sweep like the one above, in steps of 0.125 V with ID rising
# eightfold from 2^-24 A, so that every VGS, ID and gm / ID is exact and two
# equal ratios compare equal. ID/W over 10 um is 5.9605 nA/um at 0 V and
# 47.684 nA/um at 0.125 V, so each result names the point that it took.
proc binary_sweep {ratios} {
    set points {}
    set vgs 0.0
    set id [expr {2.0 ** -24}]
    foreach ratio $ratios {
        lappend points [list $vgs $id [expr {$ratio * $id}] 1e-6 0.4 1e9 1e-14 5e-15 6e-15 3e-15 10.0]
        set vgs [expr {$vgs + 0.125}]
        set id [expr {$id * 8}]
    }
    return $points
}

test tables-invert-10 {the greatest gm/ID on the first point gives that point} -body {
    set result [ossa::tables::invert [binary_sweep {25 20 10 5}] 25 40 test]
    list [lindex $result 0] [near [lindex $result 1] 5.96046e-9 1e-5]
} -result {0.0 ok}

test tables-invert-11 {of two equal greatest values on the first two points the first is taken} -body {
    set result [ossa::tables::invert [binary_sweep {25 25 10 5}] 25 40 test]
    list [lindex $result 0] [near [lindex $result 1] 5.96046e-9 1e-5]
} -result {0.0 ok}

test tables-invert-12 {of two equal greatest values inside the sweep the first is taken} -body {
    set result [ossa::tables::invert [binary_sweep {20 25 25 10}] 25 40 test]
    list [lindex $result 0] [near [lindex $result 1] 4.76837e-8 1e-5]
} -result {0.125 ok}

# Below two equal greatest values the falling branch starts at the second:
# gm/ID 24 lies 1/15 of the way from 25 at 0.125 V to 10 at 0.25 V.
test tables-invert-13 {just below two equal greatest values the branch after the second is used} -body {
    set result [ossa::tables::invert [binary_sweep {25 25 10 5}] 24 40 test]
    near [lindex $result 0] [expr {0.125 + 0.125 / 15.0}] 1e-9
} -result ok

# ----------------------------------------------------------------------------
# Fixture cut from a real sweep
# ----------------------------------------------------------------------------

set fixture [file join $fixtures typical.tbl]

test tables-fixture-1 {an exact grid point gives the stored row} -body {
    use_tables $fixtures
    set rows [fixture_rows $fixture sg13_lv_nmos 0.13 0.6]
    set row [lindex $rows [lsearch -real -index 0 $rows 0.6]]
    lassign $row vgs vds id gm gds vth ft cgg cgd cdd cdg width
    set result [ossa::tables::lookup sg13_lv_nmos typical 0.13 0.6 [expr {$gm / $id}]]
    list [near [dict get $result vgs] 0.6 1e-9] [near [dict get $result id_w] [expr {$id / $width}] 1e-9] \
         [near [dict get $result ft] $ft 1e-9] [near [dict get $result gm_gds] [expr {$gm / $gds}] 1e-9] \
         [near [dict get $result cgg_w] [expr {$cgg / $width}] 1e-9] [near [dict get $result cgd_w] [expr {$cgd / $width}] 1e-9] \
         [near [dict get $result cdd_w] [expr {$cdd / $width}] 1e-9] [near [dict get $result cdg_w] [expr {$cdg / $width}] 1e-9]
} -result {ok ok ok ok ok ok ok ok}

test tables-fixture-2 {a gm/ID midway between two gate points gives the mean VGS and the geometric mean ID} -body {
    use_tables $fixtures
    set rows [fixture_rows $fixture sg13_lv_nmos 0.13 0.6]
    set index [lsearch -real -index 0 $rows 0.5]
    lassign [lindex $rows $index] vgs_a vds id_a gm_a
    lassign [lindex $rows $index+1] vgs_b vds id_b gm_b
    set width [lindex $rows $index end]
    set middle [expr {($gm_a / $id_a + $gm_b / $id_b) / 2}]
    set result [ossa::tables::lookup sg13_lv_nmos typical 0.13 0.6 $middle]
    list [near [dict get $result vgs] 0.505 1e-9] [near [dict get $result id_w] [expr {sqrt($id_a * $id_b) / $width}] 1e-9]
} -result {ok ok}

test tables-fixture-3 {a VDS midway between two drain voltages gives the means of both} -body {
    use_tables $fixtures
    set low  [ossa::tables::lookup sg13_lv_nmos typical 0.13 0.55 12]
    set high [ossa::tables::lookup sg13_lv_nmos typical 0.13 0.6 12]
    set middle [ossa::tables::lookup sg13_lv_nmos typical 0.13 0.575 12]
    set results {}
    foreach name {id_w ft} {
        lappend results [near [dict get $middle $name] [expr {sqrt([dict get $low $name] * [dict get $high $name])}] 1e-9]
    }
    foreach name {vgs gm_gds cgg_w cgd_w cdd_w cdg_w} {
        lappend results [near [dict get $middle $name] [expr {([dict get $low $name] + [dict get $high $name]) / 2}] 1e-9]
    }
    set results
} -result {ok ok ok ok ok ok ok ok}

test tables-fixture-4 {gm/ID just above the peak of the real sweep fails} -body {
    use_tables $fixtures
    set greatest 0
    foreach row [fixture_rows $fixture sg13_lv_nmos 0.13 0.6] {
        lassign $row vgs vds id gm
        set greatest [expr {max($greatest, $gm / $id)}]
    }
    ossa::tables::lookup sg13_lv_nmos typical 0.13 0.6 [expr {$greatest * 1.0001}]
} -returnCodes error -match glob -result {*is above the greatest value*}

test tables-fixture-5 {gm/ID just below the strong-inversion end of the real sweep fails} -body {
    use_tables $fixtures
    lassign [lindex [fixture_rows $fixture sg13_lv_nmos 0.13 0.6] end] vgs vds id gm
    ossa::tables::lookup sg13_lv_nmos typical 0.13 0.6 [expr {$gm / $id * 0.9999}]
} -returnCodes error -match glob -result {*is below the least value*}

test tables-fixture-6 {VDS just past each end of the real sweep fails} -body {
    use_tables $fixtures
    set messages {}
    foreach vds {0.5499 0.6501} {
        catch {ossa::tables::lookup sg13_lv_nmos typical 0.13 $vds 10} message
        lappend messages [string match "*VDS $vds is outside 0.55 to 0.65 V*" $message]
    }
    set messages
} -result {1 1}

test tables-fixture-7 {the hv PMOS sweep at 3.3 V skips its leakage points near VGS = 0} -body {
    use_tables $fixtures
    set rows [fixture_rows $fixture sg13_hv_pmos 5.0 3.3]
    lassign [lindex $rows 0] vgs vds id gm
    set result [ossa::tables::lookup sg13_hv_pmos typical 5.0 3.3 24]
    list [expr {$gm <= 0 || $id <= 0}] [expr {[dict get $result vgs] > 0.1}]
} -result {1 1}

test tables-fixture-8 {the hv PMOS reaches its weak-inversion peak near 25} -body {
    use_tables $fixtures
    catch {ossa::tables::lookup sg13_hv_pmos typical 5.0 3.3 40} message
    regexp {greatest value ([0-9.]+)} $message -> greatest
    expr {$greatest > 24 && $greatest < 27}
} -result 1

# ----------------------------------------------------------------------------
# Agreement of two builds
# ----------------------------------------------------------------------------

proc case_table {name} {
    return [ossa::tables::read_table [file join $::cases $name.tbl]]
}

test tables-agree-1 {the greatest difference is found on the later of two points} -body {
    near [ossa::tables::agree [case_table small] [case_table apart_late] typical] 5e-5 0.01
} -result ok

test tables-agree-2 {the greatest difference is found on the earlier of two points} -body {
    near [ossa::tables::agree [case_table small] [case_table apart_early] typical] 5e-5 0.01
} -result ok

test tables-agree-3 {the difference does not depend on which build comes first} -body {
    near [ossa::tables::agree [case_table apart_early] [case_table small] typical] 5e-5 0.01
} -result ok

test tables-agree-4 {a difference of 9e-5 is inside the agreement} -body {
    near [ossa::tables::agree [case_table small] [case_table apart_inside] typical] 9e-5 0.01
} -result ok

test tables-agree-5 {a difference of 1.1e-4 is past the agreement and fails} -body {
    ossa::tables::agree [case_table small] [case_table apart_past] typical
} -returnCodes error -result {tables: the two typical tables differ by 0.00011 in relative terms, more than 1e-4}

test tables-agree-6 {builds of different grids fail} -body {
    ossa::tables::agree [case_table small] [case_table apart_short] typical
} -returnCodes error -match glob -result {tables: the two typical tables differ in the gate sweep of *}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set ossa_command [list [info nameofexecutable] [file join $root bin ossa]]

test tables-command-1 {ossa lookup prints the figures of the fixture} -body {
    set output [exec {*}$ossa_command lookup --device sg13_lv_nmos --corner typical --length 0.13 \
        --vds 0.6 --gmid 12 --tables $fixtures]
    regexp -line {^vgs\s+0\.5\d+$} $output
} -result 1

test tables-command-2 {ossa lookup without a gm/ID fails with its usage} -body {
    exec {*}$ossa_command lookup --device sg13_lv_nmos --corner typical --length 0.13 --vds 0.6
} -returnCodes error -match glob -result {ossa: usage: ossa lookup *}

test tables-command-help {ossa point --help names the command once in its usage line} -body {
    set code [catch {exec {*}$ossa_command point --help} output]
    list $code [lindex [split $output \n] 0] [regexp -line {^ -vds value} $output]
} -result {1 {ossa: usage: ossa point --device DEVICE --corner CORNER --length UM --vgs V --vds V ?--tables FOLDER?} 1}

test tables-command-unknown {an unknown option of ossa point gives the usage and fails} -body {
    set code [catch {exec {*}$ossa_command point --colour red} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {ossa: usage: ossa point --device DEVICE --corner CORNER --length UM --vgs V --vds V ?--tables FOLDER?}}

test tables-command-3 {ossa point off the grid fails} -body {
    exec {*}$ossa_command point --device sg13_lv_nmos --corner typical --length 0.13 \
        --vgs 0.605 --vds 0.6 --tables $fixtures
} -returnCodes error -match glob -result {*is not a grid point*}

# ----------------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------------

test tables-deck-1 {the deck loads each library once, at the corner's section and temperature} -body {
    set text [dict get [ossa::tables::deck slow_hot] text]
    list [regexp -all -line {^\.lib cornerMOSlv\.lib mos_ss$} $text] \
         [regexp -all -line {^\.lib cornerMOShv\.lib mos_ss$} $text] \
         [regexp -all -line {^\.lib } $text] [regexp -all -line {^\.temp 85$} $text]
} -result {1 1 2 1}

test tables-deck-2 {every length is an instance of its own on the shared sources} -body {
    set text [dict get [ossa::tables::deck fast_cold] text]
    list [regexp -all -line {^xsg13_lv_nmos_\d+ drain_lv_n gate_lv_n 0 bulk_n sg13_lv_nmos } $text] \
         [regexp -all -line {^xsg13_hv_pmos_\d+ drain_hv_p gate_hv_p 0 bulk_p sg13_hv_pmos } $text] \
         [regexp -all -line {^dc vgate } $text] [regexp -all -line {^\.lib .* mos_ff$} $text]
} -result {6 5 1 2}

test tables-deck-3 {each source-bulk voltage adds one sweep} -body {
    set saved $::ossa::tables::vsb_values
    set ::ossa::tables::vsb_values {0 0.3}
    try {
        set deck [ossa::tables::deck typical sg13_lv_pmos]
    } finally {
        set ::ossa::tables::vsb_values $saved
    }
    set text [dict get $deck text]
    list [regexp -all -line {^dc vgate 0 120 1 vdrain 1 24 1$} $text] \
         [regexp -all -line {^alter vbulk_p dc = 0.3$} $text] [dict get $deck counts]
} -result {2 1 {rows_0 rows_1}}

test tables-deck-4 {the PMOS bias is negative from the source} -body {
    set text [dict get [ossa::tables::deck typical sg13_hv_pmos] text]
    list [regexp -line {^egate_hv_p gate_hv_p 0 gate  0 -0.0275$} $text] \
         [regexp -line {^edrain_hv_p drain_hv_p 0 drain 0 -0.1375$} $text]
} -result {1 1}

test tables-deck-5 {an unknown device fails} -body {
    ossa::tables::deck typical nodevice
} -returnCodes error -match glob -result {kit: unknown device 'nodevice'*}

# ----------------------------------------------------------------------------
# Build against direct simulations
# ----------------------------------------------------------------------------

set bias_vgs 0.6
set bias_vds 0.6

# A small table of one device and length, built by the product code.
proc small_build {corner device length} {
    set folder [new_folder]
    set rows [ossa::tables::build $corner [file join $folder run] \
        -devices [list $device] -lengths [dict create $device [list $length]]]
    ossa::tables::write [file join $folder $corner.tbl] $rows
    use_tables $folder
    return $folder
}

# One device at the table's width and fingers, biased at one point.
proc bias_deck {title device length analysis} {
    set width   $::ossa::tables::width
    set fingers $::ossa::tables::fingers
    return [join [list "* $title" \
        [ossa::kit::library_lines typical [list $device]] \
        ".temp 27" \
        "vg g 0 dc $::bias_vgs ac 0" \
        "vd d 0 dc $::bias_vds ac 0" \
        "xm d g 0 0 $device w=${width}u l=${length}u ng=$fingers" \
        ".control" {*}$analysis ".endc" ".end"] \n]
}

test tables-build-1 {a table point against a direct operating point} -body {
    small_build typical sg13_lv_nmos 0.13
    set table [ossa::tables::point sg13_lv_nmos typical 0.13 $bias_vgs $bias_vds]
    set inner [ossa::kit::inner xm sg13_lv_nmos]
    set deck [bias_deck "direct operating point" sg13_lv_nmos 0.13 [list \
        "op" \
        "let id = -i(vd)" \
        "let gm = $inner\[gm\]" \
        "let ft = $inner\[fug\]" \
        "echo \"ossa results begin\"" "print id gm ft" "echo \"ossa results end\""]]
    set direct [ossa::ngspice::run [file join [new_folder] op] op $deck {id gm ft}]
    set width $::ossa::tables::width
    list [near [dict get $table id_w] [expr {[dict get $direct id] / $width}] 1e-4] \
         [near [dict get $table gm_id] [expr {[dict get $direct gm] / [dict get $direct id]}] 1e-4] \
         [near [dict get $table ft] [dict get $direct ft] 1e-4]
} -result {ok ok ok}

# Cgg is the gate current with the gate driven. Cgd is the gate current with
# the drain driven, because the kit's cgd is the change of gate charge with
# the drain voltage.
test tables-build-2 {Cgg and Cgd of a table point against an .ac run, within 2 %} -body {
    small_build typical sg13_lv_nmos 0.13
    set table [ossa::tables::point sg13_lv_nmos typical 0.13 $bias_vgs $bias_vds]
    set deck [bias_deck "gate and drain capacitance" sg13_lv_nmos 0.13 [list \
        "alter vg ac = 1" \
        "ac lin 1 1e6 1e6" \
        "let cgg = -imag(i(vg)) / (2 * pi * 1e6)" \
        "alter vg ac = 0" \
        "alter vd ac = 1" \
        "ac lin 1 1e6 1e6" \
        "let cgd = imag(i(vg)) / (2 * pi * 1e6)" \
        "let cgg = ac1.cgg" \
        "echo \"ossa results begin\"" "print cgg cgd" "echo \"ossa results end\""]]
    set ac [ossa::ngspice::run [file join [new_folder] ac] ac $deck {cgg cgd}]
    set width $::ossa::tables::width
    list [near [dict get $table cgg_w] [expr {[dict get $ac cgg] / $width}] 0.02] \
         [near [dict get $table cgd_w] [expr {[dict get $ac cgd] / $width}] 0.02]
} -result {ok ok}

# Cdd is the drain current with the drain driven. It holds the junction and
# the gate-drain overlap, as cdd_f does.
test tables-build-5 {Cdd of a table point against an .ac run, within 2 %} -body {
    small_build typical sg13_lv_nmos 0.13
    set table [ossa::tables::point sg13_lv_nmos typical 0.13 $bias_vgs $bias_vds]
    set deck [bias_deck "drain capacitance" sg13_lv_nmos 0.13 [list \
        "alter vd ac = 1" \
        "ac lin 1 1e6 1e6" \
        "let cdd = -imag(i(vd)) / (2 * pi * 1e6)" \
        "echo \"ossa results begin\"" "print cdd" "echo \"ossa results end\""]]
    set ac [ossa::ngspice::run [file join [new_folder] ac] ac $deck {cdd}]
    near [dict get $table cdd_w] [expr {[dict get $ac cdd] / $::ossa::tables::width}] 0.02
} -result ok

# Cdg is the drain current with the gate driven. The kit's model puts a gate
# contact resistance of rint / (W L), 1 ohm here, in series with the gate,
# so the .ac drain current also carries gm Rg Cgg in quadrature, 3.1 fF or
# 5.6 % of Cdg. The test is listed in misses.txt.
test tables-build-6 {Cdg of a table point against an .ac run, within 2 %} -body {
    small_build typical sg13_lv_nmos 0.13
    set table [ossa::tables::point sg13_lv_nmos typical 0.13 $bias_vgs $bias_vds]
    set deck [bias_deck "drain-gate transcapacitance" sg13_lv_nmos 0.13 [list \
        "alter vg ac = 1" \
        "ac lin 1 1e6 1e6" \
        "let cdg = imag(i(vd)) / (2 * pi * 1e6)" \
        "echo \"ossa results begin\"" "print cdg" "echo \"ossa results end\""]]
    set ac [ossa::ngspice::run [file join [new_folder] ac] ac $deck {cdg}]
    near [dict get $table cdg_w] [expr {[dict get $ac cdg] / $::ossa::tables::width}] 0.02
} -result ok

# The same Cdg with rint set to zero, which leaves the bias alone, reads
# the drain charge that the table stores.
test tables-build-7 {Cdg of a table point against an .ac run without the gate contact resistance, within 2 %} -body {
    small_build typical sg13_lv_nmos 0.13
    set table [ossa::tables::point sg13_lv_nmos typical 0.13 $bias_vgs $bias_vds]
    set deck [bias_deck "drain-gate transcapacitance without rint" sg13_lv_nmos 0.13 [list \
        "altermod @xm:sg13g2_lv_nmos_psp\[rint\] = 0" \
        "alter vg ac = 1" \
        "ac lin 1 1e6 1e6" \
        "let cdg = imag(i(vd)) / (2 * pi * 1e6)" \
        "echo \"ossa results begin\"" "print cdg" "echo \"ossa results end\""]]
    set ac [ossa::ngspice::run [file join [new_folder] ac] ac $deck {cdg}]
    near [dict get $table cdg_w] [expr {[dict get $ac cdg] / $::ossa::tables::width}] 0.02
} -result ok

# Between two gate points of an hv device in weak inversion ID grows about
# twofold, which the look-up must follow.
test tables-build-3 {a look-up in weak inversion against a direct operating point at its VGS, within 1 %} -body {
    set results {}
    foreach {device length vds gm_id} {sg13_hv_pmos 5.0 1.65 24  sg13_lv_nmos 0.13 0.6 10} {
        small_build typical $device $length
        set table [ossa::tables::lookup $device typical $length $vds $gm_id]
        set sign [expr {[string match *pmos $device] ? -1 : 1}]
        set deck [bias_deck "operating point at a look-up" $device $length [list \
            "alter vg dc = [expr {$sign * [dict get $table vgs]}]" \
            "alter vd dc = [expr {$sign * $vds}]" \
            "op" \
            "let id = abs(i(vd))" \
            "echo \"ossa results begin\"" "print id" "echo \"ossa results end\""]]
        set direct [ossa::ngspice::run [file join [new_folder] op] op $deck {id}]
        lappend results [near [dict get $table id_w] [expr {[dict get $direct id] / $::ossa::tables::width}] 0.01]
    }
    set results
} -result {ok ok}

test tables-build-4 {a length that ngspice cannot read fails the build, naming the deck} -body {
    set folder [new_folder]
    ossa::tables::build typical [file join $folder run] -devices sg13_lv_nmos -lengths {sg13_lv_nmos {0.1x3}}
} -returnCodes error -match glob -result {ngspice: */tables_typical.sp: *}

# ----------------------------------------------------------------------------
# Built tables of the three corners
# ----------------------------------------------------------------------------

test tables-built-1 {every corner holds every device at every length} -body {
    use_tables $built
    set counts {}
    foreach corner [ossa::kit::corners] {
        foreach device [ossa::kit::devices] {
            lappend counts [llength [ossa::tables::lengths $device $corner]]
        }
    }
    set counts
} -result {6 6 5 5 6 6 5 5 6 6 5 5}

test tables-built-2 {ID/W at full bias is least at slow_hot and greatest at fast_cold} -body {
    use_tables $built
    set senses {}
    foreach {device length vgs vds} {sg13_lv_nmos 0.13 1.2 1.2  sg13_lv_pmos 0.13 1.2 1.2
                                     sg13_hv_nmos 0.45 3.3 3.3  sg13_hv_pmos 0.45 3.3 3.3} {
        set values {}
        foreach corner {slow_hot typical fast_cold} {
            lappend values [dict get [ossa::tables::point $device $corner $length $vgs $vds] id_w]
        }
        lassign $values slow typical fast
        lappend senses [expr {$slow < $typical && $typical < $fast}]
    }
    set senses
} -result {1 1 1 1}

test tables-built-3 {fT against gm / (2 pi Cgg) at one point} -body {
    use_tables $built
    set point [ossa::tables::point sg13_lv_nmos typical 0.13 0.6 0.6]
    set gm [expr {[dict get $point gm_id] * [dict get $point id_w]}]
    near [dict get $point ft] [expr {$gm / (2 * acos(-1) * [dict get $point cgg_w])}] 0.02
} -result ok

test tables-built-4 {gm and gds against differences of ID between grid neighbours} -body {
    use_tables $built
    set centre [ossa::tables::point sg13_lv_nmos typical 0.5 0.6 0.6]
    set gm [expr {[dict get $centre gm_id] * [dict get $centre id_w]}]
    set gds [expr {$gm / [dict get $centre gm_gds]}]
    set gate_low   [dict get [ossa::tables::point sg13_lv_nmos typical 0.5 0.59 0.6] id_w]
    set gate_high  [dict get [ossa::tables::point sg13_lv_nmos typical 0.5 0.61 0.6] id_w]
    set drain_low  [dict get [ossa::tables::point sg13_lv_nmos typical 0.5 0.6 0.55] id_w]
    set drain_high [dict get [ossa::tables::point sg13_lv_nmos typical 0.5 0.6 0.65] id_w]
    list [near $gm [expr {($gate_high - $gate_low) / 0.02}] 0.02] \
         [near $gds [expr {($drain_high - $drain_low) / 0.1}] 0.05]
} -result {ok ok}

test tables-built-5 {every hv curve has its gm/ID peak inside the sweep} -body {
    use_tables $built
    set outside {}
    foreach corner [ossa::kit::corners] {
        foreach device {sg13_hv_nmos sg13_hv_pmos} {
            foreach length [ossa::tables::lengths $device $corner] {
                foreach vds {1.65 3.3} {
                    catch {ossa::tables::lookup $device $corner $length $vds 100} message
                    regexp {greatest value ([0-9.]+)} $message -> greatest
                    set result [ossa::tables::lookup $device $corner $length $vds [expr {$greatest * 0.999}]]
                    if {[dict get $result vgs] <= 0.1} {
                        lappend outside "$device $length $corner $vds"
                    }
                }
            }
        }
    }
    set outside
} -result {}

file delete -force $scratch
cleanupTests
