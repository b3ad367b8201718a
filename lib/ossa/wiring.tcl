# ============================================================================
# wiring.tcl    Wiring resistance and capacitance of an extracted netlist
# ============================================================================

namespace eval ossa::wiring {
    namespace export read_subckt net nets text remove_wiring remove_capacitance tie_supplies

    # Terminals of each device model that extraction writes.
    variable terminals
    array set terminals {
        sg13_lv_nmos  4
        sg13_lv_pmos  4
        sg13_hv_nmos  4
        sg13_hv_pmos  4
        rppd          3
        rsil          3
        rhigh         3
        cap_cmim      2
    }
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

    # Magic joins pieces of a supply net with resistors of 1e14 ohm and
    # more and ties floating pieces with 1e15 ohm. A resistor from 1 Mohm
    # up is taken as such a tie and is never merged.
    variable open_ohm          1e6

    variable supply_ports      {VDD VSS}
    variable wiring_prefix     rw
    variable capacitor_prefix  cw

    variable spice_scale
    array set spice_scale {
        t    1e12
        g    1e9
        meg  1e6
        k    1e3
        m    1e-3
        u    1e-6
        n    1e-9
        p    1e-12
        f    1e-15
    }
}

# ----------------------------------------------------------------------------
# Names and numbers
# ----------------------------------------------------------------------------

# The net of a node is its name before the first double underscore.
proc ossa::wiring::net {node} {
    set end [string first __ $node]
    if {$end < 0} {
        return $node
    }
    return [string range $node 0 [expr {$end - 1}]]
}

# Value of a SPICE number such as 2.5k, 1meg or 1.18888e-16.
proc ossa::wiring::value {text} {
    variable spice_scale
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * $spice_scale([string tolower $suffix])}]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Reads subcircuit CELL of a file. Lines before its .subckt and after its
# .ends are kept as they stand. Inside it every line must be a comment, an
# empty line, or an R, C or X line that parses.
proc ossa::wiring::read_subckt {path cell} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]

    # Subcircuit line
    set start -1
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt]
                && [string equal -nocase [lindex $fields 1] $cell]} {
            set start $index
            break
        }
        incr index
    }
    if {$start < 0} {
        error "$path: no .subckt $cell"
    }
    set fields [regexp -all -inline {\S+} [lindex $lines $start]]
    set ports [lrange $fields 2 end]
    foreach port $ports {
        if {[string first = $port] >= 0} {
            error "$path line [expr {$start + 1}]: '$port' is not a port name"
        }
    }

    # Body up to .ends
    set elements {}
    set finish -1
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        set where "$path line [expr {$index + 1}]"
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]

        if {$first eq ".ends"} {
            if {[llength $fields] > 2
                    || ([llength $fields] == 2 && ![string equal -nocase [lindex $fields 1] $cell])} {
                error "$where: '[string trim $line]' does not end subcircuit $cell"
            }
            set finish $index
            break
        }
        if {![llength $fields] || [string index $first 0] eq "*"} {
            lappend elements [dict create kind text text $line line [expr {$index + 1}]]
            continue
        }
        set element [parse_element $fields $where]
        dict set element line [expr {$index + 1}]
        lappend elements $element
    }
    if {$finish < 0} {
        error "$path line [expr {$start + 1}]: .subckt $cell has no .ends"
    }

    return [dict create \
        path         $path \
        cell         $cell \
        ports        $ports \
        head         [lrange $lines 0 $start] \
        elements     $elements \
        tail         [lrange $lines $finish end] \
        removed      0 \
        dropped      0 \
        tied         0 \
        capacitors   0 \
        capacitance  0.0]
}

proc ossa::wiring::parse_element {fields where} {
    variable terminals
    set name [lindex $fields 0]

    switch -- [string tolower [string index $name 0]] {
        r - c {
            if {[llength $fields] != 4} {
                error "$where: [llength $fields] fields in '[join $fields]', an R or C line has name, two nodes and value"
            }
            lassign $fields name first second amount
            if {[catch {value $amount} number]} {
                error "$where: $number"
            }
            return [dict create kind [string toupper [string index $name 0]] name $name \
                nodes [list $first $second] rest [list $amount] number $number]
        }
        x {
            # Parameters trail the model name.
            set model_index [expr {[llength $fields] - 1}]
            for {set index 1} {$index < [llength $fields]} {incr index} {
                if {[string first = [lindex $fields $index]] >= 0} {
                    set model_index [expr {$index - 1}]
                    break
                }
            }
            foreach field [lrange $fields [expr {$model_index + 1}] end] {
                if {[string first = $field] < 0} {
                    error "$where: '$field' stands among the parameters of $name"
                }
            }
            set model [lindex $fields $model_index]
            if {$model_index < 1 || ![info exists terminals($model)]} {
                error "$where: no known model in '[join $fields]'"
            }
            set nodes [lrange $fields 1 [expr {$model_index - 1}]]
            if {[llength $nodes] != $terminals($model)} {
                error "$where: $name has [llength $nodes] nodes, a $model has $terminals($model)"
            }
            return [dict create kind X name $name nodes $nodes model $model \
                rest [lrange $fields $model_index end]]
        }
        default {
            error "$where: cannot parse '[join $fields]', only R, C and X lines are read"
        }
    }
}

# ----------------------------------------------------------------------------
# Nets and text
# ----------------------------------------------------------------------------

# Nets of the ports and elements in order of first appearance.
proc ossa::wiring::nets {netlist} {
    set seen [dict create]
    foreach node [all_nodes $netlist] {
        set name [net $node]
        if {![dict exists $seen [string tolower $name]]} {
            dict set seen [string tolower $name] $name
        }
    }
    return [dict values $seen]
}

proc ossa::wiring::all_nodes {netlist} {
    set nodes [dict get $netlist ports]
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ne "text"} {
            lappend nodes {*}[dict get $element nodes]
        }
    }
    return $nodes
}

proc ossa::wiring::text {netlist} {
    set lines [dict get $netlist head]
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "text"} {
            lappend lines [dict get $element text]
        } else {
            lappend lines [join [list [dict get $element name] \
                {*}[dict get $element nodes] {*}[dict get $element rest]]]
        }
    }
    lappend lines {*}[dict get $netlist tail]
    return [join $lines \n]
}

# Lower-case names of the given nets, each of which must occur.
proc ossa::wiring::known_nets {netlist names} {
    set present {}
    foreach name [nets $netlist] {
        lappend present [string tolower $name]
    }
    set wanted {}
    foreach name $names {
        if {[string tolower $name] ni $present} {
            error "[dict get $netlist path]: net '$name' does not occur in cell [dict get $netlist cell]"
        }
        lappend wanted [string tolower $name]
    }
    return $wanted
}

# ----------------------------------------------------------------------------
# Removal of wiring resistance
# ----------------------------------------------------------------------------

proc ossa::wiring::find {parents node} {
    upvar 1 $parents parent
    set root $node
    while {$parent($root) ne $root} {
        set root $parent($root)
    }
    while {$parent($node) ne $root} {
        set next $parent($node)
        set parent($node) $root
        set node $next
    }
    return $root
}

# Removes every Rw resistor under 1 Mohm whose two nodes lie on one of the
# named nets and merges its nodes. Each merged set takes a port name, else
# the bare net name, else the node that appears first. Capacitors left with
# both ends on one node are dropped.
proc ossa::wiring::remove_wiring {netlist names} {
    variable open_ohm
    variable wiring_prefix
    set wanted [known_nets $netlist $names]

    # Order of appearance
    set order [dict create]
    foreach node [all_nodes $netlist] {
        if {![dict exists $order $node]} {
            dict set order $node [dict size $order]
        }
        set parent($node) $node
    }

    # Union of wiring resistors
    set kept {}
    set removed 0
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "R"
                && [string match -nocase $wiring_prefix* [dict get $element name]]
                && [dict get $element number] < $open_ohm} {
            lassign [dict get $element nodes] first second
            set first_net [string tolower [net $first]]
            if {$first_net eq [string tolower [net $second]] && $first_net in $wanted} {
                set parent([find parent $first]) [find parent $second]
                incr removed
                continue
            }
        }
        lappend kept $element
    }

    # Representative of each set
    set ports [string tolower [dict get $netlist ports]]
    set count [dict size $order]
    set members [dict create]
    dict for {node position} $order {
        dict lappend members [find parent $node] $node
    }
    set names_of [dict create]
    dict for {root group} $members {
        set best {}
        foreach node $group {
            if {[string tolower $node] in $ports} {
                set class 0
            } elseif {[net $node] eq $node} {
                set class 1
            } else {
                set class 2
            }
            set key [expr {$class * $count + [dict get $order $node]}]
            if {$best eq {} || $key < $best_key} {
                set best     $node
                set best_key $key
            }
        }
        foreach node $group {
            dict set names_of $node $best
        }
    }

    # Renaming
    set elements {}
    set dropped 0
    foreach element $kept {
        if {[dict get $element kind] eq "text"} {
            lappend elements $element
            continue
        }
        set nodes {}
        foreach node [dict get $element nodes] {
            lappend nodes [dict get $names_of $node]
        }
        if {[dict get $element kind] eq "C" && [lindex $nodes 0] eq [lindex $nodes 1]} {
            incr dropped
            continue
        }
        dict set element nodes $nodes
        lappend elements $element
    }

    dict set netlist elements $elements
    dict incr netlist removed $removed
    dict incr netlist dropped $dropped
    return $netlist
}

# ----------------------------------------------------------------------------
# Removal of wiring capacitance
# ----------------------------------------------------------------------------

# Removes every Cw capacitor with a node on one of the named nets, so its
# capacitance to other nets goes too. Resistors and devices stay. The
# capacitance removed is added up in farads.
proc ossa::wiring::remove_capacitance {netlist names} {
    variable capacitor_prefix
    set wanted [known_nets $netlist $names]

    set elements {}
    set removed 0
    set capacitance 0.0
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "C"
                && [string match -nocase $capacitor_prefix* [dict get $element name]]} {
            lassign [dict get $element nodes] first second
            if {[string tolower [net $first]] in $wanted
                    || [string tolower [net $second]] in $wanted} {
                incr removed
                set capacitance [expr {$capacitance + [dict get $element number]}]
                continue
            }
        }
        lappend elements $element
    }

    dict set netlist elements $elements
    dict incr netlist capacitors $removed
    dict set netlist capacitance [expr {[dict get $netlist capacitance] + $capacitance}]
    return $netlist
}

# ----------------------------------------------------------------------------
# Supply terminals of one stage
# ----------------------------------------------------------------------------

# Ties every VDD or VSS terminal of a MOS device gated by one of the named
# nets to the port of that supply, in the device's own line. Other lines
# keep the node, so the supply wiring still loads the rest of the cell.
proc ossa::wiring::tie_supplies {netlist gate_names} {
    variable mos_models
    variable supply_ports
    set wanted [known_nets $netlist $gate_names]

    # Supply ports as the subcircuit spells them
    set port_of [dict create]
    foreach supply $supply_ports {
        set found [lsearch -exact -nocase -inline [dict get $netlist ports] $supply]
        if {$found eq ""} {
            error "[dict get $netlist path]: cell [dict get $netlist cell] has no port $supply"
        }
        dict set port_of [string tolower $supply] $found
    }

    # Devices gated by the named nets
    set used {}
    set tied 0
    set elements {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "X" && [dict get $element model] in $mos_models} {
            set gate_net [string tolower [net [lindex [dict get $element nodes] 1]]]
            if {$gate_net in $wanted} {
                lappend used $gate_net
                set nodes {}
                foreach node [dict get $element nodes] {
                    set supply [string tolower [net $node]]
                    if {[dict exists $port_of $supply] && $node ne [dict get $port_of $supply]} {
                        set node [dict get $port_of $supply]
                        incr tied
                    }
                    lappend nodes $node
                }
                dict set element nodes $nodes
            }
        }
        lappend elements $element
    }

    foreach name $gate_names {
        if {[string tolower $name] ni $used} {
            error "[dict get $netlist path]: net '$name' gates no MOS device in cell [dict get $netlist cell]"
        }
    }
    dict set netlist elements $elements
    dict incr netlist tied $tied
    return $netlist
}
