source [file join [file dirname [info script]] .. .. .. .. layout template.tcl]

rh::begin tc_cell 3
rh::ndiff 0.30 1.11 $nmos_width
rh::pdiff 0.30 1.11 $pmos_width
rh::gate 0.705
rh::ncontact 0.45 0.58 0.90
rh::pcontact 0.45 2.60 3.20
rh::ncontact 0.96 0.58 0.90
rh::pcontact 0.96 2.60 3.20
rh::metal 0.37 0 0.53 0.60
rh::metal 0.37 2.50 0.53 3.78
rh::metal 0.88 0.53 1.04 3.25
rh::pin Y 0.96 1.60 output
rh::polycontact 0.55 1.60 0.705
rh::metal 0.335 1.43 0.63 1.77
rh::pin $input_name $input_x 1.60 input
