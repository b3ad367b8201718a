# ============================================================================
# picture.tcl    SVG export of a schematic with all its texts
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing box with texts
# ----------------------------------------------------------------------------

# xschem without X leaves the schematic's own texts out of its drawing box
# and cuts them off, and it underestimates the width of code text. The box
# therefore takes each one-line text at 0.6 of its font size a character.
proc picture_box {schematic} {
    lassign [xschem get bbox] x1 y1 x2 y2

    set file [open $schematic r]
    set records [regexp -all -inline -line {^T \{(.*)\} (\S+) (\S+) (\S+) \S+ (\S+) (\S+) } [read $file]]
    close $file

    foreach {record text x y rotation xscale yscale} $records {
        set width  [expr {31.2 * $xscale * [string length $text]}]
        set height [expr {60.0 * $yscale}]
        if {$rotation != 0} {
            set width [set height [expr {2 * max($width, $height)}]]
            set x [expr {$x - $width / 2}]
            set y [expr {$y - $height / 2}]
        }
        set x1 [expr {min($x1, $x)}]
        set y1 [expr {min($y1, $y)}]
        set x2 [expr {max($x2, $x + $width)}]
        set y2 [expr {max($y2, $y + $height)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ----------------------------------------------------------------------------
# Export
# ----------------------------------------------------------------------------

# The box is widened by 6 % on each side, and the picture has the given
# width and the height of the box at that scale.
proc picture_export {schematic output width} {
    lassign [picture_box $schematic] x1 y1 x2 y2
    set dx [expr {0.06 * ($x2 - $x1)}]
    set dy [expr {0.06 * ($y2 - $y1)}]
    set height [expr {round($width * ($y2 - $y1 + 2 * $dy) / ($x2 - $x1 + 2 * $dx))}]
    xschem print svg $output $width $height \
        [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}
