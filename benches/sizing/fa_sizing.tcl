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
            inn {MN0 MN1 MN2} inp {MP0 MP1 MP2} cnn {MN3} cnp {MP3}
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
}

# the schematic as simulation subcircuits, with some widths changed
proc sizing::netlist {cdl changes} {
    variable cell
    variable all_groups
    if {![dict exists $all_groups $cell]} {
        error "no device groups for cell $cell"
    }
    set groups [dict get $all_groups $cell]
    set widths [dict create]
    dict for {group width} $changes {
        if {![dict exists $groups $group]} {
            error "no device group $group"
        }
        foreach device [dict get $groups $group] {
            dict set widths $device $width
        }
    }
    set channel [open $cdl r]
    set lines [list]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(M\w+)\s+(.*)$} $line -> name rest]} {
            if {[dict exists $widths $name]} {
                if {![regsub {W=[0-9.]+u} $rest "W=[dict get $widths $name]u" rest]} {
                    error "$cdl: $name has no width to change"
                }
                dict unset widths $name
            }
            set line "X$name [string map {W= w= L= l=} $rest]"
        }
        lappend lines $line
    }
    close $channel
    if {[dict size $widths] > 0} {
        error "$cdl has no device [join [dict keys $widths] {, }]"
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
proc sizing::run {corner changes rundir {pins {a b ci}} {states {{0 0} {0 1} {1 0} {1 1}}}} {
    set vdd [dict get $corner vdd]
    set folder [file join $rundir [join [dict keys $changes] _]]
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

proc sizing::main {argv} {
    set corner_name ss
    set variants [dict create schematic {}]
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
                if {![regexp {^(\w+):([0-9.]+)$} $item -> group width] || ![string is double -strict $width] || $width <= 0} {
                    error "cannot read '$item' in '$word': a change is GROUP:WIDTH in um"
                }
                dict set changes $group $width
            }
            dict set variants $name $changes
        } else {
            error "cannot read '$word'"
        }
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set corner [char::corner [file join $::root signoff rh.limits.toml] $corner_name]
    dict for {name changes} $variants {
        set worst [run $corner $changes [file join $::root build sizing $sizing::cell $corner_name $name]]
        puts "$sizing::cell $name at $corner_name ([expr {[dict size $changes] ? $changes : "as drawn"}]), worst delays in ps:"
        foreach pin {a b ci} {
            set cells [list]
            foreach output {s co} {
                lappend cells [format "%-2s rise %6.1f fall %6.1f" $output \
                    [dict get $worst [list $pin $output rise]] [dict get $worst [list $pin $output fall]]]
            }
            puts [format "  %-2s  %s" $pin [join $cells "   "]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "fa_sizing: $message"
        exit 1
    }
}
