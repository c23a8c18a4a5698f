# Bound each run so that a stuck KLayout cannot hold up CI.
set time_limit 600

set root [file dirname [file dirname [file normalize [info script]]]]

proc quit_usage {message} {
    if {$message ne ""} {
        puts stderr "klvs: $message"
    }
    puts stderr "usage: tclsh lvs/klvs.tcl ?-gds PATH? ?-cdl PATH? ?-rundir DIR? CELL ?CELL ...?
  -gds, -cdl  layout and schematic for a single CELL
              (default build/gds/CELL.gds and cells/CELL/CELL.cdl)
  -rundir     each cell runs in DIR/CELL, which is emptied first (default build/klvs)"
    exit 1
}

# options
set gds_path ""
set cdl_path ""
set run_parent ""
set cells [list]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        -gds - -cdl - -rundir {
            if {$i + 1 >= [llength $argv]} {
                quit_usage "$word needs a path"
            }
            set value [file normalize [lindex $argv [incr i]]]
            switch -- $word {
                -gds {set gds_path $value}
                -cdl {set cdl_path $value}
                -rundir {set run_parent $value}
            }
        }
        default {
            if {[string index $word 0] eq "-"} {
                quit_usage "unknown option $word"
            }
            lappend cells $word
        }
    }
}
if {[llength $cells] == 0} {
    quit_usage "no cell named"
}
foreach cell $cells {
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        quit_usage "$cell is not a cell name"
    }
}
if {($gds_path ne "" || $cdl_path ne "") && [llength $cells] != 1} {
    quit_usage "-gds and -cdl take exactly one cell"
}

cd $root
if {$run_parent eq ""} {
    set run_parent build/klvs
}

# tools
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(OMP_NUM_THREADS)]} {
    set env(OMP_NUM_THREADS) 1
}
set runner [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]

proc input_problem {kind path} {
    if {![file exists $path]} {
        return "$kind $path is missing"
    }
    if {![file isfile $path]} {
        return "$kind $path is not a file"
    }
    if {![file readable $path]} {
        return "$kind $path is not readable"
    }
    if {[file size $path] == 0} {
        return "$kind $path is empty"
    }
    return ""
}

# Returns "match" or the reason the cell fails.
proc check_cell {cell gds cdl run_dir} {
    global python runner time_limit

    foreach {kind path} [list GDS $gds CDL $cdl "LVS runner" $runner] {
        set problem [input_problem $kind $path]
        if {$problem ne ""} {
            return $problem
        }
    }
    if {[auto_execok $python] eq ""} {
        return "no Python at $python"
    }
    if {[auto_execok timeout] eq ""} {
        return "no timeout command to bound the run"
    }

    if {[catch {
        file delete -force $run_dir
        file mkdir $run_dir
    } message]} {
        return "cannot empty $run_dir: $message"
    }

    # run_lvs.py names its comparison log after the GDS file up to the first
    # dot, not after the top cell, so a renamed GDS moves the log.
    set log [file join $run_dir [lindex [split [file tail $gds] .] 0].log]
    set transcript [file join $run_dir run_lvs.out]

    set failed [catch {
        exec timeout -k 10 $time_limit $python $runner \
            --layout=$gds --netlist=$cdl --topcell=$cell --run_dir=$run_dir \
            >& $transcript < /dev/null
    } message options]
    if {$failed} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
                if {$status == 124} {
                    return "run_lvs.py timed out after $time_limit s; see $transcript"
                }
                return "run_lvs.py exited $status; see $transcript"
            }
            CHILDKILLED {
                return "run_lvs.py killed by [lindex $code 2]; see $transcript"
            }
            default {
                return "cannot run run_lvs.py: $message"
            }
        }
    }

    # run_lvs.py exits 0 on a mismatch, so only the comparer's own lines count
    if {![file isfile $log] || [catch {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }]} {
        return "no comparison log $log; see $transcript"
    }
    set matched [regexp -line {INFO : Congratulations! Netlists match\.$} $text]
    set mismatched [regexp {Netlists don't match} $text]
    if {$mismatched} {
        return "netlists do not match; see $log"
    }
    if {!$matched} {
        return "no match or mismatch line in $log"
    }
    return match
}

# cells
set passed 0
set failed 0
foreach cell $cells {
    set gds [expr {$gds_path ne "" ? $gds_path : "build/gds/$cell.gds"}]
    set cdl [expr {$cdl_path ne "" ? $cdl_path : "cells/$cell/$cell.cdl"}]
    set run_dir [file join $run_parent $cell]

    if {[catch {check_cell $cell $gds $cdl $run_dir} result]} {
        set result "klvs.tcl error: $result"
    }
    if {$result eq "match"} {
        puts "klvs $cell: match"
        incr passed
    } else {
        puts "klvs $cell: FAIL ($result)"
        incr failed
    }
}

puts "klvs: $passed passed, $failed failed"
exit [expr {$failed > 0}]
