#!/usr/bin/env tclsh
# ============================================================================
# noise_budget.tcl    Noise and gain cost of the LNA wiring
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require ossa 0.1

# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

# Each group names the nets whose wiring resistance its run removes and the
# gate nets whose devices get their supply terminals tied to the pins. A
# star stands for every net of the cell.
set groups {
    none      {}                                  {}
    input     {IN gn1 gp1}                        {}
    stage1    {d1}                                {gn1 gp1}
    supplies  {VDD VSS}                           {}
    later     {x2 gn2 gp2 d2 g5 d3 OUT vbn}       {}
    all       *                                   {}
}

# Each of these nets gets a run with its wiring capacitance removed and its
# wiring resistance kept as extracted.
set capacitance_nets {d1 x2 d2 g5 d3 gn1 gp1 gn2 gp2 IN OUT}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set cell             lna
set default_folder   build/signoff/lna/spec/rf/slow_hot
set output_folder    [file join $root build noise_budget]
set budget_file      [file join $here budget.md]
set post_script      [file join $root benches lna_rf_post.tcl]

set deck_file        run.sp
set cells_file       cells.spice
set post_file        post.log
set outputs          {rf_op.txt rf_sp.txt rf_noise.txt post.log post.log.cmd run.log run.log.cmd}

# Largest difference from sign-off's own figures that the none run may show.
set agreement_db     0.01

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures printed by the post script as name = number.
proc read_figures {text where} {
    set figures [dict create]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {![regexp {^(\w+) += (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$where line $number: cannot parse '$line'"
        }
        dict set figures $name $value
    }
    foreach name {nf_max_db s21_min_db} {
        if {![dict exists $figures $name]} {
            error "$where: no figure $name"
        }
    }
    return $figures
}

# Corner from the title line of the deck, such as "* run at ss, 1.2 V, 85 C".
proc read_corner {path} {
    set title [lindex [split [read_text $path] \n] 0]
    if {![regexp {^\*\s*run at (\S.*)$} $title -> corner]} {
        error "$path line 1: no corner in the title line '$title'"
    }
    return [string trim $corner]
}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

proc kit_folder {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2]
}

# Copies the sign-off folder, writes the changed netlist, and returns the
# figures of the post script.
proc run_group {source folder netlist} {
    global deck_file cells_file outputs post_script
    global env

    # Fresh copy. Sign-off's outputs are deleted from it, so that a run
    # which writes nothing cannot pass on them.
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy $source $folder
    foreach name $outputs {
        file delete [file join $folder $name]
    }

    # ngspice sets two OpenMP threads unless num_threads is set, whatever
    # OMP_NUM_THREADS says, so the copied .spiceinit gets num_threads=1.
    set spiceinit [file join $folder .spiceinit]
    file copy -force [file join [kit_folder] libs.tech ngspice .spiceinit] $spiceinit
    set channel [open $spiceinit a]
    puts $channel "\nset num_threads=1"
    close $channel

    # Changed netlist
    write_text [file join $folder $cells_file] [ossa::wiring::text $netlist]

    # Simulation
    set log [file join $folder run.log]
    set previous [pwd]
    cd $folder
    set failed [catch {
        exec env PDK=ihp-sg13g2 PDK_ROOT=$env(PDK_ROOT) OMP_NUM_THREADS=1 \
            ngspice -b $deck_file < /dev/null >& $log
    } message]
    cd $previous
    if {$failed} {
        error "$folder: ngspice failed: $message"
    }
    set number 0
    foreach line [split [read_text $log] \n] {
        incr number
        if {[regexp -nocase {^\s*(error|fatal)|error:} $line]} {
            error "$log line $number: $line"
        }
    }
    foreach name {rf_op.txt rf_sp.txt rf_noise.txt} {
        if {![file isfile [file join $folder $name]]} {
            error "$folder: ngspice wrote no $name"
        }
    }

    # Figures
    set post_log [file join $folder post.log]
    if {[catch {
        exec env SIGNOFF_DIR=$folder [info nameofexecutable] $post_script \
            < /dev/null > $post_log 2> [file join $folder post.err]
    } message]} {
        error "$folder: the post script failed: $message"
    }
    return [read_figures [read_text $post_log] $post_log]
}

# ----------------------------------------------------------------------------
# Netlist of one group
# ----------------------------------------------------------------------------

proc group_netlist {netlist nets gates} {
    if {$nets eq "*"} {
        set nets [ossa::wiring::nets $netlist]
    }
    if {[llength $nets]} {
        set netlist [ossa::wiring::remove_wiring $netlist $nets]
    }
    if {[llength $gates]} {
        set netlist [ossa::wiring::tie_supplies $netlist $gates]
    }
    return $netlist
}

proc group_wiring {nets gates tied} {
    if {$nets eq "*"} {
        return "every net"
    }
    if {![llength $nets]} {
        return "none, as extracted"
    }
    set text [join $nets ", "]
    if {[llength $gates]} {
        append text " and the $tied supply terminals of the devices gated by [join $gates { and }]"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Budget note
# ----------------------------------------------------------------------------

proc change {value reference} {
    return [format %+.3f [expr {$value - $reference}]]
}

proc budget_text {rows capacitance_rows source corner commit} {
    global agreement_db
    set reference [lindex $rows 0]
    set nf_none  [dict get $reference nf]
    set s21_none [dict get $reference s21]

    set lines {
        "# Noise budget of the LNA wiring"
        ""
        "## 1 Cost of the wiring resistance"
        ""
    }
    lappend lines \
        "Each run repeats sign-off's nominal run of the rf bench at one corner, with the wiring resistance of a group of nets removed from the extracted netlist. Rw resistors on those nets are removed and their two nodes merged, except Magic's ties of [format %g [expr {$ossa::wiring::open_ohm / 1e6}]] Mohm and more, which stay. The stage1 run also ties the VDD and VSS terminals of the stage's devices to the pins. The none run repeats sign-off's own run and agrees with the figures of its post.log to within $agreement_db dB." \
        "" \
        "The following table gives the worst in-band noise figure and the least in-band S21 of each run. A change is the run's figure less that of none, so a fall in noise figure or a rise in S21 is what the group's wiring costs." \
        "" \
        "| group | wiring removed | resistors removed | NF (dB) | NF change (dB) | S21 (dB) | S21 change (dB) |" \
        "|-------|----------------|-------------------|---------|----------------|----------|-----------------|"
    foreach row $rows {
        if {[dict get $row group] eq "none"} {
            set nf_change  reference
            set s21_change reference
        } else {
            set nf_change  [change [dict get $row nf] $nf_none]
            set s21_change [change [dict get $row s21] $s21_none]
        }
        lappend lines [format "| %s | %s | %d | %.3f | %s | %.3f | %s |" \
            [dict get $row group] [dict get $row wiring] [dict get $row removed] \
            [dict get $row nf] $nf_change [dict get $row s21] $s21_change]
    }

    lappend lines "" \
        "## 2 Cost of the wiring capacitance" \
        "" \
        "Each run repeats the none run with the Cw capacitors of one net removed from the extracted netlist and the wiring resistance kept. A capacitor goes when either of its nodes lies on the net, so its capacitance to other nets goes too, and a capacitor between two of the nets below counts in the row of each." \
        "" \
        "The following table gives the wiring capacitance removed from each net with the worst in-band noise figure and the least in-band S21 of its run. A change is the run's figure less that of none in section 1." \
        "" \
        "| net | capacitance removed (fF) | NF (dB) | NF change (dB) | S21 (dB) | S21 change (dB) |" \
        "|-----|--------------------------|---------|----------------|----------|-----------------|"
    foreach row $capacitance_rows {
        lappend lines [format "| %s | %.1f | %.3f | %s | %.3f | %s |" \
            [dict get $row net] [expr {[dict get $row capacitance] * 1e15}] \
            [dict get $row nf] [change [dict get $row nf] $nf_none] \
            [dict get $row s21] [change [dict get $row s21] $s21_none]]
    }

    lappend lines "" \
        "The figures come from `tclsh doc/noise_budget/noise_budget.tcl $source`, which ran ngspice on the deck of that sign-off folder at $corner. The library and script were those of $commit."
    return "[join $lines \n]\n"
}

# The note that the script rewrites does not count as a change of the tree,
# so a second run on a clean commit still names that commit alone.
proc commit_of {folder} {
    global budget_file
    set commit "commit [exec git -C $folder rev-parse --short HEAD]"
    set note [string range $budget_file [string length $folder/] end]
    if {[string length [exec git -C $folder status --porcelain -- . ":(exclude)$note"]]} {
        append commit ", whose work tree held uncommitted changes"
    }
    return $commit
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc print_figures {label figures} {
    puts [format "%-16s nf_max_db = %.5f  s21_min_db = %.5f" $label \
        [dict get $figures nf_max_db] [dict get $figures s21_min_db]]
}

proc main {arguments} {
    global root groups capacitance_nets cell default_folder output_folder budget_file
    global deck_file cells_file post_file agreement_db

    if {[llength $arguments] > 1} {
        error "usage: tclsh doc/noise_budget/noise_budget.tcl \[FOLDER\]"
    }
    if {[llength $arguments]} {
        set source [lindex $arguments 0]
        set folder [file normalize $source]
    } else {
        set source $default_folder
        set folder [file join $root $default_folder]
    }
    if {![file isdirectory $folder]} {
        error "$folder: folder not found"
    }

    # Sign-off's run
    set deck [file join $folder $deck_file]
    if {![regexp -line -nocase "^\\.include\\s+$cells_file\\s*\$" [read_text $deck]]} {
        error "$deck: the deck does not include $cells_file, so a changed netlist would not reach it"
    }
    set corner [read_corner $deck]
    set signoff [read_figures [read_text [file join $folder $post_file]] [file join $folder $post_file]]
    set netlist [ossa::wiring::read_subckt [file join $folder $cells_file] $cell]
    set commit [commit_of $root]

    # Netlists of every group before any run, so that a wrong net name
    # stops the script at once.
    set netlists [dict create]
    foreach {group nets gates} $groups {
        set changed_netlist [group_netlist $netlist $nets $gates]
        if {$group ne "none"
                && [dict get $changed_netlist removed] + [dict get $changed_netlist tied] == 0} {
            error "group $group changes nothing in the netlist"
        }
        dict set netlists $group $changed_netlist
    }
    set capacitance_netlists [dict create]
    foreach net $capacitance_nets {
        set changed_netlist [ossa::wiring::remove_capacitance $netlist [list $net]]
        if {[dict get $changed_netlist capacitors] == 0} {
            error "net $net has no wiring capacitance to remove"
        }
        dict set capacitance_netlists $net $changed_netlist
    }

    # Group by group
    set rows {}
    foreach {group nets gates} $groups {
        set changed_netlist [dict get $netlists $group]
        set figures [run_group $folder [file join $output_folder $group] $changed_netlist]
        print_figures $group $figures

        # Agreement of none with sign-off
        if {$group eq "none"} {
            foreach name {nf_max_db s21_min_db} {
                set difference [expr {abs([dict get $figures $name] - [dict get $signoff $name])}]
                if {$difference > $agreement_db} {
                    error "$name of the none run is [dict get $figures $name] dB, [format %.4f $difference] dB from the [dict get $signoff $name] dB of [file join $folder $post_file]"
                }
            }
        }

        lappend rows [dict create \
            group    $group \
            wiring   [group_wiring $nets $gates [dict get $changed_netlist tied]] \
            removed  [dict get $changed_netlist removed] \
            nf       [dict get $figures nf_max_db] \
            s21      [dict get $figures s21_min_db]]
    }

    # Net by net
    set capacitance_rows {}
    foreach net $capacitance_nets {
        set changed_netlist [dict get $capacitance_netlists $net]
        set figures [run_group $folder [file join $output_folder capacitance $net] $changed_netlist]
        print_figures "$net capacitance" $figures

        lappend capacitance_rows [dict create \
            net          $net \
            capacitance  [dict get $changed_netlist capacitance] \
            nf           [dict get $figures nf_max_db] \
            s21          [dict get $figures s21_min_db]]
    }

    write_text $budget_file [budget_text $rows $capacitance_rows $source $corner $commit]
    puts "wrote $budget_file"
}

if {[catch {main $argv} message]} {
    puts stderr "noise_budget: $message"
    exit 1
}
