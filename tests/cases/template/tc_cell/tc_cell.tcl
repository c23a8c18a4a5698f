source [file join [file dirname [info script]] .. .. .. .. layout template.tcl]

rh::begin tc_cell 3

# Metal2 of the case that comes before the pins
foreach box $metal2_boxes_before_pins {
    rh::metal2 {*}$box
}

set n [rh::ndiff 0.30 1.11 $nmos_width]
set p [rh::pdiff 0.30 1.11 $pmos_width]
rh::gate 0.705

# source contacts span their Activ less the case's enclosure at the inner edge
lassign [rh::span $n] n_bottom n_top
lassign [rh::span $p] p_bottom p_top
rh::ncontact 0.45 $n_bottom [expr {[lindex $n 1] - $nmos_contact_enclosure}]
rh::pcontact 0.45 [expr {[lindex $p 0] + $pmos_contact_enclosure}] $p_top
rh::ncontact 0.96 $n_bottom $n_top
rh::pcontact 0.96 $p_bottom $p_top
rh::metal 0.37 0 0.53 0.60
rh::metal 0.37 2.50 0.53 3.78
rh::metal 0.88 0.53 1.04 3.25
rh::pin Y 0.96 $output_y output
rh::polycontact 0.55 1.60 0.705
rh::metal 0.335 1.43 0.63 1.77
rh::pin $input_name $input_x 1.60 input

# Metal2 and Via1 of the case, a box {x1 y1 x2 y2} or a via {x y endcap} each
foreach box $metal2_boxes {
    rh::metal2 {*}$box
}
foreach via $vias {
    rh::via1 {*}$via
}
