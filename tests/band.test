# ============================================================================
# band.test    Band, supply, ports and DC blocks held in the targets alone
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv
package require json

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1
source [file join $here bench.tcl]

set targets_file   [file join $root design lna targets.tcl]
set locked         [file join $root signoff lna.limits.toml]
set design_targets [ossa::lna::targets $targets_file]
set edges          [dict get $design_targets band]

# ----------------------------------------------------------------------------
# Scratch folders
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-band-test-[pid]]
} else {
    set scratch [file join /tmp ossa-band-test-[pid]]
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

# Copies of the project's places in a new folder, each file as it stands.
proc copy_places {names} {
    global root
    set folder [new_folder]
    foreach name $names {
        file mkdir [file dirname [file join $folder $name]]
        file copy [file join $root $name] [file join $folder $name]
    }
    return $folder
}

# A text of a file replaced, failing when the text is not there, so that a
# case cannot stay unchanged by mistake.
proc replace_in {path old new} {
    set text [read_text $path]
    if {[string first $old $text] < 0} {
        error "$path holds no '$old'"
    }
    write_text $path [string map [list $old $new] $text]
}

# ----------------------------------------------------------------------------
# Band edges written as numbers
# ----------------------------------------------------------------------------

# The places of the project that hold its source files, and the one file
# among them that may write the band's edges as numbers. tests, doc and
# build are left out, because their cases, prose and built files hold them.
set places         {Makefile bin lib benches cace design layout}
set source_of_band design/lna/targets.tcl

# Scale of each unit that may follow a number: the SPICE suffixes, where m
# is milli and meg is mega, and the units of frequency.
set scales {
    t 1e12  g 1e9  meg 1e6  k 1e3  m 1e-3  u 1e-6  n 1e-9  p 1e-12  f 1e-15
    ghz 1e9  mhz 1e6  khz 1e3  hz 1.0
}

# Values of the numbers of one line, each with its exponent and unit. A
# number that follows a letter, a digit, an underscore or a point is part
# of a name or of another number, one that follows % is a format such as
# %.7g, and a number with an unknown unit is not one. A unit after a space
# is prose, such as 0.7 to 4.6 GHz, and is not read.
proc line_values {line} {
    global scales
    set values {}
    foreach range [regexp -all -inline -indices {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?[A-Za-z_]*} $line] {
        lassign $range first last
        if {$first > 0 && [regexp {[A-Za-z0-9_.%]} [string index $line $first-1]]} {
            continue
        }
        regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([A-Za-z_]*)$} \
            [string range $line $first $last] -> number unit
        set unit [string tolower $unit]
        if {$unit eq ""} {
            lappend values [expr {double($number)}]
        } elseif {[dict exists $scales $unit]} {
            lappend values [expr {double($number) * [dict get $scales $unit]}]
        }
    }
    return $values
}

proc files_under {path} {
    if {[file isfile $path]} {
        return [list $path]
    }
    set files {}
    foreach entry [lsort [glob -nocomplain -directory $path *]] {
        lappend files {*}[files_under $entry]
    }
    return $files
}

# Every line of a source file under the root, but the targets file, that
# writes a band edge as a number, as "path line N: text". Binary files are
# left out. A missing place, or a tree without a text file, fails.
proc band_findings {folder edges} {
    global places source_of_band
    set findings {}
    set count 0
    foreach place $places {
        set path [file join $folder $place]
        if {![file exists $path]} {
            error "band: $path not found"
        }
        foreach file [files_under $path] {
            set name [string range $file [string length $folder]+1 end]
            if {$name eq $source_of_band} {
                continue
            }
            set channel [open $file r]
            fconfigure $channel -translation binary
            set text [read $channel]
            close $channel
            if {[string first \0 $text] >= 0} {
                continue
            }
            incr count
            set number 0
            foreach line [split $text \n] {
                incr number
                set hit 0
                foreach value [line_values $line] {
                    foreach edge $edges {
                        if {abs($value - $edge) <= 1e-9 * $edge} {
                            set hit 1
                        }
                    }
                }
                if {$hit} {
                    lappend findings "$name line $number: [string trim $line]"
                }
            }
        }
    }
    if {$count == 0} {
        error "band: no text file under the places of $folder"
    }
    return $findings
}

# A tree of empty places with one file of the given lines under lib.
proc tree_with_lines {lines} {
    global places
    set folder [new_folder]
    foreach place $places {
        if {$place eq "Makefile"} {
            write_text [file join $folder Makefile] ""
        } else {
            file mkdir [file join $folder $place]
        }
    }
    write_text [file join $folder lib lines.txt] "[join $lines \n]\n"
    return $folder
}

test band-edges-tree {no source file but the targets writes a band edge as a number} -body {
    band_findings $root $edges
} -result {}

test band-edges-planted {a band edge planted in a copy of the tree is found, and the clean copy passes} -body {
    set copy [copy_places $places]
    set clean [band_findings $copy $edges]
    set path [file join $copy lib ossa rf.tcl]
    set lines [llength [split [read_text $path] \n]]
    set channel [open $path a]
    puts $channel "set edge 4.6e+09"
    close $channel
    list $clean [band_findings $copy $edges] $lines
} -match glob -result [list {} [list "lib/ossa/rf.tcl line *: set edge 4.6e+09"] *]

test band-edges-planted-line {the planted edge is named by its line} -body {
    set copy [copy_places $places]
    set path [file join $copy lib ossa rf.tcl]
    set lines [llength [split [read_text $path] \n]]
    set channel [open $path a]
    puts $channel "set edge 4.6e+09"
    close $channel
    expr {[band_findings $copy $edges] eq [list "lib/ossa/rf.tcl line $lines: set edge 4.6e+09"]}
} -result 1

set edge_forms {
    0.7e9 7e8 700e6 7.0E+08 700000000 0.7G 700meg 700MEG 0.7GHz 700MHz .7e9 -0.7e9
    4.6e9 4.6e+09 4.6E+9 4600e6 4600000000.0 4.6G 4.6g 4600meg 4.6GHz 4600MHz
    {sin(0 1m 0.7G)} {set band {0.7e9 4.6e9}} {BAND_HIGH_HZ = 4.6e9} {x = 1e-9*4.6e9}
}

test band-edges-forms {every way of writing an edge as a number is found} -body {
    set findings [band_findings [tree_with_lines $edge_forms] $edges]
    list [llength $findings] [llength $edge_forms]
} -result {26 26}

test band-edges-other-numbers {numbers and prose that are not an edge are left alone} -body {
    band_findings [tree_with_lines {
        0.7 4.6 0.75e9 46e9 4.6e8 4.61e9 0.69e9 100p 25e-12 1.2 50.0
        {0.7 to 4.6 GHz} {a 0.7 GHz tone} x0.7e9 name_4.6e9 0x7e8 700M 4.6e9abc
        {low_ghz 0.7 high_ghz 4.6} {format %.7g} {format %7g}
    }] $edges
} -result {}

test band-edges-targets-only {the targets file alone may hold the edges, a copy elsewhere is found} -body {
    set copy [tree_with_lines {}]
    file mkdir [file join $copy design lna]
    file copy $targets_file [file join $copy design lna targets.tcl]
    set alone [band_findings $copy $edges]
    file copy $targets_file [file join $copy design lna other.tcl]
    list $alone [llength [band_findings $copy $edges]]
} -result {{} 1}

test band-edges-missing-place {a tree without one of the places fails} -body {
    set copy [tree_with_lines {}]
    file delete -force [file join $copy lib]
    band_findings $copy $edges
} -returnCodes error -match glob -result {band: */lib not found}

test band-edges-no-text {a tree without a text file fails} -body {
    set copy [tree_with_lines {}]
    file delete [file join $copy lib lines.txt] [file join $copy Makefile]
    write_text [file join $copy Makefile] "\0"
    band_findings $copy $edges
} -returnCodes error -match glob -result {band: no text file under the places of *}

# ----------------------------------------------------------------------------
# Limits of the sizer
# ----------------------------------------------------------------------------

# The bounds of the locked file's rows, binding and stretch, read by
# Python's own TOML reader, as row, bound and value.
proc locked_rows {path} {
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as channel:
    content = tomllib.load(channel)
for row in content.get("spec", []):
    kind = "stretch" if row.get("stretch", False) else "binding"
    for bound in ("min", "max"):
        if bound in row:
            print(kind, row["name"], bound, repr(float(row[bound])))
}
    set rows {binding {} stretch {}}
    foreach line [split [string trim [exec python3 -c $script $path]] \n] {
        lassign $line kind name bound value
        dict set rows $kind $name $bound $value
    }
    if {![dict size [dict get $rows binding]]} {
        error "$path holds no binding row"
    }
    return $rows
}

proc flattened {bounds} {
    set lines {}
    dict for {name pair} $bounds {
        dict for {bound value} $pair {
            lappend lines [list $name $bound [expr {double($value)}]]
        }
    }
    return [lsort $lines]
}

test band-limits-binding {the sizer's limits are the locked file's binding and stretch bounds, each as it stands} -body {
    set rows [locked_rows $locked]
    set sizer [flattened [ossa::lna::limits $locked]]
    list [expr {$sizer eq [lsort [concat [flattened [dict get $rows binding]] [flattened [dict get $rows stretch]]]]}] \
        [llength $sizer]
} -result {1 11}

test band-limits-aimed {the bounds that the sizer aims at are binding rows of the locked file} -body {
    set binding [dict get [locked_rows $locked] binding]
    lmap {name bound} {s11 max  s21 min  nf max  power max} {dict exists $binding $name $bound}
} -result {1 1 1 1}

test band-limits-locked-not-looser {the locked file is not looser than itself} -body {
    set limits [ossa::lna::limits $locked]
    ossa::lna::looser $limits $limits
} -result {}

test band-limits-tighter {tighter bounds pass} -body {
    set limits [ossa::lna::limits $locked]
    set tighter [dict replace $limits nf {max 5.87} s21 {min 10.9} power {min 2.1 max 11.6}]
    ossa::lna::looser $tighter $limits
} -result {}

test band-limits-looser-max {a max just above the locked one is found} -body {
    set limits [ossa::lna::limits $locked]
    ossa::lna::looser [dict replace $limits nf {max 5.8801}] $limits
} -result {{spec nf max 5.8801 is looser than the locked 5.88}}

test band-limits-looser-min {a min just below the locked one is found} -body {
    set limits [ossa::lna::limits $locked]
    ossa::lna::looser [dict replace $limits s21 {min 10.7999}] $limits
} -result {{spec s21 min 10.7999 is looser than the locked 10.8}}

test band-limits-looser-missing-row {a row left out is found} -body {
    set limits [ossa::lna::limits $locked]
    ossa::lna::looser [dict remove $limits nf] $limits
} -result {{spec nf has no max, the locked max is 5.88}}

test band-limits-looser-missing-bound {a bound left out is found} -body {
    set limits [ossa::lna::limits $locked]
    ossa::lna::looser [dict replace $limits power {max 11.7}] $limits
} -result {{spec power has no min, the locked min is 2.0}}

test band-limits-looser-both-orders {two looser rows are both found, in the locked order, whatever their order} -body {
    set limits [ossa::lna::limits $locked]
    set first [dict replace $limits s11 {max -9.9} nf {max 6.0}]
    set second [dict merge [dict create nf {max 6.0} s11 {max -9.9}] [dict remove $limits s11 nf]]
    list [ossa::lna::looser $first $limits] [ossa::lna::looser $second $limits]
} -result {{{spec s11 max -9.9 is looser than the locked -10} {spec nf max 6.0 is looser than the locked 5.88}} {{spec s11 max -9.9 is looser than the locked -10} {spec nf max 6.0 is looser than the locked 5.88}}}

# The refusal comes before any sizing, so the run is short.
test band-size-refuses-looser {ossa size refuses a limits file looser than the locked one and writes nothing} -body {
    set folder [new_folder]
    set output [file join $folder sizes.tcl]
    set previous [pwd]
    cd $root
    set failed [catch {exec [info nameofexecutable] bin/ossa size lna --output $output \
        --limits [file join $here cases lna limits_looser_nf.toml] --run [file join $folder run] \
        < /dev/null 2>@1} message]
    cd $previous
    regsub {\nchild process exited abnormally$} $message {} message
    list $failed [file exists $output] $message
} -match glob -result {1 0 {ossa: size: */limits_looser_nf.toml is looser than the locked */signoff/lna.limits.toml: spec nf max 5.89 is looser than the locked 5.88}}

# ----------------------------------------------------------------------------
# Targets of the band, the supply, the ports and the DC blocks
# ----------------------------------------------------------------------------

# A copy of the targets with one text replaced.
proc targets_case {old new} {
    set path [file join [new_folder] targets.tcl]
    file copy $::targets_file $path
    replace_in $path $old $new
    return $path
}

test band-targets-supply-locked {the supply of the targets is the vdd of every corner of the locked file} -body {
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as channel:
    content = tomllib.load(channel)
print(" ".join(repr(float(corner["vdd"])) for corner in content["corner"]))
}
    set supply [dict get $design_targets supply]
    set corners [exec python3 -c $script $locked]
    list [llength $corners] [lsort -unique [lmap vdd $corners {expr {$vdd == $supply}}]]
} -result {3 1}

test band-targets-port-zero {a port impedance of zero fails} -body {
    ossa::lna::targets [targets_case "port_ohm        50.0" "port_ohm        0.0"]
} -returnCodes error -match glob -result {lna: targets in */targets.tcl: port_ohm '0.0' is not a positive number}

test band-targets-port-garbled {a port impedance of 50ohm fails} -body {
    ossa::lna::targets [targets_case "port_ohm        50.0" "port_ohm        50ohm"]
} -returnCodes error -match glob -result {lna: targets in */targets.tcl: port_ohm '50ohm' is not a positive number}

test band-targets-block-equal {a DC block range of one value loads} -body {
    dict get [ossa::lna::targets [targets_case "{25e-12 100e-12}" "{25e-12 25e-12}"]] dc_block_range
} -result {25e-12 25e-12}

test band-targets-block-reversed {a least DC block just above the largest fails} -body {
    ossa::lna::targets [targets_case "{25e-12 100e-12}" "{25e-12 24.9e-12}"]
} -returnCodes error -match glob -result {lna: targets in */targets.tcl: dc_block_range least 25e-12 F is above the largest 24.9e-12 F}

test band-targets-block-three {a DC block range of three values fails} -body {
    ossa::lna::targets [targets_case "{25e-12 100e-12}" "{25e-12 50e-12 100e-12}"]
} -returnCodes error -match glob -result {lna: targets in */targets.tcl: dc_block_range holds 3 numbers, 2 are expected}

test band-targets-block-zero {a DC block of zero fails} -body {
    ossa::lna::targets [targets_case "{25e-12 100e-12}" "{0 100e-12}"]
} -returnCodes error -match glob -result {lna: targets in */targets.tcl: dc_block_range '0' is not a positive number}

test band-targets-band-flat {a band whose edges are equal fails} -body {
    ossa::lna::targets [targets_case "{0.7e9 4.6e9}" "{4.6e9 4.6e9}"]
} -returnCodes error -match glob -result {lna: targets in */targets.tcl: band from 4.6e9 to 4.6e9 Hz does not rise}

test band-targets-band-reversed {a band whose edges fall fails} -body {
    ossa::lna::targets [targets_case "{0.7e9 4.6e9}" "{4.6e9 0.7e9}"]
} -returnCodes error -match glob -result {lna: targets in */targets.tcl: band from 4.6e9 to 0.7e9 Hz does not rise}

test band-targets-band-three {a band of three edges fails} -body {
    ossa::lna::targets [targets_case "{0.7e9 4.6e9}" "{0.7e9 2e9 4.6e9}"]
} -returnCodes error -match glob -result {lna: targets in */targets.tcl: band holds 3 numbers, 2 are expected}

test band-targets-two-points {two band points load} -body {
    dict get [ossa::lna::targets [targets_case "band_points     9" "band_points     2"]] band_points
} -result 2

test band-targets-one-point {one band point fails} -body {
    ossa::lna::targets [targets_case "band_points     9" "band_points     1"]
} -returnCodes error -match glob -result {lna: targets in */targets.tcl: band_points '1' is not a whole count of at least 2}

test band-targets-fraction-points {a band point count of 9.5 fails} -body {
    ossa::lna::targets [targets_case "band_points     9" "band_points     9.5"]
} -returnCodes error -match glob -result {lna: targets in */targets.tcl: band_points '9.5' is not a whole count of at least 2}

# ----------------------------------------------------------------------------
# Readers of the targets
# ----------------------------------------------------------------------------

# The rf figures with other targets in place of the design's, restored after.
proc with_targets {targets script} {
    set saved $::ossa::targets::cache
    set ::ossa::targets::cache $targets
    try {
        return [uplevel 1 $script]
    } finally {
        set ::ossa::targets::cache $saved
    }
}

test band-rf-band {the rf figures take the band of the targets} -body {
    list [ossa::rf::band_indices {0.6e9 0.7e9 4.6e9 4.7e9}] \
        [with_targets [dict replace $design_targets band {1e9 2e9}] {
            ossa::rf::band_indices {0.5e9 1e9 1.5e9 2e9 2.5e9}
        }]
} -result {{1 2} {1 2 3}}

# Doubling the source impedance halves F - 1.
test band-rf-port {the noise factor takes the port impedance of the targets} -body {
    set at50 [ossa::rf::noise_factor 1e-9]
    set at100 [with_targets [dict replace $design_targets port_ohm 100.0] {ossa::rf::noise_factor 1e-9}]
    format %.6f [expr {($at50 - 1.0) / ($at100 - 1.0)}]
} -result 2.000000

test band-rf-missing-targets {the rf figures fail on a missing targets file, naming it} -body {
    set saved $ossa::targets::file
    set ossa::targets::file [file join [new_folder] targets.tcl]
    try {
        with_targets {} {ossa::rf::band_indices {1e9}}
    } finally {
        set ossa::targets::file $saved
    }
} -returnCodes error -match glob -result {lna: cannot read targets */targets.tcl}

test band-sizer-deck {the sizer's ngspice deck takes the ports and the least DC block of the targets} -body {
    set targets [dict replace $design_targets port_ohm 75.0 dc_block_range {30e-12 120e-12}]
    set lines [split [dict get [ossa::lna::deck [file join $root build netlist lna.spice] $targets typical] text] \n]
    lmap pattern {
        {v1 p1 0 dc 0 ac 1 portnum 1 z0 75} {v2 out 0 dc 0 ac 1 portnum 2 z0 75} {cblock p1 in 30e-12}
        {let rin = real(75 *} {* 290 * 75))}
    } {
        expr {[lsearch -glob $lines "$pattern*"] >= 0}
    }
} -result {1 1 1 1 1}

test band-enable-load {the enable check loads OUT with the port impedance of the targets} -body {
    set design [ossa::enable::read_netlist [file join $root build netlist lna.spice]]
    set targets [dict replace $design_targets port_ohm 75.0 supply 1.1]
    set lines [split [dict get [ossa::enable::deck $design typical high $targets] text] \n]
    list [lsearch -inline -glob $lines "rload *"] [lsearch -inline -glob $lines "vvdd *"] \
        [lsearch -inline -glob $lines "ven *"]
} -result {{rload out 0 75.0} {vvdd vdd 0 1.1} {ven en 0 1.1}}

test band-parameters {the targets by the names of the testbenches and the datasheets} -body {
    ossa::targets::parameters $design_targets
} -result {supply 1.2 band_low_hz 0.7e9 band_high_hz 4.6e9 band_points 9 port_ohm 50.0 dc_block_least 25e-12 dc_block_largest 100e-12}

# ----------------------------------------------------------------------------
# Sign-off decks of the testbenches
# ----------------------------------------------------------------------------

# The instance names of a netlist, read by the package's netlist parser,
# and its .param lines as name and value.
proc instance_names {path} {
    return [lsort [dict keys [dict get [ossa::netlist::parse $path] instances]]]
}

proc deck_parameters {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\.param ([a-z_]+)=(\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# make netlist builds the decks first; a missing deck fails here.
test band-deck-parameters {the decks set the targets that their templates name, with the targets' values} -body {
    set parameters [ossa::targets::parameters $design_targets]
    set found {}
    foreach bench {rf wake} {
        set written [deck_parameters [file join $root build bench lna_$bench.spice]]
        set differ {}
        dict for {name value} $written {
            if {![dict exists $parameters $name] || [dict get $parameters $name] ne $value} {
                lappend differ $name
            }
        }
        lappend found $bench [dict keys $written] $differ
    }
    set found
} -result {rf {port_ohm dc_block_least} {} wake {band_low_hz port_ohm dc_block_largest} {}}

test band-deck-instances {each deck keeps every instance of its template} -body {
    lmap bench {rf wake} {
        set names [instance_names [file join $root build bench lna_$bench.cace.spice]]
        list [llength $names] [expr {$names eq [instance_names [file join $root build bench lna_$bench.spice]]}]
    }
} -result {{7 1} {8 1}}

test band-deck-values {a deck takes other targets as they are given} -body {
    set targets [dict replace $design_targets port_ohm 75.0 dc_block_range {30e-12 120e-12} band {0.65e9 4.6e9}]
    set found {}
    foreach bench {rf wake} {
        set template [file join $root build bench lna_$bench.cace.spice]
        set deck [ossa::bench::signoff_deck [read_text $template] $template [ossa::targets::parameters $targets]]
        lappend found {*}[lsearch -all -inline -glob [split $deck \n] ".param *"]
    }
    set found
} -result {{.param port_ohm=75.0} {.param dc_block_least=30e-12} {.param band_low_hz=0.65e9} {.param port_ohm=75.0} {.param dc_block_largest=120e-12}}

# ----------------------------------------------------------------------------
# Files written from the targets by make
# ----------------------------------------------------------------------------

# A project of the files that the rules of the targets read.
set make_files {
    Makefile bin/ossa design/lna/targets.tcl design/lna/tb_rf.sch design/lna/tb_wake.sch design/lna/lna.sym
    design/lna/xschemrc design/lna/sizes.tcl lib/ossa cace/lna.yaml cace/datasheet.py lib/python/ossa_report.py
}

# Exit status and output of make in a folder.
proc make_in {folder args} {
    set failed [catch {exec make -C $folder --no-print-directory {*}$args < /dev/null 2>@1} output options]
    if {$failed && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "make did not run: $output"
    }
    return [list [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

proc json_of {path} {
    return [json::json2dict [read_text $path]]
}

test band-json-values {the JSON of the targets holds the values of the targets file} -body {
    set previous [pwd]
    cd $root
    set text [exec [info nameofexecutable] bin/ossa targets design/lna/targets.tcl]
    cd $previous
    set written [json::json2dict $text]
    set differ {}
    dict for {name value} [ossa::targets::parameters $design_targets] {
        if {![dict exists $written $name] || [dict get $written $name] != $value} {
            lappend differ $name
        }
    }
    list [dict get $written source] [llength [dict keys $written]] $differ
} -result {design/lna/targets.tcl 8 {}}

test band-json-rewritten {make writes the JSON anew when the targets change} -body {
    set project [copy_places $make_files]
    set path [file join $project design lna targets.tcl]
    set json [file join $project build targets lna.json]
    lassign [make_in $project build/targets/lna.json] first
    set before [dict get [json_of $json] band_points]
    set current [lindex [make_in $project -q build/targets/lna.json] 0]
    replace_in $path "band_points     9" "band_points     11"
    file mtime $path [expr {[file mtime $json] + 10}]
    set stale [lindex [make_in $project -q build/targets/lna.json] 0]
    lassign [make_in $project build/targets/lna.json] second
    list $first $before $current $stale $second [dict get [json_of $json] band_points]
} -result {0 9 0 1 0 11}

test band-json-garbled {make fails on garbled targets, naming the file, and writes no JSON} -body {
    set project [copy_places $make_files]
    replace_in [file join $project design lna targets.tcl] "port_ohm        50.0" "port_ohm        50ohm"
    lassign [make_in $project build/targets/lna.json] code output
    list $code [file exists [file join $project build targets lna.json]] \
        [regexp {ossa: lna: targets in design/lna/targets.tcl: port_ohm '50ohm' is not a positive number} $output]
} -result {2 0 1}

test band-json-missing {make fails on a missing targets file, naming it} -body {
    set project [copy_places $make_files]
    file delete [file join $project design lna targets.tcl]
    lassign [make_in $project build/targets/lna.json] code output
    list $code [regexp {No rule to make target 'design/lna/targets.tcl'} $output]
} -result {2 1}

# The built template is copied after the sources, so that make only writes
# the deck.
proc deck_project {} {
    set project [copy_places $::make_files]
    set template [file join $project build bench lna_rf.cace.spice]
    file mkdir [file dirname $template]
    file copy [file join $::root build bench lna_rf.cace.spice] $template
    file mtime $template [expr {[clock seconds] + 10}]
    return $project
}

test band-deck-garbled {make fails to write a deck from garbled targets, naming the file} -body {
    set project [deck_project]
    replace_in [file join $project design lna targets.tcl] "port_ohm        50.0" "port_ohm        50ohm"
    lassign [make_in $project build/bench/lna_rf.spice] code output
    list $code [file exists [file join $project build bench lna_rf.spice]] \
        [regexp {ossa: lna: targets in design/lna/targets.tcl: port_ohm '50ohm' is not a positive number} $output]
} -result {2 0 1}

test band-deck-missing {make fails to write a deck without the targets file, naming it} -body {
    set project [deck_project]
    file delete [file join $project design lna targets.tcl]
    lassign [make_in $project build/bench/lna_rf.spice] code output
    list $code [regexp {No rule to make target 'design/lna/targets.tcl', needed by 'build/bench/lna_rf.spice'} $output]
} -result {2 1}

# The built files are given times after their sources, so that make finds
# them current, and then the targets a time after them.
test band-outputs-follow-targets {the testbench decks and the CACE datasheet are out of date after the targets} -body {
    set project [copy_places $make_files]
    set time [clock seconds]
    foreach {name offset} {
        build/targets/lna.json 10  build/bench/lna_rf.cace.spice 20  build/bench/lna_wake.cace.spice 20
        build/bench/lna_rf.spice 30  build/bench/lna_wake.spice 30  build/cace/lna.yaml 20
    } {
        set path [file join $project $name]
        file mkdir [file dirname $path]
        write_text $path ""
        file mtime $path [expr {$time + $offset}]
    }
    set outputs {build/bench/lna_rf.spice build/bench/lna_wake.spice build/cace/lna.yaml}
    set current [lmap name $outputs {lindex [make_in $project -q $name] 0}]
    file mtime [file join $project design lna targets.tcl] [expr {$time + 40}]
    list $current [lmap name $outputs {lindex [make_in $project -q $name] 0}]
} -result {{0 0 0} {1 1 1}}

# ----------------------------------------------------------------------------
# Clean up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
