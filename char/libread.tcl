# Reader of Liberty files into nested dicts: each group is a dict with keys
# type, args, attributes (name to value), complex (list of name and args)
# and groups (a list of groups). Enough for the kit's Liberty and ours.

namespace eval libread {}

proc libread::file {path} {
    if {![::file readable $path]} {
        error "$path: Liberty file cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {parse $text} result]} {
        error "$path: $result"
    }
    return $result
}

proc libread::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline \
        {"(?:[^"\\]|\\.)*"|[A-Za-z_][A-Za-z0-9_.\[\]$]*|[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|[(){}:;,]|\S} $text]
    set position 0
    set group [parse_group $tokens position]
    if {$position != [llength $tokens]} {
        error "text after the library group at token $position"
    }
    return $group
}

proc libread::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc libread::expect {tokens positionVar wanted} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    if {$token ne $wanted} {
        error "expected '$wanted' but found '$token' at token $position"
    }
    incr position
}

# arguments of a group or complex attribute, from ( to )
proc libread::parse_args {tokens positionVar} {
    upvar 1 $positionVar position
    expect $tokens position (
    set args [list]
    while {[lindex $tokens $position] ne ")"} {
        if {$position >= [llength $tokens]} {
            error "unclosed argument list"
        }
        set token [lindex $tokens $position]
        if {$token ne ","} {
            lappend args [unquote $token]
        }
        incr position
    }
    incr position
    return $args
}

proc libread::parse_group {tokens positionVar} {
    upvar 1 $positionVar position
    set type [lindex $tokens $position]
    if {![regexp {^[A-Za-z_]} $type]} {
        error "expected a group name but found '$type' at token $position"
    }
    incr position
    set args [parse_args $tokens position]
    expect $tokens position "\{"
    set attributes [dict create]
    set complex [list]
    set groups [list]
    while {1} {
        set token [lindex $tokens $position]
        if {$token eq "\}"} {
            incr position
            break
        }
        if {$position >= [llength $tokens]} {
            error "group $type ($args) is not closed"
        }
        if {![regexp {^[A-Za-z_]} $token]} {
            error "unexpected '$token' at token $position in group $type ($args)"
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set name $token
            incr position 2
            set value [list]
            while {[lindex $tokens $position] ne ";"} {
                if {$position >= [llength $tokens]} {
                    error "attribute $name is not ended"
                }
                lappend value [unquote [lindex $tokens $position]]
                incr position
            }
            incr position
            dict set attributes $name [join $value " "]
        } elseif {$next eq "("} {
            # a complex attribute ends in a semicolon, a group opens a brace
            set start $position
            incr position
            set args_here [parse_args $tokens position]
            if {[lindex $tokens $position] eq "\{"} {
                set position $start
                lappend groups [parse_group $tokens position]
            } else {
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
                lappend complex [list $token $args_here]
            }
        } else {
            error "unexpected '$next' after '$token' at token $position"
        }
    }
    return [dict create type $type args $args attributes $attributes complex $complex groups $groups]
}

# groups of a type directly below a group, optionally with a given first argument
proc libread::children {group type {name ""}} {
    set found [list]
    foreach child [dict get $group groups] {
        if {[dict get $child type] ne $type} {
            continue
        }
        if {$name ne "" && [lindex [dict get $child args] 0] ne $name} {
            continue
        }
        lappend found $child
    }
    return $found
}

proc libread::child {group type name} {
    set found [children $group $type $name]
    if {[llength $found] != 1} {
        error "[llength $found] groups $type ($name) where one was expected"
    }
    return [lindex $found 0]
}

proc libread::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        error "group [dict get $group type] ([dict get $group args]) has no attribute $name"
    }
    return [dict get $group attributes $name]
}

# a table as a list of rows of numbers, from its values attribute
proc libread::table {group} {
    foreach item [dict get $group complex] {
        lassign $item name args
        if {$name eq "values"} {
            set rows [list]
            foreach row $args {
                lappend rows [split [string map {" " ""} $row] ,]
            }
            return $rows
        }
    }
    error "group [dict get $group type] has no values"
}

# index_1 or index_2 of a table as a list of numbers
proc libread::index {group which} {
    foreach item [dict get $group complex] {
        lassign $item name args
        if {$name eq $which} {
            return [split [string map {" " ""} [lindex $args 0]] ,]
        }
    }
    error "group [dict get $group type] has no $which"
}
