package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set built_gds build/gds/rh_inv_1.gds
set cases tests/cases/klvs
set run_root build/tests/klvs
file delete -force $run_root

# Runs the gate in its own folder under build/tests/klvs and returns
# "exit N" and what it printed.
proc klvs {name args} {
    global run_root
    set status [catch {
        exec [info nameofexecutable] lvs/klvs.tcl \
            -rundir [file join $run_root $name] {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "klvs.tcl did not finish: $output"
        }
        set code [lindex $errorcode 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return "exit $code\n$output"
}

# A missing GDS fails the cases that need it rather than skipping them.
proc need_built_gds {} {
    global built_gds
    if {![file isfile $built_gds]} {
        error "$built_gds is missing; run make cells first"
    }
}

tcltest::test klvs.own_cdl_matches {rh_inv_1 as built matches its own CDL} -body {
    need_built_gds
    klvs own_cdl rh_inv_1
} -result "exit 0\nklvs rh_inv_1: match\nklvs: 1 passed, 0 failed"

tcltest::test klvs.wrong_width_fails {an NMOS 0.50u wide against 0.65u drawn fails} -body {
    need_built_gds
    klvs wrong_width -cdl $cases/rh_inv_1_wrong_width.cdl rh_inv_1
} -match regexp -result {^exit 1
klvs rh_inv_1: FAIL \(netlists do not match; see \S+/wrong_width/rh_inv_1/rh_inv_1\.log\)
klvs: 0 passed, 1 failed$}

tcltest::test klvs.missing_gds_fails {a missing GDS fails and names the file} -body {
    klvs missing_gds -gds $run_root/missing_gds/no_such_rh_inv_1.gds rh_inv_1
} -match regexp -result {^exit 1
klvs rh_inv_1: FAIL \(GDS \S+/missing_gds/no_such_rh_inv_1\.gds is missing\)
klvs: 0 passed, 1 failed$}

tcltest::test klvs.missing_cdl_fails {a missing CDL fails and names the file} -body {
    need_built_gds
    klvs missing_cdl -cdl $run_root/missing_cdl/no_such_rh_inv_1.cdl rh_inv_1
} -match regexp -result {^exit 1
klvs rh_inv_1: FAIL \(CDL \S+/missing_cdl/no_such_rh_inv_1\.cdl is missing\)
klvs: 0 passed, 1 failed$}

tcltest::test klvs.garbled_cdl_fails {a truncated CDL with a broken M line fails} -body {
    need_built_gds
    klvs garbled -cdl $cases/rh_inv_1_garbled.cdl rh_inv_1
} -match regexp -result {^exit 1
klvs rh_inv_1: FAIL \([^\n]+\)
klvs: 0 passed, 1 failed$}

tcltest::test klvs.swapped_pin_fails {A and Y exchanged on the NMOS fails} -body {
    need_built_gds
    klvs swapped_pin -cdl $cases/rh_inv_1_swapped_pin.cdl rh_inv_1
} -match regexp -result {^exit 1
klvs rh_inv_1: FAIL \(netlists do not match; see \S+/swapped_pin/rh_inv_1/rh_inv_1\.log\)
klvs: 0 passed, 1 failed$}

tcltest::test klvs.no_cell_fails {no cell named gives the usage and fails} -body {
    klvs no_cell
} -match regexp -result {^exit 1
klvs: no cell named
usage: }

tcltest::cleanupTests
