# ============================================================================
# bench.tcl    Netlisted testbenches run with a stand-in block
# ============================================================================

# ----------------------------------------------------------------------------
# Text files
# ----------------------------------------------------------------------------

proc read_text {path} {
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

# ----------------------------------------------------------------------------
# Testbench netlist
# ----------------------------------------------------------------------------

proc kit_folder {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2]
}

# The CACE template of a testbench, netlisted in a project folder with its
# LNA folder's xschemrc as make does there. An empty home keeps the user's
# xschem settings out of the netlist, and PWD is the project folder, as a
# shell that runs make sets it.
proc netlist_template {project folder bench} {
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    set command [list env HOME=$home PWD=$project PDK=ihp-sg13g2 xschem -n -s -q -x \
        --rcfile [file join $project design lna xschemrc] \
        -o $folder -N lna_$bench.cace.spice design/lna/tb_$bench.sch]

    # The xschemrc reads PDK_ROOT, so an unset one fails here first.
    kit_folder
    set previous [pwd]
    cd $project
    set failed [catch {exec {*}$command < /dev/null >& [file join $folder xschem.log]} message]
    cd $previous
    if {$failed} {
        error "xschem failed: $message\n[read_text [file join $folder xschem.log]]"
    }
    set template [file join $folder lna_$bench.cace.spice]
    if {![file isfile $template]} {
        error "xschem wrote no $template"
    }
    if {[string first "IS MISSING" [read_text $template]] >= 0} {
        error "xschem found no symbol for an instance of $template"
    }
    return $template
}

# The sign-off deck of a testbench of this project, written by the package
# from its CACE template.
proc netlist_bench {folder bench} {
    global root

    # The package writes the deck, and a suite that sources this file only
    # for its text helpers has not loaded it.
    if {[file join $root lib] ni $::auto_path} {
        lappend ::auto_path [file join $root lib]
    }
    package require ossa 0.1

    set template [netlist_template $root $folder $bench]
    set deck [file join $folder lna_$bench.spice]
    set parameters [ossa::targets::parameters [ossa::lna::targets [file join $root design lna targets.tcl]]]
    write_text $deck [ossa::bench::signoff_deck [read_text $template] $template $parameters]
    return $deck
}

# ----------------------------------------------------------------------------
# Run with a stand-in block
# ----------------------------------------------------------------------------

# The block's stand-in and the supply are given after the title line, as a
# standalone run of the deck does with a netlist of the block.
proc run_bench {folder bench block} {
    set lines [split [read_text [netlist_bench $folder $bench]] \n]
    set lines [linsert $lines 1 ".include $block" ".param vdd = 1.2"]
    write_text [file join $folder deck.spice] [join $lines \n]
    file copy -force [file join [kit_folder] libs.tech ngspice .spiceinit] $folder

    # ngspice takes two threads unless num_threads is set, whatever
    # OMP_NUM_THREADS says.
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "\nset num_threads=1"
    close $channel

    set previous [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.spice < /dev/null >& run.log} message]
    cd $previous
    set log [read_text [file join $folder run.log]]
    if {$failed} {
        error "ngspice failed: $message\n$log"
    }
    set found [ossa::ngspice::problems $log]
    if {[llength $found] > 0} {
        error "ngspice reported: [lindex $found 0]"
    }
    return $folder
}
