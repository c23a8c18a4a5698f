# Run by Magic in batch mode for the spacing bench's tests: draws tc_CASE,
# the row template's bands and rails with one case's islands and gates, and
# writes its GDS to RH_TEST_BUILD.

set case $env(RH_TEST_CASE)
if {[catch {
    namespace eval rh {}
    set ::rh::build $env(RH_TEST_BUILD)
    source [file join [file dirname [info script]] .. .. .. layout template.tcl]

    # NMOS Activ with a contact, its Metal1 and a Metal1 label at (x, y)
    proc contacted {name x y} {
        rh::paint_box ndc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        rh::paint_box metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
        rh::net_label $name $x $y
    }

    # an island named on Metal1 through a contact at its centre
    proc island {name x1 y1 x2 y2} {
        rh::paint_box ndiff $x1 $y1 $x2 $y2
        contacted $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }

    # Magic writes a label on ndiff only when it is a port
    proc activ_label {name x y} {
        box [rh::um $x] [rh::um $y] [rh::um $x] [rh::um $y]
        label $name c ndiff
        port make
    }

    # an island without a contact, named on Activ at its centre
    proc activ_island {name x1 y1 x2 y2} {
        rh::paint_box ndiff $x1 $y1 $x2 $y2
        activ_label $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    }

    # a gate from y1 to y2, with a labelled poly contact above y2 when named
    proc gate {x y1 y2 {name ""}} {
        rh::poly $x $y1 $y2
        if {$name ne ""} {
            rh::polycontact $x $y2 $x
            rh::net_label $name $x $y2
        }
    }

    set rail_labels 1
    rh::begin tc_$case 12
    source [file join [file dirname [info script]] $case.tcl]
    if {$rail_labels} {
        rh::rail_pins
    }

    file mkdir $::rh::build
    gds write [file join $::rh::build tc_$case.gds]
} message]} {
    puts stderr "case $case: $message"
    exit 1
}
exit 0
