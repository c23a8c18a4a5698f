source [file join [file dirname [info script]] .. .. layout template.tcl]

# Left to right: X inverter and AN inverter, the four transmission gates
# (diffusion BI XB BN XNB BI below, BN XB BI XNB BN above, gates A AN A AN),
# the BI and BN inverters, the XN inverter. The channel under the NMOS
# contacts carries BI and the one over the PMOS contacts carries BN along the
# gates; four Metal1 lanes run between the rows.

rh::begin rh_xor2_1 18

set wn 0.60
set wp 0.67
set wn_array 0.65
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

# the output gates' contacts sit between the rows, and the pins above lane 2
set out_gate_y 1.60
set pin_y 2.06

proc lane {y x1 x2} {
    rh::metal $x1 [expr {$y - $::half_lane}] $x2 [expr {$y + $::half_lane}]
}

proc column {x n p} {
    rh::ncontact $x {*}$n
    rh::pcontact $x {*}$p
}

# columns
set x_drain 0.45
set g_xb 0.705
set s1 0.99
set step 1.05
set g_a 1.245
set an_drain 1.50
set d0 2.01
set g1 2.265
set an_pads 2.66
set d1 3.05
set a_pad 3.39
set g2 3.785
set d2 4.08
set bn_jumper 3.84
set bi_jumper 4.32
set g3 4.335
set an_pad 4.73
set d3 5.07
set g4 5.325
set d4 5.58
set bi_drain 6.24
set g_bn 6.495
set s2 6.75
set g_b 7.005
set bn_drain 7.26
set s3 7.77
set g_xnb 8.025
set xn_drain 8.28

# Diffusion islands. The X inverter takes the full heights left of the
# step, which lies past Act.c from its gate and Gat.d from the AN gate. The
# array's NMOS takes the full height, because a narrower one leaves no room
# for a contact between the BI channel and Cnt.c.
foreach {left right} [list [expr {$x_drain - 0.15}] [expr {$an_drain + 0.15}] \
        [expr {$bi_drain - 0.15}] [expr {$bn_drain + 0.15}]] {
    set n [rh::ndiff $left $right $wn]
    set p [rh::pdiff $left $right $wp]
}
set n_array [rh::ndiff [expr {$d0 - 0.15}] [expr {$d4 + 0.15}] $wn_array]
rh::pdiff [expr {$d0 - 0.15}] [expr {$d4 + 0.15}] $wp
set n_out [rh::ndiff [expr {$x_drain - 0.15}] $step $wn_out]
set p_out [rh::pdiff [expr {$x_drain - 0.15}] $step $wp_out]
rh::ndiff [expr {$s3 - 0.15}] [expr {$xn_drain + 0.15}] $wn_out
rh::pdiff [expr {$s3 - 0.15}] [expr {$xn_drain + 0.15}] $wp_out
foreach x [list $g_xb $g_a $g1 $g2 $g3 $g4 $g_bn $g_b $g_xnb] {
    rh::gate $x
}

# contact spans: full ones, short ones clear of the channels in the gate
# array, and VDD ones clear of a pin beside them
set full_n [rh::span $n]
set full_p [rh::span $p]
set out_n [rh::span $n_out]
set out_p [rh::span $p_out]
set below_lane1 [expr {min([lindex [rh::span $n_array] 1], $lane1 - $half_lane - $metal_space - $endcap)}]
set channel_n [list [lindex [rh::span $n_array] 0] $below_lane1]
set array_n [list [expr {[lindex $bottom_channel 1] + $metal_space + $endcap}] $below_lane1]
set array_p [list [lindex $full_p 0] [expr {[lindex $top_channel 0] - $metal_space - $endcap}]]
set pin_top [expr {$pin_y + 0.105}]
set beside_pin_p [list [expr {$pin_top + $metal_space + $endcap}] [lindex $out_p 1]]
set array_metal [expr {([lindex $array_n 0] + [lindex $array_n 1]) / 2.0}]
set array_metal_p [expr {([lindex $array_p 0] + [lindex $array_p 1]) / 2.0}]

# X inverter: XB arrives on lane 2
column $x_drain $out_n $out_p
rh::metal [expr {$x_drain - 0.08}] 0.53 [expr {$x_drain + 0.08}] 3.25
rh::pin X 0.48 $pin_y output
rh::polycontact 0.79 $out_gate_y $g_xb
lane $lane2 0.71 [expr {$d1 + 0.08}]

# shared rail column of the X and AN inverters
column $s1 $full_n $full_p
rh::metal [expr {$s1 - 0.08}] 0 [expr {$s1 + 0.08}] 1.09
rh::metal [expr {$s1 - 0.08}] 2.65 [expr {$s1 + 0.08}] 3.78

# A on lane 3 from the pin to the AN gate and the first gate of the array
rh::pin A 0.96 $pin_y input
rh::polycontact 1.35 $lane3 $g_a x
lane $lane3 0.815 [expr {$g1 + 0.03}]
rh::polycontact [expr {$g1 - 0.10}] $lane3 $g1 x

# AN drain joined through the AN gates: its NMOS side on lane 1, its PMOS side on lane 4
column $an_drain $full_n $full_p
rh::metal [expr {$an_drain - 0.08}] 0.53 [expr {$an_drain + 0.08}] [expr {$lane1 + $half_lane}]
rh::metal [expr {$an_drain - 0.08}] [expr {$lane4 - $half_lane}] [expr {$an_drain + 0.08}] 3.25
lane $lane1 [expr {$an_drain - 0.08}] [expr {$an_pads + 0.08}]
lane $lane4 [expr {$an_drain - 0.08}] [expr {$an_pads + 0.08}]

# gate array channels; the BI channel runs on to the BI inverter's drain
rh::metal [expr {$d0 - 0.08}] [lindex $bottom_channel 0] [expr {$bi_drain + 0.08}] [lindex $bottom_channel 1]
rh::metal [expr {$d0 - 0.08}] [lindex $top_channel 0] [expr {$d4 + 0.08}] [lindex $top_channel 1]

# d0: BI below to the bottom channel, BN above to the top channel
column $d0 $channel_n $full_p
rh::metal [expr {$d0 - 0.08}] [lindex $bottom_channel 0] [expr {$d0 + 0.08}] 1.06
rh::metal [expr {$d0 - 0.08}] 2.65 [expr {$d0 + 0.08}] [lindex $top_channel 1]

# g1 carries A under the XB column to a pad before g2
set a_line 1.745
rh::poly_box $g1 [expr {$a_line - 0.065}] $a_pad [expr {$a_line + 0.065}]
rh::polycontact $a_pad 1.79

# g2 carries AN under the XB column to the pads of both AN lanes
foreach y [list $lane1 $lane4] {
    rh::poly_box $an_pads [expr {$y - 0.065}] $g2 [expr {$y + 0.065}]
    rh::polycontact $an_pads $y "" x
}

# d1: XB
column $d1 $array_n $array_p
rh::metal [expr {$d1 - 0.08}] [expr {[lindex $array_n 0] - $endcap}] \
    [expr {$d1 + 0.08}] [expr {[lindex $array_p 1] + $endcap}]

# A and AN inside the array
lane 1.79 [expr {$a_pad - 0.08}] [expr {$g3 + 0.045}]
rh::polycontact [expr {$g3 - 0.035}] 1.79 $g3 x
rh::polycontact 3.87 $lane4 $g2 x
lane $lane4 3.79 [expr {$an_pad + 0.08}]

# d2: BN below up to the top channel, BI above down to the bottom channel, both in Metal2
column $d2 $array_n $array_p
rh::metal [expr {$bn_jumper - 0.145}] [expr {[lindex $array_n 0] - $endcap}] \
    [expr {$d2 + 0.08}] [expr {[lindex $array_n 1] + $endcap}]
rh::metal [expr {$d2 - 0.08}] [expr {[lindex $array_p 0] - $endcap}] \
    [expr {$bi_jumper + 0.145}] [expr {[lindex $array_p 1] + $endcap}]
set top_via [expr {([lindex $top_channel 0] + [lindex $top_channel 1]) / 2.0}]
set bottom_via [expr {([lindex $bottom_channel 0] + [lindex $bottom_channel 1]) / 2.0}]
rh::via1 $bn_jumper $array_metal x
rh::via1 $bn_jumper $top_via x
rh::metal2 [expr {$bn_jumper - 0.10}] [expr {$array_metal - 0.105}] \
    [expr {$bn_jumper + 0.10}] [expr {$top_via + 0.105}]
rh::via1 $bi_jumper $bottom_via x
rh::via1 $bi_jumper $array_metal_p
rh::metal2 [expr {$bi_jumper - 0.10}] [expr {$bottom_via - 0.105}] \
    [expr {$bi_jumper + 0.10}] [expr {$array_metal_p + 0.145}]

# g4 carries AN under the XNB column to a pad after g3
rh::poly_box $an_pad [expr {$lane4 - 0.065}] $g4 [expr {$lane4 + 0.065}]
rh::polycontact $an_pad $lane4

# d3: XNB, and its lane to the XN inverter
column $d3 $array_n $array_p
rh::metal [expr {$d3 - 0.08}] [expr {[lindex $array_n 0] - $endcap}] \
    [expr {$d3 + 0.08}] [expr {[lindex $array_p 1] + $endcap}]
lane $lane2 [expr {$d3 - 0.08}] 7.97

# d4: BI below on the bottom channel, BN above to the channel and lane 4
column $d4 $channel_n $full_p
rh::metal [expr {$d4 - 0.08}] [lindex $bottom_channel 0] [expr {$d4 + 0.08}] 1.06
rh::metal [expr {$d4 - 0.08}] [expr {$lane4 - $half_lane}] [expr {$d4 + 0.08}] [lindex $top_channel 1]
lane $lane4 [expr {$d4 - 0.08}] [expr {$bn_drain + 0.08}]

# BI inverter: its PMOS drain joins the bottom channel through Metal2
column $bi_drain $full_n $full_p
rh::metal [expr {$bi_drain - 0.105}] 2.80 [expr {$bi_drain + 0.105}] 3.25
rh::via1 $bi_drain $bottom_via x
rh::via1 $bi_drain 2.95
rh::metal2 [expr {$bi_drain - 0.10}] [expr {$bottom_via - 0.105}] [expr {$bi_drain + 0.10}] 3.095

# BN gate joins the BN drain's two lanes
rh::polycontact 6.58 $lane1 $g_bn x
rh::polycontact $g_bn $lane4 $g_bn x
lane $lane1 6.45 [expr {$bn_drain + 0.08}]

column $s2 $full_n $full_p
rh::metal [expr {$s2 - 0.08}] 0 [expr {$s2 + 0.08}] 1.06
rh::metal [expr {$s2 - 0.08}] 2.65 [expr {$s2 + 0.08}] 3.78

# B input on lane 3
rh::polycontact 7.09 $lane3 $g_b x
lane $lane3 7.01 7.825
rh::pin B 7.68 $pin_y input

# BN drain: NMOS side on lane 1, PMOS side on lane 4
column $bn_drain $full_n $full_p
rh::metal [expr {$bn_drain - 0.08}] 0.53 [expr {$bn_drain + 0.08}] [expr {$lane1 + $half_lane}]
rh::metal [expr {$bn_drain - 0.08}] [expr {$lane4 - $half_lane}] [expr {$bn_drain + 0.08}] 3.25

# XN inverter: XNB arrives on lane 2; the VDD contact stops clear of the B and XN pins
column $s3 $out_n $beside_pin_p
rh::metal [expr {$s3 - 0.08}] 0 [expr {$s3 + 0.08}] 1.09
rh::metal [expr {$s3 - 0.08}] [expr {[lindex $beside_pin_p 0] - $endcap}] [expr {$s3 + 0.08}] 3.78
rh::polycontact 7.89 $out_gate_y $g_xnb
column $xn_drain $out_n $out_p
rh::metal [expr {$xn_drain - 0.08}] 0.53 [expr {$xn_drain + 0.08}] 3.25
rh::pin XN 8.16 $pin_y output

# inner nets that the layout names for the spacing bench
rh::net_label AN $an_drain 0.80
rh::net_label BI $bi_drain 0.80
rh::net_label BN $bn_drain 0.80
rh::net_label XB $d1 $lane2
rh::net_label XNB $d3 $lane2
