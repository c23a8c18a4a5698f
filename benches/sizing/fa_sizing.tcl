# Sizing study of a full adder on its schematic: the worst rising and
# falling delay of S and CO from each input, each output loaded by four kit
# sg13g2_inv_1. A variant such as passp:1.00 changes a group of widths.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root char ngspice.tcl]
source [file join $root char characterise.tcl]

namespace eval sizing {
    variable cell rh_fa_1
    variable all_groups {
        rh_fa_1 {
            ann {MN0} anp {MP0} ain {MN20A MN20B} aip {MP20A MP20B}
            inn {MN1 MN2} inp {MP1 MP2} cnn {MN3} cnp {MP3}
            passn {MN4 MN5 MN6 MN7 MN8 MN9 MN11 MN12} passp {MP4 MP5 MP6 MP7 MP8 MP9 MP11 MP12}
            muxn {MN14A MN14B MN15A MN15B MN16A MN16B MN17A MN17B}
            muxp {MP14A MP14B MP15A MP15B MP16A MP16B MP17A MP17B}
        }
        rh_famirror_1 {
            carryn {MN0 MN1 MN2 MN3 MN4} carryp {MP0 MP1 MP2 MP3 MP4}
            sumn {MN5 MN6 MN7 MN8 MN9 MN10 MN11} sump {MP5 MP6 MP7 MP8 MP9 MP10 MP11}
            outn {MN12 MN13} outp {MP12 MP13}
        }
    }

    # tried when no variant is given, the schematic first
    variable all_candidates {
        rh_fa_1 {
            schematic {}
            ai_one_finger {ain 0.65x1 aip 1.24x1}
            ai_three_fingers {ain 0.65x3 aip 1.24x3}
            an_nmos_0.65 {ann 0.65}
            mux_pmos_1.24 {muxp 1.24}
            first_stage_pmos_0.67 {passp 0.67}
        }
    }
}

# width in um and finger count (empty if as drawn) of one change: 1.24
# sets each device of a group, 1.24x3 also gives each of its fingered
# devices three fingers
proc sizing::read_change {change} {
    if {![regexp {^([0-9.]+)(?:x([0-9]+))?$} $change -> width fingers]
        || ![string is double -strict $width] || $width <= 0} {
        error "a change is WIDTH or WIDTHxFINGERS in um, not '$change'"
    }
    if {$fingers ne "" && ($fingers < 1 || $fingers > 26)} {
        error "fingers are 1 to 26, A to Z, not $fingers"
    }
    return [list $width $fingers]
}

# the schematic as simulation subcircuits, with some widths and finger
# counts changed
proc sizing::netlist {cdl changes} {
    variable cell
    variable all_groups
    if {![dict exists $all_groups $cell]} {
        error "no device groups for cell $cell"
    }
    set groups [dict get $all_groups $cell]
    set widths [dict create]
    set counts [dict create]
    dict for {group change} $changes {
        if {![dict exists $groups $group]} {
            error "no device group $group"
        }
        lassign [read_change $change] width count
        foreach device [dict get $groups $group] {
            dict set widths $device $width
            if {$count eq ""} {
                continue
            }
            if {![regexp {^(\w*\d)([A-Z])$} $device -> stem letter]} {
                error "group $group has $device, which is not a finger: a finger count needs fingers named like MN20A"
            }
            dict set counts $stem $count
        }
    }

    set channel [open $cdl r]
    set lines [list]
    set last_fingers [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(M\w+)\s+(.*)$} $line -> name rest]} {
            if {[dict exists $widths $name]} {
                if {![regsub {W=[0-9.]+u} $rest "W=[dict get $widths $name]u" rest]} {
                    error "$cdl: $name has no width to change"
                }
                dict unset widths $name
            }
            set rest [string map {W= w= L= l=} $rest]
            if {[regexp {^(\w*\d)([A-Z])$} $name -> stem letter] && [dict exists $counts $stem]} {
                set index [expr {[scan $letter %c] - [scan A %c]}]
                if {$index >= [dict get $counts $stem]} {
                    continue
                }
                dict set last_fingers $stem [list [llength $lines] $index $rest]
            }
            set line "X$name $rest"
        }
        lappend lines $line
    }
    close $channel
    if {[dict size $widths] > 0} {
        error "$cdl has no device [join [dict keys $widths] {, }]"
    }

    # added fingers follow the last drawn one, from the bottom up so that
    # the positions still hold
    set places [list]
    dict for {stem last} $last_fingers {
        lappend places [list {*}$last $stem]
    }
    foreach place [lsort -integer -decreasing -index 0 $places] {
        lassign $place position index rest stem
        set added [list]
        for {set finger [expr {$index + 1}]} {$finger < [dict get $counts $stem]} {incr finger} {
            lappend added "X$stem[format %c [expr {[scan A %c] + $finger}]] $rest"
        }
        set lines [linsert $lines [expr {$position + 1}] {*}$added]
    }
    return [join $lines \n]
}

proc sizing::full_adder {a b ci} {
    return [list [expr {$a ^ $b ^ $ci}] [expr {($a & $b) | ($a & $ci) | ($b & $ci)}]]
}

# keeps the greater of a key's delays
proc sizing::record {worstName key picoseconds} {
    upvar 1 $worstName worst
    if {![dict exists $worst $key] || $picoseconds > [dict get $worst $key]} {
        dict set worst $key $picoseconds
    }
}

# one measured delay in seconds from ngspice's output
proc sizing::delay {output name deck} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> seconds] || ![string is double -strict $seconds]} {
        error "no delay $name: see $deck"
    }
    return $seconds
}

# worst delays in ps of each input and output direction, over the given
# inputs and levels of the other two
proc sizing::run {corner changes folder {pins {a b ci}} {states {{0 0} {0 1} {1 0} {1 1}}}} {
    set vdd [dict get $corner vdd]
    file mkdir $folder
    char::write_spiceinit $folder
    variable cell
    set subcircuit [netlist [file join $::root cells $cell $cell.cdl] $changes]
    set worst [dict create]
    foreach pin $pins {
        set others [lsearch -all -inline -not -exact {a b ci} $pin]
        foreach levels $states {
            set deck [file join $folder d_${pin}_[join $levels ""].sp]
            set channel [open $deck w]
            puts $channel "* $cell sizing, input $pin"
            puts $channel ".lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_[dict get $corner process]"
            puts $channel ".temp [dict get $corner temp]"
            puts $channel ".option method=gear reltol=1e-4"
            puts $channel ".include [file join $::root build extracted sg13g2_inv_1.spice]"
            puts $channel $subcircuit
            puts $channel "vvdd vdd 0 $vdd"
            puts $channel "vvss vss 0 0"
            puts $channel "xdut a b ci s co vdd vss $cell"
            for {set load 0} {$load < 4} {incr load} {
                puts $channel "xls$load ls$load s vdd vss sg13g2_inv_1"
                puts $channel "xlc$load lc$load co vdd vss sg13g2_inv_1"
            }
            set state [dict create]
            foreach other $others level $levels {
                puts $channel "v$other $other 0 [expr {$vdd * $level}]"
                dict set state $other $level
            }
            puts $channel "v$pin $pin 0 pwl(0 0 1n 0 1.1n $vdd 6n $vdd 6.1n 0)"
            puts $channel ".control"
            puts $channel "tran 2p 11n"
            foreach edge {1 2} start {0.5n 5.5n} {
                foreach output {s co} {
                    puts $channel "meas tran ${output}$edge trig v($pin) val=[expr {$vdd / 2}] td=$start cross=1 targ v($output) val=[expr {$vdd / 2}] td=$start cross=1"
                }
            }
            puts $channel ".endc"
            puts $channel ".end"
            close $channel
            set output [exec sh -c "cd $folder && ngspice -b [file tail $deck] 2>&1"]
            foreach edge {1 2} {
                set now [dict merge $state [dict create $pin [expr {$edge == 1}]]]
                set before [dict merge $state [dict create $pin [expr {$edge != 1}]]]
                lassign [full_adder {*}[dict values [dict merge {a 0 b 0 ci 0} $now]]] s_now co_now
                lassign [full_adder {*}[dict values [dict merge {a 0 b 0 ci 0} $before]]] s_before co_before
                foreach name {s co} new [list $s_now $co_now] old [list $s_before $co_before] {
                    if {$new == $old} {
                        continue
                    }
                    set seconds [delay $output $name$edge $deck]
                    record worst [list $pin $name [expr {$new ? "rise" : "fall"}]] [expr {$seconds * 1e12}]
                }
            }
        }
    }
    return $worst
}

# the slower edge of each arc, as arc -> {edge ps}
proc sizing::slower_edges {worst} {
    set slower [dict create]
    foreach pin {a b ci} {
        foreach output {s co} {
            foreach edge {rise fall} {
                if {![dict exists $worst [list $pin $output $edge]]} {
                    error "no $edge delay of $pin to $output"
                }
                set delay($edge) [dict get $worst [list $pin $output $edge]]
                if {![string is double -strict $delay($edge)]} {
                    error "the $edge delay of $pin to $output is not a number: '$delay($edge)'"
                }
            }
            if {$delay(rise) > $delay(fall)} {
                dict set slower [list $pin $output] [list rise $delay(rise)]
            } else {
                dict set slower [list $pin $output] [list fall $delay(fall)]
            }
        }
    }
    return $slower
}

# Sums are compared as printed, to 0.1 ps, so that two sums that read the
# same are a tie and go to the candidate listed first.
proc sizing::slower_sum {slower} {
    set sum 0.0
    dict for {arc edge} $slower {
        set sum [expr {$sum + [lindex $edge 1]}]
    }
    return [format %.1f $sum]
}

# Picks the least sum of the slower edges from name -> worst. In a ripple
# chain every carry moves the same way, so the slower edge of an arc sets
# the chain, whatever the other edge does.
proc sizing::choose {results} {
    if {[dict size $results] == 0} {
        error "no candidate to choose from"
    }
    set chosen ""
    dict for {name worst} $results {
        if {[catch {slower_edges $worst} slower]} {
            error "candidate $name: $slower"
        }
        set sum [slower_sum $slower]
        if {$chosen eq "" || $sum < $least} {
            set chosen $name
            set least $sum
        }
    }
    return $chosen
}

# corner and candidates from the command line; -cell sets sizing::cell
proc sizing::arguments {argv} {
    variable all_candidates
    set corner_name ss
    set variants [dict create]
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word in {-corner -cell}} {
            if {$index + 1 >= [llength $argv]} {
                error "$word needs a name"
            }
            set value [lindex $argv [incr index]]
            if {$word eq "-corner"} {
                set corner_name $value
            } else {
                set sizing::cell $value
            }
        } elseif {[regexp {^([\w.]+)=(.+)$} $word -> name spec]} {
            set changes [dict create]
            foreach item [split $spec ,] {
                if {![regexp {^(\w+):(.+)$} $item -> group change]} {
                    error "cannot read '$item' in '$word': a change is GROUP:WIDTH or GROUP:WIDTHxFINGERS in um"
                }
                if {[catch {read_change $change} message]} {
                    error "cannot read '$item' in '$word': $message"
                }
                dict set changes $group $change
            }
            dict set variants $name $changes
        } else {
            error "cannot read '$word'"
        }
    }

    if {[dict size $variants] > 0} {
        set candidates [dict merge {schematic {}} $variants]
    } elseif {[dict exists $all_candidates $sizing::cell]} {
        set candidates [dict get $all_candidates $sizing::cell]
    } else {
        set candidates {schematic {}}
    }
    return [dict create corner $corner_name candidates $candidates]
}

proc sizing::describe {changes} {
    if {[dict size $changes] == 0} {
        return "as drawn"
    }
    set items [list]
    dict for {group change} $changes {
        lappend items $group:$change
    }
    return [join $items ,]
}

proc sizing::main {argv} {
    set options [arguments $argv]
    set corner_name [dict get $options corner]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set corner [char::corner [file join $::root signoff rh.limits.toml] $corner_name]

    set results [dict create]
    dict for {name changes} [dict get $options candidates] {
        set worst [run $corner $changes [file join $::root build sizing $sizing::cell $corner_name $name]]
        if {[catch {slower_edges $worst} slower]} {
            error "candidate $name: $slower"
        }
        dict set results $name $worst
        puts "$sizing::cell $name at $corner_name ([describe $changes]), worst delays in ps:"
        foreach pin {a b ci} {
            set cells [list]
            foreach output {s co} {
                lappend cells [format "%-2s rise %6.1f fall %6.1f" $output \
                    [dict get $worst [list $pin $output rise]] [dict get $worst [list $pin $output fall]]]
            }
            puts [format "  %-2s  %s" $pin [join $cells "   "]]
        }
        puts "  slower edges in ps:"
        foreach pin {a b ci} {
            set cells [list]
            foreach output {s co} {
                lassign [dict get $slower [list $pin $output]] edge delay
                lappend cells [format "%-2s %6.1f %-4s" $output $delay $edge]
            }
            puts [format "  %-2s  %s" $pin [join $cells "   "]]
        }
        puts "  sum of slower edges [slower_sum $slower] ps"
        flush stdout
    }

    set chosen [choose $results]
    puts "$sizing::cell at $corner_name: chosen $chosen, sum of slower edges [slower_sum [slower_edges [dict get $results $chosen]]] ps"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "fa_sizing: $message"
        exit 1
    }
}
