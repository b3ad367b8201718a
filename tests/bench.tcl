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

# An empty home keeps the user's xschem settings out of the netlist.
proc netlist_bench {folder bench} {
    global root
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    set command [list env HOME=$home PDK=ihp-sg13g2 xschem -n -s -q -x \
        --rcfile [file join [kit_folder] libs.tech xschem xschemrc] \
        --tcl {set undo_type memory} -o $folder -N lna_$bench.spice design/lna/tb_$bench.sch]

    set previous [pwd]
    cd $root
    set failed [catch {exec {*}$command < /dev/null >& [file join $folder xschem.log]} message]
    cd $previous
    if {$failed} {
        error "xschem failed: $message\n[read_text [file join $folder xschem.log]]"
    }
    set deck [file join $folder lna_$bench.spice]
    if {![file isfile $deck]} {
        error "xschem wrote no $deck"
    }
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
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)|error:} $line]} {
            error "ngspice reported: $line"
        }
    }
    return $folder
}
