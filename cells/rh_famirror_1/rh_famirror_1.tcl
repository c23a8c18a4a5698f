source [file join [file dirname [info script]] .. .. layout template.tcl]

# Left to right: the CO inverter sharing its rail with the B-A carry stack,
# the CI-B-A carry island, the CI-A-B sum island ending in SN, and the
# CI-A-B sum stack sharing its rail with the S inverter. The islands break
# at CON and SN, so every CI gate and every gate beside a CON, SN or output
# column is led sideways under that column to a pad in a gap. The other
# gates have their pads on the gate, A at track 3 and B at track 2.
#
# Tracks: 0 NC1 and NS1, 1 CON, 2 B, 3 A, 4 CI, 5 SN, 6 PC1 and PS1.

rh::begin rh_famirror_1 24

namespace eval mirror {}

set wn 0.65
set wp 1.24

# contact spans; the PMOS contacts start clear of the pads at track 3
set n_span {0.55 1.05}
set p_span {2.20 3.23}

proc mirror::island {left right} {
    rh::ndiff [expr {$left - 0.15}] [expr {$right + 0.15}] $::wn
    rh::pdiff [expr {$left - 0.15}] [expr {$right + 0.15}] $::wp
}

# column of one net through both rows
proc mirror::full {x} {
    rh::ncontact $x {*}$::n_span
    rh::pcontact $x {*}$::p_span
    rh::metal [expr {$x - 0.08}] [expr {[lindex $::n_span 0] - 0.05}] \
        [expr {$x + 0.08}] [expr {[lindex $::p_span 1] + 0.05}]
}

# column of the rails
proc mirror::rail {x} {
    rh::ncontact $x {*}$::n_span
    rh::pcontact $x {*}$::p_span
    rh::metal [expr {$x - 0.08}] 0 [expr {$x + 0.08}] [expr {[lindex $::n_span 1] + 0.05}]
    rh::metal [expr {$x - 0.08}] [expr {[lindex $::p_span 0] - 0.05}] [expr {$x + 0.08}] $rh::row_height
}

# split column: the NMOS net on track 0, the PMOS net on track 6
proc mirror::split {x n_net p_net} {
    rh::ncontact $x {*}$::n_span
    rh::pcontact $x {*}$::p_span
    rh::track_via $n_net 0 $x
    rh::track_via $p_net 6 $x
}

# pad on the gate itself, its Metal1 grown away from the other pad height
proc mirror::pad {gate_x net track} {
    set y [rh::track $track]
    rh::polycontact $gate_x $y "" x
    rh::track_via $net $track $gate_x x
    if {$track == 2} {
        rh::metal [expr {$gate_x - 0.145}] [expr {$y - 0.105}] [expr {$gate_x + 0.145}] [expr {$y + 0.225}]
    } else {
        rh::metal [expr {$gate_x - 0.145}] [expr {$y - 0.225}] [expr {$gate_x + 0.145}] [expr {$y + 0.105}]
    }
}

# gate led sideways at jog_y under the column beside it to a pad at (x, y)
# in a gap
proc mirror::led {gate_x jog_y x y} {
    set half [expr {$rh::poly_width / 2.0}]
    rh::poly_box [expr {min($gate_x, $x) - $half}] [expr {$jog_y - $half}] \
        [expr {max($gate_x, $x) + $half}] [expr {$jog_y + $half}]
    rh::poly_box [expr {$x - $half}] [expr {min($jog_y, $y) - $half}] \
        [expr {$x + $half}] [expr {max($jog_y, $y) + $half}]
    rh::polycontact $x $y "" y
}

set pitch 0.51
set low 1.42
set high 1.84

# CO inverter and the B-A carry stack: CO, CON gate, rail, A, PC2, B, CON
set e0 0.93
set e1 [expr {$e0 + $pitch}]
set e3 [expr {$e0 + 3 * $pitch}]
mirror::island $e0 $e3
foreach index {0 1 2} {
    rh::gate [expr {$e0 + ($index + 0.5) * $pitch}]
}
mirror::full $e0
mirror::rail $e1
mirror::full $e3
rh::track_via CON 1 $e3
rh::net_label CON $e3 $high
set eg1 [expr {$e0 + 1.5 * $pitch}]
mirror::pad $eg1 A 3
rh::metal [expr {$eg1 - 0.145}] [expr {$high - 0.105}] 2.065 [expr {$high + 0.105}]
rh::pin A 1.92 $high input
rh::pin CO 0.96 $high output

# CON pad of the CO inverter in the left margin
set g0 [expr {$e0 - 0.42}]
mirror::led [expr {$e0 + 0.5 * $pitch}] $low $g0 $low
rh::track_via CON 1 $g0 x
rh::metal [expr {$g0 - 0.105}] [expr {[rh::track 1] - 0.145}] [expr {$g0 + 0.105}] $low

# carry island: CON, CI, PC1, B, rail, A, PC1
set f0 [expr {$e3 + 0.84}]
set f3 [expr {$f0 + 3 * $pitch}]
mirror::island $f0 $f3
foreach index {0 1 2} {
    rh::gate [expr {$f0 + ($index + 0.5) * $pitch}]
}
mirror::full $f0
rh::track_via CON 1 $f0
mirror::split [expr {$f0 + $pitch}] NC1 PC1
mirror::rail [expr {$f0 + 2 * $pitch}]
mirror::split $f3 NC1 PC1
rh::net_label NC1 [expr {$f0 + $pitch}] 0.80
rh::net_label PC1 [expr {$f0 + $pitch}] 2.70
mirror::pad [expr {$f0 + 1.5 * $pitch}] B 2
mirror::pad [expr {$f0 + 2.5 * $pitch}] A 3

# first gap: B from the carry stack's last gate, CI from the carry
# island's first; the CI pad reaches up to the pin
set g1 [expr {$e3 + 0.42}]
mirror::led [expr {$e3 - 0.5 * $pitch}] $low $g1 $low
rh::track_via B 2 $g1 x
rh::metal [expr {$g1 - 0.145}] [expr {$low - 0.105}] [expr {$g1 + 0.145}] [expr {$low + 0.225}]
mirror::led [expr {$f0 + 0.5 * $pitch}] $high $g1 [rh::track 4]
rh::track_via CI 4 $g1
rh::metal [expr {$g1 - 0.105}] [expr {[rh::track 4] - 0.145}] [expr {$g1 + 0.105}] [expr {[rh::track 5] + 0.105}]
rh::pin CI $g1 [rh::track 5] input

# first sum island: rail, CI, PS1, A, rail, B, PS1, CON, SN
set h0 [expr {$f3 + 0.84}]
set h4 [expr {$h0 + 4 * $pitch}]
mirror::island $h0 $h4
foreach index {0 1 2 3} {
    rh::gate [expr {$h0 + ($index + 0.5) * $pitch}]
}
mirror::rail $h0
mirror::split [expr {$h0 + $pitch}] NS1 PS1
mirror::rail [expr {$h0 + 2 * $pitch}]
mirror::split [expr {$h0 + 3 * $pitch}] NS1 PS1
mirror::full $h4
rh::track_via SN 5 $h4
rh::net_label SN $h4 $high
rh::net_label NS1 [expr {$h0 + $pitch}] 0.80
rh::net_label PS1 [expr {$h0 + $pitch}] 2.70
mirror::pad [expr {$h0 + 1.5 * $pitch}] A 3
mirror::pad [expr {$h0 + 2.5 * $pitch}] B 2

# second gap: CI of the first sum island
set g2 [expr {$f3 + 0.42}]
mirror::led [expr {$h0 + 0.5 * $pitch}] $high $g2 [rh::track 4]
rh::track_via CI 4 $g2
rh::metal [expr {$g2 - 0.145}] [expr {[rh::track 4] - 0.145}] [expr {$g2 + 0.145}] [expr {[rh::track 4] + 0.185}]

# sum stack and S inverter: SN, CI, PS3, A, PS2, B, rail, SN gate, S
set j0 [expr {$h4 + 0.84}]
set j4 [expr {$j0 + 4 * $pitch}]
mirror::island $j0 $j4
foreach index {0 1 2 3} {
    rh::gate [expr {$j0 + ($index + 0.5) * $pitch}]
}
mirror::full $j0
rh::track_via SN 5 $j0
mirror::rail [expr {$j0 + 3 * $pitch}]
mirror::full $j4
mirror::pad [expr {$j0 + 1.5 * $pitch}] A 3
set jg2 [expr {$j0 + 2.5 * $pitch}]
mirror::pad $jg2 B 2
rh::metal [expr {$jg2 - 0.145}] [expr {$low - 0.105}] 10.225 [expr {$low + 0.105}]
rh::pin B 10.08 $low input
rh::pin S 10.56 $low output

# third gap: CON of the first sum island's last gate, CI of the stack's first
set g3 [expr {$h4 + 0.42}]
mirror::led [expr {$h4 - 0.5 * $pitch}] $low $g3 $low
rh::track_via CON 1 $g3 x
rh::metal [expr {$g3 - 0.105}] [expr {[rh::track 1] - 0.145}] [expr {$g3 + 0.105}] $low
mirror::led [expr {$j0 + 0.5 * $pitch}] $high $g3 [rh::track 4]
rh::track_via CI 4 $g3
rh::metal [expr {$g3 - 0.145}] [expr {[rh::track 4] - 0.145}] [expr {$g3 + 0.145}] [expr {[rh::track 4] + 0.185}]

# SN pad of the S inverter in the right margin
set g4 [expr {$j4 + 0.42}]
mirror::led [expr {$j4 - 0.5 * $pitch}] $high $g4 $high
rh::track_via SN 5 $g4
rh::metal [expr {$g4 - 0.105}] $high [expr {$g4 + 0.105}] [expr {[rh::track 5] + 0.145}]

# The series nodes of the stacks carry contacts that join nothing, because
# Magic writes no label on diffusion that is not a port, and the spacing
# bench names nets by their Metal1 labels.
foreach {x n_net p_net} [list [expr {$e0 + 2 * $pitch}] NC2 PC2 \
        [expr {$j0 + $pitch}] NS3 PS3 [expr {$j0 + 2 * $pitch}] NS2 PS2] {
    rh::ncontact $x {*}$n_span
    rh::pcontact $x {*}$p_span
    rh::net_label $n_net $x 0.80
    rh::net_label $p_net $x 2.70
}

rh::tracks
