# Run by Magic in batch mode for the template's tests: draws the test cell
# with the case's sizes and pin place, writing into RH_TEST_BUILD.

set case $env(RH_TEST_CASE)
if {[catch {
    namespace eval rh {}
    set ::rh::build $env(RH_TEST_BUILD)
    set ::rh::schematics [file dirname [file normalize [info script]]]
    source [file join [file dirname [info script]] $case.tcl]
    source [file join [file dirname [info script]] tc_cell tc_cell.tcl]
    rh::finish
} message]} {
    puts stderr "case $case: $message"
    exit 1
}
exit 0
