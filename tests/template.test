package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]
set run_root [file join $root build tests template]
file delete -force $run_root

# Draws tc_cell with one case's settings and returns "exit N" and the
# case's own message, if any.
proc draw {case} {
    global magic run_root env
    set build [file join $run_root $case]
    file mkdir $build
    set env(RH_TEST_BUILD) $build
    set env(RH_TEST_CASE) $case
    set status [catch {
        exec {*}$magic tests/cases/template/run_case.tcl < /dev/null 2>@1
    } output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "magic did not finish: $output"
        }
        set code [lindex $errorcode 2]
    }
    set message [lsearch -inline -regexp [split $output \n] {^case }]
    if {$code == 0 && ![file size [file join $build gds tc_cell.gds]]} {
        return "exit 0 without a GDS"
    }
    return [string trim "exit $code $message"]
}

proc make_cell {cell} {
    global magic env
    if {$cell eq ""} {
        unset -nocomplain env(RH_CELL)
    } else {
        set env(RH_CELL) $cell
    }
    set status [catch {
        exec {*}$magic layout/make_cell.tcl < /dev/null 2>@1
    } output options]
    unset -nocomplain env(RH_CELL)
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return "exit $code [lsearch -inline -regexp [split $output \n] {^make_cell}]"
}

tcltest::test template.on_grid {a pin on the grid builds} -body {
    draw on_grid
} -result "exit 0"

# The NWell must keep the kit's profile, or a kit cell narrower than NW.b
# between two rh cells leaves a notch in the row's well.
tcltest::test template.nwell_profile {the NWell has the profile of the kit's sg13g2_fill_1} -body {
    global run_root env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    set drawn [exec $python tests/cases/template/nwell_profile.py [file join $run_root on_grid gds tc_cell.gds] tc_cell]
    set kit_profile [exec $python tests/cases/template/nwell_profile.py $kit sg13g2_fill_1]
    expr {$drawn eq $kit_profile ? "equal" : "tc_cell $drawn against sg13g2_fill_1 $kit_profile"}
} -result equal

# Every Via1 cut of a cell's layout stands among its LEF's obstructions, so
# that the router keeps V1.b from it (the first block's routing). The LEF
# lists the box that the template paints, and Magic writes the cut inside it
# (0.19 um in a 0.20 um box), so each cut must lie in a listed box of the
# same centre, one box a cut.
proc lef_via1 {path} {
    set boxes [list]
    set layer ""
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*LAYER (\S+) ;} $line -> layer]} {
            continue
        }
        if {[regexp {^\s*(PIN|OBS|END)\M} $line]} {
            set layer ""
        }
        if {$layer eq "Via1" && [regexp {^\s*RECT (\S+) (\S+) (\S+) (\S+) ;} $line -> x1 y1 x2 y2]} {
            lappend boxes [format "%.3f %.3f %.3f %.3f" $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    return [lsort $boxes]
}

foreach cell [lsort [glob -nocomplain -tails -directory cells rh_*]] {
    tcltest::test template.via1_obstructions_$cell "every Via1 of $cell is a Via1 obstruction of its LEF" -body {
        set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
        set drawn [split [string trim [exec $python tests/cases/template/via1_shapes.py build/gds/$cell.gds $cell]] \n]
        set listed [lef_via1 views/lef/$cell.lef]
        set unmatched [list]
        foreach cut $drawn {
            lassign $cut x1 y1 x2 y2
            set found 0
            foreach box $listed {
                lassign $box bx1 by1 bx2 by2
                if {$bx1 <= $x1 && $by1 <= $y1 && $bx2 >= $x2 && $by2 >= $y2
                    && abs(($bx1 + $bx2) - ($x1 + $x2)) < 0.002 && abs(($by1 + $by2) - ($y1 + $y2)) < 0.002} {
                    incr found
                }
            }
            if {$found != 1} {
                lappend unmatched $cut
            }
        }
        if {[llength $unmatched] == 0 && [llength $drawn] == [llength $listed]} {
            list covered [llength $drawn]
        } else {
            list cuts [llength $drawn] boxes [llength $listed] unmatched $unmatched
        }
    } -match regexp -result {^covered \d+$}
}

tcltest::test template.off_grid {a pin 0.005 um off the grid fails} -body {
    draw off_grid
} -result "exit 1 case off_grid: tc_cell: pin A at x 0.485 is off the 0.48 um grid"

tcltest::test template.nmos_at_limit {NMOS Activ up to the template's top builds} -body {
    draw nmos_at_limit
} -result "exit 0"

tcltest::test template.nmos_over {NMOS Activ 0.005 um above the template's top fails} -body {
    draw nmos_over
} -result "exit 1 case nmos_over: tc_cell: NMOS Activ of width 0.655 reaches y 1.135, above the template's 1.130"

tcltest::test template.pmos_at_limit {PMOS Activ down to the template's bottom builds} -body {
    draw pmos_at_limit
} -result "exit 0"

tcltest::test template.pmos_over {PMOS Activ 0.005 um below the template's bottom fails} -body {
    draw pmos_over
} -result "exit 1 case pmos_over: tc_cell: PMOS Activ of width 1.245 reaches down to y 2.055, below the template's 2.060"

tcltest::test template.contact_at_enclosure {a contact exactly Cnt.c inside its Activ builds} -body {
    draw contact_at_enclosure
} -result "exit 0"

tcltest::test template.contact_short_enclosure {a contact 0.005 um short of Cnt.c fails} -body {
    draw contact_short_enclosure
} -result "exit 1 case contact_short_enclosure: tc_cell: NMOS contact at x 0.370 to 0.530, y 0.550 to 0.915 lies 0.065 um inside its Activ, less than Cnt.c's 0.07"

tcltest::test template.contact_outside {a contact past its Activ's edge fails} -body {
    draw contact_outside
} -result "exit 1 case contact_outside: tc_cell: PMOS contact at x 0.370 to 0.530, y 2.290 to 3.230 reaches 0.010 um outside its Activ"

tcltest::test template.band_at_limit {a band rule of exactly the kit's 0.30 um builds} -body {
    draw band_at_limit
} -result "exit 0"

tcltest::test template.band_vss_over {a substrate band rule 0.005 um above the kit's profile fails} -body {
    draw band_vss_over
} -match glob -result "exit 1 case band_vss_over: */hardening.tcl: rule RH.TAP.1 asks for a band at least 0.305 um high; the kit's band profile is 0.300 um"

tcltest::test template.band_vdd_over {a well band rule 0.005 um above the kit's profile fails} -body {
    draw band_vdd_over
} -match glob -result "exit 1 case band_vdd_over: */hardening.tcl: rule RH.TAP.2 asks for a band at least 0.305 um high; the kit's band profile is 0.300 um"

tcltest::test template.wrong_port {a layout port that the schematic lacks fails} -body {
    draw wrong_port
} -match glob -result "exit 1 case wrong_port: tc_cell: layout ports {B VDD VSS Y} differ from schematic ports {A VDD VSS Y}"

tcltest::test template.metal2_site_wide {Metal2 exactly one site wide and less tall builds} -body {
    draw metal2_site_wide
} -result "exit 0"

tcltest::test template.metal2_past_site {Metal2 0.005 um wider than one site and less tall fails} -body {
    draw metal2_past_site
} -result "exit 1 case metal2_past_site: tc_cell: Metal2 at x 0.300 to 0.785, y 2.500 to 2.700 runs horizontally, 0.485 um wide and 0.200 um high; Metal2 wider than one site (0.48) must be at least as tall as it is wide"

tcltest::test template.metal2_nothing_written {a cell that fails the Metal2 check leaves no views} -body {
    global run_root
    draw metal2_past_site
    glob -nocomplain -tails -directory [file join $run_root metal2_past_site] gds mag lef
} -result ""

tcltest::test template.metal2_square {Metal2 0.60 um wide and as tall builds} -body {
    draw metal2_square
} -result "exit 0"

tcltest::test template.metal2_wider_than_tall {Metal2 0.60 um wide and 0.595 um tall fails} -body {
    draw metal2_wider_than_tall
} -result "exit 1 case metal2_wider_than_tall: tc_cell: Metal2 at x 0.300 to 0.900, y 2.405 to 3.000 runs horizontally, 0.600 um wide and 0.595 um high; Metal2 wider than one site (0.48) must be at least as tall as it is wide"

tcltest::test template.metal2_in_pieces {a run drawn as two abutting boxes is measured whole and fails} -body {
    draw metal2_in_pieces
} -result "exit 1 case metal2_in_pieces: tc_cell: Metal2 at x 0.300 to 0.800, y 2.500 to 2.700 runs horizontally, 0.500 um wide and 0.200 um high; Metal2 wider than one site (0.48) must be at least as tall as it is wide"

tcltest::test template.metal2_reversed {a run drawn from its upper right corner fails alike} -body {
    draw metal2_reversed
} -result "exit 1 case metal2_reversed: tc_cell: Metal2 at x 0.300 to 0.785, y 2.500 to 2.700 runs horizontally, 0.485 um wide and 0.200 um high; Metal2 wider than one site (0.48) must be at least as tall as it is wide"

tcltest::test template.metal2_garbled {a Metal2 corner that is not a number fails} -body {
    draw metal2_garbled
} -result "exit 1 case metal2_garbled: tc_cell: metal2 box {0.30 2.50 abc 2.70} is not four numbers"

tcltest::test template.pin_clear_x {Metal2 beside a pin exactly 0.26 um from its landing builds} -body {
    draw pin_clear_x
} -result "exit 0"

tcltest::test template.pin_inside_x {Metal2 beside a pin 0.255 um from its landing fails} -body {
    draw pin_inside_x
} -result "exit 1 case pin_inside_x: tc_cell: Metal2 at x 0.880 to 1.080, y 1.400 to 1.800 lies 0.255 um from the Via1 landing of pin A, less than M2.b's 0.21 plus M2.c1's 0.05"

tcltest::test template.pin_clear_y {Metal2 above a pin exactly 0.26 um from its landing builds} -body {
    draw pin_clear_y
} -result "exit 0"

tcltest::test template.pin_inside_y {Metal2 above a pin 0.255 um from its landing fails} -body {
    draw pin_inside_y
} -result "exit 1 case pin_inside_y: tc_cell: Metal2 at x 0.380 to 0.580, y 1.960 to 2.560 lies 0.255 um from the Via1 landing of pin A, less than M2.b's 0.21 plus M2.c1's 0.05"

tcltest::test template.pin_inside_before {the same Metal2 drawn before the pins fails alike} -body {
    draw pin_inside_before
} -result "exit 1 case pin_inside_before: tc_cell: Metal2 at x 0.380 to 0.580, y 1.960 to 2.560 lies 0.255 um from the Via1 landing of pin A, less than M2.b's 0.21 plus M2.c1's 0.05"

tcltest::test template.pin_clear_diagonal {Metal2 0.19 um off a pin's landing in x and in y (0.269 um) builds} -body {
    draw pin_clear_diagonal
} -result "exit 0"

tcltest::test template.pin_inside_diagonal {Metal2 0.18 um off a pin's landing in x and in y (0.255 um) fails} -body {
    draw pin_inside_diagonal
} -result "exit 1 case pin_inside_diagonal: tc_cell: Metal2 at x 0.805 to 1.005, y 1.885 to 2.285 lies 0.255 um from the Via1 landing of pin A, less than M2.b's 0.21 plus M2.c1's 0.05"

tcltest::test template.pin_on_landing {Metal2 over a pin's landing fails} -body {
    draw pin_on_landing
} -result "exit 1 case pin_on_landing: tc_cell: Metal2 at x 0.380 to 0.580, y 1.600 to 2.200 reaches the Via1 landing of pin A"

tcltest::test template.pin_via_inside {the Metal2 pad of a Via1 0.255 um from a pin's landing fails} -body {
    draw pin_via_inside
} -result "exit 1 case pin_via_inside: tc_cell: Metal2 at x 0.375 to 0.585, y 1.960 to 2.250 lies 0.255 um from the Via1 landing of pin A, less than M2.b's 0.21 plus M2.c1's 0.05"

tcltest::test template.no_cell {make_cell without a cell fails} -body {
    make_cell ""
} -result "exit 1 make_cell: RH_CELL is not set"

tcltest::test template.no_generator {make_cell for a cell with no generator fails} -body {
    make_cell rh_missing_1
} -result "exit 1 make_cell: rh_missing_1: no generator cells/rh_missing_1/rh_missing_1.tcl"

tcltest::cleanupTests
