# make block-sim: runs the testbench of rh_acc8 in Icarus Verilog on the RTL
# with the rh cells' Verilog views (specify delays on), prints each vector's
# line, and exits 0 only when the testbench's tally shows every vector
# passed and as many vectors as it names.
#
#   tclsh block/sim.tcl [-rundir DIR] [-seed N] [-define NAME] RTL TESTBENCH [MODEL ...]

proc sim_fail {message} {
    puts "sim: $message"
    exit 1
}

set rundir build/blocksim
set seed 1
set defines [list]
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -rundir { set rundir $value }
        -seed {
            if {![string is integer -strict $value]} {
                sim_fail "-seed takes an integer, not '$value'"
            }
            set seed $value
        }
        -define {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                sim_fail "-define takes a macro name, not '$value'"
            }
            lappend defines -D$value
        }
        default { sim_fail "unknown option $option" }
    }
}
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh block/sim.tcl \[-rundir DIR\] \[-seed N\] \[-define NAME\] RTL TESTBENCH \[MODEL ...\]"
    exit 2
}
foreach path $argv {
    if {![file isfile $path] || ![file readable $path]} {
        sim_fail "$path cannot be read"
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        sim_fail "$tool is not installed"
    }
}

file mkdir $rundir
set program [file join $rundir rh_acc8_tb.vvp]
file delete $program
if {[catch {exec iverilog -g2012 -gspecify {*}$defines -o $program {*}$argv 2>@1} message]} {
    sim_fail "iverilog: $message"
}
if {[catch {exec vvp -n $program +seed=$seed} output]} {
    puts $output
    sim_fail "vvp ended in an error"
}
puts $output

# the testbench's own lines: one a vector, then the tally
set lines [split $output \n]
set vectors [llength [lsearch -all -regexp $lines {^vector \d+ }]]
set failing [llength [lsearch -all -regexp $lines {^vector \d+ .* FAILED$}]]
set tally [lsearch -inline -regexp $lines {^sim: \d+ vectors, \d+ passed, \d+ failed$}]
if {$tally eq ""} {
    sim_fail "the testbench printed no tally"
}
regexp {^sim: (\d+) vectors, (\d+) passed, (\d+) failed$} $tally -> total good bad
if {$total != $vectors || $good + $bad != $total || $bad != $failing} {
    sim_fail "the tally ($tally) does not add up to the $vectors vector lines"
}
if {$total == 0} {
    sim_fail "no vector ran"
}
if {$bad > 0} {
    sim_fail "$bad of $total vectors failed"
}
puts "sim: every one of $total vectors passed"
