source [file join [file dirname [info script]] .. .. layout template.tcl]

rh::begin rh_mux2_1 12

set wn 0.60
set wp 0.67
set wn_gates 0.65
set wn_out 0.65
set wp_out 1.24
set metal_space 0.18
set endcap 0.05
set bottom_channel {0.44 0.65}
set top_channel {3.13 3.34}
set lane1 1.35
set lane2 1.69
set lane3 2.03
set lane4 2.37
set half_lane 0.08

# the A0N lane sits above lane 2, clear of the bridge's lower pad
set a0n_lane 1.74

# the output gate's contact sits between the rows, and the pins above the A0N lane
set out_gate_y 1.60
set pin_y 2.16

proc lane {y x1 x2} {
    rh::metal $x1 [expr {$y - $::half_lane}] $x2 [expr {$y + $::half_lane}]
}

proc column {x n p} {
    rh::ncontact $x {*}$n
    rh::pcontact $x {*}$p
}

# Columns, left to right: the X and SN inverters on a shared rail column,
# the transmission gates (A1N XB A0N below, A0N XB A1N above, gates S and
# SN), then the A1 and A0 inverters on a shared rail column.
set x_drain 0.45
set g_xb 0.705
set s1 0.99
set step 1.05
set g_s 1.245
set sn_drain 1.50
set d0 2.01
set g1 2.265
set sn_pads 2.66
set d1 3.05
set g2 3.305
set d2 3.56
set bridge 3.91
set a1n_drain 4.07
set g_a1 4.325
set a1_pin 4.32
set a1_pad 4.39
set s2 4.61
set a0_pin 4.80
set a0_pad 4.87
set g_a0 4.90
set a0n_drain 5.21

# diffusion islands; the X inverter takes the full heights left of the step
set n [rh::ndiff [expr {$x_drain - 0.15}] [expr {$sn_drain + 0.15}] $wn]
set p [rh::pdiff [expr {$x_drain - 0.15}] [expr {$sn_drain + 0.15}] $wp]
set n_out [rh::ndiff [expr {$x_drain - 0.15}] $step $wn_out]
set p_out [rh::pdiff [expr {$x_drain - 0.15}] $step $wp_out]
set n_gates [rh::ndiff [expr {$d0 - 0.15}] [expr {$d2 + 0.15}] $wn_gates]
rh::ndiff [expr {$a1n_drain - 0.15}] [expr {$a0n_drain + 0.15}] $wn
rh::pdiff [expr {$d0 - 0.15}] [expr {$a0n_drain + 0.15}] $wp
foreach x [list $g_xb $g_s $g1 $g2 $g_a1 $g_a0] {
    rh::gate $x
}

# contact spans: full ones, and short ones clear of the channels and lane 1
set full_n [rh::span $n]
set full_p [rh::span $p]
set out_n [rh::span $n_out]
set out_p [rh::span $p_out]
set below_lane1 [expr {min([lindex [rh::span $n_gates] 1], $lane1 - $half_lane - $metal_space - $endcap)}]
set channel_n [list [lindex [rh::span $n_gates] 0] $below_lane1]
set short_n [list [expr {[lindex $bottom_channel 1] + $metal_space + $endcap}] $below_lane1]
set short_p [list [lindex $full_p 0] [expr {[lindex $top_channel 0] - $metal_space - $endcap}]]

# X inverter: XB arrives on lane 2
column $x_drain $out_n $out_p
rh::metal [expr {$x_drain - 0.08}] 0.53 [expr {$x_drain + 0.08}] 3.25
rh::pin X 0.48 $pin_y output
rh::polycontact 0.79 $out_gate_y $g_xb
lane $lane2 0.71 [expr {$d1 + 0.08}]

# shared rail column of the X and SN inverters
column $s1 $full_n $full_p
rh::metal [expr {$s1 - 0.08}] 0 [expr {$s1 + 0.08}] 1.09
rh::metal [expr {$s1 - 0.08}] 2.65 [expr {$s1 + 0.08}] 3.78

# S on lane 3 from the pin to the SN inverter's gate and the first gate
rh::pin S 0.96 $pin_y input
rh::polycontact 1.35 $lane3 $g_s x
lane $lane3 0.815 [expr {$g1 + 0.03}]
rh::polycontact [expr {$g1 - 0.10}] $lane3 $g1 x

# SN drain joined through the second gate: NMOS side on lane 1, PMOS side on lane 4
column $sn_drain $full_n $full_p
rh::metal [expr {$sn_drain - 0.08}] 0.53 [expr {$sn_drain + 0.08}] [expr {$lane1 + $half_lane}]
rh::metal [expr {$sn_drain - 0.08}] [expr {$lane4 - $half_lane}] [expr {$sn_drain + 0.08}] 3.25
lane $lane1 [expr {$sn_drain - 0.08}] [expr {$sn_pads + 0.08}]
lane $lane4 [expr {$sn_drain - 0.08}] [expr {$sn_pads + 0.08}]

# g2 carries SN under the XB column to the pads of both SN lanes
foreach y [list $lane1 $lane4] {
    rh::poly_box $sn_pads [expr {$y - 0.065}] $g2 [expr {$y + 0.065}]
    rh::polycontact $sn_pads $y "" x
}

# channels: A1N under the NMOS contacts, A0N over the PMOS contacts
rh::metal [expr {$d0 - 0.08}] [lindex $bottom_channel 0] [expr {$a1n_drain + 0.08}] [lindex $bottom_channel 1]
rh::metal [expr {$d0 - 0.08}] [lindex $top_channel 0] [expr {$d2 + 0.08}] [lindex $top_channel 1]

# d0: A1N below to the bottom channel, A0N above to the top channel
column $d0 $channel_n $full_p
rh::metal [expr {$d0 - 0.08}] [lindex $bottom_channel 0] [expr {$d0 + 0.08}] 1.06
rh::metal [expr {$d0 - 0.08}] 2.65 [expr {$d0 + 0.08}] [lindex $top_channel 1]

# d1: XB
column $d1 $short_n $short_p
rh::metal [expr {$d1 - 0.08}] [expr {[lindex $short_n 0] - $endcap}] \
    [expr {$d1 + 0.08}] [expr {[lindex $short_p 1] + $endcap}]

# d2: A0N below, up to the top channel and out to the A0N drain
rh::ncontact $d2 {*}$short_n
rh::metal [expr {$d2 - 0.08}] [expr {[lindex $short_n 0] - $endcap}] \
    [expr {$d2 + 0.08}] [lindex $top_channel 1]
lane $a0n_lane [expr {$d2 - 0.08}] [expr {$a0n_drain + 0.08}]

# A1N: the bottom channel reaches the NMOS drain, and a poly bridge joins
# it to the PMOS side, because the A0N lane has to pass between the two
rh::ncontact $a1n_drain {*}$full_n
rh::pcontact $bridge {*}$full_p
rh::metal [expr {$bridge - 0.08}] [lindex $bottom_channel 0] \
    [expr {$bridge + 0.08}] [expr {$lane1 + $half_lane + $endcap}]
rh::metal [expr {$bridge - 0.08}] [expr {$lane4 - $half_lane - $endcap}] [expr {$bridge + 0.08}] 3.25
rh::poly_box [expr {$bridge - 0.15}] $lane1 [expr {$bridge + 0.15}] $lane4
rh::polycontact $bridge $lane1
rh::polycontact $bridge $lane4

# A1 and A0 inputs, each pin grown upward to Metal1's minimum area
rh::polycontact $a1_pad $pin_y $g_a1
rh::metal [expr {$a1_pin - 0.145}] $pin_y [expr {$a1_pin + 0.145}] [expr {$pin_y + 0.24}]
rh::pin A1 $a1_pin $pin_y input
rh::polycontact $a0_pad $pin_y $g_a0
rh::metal [expr {$a0_pin - 0.145}] $pin_y [expr {$a0_pin + 0.145}] [expr {$pin_y + 0.24}]
rh::pin A0 $a0_pin $pin_y input

# shared rail column of the A1 and A0 inverters
column $s2 $full_n $full_p
rh::metal [expr {$s2 - 0.08}] 0 [expr {$s2 + 0.08}] 1.06
rh::metal [expr {$s2 - 0.08}] 2.65 [expr {$s2 + 0.08}] 3.78

# A0N drain
column $a0n_drain $full_n $full_p
rh::metal [expr {$a0n_drain - 0.08}] 0.53 [expr {$a0n_drain + 0.08}] 3.25

# inner nets that the layout names for the spacing bench
rh::net_label SN $sn_drain 0.80
rh::net_label XB $d1 $lane2
rh::net_label A0N $a0n_drain 0.80
rh::net_label A1N $d0 [expr {([lindex $bottom_channel 0] + [lindex $bottom_channel 1]) / 2.0}]
