source [file join [file dirname [info script]] .. .. layout template.tcl]

rh::begin rh_inv_1 3

# devices at the full heights of the template
set n [rh::ndiff 0.30 1.11 0.65]
set p [rh::pdiff 0.30 1.11 1.24]
rh::gate 0.705

# sources to the rails
rh::ncontact 0.45 {*}[rh::span $n]
rh::pcontact 0.45 {*}[rh::span $p]
rh::metal 0.37 0 0.53 0.60
rh::metal 0.37 2.10 0.53 3.78

# output
rh::ncontact 0.96 {*}[rh::span $n]
rh::pcontact 0.96 {*}[rh::span $p]
rh::metal 0.88 0.53 1.04 3.25
rh::pin Y 0.96 1.60 output

# input
rh::polycontact 0.55 1.60 0.705
rh::metal 0.335 1.43 0.63 1.77
rh::pin A 0.48 1.60 input
