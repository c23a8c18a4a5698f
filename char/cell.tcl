# A cell's logic for characterisation: its pins and output functions, read
# from the hand-written Verilog model (gate primitives and continuous
# assignments), and the side states in which each input switches each
# output. Functions are kept in Liberty syntax (! & | ^).

namespace eval cell {}

proc cell::read_verilog {path} {
    if {![file readable $path]} {
        error "$path: Verilog model cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text

    set statements [split [string map {"\n" " "} $text] ";"]
    set name ""
    set inputs [list]
    set outputs [list]
    set wires [list]
    set drivers [dict create]
    foreach statement $statements {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq "" || $statement eq "endmodule"} {
            continue
        }
        if {[regexp {^(?:endmodule )?module (\w+) ?\(} $statement -> module]} {
            if {$name ne ""} {
                error "$path: more than one module"
            }
            set name $module
        } elseif {[regexp {^(input|output|wire) ([\w, ]+)$} $statement -> kind names]} {
            foreach pin [split [string map {" " ""} $names] ,] {
                lappend [dict get {input inputs output outputs wire wires} $kind] $pin
            }
        } elseif {[regexp {^(not|buf|and|or|nand|nor|xor|xnor) (?:\w+ )?\(([\w, ]+)\)$} $statement -> gate terminals]} {
            set terminals [split [string map {" " ""} $terminals] ,]
            set target [lindex $terminals 0]
            set operands [lrange $terminals 1 end]
            if {[llength $operands] == 0 || ($gate in {not buf} && [llength $operands] != 1)} {
                error "$path: gate '$statement' has the wrong number of terminals"
            }
            set operator [dict get {not "" buf "" and & or | nand & nor | xor ^ xnor ^} $gate]
            set expression "([join $operands $operator])"
            if {$gate in {not nand nor xnor}} {
                set expression "!$expression"
            }
            dict set drivers $target $expression
        } elseif {[regexp {^assign (\w+) = (.+)$} $statement -> target expression]} {
            if {![regexp {^[\w\s~&|^()!]+$} $expression]} {
                error "$path: assignment '$statement' uses an operator other than ~ & | ^"
            }
            dict set drivers $target "([string map {~ !} $expression])"
        } else {
            error "$path: cannot read '$statement'"
        }
    }
    if {$name eq ""} {
        error "$path: no module"
    }
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        error "$path: module $name needs inputs and outputs"
    }

    # expand wires until every output depends on inputs alone
    set functions [dict create]
    foreach output $outputs {
        if {![dict exists $drivers $output]} {
            error "$path: output $output is not driven"
        }
        set expression [dict get $drivers $output]
        for {set depth 0} {$depth < 50} {incr depth} {
            set changed 0
            foreach wire $wires {
                if {[regexp "\\m$wire\\M" $expression]} {
                    if {![dict exists $drivers $wire]} {
                        error "$path: wire $wire is not driven"
                    }
                    regsub -all "\\m$wire\\M" $expression [dict get $drivers $wire] expression
                    set changed 1
                }
            }
            if {!$changed} {
                break
            }
        }
        foreach word [regexp -all -inline {\m[A-Za-z_]\w*\M} $expression] {
            if {$word ni $inputs} {
                error "$path: output $output depends on $word, which is no input"
            }
        }
        dict set functions $output [simplify $expression]
    }
    return [dict create name $name inputs $inputs outputs $outputs functions $functions]
}

# drop the outer parentheses of a whole expression
proc cell::simplify {expression} {
    set expression [string trim $expression]
    while {[string index $expression 0] eq "(" && [string index $expression end] eq ")"} {
        set inner [string range $expression 1 end-1]
        set depth 0
        set balanced 1
        foreach char [split $inner ""] {
            if {$char eq "("} {incr depth}
            if {$char eq ")"} {incr depth -1}
            if {$depth < 0} {set balanced 0; break}
        }
        if {!$balanced} {
            break
        }
        set expression $inner
    }
    return $expression
}

# value of a Liberty function for a dict of input values
proc cell::evaluate {function values} {
    set expression $function
    dict for {pin value} $values {
        regsub -all "\\m$pin\\M" $expression $value expression
    }
    if {[regexp {[A-Za-z_]} $expression]} {
        error "function '$function' has inputs without a value: $expression"
    }
    return [expr "($expression) ? 1 : 0"]
}

# every assignment of the given pins, as dicts
proc cell::vectors {pins} {
    set vectors [list [dict create]]
    foreach pin $pins {
        set next [list]
        foreach vector $vectors {
            lappend next [dict merge $vector [dict create $pin 0]] [dict merge $vector [dict create $pin 1]]
        }
        set vectors $next
    }
    return $vectors
}

# Side states of input pin: a list of {state outputs}, where state is a dict
# of the other inputs and outputs maps each output that switches to its
# sense (positive_unate or negative_unate).
proc cell::side_states {description pin} {
    set others [lsearch -all -inline -not -exact [dict get $description inputs] $pin]
    set states [list]
    foreach state [vectors $others] {
        set switching [dict create]
        dict for {output function} [dict get $description functions] {
            set low [evaluate $function [dict merge $state [dict create $pin 0]]]
            set high [evaluate $function [dict merge $state [dict create $pin 1]]]
            if {$low != $high} {
                dict set switching $output [expr {$high ? "positive_unate" : "negative_unate"}]
            }
        }
        if {[dict size $switching] > 0} {
            lappend states [list $state $switching]
        }
    }
    return $states
}

# Liberty when and sdf_cond of a side state
proc cell::when {state} {
    set terms [list]
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms "&"]
}

proc cell::sdf_cond {state} {
    set terms [list]
    dict for {pin value} $state {
        lappend terms "$pin == 1'b$value"
    }
    return "([join $terms { && }])"
}
