# Runs the hardening deck (rules/hardening.drc) on cells, with every value
# taken from the rules file, and prints each rule's result for each cell.

set root [file dirname [file dirname [file normalize [info script]]]]

# bound each run so that a stuck KLayout cannot hold up CI
set time_limit 300

proc quit_usage {message} {
    if {$message ne ""} {
        puts stderr "hardening: $message"
    }
    puts stderr "usage: tclsh rules/hardening_check.tcl ?-layout PATTERN? ?-rules PATH? ?-rundir DIR? CELL ?CELL ...?
  -layout     layouts, {cell} for the cell (default build/gds/{cell}.gds)
  -rules      hardening rules (default rules/hardening.tcl)
  -rundir     reports go to DIR/CELL.txt (default build/hardening)"
    exit 2
}

set layout ""
set rules_path ""
set rundir ""
set cells [list]
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -layout - -rules - -rundir {
            if {$index + 1 >= [llength $argv]} {
                quit_usage "$word needs a path"
            }
            set value [file normalize [lindex $argv [incr index]]]
            switch -- $word {
                -layout {set layout $value}
                -rules {set rules_path $value}
                -rundir {set rundir $value}
            }
        }
        default {
            if {[string index $word 0] eq "-"} {
                quit_usage "unknown option $word"
            }
            if {![regexp {^[A-Za-z0-9_]+$} $word]} {
                quit_usage "$word is not a cell name"
            }
            lappend cells $word
        }
    }
}
if {[llength $cells] == 0} {
    quit_usage "no cell named"
}
cd $root
if {$rules_path eq ""} {
    set rules_path rules/hardening.tcl
}
if {$rundir eq ""} {
    set rundir build/hardening
}
if {$layout eq ""} {
    set layout build/gds/{cell}.gds
}

# the template's kit constants, without Magic
namespace eval rh {}
source layout/template.tcl

# rule values as the deck's -rd arguments; a missing or bad value stops here
proc deck_values {path} {
    hardening::load $path
    set values [list site $::rh::site]
    foreach {name rule key} {
        tap_vss_min_height RH.TAP.1 min_height
        tap_vdd_min_height RH.TAP.2 min_height
        contacts_per_site RH.TAP.3 contacts_per_site
        nmos_distance RH.TAP.4 nmos_distance
        pmos_distance RH.TAP.4 pmos_distance
        well_space RH.NW.1 space
        endcap RH.GAT.1 endcap
        output_space RH.OUT.1 space
    } {
        lappend values $name [hardening::value $rule $key]
    }
    lappend values sum_nets S,SN carry_nets CO,CON
    return $values
}

# Runs the deck once on every cell whose GDS exists. Returns the failure of
# the KLayout run, or an empty string.
proc run_deck {jobs values rundir} {
    global time_limit root
    if {[auto_execok klayout] eq ""} {
        return "no klayout on PATH"
    }
    set arguments [list -rd jobs=[join $jobs ";"]]
    foreach {name value} $values {
        lappend arguments -rd $name=$value
    }
    set transcript [file join $rundir klayout.log]
    if {[catch {
        exec timeout -k 10 $time_limit klayout -b -r [file join $root rules hardening.drc] \
            {*}$arguments >& $transcript < /dev/null
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            return "KLayout timed out after $time_limit s; see $transcript"
        }
        return "KLayout failed; see $transcript"
    }
    return ""
}

# the rules' lines of one cell's report; a missing or unreadable report fails
proc read_report {cell report} {
    if {![file isfile $report]} {
        error "no report $report"
    }
    set channel [open $report r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    if {[lindex $lines end] ne "end"} {
        error "report $report does not end with its end line"
    }
    set rules {RH.TAP.1 RH.TAP.2 RH.TAP.3 RH.TAP.4 RH.NW.1 RH.GAT.1 RH.OUT.1}
    set seen [dict create]
    foreach line [lrange $lines 0 end-1] {
        if {![regexp {^(RH\.[A-Z]+\.[0-9]+) (\S+) (pass|fail [0-9]+|at \(.*|not applicable.*)$} $line -> rule name rest]
                || $name ne $cell || $rule ni $rules} {
            error "report $report has a line it cannot read: $line"
        }
        if {![string match "at *" $rest]} {
            dict set seen $rule $rest
        }
    }
    foreach rule $rules {
        if {![dict exists $seen $rule]} {
            error "report $report gives no result for $rule"
        }
    }
    return [lrange $lines 0 end-1]
}

if {[catch {deck_values $rules_path} values]} {
    puts "hardening: $values"
    puts "hardening: 0 passed, [llength $cells] failed"
    exit 1
}
file mkdir $rundir

# every cell with a layout goes into one KLayout run
set jobs [list]
set problems [dict create]
foreach cell $cells {
    set gds [string map [list "{cell}" $cell] $layout]
    set report [file normalize [file join $rundir $cell.txt]]
    file delete -force $report
    if {![file isfile $gds] || ![file readable $gds] || [file size $gds] == 0} {
        dict set problems $cell "GDS $gds is missing, unreadable or empty"
        continue
    }
    lappend jobs "[file normalize $gds]|$cell|$report"
}
if {[llength $jobs] > 0} {
    set failure [run_deck $jobs $values $rundir]
    if {$failure ne ""} {
        foreach cell $cells {
            if {![dict exists $problems $cell]} {
                dict set problems $cell $failure
            }
        }
    }
}

set passed 0
set failed 0
foreach cell $cells {
    if {[dict exists $problems $cell]} {
        set lines [dict get $problems $cell]
        set status 1
    } else {
        set status [catch {read_report $cell [file join $rundir $cell.txt]} lines]
    }
    if {$status} {
        puts "hardening $cell: FAIL ($lines)"
        incr failed
        continue
    }
    set bad 0
    foreach line $lines {
        regexp {^(\S+) \S+ (.*)$} $line -> rule rest
        if {[string match "fail *" $rest]} {
            incr bad
            puts "hardening $cell: $rule FAIL ([lindex $rest 1] places)"
        } elseif {[string match "at *" $rest]} {
            puts "hardening $cell:   $rule $rest"
        } else {
            puts "hardening $cell: $rule $rest"
        }
    }
    if {$bad} {
        incr failed
    } else {
        incr passed
    }
}
puts "hardening: $passed passed, $failed failed"
exit [expr {$failed > 0}]
