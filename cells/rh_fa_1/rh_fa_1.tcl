source [file join [file dirname [info script]] .. .. layout template.tcl]

# Left to right: the BI and BN inverters on a shared rail column, the XN
# and X branch pairs (straight gates A and AN, crossed data columns), the SN
# multiplexer as two transmission-gate islands, the S and CN inverters, the
# CO inverter, the CON multiplexer as two islands, the AN inverter, a BN
# jumper, the GN and PN branch pairs, and the pull-down and pull-up.
#
# Nets between the islands run on seven horizontal Metal2 tracks. A crossed
# column reaches the track of its NMOS net below its gate pad and that of
# its PMOS net above it. The gates of the multiplexer islands are split, so
# their pieces join by poly bars under the columns to pads in the gaps, and
# SN and CON run to the output inverters as poly between the bars.

rh::begin rh_fa_1 45

namespace eval fa {}

# column of one net through both rows
proc fa::full {x n p} {
    rh::ncontact $x {*}$n
    rh::pcontact $x {*}$p
    rh::metal [expr {$x - 0.08}] [expr {[lindex $n 0] - 0.05}] [expr {$x + 0.08}] [expr {[lindex $p 1] + 0.05}]
}

# column of the rails
proc fa::rail {x n p} {
    rh::ncontact $x {*}$n
    rh::pcontact $x {*}$p
    rh::metal [expr {$x - 0.08}] 0 [expr {$x + 0.08}] [expr {[lindex $n 1] + 0.05}]
    rh::metal [expr {$x - 0.08}] [expr {[lindex $p 0] - 0.05}] [expr {$x + 0.08}] $rh::row_height
}

# crossed column: NMOS net to a track below, PMOS net to a track above
proc fa::crossed {x n n_net n_track p p_net p_track} {
    rh::ncontact $x {*}$n
    rh::pcontact $x {*}$p
    rh::track_via $n_net $n_track $x x
    rh::track_via $p_net $p_track $x x
    set n_top [expr {max([lindex $n 1] + 0.05, [rh::track $n_track])}]
    set p_bottom [expr {min([lindex $p 0] - 0.05, [rh::track $p_track])}]
    rh::metal [expr {$x - 0.08}] [lindex $n 0] [expr {$x + 0.08}] $n_top
    rh::metal [expr {$x - 0.08}] $p_bottom [expr {$x + 0.08}] [lindex $p 1]
}

# gate pad of a crossed column, led from the gate at gate_x; its Metal1
# grows up or down, away from the stubs, to the minimum area
proc fa::pad {x net track gate_x grow} {
    set y [rh::track $track]
    rh::polycontact $x $y $gate_x x
    rh::track_via $net $track $x x
    if {$grow eq "up"} {
        rh::metal [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.225}]
    } elseif {$grow ne "down"} {
        error "$rh::cell: pad at x $x grows '$grow', not up or down"
    } else {
        rh::metal [expr {$x - 0.145}] [expr {$y - 0.29}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
}

# split gates of a transmission-gate island: the NMOS piece up to the low
# bar, the PMOS piece down from the high bar
proc fa::split_gate {x} {
    set half [expr {$rh::poly_width / 2.0}]
    rh::poly $x [expr {$rh::nmos_bottom - $rh::endcap}] [expr {$::low_bar + $half}]
    rh::poly $x [expr {$::high_bar - $half}] [expr {$rh::pmos_top + $rh::endcap}]
}

proc fa::bar {y x1 x2} {
    set half [expr {$rh::poly_width / 2.0}]
    rh::poly_box $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# pad column in a gap: poly contacts at the given heights, Metal1 down or
# up to the vias
proc fa::gap {x pads net tracks} {
    set ys [list]
    foreach y $pads {
        rh::polycontact $x $y "" y
        lappend ys [expr {$y - 0.13}] [expr {$y + 0.13}]
    }
    foreach track $tracks {
        rh::track_via $net $track $x y
        lappend ys [expr {[rh::track $track] - 0.145}] [expr {[rh::track $track] + 0.145}]
    }
    set ys [lsort -real $ys]
    rh::metal [expr {$x - 0.105}] [lindex $ys 0] [expr {$x + 0.105}] [lindex $ys end]
}

set low_bar 1.42
set high_bar 2.26
set mid_line 1.84

# device heights
set wn_in 0.60
set wp_in 1.24
set wn_pass 0.65
set wp_pass 1.24
set wn_mux 0.50
set wp_mux 0.67
set wn_pull 0.65
set wp_pull 0.67
set wn_out 0.65
set wp_out 1.24

# PMOS contacts of a column with a gate pad on track 3, clear of its Metal1
set p_below_pad {2.20 3.23}

# BI and BN inverters: BI drain, BN gate, rail, B gate, BN drain
set bi 0.45
set g_bn 0.705
set r1 0.96
set g_b 1.215
set bn 1.47
set n [rh::ndiff [expr {$bi - 0.15}] [expr {$bn + 0.15}] $wn_in]
set p [rh::pdiff [expr {$bi - 0.15}] [expr {$bn + 0.15}] $wp_in]
set n_in [rh::span $n]
set p_in [rh::span $p]
rh::gate $g_bn
rh::gate $g_b
fa::full $bi $n_in $p_in
rh::track_via BI 0 $bi
rh::track_via BI 5 $bi
fa::rail $r1 {0.55 0.95} $p_below_pad
fa::full $bn $n_in $p_in
rh::track_via BN 1 $bn
rh::track_via BN 3 $bn
rh::track_via BN 6 $bn

# BN gate pad beside the rail, on track 3; B pad and pin below it
rh::polycontact [expr {$g_bn + 0.085}] $mid_line $g_bn
rh::track_via BN 3 $r1 x
rh::polycontact [expr {$g_b - 0.115}] 1.34 $g_b
rh::metal [expr {$r1 - 0.145}] 1.21 [expr {$g_b - 0.035}] 1.47
rh::pin B $r1 1.34 input

# branch pair: crossed column, gate A, output, gate AN, crossed column
proc pair_island {left out out_track} {
    set n [rh::ndiff [expr {$left - 0.15}] [expr {$left + 1.17}] $::wn_pass]
    set p [rh::pdiff [expr {$left - 0.15}] [expr {$left + 1.17}] $::wp_pass]
    set spans [list [rh::span $n] [rh::span $p]]
    rh::gate [expr {$left + 0.255}]
    rh::gate [expr {$left + 0.765}]
    set drain [expr {$left + 0.51}]
    fa::full $drain {*}$spans
    rh::track_via $out $out_track $drain
    rh::net_label $out $drain 2.00
    return $spans
}

# X and XN pairs: A pad on track 2 at the left column, AN pad on track 3 at
# the right one
set xn_pair 1.98
set x_pair 3.51
foreach {left out out_track n_left p_left n_right p_right} [list \
        $xn_pair XN 4 {BI 0} {BN 6} {BN 1} {BI 5} \
        $x_pair X 5 {BN 1} {BI 5} {BI 0} {BN 6}] {
    lassign [pair_island $left $out $out_track] n_span p_span
    set right [expr {$left + 1.02}]
    fa::crossed $left $n_span {*}$n_left $p_span {*}$p_left
    fa::pad $left A 2 [expr {$left + 0.255}] up
    fa::crossed $right $n_span {*}$n_right $p_below_pad {*}$p_right
    fa::pad $right AN 3 [expr {$left + 0.765}] down
}

# transmission-gate island of two fingers: data, split gate, SN or CON,
# split gate, data; its bars run to the gap pads
proc mux_island {left data data_track middle} {
    set n [rh::ndiff [expr {$left - 0.15}] [expr {$left + 1.17}] $::wn_mux]
    set p [rh::pdiff [expr {$left - 0.15}] [expr {$left + 1.17}] $::wp_mux]
    set n_span [rh::span $n]
    set p_span [rh::span $p]
    foreach offset {0 1.02} {
        fa::full [expr {$left + $offset}] $n_span $p_span
        rh::track_via $data $data_track [expr {$left + $offset}]
    }
    fa::full [expr {$left + 0.51}] $n_span $p_span
    rh::polycontact [expr {$left + 0.51}] $::mid_line
    rh::net_label $middle [expr {$left + 0.51}] 2.50
    fa::split_gate [expr {$left + 0.255}]
    fa::split_gate [expr {$left + 0.765}]
}

set gap_ci_sxn 5.02
set sxn 5.41
set gap_cn_s 6.82
set sx 7.21
set gap_ci_sx 8.62

fa::gap $gap_ci_sxn [list $high_bar] CI {1}
mux_island $sxn XN 4 SN
fa::bar $low_bar [expr {$sxn + 0.19}] $gap_cn_s
fa::bar $high_bar $gap_ci_sxn [expr {$sxn + 0.83}]
fa::gap $gap_cn_s [list $low_bar $high_bar] CN {0}
mux_island $sx X 5 SN
fa::bar $high_bar $gap_cn_s [expr {$sx + 0.83}]
fa::bar $low_bar [expr {$sx + 0.19}] $gap_ci_sx
fa::gap $gap_ci_sx [list $low_bar] CI {1}

# S and CN inverters on a shared rail column. The S inverter's NMOS is the
# wider, and its step lies Act.c past the SN gate. The CI pad sits over the
# CN inverter's source, where its Metal1 reaches down to track 1.
set s 9.12
set g_sn 9.375
set r2 9.63
set ci_pad 9.995
set g_ci 10.145
set cn 10.40
set n_s [rh::ndiff [expr {$s - 0.15}] [expr {$r2 + 0.06}] $wn_out]
set n_cn [rh::ndiff [expr {$r2 - 0.15}] [expr {$cn + 0.15}] $wn_in]
set p_s [rh::pdiff [expr {$s - 0.15}] [expr {$cn + 0.15}] $wp_out]
rh::gate $g_sn
rh::gate $g_ci
fa::full $s [rh::span $n_s] [rh::span $p_s]
rh::pin S $s [rh::track 5] output
fa::rail $r2 {0.55 0.99} [rh::span $p_s]
fa::full $cn [rh::span $n_cn] [rh::span $p_s]
rh::track_via CN 0 $cn
rh::polycontact $ci_pad $low_bar $g_ci
fa::gap $ci_pad {} CI {1}
rh::metal [expr {$ci_pad - 0.105}] [rh::track 1] [expr {$ci_pad + 0.105}] $low_bar

# SN from both islands to the S inverter's gate
rh::poly_box [expr {$sxn + 0.51}] [expr {$mid_line - 0.065}] $g_sn [expr {$mid_line + 0.065}]

# CO inverter, its CO diffusion RH.OUT.1 clear of the S diffusion
set r4 11.01
set g_con 11.265
set co 11.52
set n [rh::ndiff [expr {$r4 - 0.15}] [expr {$co + 0.15}] $wn_out]
set p [rh::pdiff [expr {$r4 - 0.15}] [expr {$co + 0.15}] $wp_out]
rh::gate $g_con
fa::rail $r4 [rh::span $n] [rh::span $p]
fa::full $co [rh::span $n] [rh::span $p]
rh::pin CO $co [rh::track 5] output

# CON multiplexer: GN island, then PN island
set gap_ci_cg 12.00
set cg 12.41
set gap_cn_c 13.82
set cp 14.21
set gap_ci_cp 15.62

fa::gap $gap_ci_cg [list $high_bar] CI {1}
rh::pin CI $gap_ci_cg [rh::track 4] input
mux_island $cg GN 5 CON
fa::bar $high_bar $gap_ci_cg [expr {$cg + 0.83}]
fa::bar $low_bar [expr {$cg + 0.19}] $gap_cn_c
fa::gap $gap_cn_c [list $low_bar $high_bar] CN {0}
mux_island $cp PN 4 CON
fa::bar $high_bar $gap_cn_c [expr {$cp + 0.83}]
fa::bar $low_bar [expr {$cp + 0.19}] $gap_ci_cp
fa::gap $gap_ci_cp [list $low_bar] CI {1}

# CON from both islands to the CO inverter's gate
rh::poly_box [expr {$g_con - 0.065}] [expr {$mid_line - 0.065}] [expr {$cp + 0.51}] [expr {$mid_line + 0.065}]

# AN inverter: its drain carries AN to track 1 for the NMOS side of the GN
# and PN pairs and to track 3 for the gate pads and their PMOS side
set r6 16.10
set g_a 16.355
set an 16.61
set n [rh::ndiff [expr {$r6 - 0.15}] [expr {$an + 0.15}] $wn_in]
set p [rh::pdiff [expr {$r6 - 0.15}] [expr {$an + 0.15}] $wp_in]
rh::gate $g_a
fa::rail $r6 {0.55 0.95} $p_below_pad
fa::full $an [rh::span $n] [rh::span $p]
rh::track_via AN 1 $an
rh::track_via AN 3 $an
fa::pad $r6 A 2 $g_a up

# BN jumper from track 6 down to track 0 for the GN and PN pairs
set jumper 17.00
fa::gap $jumper {} BN {0 6}

# GN and PN pairs. The A column of the GN pair has AN above its pad, so its
# NMOS contacts stop short and the pad's Metal1 grows down. The AN pad of
# each pair joins its AN stub.
set gn_pair 17.43
set pn_pair 18.96
lassign [pair_island $gn_pair GN 5] n_span p_span
fa::crossed $gn_pair {0.55 0.90} BN 0 $p_span AN 3
fa::pad $gn_pair A 2 [expr {$gn_pair + 0.255}] down
set right [expr {$gn_pair + 1.02}]
fa::crossed $right $n_span AN 1 $p_span BN 6
rh::polycontact $right $low_bar [expr {$gn_pair + 0.765}] x
rh::metal [expr {$right - 0.08}] 1.10 [expr {$right + 0.08}] $low_bar
lassign [pair_island $pn_pair PN 4] n_span p_span
fa::crossed $pn_pair $n_span AN 1 $p_span BN 6
fa::pad $pn_pair A 2 [expr {$pn_pair + 0.255}] up
set right [expr {$pn_pair + 1.02}]
fa::crossed $right $n_span BN 0 $p_span AN 3
rh::polycontact $right $mid_line [expr {$pn_pair + 0.765}] x

# pull-down and pull-up on one gate A, PN below and GN above; the A pad and
# pin sit on the rail column
set pg 20.61
set g_pull 20.865
set r5 21.12
set n [rh::ndiff [expr {$pg - 0.15}] [expr {$r5 + 0.15}] $wn_pull]
set p [rh::pdiff [expr {$pg - 0.15}] [expr {$r5 + 0.15}] $wp_pull]
rh::gate $g_pull
fa::crossed $pg [rh::span $n] PN 4 [rh::span $p] GN 5
fa::rail $r5 {0.55 0.95} [rh::span $p]
fa::pad $r5 A 2 $g_pull up
rh::metal [expr {$r5 - 0.145}] $low_bar [expr {$r5 + 0.145}] $mid_line
rh::pin A $r5 $mid_line input

# inner nets that the layout names for the spacing bench
rh::net_label BI $bi 0.80
rh::net_label BN $bn 0.80
rh::net_label CN $cn 0.80
rh::net_label AN $an 0.80

rh::tracks
