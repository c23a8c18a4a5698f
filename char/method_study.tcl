# Study of the characteriser's simulator settings: runs cells at one corner
# under a reference setting and under candidate settings, and compares every
# delay and slew of every candidate with the reference. A figure counts as
# outside when it differs by more than 0.5% and more than 1 ps, the bound of
# the step test. Not part of CI; a full grid of rh_fa_1 takes tens of
# minutes a setting.

set here [file dirname [file normalize [info script]]]
source [file join $here characterise.tcl]

namespace eval study {
    variable relative 0.005
    variable absolute_ps 1.0
}

proc study::usage {message} {
    if {$message ne ""} {
        puts stderr "method_study: $message"
    }
    puts stderr "usage: tclsh char/method_study.tcl -corner NAME \[-points LIST\] -reference SETTING \[-candidate SETTING ...\] CELL ...
  a SETTING is NAME=OPTIONS@STEPS, such as trap=method=trap reltol=1e-5 trtol=1@50"
    exit 2
}

proc study::setting {text} {
    if {![regexp {^(\w+)=(.+)@(\d+)$} $text -> name options steps]} {
        usage "setting '$text' is not NAME=OPTIONS@STEPS"
    }
    return [list $name $options $steps]
}

# one run of the characteriser; returns its seconds and its results
proc study::run {corner points setting cells rundir} {
    lassign $setting name options steps
    set char::spice_options $options
    set data [file join $rundir $name.data]
    set arguments [list -corner $corner -data $data -rundir [file join $rundir $name] -steps $steps]
    if {$points ne ""} {
        lappend arguments -points $points
    }
    set start [clock milliseconds]
    char::main [concat $arguments $cells]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open $data r]
    set results [dict get [read $channel] results]
    close $channel
    return [list $seconds $results]
}

# every delay and slew of a cell's arcs, keyed by pin, state, point,
# output and figure
proc study::figures {arcs} {
    set figures [dict create]
    dict for {pin states} $arcs {
        dict for {when points} $states {
            dict for {point entry} $points {
                dict for {output values} [dict get $entry figures] {
                    if {![regexp {^[A-Z]} $output]} {
                        continue
                    }
                    foreach key {d1 s1 d2 s2} {
                        dict set figures [list $pin $when $point $output $key] [dict get $values $key]
                    }
                }
            }
        }
    }
    return $figures
}

proc study::compare {reference candidate} {
    variable relative
    variable absolute_ps
    set count 0
    set outside 0
    set worst 0.0
    set worst_key ""
    dict for {key value} $reference {
        if {![dict exists $candidate $key]} {
            error "candidate has no figure $key"
        }
        set other [dict get $candidate $key]
        set difference [expr {abs($other - $value) * 1000.0}]
        set share [expr {$difference / ($value * 1000.0)}]
        incr count
        if {$difference > $absolute_ps && $share > $relative} {
            incr outside
        }
        if {$share > $worst} {
            set worst $share
            set worst_key "$key: [format %.2f [expr {$value * 1000}]] against [format %.2f [expr {$other * 1000}]] ps"
        }
    }
    return [list $count $outside $worst $worst_key]
}

proc study::main {argv} {
    set corner ""
    set points ""
    set reference ""
    set candidates [list]
    set cells [list]
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            -corner { set corner [lindex $argv [incr index]] }
            -points { set points [lindex $argv [incr index]] }
            -reference { set reference [setting [lindex $argv [incr index]]] }
            -candidate { lappend candidates [setting [lindex $argv [incr index]]] }
            default {
                if {[string index $word 0] eq "-"} {
                    usage "unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    if {$corner eq "" || $reference eq "" || [llength $cells] == 0} {
        usage "a corner, a reference and at least one cell are needed"
    }
    set rundir [file join build method_study $corner]
    file delete -force $rundir
    file mkdir $rundir

    lassign [run $corner $points $reference $cells $rundir] seconds results
    puts "[lindex $reference 0] ([lindex $reference 1], window over [lindex $reference 2]): [format %.1f $seconds] s"
    foreach candidate $candidates {
        lassign [run $corner $points $candidate $cells $rundir] seconds other
        puts "[lindex $candidate 0] ([lindex $candidate 1], window over [lindex $candidate 2]): [format %.1f $seconds] s"
        foreach cell $cells {
            lassign [compare [figures [dict get $results $cell arcs]] [figures [dict get $other $cell arcs]]] \
                count outside worst worst_key
            puts "  $cell: $outside of $count delays and slews outside 0.5% or 1 ps; the worst [format %.2f [expr {$worst * 100}]]% at $worst_key"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr "method_study: $message"
        exit 1
    }
}
