package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set magic [list magic -dnull -noconsole -rcfile \
    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]
set cases tests/cases/hardening
set run_root [file join $root build tests hardening]
file delete -force $run_root

# Runs the checker and returns "exit N" and what it printed.
proc check {name args} {
    global run_root
    set status [catch {
        exec [info nameofexecutable] rules/hardening_check.tcl \
            -rundir [file join $run_root $name report] {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "hardening_check.tcl did not finish: $output"
        }
        set code [lindex $errorcode 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

# Draws every case's layout with Magic as cell tc_CASE, checks them all in
# one run and keeps what the checker printed.
proc run_cases {cases_list} {
    global magic run_root env cases
    set build [file join $run_root layouts]
    file mkdir $build
    set env(RH_TEST_BUILD) $build
    set cells [list]
    foreach case $cases_list {
        set env(RH_TEST_CASE) $case
        if {[catch {exec {*}$magic $cases/draw.tcl < /dev/null 2>@1} output]} {
            error "Magic did not draw $case: $output"
        }
        if {![file isfile [file join $build tc_$case.gds]]} {
            error "Magic wrote no GDS for $case: $output"
        }
        lappend cells tc_$case
    }
    return [check all -layout [file join $build {{cell}.gds}] {*}$cells]
}

# the rules that fail for one case, or "none"
proc failing {case} {
    global results
    lassign $results code output
    if {![regexp {hardening: [0-9]+ passed, [0-9]+ failed} $output]} {
        error "no tally: $output"
    }
    set rules [list]
    foreach line [split $output \n] {
        if {[regexp "^hardening tc_$case: (RH\\.\\S+) FAIL" $line -> rule]} {
            lappend rules $rule
        } elseif {[regexp "^hardening tc_$case: FAIL" $line]} {
            error $line
        }
    }
    if {![regexp -line "^hardening tc_$case: RH.GAT.1" $output]} {
        error "no result for $case: $output"
    }
    if {[llength $rules] == 0} {
        return none
    }
    return [lsort -unique $rules]
}

set table {
    baseline         none      {the inverter as the template draws it passes every rule}
    tap1_height_at   none      {a substrate band of exactly 0.30 um passes}
    tap1_height_over RH.TAP.1  {a substrate band of 0.295 um fails RH.TAP.1}
    tap2_height_over RH.TAP.2  {a well band of 0.295 um fails RH.TAP.2}
    tap1_gap         RH.TAP.1  {a 0.1 um gap in the substrate band fails RH.TAP.1}
    tap2_gap         RH.TAP.2  {a 0.1 um gap in the well band fails RH.TAP.2}
    tap3_missing     RH.TAP.3  {a site with no contact in its band fails RH.TAP.3}
    tap4_nmos_at     none      {NMOS Activ exactly 1.0 um from its band passes}
    tap4_nmos_over   RH.TAP.4  {NMOS Activ 1.005 um from its band fails RH.TAP.4}
    tap4_pmos_at     none      {PMOS Activ exactly 1.6 um from its band passes}
    tap4_pmos_over   RH.TAP.4  {PMOS Activ 1.605 um from its band fails RH.TAP.4}
    nw1_at           none      {NMOS Activ exactly 0.62 um from NWell passes}
    nw1_over         RH.NW.1   {NMOS Activ 0.615 um from NWell fails RH.NW.1}
    gat1_bend        RH.GAT.1  {a gate with a bend over Activ fails RH.GAT.1}
    gat1_endcap_over RH.GAT.1  {a 0.175 um endcap fails RH.GAT.1}
    out1_at          none      {S and CO drains exactly 2.0 um apart pass}
    out1_over        RH.OUT.1  {S and CO drains 1.995 um apart fail RH.OUT.1}
    out1_inner_over  RH.OUT.1  {SN and CON drains 1.995 um apart fail RH.OUT.1}
    out1_one_stage   none      {two S-stage drains and no CO-stage net leave RH.OUT.1 out}
}
set names [list]
foreach {case expected description} $table {
    lappend names $case
}
set results [run_cases $names]
foreach {case expected description} $table {
    tcltest::test hardening.$case $description -body [list failing $case] -result $expected
}

tcltest::test hardening.not_applicable {a cell without both stages prints RH.OUT.1 as not applicable} -body {
    regexp -inline -line {^hardening tc_out1_one_stage: RH.OUT.1 .*$} [lindex $results 1]
} -result {{hardening tc_out1_one_stage: RH.OUT.1 not applicable: no CO-stage net}}

# bad input

tcltest::test hardening.missing_gds {a missing GDS fails} -body {
    check missing_gds -layout $run_root/nowhere/{cell}.gds tc_hard
} -match glob -result {1 {hardening tc_hard: FAIL (GDS */nowhere/tc_hard.gds is missing, unreadable or empty)
hardening: 0 passed, 1 failed}}

tcltest::test hardening.garbled_rules {a garbled rules file fails before any cell is checked} -body {
    check garbled_rules -rules tests/cases/rules/garbled.tcl rh_inv_1
} -match glob -result {1 {hardening: */tests/cases/rules/garbled.tcl: *
hardening: 0 passed, 1 failed}}

tcltest::test hardening.missing_rule {a rules file without a rule the deck needs fails} -body {
    check missing_rule -rules tests/cases/rules/smallest.tcl rh_inv_1
} -match glob -result {1 {hardening: */tests/cases/rules/smallest.tcl: rule RH.TAP.1 is missing
hardening: 0 passed, 1 failed}}

tcltest::test hardening.deck_without_value {the deck run without one of its values fails} -body {
    set gds build/gds/rh_inv_1.gds
    if {![file isfile $gds]} {
        error "$gds is missing; run make cells first"
    }
    set report [file join $run_root no_value.txt]
    set status [catch {
        exec klayout -b -r rules/hardening.drc -rd "jobs=$gds|rh_inv_1|$report" -rd site=0.48 2>@1
    } output]
    list $status [file exists $report] [regexp {no value for tap_vss_min_height} $output]
} -result {1 0 1}

# The narrowed-band fault, planted in a copy of the project: the kit's DRC
# (signoff's drc check) passes the cell, and make hardening names RH.TAP.1.

proc planted_copy {} {
    global run_root root
    set copy [file join $run_root narrow_tap_band]
    file delete -force $copy
    file mkdir $copy
    foreach path [split [exec git -C $root ls-files --cached --others --exclude-standard] \n] {
        if {[file isfile [file join $root $path]]} {
            file mkdir [file join $copy [file dirname $path]]
            file copy [file join $root $path] [file join $copy $path]
        }
    }
    exec patch -p1 -s -d $copy < [file join $root tests faults narrow_tap_band.patch]
    exec make -s -C $copy cells
    return $copy
}

tcltest::test hardening.fault_kit_drc {the kit's DRC passes rh_inv_1 with the narrowed band} -body {
    set copy [planted_copy]
    catch {exec sh -c "cd $copy && signoff run signoff/rh.toml --only drc 2>&1"} output
    regexp -inline -line {^\S+\s+drc\s.*$} $output
} -match glob -result {{PASS  drc *}}

tcltest::test hardening.fault_named {make hardening fails on the narrowed band and names RH.TAP.1} -body {
    set copy [file join $run_root narrow_tap_band]
    if {![file isdirectory $copy]} {
        error "the planted copy is missing"
    }
    set status [catch {exec make -s -C $copy hardening 2>@1} output]
    list $status [regexp -line {^hardening rh_inv_1: RH.TAP.1 FAIL} $output]
} -result {1 1}

tcltest::cleanupTests
