# ============================================================================
# enable.tcl    Operating points of the LNA enable circuit at each corner
# ============================================================================

namespace eval ossa::enable {
    namespace export check read_netlist structure operating_point findings worst misses table

    # ------------------------------------------------------------------------
    # Limits
    # ------------------------------------------------------------------------

    # The schematic at the three corners gave at most 0.91 uV on VBN, GN1,
    # GN2 and G5 with EN low and 0.48 uV on ENB with EN high, while a biased
    # line sits at 0.64 to 0.66 V. The line limit of 10 mV stands 1e4 times
    # above the first and 64 times below the second.
    variable line_off_v       0.01

    # M7 carried at most 0.51 nA with EN low and M8 at most 21 pA with EN
    # high. A reference switch held on carries 0.21 to 0.27 mA, so the
    # limit of 1 uA stands 2000 times above the open switch and 210 times
    # below a closed one.
    variable switch_off_a     1e-6

    # The stacks carried at most 6.2 nA with EN low (M2 at slow_hot), a
    # biased stack 1.2 to 4.8 mA. The limit of 1 uA stands 160 times above
    # the leakage and 1200 times below a biased stack. The pull-down M8 is
    # held to it with EN low as well, because a shorted M7 carries no
    # current of its own and its reference current flows through M8.
    variable leakage_a        1e-6

    # M6 carried 0.21 to 0.27 mA with EN high against its target of
    # 0.24 mA. The floor of 0.1 mA stands 2.1 times below the least of
    # them, and a dead mirror carries leakage only.
    variable mirror_floor_a   0.1e-3

    # ------------------------------------------------------------------------
    # Checks of each EN level
    # ------------------------------------------------------------------------

    # Level, quantity, bound and the name of its limit.
    variable checks {
        low   m7_a   max  switch_off_a
        low   vbn_v  max  line_off_v
        low   gn1_v  max  line_off_v
        low   gn2_v  max  line_off_v
        low   g5_v   max  line_off_v
        low   m2_a   max  leakage_a
        low   m4_a   max  leakage_a
        low   m5_a   max  leakage_a
        low   m6_a   max  leakage_a
        low   m8_a   max  leakage_a
        high  enb_v  max  line_off_v
        high  m8_a   max  switch_off_a
        high  m6_a   min  mirror_floor_a
    }
    variable levels {low high}

    # ------------------------------------------------------------------------
    # Testbench
    # ------------------------------------------------------------------------

    variable subcircuit  lna

    # Testbench net at each port. IN gets no source, because the board's
    # DC block leaves it open at DC.
    variable bench_nets {
        IN   in
        OUT  out
        EN   en
        VDD  vdd
        VSS  0
    }

    # Node voltages and drain currents read from each operating point.
    variable voltages {
        vbn_v  VBN
        gn1_v  GN1
        gn2_v  GN2
        g5_v   G5
        enb_v  ENB
    }
    variable currents {
        m2_a  M2
        m4_a  M4
        m5_a  M5
        m6_a  M6
        m7_a  M7
        m8_a  M8
    }

    # ------------------------------------------------------------------------
    # Netlist
    # ------------------------------------------------------------------------

    variable rails        {VDD VSS}
    variable enable_nets  {EN ENB}
    variable signal_nets  {IN OUT GN1 GP1 D1 X2 GN2 GP2 D2 G5 D3}

    # Terminal roles of each model, in netlist order.
    variable terminals {
        sg13_lv_nmos  {drain gate source bulk}
        sg13_lv_pmos  {drain gate source bulk}
        sg13_hv_nmos  {drain gate source bulk}
        sg13_hv_pmos  {drain gate source bulk}
        rppd          {end end bulk}
        rsil          {end end bulk}
        rhigh         {end end bulk}
        cap_cmim      {plate plate}
    }

    # Roles through which a device drives a net.
    variable driving {drain source end plate}
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Devices of the subcircuit lna, each with its model and its nets in
# terminal order. Names lose the X of the instance, and nets are taken in
# upper case, as SPICE ignores case.
proc ossa::enable::read_netlist {path} {
    variable subcircuit
    variable terminals

    if {![file isfile $path]} {
        error "enable: $path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Continuation lines join the line above
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    # Subcircuit body
    set inside  0
    set found   0
    set closed  0
    set ports   {}
    set devices [dict create]
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]

        if {!$inside} {
            if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]
                    && [string equal -nocase $name $subcircuit]} {
                if {$found} {
                    error "enable: $path line $number: a second subcircuit $subcircuit"
                }
                set found 1
                set inside 1
                foreach word [regexp -all -inline {\S+} $rest] {
                    if {[string first = $word] < 0} {
                        lappend ports [string toupper $word]
                    }
                }
            }
            continue
        }

        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
            set closed 1
            continue
        }
        if {![string match -nocase x* $line]} {
            error "enable: $path line $number: cannot read '$line'"
        }

        # Instance, nets, model and parameters
        set words [regexp -all -inline {\S+} $line]
        set parameters 0
        while {$parameters < [llength $words] - 1
                && [regexp {^\w+=\S+$} [lindex $words end-$parameters]]} {
            incr parameters
        }
        set head [lrange $words 0 end-$parameters]
        set model [string tolower [lindex $head end]]
        set nets [string toupper [lrange $head 1 end-1]]
        if {![dict exists $terminals $model]} {
            error "enable: $path line $number: no known model in '$line'"
        }
        set roles [dict get $terminals $model]
        if {[llength $nets] != [llength $roles]} {
            error "enable: $path line $number: [llength $nets] nets where $model has [llength $roles] in '$line'"
        }
        foreach net $nets {
            if {[string first = $net] >= 0} {
                error "enable: $path line $number: cannot read the net '$net' in '$line'"
            }
        }
        set name [string toupper [string range [lindex $words 0] 1 end]]
        if {$name eq ""} {
            error "enable: $path line $number: an instance without a name in '$line'"
        }
        if {[dict exists $devices $name]} {
            error "enable: $path line $number: a second device $name"
        }
        dict set devices $name [dict create model $model nets $nets line $number]
    }

    if {!$found} {
        error "enable: $path: no subcircuit $subcircuit"
    }
    if {!$closed} {
        error "enable: $path: the subcircuit $subcircuit has no .ends"
    }
    return [dict create path $path ports $ports devices $devices]
}

# ----------------------------------------------------------------------------
# Structure
# ----------------------------------------------------------------------------

# The devices with EN or ENB on a terminal, and every device that shares a
# net that they drive other than the rails, make the enable circuit. Each
# terminal of it that is a signal net is a miss.
#
# The architecture pulls each NMOS bias line down below its Rb, so the Rb
# joins the circuit through VBN and ends on the gate line of its stack. A
# resistor that joins through a driven net may therefore end on a gate
# line, a signal net with a MOS gate and no MOS drain or source on it.
proc ossa::enable::structure {design} {
    variable rails
    variable enable_nets
    variable signal_nets
    variable terminals
    variable driving
    variable subcircuit

    set devices [dict get $design devices]
    set misses  {}

    # Devices on EN or ENB
    set switches {}
    set driven   {}
    set on_enable 0
    dict for {name device} $devices {
        set nets [dict get $device nets]
        if {"EN" in $nets} {
            set on_enable 1
        }
        if {![llength [intersect $nets $enable_nets]]} {
            continue
        }
        lappend switches $name
        foreach net $nets role [dict get $terminals [dict get $device model]] {
            if {$role in $driving && $net ni $rails && $net ni $driven} {
                lappend driven $net
            }
        }
    }
    if {!$on_enable} {
        lappend misses "no device of the subcircuit $subcircuit has EN on a terminal"
    }

    # Devices on the driven nets
    set members $switches
    dict for {name device} $devices {
        if {$name ni $members && [llength [intersect [dict get $device nets] $driven]]} {
            lappend members $name
        }
    }

    # Gate lines
    set gates    {}
    set channels {}
    dict for {name device} $devices {
        foreach net [dict get $device nets] role [dict get $terminals [dict get $device model]] {
            if {$role eq "gate"} {
                lappend gates $net
            } elseif {$role in {drain source}} {
                lappend channels $net
            }
        }
    }

    # Signal nets on the enable circuit
    foreach name $members {
        set device [dict get $devices $name]
        foreach net [dict get $device nets] role [dict get $terminals [dict get $device model]] {
            if {$net ni $signal_nets} {
                continue
            }
            if {$name ni $switches && $role eq "end" && $net in $gates && $net ni $channels} {
                continue
            }
            lappend misses "$name $role is the signal net $net"
        }
    }
    return [dict create switches $switches driven $driven members $members misses $misses]
}

proc ossa::enable::intersect {first second} {
    set common {}
    foreach item $first {
        if {$item in $second && $item ni $common} {
            lappend common $item
        }
    }
    return $common
}

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

proc ossa::enable::level_volts {level supply} {
    switch -- $level {
        low     {return 0.0}
        high    {return $supply}
        default {error "enable: unknown EN level '$level', known levels are low, high"}
    }
}

# Deck of the schematic at one corner and EN level, for its operating point,
# with the supply and the port impedance of the targets.
proc ossa::enable::deck {design corner level targets} {
    variable subcircuit
    variable bench_nets
    variable voltages
    variable currents

    set supply [dict get $targets supply]
    set load_ohm [dict get $targets port_ohm]
    set entry [ossa::kit::corner $corner]
    set volts [level_volts $level $supply]
    set path [dict get $design path]
    set devices [dict get $design devices]

    # Ports in the order of the subcircuit
    set ports [dict get $design ports]
    if {[lsort $ports] ne [lsort [dict keys $bench_nets]]} {
        error "enable: $path: the subcircuit $subcircuit has the ports [join $ports { }], the testbench drives [join [dict keys $bench_nets] { }]"
    }
    set nodes [lmap port $ports {dict get $bench_nets $port}]

    # Corner and testbench
    set lines [list "* LNA enable circuit, $corner, EN $level"]
    lappend lines ".lib cornerMOSlv.lib mos_[dict get $entry process]"
    lappend lines ".lib cornerRES.lib [dict get $entry res]"
    lappend lines ".lib cornerCAP.lib [dict get $entry cap]"
    lappend lines ".temp [dict get $entry temp]"
    lappend lines ".include [file normalize $path]"
    lappend lines ""
    lappend lines "xdut [join $nodes { }] $subcircuit"
    lappend lines "vvdd vdd 0 $supply"
    lappend lines "ven en 0 $volts"
    lappend lines "rload out 0 $load_ohm"
    lappend lines ""

    # Node voltages, drain currents and supply current
    lappend lines ".control" "op"
    set names {}
    foreach {quantity net} $voltages {
        lappend lines "let $quantity = v(xdut.[string tolower $net])"
        lappend names $quantity
    }
    foreach {quantity name} $currents {
        if {![dict exists $devices $name]} {
            error "enable: $path: the subcircuit $subcircuit has no device $name"
        }
        set inner [ossa::kit::inner xdut.x[string tolower $name] [dict get $devices $name model]]
        lappend lines "let $quantity = abs($inner\[ids\])"
        lappend names $quantity
    }
    lappend lines "let supply_a = -i(vvdd)"
    lappend names supply_a

    lappend lines "echo \"$::ossa::ngspice::begin_marker\""
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines "echo \"$::ossa::ngspice::end_marker\"" ".endc" ".end"
    return [dict create text [join $lines \n] names $names]
}

# Measured values of one corner and EN level, in a run folder of its own.
proc ossa::enable::operating_point {netlist folder corner level targets {kit ihp-sg13g2}} {
    ossa::kit::check $kit
    ossa::kit::corner $corner
    set deck [deck [read_netlist $netlist] $corner $level $targets]
    return [ossa::ngspice::run $folder enable [dict get $deck text] [dict get $deck names] -kit $kit -seed 1]
}

# ----------------------------------------------------------------------------
# Findings
# ----------------------------------------------------------------------------

proc ossa::enable::limit {name} {
    variable $name
    return [set $name]
}

# Each check of one EN level against the measured values, met or not. A
# value at its limit meets it.
proc ossa::enable::findings {level values} {
    variable checks
    variable levels
    if {$level ni $levels} {
        error "enable: unknown EN level '$level', known levels are [join $levels {, }]"
    }

    set rows {}
    foreach {row_level quantity bound name} $checks {
        if {$row_level ne $level} {
            continue
        }
        if {![dict exists $values $quantity]} {
            error "enable: EN $level: no value of $quantity"
        }
        set value [dict get $values $quantity]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "enable: EN $level: $quantity '$value' is not a finite number"
        }
        set limit [limit $name]
        if {$bound eq "max"} {
            set met [expr {$value <= $limit}]
        } else {
            set met [expr {$value >= $limit}]
        }
        lappend rows [dict create quantity $quantity value $value bound $bound limit $limit met $met]
    }
    return $rows
}

# The greatest value over the corners of each quantity with an upper
# limit, and the least of each with a floor, with the corner that gave it.
proc ossa::enable::worst {points} {
    variable levels
    set result {}
    foreach level $levels {
        set rows {}
        dict for {corner by_level} $points {
            if {![dict exists $by_level $level]} {
                error "enable: $corner: no operating point with EN $level"
            }
            foreach row [findings $level [dict get $by_level $level]] {
                set quantity [dict get $row quantity]
                dict set row corner $corner
                if {![dict exists $rows $quantity]} {
                    dict set rows $quantity $row
                    continue
                }
                set held [dict get $rows $quantity value]
                set value [dict get $row value]
                if {([dict get $row bound] eq "max" && $value > $held)
                        || ([dict get $row bound] eq "min" && $value < $held)} {
                    dict set rows $quantity $row
                }
            }
        }
        dict for {quantity row} $rows {
            lappend result [dict merge [dict create level $level] $row]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

# Structure of the netlist, then the operating points of every corner at
# both EN levels, each run in a folder of its own under the folder given.
proc ossa::enable::check {netlist folder targets {kit ihp-sg13g2}} {
    variable levels
    ossa::kit::check $kit
    set design [read_netlist $netlist]
    set result [dict create netlist $netlist structure [structure $design] points {}]
    foreach corner [ossa::kit::corners] {
        foreach level $levels {
            dict set result points $corner $level \
                [operating_point $netlist [file join $folder ${corner}_$level] $corner $level $targets $kit]
        }
    }
    return $result
}

# Every structure miss and every unmet check, one line each.
proc ossa::enable::misses {result} {
    variable levels
    set lines {}
    foreach miss [dict get $result structure misses] {
        lappend lines "structure: $miss"
    }
    dict for {corner by_level} [dict get $result points] {
        foreach level $levels {
            foreach row [findings $level [dict get $by_level $level]] {
                if {![dict get $row met]} {
                    lappend lines [format "%s EN %s: %s %s, %s" $corner $level \
                        [dict get $row quantity] [quantity_text [dict get $row quantity] [dict get $row value]] \
                        [limit_text $row]]
                }
            }
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

proc ossa::enable::unit {quantity} {
    return [expr {[string match *_v $quantity] ? "V" : "A"}]
}

proc ossa::enable::quantity_text {quantity value} {
    return [format "%.3e %s" $value [unit $quantity]]
}

proc ossa::enable::limit_text {row} {
    set word [expr {[dict get $row bound] eq "max" ? "at most" : "at least"}]
    return "limit $word [quantity_text [dict get $row quantity] [dict get $row limit]]"
}

proc ossa::enable::table {result} {
    variable levels
    set structure [dict get $result structure]
    set lines {}

    # Structure
    lappend lines "1 Structure of [dict get $result netlist]"
    lappend lines "  Enable circuit: [join [dict get $structure members] { }]"
    if {[llength [dict get $structure misses]]} {
        foreach miss [dict get $structure misses] {
            lappend lines "  miss: $miss"
        }
    } else {
        lappend lines "  No terminal of the enable circuit is a signal net."
    }

    # Operating points
    set format "  %-10s %-5s %-9s %13s  %-8s %13s  %s"
    lappend lines ""
    lappend lines "2 Operating points at each corner and EN level"
    lappend lines [format $format corner EN quantity value bound limit status]
    dict for {corner by_level} [dict get $result points] {
        foreach level $levels {
            set values [dict get $by_level $level]
            foreach row [findings $level $values] {
                set quantity [dict get $row quantity]
                lappend lines [format $format $corner $level $quantity \
                    [quantity_text $quantity [dict get $row value]] \
                    [expr {[dict get $row bound] eq "max" ? "at most" : "at least"}] \
                    [quantity_text $quantity [dict get $row limit]] \
                    [expr {[dict get $row met] ? "pass" : "miss"}]]
            }
            lappend lines [string trimright [format $format $corner $level supply_a \
                [quantity_text supply_a [dict get $values supply_a]] "" "" ""]]
        }
    }

    # Worst corners
    set format "  %-5s %-9s %13s  %-10s %-8s %13s  %s"
    lappend lines ""
    lappend lines "3 Worst value of each check over the corners"
    lappend lines [format $format EN quantity value corner bound limit status]
    foreach row [worst [dict get $result points]] {
        set quantity [dict get $row quantity]
        lappend lines [format $format [dict get $row level] $quantity \
            [quantity_text $quantity [dict get $row value]] [dict get $row corner] \
            [expr {[dict get $row bound] eq "max" ? "at most" : "at least"}] \
            [quantity_text $quantity [dict get $row limit]] \
            [expr {[dict get $row met] ? "pass" : "miss"}]]
    }
    return $lines
}
