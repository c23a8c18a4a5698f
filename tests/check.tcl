# make check: builds the cells, runs the KLayout LVS gate, the hardening
# deck, the characterisation, the block's flow with its timing, the truth
# table, the block's testbench, the project's own tests and signoff, prints
# each stage's time, both adders' upset table and the open rows of
# signoff/pending, and ends with one line "N passed, N failed".

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Each stage's budget in minutes on two cores. The watchdog at twice the
# budget only turns a hang into a failure that names the stage.
set stages {
    cells      2  {make cells}
    klvs       2  {make klvs}
    hardening  1  {make hardening}
    liberty    12 {make characterisation}
    block      8  {make block}
    truth      1  {make truth}
    blocksim   1  {make block-sim}
    tests      2  {tclsh tests/all.tcl}
    signoff    24 {signoff run signoff/rh.toml}
}

set passed 0
set failed 0
set times [list]

proc run_stage {name budget command} {
    global passed failed times
    set log [file join build check $name.log]
    file mkdir [file dirname $log]
    set limit [expr {2 * $budget * 60}]
    set start [clock milliseconds]
    set status [catch {
        exec timeout -k 10 $limit {*}$command > $log 2>@1
    } message options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lappend times $name $seconds $budget

    set channel [open $log r]
    set output [read $channel]
    close $channel
    puts $output

    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        } else {
            set code "not started ($message)"
        }
    }
    if {$code == 124} {
        puts "check: stage $name hit its watchdog after $limit s"
    } elseif {$code != 0} {
        puts "check: stage $name failed (exit $code)"
    }
    return [list $code $output]
}

# stages that report their own tally of cases
set tallies {
    klvs      {klvs: (\d+) passed, (\d+) failed}
    hardening {hardening: (\d+) passed, (\d+) failed}
    truth     {truth: \d+ rows, (\d+) passed, (\d+) failed}
    blocksim  {sim: \d+ vectors, (\d+) passed, (\d+) failed}
    tests     {tests: (\d+) passed, (\d+) failed}
}

foreach {name budget command} $stages {
    lassign [run_stage $name $budget $command] code output
    if {[dict exists $tallies $name]} {
        if {[regexp [dict get $tallies $name] $output -> good bad]} {
            incr passed $good
            incr failed $bad
            if {$code != 0 && $bad == 0} {
                incr failed
            }
        } else {
            puts "check: stage $name printed no tally"
            incr failed
        }
    } elseif {$name eq "signoff"} {
        set verdict [lindex [split [string trim $output] \n] end]
        if {$code == 0 && [regexp {^SIGNOFF (PASS|OPEN) } $verdict]} {
            incr passed
        } else {
            incr failed
        }
    } elseif {$code == 0} {
        incr passed
    } else {
        incr failed
    }
}

# The upset bench's node table of both adders at each corner, with each
# node's charge and spacing, from signoff's log of the bench; it is also
# written to build/upset_CORNER.txt.
proc upset_report {} {
    foreach corner {tt ss} {
        set log [file join build signoff rh spec seu $corner command.log]
        if {![file readable $log]} {
            puts "check: no log of the upset bench at $corner ($log)"
            return 0
        }
        set channel [open $log r]
        set lines [split [read $channel] \n]
        close $channel
        set report [list]
        foreach cell {rh_fa_1 rh_famirror_1} {
            set start [lsearch -exact $lines "$cell: critical charge of each node and state"]
            if {$start < 0} {
                puts "check: the upset bench at $corner printed no node table of $cell"
                return 0
            }
            lappend report "$cell at $corner: least charge of each node, and its spacing"
            foreach line [lrange $lines [expr {$start + 1}] end] {
                if {![string match "  *" $line]} {
                    break
                }
                if {![string match "    *" $line]} {
                    lappend report $line
                }
            }
        }
        set channel [open [file join build upset_$corner.txt] w]
        puts $channel [join $report \n]
        close $channel
        puts "\n[join $report \n]"
    }
    return 1
}
if {[upset_report]} {
    incr passed
} else {
    incr failed
}

puts "\nopen rows of signoff/pending:"
set channel [open signoff/pending r]
foreach line [split [read $channel] \n] {
    if {[string trim $line] ne "" && [string index [string trimleft $line] 0] ne "#"} {
        puts "  $line"
    }
}
close $channel

puts "\nstage times:"
foreach {name seconds budget} $times {
    puts [format "  %-10s %7.1f s   budget %d min" $name $seconds $budget]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
