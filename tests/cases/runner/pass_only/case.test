package require tcltest
tcltest::configure {*}$argv
tcltest::test case.good {one passing case} -body {expr {1 + 1}} -result 2
tcltest::cleanupTests
