# cells, kit-built adder and struck copies of the upset bench

namespace eval seu {
    # inputs, outputs and logic of each cell the bench knows
    variable functions {
        rh_fa_1       {inputs {A B CI} outputs {S CO}}
        rh_famirror_1 {inputs {A B CI} outputs {S CO}}
        kitfa         {inputs {A B CI} outputs {S CO}}
        rh_inv_1      {inputs {A} outputs {Y}}
        sg13g2_inv_1  {inputs {A} outputs {Y}}
        rh_xor2_1     {inputs {A B} outputs {X XN}}
        sg13g2_xor2_1 {inputs {A B} outputs {X}}
        rh_mux2_1     {inputs {A0 A1 S} outputs {X}}
        sg13g2_mux2_1 {inputs {A0 A1 S} outputs {X}}
    }
    variable logic {
        rh_fa_1       {S {$A ^ $B ^ $CI} CO {($A & $B) | ($A & $CI) | ($B & $CI)}}
        rh_famirror_1 {S {$A ^ $B ^ $CI} CO {($A & $B) | ($A & $CI) | ($B & $CI)}}
        kitfa         {S {$A ^ $B ^ $CI} CO {($A & $B) | ($A & $CI) | ($B & $CI)}}
        rh_inv_1      {Y {!$A}}
        sg13g2_inv_1  {Y {!$A}}
        rh_xor2_1     {X {$A ^ $B} XN {!($A ^ $B)}}
        sg13g2_xor2_1 {X {$A ^ $B}}
        rh_mux2_1     {X {$S ? $A1 : $A0}}
        sg13g2_mux2_1 {X {$S ? $A1 : $A0}}
    }

    # the kit-built adder and the kit cell that drives and loads every pin
    variable kit_adder_netlist tests/fixtures/kit_adder.v
    variable inverter sg13g2_inv_1
    variable supplies {VDD VSS}

    # hand check: a bare capacitor held at VDD through a large resistor
    variable hand_check_farad 10e-15
    variable hand_check_ohm 1e9
}

# numbers with SPICE scale suffixes
proc seu::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt]?)[a-z]*$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# subcircuits of an extracted netlist, stopping at any line it does not know
proc seu::read_netlist {path} {
    if {![file readable $path]} {
        error "netlist $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # continuation lines, each kept with the number of its first line
    set lines [list]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path:$number: a continuation line opens the file"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set subckts [dict create]
    set current ""
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[catch {llength $line}]} {
            error "$path:$number: unparsed line '$line'"
        }
        set keyword [string tolower [lindex $line 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                error "$path:$number: .subckt inside .subckt $current"
            }
            set current [lindex $line 1]
            if {$current eq ""} {
                error "$path:$number: .subckt without a name"
            }
            set ports [list]
            foreach token [lrange $line 2 end] {
                if {[string first = $token] >= 0} {
                    break
                }
                lappend ports $token
            }
            dict set subckts $current [dict create ports $ports devices {} nets {} first $number]
            continue
        }
        if {$keyword eq ".ends"} {
            if {$current eq ""} {
                error "$path:$number: .ends without .subckt"
            }
            set current ""
            continue
        }
        if {$current eq ""} {
            error "$path:$number: unparsed line '$line' outside any .subckt"
        }
        set nets [element_nets $path $number $line devices_here]
        foreach net $nets {
            if {$net ni [dict get $subckts $current nets]} {
                dict with subckts $current {lappend nets $net}
            }
        }
        foreach device $devices_here {
            dict with subckts $current {lappend devices $device}
        }
    }
    if {$current ne ""} {
        error "$path: .subckt $current has no .ends"
    }
    return $subckts
}

# nets of an element, and in devicesVar {type drain gate source bulk name model w l}
proc seu::element_nets {path number line devicesVar} {
    upvar 1 $devicesVar devices
    set devices [list]
    set name [lindex $line 0]
    set kind [string tolower [string index $name 0]]
    switch -- $kind {
        x - m {
            set model ""
            set model_index 0
            set parameters [dict create]
            for {set index [expr {[llength $line] - 1}]} {$index > 0} {incr index -1} {
                set token [lindex $line $index]
                if {[regexp {^([^=]+)=(.+)$} $token -> key value]} {
                    dict set parameters [string tolower $key] $value
                } else {
                    set model $token
                    set model_index $index
                    break
                }
            }
            set nets [lrange $line 1 [expr {$model_index - 1}]]
            if {[regexp -nocase {nmos$} $model]} {
                set type n
            } elseif {[regexp -nocase {pmos$} $model]} {
                set type p
            } else {
                error "$path:$number: element $name is not a transistor (model '$model')"
            }
            if {[llength $nets] != 4} {
                error "$path:$number: transistor $name has [llength $nets] terminals, where 4 were expected"
            }
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    error "$path:$number: transistor $name has no $key"
                }
                spice_number [dict get $parameters $key]
            }
            lappend devices [list $type {*}$nets $name $model [dict get $parameters w] [dict get $parameters l]]
            return $nets
        }
        c - r {
            if {[llength $line] < 4} {
                error "$path:$number: element $name has too few fields"
            }
            spice_number [lindex $line 3]
            return [lrange $line 1 2]
        }
        default {
            error "$path:$number: unparsed line '$line'"
        }
    }
}

# ports, struck nodes and devices of a cell
proc seu::describe_cell {netlist cell netlist_path} {
    variable functions
    variable logic
    variable supplies
    if {![dict exists $functions $cell]} {
        error "$cell: the bench has no inputs and outputs for this cell"
    }
    if {![dict exists $netlist $cell]} {
        error "$cell is not in the netlist $netlist_path"
    }
    set inputs [dict get $functions $cell inputs]
    set outputs [dict get $functions $cell outputs]
    set subckt [dict get $netlist $cell]
    set ports [dict get $subckt ports]
    set pins [concat $inputs $outputs $supplies]
    if {[lsort $ports] ne [lsort $pins]} {
        error "$cell: the netlist's ports are '$ports', where the bench expects '$pins'"
    }
    set internal [list]
    foreach net [dict get $subckt nets] {
        if {$net ni $ports} {
            lappend internal $net
        }
    }
    check_case $cell [concat $ports $internal]
    set devices [list]
    foreach device [dict get $subckt devices] {
        lappend devices $device
    }
    return [dict create name $cell model $cell ports $ports inputs $inputs outputs $outputs \
        nodes [concat [lsort -dictionary $internal] $outputs] \
        nets [concat $inputs $outputs [lsort -dictionary $internal]] \
        devices $devices text "" logic [dict get $logic $cell]]
}

# ngspice folds case, so two nets that differ only in case would merge
proc seu::check_case {cell nets} {
    set seen [dict create]
    foreach net $nets {
        set folded [string tolower $net]
        if {[dict exists $seen $folded]} {
            error "$cell: nets [dict get $seen $folded] and $net differ only in case"
        }
        dict set seen $folded $net
    }
}

# ports and gates of a netlist as Yosys's write_verilog -noattr writes it
proc seu::read_gate_netlist {path} {
    if {![file readable $path]} {
        error "gate netlist $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    if {![regexp {^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\s*$} $text -> module port_text body]} {
        error "$path: no single module"
    }
    set inputs [list]
    set outputs [list]
    set wires [list]
    set instances [list]
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} {
            continue
        }
        if {[regexp {^(input|output|wire)\s+(\w+)$} $statement -> kind net]} {
            switch -- $kind {
                input {lappend inputs $net}
                output {lappend outputs $net}
                wire {lappend wires $net}
            }
            continue
        }
        if {[regexp {^(\w+)\s+(\\?\S+)\s*\((.*)\)$} $statement -> type name connections]} {
            set pins [dict create]
            foreach connection [split $connections ,] {
                if {![regexp {^\s*\.(\w+)\s*\(\s*(\w+)\s*\)\s*$} $connection -> pin net]} {
                    error "$path: instance $name: unread connection '[string trim $connection]'"
                }
                dict set pins $pin $net
            }
            lappend instances [dict create type $type name $name pins $pins]
            continue
        }
        error "$path: unread statement '$statement'"
    }
    set ports [list]
    foreach port [split $port_text ,] {
        lappend ports [string trim $port]
    }
    return [dict create module $module ports $ports inputs $inputs outputs $outputs \
        wires $wires instances $instances]
}

# The kit-built adder as a subcircuit of kit cells. An instance's own nets
# are named instance.net, as ngspice names them inside the subcircuit.
proc seu::describe_kit_adder {netlist netlist_path gate_path} {
    variable functions
    variable logic
    variable supplies
    set gates [read_gate_netlist $gate_path]
    set inputs [dict get $functions kitfa inputs]
    set outputs [dict get $functions kitfa outputs]
    if {[dict get $gates inputs] ne $inputs || [dict get $gates outputs] ne $outputs} {
        error "$gate_path: inputs '[dict get $gates inputs]' and outputs '[dict get $gates outputs]', where the bench expects '$inputs' and '$outputs'"
    }
    set ports [concat $inputs $outputs $supplies]
    set text [list ".subckt kitfa $ports"]
    set places [dict create]
    set devices [list]
    set internal [list]
    foreach wire [dict get $gates wires] {
        if {$wire ni $ports} {
            lappend internal $wire
        }
    }
    foreach instance [dict get $gates instances] {
        set type [dict get $instance type]
        set name x[dict get $instance name]
        if {![dict exists $netlist $type]} {
            error "kitfa: $type is not in the netlist $netlist_path"
        }
        set pins [dict get $instance pins]
        foreach supply $supplies {
            dict set pins $supply $supply
        }
        set subckt [dict get $netlist $type]
        set connected [list]
        foreach port [dict get $subckt ports] {
            if {![dict exists $pins $port]} {
                error "kitfa: port $port of $type ([dict get $instance name]) is not connected in $gate_path"
            }
            lappend connected [dict get $pins $port]
        }
        foreach pin [dict keys $pins] {
            if {$pin ni [dict get $subckt ports]} {
                error "kitfa: $type has no port $pin"
            }
        }
        lappend text "$name $connected $type"
        foreach net [dict get $subckt nets] {
            if {$net ni [dict get $subckt ports]} {
                lappend internal $name.$net
                dict lappend places $name.$net [list $type $net]
            }
        }
        dict for {pin wire} $pins {
            if {$wire ni $supplies} {
                dict lappend places $wire [list $type $pin]
            }
        }
        foreach device [dict get $subckt devices] {
            set mapped [list [lindex $device 0]]
            foreach net [lrange $device 1 4] {
                if {[dict exists $pins $net]} {
                    lappend mapped [dict get $pins $net]
                } else {
                    lappend mapped $name.$net
                }
            }
            lappend devices [list {*}$mapped $name.[lindex $device 5] {*}[lrange $device 6 end]]
        }
    }
    lappend text ".ends kitfa"
    check_case kitfa [concat $ports $internal]
    return [dict create name kitfa model kitfa ports $ports inputs $inputs outputs $outputs places $places \
        nodes [concat $internal $outputs] nets [concat $inputs $outputs $internal] \
        devices $devices text [join $text \n] logic [dict get $logic kitfa]]
}

# hand check as a cell of one node, its own output
proc seu::describe_hand_check {} {
    return [dict create name hand_check model "" ports {} inputs {} outputs {node} \
        nodes {node} nets {node} devices {} text "" logic {}]
}

# input vectors, the first input changing slowest
proc seu::states {description} {
    set inputs [dict get $description inputs]
    set count [llength $inputs]
    set states [list]
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set state [list]
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            lappend state [expr {($index >> $bit) & 1}]
        }
        lappend states $state
    }
    return $states
}

proc seu::state_text {description state} {
    set parts [list]
    foreach pin [dict get $description inputs] bit $state {
        lappend parts $pin:$bit
    }
    return [join $parts " "]
}

# outputs of the cell's logic in a state
proc seu::expected_outputs {description state} {
    set values [dict create]
    foreach pin [dict get $description inputs] bit $state {
        dict set values $pin $bit
    }
    set expected [dict create]
    dict for {output expression} [dict get $description logic] {
        dict set expected $output [evaluate_logic $expression $values]
    }
    return $expected
}

proc seu::evaluate_logic {expression values} {
    dict with values {}
    return [expr {[expr $expression] ? 1 : 0}]
}

# SPICE node of a cell's net in copy k; load.PIN is the output of the
# inverter that loads PIN
proc seu::spice_node {k description net} {
    set folded [string tolower $net]
    switch -- $net {
        VDD {return vdd}
        VSS {return 0}
    }
    if {[dict get $description name] eq "hand_check" || $net in [dict get $description ports]} {
        return c${k}_$folded
    }
    if {[string match load.* $net]} {
        return c${k}_[string range $folded 5 end]_load
    }
    return xc$k.$folded
}

# nets whose voltages the survey reads
proc seu::copy_nets {description} {
    set nets [dict get $description nets]
    if {[dict get $description name] ne "hand_check"} {
        foreach output [dict get $description outputs] {
            lappend nets load.$output
        }
    }
    return $nets
}

proc seu::instance_line {name ports connections model} {
    set nodes [list]
    foreach port $ports {
        if {![dict exists $connections $port]} {
            error "instance $name of $model: port $port is not connected"
        }
        lappend nodes [dict get $connections $port]
    }
    return "$name [join $nodes { }] $model"
}

# Copy k of a cell in a state: each input from a kit inverter whose input
# is tied to the complement, each output into one kit inverter, and the
# strike as gain times the current of the shape's source.
proc seu::copy_lines {k description state inverter_ports strike gain} {
    variable inverter
    set lines [list]
    if {[dict get $description name] eq "hand_check"} {
        variable hand_check_farad
        variable hand_check_ohm
        lappend lines "r$k vdd c${k}_node $hand_check_ohm"
        lappend lines "c$k c${k}_node 0 $hand_check_farad"
    } else {
        set connections [dict create VDD vdd VSS 0]
        foreach pin [concat [dict get $description inputs] [dict get $description outputs]] {
            dict set connections $pin [spice_node $k $description $pin]
        }
        foreach pin [dict get $description inputs] bit $state {
            set driver [dict create Y [spice_node $k $description $pin] A [expr {$bit ? "0" : "vdd"}] VDD vdd VSS 0]
            lappend lines [instance_line xd${k}_[string tolower $pin] $inverter_ports $driver $inverter]
        }
        lappend lines [instance_line xc$k [dict get $description ports] $connections [dict get $description model]]
        foreach pin [dict get $description outputs] {
            set load [dict create A [spice_node $k $description $pin] Y [spice_node $k $description load.$pin] VDD vdd VSS 0]
            lappend lines [instance_line xl${k}_[string tolower $pin] $inverter_ports $load $inverter]
        }
    }
    if {$strike ne ""} {
        lappend lines "f$k [spice_node $k $description $strike] 0 vshape $gain"
    }
    return $lines
}
