package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source rules/read.tcl
set cases tests/cases/rules

proc load_error {path} {
    if {![catch {hardening::load $path} message]} {
        return "loaded"
    }
    return $message
}

proc value_error {path rule key} {
    hardening::load $path
    if {![catch {hardening::value $rule $key} message]} {
        return "value $message"
    }
    return $message
}

tcltest::test rules.project_file {every value the template reads is a positive number} -body {
    hardening::load rules/hardening.tcl
    set values [list]
    foreach {rule key} {RH.TAP.1 min_height RH.TAP.2 min_height RH.TAP.3 contacts_per_site
            RH.TAP.4 nmos_distance RH.TAP.4 pmos_distance RH.NW.1 space
            RH.GAT.1 endcap RH.OUT.1 space} {
        lappend values [hardening::value $rule $key]
    }
    set values
} -result {0.30 0.30 1 1.0 1.6 0.62 0.18 2.0}

tcltest::test rules.missing_file {a missing rules file names itself} -body {
    load_error $cases/no_such_file.tcl
} -result "$cases/no_such_file.tcl: hardening rules file cannot be read"

tcltest::test rules.missing_rule {a rule the file lacks is named with the file} -body {
    value_error $cases/smallest.tcl RH.TAP.1 height
} -result "$cases/smallest.tcl: rule RH.TAP.1 is missing"

tcltest::test rules.missing_value {a value the rule lacks is named} -body {
    value_error $cases/smallest.tcl RH.NW.1 height
} -result "$cases/smallest.tcl: rule RH.NW.1 has no value 'height'"

tcltest::test rules.not_a_number {a value that is not a number stops the reading} -body {
    value_error $cases/not_a_number.tcl RH.NW.1 space
} -result "$cases/not_a_number.tcl: rule RH.NW.1: space '0.6z' is not a positive number"

tcltest::test rules.zero {zero, just past the positive limit, stops the reading} -body {
    value_error $cases/zero.tcl RH.NW.1 space
} -result "$cases/zero.tcl: rule RH.NW.1: space '0' is not a positive number"

tcltest::test rules.smallest {the smallest drawable value is read} -body {
    value_error $cases/smallest.tcl RH.NW.1 space
} -result "value 0.005"

tcltest::test rules.garbled {a garbled file fails with its name} -body {
    load_error $cases/garbled.tcl
} -match glob -result "$cases/garbled.tcl: *"

tcltest::test rules.defined_twice {a rule defined twice fails} -body {
    load_error $cases/defined_twice.tcl
} -result "$cases/defined_twice.tcl: rule RH.NW.1 is defined twice"

tcltest::test rules.no_reason {a rule without its reason fails} -body {
    load_error $cases/no_reason.tcl
} -result "$cases/no_reason.tcl: rule RH.NW.1: 'reason' is missing"

tcltest::test rules.foreign_command {the rules file cannot run other commands} -setup {
    file delete /tmp/rh_rules_escape
} -body {
    list [load_error $cases/foreign_command.tcl] [file exists /tmp/rh_rules_escape]
} -result [list "$cases/foreign_command.tcl: invalid command name \"exec\"" 0]

tcltest::cleanupTests
