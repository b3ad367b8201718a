#!/usr/bin/env tclsh
# ============================================================================
# cases.tcl    Writes the LNA targets and limits cases
# ============================================================================
# Run from the project root after a change of the targets or the limits:
#   tclsh tests/cases/lna/cases.tcl ?FOLDER?
# Each case is design/lna/targets.tcl or signoff/lna.limits.toml with its
# banner line and one change. tests/lna.test checks that they are current.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The case text: the source with its banner renamed and one replacement,
# which must occur in the source exactly once, or at every place for a
# case whose old text starts with "every ".
proc case_text {source banner case title old new} {
    set text [string map [list $banner [format "# %s    %s" $case $title]] $source]
    if {[string match "every *" $old]} {
        set old [string range $old 6 end]
        if {[string first $old $text] < 0} {
            error "cases: '$old' does not occur in the source of $case"
        }
        return [string map [list $old $new] $text]
    }
    set first [string first $old $source]
    if {$first < 0 || $first != [string last $old $source]} {
        error "cases: '$old' does not occur exactly once in the source of $case"
    }
    set at [string first $old $text]
    return "[string range $text 0 $at-1]$new[string range $text [expr {$at + [string length $old]}] end]"
}

proc write_case {folder case text} {
    set channel [open [file join $folder $case] w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

set targets [read_text [file join $root design lna targets.tcl]]
set targets_banner "# targets.tcl    Sizing targets of the wideband LNA"
set limits [read_text [file join $root signoff lna.limits.toml]]
set limits_banner "# lna.limits.toml    Specification of the wideband LNA"
set nf_entry "\n\[\[spec\]\]\nname    = \"nf\"\nfigure  = \"rf.nf_max_db\"\nmax     = 5.88\n"

set cases [list \
    targets_none.tcl           "Targets case that sets no targets" \
        targets "every targets " "goals " \
    targets_not_dictionary.tcl "Targets case whose targets are no dictionary" \
        targets "set targets {}\n" "set targets {supply 1.2 sizing_corner}\nreturn\n" \
    targets_missing_key.tcl    "Targets case without the board's DC block" \
        targets "dict set targets dc_block_range  {25e-12 100e-12}\n" "" \
    targets_unknown_key.tcl    "Targets case with a key the sizer does not know" \
        targets "dict set targets supply          1.2\n" "dict set targets supply          1.2\ndict set targets temperature     27\n" \
    targets_garbled.tcl        "Targets case with a supply that is no number" \
        targets "dict set targets supply          1.2\n" "dict set targets supply          1.2V\n" \
    targets_zero.tcl           "Targets case with a divider of zero" \
        targets "dict set targets divider         8.0\n" "dict set targets divider         0.0\n" \
    targets_negative.tcl       "Targets case with a negative stage-1 current" \
        targets "{current 3.95e-3  pmos_gm_id 5.5}" "{current -3.95e-3 pmos_gm_id 5.5}" \
    targets_garbled_band.tcl   "Targets case with a band edge that is no number" \
        targets "{0.7e9 4.6e9}" "{0.7e9 4.6GHz}" \
    limits_no_nf.toml          "Limits case without the nf entry" \
        limits $nf_entry "" \
    limits_garbled.toml        "Limits case with an NF limit that is no number" \
        limits "max     = 5.88\n" "max     = 5.8.8\n" \
    limits_looser_nf.toml      "Limits case with an NF limit looser than the locked one" \
        limits "max     = 5.88\n" "max     = 5.89\n"]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $here}]
file mkdir $folder
foreach {case title source old new} $cases {
    set text [case_text [set $source] [set ${source}_banner] $case $title $old $new]
    write_case $folder $case $text
}
