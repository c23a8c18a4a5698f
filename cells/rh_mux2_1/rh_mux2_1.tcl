source [file join [file dirname [info script]] .. .. layout template.tcl]

rh::begin rh_mux2_1 13

set wn 0.50
set wp 0.60
set wn_full 0.65
set wp_full 1.24
set metal_space 0.18
set endcap 0.05
set bottom_channel {0.44 0.65}
set top_channel {3.13 3.34}
set half_lane 0.08

# Lanes between the rows, from below: SN and A0N, S, XB. The S pin sits
# on its lane, so the XB lane keeps Metal1's space above the pin's landing.
set lane_sn 1.35
set lane_s 1.715
set lane_xb 2.08

# Columns, left to right: the X and SN inverters on a shared rail column,
# a poly strip that carries SN under the S and XB lanes, the transmission
# gates (A1N XB A0N below, A0N XB A1N above, gates S and SN), a poly strip
# that carries A1N under the A0N lane, then the A1 and A0 inverters on a
# shared rail column. All PMOS right of the strip form one island.
set x_drain 0.45
set g_xb 0.705
set xb_pad 0.79
set s1 0.99
set g_s 1.245
set s_pad 1.33
set s_pin 1.44
set sn_drain 1.50
set sn_strip 1.87
set step 1.05
set d0 2.26
set g1 2.515
set s_gate_pad 2.43
set sn_pad 2.91
set d1 3.30
set g2 3.555
set d2 3.81
set a1n_strip 4.19
set a1n_drain 4.58
set g_a1 4.835
set a1_pin 4.80
set s2 5.13
set g_a0 5.43
set a0_pin 5.28
set a0n_drain 5.685

# pads above and below the lanes
set xb_pad_y 1.84
set sn_strip_top 2.42
set a1n_strip_bottom 0.95
set a1n_strip_top 1.84
set a_pin_y 1.84

proc lane {y x1 x2} {
    rh::metal $x1 [expr {$y - $::half_lane}] $x2 [expr {$y + $::half_lane}]
}

proc column {x n p} {
    rh::ncontact $x {*}$n
    rh::pcontact $x {*}$p
}

proc vertical {x y1 y2} {
    rh::metal [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

# diffusion islands; the X inverter takes the full heights left of the step
set n [rh::ndiff [expr {$x_drain - 0.15}] [expr {$sn_drain + 0.15}] $wn]
set p [rh::pdiff [expr {$x_drain - 0.15}] [expr {$sn_drain + 0.15}] $wp]
set n_out [rh::ndiff [expr {$x_drain - 0.15}] $step $wn_full]
set p_out [rh::pdiff [expr {$x_drain - 0.15}] $step $wp_full]
set n_gates [rh::ndiff [expr {$d0 - 0.15}] [expr {$d2 + 0.15}] $wn_full]
set n_inputs [rh::ndiff [expr {$a1n_drain - 0.15}] [expr {$a0n_drain + 0.15}] $wn_full]
set p_right [rh::pdiff [expr {$d0 - 0.15}] [expr {$a0n_drain + 0.15}] $wp_full]
foreach x [list $g_xb $g_s $g1 $g2 $g_a1 $g_a0] {
    rh::gate $x
}

# contact spans: full ones, ones clear of the channels, and ones clear of the lanes
set full_n [rh::span $n]
set full_p [rh::span $p]
set out_n [rh::span $n_out]
set out_p [rh::span $p_out]
set right_p [rh::span $p_right]
set below_lanes [expr {$lane_sn - $half_lane - $metal_space - $endcap}]
set above_channel_n [expr {[lindex $bottom_channel 1] + $metal_space + $endcap}]
set below_channel_p [expr {[lindex $top_channel 0] - $metal_space - $endcap}]
set above_pins [expr {$a_pin_y + 0.105 + $metal_space + $endcap}]
set above_xb [expr {$lane_xb + $half_lane + $metal_space + $endcap}]
set gates_n [rh::span $n_gates]
set inputs_n [rh::span $n_inputs]
set channel_n [list [lindex $gates_n 0] $below_lanes]
set short_n [list $above_channel_n [lindex $gates_n 1]]
set short_d2 [list $above_channel_n $below_lanes]
set low_p [list [lindex $right_p 0] $below_channel_p]

# X inverter: the X pin below the XB pad, XB down from its lane to the gate
column $x_drain $out_n $out_p
vertical $x_drain 0.53 3.25
rh::pin X 0.48 $lane_sn output
rh::polycontact $xb_pad $xb_pad_y $g_xb
vertical $xb_pad $xb_pad_y [expr {$lane_xb + $half_lane}]
lane $lane_xb [expr {$xb_pad - 0.08}] [expr {$d1 + 0.08}]

# shared rail column of the X and SN inverters
column $s1 $full_n $full_p
vertical $s1 0 1.09
vertical $s1 2.65 3.78

# S: the pin on its lane, from the SN inverter's gate to the first gate
rh::polycontact $s_pad $lane_s $g_s x
rh::pin S $s_pin $lane_s input
lane $lane_s [expr {$s_pad - 0.13}] [expr {$s_gate_pad + 0.13}]
rh::polycontact $s_gate_pad $lane_s $g1 x

# SN: the NMOS drain on its lane, the PMOS drain through the poly strip
column $sn_drain $full_n $full_p
vertical $sn_drain 0.53 [expr {$lane_sn + $half_lane}]
lane $lane_sn [expr {$sn_drain - 0.08}] [expr {$sn_pad + 0.13}]
vertical $sn_drain [expr {$sn_strip_top - $half_lane}] 3.25
lane $sn_strip_top [expr {$sn_drain - 0.08}] [expr {$sn_strip + 0.13}]
rh::poly_box [expr {$sn_strip - 0.15}] [expr {$lane_sn - 0.15}] \
    [expr {$sn_strip + 0.15}] [expr {$sn_strip_top + 0.15}]
rh::polycontact $sn_strip $lane_sn "" x
rh::polycontact $sn_strip $sn_strip_top "" x

# g2 takes SN under the XB column from a pad on the SN lane
rh::polycontact $sn_pad $lane_sn "" x
rh::poly_box $sn_pad [expr {$lane_sn - 0.065}] $g2 [expr {$lane_sn + 0.065}]

# channels: A1N under the NMOS contacts, A0N over the PMOS contacts
rh::metal [expr {$d0 - 0.08}] [lindex $bottom_channel 0] [expr {$a1n_drain + 0.08}] [lindex $bottom_channel 1]
rh::metal [expr {$d0 - 0.08}] [lindex $top_channel 0] [expr {$d2 + 0.08}] [lindex $top_channel 1]

# d0: A1N below to the bottom channel, A0N above to the top channel
rh::ncontact $d0 {*}$channel_n
rh::metal [expr {$d0 - 0.08}] [lindex $bottom_channel 0] [expr {$d0 + 0.08}] 1.06
rh::pcontact $d0 [expr {$above_xb}] [lindex $right_p 1]
vertical $d0 [expr {$above_xb - $endcap}] [lindex $top_channel 1]

# d1: XB
column $d1 $short_n $low_p
vertical $d1 [expr {[lindex $short_n 0] - $endcap}] [expr {[lindex $low_p 1] + $endcap}]

# d2: A0N below, up to the top channel, and along the A0N lane
rh::ncontact $d2 {*}$short_d2
vertical $d2 [expr {[lindex $short_d2 0] - $endcap}] [lindex $top_channel 1]
lane $lane_sn [expr {$d2 - 0.08}] [expr {$a0n_drain + 0.08}]

# A1N: the PMOS drain shared by the SN gate and the A1 inverter reaches
# the bottom channel through a poly strip under the A0N lane
rh::pcontact $a1n_strip {*}$right_p
vertical $a1n_strip $a1n_strip_top [lindex $right_p 0]
rh::poly_box [expr {$a1n_strip - 0.15}] [expr {$a1n_strip_bottom - 0.15}] \
    [expr {$a1n_strip + 0.15}] [expr {$a1n_strip_top + 0.15}]
rh::polycontact $a1n_strip $a1n_strip_top
rh::polycontact $a1n_strip $a1n_strip_bottom
vertical $a1n_strip [lindex $bottom_channel 0] $a1n_strip_bottom
rh::ncontact $a1n_drain {*}[list [lindex $inputs_n 0] $below_lanes]

# A1 and A0 inputs above the A0N lane, each grown down to Metal1's minimum area
set pin_bottom [expr {$lane_sn + $half_lane + $metal_space}]
foreach {name x gate} [list A1 $a1_pin $g_a1 A0 $a0_pin $g_a0] {
    rh::polycontact $x $a_pin_y $gate x
    rh::metal [expr {$x - 0.145}] $pin_bottom [expr {$x + 0.145}] $a_pin_y
    rh::pin $name $x $a_pin_y input
}

# shared rail column of the A1 and A0 inverters
rh::ncontact $s2 [lindex $inputs_n 0] $below_lanes
rh::pcontact $s2 $above_pins [lindex $right_p 1]
vertical $s2 0 [expr {$below_lanes + $endcap}]
vertical $s2 [expr {$above_pins - $endcap}] 3.78

# A0N drain
column $a0n_drain $inputs_n $right_p
vertical $a0n_drain 0.53 3.25

# inner nets that the layout names for the spacing bench
rh::net_label SN $sn_drain 0.80
rh::net_label XB $d1 $lane_xb
rh::net_label A0N $a0n_drain 0.80
rh::net_label A1N $d0 [expr {([lindex $bottom_channel 0] + [lindex $bottom_channel 1]) / 2.0}]
