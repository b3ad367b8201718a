# ============================================================================
# wiring.test    Tests of the wiring resistance and capacitance transformations
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require ossa 0.1

set cases [file join $here cases wiring]

# ----------------------------------------------------------------------------
# Scratch folders
# ----------------------------------------------------------------------------

if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratch [file join $env(TMPDIR) ossa-wiring-test-[pid]]
} else {
    set scratch [file join /tmp ossa-wiring-test-[pid]]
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

# ----------------------------------------------------------------------------
# Case netlists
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

proc case {name cell} {
    return [ossa::wiring::read_subckt [file join $::cases $name.spice] $cell]
}

# Element lines of a netlist, without comments.
proc element_lines {netlist} {
    set lines {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ne "text"} {
            lappend lines [join [list [dict get $element name] \
                {*}[dict get $element nodes] {*}[dict get $element rest]]]
        }
    }
    return $lines
}

proc element_line {netlist name} {
    foreach line [element_lines $netlist] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

proc element_names {netlist} {
    return [lmap line [element_lines $netlist] {lindex $line 0}]
}

# Distinct nodes of one net, in order of appearance.
proc nodes_of {netlist name} {
    set found {}
    foreach line [element_lines $netlist] {
        foreach node [lrange $line 1 end] {
            if {[string first = $node] < 0 && [ossa::wiring::net $node] eq $name && $node ni $found} {
                lappend found $node
            }
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

test wiring-net {the net of a node is its name before the first double underscore} -body {
    lmap node {gn1__a_12056_12104t0 VSS__label3xt43 gn1 d1__a__b 0} {ossa::wiring::net $node}
} -result {gn1 VSS gn1 d1 0}

test wiring-read {the chain case reads with its ports, elements and models} -body {
    set netlist [case chain stage]
    list [dict get $netlist ports] [element_names $netlist] \
        [dict get [lindex [dict get $netlist elements] end] model]
} -result {{IN OUT VDD VSS} {Rw0 Rw1 Rw2 Rw3 Rw4 Cw0 Cw1 X0 X1} cap_cmim}

test wiring-round-trip {an unchanged netlist is written back as it was read} -body {
    set path [file join $cases chain.spice]
    expr {[ossa::wiring::text [ossa::wiring::read_subckt $path stage]] eq [read_text $path]}
} -result 1

test wiring-nets {the nets of a case in order of appearance, with the global ground} -body {
    ossa::wiring::nets [case ties ties]
} -result {A VSS net_1 0}

# ----------------------------------------------------------------------------
# Removal of wiring resistance
# ----------------------------------------------------------------------------

test wiring-merge-chain {a chain of one net becomes one node and other nets keep their resistors} -body {
    set netlist [ossa::wiring::remove_wiring [case chain stage] {gn1}]
    list [nodes_of $netlist gn1] [element_names $netlist] [dict get $netlist removed] \
        [element_line $netlist X0] [element_line $netlist X1]
} -result {gn1 {Rw3 Rw4 Cw1 X0 X1} 3 {X0 OUT gn1 VSS__label3xt1 VSS__label3xt1 sg13_lv_nmos w=5u l=0.13u pre_layout=0} {X1 IN__label0xt0 gn1 cap_cmim l=50u w=50u}}

test wiring-merge-capacitor {a capacitor between two merged nodes is dropped, one to another net is renamed} -body {
    set netlist [ossa::wiring::remove_wiring [case chain stage] {gn1}]
    list [element_line $netlist Cw0] [element_line $netlist Cw1] [dict get $netlist dropped]
} -result {{} {Cw1 gn1 IN__label0xt0 2e-15} 1}

test wiring-merge-port {a merged set with a port node takes the port name} -body {
    set netlist [ossa::wiring::remove_wiring [case chain stage] {IN VSS}]
    list [element_line $netlist Cw1] [element_line $netlist X0] [element_line $netlist X1]
} -result {{Cw1 gn1__a_2 IN 2e-15} {X0 OUT gn1__a_3 VSS VSS sg13_lv_nmos w=5u l=0.13u pre_layout=0} {X1 IN gn1__a_1 cap_cmim l=50u w=50u}}

test wiring-merge-case {net names match whatever their case} -body {
    set netlist [ossa::wiring::remove_wiring [case chain stage] {GN1 in}]
    list [nodes_of $netlist gn1] [nodes_of $netlist IN] [dict get $netlist removed]
} -result {gn1 IN 4}

test wiring-merge-bare {the bare net name wins in either order, else the node that appears first} -body {
    set first [ossa::wiring::remove_wiring [case bare_first order] {d1 x2}]
    set last  [ossa::wiring::remove_wiring [case bare_last order] {d1 x2}]
    list [element_lines $first] [element_lines $last]
} -result {{{R0 A d1 100} {R1 x2__a_2 B 100}} {{R0 A d1 100} {R1 x2__a_1 B 100}}}

test wiring-merge-limit {1 Mohm and 1meg merge not, 999999 ohm does} -body {
    set netlist [ossa::wiring::remove_wiring [case ties ties] {VSS}]
    list [element_names $netlist] [element_line $netlist Rw1] [element_line $netlist Cw0]
} -result {{Rw1 Rw2 Rw3 Rfloat0 Cw0 X0} {Rw1 VSS VSS__p2 1e6} {Cw0 VSS net_1 1e-16}}

test wiring-merge-open-tie {a 1e14 ohm tie keeps its two nodes apart} -body {
    set netlist [ossa::wiring::remove_wiring [case ties ties] {VSS}]
    list [element_line $netlist Rw3] [element_line $netlist X0]
} -result {{Rw3 VSS__p3 VSS__p4 1e14} {X0 A A VSS__p4 VSS__p2 sg13_lv_nmos w=1u l=0.13u pre_layout=0}}

test wiring-merge-other-resistor {a resistor not named Rw is no wiring and stays} -body {
    set netlist [ossa::wiring::remove_wiring [case pair pair] {P Q}]
    element_lines $netlist
} -result {{R1 P Q 300} {R2 P Q 400}}

test wiring-merge-unknown {a net that does not occur fails} -body {
    ossa::wiring::remove_wiring [case chain stage] {gn1 gn9}
} -returnCodes error -match glob -result {*chain.spice: net 'gn9' does not occur in cell stage}

# ----------------------------------------------------------------------------
# Removal of wiring capacitance
# ----------------------------------------------------------------------------

proc femtofarad {netlist} {
    return [format %.3f [expr {[dict get $netlist capacitance] * 1e15}]]
}

test wiring-capacitance-net {the Cw capacitors of d1 go, lower-case cw4 too, and Cw3 between IN and OUT stays} -body {
    set netlist [ossa::wiring::remove_capacitance [case capacitance load] {d1}]
    list [element_names $netlist] [dict get $netlist capacitors]
} -result {{Rw0 Rw1 Cw3 C1 X0 X1} 4}

test wiring-capacitance-other-end {a Cw from the named net to another goes whichever node it names first} -body {
    set netlist [case capacitance load]
    list [element_names [ossa::wiring::remove_capacitance $netlist {VSS}]] \
        [element_names [ossa::wiring::remove_capacitance $netlist {VDD}]]
} -result {{Rw0 Rw1 Cw0 Cw2 Cw3 cw4 C1 X0 X1} {Rw0 Rw1 Cw0 Cw1 Cw3 cw4 C1 X0 X1}}

test wiring-capacitance-devices {resistors, C1 and the cap_cmim and MOS lines on d1 stay as they were} -body {
    set netlist [case capacitance load]
    set changed [ossa::wiring::remove_capacitance $netlist {d1}]
    lmap name {Rw0 C1 X0 X1} {
        expr {[element_line $changed $name] ne "" && [element_line $changed $name] eq [element_line $netlist $name]}
    }
} -result {1 1 1 1}

# Cw0 + Cw1 + Cw2 + cw4 = 1 + 2.5 + 0.25 + 0.15 = 3.900 fF on d1. OUT
# adds Cw3 = 4 fF, and cw4 between d1 and OUT counts once, so 7.900 fF.
test wiring-capacitance-sum {the capacitance removed against a hand sum, with net names in any case} -body {
    set netlist [case capacitance load]
    set drain  [ossa::wiring::remove_capacitance $netlist {D1}]
    set both   [ossa::wiring::remove_capacitance $netlist {d1 out}]
    list [dict get $drain capacitors] [femtofarad $drain] [dict get $both capacitors] [femtofarad $both]
} -result {4 3.900 5 7.900}

test wiring-capacitance-add {counts and capacitance add up over successive removals} -body {
    set netlist [ossa::wiring::remove_capacitance [case capacitance load] {VSS}]
    set netlist [ossa::wiring::remove_capacitance $netlist {VDD}]
    list [dict get $netlist capacitors] [femtofarad $netlist]
} -result {2 2.750}

test wiring-capacitance-unknown {a net that does not occur fails} -body {
    ossa::wiring::remove_capacitance [case capacitance load] {d1 d9}
} -returnCodes error -match glob -result {*capacitance.spice: net 'd9' does not occur in cell load}

# ----------------------------------------------------------------------------
# Supply terminals of one stage
# ----------------------------------------------------------------------------

test wiring-tie-stage {the supply terminals of the gn1 and gp1 devices alone go to the pins} -body {
    set netlist [ossa::wiring::tie_supplies [case stages stages] {gn1 gp1}]
    list [element_lines $netlist] [dict get $netlist tied]
} -result {{{X0 d1 gn1 VSS VSS sg13_lv_nmos w=5u l=0.13u pre_layout=0} {X1 d1 gp1 VDD VDD sg13_lv_pmos w=5u l=0.13u pre_layout=0} {X2 OUT gn2 VSS__label3xt1 VSS__label3xt3 sg13_lv_nmos w=5u l=0.13u pre_layout=0} {X3 VDD__label2xt3 VDD__label2xt3 VDD__label2xt3 VDD__label2xt2 sg13_lv_pmos w=5u l=0.13u pre_layout=0} {X4 VSS__label3xt1 gn1 VSS__label3xt4 rppd l=2u w=0.5u b=0} {X5 IN gn1 cap_cmim l=50u w=50u} {X6 IN gp1 cap_cmim l=40u w=40u} {X7 d1 gn2 cap_cmim l=30u w=30u} {Rw0 VSS VSS__label3xt1 1} {Rw1 VSS__label3xt1 VSS__label3xt2 1} {Rw2 VDD VDD__label2xt1 1} {Rw3 VDD__label2xt1 VDD__label2xt2 1} {Cw0 VSS__label3xt1 d1 1e-15}} 4}

test wiring-tie-gate-supply {a dummy gated by VDD has all four terminals tied} -body {
    set netlist [ossa::wiring::tie_supplies [case stages stages] {vdd}]
    list [element_line $netlist X3] [element_line $netlist X1] [dict get $netlist tied]
} -result {{X3 VDD VDD VDD VDD sg13_lv_pmos w=5u l=0.13u pre_layout=0} {X1 d1 gp1 VDD__label2xt1 VDD__label2xt2 sg13_lv_pmos w=5u l=0.13u pre_layout=0} 4}

test wiring-tie-unknown {a gate net that does not occur fails} -body {
    ossa::wiring::tie_supplies [case stages stages] {gn1 gn9}
} -returnCodes error -match glob -result {*stages.spice: net 'gn9' does not occur in cell stages}

test wiring-tie-no-gate {a net that gates no MOS device fails} -body {
    ossa::wiring::tie_supplies [case stages stages] {d1}
} -returnCodes error -match glob -result {*stages.spice: net 'd1' gates no MOS device in cell stages}

test wiring-tie-no-port {a cell without a VDD port fails} -body {
    ossa::wiring::tie_supplies [case ties ties] {A}
} -returnCodes error -match glob -result {*ties.spice: cell ties has no port VDD}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test wiring-missing-file {a missing file fails} -body {
    case no_such_case stage
} -returnCodes error -match glob -result {*no_such_case.spice: file not found}

test wiring-missing-subckt {a file without the named subcircuit fails} -body {
    case chain lna
} -returnCodes error -match glob -result {*chain.spice: no .subckt lna}

test wiring-missing-ends {a subcircuit without .ends fails, naming its .subckt line} -body {
    case no_ends cut
} -returnCodes error -match glob -result {*no_ends.spice line 4: .subckt cut has no .ends}

test wiring-garbled-r {a garbled R value fails, naming the file and line} -body {
    case garbled_r garbled
} -returnCodes error -match glob -result {*garbled_r.spice line 6: '1.2.3' is not a SPICE number}

test wiring-garbled-c {a garbled C value fails, naming the file and line} -body {
    case garbled_c garbled
} -returnCodes error -match glob -result {*garbled_c.spice line 6: '2.5ff' is not a SPICE number}

test wiring-short-c {a C line without its value fails} -body {
    case short_c short
} -returnCodes error -match glob -result {*short_c.spice line 6: 3 fields in 'Cw0 A__a B'*}

test wiring-unknown-model {an X line of an unknown model fails} -body {
    case unknown_x unknown
} -returnCodes error -match glob -result {*unknown_x.spice line 5: no known model in 'X0 A B VSS VSS sg13_lv_nmosx w=5u l=0.13u'}

test wiring-node-count {a MOS device with three nodes fails} -body {
    case nodes_x nodes
} -returnCodes error -match glob -result {*nodes_x.spice line 5: X0 has 3 nodes, a sg13_lv_nmos has 4}

test wiring-other-line {a line other than R, C or X fails} -body {
    case other_line other
} -returnCodes error -match glob -result {*other_line.spice line 6: cannot parse 'V1 A__a B 0'*}

# ----------------------------------------------------------------------------
# Effective resistance through ngspice
# ----------------------------------------------------------------------------

# Resistance from P to Q of cell pair, from an op run with 1 V on P.
proc ohm_of {netlist} {
    set folder [new_folder]
    write_text [file join $folder pair.spice] [ossa::wiring::text $netlist]
    write_text [file join $folder .spiceinit] "set num_threads=1\n"
    write_text [file join $folder deck.spice] [join {
        "* pair between 1 V and ground"
        ".include pair.spice"
        "X1 p 0 pair"
        "V1 p 0 dc 1"
        ".control"
        "op"
        "let ohm = -1 / i(V1)"
        "print ohm"
        ".endc"
        ".end"
    } \n]\n

    set previous [pwd]
    cd $folder
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b deck.spice < /dev/null 2>@1} output]
    cd $previous
    if {$failed} {
        error "ngspice failed: $output"
    }
    if {![regexp -line {^ohm = (\S+)$} $output -> ohm] || ![string is double -strict $ohm]} {
        error "ngspice printed no resistance:\n$output"
    }
    return [format %.3f $ohm]
}

# As extracted, P__a sees Q through R1 + Rw2 = 400 ohm and through
# Rw1 + R2 = 500 ohm, so R = 100 + 400 * 500 / 900 = 322.222 ohm.
# With net P merged, R1 + Rw2 = 400 ohm stands beside R2 = 400 ohm,
# so R = 200.000 ohm. With net Q merged, R1 = 300 ohm stands beside
# Rw1 + R2 = 500 ohm after Rw0, so R = 100 + 300 * 500 / 800 = 287.500 ohm.
test wiring-pair-ngspice {the resistance of the pair before and after merging each net against a hand calculation} -body {
    set netlist [case pair pair]
    list [ohm_of $netlist] \
        [ohm_of [ossa::wiring::remove_wiring $netlist {P}]] \
        [ohm_of [ossa::wiring::remove_wiring $netlist {Q}]]
} -result {322.222 200.000 287.500}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
