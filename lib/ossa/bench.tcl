# ============================================================================
# bench.tcl    Bench runs, their figures and their CACE data line
# ============================================================================

namespace eval ossa::bench {
    namespace export figures data_line signoff_deck limit_figures deck post run

    # Sign-off decks and post scripts, unless a test points elsewhere.
    variable root        [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable deck_folder [file join $root build bench]
    variable post_folder [file join $root benches]

    # Library file of each corner entry, as the sign-off run deck loads them.
    variable libraries {
        process  {cornerMOSlv.lib  mos_}
        res      {cornerRES.lib    {}}
        cap      {cornerCAP.lib    {}}
    }

    # CACE scales a result by the unit of its spec entry, so a data line
    # gives each figure in the SI unit that the suffix of its name scales.
    variable si_scale {
        _mw  1e-3
        _uw  1e-6
        _ns  1e-9
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The name = number lines that a post script printed, parsed as the
# package's ngspice runner parses its results.
proc ossa::bench::figures {text where} {
    return [ossa::ngspice::name_values [split $text \n] "bench: $where" figure]
}

# The values of the named figures in that order and in SI units, as one line
# of a CACE data file. A figure that the bench did not print fails.
proc ossa::bench::data_line {values names where} {
    variable si_scale
    if {[llength $names] == 0} {
        error "bench: $where: no figure is named for the data line"
    }
    set fields {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "bench: $where: the bench printed no figure '$name'"
        }
        set scale 1.0
        dict for {suffix factor} $si_scale {
            if {[string match *$suffix $name]} {
                set scale $factor
            }
        }
        lappend fields [format %.6g [expr {[dict get $values $name] * $scale}]]
    }
    return [join $fields " "]
}

# ----------------------------------------------------------------------------
# Sign-off deck
# ----------------------------------------------------------------------------

# The project root as the package found it, and with every link in it
# resolved, since xschem may write either.
proc ossa::bench::root_forms {} {
    variable root
    set forms [list $root]
    set resolved [file dirname [file normalize [file join $root lib]]]
    if {$resolved ne $root} {
        lappend forms $resolved
    }
    return $forms
}

# The sign-off deck of a testbench drawn as a CACE template. The supply
# becomes {vdd}, and each placeholder of a target, such as CACE{port_ohm},
# becomes the ngspice parameter of that name, which a .param line after the
# title sets to the value of the parameters given. Every line that still
# holds a CACE placeholder is then dropped with its label, because sign-off
# supplies the corner, the temperature and the cell itself. The placeholders
# are found with string first, because string match takes the bracket of
# CACE[ as a set.
#
# xschem's title names the schematic by its absolute path, which may be
# that of another checkout when a copy keeps the built netlist, as the
# copies of sign-off's faults do. The title therefore names the schematic
# by its file name alone, and a line that still holds the root fails, so
# that every place of a checkout writes the same deck.
proc ossa::bench::signoff_deck {text where parameters} {
    if {[string first "CACE\{vdd\}" $text] < 0} {
        error "bench: $where holds no CACE\{vdd\}, so it is not a CACE template"
    }

    # Supply and targets
    set map [list "CACE\{vdd\}" "\{vdd\}"]
    set settings {}
    dict for {name value} $parameters {
        if {$name eq "vdd"} {
            error "bench: $where: vdd is no target parameter, sign-off supplies it"
        }
        if {[string first "CACE\{$name\}" $text] >= 0} {
            lappend map "CACE\{$name\}" "\{$name\}"
            lappend settings ".param $name=$value"
        }
    }

    # Title
    set lines [split [string map $map $text] \n]
    if {[regexp {^(\*\*\s*sch_path:\s*)(\S+)\s*$} [lindex $lines 0] -> lead path]} {
        lset lines 0 "$lead[file tail $path]"
    }
    set lines [linsert $lines 1 {*}$settings]

    # Placeholders
    set kept {}
    foreach line $lines {
        if {[string first "CACE\{" $line] >= 0 || [string first "CACE\[" $line] >= 0
                || [regexp {^\*\s*CACE run:} $line]} {
            continue
        }
        lappend kept $line
    }
    set deck [join $kept \n]

    # Lines that sign-off supplies
    if {[regexp -line -nocase {^\s*\.(lib|include|temp)\M.*$} $deck line]
            || [regexp -line -nocase {^\s*\.param\s.*\mvdd\s*=.*$} $deck line]} {
        error "bench: $where keeps '$line', which sign-off supplies"
    }

    # Paths of the checkout
    foreach line $kept {
        foreach form [root_forms] {
            if {[string first $form $line] >= 0} {
                error "bench: $where keeps '$line', which holds the path of the project root $form"
            }
        }
    }
    return $deck
}

# ----------------------------------------------------------------------------
# Locked figures
# ----------------------------------------------------------------------------

# The figures of one bench that the [[spec]] entries of a limits file name,
# each once and in the order of the file. Every entry must name one figure
# as "BENCH.NAME", and a file that names none of the bench fails.
proc ossa::bench::limit_figures {path bench} {
    if {![file isfile $path]} {
        error "bench: limits file $path not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set entries {}
    set entry ""
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*\[} $line]} {
            if {$entry ne ""} {
                lappend entries $entry
            }
            set entry ""
            if {[regexp {^\s*\[\[spec\]\]\s*(#.*)?$} $line]} {
                set entry [dict create line $number figures {}]
            }
            continue
        }
        if {$entry eq "" || ![regexp {^\s*figure\s*=} $line]} {
            continue
        }
        if {![regexp {^\s*figure\s*=\s*"([A-Za-z_][A-Za-z0-9_]*)\.([A-Za-z_][A-Za-z0-9_]*)"\s*(#.*)?$} \
                $line -> owner name]} {
            error "bench: $path line $number: unparsed figure line '[string trim $line]'"
        }
        dict lappend entry figures [list $owner $name]
    }
    if {$entry ne ""} {
        lappend entries $entry
    }

    set names {}
    foreach entry $entries {
        set count [llength [dict get $entry figures]]
        if {$count != 1} {
            error "bench: $path line [dict get $entry line]: a \[\[spec\]\] entry names $count figures, one is expected"
        }
        lassign [lindex [dict get $entry figures] 0] owner name
        if {$owner eq $bench && $name ni $names} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "bench: $path names no figure of bench '$bench'"
    }
    return $names
}

# ----------------------------------------------------------------------------
# Run deck
# ----------------------------------------------------------------------------

# The run deck of a sign-off deck at one corner, as sign-off writes it. A
# title, the corner's libraries, temperature and supply and the cell netlist
# come first, then the deck without its title line and any .lib line.
proc ossa::bench::deck {corner netlist text where} {
    variable libraries
    set entry [ossa::kit::corner $corner]
    if {![file isfile $netlist]} {
        error "bench: netlist $netlist not found"
    }
    set netlist [file normalize $netlist]
    if {[regexp {\s} $netlist]} {
        error "bench: netlist path '$netlist' holds a space, which .include cannot take"
    }
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 2} {
        error "bench: $where holds no deck after its title line"
    }

    set header [list [format "* %s at %s, %s, %s V, %s C" $where $corner \
        [dict get $entry process] [dict get $entry vdd] [dict get $entry temp]]]
    dict for {key library} $libraries {
        lassign $library file prefix
        lappend header ".lib $file $prefix[dict get $entry $key]"
    }
    lappend header ".temp [dict get $entry temp]" ".param vdd=[dict get $entry vdd]" ".include $netlist"

    set body {}
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\s*\.lib\M} $line]} {
            lappend body $line
        }
    }
    return [join [concat $header $body] \n]
}

# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

# Run a post script on a run folder and return its figures. The script
# reads the folder from SIGNOFF_DIR, as under sign-off. A script that fails
# or leaves out a named figure fails, and its own messages are given.
proc ossa::bench::post {script folder names where} {
    if {![file isfile $script]} {
        error "bench: $where: post script $script not found"
    }
    set output [file join $folder post.stdout]
    set errors [file join $folder post.stderr]
    set failed [catch {
        exec env SIGNOFF_DIR=[file normalize $folder] [info nameofexecutable] $script \
            < /dev/null > $output 2> $errors
    } message]
    set said [string trim [ossa::ngspice::read_text $errors]]
    if {$failed} {
        if {$said eq ""} {
            set said [string trim $message]
        }
        error "bench: $where: [file tail $script] failed: $said"
    }

    set values [figures [ossa::ngspice::read_text $output] "$where, [file tail $script]"]
    set missing {}
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        set text "bench: $where: [file tail $script] printed no figure '[join $missing {', '}]'"
        if {$said ne ""} {
            append text " ($said)"
        }
        error $text
    }
    return $values
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Run the sign-off deck of one bench of a block at one corner on a netlist,
# in a fresh folder, and return the figures of its post script. Every
# figure that the locked limits name for the bench must be printed.
proc ossa::bench::run {block bench corner netlist folder {limits ""}} {
    variable root
    variable deck_folder
    variable post_folder

    # Names and corner
    foreach {kind value} [list block $block bench $bench] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
            error "bench: $kind name '$value' is not one word"
        }
    }
    set where "$block $bench at $corner"
    ossa::kit::corner $corner

    # Figures of the locked limits
    if {$limits eq ""} {
        set limits [file join $root signoff $block.limits.toml]
    }
    set names [limit_figures $limits $bench]

    # Deck and post script
    set path [file join $deck_folder ${block}_$bench.spice]
    if {![file isfile $path]} {
        error "bench: sign-off deck $path not found"
    }
    set script [file join $post_folder ${block}_${bench}_post.tcl]
    if {![file isfile $script]} {
        error "bench: post script $script not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Run and figures
    ossa::ngspice::execute $folder run [deck $corner $netlist $text "$block $bench"]
    return [post $script $folder $names $where]
}
