package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set cases tests/cases/spacing
set run_root [file join $root build tests spacing]
file delete -force $run_root
file mkdir $run_root

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Draws tc_CASE with Magic and returns the path of its GDS.
proc draw {case} {
    global magic run_root env cases
    set env(RH_TEST_BUILD) $run_root
    set env(RH_TEST_CASE) $case
    if {[catch {exec {*}$magic $cases/draw.tcl < /dev/null 2>@1} output]} {
        error "Magic did not draw $case: $output"
    }
    set gds [file join $run_root tc_$case.gds]
    if {![file isfile $gds] || [file size $gds] == 0} {
        error "Magic wrote no GDS for $case: $output"
    }
    return $gds
}

# the GDS of a case, drawn once
proc drawn {case} {
    global run_root
    set gds [file join $run_root tc_$case.gds]
    if {![file isfile $gds]} {
        draw $case
    }
    return $gds
}

# Runs the bench and returns its exit code, what it printed and its message.
proc spacing {gds args} {
    global python run_root
    set errors [file join $run_root stderr.txt]
    set status [catch {
        exec $python benches/spacing/spacing.py $gds {*}$args 2> $errors
    } output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "spacing.py did not finish: $output"
        }
        set code [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code $output [string trim [read_text $errors]]]
}

# the lines of one case's cell, which must exit 0 with no message
proc measured {case} {
    lassign [spacing [draw $case] tc_$case] code output message
    if {$code != 0 || $message ne ""} {
        error "exit $code: $message"
    }
    return $output
}

# one net's line
proc net_line {output net} {
    return [lsearch -inline -regexp [split $output \n] "^\\S+ [string map {. \\.} $net] "]
}

# known geometry

tcltest::test spacing.gap_050 {two islands 0.50 um apart give exactly 0.500} -body {
    measured gap_050
} -result "tc_gap_050 P 0.500 Q -\ntc_gap_050 Q 0.500 P -"

tcltest::test spacing.gap_0505 {two islands 0.505 um apart give 0.505, not 0.50} -body {
    measured gap_0505
} -result "tc_gap_0505 P 0.505 Q -\ntc_gap_0505 Q 0.505 P -"

# P and Q lie one gate length apart in one island; P's figure is R in the
# next island, 0.60 um past Q and 1.07 um past P's own diffusion.
tcltest::test spacing.gate {nets across a gate are gate neighbours, never the least distance} -body {
    measured gate
} -result [join {
    {tc_gate G nodiffusion - -}
    {tc_gate P 1.070 R Q}
    {tc_gate Q 0.600 R P}
    {tc_gate R 0.600 Q -}
} \n]

tcltest::test spacing.series {an uncontacted series node named on Activ is measured, and unlabelled gates are listed} -body {
    measured series
} -result [join {
    {tc_series M 0.970 R P,Q}
    {tc_series P 1.360 R M}
    {tc_series Q 0.500 R M}
    {tc_series R 0.500 Q -}
    {tc_series unlabelled@0.705,0.805 nodiffusion - -}
    {tc_series unlabelled@1.095,0.805 nodiffusion - -}
} \n]

tcltest::test spacing.near_first {the least of 0.55, 0.70 and 0.90 um with the nearest drawn first and leftmost} -body {
    net_line [measured near_first] P
} -result {tc_near_first P 0.550 NEAR -}

tcltest::test spacing.near_last {the least of the three with the nearest drawn last and rightmost} -body {
    net_line [measured near_last] P
} -result {tc_near_last P 0.550 NEAR -}

tcltest::test spacing.unlabelled {a net without a label is named by its place} -body {
    measured unlabelled
} -result "tc_unlabelled P 0.500 unlabelled@1.750,0.850 -\ntc_unlabelled unlabelled@1.750,0.850 0.500 P -"

tcltest::test spacing.lone_net {a net with no other island's signal net prints none} -body {
    lassign [spacing $kit sg13g2_inv_1] code output message
    list $code [net_line $output Y] $message
} -result {0 {sg13g2_inv_1 Y none - -} {}}

tcltest::test spacing.kit_lines {every line of the kit's sg13g2_xor2_1 is well formed and no rail is listed} -body {
    lassign [spacing $kit sg13g2_xor2_1] code output message
    set bad [list]
    set number {[0-9]+\.[0-9]{3}}
    set name {[A-Za-z0-9_]+|unlabelled@-?[0-9]+\.[0-9]{3},-?[0-9]+\.[0-9]{3}}
    set names "(?:$name)(?:,(?:$name))*"
    foreach line [split $output \n] {
        if {![regexp "^sg13g2_xor2_1 (?:$name) (?:$number (?:$names)|none -|nodiffusion -) (?:$names|-)\$" $line]
                || [regexp {^\S+ (VDD|VSS) } $line]} {
            lappend bad $line
        }
    }
    list $code [expr {[llength [split $output \n]] > 3}] $bad $message
} -result {0 1 {} {}}

# hand check

# XN's NMOS diffusion starts right of the XN gate, g_xnb plus half the poly
# width; the nearest island of another signal net is that of the BI and BN
# inverters, which ends 0.15 um right of the BN drain column bn_drain (the
# generator's margin of every island). The PMOS of both lies at the same x.
tcltest::test spacing.hand_xor2 {XN of rh_xor2_1 lies as far from BN's island as the generator's coordinates give} -body {
    set gds build/gds/rh_xor2_1.gds
    if {![file isfile $gds]} {
        error "$gds is missing; run make cells first"
    }
    set generator [read_text cells/rh_xor2_1/rh_xor2_1.tcl]
    foreach name {g_xnb bn_drain} {
        if {![regexp -line "^set $name (\[0-9.\]+)\$" $generator -> value]} {
            error "cells/rh_xor2_1/rh_xor2_1.tcl sets no $name"
        }
        set $name $value
    }
    if {![regexp -line {variable poly_width ([0-9.]+)$} [read_text layout/template.tcl] -> poly_width]} {
        error "layout/template.tcl sets no poly_width"
    }
    set margin 0.15
    set expected [format %.3f [expr {($g_xnb + $poly_width / 2.0) - ($bn_drain + $margin)}]]

    lassign [spacing $gds rh_xor2_1] code output message
    set line [net_line $output XN]
    if {$code != 0 || $line eq ""} {
        error "exit $code, no XN line: $message"
    }
    list $expected [lindex $line 2]
} -result {0.680 0.680}

# bad input

tcltest::test spacing.missing_gds {a missing GDS fails} -body {
    spacing [file join $run_root nowhere.gds] tc_gap_050
} -match glob -result {1 {} {spacing: GDS */nowhere.gds is missing}}

tcltest::test spacing.missing_cell {a cell that the GDS lacks fails} -body {
    spacing [drawn gap_050] tc_nothing
} -result {1 {} {spacing: cell tc_nothing is not in the GDS}}

tcltest::test spacing.no_partial {a missing second cell prints nothing for the first} -body {
    spacing [drawn gap_050] tc_gap_050 tc_nothing
} -result {1 {} {spacing: cell tc_nothing is not in the GDS}}

tcltest::test spacing.no_labels {a cell with no labels fails} -body {
    spacing [draw no_labels] tc_no_labels
} -result {1 {} {spacing: cell tc_no_labels has no labels}}

tcltest::test spacing.tie_open {a tie band that joins no rail fails} -body {
    spacing [draw tie_open] tc_tie_open
} -result {1 {} {spacing: cell tc_tie_open: the tie band at y 0.000 belongs to unlabelled@2.880,0.000, not VDD or VSS}}

tcltest::test spacing.garbled_text {a text file in place of a GDS fails} -body {
    set path [file join $run_root garbled.gds]
    set channel [open $path w]
    puts $channel "this is not a GDS file"
    close $channel
    spacing $path tc_gap_050
} -match glob -result {1 {} {spacing: GDS */garbled.gds does not begin with a GDSII header record}}

tcltest::test spacing.garbled_cut {a GDS cut short fails} -body {
    set whole [open [drawn gap_050] rb]
    set bytes [read $whole 700]
    close $whole
    set path [file join $run_root cut.gds]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    spacing $path tc_gap_050
} -match glob -result {1 {} {spacing: GDS */cut.gds cannot be read: Unexpected end-of-file*}}

tcltest::cleanupTests
