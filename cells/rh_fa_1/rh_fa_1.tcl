source [file join [file dirname [info script]] .. .. layout template.tcl]

# Left to right: the AI and A inverters, the B and BN inverters, the XN and
# X branch pairs, the SN multiplexer in two halves, the S, CN and CO
# inverters, the CON multiplexer in two halves with the pull-down and
# pull-up, and the PN and GN branch pairs. Metal1 runs on the eight levels
# of fa::level, and GatPoly strips in the gaps carry a net across the lanes
# between two levels. Where no strip can reach, a short vertical Metal2
# jumper joins a column's NMOS and PMOS contacts.

set sites 63
rh::begin rh_fa_1 $sites

namespace eval fa {
    # Metal1 levels, centres: B under the NMOS contacts, L0 to L5 between
    # and over the rows, T over the PMOS contacts
    variable level [dict create B 0.52 L0 1.02 L1 1.37 L2 1.71 L3 2.05 L4 2.39 L5 2.78 T 3.24]
}

proc fa::y {name} {
    variable level
    return [dict get $level $name]
}

proc fa::lane {name x1 x2} {
    set y [y $name]
    rh::metal $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

proc fa::vert {x y1 y2} {
    rh::metal [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

# diffusion contact column, its Metal1 long along x or y
proc fa::con {type x y1 y2 endcap} {
    rh::enclosed $type [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    rh::paint_box $type [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    if {$endcap eq "x"} {
        rh::metal [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    } else {
        rh::metal [expr {$x - 0.08}] [expr {$y1 - 0.05}] [expr {$x + 0.08}] [expr {$y2 + 0.05}]
    }
}

# NMOS contacts, their Metal1 long along x so that the next level keeps
# its space: on B, on B long along y (where L0 above carries the same
# net), on L0, full, and rail. A multiplexer island's Activ stands 0.51 to
# 1.01, so that its contacts clear B.
proc fa::n {x kind {w 0.65}} {
    if {$w == 0.50} {
        set b_low 0.58
        set top 0.94
    } else {
        set b_low 0.55
        set top [expr {0.48 + $w - 0.07}]
    }
    switch $kind {
        B {
            con ndc $x $b_low [expr {$b_low + 0.16}] x
            vert $x 0.44 [expr {$b_low + 0.16}]
        }
        By {
            con ndc $x $b_low [expr {$b_low + 0.16}] y
            vert $x 0.44 [expr {$b_low + 0.16}]
        }
        L0 {
            con ndc $x [expr {$top - 0.16}] $top x
            vert $x [expr {$top - 0.16}] 1.10
        }
        full {
            con ndc $x 0.55 $top y
        }
        rail {
            con ndc $x 0.55 0.71 y
            vert $x 0 0.76
        }
        default {error "$rh::cell: NMOS contact kind '$kind' is not B, By, L0, full or rail"}
    }
}

# NMOS Activ of a multiplexer island
proc fa::ndiff_mux {x1 x2} {
    rh::paint_box ndiff $x1 0.51 $x2 1.01
    lappend rh::diffusions [list ndc $x1 0.51 $x2 1.01]
}

# PMOS contacts: on T, on L5, on L4, full, and rail
proc fa::p {x kind {w 1.24}} {
    switch $kind {
        T {
            con pdc $x 3.07 3.23 x
            vert $x 3.07 3.32
        }
        L5 {
            con pdc $x 2.70 2.86 x
        }
        L4 {
            con pdc $x 2.31 2.47 x
        }
        full {
            con pdc $x [expr {3.30 - $w + 0.07}] 3.23 y
        }
        rail {
            con pdc $x 3.07 3.23 x
            vert $x 3.07 3.78
        }
        default {error "$rh::cell: PMOS contact kind '$kind' is not T, L5, L4, full or rail"}
    }
}

# Metal2 jumper between two Via1 at x, each on a Metal1 landing long along x
proc fa::jumper {x y1 y2} {
    rh::via1 $x $y1 x
    rh::via1 $x $y2 x
    rh::metal2 [expr {$x - 0.105}] [expr {$y1 - 0.105}] [expr {$x + 0.105}] [expr {$y2 + 0.105}]
}

# GatPoly strip at x between pads at y1 and y2, which carries a net
# across the lanes between them
proc fa::strip {x y1 y2} {
    rh::poly_box [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2
    rh::polycontact $x $y1 "" x
    rh::polycontact $x $y2 "" x
}

# a gate led sideways at height yj to x, then up or down to a pad at y
# (no pad when y is empty)
proc fa::jog {gate yj x {y ""}} {
    rh::poly_box [expr {min($gate, $x) - 0.065}] [expr {$yj - 0.065}] \
        [expr {max($gate, $x) + 0.065}] [expr {$yj + 0.065}]
    if {$y ne ""} {
        rh::poly_box [expr {$x - 0.065}] [expr {min($yj, $y)}] [expr {$x + 0.065}] [expr {max($yj, $y)}]
        rh::polycontact $x $y "" x
    }
}

# Metal1 box centred at x from y1 to y2, w wide
proc fa::wide {x y1 y2 {w 0.30}} {
    rh::metal [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# a site-grid x within x1 to x2, for a pin
proc fa::grid_in {x1 x2} {
    set x [expr {ceil($x1 / 0.48 - 1e-6) * 0.48}]
    if {$x > $x2 + 1e-6} {
        error "$rh::cell: no site-grid x between [format %.3f $x1] and [format %.3f $x2]"
    }
    return [format %.2f $x]
}

proc fa::island {x1 x2 wn wp} {
    if {$wn == 0.50} {
        ndiff_mux [expr {$x1 - 0.15}] [expr {$x2 + 0.15}]
    } else {
        rh::ndiff [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $wn
    }
    rh::pdiff [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $wp
}

set pitch 0.51
set hp 0.255

# width of MN0 in the schematic
set wn_a 0.60

# Input inverters. AI inverter (two fingers on a rail each side) and the
# A inverter: rail, AN, AI, AN, rail, A, AN.
set r2 0.28
set g_an1 [expr {$r2 + $hp}]
set c_ai [expr {$r2 + $pitch}]
set g_an2 [expr {$r2 + 1.5 * $pitch}]
set r1 [expr {$r2 + 2 * $pitch}]
set g_a [expr {$r1 + 0.40}]
set c_an [expr {$g_a + $hp}]
# MN0 is narrower than the AI inverter's NMOS; the step stands on the rail column
rh::ndiff [expr {$r2 - 0.15}] [expr {$r1 + 0.15}] 0.65
rh::ndiff [expr {$r1 - 0.10}] [expr {$c_an + 0.15}] $wn_a
rh::pdiff [expr {$r2 - 0.15}] [expr {$c_an + 0.15}] 1.24
foreach g [list $g_an1 $g_an2 $g_a] {rh::gate $g}
fa::n $r2 rail
fa::p $r2 rail
fa::n $r1 rail
fa::p $r1 rail
# AI drain: a full column, AI leaves on L2
fa::n $c_ai full
fa::p $c_ai full
fa::vert $c_ai 0.50 3.28
# AN gates of the AI inverter: one pad on L1 at the rail column
rh::polycontact $r1 [fa::y L1] $g_an1 x
# AN drain: NMOS contact up to L1, PMOS contact out on T to a strip
fa::n $c_an L0 $wn_a
fa::vert $c_an 0.94 [expr {[fa::y L1] + 0.08}]
fa::p $c_an T

# gap between the A and B inverters: A pad and pin, AN strip, BI strip, BN pad
set i1_edge [expr {$c_an + 0.15}]
set a_pad [expr {$i1_edge + 0.22}]
set an_strip [expr {$a_pad + 0.48}]
set bi_strip [expr {$an_strip + 0.48}]
set bn_pad [expr {$bi_strip + 0.48}]
set i2_edge [expr {$bn_pad + 0.22}]

fa::jog $g_a 1.555 $a_pad [fa::y L4]
set a_pin [fa::grid_in [expr {$a_pad - 0.10}] [expr {$a_pad + 0.25}]]
rh::pin A $a_pin [fa::y L4] input
fa::wide $a_pin 2.13 [expr {[fa::y L4] + 0.105}] 0.29
fa::strip $an_strip [fa::y L1] [fa::y T]
fa::lane T [expr {$c_an - 0.08}] [expr {$an_strip + 0.13}]
fa::strip $bi_strip [fa::y B] [fa::y L5]

# B inverters: BI, BN gate, rail, B gate, BN
set c_bi [expr {$i2_edge + 0.15}]
set g_bn [expr {$c_bi + $hp}]
set r3 [expr {$c_bi + $pitch}]
set g_b [expr {$c_bi + 1.5 * $pitch}]
set c_bn [expr {$c_bi + 2 * $pitch}]
fa::island $c_bi $c_bn 0.60 1.24
foreach g [list $g_bn $g_b] {rh::gate $g}
fa::n $r3 rail
fa::p $r3 rail
# BI: NMOS on B and PMOS on L5, joined by the BI strip
fa::n $c_bi B
fa::p $c_bi L5
fa::lane B [expr {$bi_strip - 0.13}] [expr {$c_bi + 0.08}]
# BN gate from a pad on L0 in the gap
fa::jog $g_bn 1.265 $bn_pad [fa::y L0]
rh::poly_box [expr {$bn_pad - 0.15}] [fa::y L0] [expr {$bn_pad + 0.15}] 1.33
# BN: NMOS on L0, PMOS on T to the BN strip
fa::n $c_bn L0 0.60
fa::p $c_bn T

set i2_right [expr {$c_bn + 0.15}]
set b_pad [expr {$i2_right + 0.22}]
set bn_strip1 [expr {$b_pad + 0.48}]
fa::jog $g_b 1.555 $b_pad [fa::y L4]
set b_pin [fa::grid_in [expr {$b_pad - 0.10}] [expr {$b_pad + 0.25}]]
rh::pin B $b_pin [fa::y L4] input
fa::wide $b_pin 2.13 [expr {[fa::y L4] + 0.105}] 0.29
fa::strip $bn_strip1 [fa::y L0] [fa::y T]
fa::lane T [expr {$c_bn - 0.08}] [expr {$bn_strip1 + 0.13}]

# X and XN stage: the XN pair (BN/BI, gate AN, XN, gate AI, BI/BN), a gap
# whose strips feed the two inner columns, then the X pair (BI/BN, gate
# AN, X, gate AI, BN/BI)
set f0 [expr {$bn_strip1 + 0.22 + 0.15}]
set g_f1 [expr {$f0 + $hp}]
set xn [expr {$f0 + $pitch}]
set g_f2 [expr {$f0 + 1.5 * $pitch}]
set f2 [expr {$f0 + 2 * $pitch}]
fa::island $f0 $f2 0.65 1.24
foreach g [list $g_f1 $g_f2] {rh::gate $g}
fa::n $f0 L0
fa::p $f0 L5
# XN: NMOS on B, PMOS on L4, joined in Metal2; XN leaves on L3
fa::n $xn B
fa::p $xn L4
fa::jumper $xn 0.59 [fa::y L4]
fa::wide $xn [expr {[fa::y L3] - 0.08}] [expr {[fa::y L4] + 0.105}]
fa::wide $xn 0.44 0.76
fa::n $f2 B
fa::p $f2 T
rh::polycontact $g_f1 [fa::y L1] $g_f1 x
rh::polycontact $g_f2 [fa::y L2] $g_f2 x

set bi_strip2 [expr {$f2 + 0.15 + 0.22}]
set bn_strip2 [expr {$bi_strip2 + 0.48}]
set f2b [expr {$bn_strip2 + 0.22 + 0.15}]
fa::strip $bi_strip2 [fa::y B] [fa::y L5]
fa::strip $bn_strip2 [fa::y L0] [fa::y T]
fa::lane B [expr {$f2 - 0.08}] [expr {$f2b + 0.08}]
fa::lane T [expr {$f2 - 0.08}] [expr {$f2b + 0.08}]

set g_f3 [expr {$f2b + $hp}]
set x_col [expr {$f2b + $pitch}]
set g_f4 [expr {$f2b + 1.5 * $pitch}]
set f4 [expr {$f2b + 2 * $pitch}]
fa::island $f2b $f4 0.65 1.24
foreach g [list $g_f3 $g_f4] {rh::gate $g}
fa::n $f2b B
fa::p $f2b T
# X: NMOS on B, PMOS on T, joined in Metal2; X leaves on B
fa::n $x_col B
fa::p $x_col T
fa::jumper $x_col 0.59 3.19
fa::wide $x_col 0.44 0.76
fa::wide $x_col 3.07 3.32 0.40
fa::n $f4 L0
fa::p $f4 L5
rh::polycontact $g_f3 [fa::y L1] $g_f3 x
rh::polycontact $g_f4 [fa::y L2] $g_f4 x

# gap to the multiplexer: XN from L3 up to T, BN from L0 up to L3
set xn_strip [expr {$f4 + 0.15 + 0.22}]
set bn_strip3 [expr {$xn_strip + 0.48}]
fa::strip $xn_strip [fa::y L3] [fa::y T]
fa::strip $bn_strip3 [fa::y L0] [fa::y L3]

# SN multiplexer, X half: X/XN, CI, SN, CI, X/XN; its SN column joined in
# Metal2, SN leaves on L5
set m0 [expr {$bn_strip3 + 0.22 + 0.15}]
set g_m1 [expr {$m0 + $hp}]
set m1 [expr {$m0 + $pitch}]
set g_m2 [expr {$m0 + 1.5 * $pitch}]
set m2 [expr {$m0 + 2 * $pitch}]
fa::island $m0 $m2 0.50 0.67
foreach g [list $g_m1 $g_m2] {rh::gate $g}
fa::n $m0 B 0.50
fa::p $m0 T
fa::n $m2 B 0.50
fa::p $m2 T
fa::n $m1 L0 0.50
fa::p $m1 L5
fa::jumper $m1 0.99 2.80
fa::wide $m1 0.78 1.10
rh::polycontact $g_m2 [fa::y L4] $g_m1 x

# swap gap: XN from T down to L0 and B, X from B up to T
set sw_xn [expr {$m2 + 0.15 + 0.22}]
set sw_x [expr {$sw_xn + 0.48}]
set m3 [expr {$sw_x + 0.39}]
fa::strip $sw_xn [fa::y L0] [fa::y T]
fa::strip $sw_x [fa::y B] [fa::y T]
fa::lane L0 [expr {$sw_xn - 0.13}] [expr {$m3 + 0.08}]
fa::vert $m3 0.44 1.10

# SN multiplexer, XN half: XN/X, CN, SN, CN, XN/X; SN leaves on L0 and L5
set g_m3 [expr {$m3 + $hp}]
set m4 [expr {$m3 + $pitch}]
set g_m4 [expr {$m3 + 1.5 * $pitch}]
set m5 [expr {$m3 + 2 * $pitch}]
fa::island $m3 $m5 0.50 0.67
foreach g [list $g_m3 $g_m4] {rh::gate $g}
fa::n $m3 By 0.50
fa::p $m3 T
fa::n $m5 B 0.50
fa::p $m5 T
fa::n $m4 L0 0.50
fa::p $m4 L5

# gap to the S inverter: CN pad low, SN strip, CN drop
set cn_pad1 [expr {$m5 + 0.15 + 0.29}]
set sn_strip [expr {$cn_pad1 + 0.48}]
set cn_drop1 [expr {$sn_strip + 0.39}]
set r_s [expr {$cn_drop1 + 0.34}]
fa::jog $g_m4 1.50 $cn_pad1 [fa::y B]
rh::poly_box [expr {$g_m3 - 0.065}] 1.435 $g_m4 1.565
fa::strip $sn_strip [fa::y L0] [fa::y L5]
fa::vert $cn_drop1 0.44 1.10
fa::lane B [expr {$cn_pad1 - 0.13}] [expr {$cn_drop1 + 0.08}]

# S inverter: rail, SN, S
set g_sn [expr {$r_s + $hp}]
set s_col [expr {$r_s + $pitch}]
fa::island $r_s $s_col 0.65 1.24
rh::gate $g_sn
fa::n $r_s rail
fa::p $r_s rail
fa::jog $g_sn 1.62 $sn_strip
fa::n $s_col B
fa::p $s_col T

# gap to the CN inverter: S strip, CI pad and pin
set s_strip [expr {$s_col + 0.15 + 0.22}]
set ci_pad [expr {$s_strip + 0.48}]
set r_c [expr {$ci_pad + 0.22 + 0.15}]
fa::strip $s_strip [fa::y B] [fa::y T]
fa::lane B [expr {$s_col - 0.08}] [expr {$s_strip + 0.13}]
fa::lane T [expr {$s_col - 0.08}] [expr {$s_strip + 0.13}]
rh::pin S [fa::grid_in [expr {$s_col + 0.06}] [expr {$s_strip + 0.20}]] [fa::y T] output

# CN inverter: rail, CI, CN
set g_ci [expr {$r_c + $hp}]
set c_cn [expr {$r_c + $pitch}]
fa::island $r_c $c_cn 0.60 1.24
rh::gate $g_ci
fa::n $r_c rail
fa::p $r_c rail
# the CI pin stands on L5, where no lane passes, above its pad on L4
fa::jog $g_ci 1.555 $ci_pad [fa::y L4]
set ci_pin [fa::grid_in [expr {$ci_pad - 0.25}] [expr {$ci_pad + 0.15}]]
rh::pin CI $ci_pin [fa::y L5] input
fa::wide $ci_pin [fa::y L4] [fa::y L5] 0.16
rh::metal [expr {min($ci_pin, $ci_pad) - 0.08}] [expr {[fa::y L4] - 0.08}] \
    [expr {max($ci_pin, $ci_pad) + 0.08}] [expr {[fa::y L4] + 0.08}]
fa::n $c_cn L0 0.60
fa::p $c_cn T


# gap to the CO inverter: CN strip, CO strip
set cn_strip [expr {$c_cn + 0.15 + 0.22}]
set co_strip [expr {$cn_strip + 0.48}]
set co_col [expr {$co_strip + 0.22 + 0.15}]
fa::strip $cn_strip [fa::y L0] [fa::y T]
fa::lane T [expr {$c_cn - 0.08}] [expr {$cn_strip + 0.13}]
fa::strip $co_strip [fa::y B] [fa::y T]

# CO inverter: CO, CON, rail
set g_con [expr {$co_col + $hp}]
set r_co [expr {$co_col + $pitch}]
fa::island $co_col $r_co 0.65 1.24
rh::gate $g_con
fa::n $co_col B
fa::p $co_col T
fa::lane B [expr {$co_strip - 0.13}] [expr {$co_col + 0.08}]
fa::lane T [expr {$co_strip - 0.13}] [expr {$co_col + 0.08}]
rh::pin CO [fa::grid_in [expr {$co_strip + 0.06}] [expr {$co_col + 0.10}]] [fa::y T] output
fa::n $r_co rail
fa::p $r_co rail

# gap to the CON multiplexer: CN drop, CON strip, CN pad low
set cn_drop2 [expr {$r_co + 0.34}]
set con_strip [expr {$cn_drop2 + 0.39}]
set cn_pad2 [expr {$con_strip + 0.48}]
set m6 [expr {$cn_pad2 + 0.29 + 0.15}]
fa::jog $g_con 1.62 $con_strip
fa::strip $con_strip [fa::y L0] [fa::y L5]
fa::vert $cn_drop2 0.44 1.10
fa::lane B [expr {$cn_drop2 - 0.08}] [expr {$cn_pad2 + 0.13}]

# CON multiplexer, GN half: GN/PN, CN, CON, CN, GN/PN; CON leaves on L0 and L5
set g_m6 [expr {$m6 + $hp}]
set m7 [expr {$m6 + $pitch}]
set g_m7 [expr {$m6 + 1.5 * $pitch}]
set m8 [expr {$m6 + 2 * $pitch}]
fa::island $m6 $m8 0.50 0.67
foreach g [list $g_m6 $g_m7] {rh::gate $g}
fa::n $m6 B 0.50
fa::p $m6 T
fa::n $m8 B 0.50
fa::p $m8 T
fa::n $m7 L0 0.50
fa::p $m7 L5
fa::jog $g_m6 1.50 $cn_pad2 [fa::y B]
rh::poly_box $g_m6 1.435 [expr {$g_m7 + 0.065}] 1.565

# swap gap: PN from T down to L0, CON from T down to L5, GN from L5 down to B
set sw_pn [expr {$m8 + 0.15 + 0.22}]
set sw_con [expr {$sw_pn + 0.39}]
set sw_gn [expr {$sw_con + 0.39}]
set m9 [expr {$sw_gn + 0.22 + 0.15}]
fa::strip $sw_pn [fa::y L0] [fa::y T]
fa::vert $sw_con [fa::y L5] [fa::y T]
fa::strip $sw_gn [fa::y B] [fa::y L5]

# CON multiplexer, PN half: PN/GN, CI, CON, CI, PN/GN, and the pull-down and
# pull-up on one gate AI to a rail column; CON joined in Metal2, leaves on T
set g_m9 [expr {$m9 + $hp}]
set m10 [expr {$m9 + $pitch}]
set g_m10 [expr {$m9 + 1.5 * $pitch}]
set m11 [expr {$m9 + 2 * $pitch}]
set g_pull [expr {$m9 + 2.5 * $pitch}]
set r_p [expr {$m9 + 3 * $pitch}]
fa::ndiff_mux [expr {$m9 - 0.15}] [expr {$m11 + 0.15}]
rh::ndiff [expr {$m11 - 0.10}] [expr {$r_p + 0.15}] 0.65
rh::pdiff [expr {$m9 - 0.15}] [expr {$r_p + 0.15}] 0.67
foreach g [list $g_m9 $g_m10 $g_pull] {rh::gate $g}
fa::n $m9 L0 0.50
fa::p $m9 L5
fa::n $m11 L0 0.50
fa::p $m11 L5
fa::n $m10 B 0.50
fa::p $m10 T
fa::jumper $m10 0.59 3.19
fa::wide $m10 0.44 0.74
fa::wide $m10 3.07 3.32 0.40
rh::polycontact $g_m10 [fa::y L4] $g_m9 x
fa::n $r_p rail
fa::p $r_p rail
rh::polycontact $g_pull [fa::y L2] $g_pull x

# gap to the GN and PN stage: BN from L3 down to B, AN from L1 up to T,
# GN from L4 up to L5
set bn_strip4 [expr {$r_p + 0.15 + 0.24}]
set an_strip2 [expr {$bn_strip4 + 0.48}]
set p0 [expr {$an_strip2 + 0.22 + 0.15}]
fa::strip $bn_strip4 [fa::y B] [fa::y L3]
fa::strip $an_strip2 [fa::y L1] [fa::y T]

# GN and PN stage: the PN pair (BN/AN, gate AN, PN, gate AI, AN/BN), a gap
# whose strips feed the two inner columns, then the GN pair (AN/BN, gate AN,
# GN, gate AI, BN/AN)
set g_p1 [expr {$p0 + $hp}]
set pn [expr {$p0 + $pitch}]
set g_p2 [expr {$p0 + 1.5 * $pitch}]
set p2 [expr {$p0 + 2 * $pitch}]
fa::island $p0 $p2 0.65 1.24
foreach g [list $g_p1 $g_p2] {rh::gate $g}
fa::n $p0 B
fa::p $p0 T
# PN: NMOS on L0, PMOS on L5, joined in Metal2; PN leaves on L0
fa::n $pn L0
fa::p $pn L5
fa::jumper $pn 0.99 2.80
fa::wide $pn 2.65 2.98
fa::n $p2 L0
fa::p $p2 L5
rh::polycontact $g_p1 [fa::y L1] $g_p1 x
rh::polycontact $g_p2 [fa::y L2] $g_p2 x

set an_strip3 [expr {$p2 + 0.15 + 0.22}]
set bn_strip5 [expr {$an_strip3 + 0.48}]
set g0 [expr {$bn_strip5 + 0.22 + 0.15}]
fa::strip $an_strip3 [fa::y L0] [fa::y T]
fa::strip $bn_strip5 [fa::y B] [fa::y L5]
fa::lane L0 [expr {$p2 - 0.08}] [expr {$g0 + 0.08}]
fa::lane L5 [expr {$p2 - 0.08}] [expr {$g0 + 0.08}]

set g_g1 [expr {$g0 + $hp}]
set gn [expr {$g0 + $pitch}]
set g_g2 [expr {$g0 + 1.5 * $pitch}]
set g2 [expr {$g0 + 2 * $pitch}]
fa::island $g0 $g2 0.65 1.24
foreach g [list $g_g1 $g_g2] {rh::gate $g}
fa::n $g0 L0
fa::p $g0 L5
# GN: NMOS on L0, PMOS on L4, joined in Metal2; GN leaves on L4
fa::n $gn L0
fa::p $gn L4
fa::jumper $gn 0.99 [fa::y L4]
fa::wide $gn 0.84 1.10 0.36
fa::wide $gn [expr {[fa::y L4] - 0.105}] [expr {[fa::y L4] + 0.105}]
fa::n $g2 B
fa::p $g2 T
rh::polycontact $g_g1 [fa::y L1] $g_g1 x
rh::polycontact $g_g2 [fa::y L2] $g_g2 x

# Activ keeps half of Act.b from the cell's side
if {$g2 + 0.15 > $sites * $rh::site - 0.105} {
    error "rh_fa_1: the GN pair reaches x [format %.3f [expr {$g2 + 0.15}]], too close to the side of $sites sites"
}

# lanes: AN (L1) and AI (L2) through the cell, BN on L0 then L3, BI on L5,
# CI on L4, and the data of the multiplexers on B, L0, L5 and T
fa::lane L1 [expr {$r1 - 0.13}] [expr {$g_g1 + 0.13}]
fa::lane L2 [expr {$c_ai - 0.08}] [expr {$g_g2 + 0.13}]
fa::lane L0 [expr {$bn_pad - 0.13}] [expr {$bn_strip3 + 0.13}]
fa::lane L5 [expr {$bi_strip - 0.13}] [expr {$f4 + 0.08}]
fa::lane L3 [expr {$xn - 0.08}] [expr {$xn_strip + 0.13}]
fa::lane L3 [expr {$bn_strip3 - 0.13}] [expr {$bn_strip4 + 0.13}]
fa::lane B [expr {$x_col - 0.08}] [expr {$sw_x + 0.13}]
fa::lane T [expr {$xn_strip - 0.13}] [expr {$sw_xn + 0.13}]
fa::lane T [expr {$sw_x - 0.13}] [expr {$m5 + 0.08}]
fa::lane B [expr {$m3 - 0.08}] [expr {$m5 + 0.08}]
fa::lane L4 [expr {$g_m2 - 0.13}] [expr {$g_m10 + 0.13}]
fa::lane L5 [expr {$m1 - 0.13}] [expr {$sn_strip + 0.13}]
fa::lane L0 [expr {$m4 - 0.08}] [expr {$sn_strip + 0.13}]
fa::lane L0 [expr {$cn_drop1 - 0.08}] [expr {$cn_drop2 + 0.08}]
# right half
fa::lane L0 [expr {$con_strip - 0.13}] [expr {$m7 + 0.08}]
fa::lane L5 [expr {$con_strip - 0.13}] [expr {$sw_con + 0.08}]
fa::lane B [expr {$m6 - 0.08}] [expr {$sw_gn + 0.13}]
fa::lane T [expr {$m6 - 0.08}] [expr {$sw_pn + 0.13}]
fa::lane T [expr {$sw_con - 0.08}] [expr {$m10 + 0.08}]
fa::lane L0 [expr {$sw_pn - 0.13}] [expr {$pn + 0.08}]
fa::lane L5 [expr {$sw_gn - 0.13}] [expr {$m11 + 0.08}]
fa::lane L5 [expr {$m11 - 0.08}] [expr {$bn_strip4 + 0.13}]
fa::lane L4 [expr {$bn_strip4 - 0.13}] [expr {$gn + 0.08}]
fa::lane B [expr {$bn_strip4 - 0.13}] [expr {$g2 + 0.08}]
fa::lane T [expr {$an_strip2 - 0.13}] [expr {$g2 + 0.08}]
# GN steps from L4 up to L5 beside the BN strip's pad
fa::vert $bn_strip4 [fa::y L4] [fa::y L5]

# inner nets that the layout names for the checks and benches
rh::net_label AN $c_an [fa::y L1]
rh::net_label AI $c_ai 2.00
rh::net_label BN $c_bn [fa::y L0]
rh::net_label BI $c_bi [fa::y L5]
rh::net_label CN $c_cn [fa::y L0]
rh::net_label X $x_col [fa::y B]
rh::net_label XN [expr {$xn + 0.40}] [fa::y L3]
rh::net_label GN [expr {$gn - 0.40}] [fa::y L4]
rh::net_label PN [expr {$pn - 0.40}] [fa::y L0]
rh::net_label SN $m4 [fa::y L0]
rh::net_label CON $m7 [fa::y L0]
