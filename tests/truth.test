package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set cases tests/cases/truth
set table tests/fixtures/alternative_logic_table1.txt
set adder cells/rh_fa_1/rh_fa_1.v
set gate views/verilog/rh_xor2_1.v
set run_root [file join $root build tests truth]
file delete -force $run_root
file mkdir $run_root

# Runs the driver in its own folder and returns "exit N" and the last line
# it printed.
proc truth {name args} {
    global run_root
    set status [catch {
        exec [info nameofexecutable] tests/truth/truth.tcl -rundir [file join $run_root $name] {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "truth.tcl did not finish: $output"
        }
        set code [lindex $errorcode 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return "exit $code [lindex [split [string trim $output] \n] end]"
}

tcltest::test truth.table {rh_fa_1's own model and rh_xor2_1's view pass every row of Table 1} -body {
    truth table $table $adder $gate
} -result "exit 0 truth: 8 rows, 8 passed, 0 failed"

tcltest::test truth.wrong_row {a table with one wrong row fails on that row} -body {
    truth wrong_row $cases/wrong_row.txt $adder $gate
} -result "exit 1 truth: 8 rows, 7 passed, 1 failed"

tcltest::test truth.garbled {a table with a row that lost a column fails and names the line} -body {
    truth garbled $cases/garbled.txt $adder $gate
} -result "exit 1 truth: tests/cases/truth/garbled.txt line 9 is not a row of 9 values of 0 and 1: 0\t1\t1\t1\t0\t0\t1\t0"

tcltest::test truth.short {a table without one of the eight input vectors fails} -body {
    truth short $cases/short.txt $adder $gate
} -result "exit 1 truth: tests/cases/truth/short.txt: the rows' inputs are 000, 001, 010, 011, 100, 101, 110, not each of the eight vectors once"

tcltest::test truth.missing {a missing table fails} -body {
    truth missing $run_root/nowhere.txt $adder $gate
} -match glob -result "exit 1 truth: */nowhere.txt: the table cannot be read"

# The view's specify delays are 0.16 to 0.34 ns, so a settle time of 0.1 ns
# fails the rows where X and XN change; this shows that they are simulated.
tcltest::test truth.settle {a settle time shorter than the view's delays fails} -body {
    truth settle -settle 100 $table $adder $gate
} -result "exit 1 truth: 8 rows, 3 passed, 5 failed"

tcltest::cleanupTests
