# ============================================================================
# schematic.test    Netlists of the schematics against today's circuits
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1

set cases [file join $here cases schematic]

proc differences {reference candidate} {
    return [ossa::netlist::differences \
        [file join $::cases $reference.spice] [file join $::cases $candidate.spice]]
}

# ----------------------------------------------------------------------------
# Built netlists
# ----------------------------------------------------------------------------

# make test builds the three netlists first; a missing netlist fails here.
# The sizes of the LNA follow design/lna/sizes.tcl, which netlist-lna-1
# holds the netlist to, so its reference keeps the circuit without them.
set sized {w l ng b}

test schematic-built-1 {the LNA netlist is today's circuit with the sizes of the sizes file} -body {
    ossa::netlist::differences [file join $cases lna.spice] \
        [file join $root build netlist lna.spice] $sized
} -result {}

test schematic-built-2 {the rf testbench netlist is today's circuit} -body {
    ossa::netlist::differences [file join $cases lna_rf.cace.spice] \
        [file join $root build bench lna_rf.cace.spice]
} -result {}

test schematic-built-3 {the wake testbench netlist is today's circuit} -body {
    ossa::netlist::differences [file join $cases lna_wake.cace.spice] \
        [file join $root build bench lna_wake.cace.spice]
} -result {}

# ----------------------------------------------------------------------------
# Same circuit
# ----------------------------------------------------------------------------

test schematic-same-1 {renumbered unnamed nets are the same circuit} -body {
    differences unnamed renumbered
} -result {}

test schematic-same-2 {renumbering read the other way is the same circuit} -body {
    differences renumbered unnamed
} -result {}

test schematic-same-3 {instances in another order are the same circuit} -body {
    differences lna reordered
} -result {}

test schematic-sized-1 {a sized parameter with another value is the same circuit} -body {
    ossa::netlist::differences [file join $cases lna.spice] [file join $cases resized.spice] $sized
} -result {}

test schematic-sized-2 {a sized parameter with another value differs when sizes are compared} -body {
    differences lna resized
} -result {{XM1 w is 99.40u, not 103.32u} {XM1 ng is 20, not 21} {XR1 l is 1.23u, not 1.25u}}

test schematic-sized-3 {a sized parameter that the candidate lacks still differs} -body {
    ossa::netlist::differences [file join $cases lna.spice] [file join $cases unsized.spice] $sized
} -result {{XM1 has no w}}

test schematic-sized-4 {a parameter outside the sized ones is still compared} -body {
    ossa::netlist::differences [file join $cases lna.spice] [file join $cases multiplied.spice] $sized
} -result {{XM2 m is 2, not 1}}

test schematic-same-4 {a continuation line is joined first} -body {
    differences lna_rf.cace rf_continued
} -result {}

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

test schematic-net-1 {two unnamed nets merged are found once} -body {
    differences unnamed merged
} -result {{XM3 node 1 joins reference nets net2 and net3 in net2}}

test schematic-net-2 {the merge read the other way is a split} -body {
    differences merged unnamed
} -result {{XM3 node 1 splits reference net net2 into net2 and net3}}

test schematic-net-3 {an unnamed net split at one instance is found} -body {
    differences unnamed split
} -result {{XC5 node 1 splits reference net net2 into net2 and net9}}

test schematic-net-4 {two nodes swapped on one instance are found} -body {
    differences lna swapped
} -result {{XM1 node 1 is GP1, not D1} {XM1 node 2 is D1, not GP1}}

test schematic-net-5 {a named net renamed is found on every node} -body {
    differences lna_rf.cace rf_renamed
} -result {{V1 node 1 is p2, not p1} {C1 node 1 is p2, not p1}}

test schematic-net-6 {a named net that lost its label is found} -body {
    differences labelled unnamed
} -result {{XM5 node 1 is net4, not D3} {XRD node 2 is net4, not D3} {XC7 node 2 is net4, not D3}}

test schematic-net-7 {a label on an unnamed net is found} -body {
    differences unnamed labelled
} -result {{XM5 node 1 is D3, not an unnamed net} {XRD node 2 is D3, not an unnamed net} {XC7 node 2 is D3, not an unnamed net}}

test schematic-net-8 {an instance with one node less is found} -body {
    differences lna_rf.cace rf_nodes
} -result {{xdut has 4 nodes, not 5}}

test schematic-net-9 {pins swapped on the .subckt line are found} -body {
    differences lna subckt
} -result {{.subckt pins are IN OUT EN VSS VDD, not IN OUT EN VDD VSS}}

# ----------------------------------------------------------------------------
# Instances, models and values
# ----------------------------------------------------------------------------

test schematic-instance-1 {an extra instance is found} -body {
    differences lna extra
} -result {{XC9 is in the candidate but not in the reference}}

test schematic-instance-2 {a missing instance is found} -body {
    differences lna missing
} -result {{XM8 is missing from the candidate}}

test schematic-instance-3 {a changed parameter is found} -body {
    differences lna parameter
} -result {{XM5 w is 43.65u, not 43.56u}}

test schematic-instance-4 {a parameter under another name is found} -body {
    differences lna parameter_name
} -result {{XM5 has no ng} {XM5 nf=9 is not in the reference}}

test schematic-instance-5 {a changed model is found} -body {
    differences lna model
} -result {{XM2 model is sg13_hv_nmos, not sg13_lv_nmos}}

test schematic-instance-6 {a changed capacitor value is found} -body {
    differences lna_rf.cace rf_value
} -result {{C1 value is '27p', not 'CACE{dc_block_least}'}}

test schematic-instance-7 {a changed source waveform is found} -body {
    differences lna_wake.cace wake_source
} -result {{Ven value is 'pwl(0 0 5n 0 5.2n CACE{vdd})', not 'pwl(0 0 5n 0 5.1n CACE{vdd})'}}

# ----------------------------------------------------------------------------
# Code blocks
# ----------------------------------------------------------------------------

test schematic-code-1 {a changed code line is found} -body {
    differences lna_wake.cace wake_code
} -result {{line 'tran 20p 505n' is missing from the candidate} {line 'tran 20p 510n' is in the candidate but not in the reference}}

test schematic-code-2 {a code block without its end fails} -body {
    differences lna_rf.cace rf_unended
} -returnCodes error -match glob -result {netlist: *rf_unended.spice:10: code block has no end}

# ----------------------------------------------------------------------------
# Unreadable netlists
# ----------------------------------------------------------------------------

test schematic-error-1 {a missing netlist fails} -body {
    differences lna no_such_case
} -returnCodes error -match glob -result {netlist: cannot read *no_such_case.spice}

test schematic-error-2 {a missing reference fails} -body {
    differences no_such_case lna
} -returnCodes error -match glob -result {netlist: cannot read *no_such_case.spice}

test schematic-error-3 {an empty netlist fails} -body {
    differences lna empty
} -returnCodes error -match glob -result {netlist: *empty.spice is empty}

test schematic-error-4 {a netlist of comments alone fails} -body {
    differences lna comments
} -returnCodes error -match glob -result {netlist: *comments.spice holds no instance}

test schematic-error-5 {an instance line with no nodes fails} -body {
    differences lna garbled
} -returnCodes error -match glob -result {netlist: *garbled.spice:21: XM5 has no nodes}

test schematic-error-6 {a capacitor with one node fails} -body {
    differences lna_rf.cace rf_one_node
} -returnCodes error -match glob -result {netlist: *rf_one_node.spice:9: C1 has 1 of the 2 nodes of its kind}

test schematic-error-7 {an unclosed bracket fails} -body {
    differences lna_wake.cace wake_unbalanced
} -returnCodes error -match glob -result {netlist: *wake_unbalanced.spice:5: unbalanced quote or bracket}

test schematic-error-8 {an instance named twice fails} -body {
    differences lna_rf.cace rf_twice
} -returnCodes error -match glob -result {netlist: *rf_twice.spice:10: C1 is named twice}

test schematic-error-9 {an element kind that is not read fails} -body {
    differences lna_wake.cace wake_kind
} -returnCodes error -match glob -result {netlist: *wake_kind.spice:10: element kind 'Q' of Qload is not read}

test schematic-error-10 {a second .subckt fails} -body {
    differences lna second_subckt
} -returnCodes error -match glob -result {netlist: *second_subckt.spice:32: a second .subckt in one netlist}

test schematic-error-11 {a code block end without its begin fails} -body {
    differences lna_rf.cace rf_stray_end
} -returnCodes error -match glob -result {netlist: *rf_stray_end.spice:10: code block ends where none began}

test schematic-error-12 {a parameter given twice fails} -body {
    differences lna parameter_twice
} -returnCodes error -match glob -result {netlist: *parameter_twice.spice:21: XM5 gives w twice}

# ----------------------------------------------------------------------------
# Generated schematic
# ----------------------------------------------------------------------------

set schematic_folder    [file join $root design lna]
set schematic_generator [file join $schematic_folder lna_schematic.py]

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-schematic-test-[pid]]
} else {
    set scratch [file join /tmp ossa-schematic-test-[pid]]
}
file delete -force $scratch
file mkdir $scratch

# The driver imports the generator, changes its drawing with one line of
# Python and runs its command line. python3 runs with -B, so that the import
# leaves no bytecode in design/lna.
set schematic_driver {
import sys
sys.path.insert(0, sys.argv[1])
import lna_schematic

draw_lna = lna_schematic.draw_lna

def draw_changed():
    schematic = draw_lna()
    CHANGE
    return schematic

lna_schematic.draw_lna = draw_changed
lna_schematic.main(sys.argv[2:])
}

# Exit code and output, with stderr, of one python3 command. A python3 that
# does not start fails the test.
proc run_python {args} {
    set failed [catch {exec python3 -B {*}$args < /dev/null 2>@1} output options]
    set code 0
    if {$failed} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "python3 did not run: $output"
        }
        set code [lindex $status 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Exit code, whether the output was written, and each line of the messages
# of the generator with a changed drawing.
proc changed_drawing {name change} {
    global schematic_driver schematic_folder scratch
    set output [file join $scratch $name.sch]
    set driver [string map [list CHANGE $change] $schematic_driver]
    lassign [run_python -c $driver $schematic_folder $output] code messages
    return [list $code [file exists $output] {*}[split $messages \n]]
}

# First line where two files differ, or nothing when they are the same.
proc first_difference {reference candidate} {
    set texts {}
    foreach path [list $reference $candidate] {
        set channel [open $path rb]
        lappend texts [split [read $channel] \n]
        close $channel
    }
    lassign $texts expected found
    set count [expr {max([llength $expected], [llength $found])}]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $expected $index] ne [lindex $found $index]} {
            return "line [expr {$index + 1}] is '[lindex $found $index]', not '[lindex $expected $index]'"
        }
    }
    return {}
}

test schematic-generated-1 {the committed LNA schematic is the output of its generator} -body {
    set output [file join $scratch lna.sch]
    set run [run_python $schematic_generator $output]
    list $run [first_difference [file join $schematic_folder lna.sch] $output]
} -result {{0 {}} {}}

test schematic-generated-2 {the generator without an output fails} -body {
    run_python $schematic_generator
} -result {1 {usage: lna_schematic.py OUTPUT}}

test schematic-generated-3 {an output in a missing folder fails} -body {
    run_python $schematic_generator [file join $scratch no_such_folder lna.sch]
} -match glob -result {1 {lna_schematic.py: *No such file or directory*no_such_folder/lna.sch*}}

test schematic-generated-4 {a diagonal wire fails and writes nothing} -body {
    changed_drawing diagonal {schematic.path((1820, 0), (1830, -10))}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {diagonal wire from (1820, 0) to (1830, -10)}}

test schematic-generated-5 {a wire of no length fails} -body {
    changed_drawing no_length {schematic.path((1820, 0), (1820, 0))}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {wire of no length at (1820, 0)}}

test schematic-generated-6 {a wire ending one step past the rail dangles} -body {
    changed_drawing dangling {schematic.path((1820, 0), (1820, -10))}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {dangling wire end (1820, -10)}}

test schematic-generated-7 {a wire end half a grid step off fails} -body {
    changed_drawing off_grid {schematic.path((1820, 0), (1820, -5))}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {dangling wire end (1820, -5)} {wire (1820, 0) to (1820, -5) is off the 10 grid}}

test schematic-generated-8 {a wire across the VDD rail fails} -body {
    changed_drawing crossing {schematic.path((600, -20), (600, 20))}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {wire (530, 0) to (1440, 0) crosses wire (600, -20) to (600, 20)} {dangling wire end (600, -20)} {dangling wire end (600, 20)} {wire (600, -20) to (600, 20) has no net name}}

test schematic-generated-9 {a wire through M1 fails} -body {
    changed_drawing body {schematic.path((500, 100), (500, 220))}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {wire (500, 100) to (500, 220) runs through M1} {dangling wire end (500, 100)} {dangling wire end (500, 220)} {wire (500, 100) to (500, 220) has no net name}}

test schematic-generated-10 {a pin inside a wire fails} -body {
    changed_drawing pin_inside {schematic.path((1780, 420), (1780, 460))}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {M5 G at (1780, 440) sits inside wire (1780, 420) to (1780, 460)} {dangling wire end (1780, 420)} {dangling wire end (1780, 460)}}

test schematic-generated-11 {a label on no wire fails} -body {
    changed_drawing loose_label {schematic.label("pin", "VBN", 2000, 1000)}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {label l16 VBN at (2000, 1000) is not connected}}

test schematic-generated-12 {a closed loop of wires without a name fails} -body {
    changed_drawing unnamed {schematic.path((2000, 1000), (2100, 1000), (2100, 1100), (2000, 1100), (2000, 1000))}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {wire (2000, 1000) to (2100, 1000) has no net name} {wire (2100, 1000) to (2100, 1100) has no net name} {wire (2100, 1100) to (2000, 1100) has no net name} {wire (2000, 1100) to (2000, 1000) has no net name}}

test schematic-generated-13 {a VSS label on the VDD rail fails} -body {
    changed_drawing two_names {schematic.label("pin", "VSS", 1820, 0)}
} -match glob -result {1 0 {lna_schematic.py: the drawing fails its checks} {one net is named VDD and VSS} {M1 pins are on D1 GP1 VDD/VSS VDD/VSS, not D1 GP1 VDD VDD} *}

test schematic-generated-14 {a renamed drain label puts five devices on the wrong net} -body {
    changed_drawing renamed {schematic.labels[3] = schematic.labels[3][:2] + ("D9",) + schematic.labels[3][3:]}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {M1 pins are on D9 GP1 VDD VDD, not D1 GP1 VDD VDD} {M2 pins are on D9 GN1 VSS VSS, not D1 GN1 VSS VSS} {R1 pins are on IN D9, not IN D1} {RB2 pins are on GP1 D9, not GP1 D1} {C3 pins are on X2 D9, not X2 D1}}

test schematic-generated-15 {a device left out fails} -body {
    changed_drawing left_out {del schematic.devices["C8"]}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {C8 is not drawn} {dangling wire end (960, 1110)} {dangling wire end (960, 1170)}}

test schematic-generated-16 {a device drawn twice fails} -body {
    changed_drawing twice {schematic.device("C8", 2000, 1000)}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {C8 is drawn twice}}

test schematic-generated-17 {a second EN pin fails} -body {
    changed_drawing second_pin {schematic.port("EN", 2000, 1000)}
} -result {1 0 {lna_schematic.py: the drawing fails its checks} {pin EN is drawn 2 times} {port EN at (2000, 1000) is not connected}}

test schematic-generated-18 {a failed drawing leaves an earlier output as it was} -body {
    set output [file join $scratch kept.sch]
    set channel [open $output w]
    puts -nonewline $channel "earlier output\n"
    close $channel
    set driver [string map [list CHANGE {schematic.path((1820, 0), (1820, -10))}] $schematic_driver]
    set run [run_python -c $driver $schematic_folder $output]
    set channel [open $output r]
    set text [read $channel]
    close $channel
    list [lindex $run 0] $text
} -result {1 {earlier output
}}

file delete -force $scratch

cleanupTests
