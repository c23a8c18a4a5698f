# A copy is one node of one cell in one input state. Its bracket runs from
# lo, the greatest charge that held, to hi, the least that upset, which is
# empty until a trial upsets it. Charges are in fC.

namespace eval seu {
    variable first_top 20.0
    variable doublings 3
    variable halvings 7
    variable extra_halvings 4
    variable early_factor 2.0

    # hand check tolerance, a share at both ends
    variable hand_check_share 0.01
}

proc seu::largest {} {
    variable first_top
    variable doublings
    return [expr {$first_top * 2 ** $doublings}]
}

proc seu::new_copy {cell node state} {
    variable first_top
    variable halvings
    return [dict create cell $cell node $node state $state lo 0.0 hi "" \
        trial $first_top doublings 0 halvings 0 limit $halvings status running]
}

# A top that holds becomes the lower end of the doubled bracket, so the
# halvings after a doubling start from a charge known to hold.
proc seu::record {copy upset} {
    variable doublings
    set trial [dict get $copy trial]
    if {[dict get $copy hi] eq ""} {
        if {$upset} {
            dict set copy hi $trial
        } else {
            dict set copy lo $trial
            if {[dict get $copy doublings] >= $doublings} {
                dict set copy status held
                return $copy
            }
            dict incr copy doublings
            dict set copy trial [expr {2.0 * $trial}]
            return $copy
        }
    } else {
        if {$upset} {
            dict set copy hi $trial
        } else {
            dict set copy lo $trial
        }
        dict incr copy halvings
    }
    if {[dict get $copy halvings] >= [dict get $copy limit]} {
        dict set copy status done
    } else {
        dict set copy trial [expr {([dict get $copy lo] + [dict get $copy hi]) / 2.0}]
    }
    return $copy
}

# bracket of one copy, a held copy counting as the largest charge
proc seu::bracket {copy} {
    if {[dict get $copy status] eq "held"} {
        set largest [largest]
        return [dict create lo $largest hi $largest held 1]
    }
    return [dict create lo [dict get $copy lo] hi [dict get $copy hi] held 0]
}

# least of bracketed charges, an empty upper end unbounded
proc seu::least {brackets} {
    if {[llength $brackets] == 0} {
        error "the least of no charges"
    }
    set lo ""
    set hi ""
    set held 1
    foreach bracket $brackets {
        set this_lo [dict get $bracket lo]
        set this_hi [dict get $bracket hi]
        if {$lo eq "" || $this_lo < $lo} {
            set lo $this_lo
        }
        if {$this_hi ne "" && ($hi eq "" || $this_hi < $hi)} {
            set hi $this_hi
        }
    }
    foreach bracket $brackets {
        if {[dict get $bracket lo] == $lo && ![dict get $bracket held]} {
            set held 0
        }
    }
    return [dict create lo $lo hi $hi held $held]
}

# copy ids of each node of each cell
proc seu::groups {copies} {
    set groups [dict create]
    dict for {id copy} $copies {
        dict lappend groups [list [dict get $copy cell] [dict get $copy node]] $id
    }
    return $groups
}

proc seu::node_bracket {copies ids} {
    set brackets [list]
    foreach id $ids {
        lappend brackets [bracket [dict get $copies $id]]
    }
    return [least $brackets]
}

# node brackets of one cell, as a dict of node to bracket
proc seu::node_brackets {copies cell} {
    set nodes [dict create]
    dict for {key ids} [groups $copies] {
        lassign $key this_cell node
        if {$this_cell eq $cell} {
            dict set nodes $node [node_bracket $copies $ids]
        }
    }
    return $nodes
}

proc seu::cell_bracket {copies cell} {
    set nodes [node_brackets $copies $cell]
    if {[dict size $nodes] == 0} {
        error "$cell has no struck node"
    }
    return [least [dict values $nodes]]
}

# early stop of nodes wholly above twice their cell's least upper end
proc seu::early_stop {copies} {
    variable early_factor
    set cells [dict create]
    dict for {id copy} $copies {
        dict set cells [dict get $copy cell] 1
    }
    foreach cell [dict keys $cells] {
        set least_hi ""
        dict for {id copy} $copies {
            if {[dict get $copy cell] ne $cell} {
                continue
            }
            set hi [dict get [bracket $copy] hi]
            if {$hi ne "" && ($least_hi eq "" || $hi < $least_hi)} {
                set least_hi $hi
            }
        }
        if {$least_hi eq ""} {
            continue
        }
        dict for {key ids} [groups $copies] {
            if {[lindex $key 0] ne $cell} {
                continue
            }
            if {[dict get [node_bracket $copies $ids] lo] > $early_factor * $least_hi} {
                foreach id $ids {
                    if {[dict get $copies $id status] eq "running"} {
                        dict set copies $id status early
                    }
                }
            }
        }
    }
    return $copies
}

# rounds that each running copy may still need
proc seu::rounds_left {copies} {
    variable doublings
    set rounds [dict create]
    dict for {id copy} $copies {
        if {[dict get $copy status] ne "running"} {
            continue
        }
        set left [expr {[dict get $copy limit] - [dict get $copy halvings]}]
        if {[dict get $copy hi] eq ""} {
            incr left [expr {$doublings - [dict get $copy doublings] + 1}]
        }
        dict set rounds $id $left
    }
    return $rounds
}

# One round of trials. evaluate is a command prefix that takes copy id to
# trial charge and copy id to rounds left, and returns copy id to 1 for an
# upset.
proc seu::round {copies evaluate} {
    set trials [dict create]
    dict for {id copy} $copies {
        if {[dict get $copy status] eq "running"} {
            dict set trials $id [dict get $copy trial]
        }
    }
    if {[dict size $trials] == 0} {
        return $copies
    }
    set upsets [{*}$evaluate $trials [rounds_left $copies]]
    dict for {id trial} $trials {
        if {![dict exists $upsets $id]} {
            error "copy $id has no outcome at [format %.4f $trial] fC"
        }
        dict set copies $id [record [dict get $copies $id] [dict get $upsets $id]]
    }
    return $copies
}

proc seu::search {copies evaluate} {
    while {1} {
        set running 0
        dict for {id copy} $copies {
            if {[dict get $copy status] eq "running"} {
                incr running
            }
        }
        if {$running == 0} {
            return $copies
        }
        set copies [early_stop [round $copies $evaluate]]
    }
}

# ratio from brackets, decided when they do not overlap
proc seu::ratio {numerator denominator} {
    set lo [dict get $numerator lo]
    set hi [dict get $denominator hi]
    if {$hi eq "" || $hi <= 0} {
        error "a ratio over a charge with no upper end"
    }
    set value [expr {$lo / $hi}]
    set decided [expr {$lo >= $hi
        || ([dict get $numerator hi] ne "" && [dict get $numerator hi] <= [dict get $denominator lo])}]
    return [dict create value $value decided $decided]
}

# copies that may still hold their cell's least charge
proc seu::weakest {copies cell} {
    set cell_hi [dict get [cell_bracket $copies $cell] hi]
    set found [list]
    dict for {id copy} $copies {
        if {[dict get $copy cell] eq $cell && [dict get $copy status] eq "done"
                && ($cell_hi eq "" || [dict get $copy lo] < $cell_hi)} {
            lappend found $id
        }
    }
    return $found
}

# further halvings where a ratio's cells overlap
proc seu::refine {copies pairs evaluate} {
    variable halvings
    variable extra_halvings
    while {1} {
        set chosen [dict create]
        foreach pair $pairs {
            lassign $pair numerator denominator
            set result [ratio [cell_bracket $copies $numerator] [cell_bracket $copies $denominator]]
            if {[dict get $result decided]} {
                continue
            }
            foreach cell $pair {
                foreach id [weakest $copies $cell] {
                    if {[dict get $copies $id limit] < $halvings + $extra_halvings} {
                        dict set chosen $id 1
                    }
                }
            }
        }
        if {[dict size $chosen] == 0} {
            return $copies
        }
        foreach id [dict keys $chosen] {
            set copy [dict get $copies $id]
            dict incr copy limit
            dict set copy status running
            dict set copy trial [expr {([dict get $copy lo] + [dict get $copy hi]) / 2.0}]
            dict set copies $id $copy
        }
        set copies [round $copies $evaluate]
    }
}

# upset past VDD/2, extreme the least value of a high output or greatest of a low one
proc seu::upset {settled extreme vdd} {
    set half [expr {$vdd / 2.0}]
    if {$settled > $half} {
        return [expr {$extreme < $half}]
    }
    return [expr {$extreme > $half}]
}

# A device is on when its gate is past its source by more than VDD/2: an
# NMOS's gate above the lower of its two terminals, a PMOS's below the
# higher. A net is held when a path of on devices joins it to a rail or an
# input, which the drivers hold. The rest float in that state.
proc seu::held_nets {devices voltages vdd anchors} {
    set half [expr {$vdd / 2.0}]
    set held [dict create]
    foreach net $anchors {
        dict set held $net 1
    }
    set channels [list]
    foreach device $devices {
        lassign $device type drain gate source
        foreach net [list $drain $gate $source] {
            if {![dict exists $voltages $net]} {
                error "no voltage for net $net"
            }
        }
        set vd [dict get $voltages $drain]
        set vg [dict get $voltages $gate]
        set vs [dict get $voltages $source]
        if {$type eq "n"} {
            set on [expr {$vg - min($vd, $vs) > $half}]
        } else {
            set on [expr {max($vd, $vs) - $vg > $half}]
        }
        if {$on} {
            lappend channels [list $drain $source]
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach channel $channels {
            lassign $channel a b
            if {[dict exists $held $a] != [dict exists $held $b]} {
                dict set held $a 1
                dict set held $b 1
                set changed 1
            }
        }
    }
    return [dict keys $held]
}

proc seu::hand_check_holds {bracket expected} {
    variable hand_check_share
    set hi [dict get $bracket hi]
    if {$hi eq "" || [dict get $bracket held]} {
        return 0
    }
    set lo [expr {[dict get $bracket lo] * (1.0 - $hand_check_share)}]
    set hi [expr {$hi * (1.0 + $hand_check_share)}]
    return [expr {$lo <= $expected && $expected <= $hi}]
}

# text of a bracket for the tables
proc seu::describe {bracket {status ""}} {
    if {[dict get $bracket held]} {
        return "holds at [format %g [largest]] fC"
    }
    set lo [format %.3f [dict get $bracket lo]]
    if {[dict get $bracket hi] eq ""} {
        set text "above $lo fC"
    } else {
        set text "$lo to [format %.3f [dict get $bracket hi]] fC"
    }
    if {$status eq "early"} {
        append text " (stopped early)"
    }
    return $text
}

# figure of a charge, the bracket's upper end
proc seu::figure {bracket} {
    if {[dict get $bracket held]} {
        return [largest]
    }
    if {[dict get $bracket hi] eq ""} {
        error "a charge with no upper end has no figure"
    }
    return [dict get $bracket hi]
}
