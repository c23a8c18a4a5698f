package require tcltest
tcltest::configure {*}$argv
tcltest::test case.good {a passing case before the file stops early} -body {expr {1 + 1}} -result 2
exit 0
