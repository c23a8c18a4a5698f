# The hand check of block/sta.tcl's figures at one corner:
#  - the carry chain: the Liberty delays of the arcs on the path that
#    OpenSTA reports (the carry register's clock to Q, each carry, the gate
#    before the register's D), each looked up by hand in the Liberty tables
#    at the slew that the arc before it gives and at a load of the input
#    pins it drives plus its net's total capacitance in the extraction
#    (SPEF), as if the wire were a lumped capacitor; their sum must lie
#    within 10% of OpenSTA's chain delay;
#  - the cell area of each library: the netlist's instances counted and
#    multiplied by their Liberty areas, which must equal OpenSTA's sums
#    within 0.1%.
# Only the path's pins and edges and the slew at the first clock pin come
# from OpenSTA's report; every delay, slew and capacitance is read here.
#
#   tclsh block/handsum.tcl STA_REPORT CHAIN_REPORT NETLIST SPEF LIBERTY ...
#
# Exit 0 when both agree, 1 when either does not or an input cannot be
# read, 2 for a wrong command line.

set here [file dirname [file normalize [info script]]]
source [file join $here .. char libread.tcl]

namespace eval handsum {
    variable chain_limit 0.10
    variable area_limit 0.001
}

proc handsum::fail {message} {
    puts "handsum: $message"
    exit 1
}

proc handsum::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "$path cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# "name = value" lines of block/sta.tcl's report, with # notes
proc handsum::read_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            fail "$path: unreadable line '$line'"
        }
        dict set figures $name $value
    }
    foreach name {chain_ns area_um2.rh area_um2.kit} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            fail "$path: no number $name"
        }
    }
    return $figures
}

# Points of the data path from the launch clock pin to the endpoint, and
# the load lines: {points loads}. A point is {pin cell edge slew}.
proc handsum::read_chain {path} {
    set points [list]
    set loads [dict create]
    set state header
    foreach line [split [read_text $path] \n] {
        set trimmed [string trim $line]
        if {[string match "load *" $line]} {
            set fields [lrange $trimmed 1 end]
            if {[llength $fields] < 3} {
                fail "$path: a load line without a net or loads: '$line'"
            }
            dict set loads [lindex $fields 0] [lrange $fields 1 end]
            continue
        }
        switch -- $state {
            header {
                if {[string match {Fanout *Cap *Slew *Delay *Time *Description} $trimmed]} {
                    set state rule
                }
            }
            rule {
                if {![regexp {^-+$} $trimmed]} {
                    fail "$path: no rule under the heading"
                }
                set state clock
            }
            clock - data {
                if {[regexp {^([0-9.]+) +data arrival time$} $trimmed]} {
                    set state done
                    continue
                }
                if {[regexp {^(?:[0-9.]+ +){2,3}clock \S+ \((rise|fall) edge\)$} $trimmed]
                    || [regexp {^(?:[0-9.]+ +){2,3}clock network delay \((propagated|ideal)\)$} $trimmed]} {
                    if {$state eq "data"} {
                        fail "$path: a clock line inside the data path: '$line'"
                    }
                    continue
                }
                set numbers {}
                if {[regexp {^((?:[0-9.]+ +)+)([\^v]) +(\S+) +\((\S+)\)$} $trimmed -> numbers edge pin cell]} {
                    set numbers [string trim $numbers]
                    foreach number $numbers {
                        if {![string is double -strict $number]} {
                            fail "$path: unreadable point '$line'"
                        }
                    }
                    switch -- [llength $numbers] {
                        3 { set slew [lindex $numbers 0] }
                        5 { set slew [lindex $numbers 2] }
                        default { fail "$path: unreadable point '$line'" }
                    }
                    lappend points [list $pin $cell [expr {$edge eq "^" ? "rise" : "fall"}] $slew]
                    set state data
                    continue
                }
                fail "$path: unreadable line in the path: '$line'"
            }
        }
    }
    if {$state ne "done"} {
        fail "$path: no complete path (stopped at $state)"
    }
    if {[llength $points] < 3} {
        fail "$path: the path has [llength $points] points"
    }
    return [list $points $loads]
}

# total capacitance of each net in pF from a SPEF's *D_NET lines, by the
# net's name without escapes
proc handsum::read_spef {path} {
    set names [dict create]
    set caps [dict create]
    set scale ""
    set section ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^\*C_UNIT +([0-9.]+) +(PF|FF)$} $line -> value unit]} {
            set scale [expr {$value * ($unit eq "PF" ? 1.0 : 0.001)}]
        } elseif {$line eq "*NAME_MAP"} {
            set section names
        } elseif {[regexp {^\*D_NET +(\S+) +(\S+)$} $line -> net cap]} {
            set section nets
            if {![string is double -strict $cap]} {
                fail "$path: unreadable line '$line'"
            }
            if {[dict exists $names $net]} {
                set net [dict get $names $net]
            }
            dict set caps [string map {\\ ""} $net] $cap
        } elseif {$section eq "names" && [regexp {^(\*[0-9]+) +(\S+)$} $line -> index name]} {
            dict set names $index $name
        }
    }
    if {$scale eq ""} {
        fail "$path: no *C_UNIT of PF or FF"
    }
    if {[dict size $caps] == 0} {
        fail "$path: no *D_NET"
    }
    dict for {net cap} $caps {
        dict set caps $net [expr {$cap * $scale}]
    }
    return $caps
}

# Liberty files into one dict: cell name to {library cell-group}
proc handsum::read_libraries {paths} {
    set cells [dict create]
    foreach path $paths {
        if {![file isfile $path]} {
            fail "$path cannot be read"
        }
        if {[catch {libread::file $path} library]} {
            fail "$path: $library"
        }
        set attributes [dict get $library attributes]
        if {![dict exists $attributes time_unit] || [dict get $attributes time_unit] ne "1ns"} {
            fail "$path: the time unit is not 1ns"
        }
        set unit ""
        foreach item [dict get $library complex] {
            if {[lindex $item 0] eq "capacitive_load_unit"} {
                set unit [string map {" " ""} [join [lindex $item 1] ,]]
            }
        }
        if {[string tolower $unit] ne "1,pf"} {
            fail "$path: the capacitive load unit is not 1 pF ('$unit')"
        }
        foreach cell [libread::children $library cell] {
            dict set cells [lindex [dict get $cell args] 0] [list $library $cell]
        }
    }
    return $cells
}

proc handsum::cell {cells name} {
    if {![dict exists $cells $name]} {
        fail "no Liberty holds cell $name"
    }
    return [dict get $cells $name]
}

proc handsum::pin_group {cell name} {
    set found [libread::children $cell pin $name]
    if {[llength $found] != 1} {
        fail "cell [lindex [dict get $cell args] 0] has [llength $found] pins $name"
    }
    return [lindex $found 0]
}

# capacitance of an input pin for an edge at that pin
proc handsum::pin_capacitance {cells cellpin edge} {
    if {![regexp {^(\S+)/([^/]+)$} $cellpin -> name pin]} {
        fail "unreadable load '$cellpin'"
    }
    lassign [cell $cells $name] library cell
    set group [pin_group $cell $pin]
    set attributes [dict get $group attributes]
    foreach key [list ${edge}_capacitance capacitance] {
        if {[dict exists $attributes $key]} {
            return [dict get $attributes $key]
        }
    }
    fail "$cellpin has no capacitance"
}

# linear inter- or extrapolation between the two index points around x
proc handsum::bracket {index x} {
    set n [llength $index]
    if {$n == 1} {
        return [list 0 0 0.0]
    }
    set i 0
    while {$i < $n - 2 && $x > [lindex $index [expr {$i + 1}]]} {
        incr i
    }
    set x0 [lindex $index $i]
    set x1 [lindex $index [expr {$i + 1}]]
    return [list $i [expr {$i + 1}] [expr {($x - $x0) / double($x1 - $x0)}]]
}

# a table's value at an input slew and a load, by the template's order of
# variables
proc handsum::lookup {library table slew load} {
    set template [lindex [dict get $table args] 0]
    set group [libread::child $library lu_table_template $template]
    set first [libread::attribute $group variable_1]
    set second [libread::attribute $group variable_2]
    if {$first eq "input_net_transition" && $second eq "total_output_net_capacitance"} {
        set x $slew
        set y $load
    } elseif {$first eq "total_output_net_capacitance" && $second eq "input_net_transition"} {
        set x $load
        set y $slew
    } else {
        fail "template $template has variables $first and $second"
    }
    set rows [libread::table $table]
    lassign [bracket [libread::index $table index_1] $x] i0 i1 fx
    lassign [bracket [libread::index $table index_2] $y] j0 j1 fy
    set v00 [lindex $rows $i0 $j0]
    set v01 [lindex $rows $i0 $j1]
    set v10 [lindex $rows $i1 $j0]
    set v11 [lindex $rows $i1 $j1]
    foreach v [list $v00 $v01 $v10 $v11] {
        if {![string is double -strict $v]} {
            fail "table $template holds '$v'"
        }
    }
    return [expr {(1 - $fx) * (1 - $fy) * $v00 + (1 - $fx) * $fy * $v01
                  + $fx * (1 - $fy) * $v10 + $fx * $fy * $v11}]
}

# The greatest delay over the timing groups of an arc for an output edge,
# with the output slew of that group: {delay slew}.
proc handsum::arc {cells name from to edge slew load} {
    lassign [cell $cells $name] library cell
    set group [pin_group $cell $to]
    set best {}
    foreach timing [libread::children $group timing] {
        set attributes [dict get $timing attributes]
        if {![dict exists $attributes related_pin] || [dict get $attributes related_pin] ne $from} {
            continue
        }
        set type combinational
        if {[dict exists $attributes timing_type]} {
            set type [dict get $attributes timing_type]
        }
        if {$type ni {combinational rising_edge falling_edge}} {
            continue
        }
        set delays [libread::children $timing cell_$edge]
        set slews [libread::children $timing ${edge}_transition]
        if {[llength $delays] != 1 || [llength $slews] != 1} {
            continue
        }
        set delay [lookup $library [lindex $delays 0] $slew $load]
        set out [lookup $library [lindex $slews 0] $slew $load]
        if {$best eq "" || $delay > [lindex $best 0]} {
            set best [list $delay $out]
        }
    }
    if {$best eq ""} {
        fail "$name has no $from to $to arc with a $edge edge"
    }
    return $best
}

proc handsum::chain {figures points loads cells wires} {
    variable chain_limit
    set total 0.0
    set slew [lindex $points 0 3]
    set count 0
    for {set k 0} {$k < [llength $points] - 1} {incr k} {
        lassign [lindex $points $k] in_pin in_cell
        lassign [lindex $points [expr {$k + 1}]] out_pin out_cell out_edge
        set same [expr {[file dirname $in_pin] eq [file dirname $out_pin] && $in_cell eq $out_cell}]
        # the points alternate: an arc through a cell, then a wire
        if {$k % 2 == 1} {
            if {$same} {
                fail "the path report shows no input pin between $in_pin and $out_pin"
            }
            continue
        }
        if {!$same} {
            fail "the path report shows no arc from $in_pin to $out_pin (input pins left out?)"
        }
        if {![dict exists $loads $out_pin]} {
            fail "no load line for $out_pin"
        }
        set net [string map {\\ ""} [lindex [dict get $loads $out_pin] 0]]
        if {![dict exists $wires $net]} {
            fail "the extraction has no net $net"
        }
        set load [dict get $wires $net]
        foreach cellpin [lrange [dict get $loads $out_pin] 1 end] {
            set load [expr {$load + [pin_capacitance $cells $cellpin $out_edge]}]
        }
        lassign [arc $cells $in_cell [file tail $in_pin] [file tail $out_pin] $out_edge $slew $load] delay out
        puts [format "handsum:   %-18s %-3s to %-3s %-4s slew %.4f ns load %.4f pF: %.4f ns" \
                  $in_cell [file tail $in_pin] [file tail $out_pin] $out_edge $slew $load $delay]
        set total [expr {$total + $delay}]
        set slew $out
        incr count
    }
    if {$count == 0} {
        fail "the path holds no arc"
    }
    set sta [dict get $figures chain_ns]
    if {$sta <= 0} {
        fail "the report's chain delay is $sta ns"
    }
    set ratio [expr {$total / $sta}]
    set line [format "chain by hand %.4f ns over %d arcs against OpenSTA's %.4f ns, %+.1f%%" \
                  $total $count $sta [expr {100 * ($ratio - 1)}]]
    if {abs($ratio - 1) > $chain_limit} {
        fail "$line, outside [expr {100 * $chain_limit}]%"
    }
    puts "handsum: $line"
}

proc handsum::area {figures netlist cells} {
    variable area_limit
    set sums [dict create rh 0.0 kit 0.0]
    set counted 0
    foreach line [split [read_text $netlist] \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(} $line -> name instance]} {
            continue
        }
        if {$name in {module input output inout wire reg assign}} {
            continue
        }
        lassign [cell $cells $name] library cell
        set key [expr {[string match rh_* $name] ? "rh" : "kit"}]
        dict set sums $key [expr {[dict get $sums $key] + [libread::attribute $cell area]}]
        incr counted
    }
    if {$counted == 0} {
        fail "$netlist holds no instance"
    }
    foreach key {rh kit} {
        set hand [dict get $sums $key]
        set sta [dict get $figures area_um2.$key]
        if {abs($hand - $sta) > $area_limit * max(abs($sta), 1.0)} {
            fail [format "area of the %s cells by hand %.3f um2 against OpenSTA's %.3f um2" $key $hand $sta]
        }
    }
    puts [format "handsum: area by hand of %d instances, rh %.3f um2 and kit %.3f um2, equal to OpenSTA's" \
              $counted [dict get $sums rh] [dict get $sums kit]]
}

# the command; the tests source this file for its procedures alone
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh block/handsum.tcl STA_REPORT CHAIN_REPORT NETLIST SPEF LIBERTY ..."
        exit 2
    }
    lassign $argv report chain_report netlist spef
    set figures [handsum::read_figures $report]
    lassign [handsum::read_chain $chain_report] points loads
    set wires [handsum::read_spef $spef]
    set cells [handsum::read_libraries [lrange $argv 4 end]]
    handsum::chain $figures $points $loads $cells $wires
    handsum::area $figures $netlist $cells
}
