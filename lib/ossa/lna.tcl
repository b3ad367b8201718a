# ============================================================================
# lna.tcl    The paper's LNA expressions and the LNA sizing
# ============================================================================

namespace eval ossa::lna {
    variable folder             build/runs/lna
    variable boltzmann          1.380649e-23
    variable reference_kelvin   290.0
}

# ----------------------------------------------------------------------------
# Complex numbers
# ----------------------------------------------------------------------------

# A complex number is a list {real imaginary}.
proc ossa::lna::complex {real {imaginary 0.0}} {
    return [list [expr {double($real)}] [expr {double($imaginary)}]]
}

# A plain number is taken as a real complex number.
proc ossa::lna::value {x} {
    if {[llength $x] == 1} {
        return [complex $x]
    }
    return $x
}

proc ossa::lna::add {args} {
    set real 0.0
    set imaginary 0.0
    foreach value $args {
        lassign $value a b
        set real      [expr {$real + $a}]
        set imaginary [expr {$imaginary + $b}]
    }
    return [list $real $imaginary]
}

proc ossa::lna::subtract {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a - $c}] [expr {$b - $d}]]
}

proc ossa::lna::multiply {args} {
    set real 1.0
    set imaginary 0.0
    foreach value $args {
        lassign $value c d
        set next      [expr {$real * $c - $imaginary * $d}]
        set imaginary [expr {$real * $d + $imaginary * $c}]
        set real      $next
    }
    return [list $real $imaginary]
}

proc ossa::lna::divide {x y} {
    lassign [value $x] a b
    lassign [value $y] c d
    set denominator [expr {double($c) * $c + double($d) * $d}]
    if {$denominator == 0.0} {
        error "lna: division by a complex zero"
    }
    return [list [expr {($a * $c + $b * $d) / $denominator}] \
                 [expr {($b * $c - $a * $d) / $denominator}]]
}

proc ossa::lna::inverse {x} {
    return [divide {1.0 0.0} $x]
}

proc ossa::lna::scale {x factor} {
    lassign $x a b
    return [list [expr {$a * $factor}] [expr {$b * $factor}]]
}

proc ossa::lna::magnitude {x} {
    lassign $x a b
    return [expr {hypot($a, $b)}]
}

proc ossa::lna::decibels {x} {
    return [expr {20.0 * log10([magnitude $x])}]
}

# Impedance of a capacitor, and of two impedances in parallel.
proc ossa::lna::capacitor {omega farad} {
    if {$farad <= 0.0} {
        error "lna: capacitance $farad is not positive"
    }
    return [list 0.0 [expr {-1.0 / ($omega * $farad)}]]
}

proc ossa::lna::parallel {args} {
    set admittance {0.0 0.0}
    foreach impedance $args {
        set admittance [add $admittance [inverse $impedance]]
    }
    return [inverse $admittance]
}

# ----------------------------------------------------------------------------
# Expressions of the paper
# ----------------------------------------------------------------------------

# Equations 1 and 2, with Lin = 0:
#   Zin = Rf || 1 / Ygates
# The paper's Cgs1 + Cgs2 becomes Ygates, the admittance of both gate
# branches through their coupling capacitors, Miller part and Rb included.
proc ossa::lna::input_impedance {feedback_resistance gate_admittance} {
    return [inverse [add [inverse $feedback_resistance] $gate_admittance]]
}

# Equation 3, with the loads of the paper nested into one drain impedance:
#   Rf = (Zf + ZD) / (1 + gm ZD)
# Zf is R1 in the paper. Here it is the whole feedback path between input
# and drain, and ZD is the drain load, which for stage 1 holds the input of
# stage 2, (R2 + ZL) / (1 + (gm3 + gm4) ZL), and the drain conductances.
proc ossa::lna::feedback_resistance {feedback_impedance transconductance drain_impedance} {
    set numerator   [add $feedback_impedance $drain_impedance]
    set denominator [add {1.0 0.0} [multiply $drain_impedance [value $transconductance]]]
    return [divide $numerator $denominator]
}

# Equation 4, with L2 = 0 and Ld = 0, and the coupling capacitor and Rb of
# this design:
#   ZL = 1 / (s Cc) + (Rb || 1 / (s (Cgs5 + Cplate)) || 1 / (s Cgd5 (1 - A3)))
# A3 = -gm5 (Rd || ...) is the stage-3 gain, so 1 - A3 is the paper's
# Miller factor 1 + gm5 Rd.
proc ossa::lna::load_impedance {omega coupling gate_impedance} {
    return [add [capacitor $omega $coupling] $gate_impedance]
}

# Equation 5, one stage at a time, with every inductor set to zero:
#   A = (1 - gm Zf) ZD / (Zf + ZD) = (Yf - gm) / (Yf + YD)
# The admittance form holds for a stage without feedback (Yf = 0), whose
# gain is -gm ZD. The whole gain is Av = Vout / Vs = Zin / (Rs + Zin) A1 A2 A3
# times the output divider, and S21 = 2 Av.
proc ossa::lna::stage_gain {transconductance feedback_admittance drain_admittance} {
    set numerator   [subtract $feedback_admittance [value $transconductance]]
    set denominator [add $feedback_admittance $drain_admittance]
    return [divide $numerator $denominator]
}

# Equation 6, as the sum over noise sources of the output noise of each
# against that of the source resistance:
#   F = 1 + sum |Hi|^2 Si / (|Hs|^2 4 k T0 Rs)
# Each Hi is the transfer from source i to the output, Si its spectral
# density, and T0 = 290 K, so that the figure is referred to 290 K at every
# corner as the sign-off bench does.
proc ossa::lna::noise_factor {source_transfer source_density contributions} {
    set reference [expr {[magnitude $source_transfer] ** 2 * $source_density}]
    if {$reference <= 0.0} {
        error "lna: the source has no transfer to the output"
    }
    set factor 1.0
    foreach {transfer density} $contributions {
        set factor [expr {$factor + [magnitude $transfer] ** 2 * $density / $reference}]
    }
    return $factor
}

proc ossa::lna::noise_figure {factor} {
    if {![string is double -strict $factor] || $factor < 1.0} {
        error "lna: a noise factor of $factor is below 1"
    }
    return [expr {10.0 * log10($factor)}]
}

# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

# One gate branch of a stage is a dict of gm, the gate capacitance to AC
# ground cgs, the gate-drain capacitance cgd, the coupling capacitor, the
# bottom plate on the gate node, the bias resistor rb and where rb returns
# (ground or drain). Each gate node is solved out exactly, so that the
# stage becomes two nodal equations in its input and drain voltages:
#   a11 vx + a12 vd = ix
#   a21 vx + a22 vd = id
# The gate voltage is vg = alpha vx + beta vd, with
#   alpha = Ycc / Ygg,  beta = Ygd / Ygg,  Ygg = Ycc + Ygs + Ygd + Yrb
# where Ygd holds Cgd and, for a PMOS gate returned to its drain, 1 / Rb.
# The drain takes gm - s (Cdg - Cgd) from the gate and s (Cdd - Cgd) to
# ground beside Cgd, because the device's drain-gate transcapacitance Cdg
# is not its gate-drain Cgd.
proc ossa::lna::stage {omega branches feedback_ohm conductance load_admittance} {
    if {$feedback_ohm eq ""} {
        set feedback {0.0 0.0}
    } else {
        set feedback [complex [expr {1.0 / $feedback_ohm}]]
    }

    # Gate nodes
    set a11 $feedback
    set a12 [scale $feedback -1.0]
    set effective {0.0 0.0}
    set drain [complex $conductance]
    set solved {}
    foreach branch $branches {
        set gm     [dict get $branch gm]
        set rb     [dict get $branch rb]
        set couple [inverse [capacitor $omega [dict get $branch coupling]]]
        set shunt  [complex 0.0 [expr {$omega * ([dict get $branch cgs] + [dict get $branch plate])}]]
        set across [complex 0.0 [expr {$omega * [dict get $branch cgd]}]]
        if {[dict get $branch return] eq "drain"} {
            set across [add $across [complex [expr {1.0 / $rb}]]]
        } else {
            set shunt [add $shunt [complex [expr {1.0 / $rb}]]]
        }
        set total [add $couple $shunt $across]
        set alpha [divide $couple $total]
        set beta  [divide $across $total]
        set a11 [add $a11 [multiply $couple [subtract {1.0 0.0} $alpha]]]
        set a12 [subtract $a12 [multiply $couple $beta]]
        set transfer [complex $gm [expr {-$omega * ([dict get $branch cdg] - [dict get $branch cgd])}]]
        set forward [subtract $transfer $across]
        set effective [add $effective [multiply $alpha $forward]]
        set drain [add $drain [multiply $beta $forward] $across \
            [complex 0.0 [expr {$omega * ([dict get $branch cdd] - [dict get $branch cgd])}]]]
        lappend solved [dict create couple $couple shunt $shunt across $across total $total \
            alpha $alpha beta $beta transfer $transfer]
    }

    # Gain and input, equations 5, 3 and 1
    set total [add $drain $load_admittance]
    set gain [stage_gain $effective $feedback $total]
    set gates {0.0 0.0}
    set dividers {}
    foreach branch $solved {
        set divider [add [dict get $branch alpha] [multiply [dict get $branch beta] $gain]]
        lappend dividers $divider
        set gates [add $gates [multiply [dict get $branch couple] [subtract {1.0 0.0} $divider]]]
    }
    if {[magnitude $feedback] > 0.0} {
        set resistance [feedback_resistance [inverse $feedback] $effective [inverse $total]]
        set input [inverse [input_impedance $resistance $gates]]
    } else {
        set input $gates
    }
    return [dict create gain $gain gates $gates feedback $feedback input $input \
        transconductance $effective drain $drain total $total dividers $dividers \
        branches $solved a11 $a11 a12 $a12 a21 [subtract $effective $feedback]]
}

# Node voltages of a stage for currents injected at its input and drain,
# with the source admittance at the input.
proc ossa::lna::solve {stage source_admittance input_current drain_current} {
    set a [add $source_admittance [dict get $stage a11]]
    set b [dict get $stage a12]
    set c [dict get $stage a21]
    set d [add [dict get $stage feedback] [dict get $stage total]]
    set determinant [subtract [multiply $a $d] [multiply $b $c]]
    set input [divide [subtract [multiply $d $input_current] [multiply $b $drain_current]] $determinant]
    set drain [divide [subtract [multiply $a $drain_current] [multiply $c $input_current]] $determinant]
    return [list $input $drain]
}

# A current into the gate node of a branch, as the pair of currents into
# the input and the drain that it equals once the gate is solved out.
proc ossa::lna::gate_current {stage index {returns ground}} {
    set branch [lindex [dict get $stage branches] $index]
    set total [dict get $branch total]
    set input [divide [dict get $branch couple] $total]
    set drain [scale [divide [subtract [dict get $branch transfer] [dict get $branch across]] $total] -1.0]
    if {$returns eq "drain"} {
        set drain [subtract $drain {1.0 0.0}]
    }
    return [list $input $drain]
}

# Impedance at the drain of a stage without its load, with the source
# admittance at its input.
proc ossa::lna::output_impedance {stage source_admittance} {
    set unloaded [dict replace $stage total [dict get $stage drain]]
    return [lindex [solve $unloaded $source_admittance {0.0 0.0} {1.0 0.0}] 1]
}

# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------

# Gate branch of a device, driven through its coupling capacitor, with the
# capacitance of its gate node beside the device's own.
proc ossa::lna::branch {design device capacitor gate rb return} {
    set figures [dict get $design devices $device]
    set cgg [dict get $figures cgg]
    set cgd [dict get $figures cgd]
    return [dict create gm [dict get $figures gm] cgs [expr {$cgg - $cgd}] cgd $cgd \
        cdd [dict get $figures cdd] cdg [dict get $figures cdg] \
        coupling [dict get $design capacitors $capacitor] \
        plate [dict get $design nodes $gate] \
        rb [dict get $design resistors $rb] return $return]
}

proc ossa::lna::conductance {design args} {
    set sum 0.0
    foreach device $args {
        set sum [expr {$sum + [dict get $design devices $device gds]}]
    }
    return $sum
}

# Admittance of the capacitance that a node carries beside its devices.
proc ossa::lna::node {design omega name} {
    return [complex 0.0 [expr {$omega * [dict get $design nodes $name]}]]
}

# Small-signal figures of the three stages at one frequency in Hz. The
# design is a dict of devices (gm gds cgg cgd cdd cdg gamma), resistors in ohm,
# capacitors in F, node capacitances in F, the board's DC block, the port
# impedance in ohm and the device temperature in K.
proc ossa::lna::network {design frequency} {
    variable boltzmann
    variable reference_kelvin
    set source_ohm [dict get $design port_ohm]
    set load_ohm [dict get $design port_ohm]

    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set resistors [dict get $design resistors]

    # Stage 3 and the output coupling
    set port2 [inverse [add [complex [expr {1.0 / $load_ohm}]] [node $design $omega OUT]]]
    set output_branch [add [capacitor $omega [dict get $design capacitors C7]] $port2]
    set load3 [add [complex [expr {1.0 / [dict get $resistors RD]}]] [inverse $output_branch] \
        [node $design $omega D3]]
    set stage3 [stage $omega [list [branch $design M5 C6 G5 RB5 ground]] "" \
        [conductance $design M5] $load3]
    set output_divider [divide $port2 $output_branch]

    # Stage 2
    set load2 [add [dict get $stage3 input] [node $design $omega D2]]
    set stage2 [stage $omega [list [branch $design M3 C5 GP2 RB4 drain] \
        [branch $design M4 C4 GN2 RB3 ground]] [dict get $resistors R2] [conductance $design M3 M4] $load2]

    # Stage 1, loaded by stage 2 through C3
    set input2 [inverse [add [dict get $stage2 input] [node $design $omega X2]]]
    set coupling3 [capacitor $omega [dict get $design capacitors C3]]
    set interstage [divide $input2 [add $coupling3 $input2]]
    set load1 [add [inverse [add $coupling3 $input2]] [node $design $omega D1]]
    set stage1 [stage $omega [list [branch $design M1 C2 GP1 RB2 drain] \
        [branch $design M2 C1 GN1 RB1 ground]] [dict get $resistors R1] [conductance $design M1 M2] $load1]
    dict set stage1 gates [add [dict get $stage1 gates] [node $design $omega IN]]
    dict set stage1 a11 [add [dict get $stage1 a11] [node $design $omega IN]]
    dict set stage1 input [add [dict get $stage1 input] [node $design $omega IN]]

    # Input match and gain
    set block [capacitor $omega [dict get $design dc_block]]
    set input_impedance [inverse [dict get $stage1 input]]
    set port [add $block $input_impedance]
    set s11 [divide [subtract $port [complex $source_ohm]] [add $port [complex $source_ohm]]]
    set source_admittance [inverse [add $block [complex $source_ohm]]]
    set from_drain3 $output_divider
    set from_drain2 [multiply [dict get $stage3 gain] $from_drain3]
    set from_drain1 [multiply $interstage [dict get $stage2 gain] $from_drain2]
    set voltage_gain [multiply [divide $input_impedance [add $port [complex $source_ohm]]] \
        [dict get $stage1 gain] $from_drain1]
    set s21 [scale $voltage_gain 2.0]

    # Noise sources, each a transfer to the output and a density
    set kelvin [dict get $design kelvin]
    set thermal [expr {4.0 * $boltzmann * $kelvin}]
    set contributions {}
    set transfer [transfer_prefix $stage1 $source_admittance $from_drain1]
    lappend contributions [{*}$transfer {1.0 0.0} {-1.0 0.0}] [expr {$thermal / [dict get $resistors R1]}]
    lappend contributions [{*}$transfer {*}[gate_current $stage1 1]] [expr {$thermal / [dict get $resistors RB1]}]
    lappend contributions [{*}$transfer {*}[gate_current $stage1 0 drain]] [expr {$thermal / [dict get $resistors RB2]}]
    lappend contributions [{*}$transfer {0.0 0.0} {1.0 0.0}] [channel $design $thermal M1 M2]

    set source2 [add [inverse [add $coupling3 [output_impedance $stage1 $source_admittance]]] \
        [node $design $omega X2]]
    set transfer [transfer_prefix $stage2 $source2 $from_drain2]
    lappend contributions [{*}$transfer {1.0 0.0} {-1.0 0.0}] [expr {$thermal / [dict get $resistors R2]}]
    lappend contributions [{*}$transfer {*}[gate_current $stage2 1]] [expr {$thermal / [dict get $resistors RB3]}]
    lappend contributions [{*}$transfer {*}[gate_current $stage2 0 drain]] [expr {$thermal / [dict get $resistors RB4]}]
    lappend contributions [{*}$transfer {0.0 0.0} {1.0 0.0}] [channel $design $thermal M3 M4]

    # Stage 3 takes D2 as its input, so stage 2 and the node of D2 are its
    # source, and C6 stays inside its gate branch.
    set source3 [add [inverse [output_impedance $stage2 $source2]] [node $design $omega D2]]
    set transfer [transfer_prefix $stage3 $source3 $from_drain3]
    lappend contributions [{*}$transfer {*}[gate_current $stage3 0]] [expr {$thermal / [dict get $resistors RB5]}]
    lappend contributions [{*}$transfer {0.0 0.0} {1.0 0.0}] \
        [expr {[channel $design $thermal M5] + $thermal / [dict get $resistors RD]}]

    set source_density [expr {4.0 * $boltzmann * $reference_kelvin * $source_ohm}]
    set factor [noise_factor $voltage_gain $source_density $contributions]

    return [dict create frequency $frequency zin $input_impedance s11 $s11 s21 $s21 \
        gain1 [dict get $stage1 gain] gain2 [dict get $stage2 gain] gain3 [dict get $stage3 gain] \
        interstage $interstage stage1 $stage1 stage2 $stage2 stage3 $stage3 \
        noise_factor $factor nf [noise_figure $factor]]
}

# Transfer from a pair of injected currents at a stage's input and drain to
# the output, as a command prefix.
proc ossa::lna::transfer_prefix {stage source_admittance drain_to_output} {
    return [list ossa::lna::transfer $stage $source_admittance $drain_to_output]
}

proc ossa::lna::transfer {stage source_admittance drain_to_output input_current drain_current} {
    set drain [lindex [solve $stage $source_admittance $input_current $drain_current] 1]
    return [multiply $drain $drain_to_output]
}

# Channel noise density of devices in parallel, 4 k T gamma gm.
proc ossa::lna::channel {design thermal args} {
    set density 0.0
    foreach device $args {
        set figures [dict get $design devices $device]
        set density [expr {$density + $thermal * [dict get $figures gamma] * [dict get $figures gm]}]
    }
    return $density
}

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

namespace eval ossa::lna {
    variable target_keys {
        supply sizing_corner check_corner fast_corner band band_points port_ohm
        dc_block_range mirror stage1 stage2 stage3 length finger gamma
        resistor_width corner_hz divider wake_ns feedback_range fixed wiring
        allowance search search_counts aim wake frontier_mw
    }

    # Keys of the dictionaries of the search targets
    variable search_keys {
        aim            {s11_db s21_db nf_db power_share}
        wake           {aim_ns charge_share}
        search_counts  {passes refinements jobs}
        allowance      {s11_db s21_db nf_db power_mw}
    }
    variable nodes {IN GN1 GP1 D1 X2 GN2 GP2 D2 G5 D3 OUT}

    # Bottom plate of each coupling capacitor, the MINUS node of cap_cmim.
    variable plates {
        C1 GN1  C2 GP1  C3 D1  C4 GN2  C5 GP2  C6 G5  C7 D3
    }
}

# Text of an input file, failing with what the file was meant to hold.
proc ossa::lna::read_file {path what} {
    if {![file readable $path]} {
        error "lna: cannot read $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Evaluate a targets file in a safe interpreter, so that it can only set
# variables, and check that every key is there and no other.
proc ossa::lna::targets {path} {
    variable target_keys
    set text [read_file $path targets]

    if {[catch {ossa::sizes::safe_value $text targets $path} targets]} {
        error "lna: targets $targets"
    }
    if {[catch {dict size $targets}]} {
        error "lna: targets in $path are not a dictionary"
    }
    foreach key $target_keys {
        if {![dict exists $targets $key]} {
            error "lna: targets in $path have no '$key'"
        }
    }
    foreach key [dict keys $targets] {
        if {$key ni $target_keys} {
            error "lna: targets in $path have an unknown key '$key'"
        }
    }
    foreach path_keys {
        supply band_points port_ohm length finger corner_hz divider wake_ns
        {mirror current} {mirror gm_id} {stage1 current} {stage1 pmos_gm_id}
        {stage2 current} {stage2 pmos_gm_id} {stage3 current} {stage3 drain}
    } {
        set value [dict get $targets {*}$path_keys]
        if {![string is double -strict $value] || $value <= 0} {
            error "lna: targets in $path: [join $path_keys { }] '$value' is not a positive number"
        }
    }
    foreach {key count} {
        band 2  dc_block_range 2  feedback_range 4  gamma 2  resistor_width 5  allowance 4
    } {
        set values [dict get $targets $key]
        set range [expr {$key in {band dc_block_range}}]
        if {!$range && [catch {dict size $values}]} {
            error "lna: targets in $path: $key is not a dictionary"
        }
        set leaves [expr {$key eq "feedback_range" ? [concat {*}[dict values $values]] :
            ($range ? $values : [dict values $values])}]
        if {[llength $leaves] != $count} {
            error "lna: targets in $path: $key holds [llength $leaves] numbers, $count are expected"
        }
        foreach value $leaves {
            if {![string is double -strict $value] || $value <= 0} {
                error "lna: targets in $path: $key '$value' is not a positive number"
            }
        }
    }

    # Band and DC block in order
    lassign [dict get $targets band] low high
    if {$low >= $high} {
        error "lna: targets in $path: band from $low to $high Hz does not rise"
    }
    lassign [dict get $targets dc_block_range] least largest
    if {$least > $largest} {
        error "lna: targets in $path: dc_block_range least $least F is above the largest $largest F"
    }
    set points [dict get $targets band_points]
    if {![string is entier -strict $points] || $points < 2} {
        error "lna: targets in $path: band_points '$points' is not a whole count of at least 2"
    }
    dict for {node farad} [dict get $targets wiring] {
        if {![string is double -strict $farad] || $farad < 0} {
            error "lna: targets in $path: wiring of $node '$farad' is not a capacitance"
        }
    }

    # Search targets
    variable search_keys
    foreach corner {sizing_corner check_corner fast_corner} {
        if {[catch {ossa::kit::corner [dict get $targets $corner]} message]} {
            error "lna: targets in $path: $corner: $message"
        }
    }
    dict for {key names} $search_keys {
        set values [dict get $targets $key]
        if {[catch {dict size $values}] || [lsort [dict keys $values]] ne [lsort $names]} {
            error "lna: targets in $path: $key must give [join $names {, }] and nothing else"
        }
        dict for {name value} $values {
            set whole [expr {$key eq "search_counts"}]
            if {![string is double -strict $value] || $value < ($whole && $name eq "refinements" ? 0 : 1e-300)
                    || ($whole && ![string is entier -strict $value])} {
                error "lna: targets in $path: $key $name '$value' is not a [expr {$whole ? {whole count} : {positive number}}]"
            }
        }
    }
    set previous 0.0
    foreach level [dict get $targets frontier_mw] {
        if {![string is double -strict $level] || $level <= $previous} {
            error "lna: targets in $path: frontier_mw must rise through positive levels, '$level' does not"
        }
        set previous $level
    }
    if {$previous == 0.0} {
        error "lna: targets in $path: frontier_mw holds no level"
    }
    if {[catch {ossa::search::ranges $targets} message]} {
        error "lna: targets in $path: $message"
    }
    return $targets
}

# ----------------------------------------------------------------------------
# Bias from the tables
# ----------------------------------------------------------------------------

namespace eval ossa::lna {
    # Bisections and fixed points, bounded by counts.
    variable bisection_steps    60
    variable diode_passes       40
    variable voltage_settled    1e-7
}

# Bias of a diode-connected device at a gm/ID, where VDS equals VGS.
proc ossa::lna::diode {device corner length gm_id} {
    variable diode_passes
    variable voltage_settled
    set vds 0.6
    for {set pass 0} {$pass < $diode_passes} {incr pass} {
        set figures [ossa::tables::lookup $device $corner $length $vds $gm_id]
        set vgs [dict get $figures vgs]
        if {abs($vgs - $vds) < $voltage_settled} {
            return [dict replace $figures gm_id $gm_id vds $vgs]
        }
        set vds $vgs
    }
    error "lna: the diode bias of $device at gm/ID $gm_id did not settle in $diode_passes passes"
}

# Root of a rising or falling function between two voltages.
proc ossa::lna::bisect {command low high where} {
    variable bisection_steps
    set at_low [{*}$command $low]
    set at_high [{*}$command $high]
    if {$at_low * $at_high > 0} {
        error "lna: $where has no solution between $low and $high V"
    }
    for {set step 0} {$step < $bisection_steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set at_middle [{*}$command $middle]
        if {$at_middle * $at_low > 0} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Current of a device of width um at a bias.
proc ossa::lna::current {device corner length width vgs vds} {
    return [expr {$width * [dict get [ossa::tables::bias $device $corner $length $vgs $vds] id_w]}]
}

# On-resistance of the switch M7 with its gate at VSS, from its current at
# the lowest drain voltage of the tables, where it is in its linear region.
proc ossa::lna::switch_ohm {switch corner supply} {
    set near 0.05
    return [expr {$near / [current [dict get $switch model] $corner [dict get $switch l] \
        [dict get $switch w] $supply $near]}]
}

# Target drain current of each sized device at an operating point.
proc ossa::lna::device_currents {point} {
    return [dict create \
        M1 [dict get $point stage1 current]  M2 [dict get $point stage1 current] \
        M3 [dict get $point stage2 current]  M4 [dict get $point stage2 current] \
        M5 [dict get $point stage3 current]  M6 [dict get $point mirror current]]
}

# Small-signal figures of a device of width um at a bias and current.
proc ossa::lna::device_figures {device corner length width vgs vds gamma {factor 1.0}} {
    set point [ossa::tables::bias $device $corner $length $vgs $vds]
    set id [expr {$factor * $width * [dict get $point id_w]}]
    set gm [expr {[dict get $point gm_id] * $id}]
    return [dict create id $id gm $gm gds [expr {$gm / [dict get $point gm_gds]}] \
        cgg [expr {$width * [dict get $point cgg_w]}] cgd [expr {$width * [dict get $point cgd_w]}] \
        cdd [expr {$width * [dict get $point cdd_w]}] cdg [expr {$width * [dict get $point cdg_w]}] \
        gm_id [dict get $point gm_id] vgs $vgs vds $vds vth [dict get $point vth] \
        ft [dict get $point ft] gamma $gamma]
}

# ----------------------------------------------------------------------------
# Operating point at a corner
# ----------------------------------------------------------------------------

# DC solution of the sized amplifier from the tables at one corner. The
# mirror sets VBN, each stack settles where its NMOS and its diode PMOS
# carry the same current, and stage 3 where M5 meets Rd.
proc ossa::lna::operating_point {sizes targets corner {factors ""}} {
    if {$factors eq ""} {
        set factors [finger_factors $sizes $targets]
    }
    set entry [ossa::kit::corner $corner]
    set temperature [dict get $entry temp]
    set res [dict get $entry res]
    set supply [dict get $targets supply]
    set gamma [dict get $targets gamma]

    # Resistors at the corner
    set resistors {}
    dict for {name device} $sizes {
        if {[dict get $device model] eq "rppd"} {
            dict set resistors $name [ossa::passives::resistance $res $temperature \
                [dict get $device w] [dict get $device l]]
        }
    }

    # Mirror, with the switch M7 in its linear region
    set reference [dict get $sizes M6]
    set on [switch_ohm [dict get $sizes M7] $corner $supply]
    dict set reference factor [dict get $factors M6]
    set vbn [bisect [list ossa::lna::mirror_error $reference $corner $supply \
        [expr {[dict get $resistors RREF] + $on}]] 0.3 [expr {$supply - 0.2}] "the mirror at $corner"]
    set iref [expr {($supply - $vbn) / ([dict get $resistors RREF] + $on)}]

    # Stacks and stage 3
    set points [dict create VBN $vbn]
    foreach {pmos nmos drain} {M1 M2 D1 M3 M4 D2} {
        dict set points $drain [bisect [list ossa::lna::stack_error \
            [dict replace [dict get $sizes $pmos] factor [dict get $factors $pmos]] \
            [dict replace [dict get $sizes $nmos] factor [dict get $factors $nmos]] $corner $supply $vbn] \
            0.1 [expr {$supply - 0.1}] "the stack $pmos $nmos at $corner"]
    }
    dict set points D3 [bisect [list ossa::lna::load_error \
        [dict replace [dict get $sizes M5] factor [dict get $factors M5]] $corner $supply $vbn \
        [dict get $resistors RD]] 0.06 [expr {$supply - 0.01}] "stage 3 at $corner"]

    # Device figures
    set devices {}
    foreach {name vgs vds} [list \
            M1 [expr {$supply - [dict get $points D1]}] [expr {$supply - [dict get $points D1]}] \
            M2 $vbn [dict get $points D1] \
            M3 [expr {$supply - [dict get $points D2]}] [expr {$supply - [dict get $points D2]}] \
            M4 $vbn [dict get $points D2] \
            M5 $vbn [dict get $points D3] \
            M6 $vbn $vbn] {
        set device [dict get $sizes $name]
        set model [dict get $device model]
        dict set devices $name [device_figures $model $corner [dict get $device l] \
            [dict get $device w] $vgs $vds [dict get $gamma $model] [dict get $factors $name]]
    }
    set currents [dict create reference $iref stage1 [dict get $devices M2 id] \
        stage2 [dict get $devices M4 id] stage3 [dict get $devices M5 id]]
    set total [expr {$iref + [dict get $devices M2 id] + [dict get $devices M4 id] + [dict get $devices M5 id]}]
    return [dict create corner $corner points $points devices $devices resistors $resistors \
        reference_current $iref currents $currents switch_ohm $on power [expr {$supply * $total}] \
        kelvin [expr {$temperature + 273.15}]]
}

# The kit's drain current over the tables' for each sized device, at the
# bias that the tables give it at the sizing corner. The tables hold 5 um
# fingers, and the kit's ID/W moves with the finger width, so every corner
# scales each device's table current by this factor.
proc ossa::lna::finger_factors {sizes targets} {
    variable factor_cache
    variable folder
    set key [factor_key $sizes]
    if {[info exists factor_cache($key)]} {
        return $factor_cache($key)
    }
    set unity [dict create M1 1.0 M2 1.0 M3 1.0 M4 1.0 M5 1.0 M6 1.0]
    set corner [dict get $targets sizing_corner]
    set point [operating_point $sizes $targets $corner $unity]
    set bias {}
    dict for {name figures} [dict get $point devices] {
        dict set bias $name [dict create vgs [dict get $figures vgs] vds [dict get $figures vds]]
    }
    set direct [direct $sizes $bias $corner [file join $folder factors]]
    set factors {}
    dict for {name figures} [dict get $point devices] {
        dict set factors $name [expr {[dict get $direct $name id] / [dict get $figures id]}]
    }
    set factor_cache($key) $factors
    return $factors
}

proc ossa::lna::mirror_error {reference corner supply resistance vbn} {
    set id [expr {[dict get $reference factor] * \
        [current [dict get $reference model] $corner [dict get $reference l] [dict get $reference w] $vbn $vbn]}]
    return [expr {$id - ($supply - $vbn) / $resistance}]
}

proc ossa::lna::stack_error {pmos nmos corner supply vbn drain} {
    set up [expr {$supply - $drain}]
    set down [expr {[dict get $nmos factor] * \
        [current [dict get $nmos model] $corner [dict get $nmos l] [dict get $nmos w] $vbn $drain]}]
    set diode [expr {[dict get $pmos factor] * \
        [current [dict get $pmos model] $corner [dict get $pmos l] [dict get $pmos w] $up $up]}]
    return [expr {$down - $diode}]
}

proc ossa::lna::load_error {device corner supply vbn resistance drain} {
    set id [expr {[dict get $device factor] * \
        [current [dict get $device model] $corner [dict get $device l] [dict get $device w] $vbn $drain]}]
    return [expr {$id - ($supply - $drain) / $resistance}]
}

# ----------------------------------------------------------------------------
# Small-signal design at a corner
# ----------------------------------------------------------------------------

# The network's design dict from sizes and an operating point. The layout
# view adds the Metal5 plate of each coupling capacitor to its MINUS node
# and the wiring allowance of every node; the schematic view has neither,
# as the netlist that xschem writes.
proc ossa::lna::design {sizes targets point view} {
    variable nodes
    variable plates
    set corner [dict get $point corner]
    set cap [dict get [ossa::kit::corner $corner] cap]

    set capacitors {}
    dict for {name device} $sizes {
        if {[dict get $device model] eq "cap_cmim"} {
            dict set capacitors $name [expr {[dict get $device count] * \
                [ossa::passives::capacitance $cap [dict get $device w] [dict get $device l]]}]
        }
    }
    set node_capacitance {}
    foreach name $nodes {
        dict set node_capacitance $name 0.0
    }
    if {$view eq "layout"} {
        set plate [ossa::passives::plate]
        dict for {capacitor name} $plates {
            set device [dict get $sizes $capacitor]
            set w [dict get $device w]
            set l [dict get $device l]
            dict set node_capacitance $name [expr {[dict get $node_capacitance $name] + [dict get $device count] * \
                ([dict get $plate area] * $w * $l + [dict get $plate perimeter] * 2.0 * ($w + $l))}]
        }
        dict for {name farad} [dict get $targets wiring] {
            dict set node_capacitance $name [expr {[dict get $node_capacitance $name] + $farad}]
        }
    } elseif {$view ne "schematic"} {
        error "lna: unknown view '$view', known views are layout and schematic"
    }
    return [dict create devices [dict get $point devices] resistors [dict get $point resistors] \
        capacitors $capacitors nodes $node_capacitance dc_block [lindex [dict get $targets dc_block_range] 0] \
        port_ohm [dict get $targets port_ohm] kelvin [dict get $point kelvin]]
}

# Capacitance seen into IN through both gate branches and R1, from the
# imaginary part of the input admittance at one frequency.
proc ossa::lna::input_capacitance {design frequency} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    return [expr {[lindex [dict get [network $design $frequency] stage1 input] 1] / $omega}]
}

# Band figures of a design: the worst S11 and NF and the least S21 over
# evenly spaced points of the band, edges included.
proc ossa::lna::band {design targets} {
    set s11 -1e9
    set nf -1e9
    set s21 1e9
    foreach frequency [band_frequencies $targets] {
        set result [network $design $frequency]
        set s11 [expr {max($s11, [decibels [dict get $result s11]])}]
        set s21 [expr {min($s21, [decibels [dict get $result s21]])}]
        set nf  [expr {max($nf, [dict get $result nf])}]
    }
    return [dict create s11_max_db $s11 s21_min_db $s21 nf_max_db $nf]
}

# ----------------------------------------------------------------------------
# Limits of the specification
# ----------------------------------------------------------------------------

# The binding limits that the sizer aims at, read from the [[spec]] entries
# of the locked limits file.
proc ossa::lna::limits {path} {
    set text [read_file $path limits]
    set found {}
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {![regexp {name\s*=\s*"([^"]+)"} $block -> name]} {
            error "lna: a spec entry of $path has no name"
        }
        foreach bound {min max} {
            if {[regexp -line "^$bound\\s*=\\s*(\\S+)" $block -> value]} {
                if {![string is double -strict $value]} {
                    error "lna: $path spec $name $bound '$value' is not a number"
                }
                dict set found $name $bound $value
            }
        }
    }
    foreach {name bound} {s11 max s21 min nf max power max} {
        if {![dict exists $found $name $bound]} {
            error "lna: $path has no $bound of spec $name"
        }
    }
    return $found
}

# Every bound of the locked limits that the limits given loosen or leave
# out, one line each. A min may not fall below the locked min, a max may not
# rise above the locked max.
proc ossa::lna::looser {limits locked} {
    set found {}
    dict for {name bounds} $locked {
        dict for {bound value} $bounds {
            if {![dict exists $limits $name $bound]} {
                lappend found "spec $name has no $bound, the locked $bound is $value"
                continue
            }
            set given [dict get $limits $name $bound]
            if {($bound eq "min" && $given < $value) || ($bound eq "max" && $given > $value)} {
                lappend found "spec $name $bound $given is looser than the locked $value"
            }
        }
    }
    return $found
}

# Margins of band figures against the limits, after the allowances.
proc ossa::lna::margins {figures limits targets} {
    set allowance [dict get $targets allowance]
    return [dict create \
        s11 [expr {[dict get $limits s11 max] - [dict get $figures s11_max_db] - [dict get $allowance s11_db]}] \
        nf  [expr {[dict get $limits nf max] - [dict get $figures nf_max_db] - [dict get $allowance nf_db]}] \
        s21 [expr {[dict get $figures s21_min_db] - [dict get $allowance s21_db] - [dict get $limits s21 min]}]]
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

namespace eval ossa::lna {
    # Grid of the feedback search, points per resistor on a log scale.
    variable search_points      {R1 25 R2 17}
    variable refine_points      7

    # Rule MIM.g per device, and the PCell's 8 pF.
    variable mim_area_max       5625.0
    variable mim_farad_max      8e-12

    # Layout grid of a finger width and of a resistor length.
    variable grid               0.01

    # Trims of each width to the kit's current, and how near it must come.
    variable trim_passes        3
    variable trim_settled       0.005
}

# Fingers near the table's finger width, each on the layout grid.
proc ossa::lna::fingers {width finger} {
    variable grid
    if {![string is double -strict $width] || ![string is double -strict $finger]
            || $width <= 0 || $finger <= 0} {
        error "lna: a width of $width um in fingers of $finger um cannot be drawn"
    }
    set count [expr {max(1, round(double($width) / $finger))}]
    set each [expr {round(double($width) / $count / $grid) * $grid}]
    if {$each < $grid} {
        error "lna: a width of $width um gives fingers under the $grid um grid"
    }
    return [list [format %.2f [expr {$count * $each}]] $count]
}

proc ossa::lna::mos {model width length finger} {
    lassign [fingers $width $finger] w ng
    return [dict create model $model w $w l $length ng $ng]
}

# An rppd device of a resistance at typical.
proc ossa::lna::rppd {targets width ohm} {
    set corner [ossa::kit::corner [dict get $targets sizing_corner]]
    set length [ossa::passives::length [dict get $corner res] [dict get $corner temp] $width $ohm]
    return [dict create model rppd w $width l $length b 0]
}

# A cap_cmim of at least a capacitance at a capacitor corner, split into
# repeated instances above MIM.g or the PCell's 8 pF.
proc ossa::lna::mim {farad cap} {
    variable mim_area_max
    variable mim_farad_max
    set area_per_farad [expr {1.0 / [dict get [ossa::passives::capacitor $cap] area]}]
    set count [expr {max(1, int(ceil($farad * $area_per_farad / $mim_area_max)),
        int(ceil($farad / $mim_farad_max)))}]
    set side [ossa::passives::side $cap [expr {$farad / $count}]]
    while {$count * [ossa::passives::capacitance $cap $side $side] < $farad} {
        set side [format %.1f [expr {$side + 0.1}]]
    }
    return [dict create model cap_cmim w $side l $side count $count]
}

# Device sizes of the amplifier at an operating point, at the sizing
# corner. Returns a dict of the sizes and of what the reports print.
proc ossa::lna::size {targets limits point} {
    set corner [dict get $targets sizing_corner]
    set finger [dict get $targets finger]
    set drawn [devices $targets $point]
    set sizes [dict get $drawn sizes]
    set bias [dict get $drawn bias]
    set vbn [dict get $drawn vbn]
    set drains [dict get $drawn drains]
    set on [dict get $drawn switch_ohm]

    # Trim each width to the kit's current at its bias, because the kit's
    # ID/W moves with the finger width and the tables hold 5 um fingers.
    variable folder
    variable trim_passes
    variable trim_settled
    set currents [device_currents $point]
    for {set pass 0} {$pass <= $trim_passes} {incr pass} {
        set direct [direct $sizes $bias $corner [file join $folder direct]]
        set apart 0
        dict for {name wanted} $currents {
            set drawn [dict get $direct $name id]
            if {abs($drawn - $wanted) > $trim_settled * $wanted} {
                set apart 1
                if {$pass < $trim_passes} {
                    set device [dict get $sizes $name]
                    dict set sizes $name [mos [dict get $device model] \
                        [expr {[dict get $device w] * $wanted / $drawn}] [dict get $device l] $finger]
                }
            }
        }
        if {!$apart} {
            break
        }
    }
    if {$apart} {
        error "lna: the device currents did not reach their targets within $trim_passes trims"
    }

    # First passives, then the rules and the feedback search in turn
    set sizes [passives $sizes $targets]
    for {set round 0} {$round < 3} {incr round} {
        set rules [coupling_rules $sizes $targets]
        set sizes [dict get $rules sizes]
        set search [feedback_search $sizes $targets $limits]
        set sizes [dict get $search sizes]
    }
    set rules [coupling_rules $sizes $targets]
    set sizes [dict get $rules sizes]

    return [dict create sizes [order $sizes] point $point vbn $vbn drains $drains bias $bias direct $direct \
        switch_ohm $on rules [dict get $rules report] search [dict get $search report]]
}

# The operating point that the targets give: the mirror, the three stage
# currents and the gm/ID or drain level of each.
proc ossa::lna::given_point {targets} {
    set point {}
    foreach key {mirror stage1 stage2 stage3} {
        dict set point $key [dict get $targets $key]
    }
    return $point
}

# Device sizes of an operating point at the sizing corner, from the tables
# alone: the mirror and VBN, each stack with its PMOS at its diode bias and
# its NMOS at VBN, stage 3 with its load, the fixed devices and RREF.
proc ossa::lna::devices {targets point} {
    set corner [dict get $targets sizing_corner]
    set length [dict get $targets length]
    set finger [dict get $targets finger]
    set supply [dict get $targets supply]
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos

    # Mirror and VBN
    set mirror [dict get $point mirror]
    set reference [diode $nmos $corner $length [dict get $mirror gm_id]]
    set vbn [dict get $reference vgs]
    set sizes [dict create M6 [mos $nmos [expr {[dict get $mirror current] / [dict get $reference id_w]}] $length $finger]]
    set bias [dict create M6 $reference]

    # Stacks, each PMOS at its diode bias and each NMOS at VBN
    set drains {}
    foreach {stage upper lower drain} {stage1 M1 M2 D1 stage2 M3 M4 D2} {
        set current [dict get $point $stage current]
        set top [diode $pmos $corner $length [dict get $point $stage pmos_gm_id]]
        set level [expr {$supply - [dict get $top vgs]}]
        set bottom [ossa::tables::bias $nmos $corner $length $vbn $level]
        dict set sizes $upper [mos $pmos [expr {$current / [dict get $top id_w]}] $length $finger]
        dict set sizes $lower [mos $nmos [expr {$current / [dict get $bottom id_w]}] $length $finger]
        dict set bias $upper $top
        dict set bias $lower [dict replace $bottom vds $level]
        dict set drains $drain $level
    }

    # Stage 3 and its load
    set stage3 [dict get $point stage3]
    set level [dict get $stage3 drain]
    set point5 [ossa::tables::bias $nmos $corner $length $vbn $level]
    dict set sizes M5 [mos $nmos [expr {[dict get $stage3 current] / [dict get $point5 id_w]}] $length $finger]
    dict set bias M5 [dict replace $point5 vds $level]
    dict set drains D3 $level
    set widths [dict get $targets resistor_width]
    dict set sizes RD [rppd $targets [dict get $widths RD] \
        [expr {($supply - $level) / [dict get $stage3 current]}]]

    # Reference resistor, less the switch M7 in its linear region
    dict for {name device} [dict get $targets fixed] {
        dict set sizes $name $device
    }
    set on [switch_ohm [dict get $sizes M7] $corner $supply]
    dict set sizes RREF [rppd $targets [dict get $widths RREF] \
        [expr {($supply - $vbn) / [dict get $mirror current] - $on}]]
    return [dict create sizes $sizes bias $bias vbn $vbn drains $drains switch_ohm $on]
}

# First passives: R1 and R2 at the middle of their ranges, each Rb at
# 3 kohm and each capacitor at 40 um, for the rules and the feedback search
# to replace.
proc ossa::lna::passives {sizes targets} {
    set widths [dict get $targets resistor_width]
    lassign [dict get $targets feedback_range] - range1 - range2
    dict set sizes R1 [rppd $targets [dict get $widths R1] [expr {sqrt([::tcl::mathop::* {*}$range1])}]]
    dict set sizes R2 [rppd $targets [dict get $widths R2] [expr {sqrt([::tcl::mathop::* {*}$range2])}]]
    foreach name {RB1 RB2 RB3 RB4 RB5} {
        dict set sizes $name [rppd $targets [dict get $widths RB] 3000.0]
    }
    foreach name {C1 C2 C3 C4 C5 C6 C7} {
        dict set sizes $name [dict create model cap_cmim w 40.0 l 40.0 count 1]
    }
    return $sizes
}

# Hold factors for the transistors of a set of sizes, so that the operating
# point of those sizes takes them without an ngspice run.
proc ossa::lna::keep_factors {sizes factors} {
    variable factor_cache
    set factor_cache([factor_key $sizes]) $factors
}

# The transistor sizes that the factors of a set of sizes depend on.
proc ossa::lna::factor_key {sizes} {
    set key {}
    foreach name {M1 M2 M3 M4 M5 M6 M7} {
        lappend key [dict get $sizes $name]
    }
    return $key
}

# Sizes in the order of the sizes file.
proc ossa::lna::order {sizes} {
    set ordered {}
    foreach name {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 R1 R2 RD RREF RB1 RB2 RB3 RB4 RB5
                  C1 C2 C3 C4 C5 C6 C7 C8} {
        dict set ordered $name [dict get $sizes $name]
    }
    return $ordered
}

# ----------------------------------------------------------------------------
# Coupling capacitors and bias resistors
# ----------------------------------------------------------------------------

namespace eval ossa::lna {
    # Gate branches: capacitor, device, gate node, bias resistor, stage
    # gain and where the resistor returns.
    variable gate_branches {
        C1  M2  GN1  RB1  gain1  ground
        C2  M1  GP1  RB2  gain1  drain
        C4  M4  GN2  RB3  gain2  ground
        C5  M3  GP2  RB4  gain2  drain
        C6  M5  G5   RB5  gain3  ground
    }
}

# Time constant Rb Cc at each corner, for an rppd length and a capacitor.
proc ossa::lna::time_constants {width length capacitor} {
    set result {}
    foreach corner [ossa::kit::corners] {
        set entry [ossa::kit::corner $corner]
        set ohm [ossa::passives::resistance [dict get $entry res] [dict get $entry temp] $width $length]
        set farad [expr {[dict get $capacitor count] * [ossa::passives::capacitance [dict get $entry cap] \
            [dict get $capacitor w] [dict get $capacitor l]]}]
        dict set result $corner [expr {$ohm * $farad}]
    }
    return $result
}

proc ossa::lna::largest_time_constant {width capacitor length} {
    return [::tcl::mathfunc::max {*}[dict values [time_constants $width $length $capacitor]]]
}

# Each gate capacitor from its divider with the gate at cap bcs, each Rb
# from the wake rule at the corner of the largest Rb Cc, and C3 and C7 from
# their high-pass corners at cap bcs with the resistance that they drive.
proc ossa::lna::coupling_rules {sizes targets} {
    variable gate_branches
    set load_ohm [dict get $targets port_ohm]
    set source_ohm [dict get $targets port_ohm]
    set corner [dict get $targets sizing_corner]
    set point [operating_point $sizes $targets $corner]
    set design [design $sizes $targets $point layout]
    set low [lindex [dict get $targets band] 0]
    set cutoff [dict get $targets corner_hz]
    set wake [expr {[dict get $targets wake_ns] * 1e-9}]
    set divider [dict get $targets divider]
    set width [dict get $targets resistor_width RB]
    set fastest cap_bcs
    set pi [expr {acos(-1.0)}]
    set report {}

    # Gate branches
    set at_low [network $design $low]
    foreach {capacitor device gate rb gain return} $gate_branches {
        set figures [dict get $design devices $device]
        set swing [magnitude [dict get $at_low $gain]]
        set miller [expr {[dict get $figures cgd] * $swing}]
        set plate [dict get $design nodes $gate]
        set load [expr {[dict get $figures cgg] + $miller + $plate}]
        set chosen [mim [expr {$divider * $load}] $fastest]
        dict set sizes $capacitor $chosen
        set length [bisect [list ossa::lna::wake_error $width $chosen $wake] 0.5 400.0 \
            "the wake rule of $rb"]
        set length [format %.2f [expr {floor($length * 100.0) / 100.0}]]
        dict set sizes $rb [dict create model rppd w $width l $length b 0]
        set constants [time_constants $width $length $chosen]
        set factor [expr {$return eq "drain" ? 1.0 + $swing : 1.0}]
        set least [::tcl::mathfunc::min {*}[dict values $constants]]
        dict set report $capacitor [dict create rule divider device $device gate $gate \
            gate_f [dict get $figures cgg] miller_f $miller node_f $plate load_f $load swing $swing \
            resistor $rb constants $constants factor $factor \
            corner_hz [high_pass_corner $factor $least]]
    }

    # Interstage C3, with the stage-1 output and the stage-2 input in series
    set at_corner [network $design $cutoff]
    set omega [expr {2.0 * $pi * $cutoff}]
    set source [inverse [add [capacitor $omega [dict get $design dc_block]] [complex $source_ohm]]]
    set out1 [lindex [output_impedance [dict get $at_corner stage1] $source] 0]
    set in2 [lindex [inverse [add [dict get $at_corner stage2 input] [node $design $omega X2]]] 0]
    set resistance [expr {$out1 + $in2}]
    dict set sizes C3 [mim [expr {1.0 / (2.0 * $pi * $cutoff * $resistance)}] $fastest]
    dict set report C3 [dict create rule corner resistance $resistance parts [list stage1_output $out1 stage2_input $in2]]

    # Output C7, with Rd, the M5 drain and the 50 ohm load in series
    set drain3 [add [dict get $at_corner stage3 drain] [complex [expr {1.0 / [dict get $design resistors RD]}]] \
        [node $design $omega D3]]
    set out3 [lindex [inverse $drain3] 0]
    set resistance [expr {$out3 + $load_ohm}]
    dict set sizes C7 [mim [expr {1.0 / (2.0 * $pi * $cutoff * $resistance)}] $fastest]
    dict set report C7 [dict create rule corner resistance $resistance parts [list stage3_output $out3 load $load_ohm]]

    # Corners of C3 and C7 at cap bcs, with the resistance that each uses
    foreach capacitor {C3 C7} {
        set device [dict get $sizes $capacitor]
        set farad [expr {[dict get $device count] * [ossa::passives::capacitance $fastest \
            [dict get $device w] [dict get $device l]]}]
        dict set report $capacitor corner_hz [expr {1.0 / (2.0 * $pi * $farad * \
            [dict get $report $capacitor resistance])}]
    }
    return [dict create sizes $sizes report $report]
}

# Corner of a gate coupling capacitor whose Rb returns to a node that
# swings by -A against the gate: (1 + A) / (2 pi Rb Cc), with a factor of 1
# for an Rb to AC ground.
proc ossa::lna::high_pass_corner {factor time_constant} {
    if {$factor < 1.0 || $time_constant <= 0.0} {
        error "lna: a Miller factor of $factor and Rb Cc of $time_constant s give no corner"
    }
    return [expr {$factor / (2.0 * acos(-1.0) * $time_constant)}]
}

proc ossa::lna::wake_error {width capacitor wake length} {
    return [expr {[largest_time_constant $width $capacitor $length] - $wake}]
}

# ----------------------------------------------------------------------------
# Feedback resistors
# ----------------------------------------------------------------------------

# Values on a log scale between two ends, ends included.
proc ossa::lna::log_points {low high count} {
    if {$low <= 0 || $high <= 0 || $count < 2} {
        error "lna: a log scale needs positive ends and two points or more"
    }
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$low * (double($high) / $low) ** ($index / double($count - 1))}]
    }
    return $values
}

# Band margins at the check corner for R1 and R2 at typical in ohm.
proc ossa::lna::feedback_margins {design sizes targets limits r1 r2} {
    set sizing [ossa::kit::corner [dict get $targets sizing_corner]]
    set check [ossa::kit::corner [dict get $targets check_corner]]
    foreach {name ohm} [list R1 $r1 R2 $r2] {
        set width [dict get $sizes $name w]
        set typical [ossa::passives::resistor [dict get $sizing res] [dict get $sizing temp] $width]
        set hot [ossa::passives::resistor [dict get $check res] [dict get $check temp] $width]
        set length [expr {($ohm - [dict get $typical end]) / [dict get $typical per_um]}]
        dict set design resistors $name [expr {[dict get $hot end] + [dict get $hot per_um] * $length}]
    }
    set figures [band $design $targets]
    return [dict merge [margins $figures $limits $targets] [dict create figures $figures]]
}

# The worse of the S11 and NF margins, while S21 keeps its own margin.
proc ossa::lna::feedback_score {margins} {
    set together [expr {min([dict get $margins s11], [dict get $margins nf])}]
    if {[dict get $margins s21] < 0.0} {
        return [expr {min($together, [dict get $margins s21]) - 100.0}]
    }
    return $together
}

# R1 and R2 that meet S11 and NF together at the check corner, with the
# wiring and sample allowances: a log grid over both ranges, then a finer
# grid about the best point.
proc ossa::lna::feedback_search {sizes targets limits} {
    variable search_points
    variable refine_points
    set point [operating_point $sizes $targets [dict get $targets check_corner]]
    set design [design $sizes $targets $point layout]
    lassign [dict get $targets feedback_range] - range1 - range2

    set best ""
    set grid1 [log_points {*}$range1 [dict get $search_points R1]]
    set grid2 [log_points {*}$range2 [dict get $search_points R2]]
    foreach pass {coarse fine} {
        foreach r1 $grid1 {
            foreach r2 $grid2 {
                set margins [feedback_margins $design $sizes $targets $limits $r1 $r2]
                set score [feedback_score $margins]
                if {$best eq "" || $score > [dict get $best score]} {
                    set best [dict create r1 $r1 r2 $r2 score $score margins $margins]
                }
            }
        }
        set step1 [expr {([lindex $range1 1] / [lindex $range1 0]) ** (1.0 / ([dict get $search_points R1] - 1))}]
        set step2 [expr {([lindex $range2 1] / [lindex $range2 0]) ** (1.0 / ([dict get $search_points R2] - 1))}]
        set grid1 [log_points [expr {max([lindex $range1 0], [dict get $best r1] / $step1)}] \
            [expr {min([lindex $range1 1], [dict get $best r1] * $step1)}] $refine_points]
        set grid2 [log_points [expr {max([lindex $range2 0], [dict get $best r2] / $step2)}] \
            [expr {min([lindex $range2 1], [dict get $best r2] * $step2)}] $refine_points]
    }
    set edges {}
    foreach {name range} [list R1 $range1 R2 $range2] {
        set value [dict get $best [string tolower $name]]
        if {abs($value - [lindex $range 0]) < 1e-9 * $value || abs($value - [lindex $range 1]) < 1e-9 * $value} {
            lappend edges $name
        }
    }
    dict set best edges $edges
    set widths [dict get $targets resistor_width]
    dict set sizes R1 [rppd $targets [dict get $widths R1] [dict get $best r1]]
    dict set sizes R2 [rppd $targets [dict get $widths R2] [dict get $best r2]]
    return [dict create sizes $sizes report $best]
}

# ----------------------------------------------------------------------------
# Break of the match
# ----------------------------------------------------------------------------

# R1 at typical in ohm at which the worst in-band S11 at a corner reaches
# the limit, searched upwards from the sized R1 (equation 3 solved for R1).
proc ossa::lna::r1_break {sizes targets limits corner} {
    set point [operating_point $sizes $targets $corner]
    set design [design $sizes $targets $point layout]
    set sizing [ossa::kit::corner [dict get $targets sizing_corner]]
    set entry [ossa::kit::corner $corner]
    set width [dict get $sizes R1 w]
    set typical [ossa::passives::resistor [dict get $sizing res] [dict get $sizing temp] $width]
    set here [ossa::passives::resistor [dict get $entry res] [dict get $entry temp] $width]
    set limit [dict get $limits s11 max]
    set low [ossa::passives::resistance [dict get $sizing res] [dict get $sizing temp] $width [dict get $sizes R1 l]]
    set high [expr {$low * 10.0}]
    set ohm [bisect [list ossa::lna::r1_error $design $targets $typical $here $limit] $low $high \
        "the S11 break of R1 at $corner"]
    return $ohm
}

proc ossa::lna::r1_error {design targets typical here limit ohm} {
    set length [expr {($ohm - [dict get $typical end]) / [dict get $typical per_um]}]
    dict set design resistors R1 [expr {[dict get $here end] + [dict get $here per_um] * $length}]
    return [expr {[dict get [band $design $targets] s11_max_db] - $limit}]
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

proc ossa::lna::femto {farad} {
    return [format %7.1f [expr {$farad * 1e15}]]
}

# Printed report of a sizing, as a list of lines.
proc ossa::lna::report {result targets limits} {
    variable gate_branches
    set sizes [dict get $result sizes]
    set corner [dict get $targets sizing_corner]
    set lines {}

    # Devices beside the square law
    lappend lines "1 Devices at $corner, widths from the tables beside the square law (equations 7 to 12)"
    lappend lines "  The direct current is the kit's, with the device alone at the bias that the tables gave it."
    lappend lines [format "  %-4s %-13s %6s %8s %5s %8s %6s %7s %7s %9s %9s %6s" \
        device model current direct vgs gm/ID fT_GHz width fingers W/L_law W_law ratio]
    set currents [device_currents [dict get $result point]]
    dict for {name bias} [dict get $result bias] {
        set device [dict get $sizes $name]
        set current [dict get $currents $name]
        set law [ossa::squarelaw::crosscheck [dict get $device model] $current [dict get $bias vgs] \
            [dict get $bias vth] [dict get $device l] [dict get $device w]]
        lappend lines [format "  %-4s %-13s %4.2fmA %6.3fmA %5.3f %8.2f %6.1f %7.2f %7d %9.1f %9.2f %6.2f" \
            $name [dict get $device model] [expr {$current * 1e3}] \
            [expr {[dict get $result direct $name id] * 1e3}] [dict get $bias vgs] \
            [dict get $bias gm_id] [expr {[dict get $bias ft] * 1e-9}] [dict get $device w] \
            [dict get $device ng] [dict get $law aspect] [dict get $law width_um] [dict get $law ratio]]
    }
    lappend lines [format "  VBN %.3f V, drains D1 %.3f V, D2 %.3f V, D3 %.3f V, switch M7 %.1f ohm" \
        [dict get $result vbn] [dict get $result drains D1] [dict get $result drains D2] \
        [dict get $result drains D3] [dict get $result switch_ohm]]

    # Node capacitance
    lassign [dict get $targets band] low high
    set point [operating_point $sizes $targets $corner]
    set design [design $sizes $targets $point layout]
    set at_low [network $design $low]
    lappend lines ""
    lappend lines "2 Capacitance at each gate node at $corner, Miller part at [format %.1f [expr {$low * 1e-9}]] GHz (fF)"
    lappend lines "  The overlap is the kit's cgsol + cgdol at the device's bias, and the gate is the table's Cgg less it."
    lappend lines [format "  %-5s %-6s %7s %7s %7s %7s %7s %7s" node device gate overlap miller plate wiring total]
    set plate [ossa::passives::plate]
    foreach {capacitor device gate rb gain return} $gate_branches {
        set figures [dict get $design devices $device]
        set miller [expr {[dict get $figures cgd] * [magnitude [dict get $at_low $gain]]}]
        set wiring [dict get $targets wiring $gate]
        set plates [expr {[dict get $design nodes $gate] - $wiring}]
        set overlap [dict get $result direct $device overlap]
        lappend lines [format "  %-5s %-6s %s %s %s %s %s %s" $gate $device \
            [femto [expr {[dict get $figures cgg] - $overlap}]] [femto $overlap] \
            [femto $miller] [femto $plates] [femto $wiring] \
            [femto [expr {[dict get $figures cgg] + $miller + [dict get $design nodes $gate]}]]]
    }
    set input [input_capacitance $design $high]
    lappend lines [format "  IN seen through both gate branches and R1 at %.1f GHz: %.1f fF, with %.1f fF of wiring" \
        [expr {$high * 1e-9}] [expr {$input * 1e15}] [expr {[dict get $targets wiring IN] * 1e15}]]
    foreach name {D1 D2 D3} {
        lappend lines [format "  %-3s plates and wiring %.1f fF" $name [expr {[dict get $design nodes $name] * 1e15}]]
    }

    # High-pass corners
    lappend lines ""
    lappend lines "3 High-pass corners at cap bcs, each with the resistance it uses"
    dict for {capacitor entry} [dict get $result rules] {
        set device [dict get $sizes $capacitor]
        if {[dict get $entry rule] eq "divider"} {
            set constants [dict get $entry constants]
            set rb [dict get $entry resistor]
            lappend lines [format "  %-3s %5.1f um x %d, divider %.1f x %.1f fF, %s Rb Cc %s ns, %s corner %.3f GHz" \
                $capacitor [dict get $device w] [dict get $device count] [dict get $targets divider] \
                [expr {[dict get $entry load_f] * 1e15}] $rb \
                [join [lmap value [dict values $constants] {format %.2f [expr {$value * 1e9}]}] /] \
                [expr {[dict get $entry factor] > 1.0 ? [format "(1 + A) = %.2f," [dict get $entry factor]] : ""}] \
                [expr {[dict get $entry corner_hz] * 1e-9}]]
        } else {
            lappend lines [format "  %-3s %5.1f um x %d, drives %.1f ohm, corner %.3f GHz" \
                $capacitor [dict get $device w] [dict get $device count] [dict get $entry resistance] \
                [expr {[dict get $entry corner_hz] * 1e-9}]]
        }
    }
    lappend lines "  Rb Cc is given at typical/slow_hot/fast_cold against the wake rule of [dict get $targets wake_ns] ns."
    set over {}
    dict for {capacitor entry} [dict get $result rules] {
        if {[dict get $entry corner_hz] > [dict get $targets corner_hz]} {
            lappend over $capacitor
        }
    }
    if {[llength $over]} {
        lappend lines "  Above [format %.2f [expr {[dict get $targets corner_hz] * 1e-9}]] GHz: [join $over {, }],\
because Rb Cc of a PMOS gate cannot meet both its (1 + A) corner and the wake rule."
    }

    # Feedback and the break of the match
    set search [dict get $result search]
    lappend lines ""
    lappend lines "4 Feedback resistors and the break of the match"
    set entry [ossa::kit::corner $corner]
    lappend lines [format "  R1 %.1f ohm, R2 %.1f ohm at %s" \
        [ossa::passives::resistance [dict get $entry res] [dict get $entry temp] [dict get $sizes R1 w] [dict get $sizes R1 l]] \
        [ossa::passives::resistance [dict get $entry res] [dict get $entry temp] [dict get $sizes R2 w] [dict get $sizes R2 l]] \
        $corner]
    foreach name [dict get $search edges] {
        lappend lines "  $name stands at an end of its search range."
    }
    if {[dict get $result break] eq ""} {
        lappend lines [format "  R1 at which S11 reaches %.1f dB: none above the sized R1 at %s" \
            [dict get $limits s11 max] $corner]
    } else {
        lappend lines [format "  R1 at which S11 reaches %.1f dB: %.1f ohm at %s" \
            [dict get $limits s11 max] [dict get $result break] $corner]
    }

    # Check corner
    set check [dict get $targets check_corner]
    set figures [dict get $result corners [list $check layout]]
    set margins [margins $figures $limits $targets]
    lappend lines ""
    lappend lines "5 Operating point at $check, layout view with allowances"
    lappend lines [format "  S11 %.2f dB, S21 %.2f dB, NF %.2f dB, power %.2f mW" \
        [dict get $figures s11_max_db] [dict get $figures s21_min_db] [dict get $figures nf_max_db] \
        [expr {[dict get $result powers $check] * 1e3}]]
    lappend lines [format "  margins after allowances: S11 %.2f dB, NF %.2f dB, S21 %.2f dB" \
        [dict get $margins s11] [dict get $margins nf] [dict get $margins s21]]
    set power_limit [dict get $limits power max]
    if {[feedback_score $margins] > 0.0} {
        lappend lines "  This point meets S11 and NF together with margin within $power_limit mW."
    } else {
        lappend lines "  No point of the search meets S11 and NF together with margin within $power_limit mW."
    }

    # Corners
    lappend lines ""
    lappend lines "6 Predicted figures at each corner"
    lappend lines [format "  %-10s %-9s %8s %8s %8s %8s" corner view power_mW s11_dB s21_dB nf_dB]
    dict for {key figures} [dict get $result corners] {
        lassign $key name view
        lappend lines [format "  %-10s %-9s %8.2f %8.2f %8.2f %8.2f" $name $view \
            [expr {[dict get $result powers $name] * 1e3}] [dict get $figures s11_max_db] \
            [dict get $figures s21_min_db] [dict get $figures nf_max_db]]
    }

    # Supply currents
    set supply [dict get $targets supply]
    lappend lines ""
    lappend lines "7 Supply current at each corner at [format %.2f $supply] V (mA)"
    lappend lines [format "  %-10s %9s %8s %8s %8s %8s %9s" corner reference stage1 stage2 stage3 total power_mW]
    dict for {name currents} [dict get $result currents] {
        set total [::tcl::mathop::+ {*}[dict values $currents]]
        lappend lines [format "  %-10s %9.3f %8.3f %8.3f %8.3f %8.3f %9.2f" $name \
            {*}[lmap key {reference stage1 stage2 stage3} {expr {[dict get $currents $key] * 1e3}}] \
            [expr {$total * 1e3}] [expr {[dict get $result powers $name] * 1e3}]]
    }
    return $lines
}

# Predicted band figures at every corner in both views, the power and the
# supply currents at each and the break of the match, added to a sizing
# result.
proc ossa::lna::predict {result targets limits {check_power 1}} {
    set sizes [dict get $result sizes]
    foreach corner [ossa::kit::corners] {
        set point [operating_point $sizes $targets $corner]
        dict set result powers $corner [dict get $point power]
        dict set result currents $corner [dict get $point currents]
        foreach view {schematic layout} {
            dict set result corners [list $corner $view] [band [design $sizes $targets $point $view] $targets]
        }
    }
    if {$check_power} {
        check_powers [dict get $result powers] [dict get $limits power max]
    }
    # A point that misses a row may have no break of the match above its
    # R1, so an unchecked prediction records none instead of failing.
    if {[catch {r1_break $sizes $targets $limits [dict get $targets sizing_corner]} ohm]} {
        if {$check_power} {
            error $ohm
        }
        set ohm ""
    }
    dict set result break $ohm
    return $result
}

# Fail on a predicted power that is not positive or that exceeds the
# specification's limit in mW, naming the worst corner.
proc ossa::lna::check_powers {powers limit} {
    if {![string is double -strict $limit] || $limit <= 0.0} {
        error "lna: a power limit of '$limit' mW is not a positive number"
    }
    if {[dict size $powers] == 0} {
        error "lna: no predicted power to check"
    }
    set least ""
    set most ""
    dict for {corner watt} $powers {
        if {![string is double -strict $watt]} {
            error "lna: the predicted power '$watt' at $corner is not a number"
        }
        if {$least eq "" || $watt < [dict get $powers $least]} {
            set least $corner
        }
        if {$most eq "" || $watt > [dict get $powers $most]} {
            set most $corner
        }
    }
    set low [expr {[dict get $powers $least] * 1e3}]
    set high [expr {[dict get $powers $most] * 1e3}]
    if {$low <= 0.0} {
        error [format "lna: the predicted power at %s is %.3f mW, which is not positive" $least $low]
    }
    if {$high > $limit} {
        error [format "lna: the predicted power at %s is %.3f mW, above the limit of %s mW" $most $high $limit]
    }
    return $high
}

# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

proc ossa::lna::sizes_text {sizes command {notes {}}} {
    set rule [string repeat = 76]
    set lines [list "# $rule" "# sizes.tcl    Device sizes of the wideband LNA" "# $rule"]
    lappend lines "# Generated by `$command` from design/lna/targets.tcl and the"
    lappend lines "# gm/ID tables. Do not edit: change the targets and run make size."
    lappend lines "# Widths and lengths are in um, w of a MOS device is its total width over"
    lappend lines "# ng fingers, and count repeats a capacitor as separate instances."
    foreach note $notes {
        lappend lines "# $note"
    }
    lappend lines "" "set sizes \{"
    set previous ""
    dict for {name device} $sizes {
        set model [dict get $device model]
        set kind [string index $name 0]
        if {$previous ne "" && $kind ne $previous} {
            lappend lines ""
        }
        set previous $kind
        switch -glob -- $model {
            sg13_* {
                set fields [format "w %6.2f  l %4.2f  ng %2d" [dict get $device w] [dict get $device l] [dict get $device ng]]
            }
            cap_cmim {
                set fields [format "w %6.1f  l %5.1f  count %d" [dict get $device w] [dict get $device l] [dict get $device count]]
            }
            default {
                set fields [format "w %6.2f  l %6.2f  b %d" [dict get $device w] [dict get $device l] [dict get $device b]]
            }
        }
        lappend lines [format "    %-5s {model %-13s %s}" $name $model $fields]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# The sizes dict of a sizes text, read as the sizes reader reads a file.
proc ossa::lna::safe_sizes {text} {
    return [ossa::sizes::safe_value $text sizes "the sizer's text"]
}

# ----------------------------------------------------------------------------
# Agreement with ngspice
# ----------------------------------------------------------------------------

namespace eval ossa::lna {
    # Largest differences between the expressions and ngspice on the sized
    # schematic at typical, at every band point.
    variable agreement {gain_db 0.5  rin_fraction 0.05  nf_db 0.25}
}

# Band frequencies of the targets, edges included.
proc ossa::lna::band_frequencies {targets} {
    lassign [dict get $targets band] low high
    set count [dict get $targets band_points]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$low + ($high - $low) * $index / double($count - 1)}]
    }
    return $result
}

# Model libraries, temperature and netlist of a deck at a corner.
proc ossa::lna::corner_lines {netlist corner} {
    set entry [ossa::kit::corner $corner]
    return [list ".lib cornerMOSlv.lib mos_[dict get $entry process]" \
        ".lib cornerRES.lib [dict get $entry res]" ".lib cornerCAP.lib [dict get $entry cap]" \
        ".temp [dict get $entry temp]" ".include [file normalize $netlist]"]
}

# Deck of the sized schematic between the ports of the targets, with the
# least DC block of the targets, for S-parameters and noise at the band
# points.
proc ossa::lna::deck {netlist targets corner} {
    set port [format %.12g [dict get $targets port_ohm]]
    set block [lindex [dict get $targets dc_block_range] 0]
    set frequencies [band_frequencies $targets]
    set count [llength $frequencies]
    set lines [list "* LNA schematic against the expressions, $corner" {*}[corner_lines $netlist $corner]]
    lappend lines ""
    lappend lines "xdut in out vdd vdd 0 lna"
    lappend lines "vvdd vdd 0 [dict get $targets supply]"
    lappend lines "v1 p1 0 dc 0 ac 1 portnum 1 z0 $port"
    lappend lines "v2 out 0 dc 0 ac 1 portnum 2 z0 $port"
    lappend lines "cblock p1 in $block"
    lappend lines ""
    lappend lines ".control"
    lappend lines "sp lin $count [lindex $frequencies 0] [lindex $frequencies end]"
    lappend lines "let gain = db(s_2_1)"
    lappend lines "let rin = real($port * (1 + s_1_1) / (1 - s_1_1))"
    lappend lines "let zin = $port * (1 + s_1_1) / (1 - s_1_1) + j(1 / (2 * pi * frequency * $block))"
    lappend lines "let cin = real(imag(1 / zin) / (2 * pi * frequency))"
    lappend lines "noise v(out) v1 lin $count [lindex $frequencies 0] [lindex $frequencies end]"
    lappend lines "setplot noise1"
    lappend lines "let nf = 10 * log10(1 + inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * $port))"
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "let gain_$index = sp1.gain\[$index\]"
        lappend lines "let rin_$index = sp1.rin\[$index\]"
        lappend lines "let cin_$index = sp1.cin\[$index\]"
        lappend lines "let nf_$index = nf\[$index\]"
        lappend names gain_$index rin_$index cin_$index nf_$index
    }
    lappend lines "echo \"$::ossa::ngspice::begin_marker\""
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines "echo \"$::ossa::ngspice::end_marker\""
    lappend lines ".endc"
    lappend lines ".end"
    return [dict create text [join $lines \n] names $names]
}

# Gain, input resistance, input capacitance and NF at each band point, from
# ngspice on the netlist and from the expressions on the schematic view,
# side by side.
proc ossa::lna::compare {sizes targets netlist folder {corner ""}} {
    variable agreement
    if {$corner eq ""} {
        set corner [dict get $targets sizing_corner]
    }
    set deck [deck $netlist $targets $corner]
    set values [ossa::ngspice::run $folder lna_agreement [dict get $deck text] [dict get $deck names] -seed 1]
    set point [operating_point $sizes $targets $corner]
    set design [design $sizes $targets $point schematic]

    set rows {}
    set index 0
    foreach frequency [band_frequencies $targets] {
        set model [network $design $frequency]
        set row [dict create frequency $frequency \
            gain_db [decibels [dict get $model s21]] gain_db_ngspice [dict get $values gain_$index] \
            rin [lindex [dict get $model zin] 0] rin_ngspice [dict get $values rin_$index] \
            cin [input_capacitance $design $frequency] cin_ngspice [dict get $values cin_$index] \
            nf_db [dict get $model nf] nf_db_ngspice [dict get $values nf_$index]]
        dict set row misses [agreement_misses $row]
        lappend rows $row
        incr index
    }
    return $rows
}

# Supply power of the sized schematic at a corner from an ngspice
# operating point, beside the model's, both in W.
proc ossa::lna::compare_power {sizes targets netlist folder corner} {
    set supply [dict get $targets supply]
    set lines [list "* LNA schematic power against the model, $corner" {*}[corner_lines $netlist $corner]]
    lappend lines ""
    lappend lines "xdut in out vdd vdd 0 lna"
    lappend lines "vvdd vdd 0 $supply"
    lappend lines "rsource in 0 1g"
    lappend lines "rload out 0 [format %.12g [dict get $targets port_ohm]]"
    lappend lines ""
    lappend lines ".control"
    lappend lines "op"
    lappend lines "let power = -$supply * i(vvdd)"
    lappend lines "echo \"$::ossa::ngspice::begin_marker\""
    lappend lines "print power"
    lappend lines "echo \"$::ossa::ngspice::end_marker\""
    lappend lines ".endc"
    lappend lines ".end"
    set values [ossa::ngspice::run $folder lna_power [join $lines \n] {power} -seed 1]
    set point [operating_point $sizes $targets $corner]
    return [dict create power [dict get $point power] power_ngspice [dict get $values power]]
}

# Figures of one row outside the agreement tolerances.
proc ossa::lna::agreement_misses {row} {
    variable agreement
    set misses {}
    if {abs([dict get $row gain_db] - [dict get $row gain_db_ngspice]) > [dict get $agreement gain_db]} {
        lappend misses gain
    }
    if {abs([dict get $row rin] - [dict get $row rin_ngspice]) > [dict get $agreement rin_fraction] * abs([dict get $row rin_ngspice])} {
        lappend misses rin
    }
    if {abs([dict get $row nf_db] - [dict get $row nf_db_ngspice]) > [dict get $agreement nf_db]} {
        lappend misses nf
    }
    return $misses
}

# ----------------------------------------------------------------------------
# Direct operating points
# ----------------------------------------------------------------------------

# Each sized device alone at the bias that the tables gave it, in one
# ngspice run, for its drain current and its two overlap capacitances.
proc ossa::lna::direct {sizes bias corner folder} {
    set entry [ossa::kit::corner $corner]
    set models {}
    dict for {name point} $bias {
        lappend models [dict get $sizes $name model]
    }
    set lines [list "* sized devices at their table bias, $corner"]
    lappend lines [ossa::kit::library_lines $corner [lsort -unique $models]]
    lappend lines ".temp [dict get $entry temp]"
    set names {}
    set prints {}
    dict for {name point} $bias {
        set device [dict get $sizes $name]
        set model [dict get $device model]
        set sign [expr {[string match *pmos $model] ? -1 : 1}]
        set node [string tolower $name]
        lappend lines [format "vg_%s g_%s 0 %.6f" $node $node [expr {$sign * [dict get $point vgs]}]]
        lappend lines [format "vd_%s d_%s 0 %.6f" $node $node [expr {$sign * [dict get $point vds]}]]
        lappend lines [format "x%s d_%s g_%s 0 0 %s w=%su l=%su ng=%s" $node $node $node $model \
            [dict get $device w] [dict get $device l] [dict get $device ng]]
        set inner [ossa::kit::inner x$node $model]
        lappend prints "let id_$node = abs(i(vd_$node))" \
            "let overlap_$node = $inner\[cgsol\] + $inner\[cgdol\]"
        lappend names id_$node overlap_$node
    }
    lappend lines ".control" "op" {*}$prints "echo \"$::ossa::ngspice::begin_marker\""
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines "echo \"$::ossa::ngspice::end_marker\"" ".endc" ".end"
    set values [ossa::ngspice::run $folder direct [join $lines \n] $names -seed 1]
    set result {}
    dict for {name point} $bias {
        set node [string tolower $name]
        dict set result $name [dict create id [dict get $values id_$node] overlap [dict get $values overlap_$node]]
    }
    return $result
}
