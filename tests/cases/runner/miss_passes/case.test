package require tcltest
tcltest::configure {*}$argv
tcltest::test case.good {a passing case that is wrongly listed as a miss} -body {expr {1 + 1}} -result 2
tcltest::cleanupTests
