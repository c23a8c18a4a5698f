source [file join [file dirname [info script]] .. .. layout template.tcl]

# Left to right: the CO inverter sharing its rail with the B-A carry stack,
# the CI-B-A carry island, the CI-A-B sum island ending in SN, and the CI-A-B
# sum stack sharing its rail with the S inverter, wired in Metal1 and GatPoly
# alone. Six lanes run along the cell: B and A on the two where gate pads
# fit, CI and CON above them, and the lowest and highest for the series
# nodes over a rail column and for the two sides of CON and SN. CON and SN
# keep their NMOS and PMOS drains apart so that the lanes pass them, and
# join the two sides at the gate of their output inverter. The CI gates and
# the CON gate of the sum island stand beside a drain column and take their
# net in GatPoly from a pad in the gap.

rh::begin rh_famirror_1 22

set pitch 0.51
set half 0.08
set metal_space 0.18
set poly_space 0.18
set endcap 0.05

set lane_low 1.02
set lane_b 1.37
set lane_a 1.71
set lane_ci 2.05
set lane_con 2.39
set lane_high 2.73

# poly bars under a drain column
set bar_bottom 1.47
set bar_top 1.60

# A pad in a gap stands 0.37 from a column (Activ enclosure, Gat.d, half a
# pad), a poly strip 0.285.
set gap_pad 0.37
set gap_strip 0.285

proc lane {y x1 x2} {
    rh::metal $x1 [expr {$y - $::half}] $x2 [expr {$y + $::half}]
}

proc vertical {x y1 y2} {
    rh::metal [expr {$x - $::half}] $y1 [expr {$x + $::half}] $y2
}

proc island {left right} {
    rh::ndiff [expr {$left - 0.15}] [expr {$right + 0.15}] 0.65
    rh::pdiff [expr {$left - 0.15}] [expr {$right + 0.15}] 1.24
}

proc column {x n p} {
    rh::ncontact $x {*}$n
    rh::pcontact $x {*}$p
}

proc rail {x n p} {
    column $x $n $p
    vertical $x 0 [expr {[lindex $n 1] + $::endcap}]
    vertical $x [expr {[lindex $p 0] - $::endcap}] $rh::row_height
}

# drain column of an output
proc output {x} {
    column $x $::n_full $::p_full
    vertical $x [expr {[lindex $::n_full 0] - $::endcap}] [expr {[lindex $::p_full 1] + $::endcap}]
}

# gate pad on its lane, moved off the gate by shift where a neighbour's pad is near
proc pad {gate y {shift 0}} {
    rh::polycontact [expr {$gate + $shift}] $y $gate x
}

# pad in a gap, led in GatPoly down a strip and along a bar under the
# drain column to the gate
proc fed {x y strip gate endcap} {
    rh::polycontact $x $y "" $endcap
    rh::poly_box [expr {$strip - 0.065}] $::bar_bottom [expr {$strip + 0.065}] $y
    rh::poly_box [expr {min($strip, $gate) - 0.065}] $::bar_bottom \
        [expr {max($strip, $gate) + 0.065}] $::bar_top
}

# contact spans: full ones, and ones that keep Metal1's space from a lane
proc above {y} {
    return [list [expr {$y + $::half + $::metal_space + $::endcap}] 3.23]
}
set n_full {0.55 1.06}
set n_low [list 0.55 [expr {$lane_low - $half - $metal_space - $endcap}]]
set p_full {2.13 3.23}
set p_above_ci [above $lane_ci]
set p_above_con [above $lane_con]
set p_high [above $lane_high]

# columns: CO inverter and B-A carry stack
set co 0.45
set g_co [expr {$co + 0.5 * $pitch}]
set e_rail [expr {$co + $pitch}]
set e_a [expr {$co + 1.5 * $pitch}]
set e_mid [expr {$co + 2 * $pitch}]
set e_b [expr {$co + 2.5 * $pitch}]
set e_con [expr {$co + 3 * $pitch}]

# The CI pin and pad share the first gap. The carry island starts where
# its CON column clears the corner of the pin's landing by Metal1's space.
set ci_pin 2.40
set f_con 2.77
set ci_pad1 [expr {($e_con + $f_con) / 2.0}]
set f_ci [expr {$f_con + 0.5 * $pitch}]
set f_nc1 [expr {$f_con + $pitch}]
set f_b [expr {$f_con + 1.5 * $pitch}]
set f_rail [expr {$f_con + 2 * $pitch}]
set f_a [expr {$f_con + 2.5 * $pitch}]
set f_nc1b [expr {$f_con + 3 * $pitch}]

set ci_pad2 [expr {$f_nc1b + $gap_pad}]
set h_rail [expr {$f_nc1b + 2 * $gap_pad}]
set h_ci [expr {$h_rail + 0.5 * $pitch}]
set h_ns1 [expr {$h_rail + $pitch}]
set h_a [expr {$h_rail + 1.5 * $pitch}]
set h_rail2 [expr {$h_rail + 2 * $pitch}]
set h_b [expr {$h_rail + 2.5 * $pitch}]
set h_ns1b [expr {$h_rail + 3 * $pitch}]
set h_con [expr {$h_rail + 3.5 * $pitch}]
set h_sn [expr {$h_rail + 4 * $pitch}]

# last gap: the CON pad high beside the SN column, the CI pad low beside the next
set con_strip [expr {$h_sn + $gap_strip}]
set con_pad [expr {$h_sn + $gap_pad}]
set ci_pad3 [expr {$con_strip + 0.065 + $poly_space + 0.15}]
set j_sn [expr {$ci_pad3 + $gap_pad}]
set j_ci [expr {$j_sn + 0.5 * $pitch}]
set j_ns3 [expr {$j_sn + $pitch}]
set j_a [expr {$j_sn + 1.5 * $pitch}]
set j_ns2 [expr {$j_sn + 2 * $pitch}]
set j_b [expr {$j_sn + 2.5 * $pitch}]
set j_rail [expr {$j_sn + 3 * $pitch}]
set g_s [expr {$j_sn + 3.5 * $pitch}]
set s [expr {$j_sn + 4 * $pitch}]

# islands and gates
island $co $e_con
island $f_con $f_nc1b
island $h_rail $h_sn
island $j_sn $s
foreach x [list $g_co $e_a $e_b $f_ci $f_b $f_a $h_ci $h_a $h_b $h_con $j_ci $j_a $j_b $g_s] {
    rh::gate $x
}

# CO inverter and B-A carry stack
output $co
rail $e_rail $n_low $p_above_con
column $e_mid $n_low $p_above_con
column $e_con $n_full $p_above_ci
pad $e_a $lane_a 0.055
pad $e_b $lane_b 0.055

# CON joins its two sides at the CO inverter's gate, Metal1's space from CO
set con_join [expr {$co + 2 * $half + $metal_space}]
vertical $con_join [expr {$lane_low - $half}] [expr {$lane_con + $half}]
rh::polycontact $con_join $lane_a $g_co y
lane $lane_low [expr {$con_join - $half}] [expr {$e_con + $half}]
lane $lane_con [expr {$con_join - $half}] [expr {$e_con + $half}]

# first gap: CON below and above, CI pad and pin
rh::metal [expr {$e_con - $half}] 0.50 [expr {$f_con + $half}] 0.66
lane $lane_high [expr {$e_con - $half}] [expr {$f_con + $half}]
fed $ci_pad1 $lane_ci $ci_pad1 $f_ci x

# carry island
column $f_con $n_full $p_above_ci
column $f_nc1 $n_full $p_above_con
rail $f_rail $n_low $p_high
column $f_nc1b $n_full $p_above_con
lane $lane_low [expr {$f_nc1 - $half}] [expr {$f_nc1b + $half}]
lane $lane_high [expr {$f_nc1 - $half}] [expr {$f_nc1b + $half}]
pad $f_b $lane_b
pad $f_a $lane_a

# second gap: CI pad
fed $ci_pad2 $lane_ci $ci_pad2 $h_ci x

# sum island
rail $h_rail $n_full $p_above_con
column $h_ns1 $n_full $p_above_con
rail $h_rail2 $n_low $p_high
column $h_ns1b $n_full $p_above_con
column $h_sn $n_full $p_above_con
lane $lane_low [expr {$h_ns1 - $half}] [expr {$h_ns1b + $half}]
lane $lane_high [expr {$h_ns1 - $half}] [expr {$h_ns1b + $half}]
pad $h_a $lane_a
pad $h_b $lane_b

# last gap: SN below and above, CON up to its pad, CI pad
rh::metal [expr {$h_sn - $half}] 0.50 [expr {$j_sn + $half}] 0.66
rh::metal [expr {$h_sn - $half}] 3.12 [expr {$j_sn + $half}] 3.28
fed $con_pad $lane_high $con_strip $h_con y
vertical $con_pad [expr {$lane_con - $half}] [expr {$lane_high + 0.13}]
fed $ci_pad3 $lane_ci $ci_pad3 $j_ci x

# sum stack and S inverter
column $j_sn $n_full $p_above_ci
column $j_ns3 $n_low $p_above_con
column $j_ns2 $n_low $p_above_con
rail $j_rail $n_low $p_above_con
output $s
pad $j_a $lane_a -0.055
pad $j_b $lane_b -0.055

# SN joins its two sides at the S inverter's gate, Metal1's space from S
set sn_join [expr {$s - 2 * $half - $metal_space}]
vertical $sn_join [expr {$lane_low - $half}] [expr {$lane_con + $half}]
rh::polycontact $sn_join $lane_a $g_s y
lane $lane_low [expr {$j_sn - $half}] [expr {$sn_join + $half}]
lane $lane_con [expr {$j_sn - $half}] [expr {$sn_join + $half}]

# lanes through the islands
lane $lane_b [expr {$e_b + 0.055 - 0.13}] [expr {$j_b - 0.055 + 0.13}]
lane $lane_a [expr {$e_a + 0.055 - 0.13}] [expr {$j_a - 0.055 + 0.13}]
lane $lane_ci [expr {$ci_pad1 - 0.13}] [expr {$ci_pad3 + 0.13}]
lane $lane_con [expr {$f_con - $half}] [expr {$con_pad + $half}]

# Metal1 of the series nodes below lane_low is too short for Metal1's
# minimum area, so it is widened within Metal1's space of its neighbours.
foreach {x left right} [list $e_mid 0.175 0.175 $j_ns3 0.25 0.10 $j_ns2 0.23 0.12] {
    rh::metal [expr {$x - $left}] [expr {[lindex $n_low 0] - $endcap}] \
        [expr {$x + $right}] [expr {[lindex $n_low 1] + $endcap}]
}

# A landing is 0.05 taller than a lane, so each input pin stands where a
# neighbouring lane is missing and leans away from the one that is there.
rh::pin CO 0.48 2.80 output
rh::pin A 1.44 1.75 input
rh::pin CI $ci_pin 2.09 input
rh::pin B 7.68 1.335 input
rh::pin S 10.08 2.80 output

# Inner nets. The series nodes carry contacts that join nothing, because
# Magic writes no label on diffusion that is not a port.
rh::net_label CON $e_con 0.80
rh::net_label SN $h_sn 0.80
rh::net_label NC1 $f_nc1 0.80
rh::net_label PC1 $f_nc1 2.95
rh::net_label NS1 $h_ns1 0.80
rh::net_label PS1 $h_ns1 2.95
foreach {x n_net p_net} [list $e_mid NC2 PC2 $j_ns3 NS3 PS3 $j_ns2 NS2 PS2] {
    rh::net_label $n_net $x 0.63
    rh::net_label $p_net $x 2.95
}
