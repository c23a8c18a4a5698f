# Reader of the hardening rules file, shared by the row template and the
# add-on deck's runner. Every failure is an error that names the file and,
# where there is one, the rule.

namespace eval hardening {
    variable file ""
    variable rules [dict create]
}

proc hardening::load {path} {
    variable file
    variable rules
    set file $path
    set rules [dict create]
    if {![file readable $path]} {
        error "$path: hardening rules file cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # the file is data, so it runs in a safe interpreter that knows only 'rule'
    set reader [interp create -safe]
    foreach command [$reader eval {info commands}] {
        $reader hide $command
    }
    $reader alias rule hardening::define
    set failed [catch {$reader invokehidden eval $text} message]
    interp delete $reader
    if {$failed} {
        error "$path: $message"
    }
    return $rules
}

proc hardening::define {name body} {
    variable file
    variable rules
    if {![regexp {^RH\.[A-Z]+\.[0-9]+$} $name]} {
        error "rule name '$name' is not of the form RH.GROUP.N"
    }
    if {[dict exists $rules $name]} {
        error "rule $name is defined twice"
    }
    if {[catch {dict size $body}] || [llength $body] % 2} {
        error "rule $name: body is not a list of keys and values"
    }
    foreach key {kit reason} {
        if {![dict exists $body $key] || [string trim [dict get $body $key]] eq ""} {
            error "rule $name: '$key' is missing"
        }
    }
    dict set rules $name $body
}

# one number of one rule, checked to be a positive number
proc hardening::value {name key} {
    variable file
    variable rules
    if {$file eq ""} {
        error "hardening rules not loaded"
    }
    if {![dict exists $rules $name]} {
        error "$file: rule $name is missing"
    }
    if {![dict exists $rules $name $key]} {
        error "$file: rule $name has no value '$key'"
    }
    set number [dict get $rules $name $key]
    if {![string is double -strict $number] || $number <= 0} {
        error "$file: rule $name: $key '$number' is not a positive number"
    }
    return $number
}
