# Runs every tests/*.test file in its own tclsh and tallies the cases.
# A case named in tests/misses is a listed miss: its failure is printed and
# does not fail the run, but a listed miss that passes does, so that the
# list stays true.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# another folder of test files may be named, for the runner's own tests
if {[llength $argv] > 0} {
    set here [file normalize [lindex $argv 0]]
}

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
    return $misses
}

set misses [read_misses [file join $here misses]]
set passed 0
set failed 0
set missed 0
set problems [list]

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "tests: no test files in $here"
    exit 1
}
# Two files run at a time, each in its own tclsh and build folder, so that
# the tests use both cores of CI; their output is printed in file order.
set workers 2
set outputs [dict create]
set running 0
set waiting $files

proc start_next {} {
    global waiting running outputs
    if {[llength $waiting] == 0} {
        return
    }
    set file [lindex $waiting 0]
    set waiting [lrange $waiting 1 end]
    set channel [open "|[list [info nameofexecutable] $file -verbose pe 2>@1]" r]
    fconfigure $channel -blocking 0
    dict set outputs $file ""
    fileevent $channel readable [list collect $channel $file]
    incr running
}

proc collect {channel file} {
    global outputs running
    dict append outputs $file [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        incr running -1
        start_next
    }
}

for {set count 0} {$count < $workers} {incr count} {
    start_next
}
while {$running > 0} {
    vwait running
}

foreach file $files {
    set name [file tail $file]
    set output [string trimright [dict get $outputs $file]]
    puts $output
    set totals [regexp -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {$totals eq ""} {
        lappend problems "$name: no tcltest totals (crashed or did not finish)"
        incr failed
        continue
    }
    lassign $totals -> total pass skip fail
    if {$skip > 0} {
        lappend problems "$name: $skip cases skipped"
        incr failed $skip
    }
    incr passed $pass
    set failures [regexp -all -inline {==== (\S+) FAILED} $output]
    foreach {-> case} $failures {
        if {[dict exists $misses $case]} {
            incr missed
            puts "listed miss: $case ([dict get $misses $case])"
        } else {
            incr failed
            lappend problems "$name: $case failed"
        }
    }
    foreach {-> case} [regexp -all -inline {\+\+\+\+ (\S+) PASSED} $output] {
        if {[dict exists $misses $case]} {
            incr failed
            lappend problems "$name: listed miss $case now passes; take it off tests/misses"
        }
    }
}

foreach problem $problems {
    puts "tests: $problem"
}
puts "tests: $passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
