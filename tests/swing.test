package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

set cases tests/cases/swing
set run_root [file join $root build tests swing]
file delete -force $run_root
file mkdir $run_root

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc header {} {
    global env
    return [join [list \
        ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
        ".temp 25" \
        ".param vdd=1.2"] \n]
}

# The bench itself, with the test's header for the one signoff gives, the
# case's circuit in place of the cells and the case's probe list in place
# of the cells' nodes.
proc swing_deck {circuit probes} {
    global cases
    set lines [split [read_text benches/swing/swing.sp] \n]
    set deck [list "* swing bench on $circuit" [header]]
    set cells 0
    set probe_lines 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^x\S*\s.*\srh_\w+\s*$} $line]} {
            if {[incr cells] == 1} {
                lappend deck [string trimright [read_text [file join $cases $circuit.sp]]]
            }
        } elseif {[regexp {^\s*set probes = \(.*\)\s*$} $line]} {
            incr probe_lines
            lappend deck "set probes = ( $probes )"
        } else {
            lappend deck $line
        }
    }
    if {$cells == 0 || $probe_lines != 1} {
        error "benches/swing/swing.sp: $cells cell lines and $probe_lines probe lines, where the test needs cells and one probe line"
    }
    return [join $deck \n]
}

# Runs a deck with single-threaded ngspice in its own folder and returns its
# output, or fails with the first line that says ngspice went wrong.
proc run_deck {name deck} {
    global run_root
    set folder [file join $run_root $name]
    file mkdir $folder
    exec [info nameofexecutable] << "source char/characterise.tcl; char::write_spiceinit $folder"
    write_text [file join $folder deck.sp] $deck
    set status [catch {exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1"} output]
    write_text [file join $folder deck.log] $output
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|no such (vector|command)|not a valid .* line|Unable to open|^Warning from checkvalid|simulation\(s\) aborted} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    if {$status} {
        error "ngspice failed: [lindex [split $output \n] end]"
    }
    return $output
}

# 'name = number' lines of a run, as a dict; the bench prints each figure once
proc figures {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            if {[dict exists $found $name]} {
                error "$name is printed more than once"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc swing {name circuit probes} {
    return [figures [run_deck $name [swing_deck $circuit $probes]]]
}

# figures rounded to 0.01 percentage points
proc rounded {found names} {
    set result [list]
    foreach name $names {
        if {![dict exists $found $name]} {
            lappend result $name none
        } else {
            lappend result $name [format %.2f [dict get $found $name]]
        }
    }
    return $result
}

proc failure {name circuit probes} {
    if {[catch {swing $name $circuit $probes} message]} {
        return "failed: $message"
    }
    return "ran"
}

# the lone pass device, against a plain operating point of the same device

tcltest::test swing.lone_nmos {the bench's high_min_pct on a lone NMOS pass device is 100 V(source)/VDD of a plain operating point} -body {
    set bench [dict get [swing lone_nmos lone_nmos "lone source"] high_min_pct]
    set plain_deck [join [list "* lone NMOS pass device" [header] "vdd vdd 0 {vdd}" \
        [read_text $cases/lone_nmos.sp] ".control" "op" "print v(source)" ".endc" ".end"] \n]
    if {![regexp -line {^v\(source\)\s*=\s*(\S+)} [run_deck lone_nmos_plain $plain_deck] -> source]} {
        error "the plain operating point printed no v(source)"
    }
    set plain [expr {100.0 * $source / 1.2}]
    if {abs($bench - $plain) > 0.01} {
        return "the bench gives $bench% and the plain operating point [format %.4f $plain]%"
    }
    return "equal within 0.01 percentage points"
} -result "equal within 0.01 percentage points"

# a node counts as high only above half of VDD

tcltest::test swing.limits {a node at 51% of VDD is high and one at 49% is low} -body {
    rounded [swing limits dividers "divider n51 divider n49"] {high_min_pct low_max_pct}
} -result {high_min_pct 51.00 low_max_pct 49.00}

# the least high and the greatest low, whatever the order of the list

tcltest::test swing.order_rising {the least high and greatest low are picked from a list in rising order} -body {
    rounded [swing order_rising dividers "divider n5 divider n10 divider n90 divider n95"] {high_min_pct low_max_pct}
} -result {high_min_pct 90.00 low_max_pct 10.00}

tcltest::test swing.order_falling {the least high and greatest low are picked from a list in falling order} -body {
    rounded [swing order_falling dividers "divider n95 divider n90 divider n10 divider n5"] {high_min_pct low_max_pct}
} -result {high_min_pct 90.00 low_max_pct 10.00}

# figures of each cell, and a side with no node left unprinted

tcltest::test swing.cells {each cell's figures come from its own nodes, and a side with none is not printed} -body {
    set found [swing cells dividers "upper n95 lower n10 upper n90 lower n5"]
    rounded $found {high_min_pct low_max_pct upper_high_min_pct upper_low_max_pct lower_high_min_pct lower_low_max_pct}
} -result {high_min_pct 90.00 low_max_pct 10.00 upper_high_min_pct 90.00 upper_low_max_pct none lower_high_min_pct none lower_low_max_pct 10.00}

# the levels follow the eight input vectors

tcltest::test swing.vectors {nodes that follow inputs a and b are taken at every input vector} -body {
    rounded [swing vectors dividers "follow p follow q"] {high_min_pct low_max_pct}
} -result {high_min_pct 92.00 low_max_pct 4.00}

# runs that must fail

tcltest::test swing.missing_node {a probe of a node that does not exist fails the run} -body {
    failure missing_node dividers "divider n51 divider nowhere"
} -match glob -result "failed: ngspice: *nowhere*"

tcltest::test swing.garbled {a garbled deck fails the run} -body {
    failure garbled garbled "divider n51 divider n49"
} -match glob -result "failed: ngspice: *"

tcltest::cleanupTests
