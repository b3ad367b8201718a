# ============================================================================
# netlist.tcl    Circuit comparison of two xschem netlists
# ============================================================================

namespace eval ossa::netlist {
    namespace export parse differences

    # Nodes of each element kind that is read, by the first letter of its
    # name. An X line has as many nodes as words before its subcircuit name.
    variable node_count
    array set node_count {
        r  2
        c  2
        l  2
        v  2
        i  2
        b  2
        d  2
        f  2
        h  2
        e  4
        g  4
        m  4
    }

    # Kinds whose first word after the nodes names a model
    variable model_kinds  {m d}

    # Nets that xschem numbers where a wire carries no label
    variable unnamed      {^net[0-9]+$}

    variable code_begin   {**** begin user architecture code}
    variable code_end     {**** end user architecture code}
}

# ----------------------------------------------------------------------------
# Words of a line
# ----------------------------------------------------------------------------

# Words split at white space outside parentheses, braces and quotes, so that
# pwl(0 0 5n 0 5.1n CACE{vdd}) stays one word.
proc ossa::netlist::words {text where} {
    set words  {}
    set word   ""
    set depth  0
    set quote  ""
    foreach character [split $text ""] {
        if {$quote ne ""} {
            if {$character eq $quote} {
                set quote ""
            }
        } elseif {$character in {' \"}} {
            set quote $character
        } elseif {$character in {( \{ [}} {
            incr depth
        } elseif {$character in {) \} ]}} {
            incr depth -1
            if {$depth < 0} {
                error "netlist: $where: '$character' closes nothing"
            }
        } elseif {$depth == 0 && [string is space $character]} {
            if {$word ne ""} {
                lappend words $word
                set word ""
            }
            continue
        }
        append word $character
    }
    if {$quote ne "" || $depth != 0} {
        error "netlist: $where: unbalanced quote or bracket"
    }
    if {$word ne ""} {
        lappend words $word
    }
    return $words
}

# ----------------------------------------------------------------------------
# Instance lines
# ----------------------------------------------------------------------------

# Name, nodes, model, other values and parameters of one element.
proc ossa::netlist::instance {line where} {
    variable node_count
    variable model_kinds

    # Parameters as name=value, written with or without spaces
    regsub -all {\s*=\s*} $line = line
    set words [words $line $where]
    set name  [lindex $words 0]
    set kind  [string tolower [string index $name 0]]
    if {$kind ne "x" && ![info exists node_count($kind)]} {
        error "netlist: $where: element kind '[string toupper $kind]' of $name is not read"
    }

    # Positional words and parameters
    set positional {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*)=(.*)$} $word -> key value]} {
            if {$value eq ""} {
                error "netlist: $where: $name parameter $key has no value"
            }
            if {[dict exists $parameters $key]} {
                error "netlist: $where: $name gives $key twice"
            }
            dict set parameters $key $value
        } else {
            lappend positional $word
        }
    }

    # Nodes, then model or value
    set model ""
    if {$kind eq "x"} {
        if {[llength $positional] < 2} {
            error "netlist: $where: $name has no nodes"
        }
        set nodes  [lrange $positional 0 end-1]
        set model  [lindex $positional end]
        set values {}
    } else {
        set count $node_count($kind)
        if {[llength $positional] < $count} {
            error "netlist: $where: $name has [llength $positional] of the $count nodes of its kind"
        }
        set nodes  [lrange $positional 0 [expr {$count - 1}]]
        set values [lrange $positional $count end]
        if {$kind in $model_kinds} {
            if {![llength $values]} {
                error "netlist: $where: $name has no model"
            }
            set model  [lindex $values 0]
            set values [lrange $values 1 end]
        }
    }
    return [dict create name $name nodes $nodes model $model values $values \
        parameters $parameters]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Subcircuit line, instances by name in file order, and the text lines: the
# lines of the code blocks and the dot lines other than .subckt, in order.
proc ossa::netlist::parse {path} {
    variable code_begin
    variable code_end

    if {![file isfile $path] || ![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "netlist: $path is empty"
    }

    # Join continuation lines
    set lines   {}
    set numbers {}
    set number  0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "netlist: $path:$number: continuation line with no line before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        lappend numbers $number
    }

    # Line by line
    set subckt    {}
    set instances [dict create]
    set texts     {}
    set code      0
    set code_line 0
    foreach line $lines number $numbers {
        set where "$path:$number"
        if {$line eq $code_begin} {
            if {$code} {
                error "netlist: $where: code block begins inside a code block"
            }
            set code 1
            set code_line $number
            continue
        }
        if {$line eq $code_end} {
            if {!$code} {
                error "netlist: $where: code block ends where none began"
            }
            set code 0
            continue
        }
        if {$code} {
            if {$line ne ""} {
                lappend texts $line
            }
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "."} {
            set words [words $line $where]
            if {[string equal -nocase [lindex $words 0] .subckt]} {
                if {[llength $subckt]} {
                    error "netlist: $where: a second .subckt in one netlist"
                }
                if {[llength $words] < 2} {
                    error "netlist: $where: .subckt without a name"
                }
                set subckt [lrange $words 1 end]
                continue
            }
            lappend texts $line
            continue
        }
        set element [instance $line $where]
        set name [dict get $element name]
        if {[dict exists $instances $name]} {
            error "netlist: $where: $name is named twice"
        }
        dict set instances $name $element
    }
    if {$code} {
        error "netlist: $path:$code_line: code block has no end"
    }
    if {![dict size $instances]} {
        error "netlist: $path holds no instance"
    }
    return [dict create path $path subckt $subckt instances $instances texts $texts]
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Differences of the candidate netlist from the reference, empty when both
# are the same circuit. Instances match by name and named nets by name. The
# unnamed nets of the reference map one to one onto those of the candidate.
# A parameter named in sized must be on both, and its values are not
# compared, so that a reference can keep the circuit while the sizes file
# moves the sizes.
proc ossa::netlist::differences {reference candidate {sized {}}} {
    set reference [parse $reference]
    set candidate [parse $candidate]

    set differences [subckt_differences [dict get $reference subckt] [dict get $candidate subckt]]

    # Instances of the reference
    set forward   [dict create]
    set backward  [dict create]
    set reported  [dict create]
    set theirs    [dict get $candidate instances]
    dict for {name ours} [dict get $reference instances] {
        if {![dict exists $theirs $name]} {
            lappend differences "$name is missing from the candidate"
            continue
        }
        set other [dict get $theirs $name]

        # Nodes in order
        set nodes       [dict get $ours nodes]
        set other_nodes [dict get $other nodes]
        if {[llength $nodes] != [llength $other_nodes]} {
            lappend differences "$name has [llength $other_nodes] nodes, not [llength $nodes]"
        } else {
            set index 0
            foreach net $nodes other_net $other_nodes {
                incr index
                set finding [node_difference $net $other_net forward backward reported]
                if {$finding ne ""} {
                    lappend differences "$name node $index $finding"
                }
            }
        }

        # Model and values
        set model       [dict get $ours model]
        set other_model [dict get $other model]
        if {$model ne $other_model} {
            lappend differences "$name model is $other_model, not $model"
        }
        set values       [dict get $ours values]
        set other_values [dict get $other values]
        if {$values ne $other_values} {
            lappend differences "$name value is '[join $other_values]', not '[join $values]'"
        }

        # Parameters
        set parameters       [dict get $ours parameters]
        set other_parameters [dict get $other parameters]
        dict for {key value} $parameters {
            if {![dict exists $other_parameters $key]} {
                lappend differences "$name has no $key"
            } elseif {$key ni $sized && [dict get $other_parameters $key] ne $value} {
                lappend differences "$name $key is [dict get $other_parameters $key], not $value"
            }
        }
        dict for {key value} $other_parameters {
            if {![dict exists $parameters $key]} {
                lappend differences "$name $key=$value is not in the reference"
            }
        }
    }

    # Instances of the candidate alone
    foreach name [dict keys $theirs] {
        if {![dict exists $reference instances $name]} {
            lappend differences "$name is in the candidate but not in the reference"
        }
    }

    lappend differences {*}[text_differences [dict get $reference texts] [dict get $candidate texts]]
    return $differences
}

proc ossa::netlist::subckt_differences {ours theirs} {
    if {![llength $ours] && ![llength $theirs]} {
        return {}
    }
    if {![llength $theirs]} {
        return [list ".subckt [lindex $ours 0] is missing from the candidate"]
    }
    if {![llength $ours]} {
        return [list ".subckt [lindex $theirs 0] is in the candidate but not in the reference"]
    }
    set differences {}
    if {[lindex $theirs 0] ne [lindex $ours 0]} {
        lappend differences ".subckt is [lindex $theirs 0], not [lindex $ours 0]"
    }
    if {[lrange $theirs 1 end] ne [lrange $ours 1 end]} {
        lappend differences ".subckt pins are [join [lrange $theirs 1 end]], not [join [lrange $ours 1 end]]"
    }
    return $differences
}

# One node of an instance. Each wrong pairing of unnamed nets is reported
# once, at the first node where it shows.
proc ossa::netlist::node_difference {net other_net forward_name backward_name reported_name} {
    variable unnamed
    upvar 1 $forward_name forward $backward_name backward $reported_name reported

    if {![regexp $unnamed $net]} {
        if {$other_net ne $net} {
            return "is $other_net, not $net"
        }
        return ""
    }
    if {![regexp $unnamed $other_net]} {
        return "is $other_net, not an unnamed net"
    }

    # Unnamed nets, one to one
    set pair [list $net $other_net]
    if {[dict exists $forward $net] && [dict get $forward $net] ne $other_net} {
        if {[dict exists $reported $pair]} {
            return ""
        }
        dict set reported $pair 1
        return "splits reference net $net into [dict get $forward $net] and $other_net"
    }
    if {[dict exists $backward $other_net] && [dict get $backward $other_net] ne $net} {
        if {[dict exists $reported $pair]} {
            return ""
        }
        dict set reported $pair 1
        return "joins reference nets [dict get $backward $other_net] and $net in $other_net"
    }
    dict set forward $net $other_net
    dict set backward $other_net $net
    return ""
}

# Text lines by their longest common sequence, so that one changed line
# gives one missing and one added line.
proc ossa::netlist::text_differences {ours theirs} {
    set count       [llength $ours]
    set other_count [llength $theirs]

    # Lengths of the common sequences of the tails
    for {set row $count} {$row >= 0} {incr row -1} {
        for {set column $other_count} {$column >= 0} {incr column -1} {
            if {$row == $count || $column == $other_count} {
                set common($row,$column) 0
            } elseif {[lindex $ours $row] eq [lindex $theirs $column]} {
                set common($row,$column) [expr {$common([expr {$row + 1}],[expr {$column + 1}]) + 1}]
            } else {
                set common($row,$column) [expr {max($common([expr {$row + 1}],$column),
                                                    $common($row,[expr {$column + 1}]))}]
            }
        }
    }

    # Walk of both sequences
    set differences {}
    set row    0
    set column 0
    while {$row < $count || $column < $other_count} {
        if {$row < $count && $column < $other_count
                && [lindex $ours $row] eq [lindex $theirs $column]} {
            incr row
            incr column
        } elseif {$column == $other_count
                || ($row < $count && $common([expr {$row + 1}],$column) >= $common($row,[expr {$column + 1}]))} {
            lappend differences "line '[lindex $ours $row]' is missing from the candidate"
            incr row
        } else {
            lappend differences "line '[lindex $theirs $column]' is in the candidate but not in the reference"
            incr column
        }
    }
    return $differences
}
