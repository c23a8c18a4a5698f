source [file join [file dirname [info script]] .. .. layout template.tcl]

# Left to right: X inverter and AN inverter, the four transmission gates
# (diffusion BI XB BN XNB BI below, BN XB BI XNB BN above, gates A AN A AN),
# the BI and BN inverters, the XN inverter. The channel under the NMOS
# contacts carries BI and the one over the PMOS contacts carries BN along the
# gates; four Metal1 lanes run between the rows.

rh::begin rh_xor2_1 18

set wn 0.60
set wp 0.67
set bottom_channel {0.44 0.65}
set top_channel {3.13 3.34}
set lane1 1.35
set lane2 1.69
set lane3 2.03
set lane4 2.37
set half_lane 0.08

# contacts: short ones clear of the channels in the gate array, full ones elsewhere
set array_n {0.88 1.04}
set array_p {2.68 2.90}
set full_n {0.58 1.04}
set full_p {2.68 3.20}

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

# diffusion islands
foreach {left right} [list [expr {$x_drain - 0.15}] [expr {$an_drain + 0.15}] \
        [expr {$d0 - 0.15}] [expr {$d4 + 0.15}] \
        [expr {$bi_drain - 0.15}] [expr {$bn_drain + 0.15}] \
        [expr {$s3 - 0.15}] [expr {$xn_drain + 0.15}]] {
    rh::ndiff $left $right $wn
    rh::pdiff $left $right $wp
}
foreach x [list $g_xb $g_a $g1 $g2 $g3 $g4 $g_bn $g_b $g_xnb] {
    rh::gate $x
}

# X and AN inverters
column $x_drain $full_n $full_p
rh::metal [expr {$x_drain - 0.08}] 0.53 [expr {$x_drain + 0.08}] 3.25
rh::pin X 0.48 $lane1 output
column $s1 $full_n $full_p
rh::metal [expr {$s1 - 0.08}] 0 [expr {$s1 + 0.08}] 1.09
rh::metal [expr {$s1 - 0.08}] 2.63 [expr {$s1 + 0.08}] 3.78
rh::polycontact 0.84 $lane3 $g_xb x
rh::polycontact 1.35 $lane2 $g_a x
rh::metal 0.815 1.61 1.43 1.77
rh::pin A 0.96 1.665 input

# AN drain joined through the AN gates: its NMOS side on lane 1, its PMOS side on lane 4
column $an_drain $full_n $full_p
rh::metal [expr {$an_drain - 0.08}] 0.53 [expr {$an_drain + 0.08}] [expr {$lane1 + $half_lane}]
rh::metal [expr {$an_drain - 0.08}] [expr {$lane4 - $half_lane}] [expr {$an_drain + 0.08}] 3.25
lane $lane1 [expr {$an_drain - 0.08}] [expr {$an_pads + 0.08}]
lane $lane4 [expr {$an_drain - 0.08}] [expr {$an_pads + 0.08}]

# A from the pin to the first gate, XB from d1 to the X inverter
lane $lane2 1.27 [expr {$g1 - 0.02}]
rh::polycontact [expr {$g1 - 0.10}] $lane2 $g1 x
lane $lane3 0.71 [expr {$d1 + 0.08}]

# gate array channels
rh::metal [expr {$d0 - 0.08}] [lindex $bottom_channel 0] [expr {$d4 + 0.08}] [lindex $bottom_channel 1]
rh::metal [expr {$d0 - 0.08}] [lindex $top_channel 0] [expr {$d4 + 0.08}] [lindex $top_channel 1]

# d0: BI below to the bottom channel, BN above to the top channel
column $d0 $array_n $array_p
rh::metal [expr {$d0 - 0.08}] [lindex $bottom_channel 0] [expr {$d0 + 0.08}] 1.09
rh::metal [expr {$d0 - 0.08}] 2.63 [expr {$d0 + 0.08}] [lindex $top_channel 1]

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
rh::metal [expr {$d1 - 0.08}] 0.83 [expr {$d1 + 0.08}] 2.95

# A and AN inside the array
lane 1.79 [expr {$a_pad - 0.08}] [expr {$g3 + 0.045}]
rh::polycontact [expr {$g3 - 0.035}] 1.79 $g3 x
rh::polycontact 3.87 $lane4 $g2 x
lane $lane4 3.79 [expr {$an_pad + 0.08}]

# d2: BN below up to the top channel, BI above down to the bottom channel, both in Metal2
column $d2 $array_n $array_p
rh::metal [expr {$bn_jumper - 0.145}] 0.83 [expr {$d2 + 0.08}] 1.09
rh::metal [expr {$d2 - 0.08}] 2.63 [expr {$bi_jumper + 0.145}] 2.95
rh::via1 $bn_jumper 0.96 x
rh::via1 $bn_jumper 3.235 x
rh::metal2 [expr {$bn_jumper - 0.10}] 0.815 [expr {$bn_jumper + 0.10}] 3.38
rh::via1 $bi_jumper 0.545 x
rh::via1 $bi_jumper 2.79
rh::metal2 [expr {$bi_jumper - 0.10}] 0.40 [expr {$bi_jumper + 0.10}] 2.935

# g4 carries AN under the XNB column to a pad after g3
rh::poly_box $an_pad [expr {$lane4 - 0.065}] $g4 [expr {$lane4 + 0.065}]
rh::polycontact $an_pad $lane4

# d3: XNB, and its lane to the XN inverter
column $d3 $array_n $array_p
rh::metal [expr {$d3 - 0.08}] 0.83 [expr {$d3 + 0.08}] 2.95
lane $lane3 [expr {$d3 - 0.08}] 8.02

# d4: BI below to the channel and lane 1, BN above to the channel and lane 4
column $d4 $array_n $array_p
rh::metal [expr {$d4 - 0.08}] [lindex $bottom_channel 0] [expr {$d4 + 0.08}] [expr {$lane1 + $half_lane}]
rh::metal [expr {$d4 - 0.08}] [expr {$lane4 - $half_lane}] [expr {$d4 + 0.08}] [lindex $top_channel 1]
lane $lane1 [expr {$d4 - 0.08}] [expr {$bi_drain + 0.08}]
lane $lane4 [expr {$d4 - 0.08}] [expr {$bn_drain + 0.08}]

# BI inverter: its PMOS drain joins lane 1 through Metal2
column $bi_drain $full_n $full_p
rh::metal [expr {$bi_drain - 0.08}] 0.53 [expr {$bi_drain + 0.08}] [expr {$lane1 + $half_lane}]
rh::metal [expr {$bi_drain - 0.105}] 0.65 [expr {$bi_drain + 0.105}] 0.95
rh::metal [expr {$bi_drain - 0.105}] 2.80 [expr {$bi_drain + 0.105}] 3.25
rh::via1 $bi_drain 0.80
rh::via1 $bi_drain 2.95
rh::metal2 [expr {$bi_drain - 0.10}] 0.655 [expr {$bi_drain + 0.10}] 3.095

# BN gate joins the BN drain's two lanes
rh::polycontact 6.58 $lane1 $g_bn
rh::polycontact $g_bn $lane4 $g_bn x
lane $lane1 6.50 [expr {$bn_drain + 0.08}]

# the VSS contact stops short of the BN gate's pad above it
column $s2 {0.58 0.98} $full_p
rh::metal [expr {$s2 - 0.08}] 0 [expr {$s2 + 0.08}] 1.03
rh::metal [expr {$s2 - 0.08}] 2.63 [expr {$s2 + 0.08}] 3.78

# B input
rh::polycontact 7.09 $lane2 $g_b x
rh::metal 7.01 1.61 7.825 1.77
rh::pin B 7.68 1.665 input

# BN drain: NMOS side on lane 1, PMOS side on lane 4
column $bn_drain $full_n $full_p
rh::metal [expr {$bn_drain - 0.08}] 0.53 [expr {$bn_drain + 0.08}] [expr {$lane1 + $half_lane}]
rh::metal [expr {$bn_drain - 0.08}] [expr {$lane4 - $half_lane}] [expr {$bn_drain + 0.08}] 3.25

# XN inverter
column $s3 $full_n $full_p
rh::metal [expr {$s3 - 0.08}] 0 [expr {$s3 + 0.08}] 1.09
rh::metal [expr {$s3 - 0.08}] 2.63 [expr {$s3 + 0.08}] 3.78
rh::polycontact 7.89 $lane3 $g_xnb x
column $xn_drain $full_n $full_p
rh::metal [expr {$xn_drain - 0.08}] 0.53 [expr {$xn_drain + 0.08}] 3.25
rh::pin XN 8.16 $lane1 output
