# Run by Magic in batch mode for the hardening deck's tests: draws tc_CASE,
# an inverter in the row template with one case's changes, and writes its
# GDS to RH_TEST_BUILD. Shapes are painted directly, because a case lies
# past limits that the template itself refuses.

set case $env(RH_TEST_CASE)
if {[catch {
    namespace eval rh {}
    set ::rh::build $env(RH_TEST_BUILD)
    source [file join [file dirname [info script]] .. .. .. layout template.tcl]

    # settings every case shares unless it sets its own
    set band_vss {-0.15 0.15}
    set band_vdd {3.63 3.93}
    set gap_vss {}
    set gap_vdd {}
    set no_contact_site ""
    set nmos_top 1.13
    set pmos_bottom 2.06
    set nwell_edge 1.75
    set endcap 0.18
    set gate_bend 0
    set outputs {}
    source [file join [file dirname [info script]] $case.tcl]

    rh::begin tc_$case 10
    set width [expr {10 * $rh::site}]

    # bands and their contacts, as the case draws them
    rh::paint_box metal1 0 -0.22 $width 0.22
    box 0um -0.3um [rh::um $width] 0.3um
    erase psd
    erase psc
    box 0um 3.48um [rh::um $width] 4.08um
    erase nsd
    erase nsc
    rh::paint_box psd 0 [lindex $band_vss 0] $width [lindex $band_vss 1]
    rh::paint_box nsd 0 [lindex $band_vdd 0] $width [lindex $band_vdd 1]
    foreach {type gap} [list psd $gap_vss nsd $gap_vdd] {
        if {$gap ne ""} {
            box [rh::um [lindex $gap 0]] -0.3um [rh::um [lindex $gap 1]] 4.08um
            erase $type
        }
    }
    for {set site 0} {$site < 10} {incr site} {
        set x [expr {($site + 0.5) * $rh::site}]
        if {$site ne $no_contact_site} {
            rh::paint_box psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
        }
        rh::paint_box nsc [expr {$x - 0.08}] 3.70 [expr {$x + 0.08}] 3.86
    }

    # well edge
    if {$nwell_edge > 1.75} {
        box -0.3um 1.70um [rh::um [expr {$width + 0.3}]] [rh::um $nwell_edge]
        erase nwell
    } elseif {$nwell_edge < 1.75} {
        rh::paint_box nwell -0.24 $nwell_edge [expr {$width + 0.24}] 1.75
    }

    # inverter
    rh::paint_box ndiff 0.30 0.48 1.11 $nmos_top
    rh::paint_box pdiff 0.30 $pmos_bottom 1.11 3.30
    if {$gate_bend} {
        rh::poly 0.705 [expr {0.48 - $endcap}] 0.80
        rh::poly 0.755 0.80 [expr {3.30 + $endcap}]
    } else {
        rh::poly 0.705 [expr {0.48 - $endcap}] [expr {3.30 + $endcap}]
    }
    foreach x {0.45 0.96} {
        rh::paint_box ndc [expr {$x - 0.08}] 0.55 [expr {$x + 0.08}] 1.01
        rh::paint_box pdc [expr {$x - 0.08}] 2.70 [expr {$x + 0.08}] 3.23
        rh::paint_box metal1 [expr {$x - 0.08}] 0.50 [expr {$x + 0.08}] 1.06
        rh::paint_box metal1 [expr {$x - 0.08}] 2.65 [expr {$x + 0.08}] 3.28
    }

    # two output diffusions, each with a contact and a labelled Metal1
    if {$outputs ne ""} {
        lassign $outputs first second space
        set x 1.50
        foreach name [list $first $second] {
            rh::paint_box ndiff $x 0.48 [expr {$x + 0.40}] 0.88
            rh::paint_box ndc [expr {$x + 0.12}] 0.55 [expr {$x + 0.28}] 0.81
            rh::paint_box metal1 [expr {$x + 0.12}] 0.50 [expr {$x + 0.28}] 0.86
            box [rh::um [expr {$x + 0.12}]] 0.50um [rh::um [expr {$x + 0.28}]] 0.86um
            label $name c metal1
            set x [expr {$x + 0.40 + $space}]
        }
    }

    file mkdir $::rh::build
    gds write [file join $::rh::build tc_$case.gds]
} message]} {
    puts stderr "case $case: $message"
    exit 1
}
exit 0
