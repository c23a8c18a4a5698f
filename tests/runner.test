package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Runs tests/all.tcl on one folder of cases and returns its exit code and
# its last line.
proc tally {folder} {
    set status [catch {
        exec [info nameofexecutable] tests/all.tcl tests/cases/runner/$folder 2>@1
    } output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return "exit $code [lindex $lines end]"
}

tcltest::test runner.pass_only {passing cases are counted} -body {
    tally pass_only
} -result "exit 0 tests: 1 passed, 0 failed, 0 listed misses"

tcltest::test runner.listed_miss {a listed miss is printed and does not fail the run} -body {
    tally listed_miss
} -result "exit 0 tests: 1 passed, 0 failed, 1 listed misses"

tcltest::test runner.miss_passes {a listed miss that passes fails the run} -body {
    tally miss_passes
} -result "exit 1 tests: 1 passed, 1 failed, 0 listed misses"

tcltest::test runner.unlisted_fail {an unlisted failure fails the run} -body {
    tally unlisted_fail
} -result "exit 1 tests: 0 passed, 1 failed, 0 listed misses"

tcltest::test runner.no_totals {a file that stops before its totals fails the run} -body {
    tally no_totals
} -result "exit 1 tests: 0 passed, 1 failed, 0 listed misses"

tcltest::test runner.empty {a folder without test files fails} -body {
    tally empty
} -match glob -result "exit 1 tests: no test files in */tests/cases/runner/empty"

tcltest::cleanupTests
