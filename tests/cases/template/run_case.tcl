# Run by Magic in batch mode for the template's tests: draws the test cell
# with the case's sizes and pin place, writing into RH_TEST_BUILD.

set case $env(RH_TEST_CASE)
if {[catch {
    namespace eval rh {}
    set ::rh::build $env(RH_TEST_BUILD)
    set ::rh::schematics [file dirname [file normalize [info script]]]

    # settings every case shares unless it sets its own
    set nmos_width 0.50
    set pmos_width 1.00
    set nmos_contact_enclosure 0.07
    set pmos_contact_enclosure 0.07
    set input_name A
    set input_x 0.48
    set output_y 1.60
    set rule_value ""
    set metal2_boxes {}
    set metal2_boxes_before_pins {}
    set vias {}
    source [file join [file dirname [info script]] $case.tcl]

    # a case may change one value of the project's rules, in a copy
    if {$rule_value ne ""} {
        lassign $rule_value rule key value
        set root [file normalize [file join [file dirname [info script]] .. .. ..]]
        set channel [open [file join $root rules hardening.tcl] r]
        set text [read $channel]
        close $channel
        set pattern [string cat {(rule } [string map {. \\.} $rule] { \{[^\}]*\m} $key {\s+)[0-9.]+}]
        if {![regsub $pattern $text "\\1$value" text]} {
            error "rule $rule has no $key to change"
        }
        set ::rh::rules [file join $env(RH_TEST_BUILD) hardening.tcl]
        set channel [open $::rh::rules w]
        puts -nonewline $channel $text
        close $channel
    }

    source [file join [file dirname [info script]] tc_cell tc_cell.tcl]
    rh::finish
} message]} {
    puts stderr "case $case: $message"
    exit 1
}
exit 0
