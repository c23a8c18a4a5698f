package require tcltest
tcltest::configure {*}$argv
tcltest::test case.bad {a failing case that is not listed} -body {expr {1 + 1}} -result 3
tcltest::cleanupTests
