# Liberty writer of the characteriser. Units, thresholds, operating
# conditions and table templates are taken from the kit's Liberty of the
# same corner, so that both libraries are read together.

namespace eval liberty {
    # library attributes of the kit that rh leaves out
    variable skipped {comment date revision default_operating_conditions default_wire_load
        default_wire_load_area default_wire_load_capacitance default_wire_load_mode
        default_wire_load_resistance default_wire_load_selection in_place_swap_mode}
    variable delay_template TIMING_DELAY_7x7ds1
    variable power_template POWER_7x7ds1
    variable max_capacitance 0.3
    variable min_capacitance 0.001
}

proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::quoted {value} {
    return "\"$value\""
}

# a group of the kit's Liberty, written again with the given name
proc liberty::group_text {group name indent} {
    set lines [list "$indent[dict get $group type] ($name) \{"]
    dict for {key value} [dict get $group attributes] {
        lappend lines "$indent  $key : $value;"
    }
    foreach item [dict get $group complex] {
        lassign $item key args
        set quoted [list]
        foreach arg $args {
            lappend quoted [quoted $arg]
        }
        lappend lines "$indent  $key ([join $quoted {, }]);"
    }
    lappend lines "$indent\}"
    return [join $lines \n]
}

proc liberty::table {type template index_1 index_2 rows indent} {
    set lines [list "$indent$type ($template) \{"]
    lappend lines "$indent  index_1 (\"[join $index_1 {, }]\");"
    lappend lines "$indent  index_2 (\"[join $index_2 {, }]\");"
    set formatted [list]
    foreach row $rows {
        set values [list]
        foreach value $row {
            lappend values [number $value]
        }
        lappend formatted "$indent    \"[join $values {, }]\""
    }
    lappend lines "$indent  values ( \\"
    lappend lines "[join $formatted ", \\\n"] \\"
    lappend lines "$indent  );"
    lappend lines "$indent\}"
    return [join $lines \n]
}

# Tables of one output, input and side state: delays and slews of each
# output direction, and the internal energy of the edge that gives that
# direction, shared among the outputs that the edge switches.
proc liberty::state_tables {arcs pin when output slews loads} {
    set tables [dict create]
    foreach kind {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
        dict set tables $kind [list]
    }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set rows [dict create]
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set entry [dict get $arcs $pin $when [list $i $j]]
            set switching [dict get $entry switching]
            set figures [dict get $entry figures]
            set sense [dict get $switching $output]
            set sharing [dict size $switching]
            foreach edge {1 2} {
                set rising [expr {($sense eq "positive_unate") == ($edge == 1)}]
                set direction [expr {$rising ? "rise" : "fall"}]
                dict lappend rows cell_$direction [dict get $figures $output d$edge]
                dict lappend rows ${direction}_transition [dict get $figures $output s$edge]
                dict lappend rows ${direction}_power [expr {[dict get $figures e$edge] / $sharing}]
            }
        }
        dict for {kind row} $rows {
            dict lappend tables $kind $row
        }
    }
    return $tables
}

# The default arc: at each grid point the slowest side state's delay and
# slew, and the mean of the states' energies.
proc liberty::default_tables {state_tables} {
    set tables [dict create]
    set first [lindex $state_tables 0]
    dict for {kind rows} $first {
        set result [list]
        for {set i 0} {$i < [llength $rows]} {incr i} {
            set row [list]
            for {set j 0} {$j < [llength [lindex $rows $i]]} {incr j} {
                set values [list]
                foreach state $state_tables {
                    lappend values [lindex [dict get $state $kind] $i $j]
                }
                if {[string match *power $kind]} {
                    set sum 0.0
                    foreach value $values {
                        set sum [expr {$sum + $value}]
                    }
                    lappend row [expr {$sum / [llength $values]}]
                } else {
                    lappend row [tcl::mathfunc::max {*}$values]
                }
            }
            lappend result $row
        }
        dict set tables $kind $result
    }
    return $tables
}

proc liberty::timing_group {pin sense when sdf_cond tables slews loads} {
    variable delay_template
    set lines [list "      timing () \{" "        related_pin : [quoted $pin];"]
    if {$sdf_cond ne ""} {
        lappend lines "        sdf_cond : [quoted $sdf_cond];"
    }
    lappend lines "        timing_sense : $sense;" "        timing_type : combinational;"
    if {$when ne ""} {
        lappend lines "        when : [quoted $when];"
    }
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines [table $kind $delay_template $slews $loads [dict get $tables $kind] "        "]
    }
    lappend lines "      \}"
    return [join $lines \n]
}

proc liberty::power_group {pin when tables slews loads} {
    variable power_template
    set lines [list "      internal_power () \{" "        related_pin : [quoted $pin];"]
    if {$when ne ""} {
        lappend lines "        when : [quoted $when];"
    }
    foreach kind {rise_power fall_power} {
        lappend lines [table $kind $power_template $slews $loads [dict get $tables $kind] "        "]
    }
    lappend lines "      \}"
    return [join $lines \n]
}

proc liberty::cell_text {cell result slews loads reference} {
    variable max_capacitance
    variable min_capacitance
    set description [dict get $result description]
    set arcs [dict get $result arcs]
    if {[dict get $result area] eq ""} {
        error "$cell: no area for the Liberty"
    }
    set lines [list "  cell ($cell) \{" "    area : [number [dict get $result area]];"]

    set leakage [dict get $result leakage]
    set sum 0.0
    dict for {when value} $leakage {
        set sum [expr {$sum + $value}]
    }
    lappend lines "    cell_leakage_power : [number [expr {$sum / [dict size $leakage]}]];"
    dict for {when value} $leakage {
        lappend lines "    leakage_power () \{" "      value : [number $value];" \
            "      when : [quoted $when];" "    \}"
    }

    # inputs: capacitance from the input's charge at the reference point
    foreach pin [dict get $description inputs] {
        set rises [list]
        set falls [list]
        dict for {when points} [dict get $arcs $pin] {
            set figures [dict get $points $reference figures]
            lappend rises [dict get $figures cin1]
            lappend falls [dict get $figures cin2]
        }
        set rise [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}]
        set fall [expr {[tcl::mathop::+ {*}$falls] / [llength $falls]}]
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      max_transition : [number [lindex $slews end]];" \
            "      capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
            "      rise_capacitance : [number $rise];" \
            "      rise_capacitance_range ([number [tcl::mathfunc::min {*}$rises]], [number [tcl::mathfunc::max {*}$rises]]);" \
            "      fall_capacitance : [number $fall];" \
            "      fall_capacitance_range ([number [tcl::mathfunc::min {*}$falls]], [number [tcl::mathfunc::max {*}$falls]]);" \
            "    \}"
    }

    foreach output [dict get $description outputs] {
        lappend lines "    pin ($output) \{" "      direction : output;" \
            "      function : [quoted [dict get $description functions $output]];" \
            "      min_capacitance : [number $min_capacitance];" \
            "      max_capacitance : [number $max_capacitance];"
        set powers [list]
        foreach pin [dict get $description inputs] {
            set states [list]
            set senses [list]
            dict for {when points} [dict get $arcs $pin] {
                set entry [dict get $points [lindex [dict keys $points] 0]]
                if {![dict exists $entry switching $output]} {
                    continue
                }
                set sense [dict get $entry switching $output]
                set tables [state_tables $arcs $pin $when $output $slews $loads]
                lappend states [list $when [cell::sdf_cond [dict get $entry state]] $sense $tables]
                lappend senses $sense
            }
            if {[llength $states] == 0} {
                continue
            }
            if {[llength [dict get $description inputs]] == 1} {
                lassign [lindex $states 0] when sdf_cond sense tables
                lappend lines [timing_group $pin $sense "" "" $tables $slews $loads]
                lappend powers [power_group $pin "" $tables $slews $loads]
                continue
            }
            set all_tables [list]
            foreach state $states {
                lassign $state when sdf_cond sense tables
                lappend lines [timing_group $pin $sense $when $sdf_cond $tables $slews $loads]
                lappend powers [power_group $pin $when $tables $slews $loads]
                lappend all_tables $tables
            }
            set senses [lsort -unique $senses]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            set tables [default_tables $all_tables]
            lappend lines [timing_group $pin $sense "" "" $tables $slews $loads]
            lappend powers [power_group $pin "" $tables $slews $loads]
        }
        lappend lines {*}$powers "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

proc liberty::write {path name kit corner results slews loads reference} {
    variable skipped
    variable delay_template
    variable power_template

    set lines [list "/* Generated by char/characterise.tcl (make liberty) from the netlists of signoff extract; do not edit. */" \
        "library ($name) \{"]
    dict for {key value} [dict get $kit attributes] {
        if {$key in $skipped} {
            continue
        }
        if {![string is double -strict $value] && ![regexp {^[A-Za-z_]\w*$} $value]} {
            set value [quoted $value]
        }
        lappend lines "  $key : $value;"
    }
    foreach item [dict get $kit complex] {
        lassign $item key args
        lappend lines "  $key ([join $args ,]);"
    }
    set conditions [lindex [libread::children $kit operating_conditions] 0]
    lappend lines [group_text $conditions $name "  "]
    lappend lines "  default_operating_conditions : $name;"
    lappend lines [group_text [libread::child $kit lu_table_template $delay_template] $delay_template "  "]
    lappend lines [group_text [libread::child $kit power_lut_template $power_template] $power_template "  "]

    # the kit's operating conditions must be the corner's
    foreach {key field} {voltage vdd temperature temp} {
        set kit_value [dict get $conditions attributes $key]
        if {abs($kit_value - [dict get $corner $field]) > 1e-6} {
            error "the kit's Liberty has $key $kit_value, corner [dict get $corner name] has [dict get $corner $field]"
        }
    }

    dict for {cell result} $results {
        lappend lines [cell_text $cell $result $slews $loads $reference]
    }
    lappend lines "\}"
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
