# Characterises cells at one corner in one ngspice session and writes a
# Liberty file. Each cell's extracted netlist (signoff extract) is read once,
# and the grid is walked with alterparam and reset. One transient gives a
# point's rising and falling input edge for one side state.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ngspice.tcl]
source [file join $here cell.tcl]
source [file join $here libread.tcl]
source [file join $here liberty.tcl]

namespace eval char {
    # Window of one edge: the input's own span, then the output's settling,
    # bounded from above by a fixed term for the cell's inner stages, a slew
    # term and a load term. A point whose outputs have not settled by the
    # window's end fails.
    variable settle_ns 1.0
    variable settle_slews 2.0
    variable settle_ns_per_pf 25.0
    variable settle_pf 0.005
    variable lead_ns 0.02

    # The step limit is the window over this count. The local truncation
    # error of trtol=1 and reltol=1e-5 sets the step on every edge, and the
    # step test shows that halving and quartering the limit moves no delay
    # or slew by more than 0.5% or 1 ps. The trapezoidal rule keeps the
    # delays and slews at least as close to a run at reltol=1e-6 and a
    # quarter of the step as gear does, in about a fifth less time
    # (char/method_study.tcl).
    variable steps 50
    variable spice_options "method=trap reltol=1e-5 trtol=1"

    # the grid point of pin capacitance and of the Verilog specify delays
    variable reference_point {1 1}

    # an output counts as settled within this share of the supply
    variable settled_share 0.01
}

proc char::usage {message} {
    if {$message ne ""} {
        puts stderr "characterise: $message"
    }
    puts stderr "usage: tclsh char/characterise.tcl -corner NAME -out LIB|-data PATH ?options? CELL ?CELL ...?
  -limits PATH      corners of the specification (signoff/rh.limits.toml)
  -driver PATH      input edge (char/driver.toml)
  -extracted DIR    extracted netlists CELL.spice (build/extracted)
  -verilog PATTERN  Verilog models, {cell} for the cell (cells/{cell}/{cell}.v)
  -lef PATTERN      LEF views for the area, {cell} for the cell (build/lef/{cell}.lef),
                    or an empty string for no area
  -rundir DIR       decks and ngspice's folder, emptied first (build/char/CORNER)
  -points LIST      only these grid points, as slew and load indices ({i j} ...)
  -steps N          step limit as the window over N (default $char::steps)
  -out PATH         the Liberty file, from the whole grid
  -data PATH        every measured figure as a Tcl dict"
    exit 2
}

# corners of the specification: [[corner]] tables of a TOML file
proc char::read_corners {path} {
    if {![file readable $path]} {
        error "$path: corners cannot be read"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set corners [dict create]
    set current ""
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?(\w+)\]\]?$} $line -> table]} {
            set current [expr {$table eq "corner" ? [dict create] : ""}]
            set in_corner [expr {$table eq "corner"}]
            continue
        }
        if {![info exists in_corner] || !$in_corner} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: cannot read '$line' in a corner"
        }
        dict set current $key [string trim $value "\""]
        if {[dict exists $current name]} {
            dict set corners [dict get $current name] $current
        }
    }
    return $corners
}

proc char::corner {path name} {
    set corners [read_corners $path]
    if {![dict exists $corners $name]} {
        error "corner $name is not in $path (it has [join [dict keys $corners] {, }])"
    }
    set corner [dict get $corners $name]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path: corner $name has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path: corner $name: $key '[dict get $corner $key]' is not a number"
        }
    }
    return $corner
}

# the kit's Liberty of a corner, as the kit names it (typ_1p20V_25C)
proc char::kit_liberty {corner} {
    set process [dict get $corner process]
    set names {tt typ ss slow ff fast}
    if {![dict exists $names $process]} {
        error "the kit has no Liberty for process $process"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        "sg13g2_stdcell_[dict get $names $process]_[voltage_name [dict get $corner vdd]]_[temperature_name [dict get $corner temp]].lib"]
    if {![file readable $path]} {
        error "the kit's Liberty $path for corner [dict get $corner name] cannot be read"
    }
    return $path
}

proc char::voltage_name {vdd} {
    return [string map {. p} [format %.2fV $vdd]]
}

proc char::temperature_name {temp} {
    set name [format %gC [expr {abs($temp)}]]
    return [expr {$temp < 0 ? "m$name" : $name}]
}

# the input edge: times in 20%-to-80% slews and shares of the swing
proc char::read_driver {path} {
    if {![file readable $path]} {
        error "$path: input edge cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {waveform\s*=\s*\[(.*)\]} $text -> body]} {
        error "$path: no waveform"
    }
    set points [list]
    foreach {-> time share} [regexp -all -inline {\[\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*\]} $body] {
        lappend points [list $time $share]
    }
    if {[llength $points] < 3} {
        error "$path: the waveform has fewer than three points"
    }
    set last_time -1
    set last_share -1
    foreach point $points {
        lassign $point time share
        if {$time <= $last_time || $share < $last_share || $share < 0 || $share > 1} {
            error "$path: the waveform is not rising in time and share at $time, $share"
        }
        set last_time $time
        set last_share $share
    }
    if {[lindex $points 0 1] != 0 || [lindex $points end 1] != 1} {
        error "$path: the waveform must run from share 0 to share 1"
    }
    return $points
}

# ports of the extracted subcircuit, in order
proc char::netlist_ports {path cell} {
    if {![file readable $path]} {
        error "$cell: extracted netlist $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [string map {"\n+" " "} $text]
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "$cell: $path has no .subckt $cell"
}

proc char::lef_area {path cell} {
    if {![file readable $path]} {
        error "$cell: LEF $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "$cell: $path has no SIZE"
    }
    return [expr {$width * $height}]
}

# window of one edge and the step limit at a slew and a load (ns and pF)
proc char::window {span slew load} {
    variable settle_ns
    variable settle_slews
    variable settle_ns_per_pf
    variable settle_pf
    return [expr {$settle_ns + $span * $slew + $settle_slews * $slew + $settle_ns_per_pf * ($load + $settle_pf)}]
}

proc char::write_spiceinit {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $channel "osdi [file join $osdi $model.osdi]"
    }
    close $channel
}

# The deck of one cell. Every input follows the driver's shape, scaled by the
# slew, on both edges; its base and swing are parameters, so a static input
# has no swing. The inputs are B sources with a pwl() of time rather than PWL
# sources, because a PWL source forces a time point at each of its corners,
# which more than doubled the time points of a transient; the shape is the
# same, and the local truncation error still sets the step on the edges.
proc char::write_deck {path cell ports netlist corner description driver} {
    set vdd [dict get $corner vdd]
    set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set channel [open $path w]
    puts $channel "* $cell at [dict get $corner name]"
    puts $channel ".lib $lib mos_[dict get $corner process]"
    puts $channel ".temp [dict get $corner temp]"
    puts $channel ".option $char::spice_options"
    puts $channel ".include \"$netlist\""
    set parameters [list "vdd=$vdd" "sl=1e-10" "cl=1e-15" "t1=1e-11" "t2=1e-9"]
    foreach pin [dict get $description inputs] {
        lappend parameters "[string tolower $pin]_base=0" "[string tolower $pin]_swing=0"
    }
    puts $channel ".param [join $parameters { }]"
    set nodes [list]
    foreach port $ports {
        lappend nodes [string tolower $port]
    }
    puts $channel "xdut [join $nodes { }] $cell"
    foreach supply {VDD VSS} {
        if {$supply ni $ports} {
            error "$cell: the extracted netlist has no port $supply"
        }
    }
    puts $channel "vvdd vdd 0 {vdd}"
    puts $channel "vvss vss 0 0"
    foreach pin [dict get $description inputs] {
        if {$pin ni $ports} {
            error "$cell: input $pin is no port of the extracted netlist"
        }
        set node [string tolower $pin]
        set points [list 0 "{${node}_base}"]
        foreach edge {t1 t2} {
            foreach point $driver {
                lassign $point time share
                if {$edge eq "t2"} {
                    set share [expr {1.0 - $share}]
                }
                lappend points "{$edge+$time*sl}" "{${node}_base+${node}_swing*$share}"
            }
        }
        # pwl() runs its last slope on past the last point, so a far point holds the level
        lappend points "{t2+1}" "{${node}_base}"
        puts $channel "b$node $node 0 V = pwl(time, [join $points {, }])"
    }
    foreach pin [dict get $description outputs] {
        if {$pin ni $ports} {
            error "$cell: output $pin is no port of the extracted netlist"
        }
        set node [string tolower $pin]
        puts $channel "cl_$node $node 0 {cl}"
    }
    puts $channel ".end"
    close $channel
}

proc char::fmt {value} {
    return [format %.6e $value]
}

# Runs one transient and returns its figures: for each output that switches,
# delay, slew and sense at both edges, and the energies, charges and
# leakage currents of both edges.
proc char::transient {session context description pin state switching slew load span vdd thresholds static} {
    variable steps
    variable lead_ns
    variable settled_share

    set window [window $span $slew $load]
    set t1 [expr {$lead_ns * 1e-9}]
    set t2 [expr {$t1 + $window * 1e-9}]
    set stop [expr {$t2 + $window * 1e-9}]
    set step [expr {$window * 1e-9 / $steps}]

    set commands [list "alterparam sl=[fmt [expr {$slew * 1e-9}]]" \
        "alterparam cl=[fmt [expr {$load * 1e-12}]]" \
        "alterparam t1=[fmt $t1]" "alterparam t2=[fmt $t2]"]
    foreach input [dict get $description inputs] {
        set node [string tolower $input]
        if {$input eq $pin} {
            set base 0
            set swing $vdd
        } else {
            set base [expr {[dict get $state $input] * $vdd}]
            set swing 0
        }
        lappend commands "alterparam ${node}_base=$base" "alterparam ${node}_swing=$swing"
    }
    lappend commands reset "tran [fmt $step] [fmt [expr {$stop + 2 * $step}]] 0 [fmt $step]"
    ngspice::run $session $commands "$context: transient"

    lassign $thresholds delay_share low_share high_share
    set in [string tolower $pin]
    set middle [fmt [expr {$delay_share * $vdd}]]
    set low [fmt [expr {$low_share * $vdd}]]
    set high [fmt [expr {$high_share * $vdd}]]
    set measures [list]
    dict for {output sense} $switching {
        set node [string tolower $output]
        foreach edge {1 2} start [list $t1 $t2] input_dir {rise fall} {
            set rising [expr {($sense eq "positive_unate") == ($edge == 1)}]
            set dir [expr {$rising ? "rise" : "fall"}]
            lappend measures "meas tran d${edge}_$node trig v($in) val=$middle td=[fmt $start] $input_dir=1 targ v($node) val=$middle td=[fmt $start] $dir=1"
            if {$rising} {
                lappend measures "meas tran s${edge}_$node trig v($node) val=$low td=[fmt $start] rise=1 targ v($node) val=$high td=[fmt $start] rise=1"
            } else {
                lappend measures "meas tran s${edge}_$node trig v($node) val=$high td=[fmt $start] fall=1 targ v($node) val=$low td=[fmt $start] fall=1"
            }
        }
    }
    foreach output [dict get $description outputs] {
        set node [string tolower $output]
        lappend measures "meas tran v0_$node find v($node) at=[fmt $t1]" \
            "meas tran v1_$node find v($node) at=[fmt $t2]" \
            "meas tran v2_$node find v($node) at=[fmt $stop]"
    }
    lappend measures "meas tran q1 integ i(vvdd) from=[fmt $t1] to=[fmt $t2]" \
        "meas tran q2 integ i(vvdd) from=[fmt $t2] to=[fmt $stop]" \
        "meas tran c1 integ i(b$in) from=[fmt $t1] to=[fmt $t2]" \
        "meas tran c2 integ i(b$in) from=[fmt $t2] to=[fmt $stop]"

    # The plot goes once it is measured. ngspice keeps every plot of a
    # session, and with a thousand of them a corner of four cells took about
    # 1.8 times as long as with each plot destroyed.
    lappend measures "destroy all"
    set values [ngspice::values [ngspice::run $session $measures "$context: measures"]]

    # every output must have settled at its function's value before each edge ends
    foreach output [dict get $description outputs] {
        set node [string tolower $output]
        set function [dict get $description functions $output]
        foreach edge {1 2} level {1 0} {
            set expected [expr {[cell::evaluate $function [dict merge $state [dict create $pin $level]]] * $vdd}]
            set name v${edge}_$node
            if {![dict exists $values $name]} {
                error "$context: no value for $name"
            }
            set value [dict get $values $name]
            if {abs($value - $expected) > $settled_share * $vdd} {
                error "$context: output $output is at [format %.3f $value] V, not settled at [format %.3f $expected] V, by the end of the window after edge $edge ([format %.3f $window] ns)"
            }
        }
    }

    set figures [dict create]
    dict for {output sense} $switching {
        set node [string tolower $output]
        foreach edge {1 2} {
            foreach kind {d s} {
                set name $kind${edge}_$node
                if {![dict exists $values $name]} {
                    error "$context: measure $name gave no value"
                }
                dict set figures $output $kind$edge [expr {[dict get $values $name] * 1e9}]
            }
        }
    }
    foreach name {q1 q2 c1 c2} {
        if {![dict exists $values $name]} {
            error "$context: measure $name gave no value"
        }
        set $name [dict get $values $name]
    }

    # Energy from the supply over each edge's window, in pJ, less the
    # leakage of the states on either side, and less the energy that the
    # supply puts into the load where it charges it. That energy is taken as
    # C.VDD times the output's own rise in the window rather than C.VDD^2,
    # because at large loads the internal energy is a few parts in a hundred
    # of C.VDD^2, and the little that the output still lacks of the rail at
    # the window's end would otherwise show in it. The input's charge gives
    # its capacitance.
    set seconds [expr {$window * 1e-9}]
    foreach level {0 1} name {low high} {
        set vector [dict create]
        foreach input [dict get $description inputs] {
            dict set vector $input [expr {$input eq $pin ? $level : [dict get $state $input]}]
        }
        set $name [lindex [dict get $static [cell::when $vector]] 1]
    }
    dict set figures e1_raw [expr {-$q1 * $vdd * 1e12}]
    dict set figures e2_raw [expr {-$q2 * $vdd * 1e12}]
    dict set figures leak1 [expr {($low + $high) / 2.0 * $vdd * $seconds * 1e12}]
    dict set figures leak2 [expr {($high + $low) / 2.0 * $vdd * $seconds * 1e12}]
    foreach edge {1 2} {
        set charged 0.0
        dict for {output sense} $switching {
            if {($sense eq "positive_unate") == ($edge == 1)} {
                set node [string tolower $output]
                set rise [expr {[dict get $values v${edge}_$node] - [dict get $values v[expr {$edge - 1}]_$node]}]
                set charged [expr {$charged + $load * $vdd * $rise}]
            }
        }
        dict set figures e$edge [expr {[dict get $figures e${edge}_raw] - [dict get $figures leak$edge] - $charged}]
    }
    dict set figures cin1 [expr {-$c1 / $vdd * 1e12}]
    dict set figures cin2 [expr {$c2 / $vdd * 1e12}]
    dict set figures window $window
    return $figures
}

# leakage of every input vector from operating points: the power in pW of
# all sources, and the current drawn from VDD in A
proc char::leakage {session context description vdd} {
    set leakage [dict create]
    foreach vector [cell::vectors [dict get $description inputs]] {
        set commands [list]
        dict for {input value} $vector {
            set node [string tolower $input]
            lappend commands "alterparam ${node}_base=[expr {$value * $vdd}]" "alterparam ${node}_swing=0"
        }
        # power from every source: the supply, and the inputs held high
        # that feed gate leakage
        set sources [dict create vvdd $vdd]
        dict for {input value} $vector {
            if {$value} {
                dict set sources b[string tolower $input] $vdd
            }
        }
        lappend commands reset op
        dict for {source volts} $sources {
            lappend commands "print -i($source)"
        }
        lappend commands "destroy all"
        set reply [ngspice::run $session $commands "$context: leakage at [cell::when $vector]"]
        set power 0.0
        set supply ""
        dict for {source volts} $sources {
            set current ""
            foreach line $reply {
                if {[regexp "^\\s*-i\\($source\\)\\s*=\\s*(\\S+)" $line -> number]} {
                    set current $number
                }
            }
            if {![string is double -strict $current]} {
                error "$context: no current of $source at [cell::when $vector]"
            }
            set power [expr {$power + $current * $volts}]
            if {$source eq "vvdd"} {
                set supply $current
            }
        }
        dict set leakage [cell::when $vector] [list [expr {$power * 1e12}] $supply]
    }
    return $leakage
}

# One cell at every grid point and side state. Returns a dict of figures
# for the Liberty writer.
proc char::cell {session options cell corner driver thresholds slews loads} {
    set rundir [dict get $options rundir]
    set netlist [file normalize [file join [dict get $options extracted] $cell.spice]]
    set description [cell::read_verilog [string map [list "{cell}" $cell] [dict get $options verilog]]]
    if {[dict get $description name] ne $cell} {
        error "$cell: the Verilog model is module [dict get $description name]"
    }
    set ports [netlist_ports $netlist $cell]
    set deck [file join $rundir $cell.sp]
    write_deck $deck $cell $ports $netlist $corner $description $driver
    set context "$cell at [dict get $corner name]"
    ngspice::run $session [list "source [file normalize $deck]"] "$context: reading the deck"

    set vdd [dict get $corner vdd]
    set span [expr {[lindex $driver end 0] - [lindex $driver 0 0]}]
    set static [leakage $session $context $description $vdd]
    set points [dict get $options points]
    set arcs [dict create]
    set count 0
    foreach pin [dict get $description inputs] {
        set states [cell::side_states $description $pin]
        if {[llength $states] == 0} {
            error "$context: input $pin switches no output"
        }
        foreach item $states {
            lassign $item state switching
            foreach point $points {
                lassign $point i j
                set slew [lindex $slews $i]
                set load [lindex $loads $j]
                set where "$context, input $pin[expr {[dict size $state] ? " when [cell::when $state]" : ""}], slew $slew ns, load $load pF"
                set figures [transient $session $where $description $pin $state $switching \
                    $slew $load $span $vdd $thresholds $static]
                incr count
                dict set arcs $pin [cell::when $state] $point [dict create state $state \
                    switching $switching figures $figures]
            }
        }
    }
    set leakage [dict create]
    dict for {when figures} $static {
        dict set leakage $when [lindex $figures 0]
    }
    set area ""
    if {[dict get $options lef] ne ""} {
        set area [lef_area [string map [list "{cell}" $cell] [dict get $options lef]] $cell]
    }
    return [dict create description $description area $area arcs $arcs leakage $leakage \
        transients $count]
}

proc char::main {argv} {
    variable steps
    global root

    set options [dict create limits signoff/rh.limits.toml driver char/driver.toml \
        extracted build/extracted verilog "cells/{cell}/{cell}.v" lef "build/lef/{cell}.lef" \
        rundir "" points "" corner "" out "" data ""]
    set cells [list]
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {[string index $word 0] eq "-"} {
            set key [string range $word 1 end]
            if {$key eq "steps"} {
                set steps [lindex $argv [incr index]]
                if {![string is integer -strict $steps] || $steps < 10} {
                    usage "-steps needs a whole number of 10 or more"
                }
                continue
            }
            if {![dict exists $options $key]} {
                usage "unknown option $word"
            }
            if {$index + 1 >= [llength $argv]} {
                usage "$word needs a value"
            }
            dict set options $key [lindex $argv [incr index]]
        } else {
            lappend cells $word
        }
    }
    if {[llength $cells] == 0} {
        usage "no cell named"
    }
    if {[dict get $options corner] eq ""} {
        usage "-corner is needed"
    }
    if {[dict get $options out] eq "" && [dict get $options data] eq ""} {
        usage "-out or -data is needed"
    }
    if {[dict get $options out] ne "" && [dict get $options points] ne ""} {
        usage "-out writes a whole grid and takes no -points"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }

    set corner [corner [dict get $options limits] [dict get $options corner]]
    set kit [libread::file [kit_liberty $corner]]
    set template [libread::child $kit lu_table_template TIMING_DELAY_7x7ds1]
    set slews [libread::index $template index_1]
    set loads [libread::index $template index_2]
    set thresholds [list [expr {[libread::attribute $kit input_threshold_pct_rise] / 100.0}] \
        [expr {[libread::attribute $kit slew_lower_threshold_pct_rise] / 100.0}] \
        [expr {[libread::attribute $kit slew_upper_threshold_pct_rise] / 100.0}]]
    set driver [read_driver [dict get $options driver]]

    if {[dict get $options points] eq ""} {
        set points [list]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                lappend points [list $i $j]
            }
        }
        dict set options points $points
    }
    foreach point [dict get $options points] {
        lassign $point i j
        if {[llength $point] != 2 || ![string is integer -strict $i] || ![string is integer -strict $j]
                || $i < 0 || $i >= [llength $slews] || $j < 0 || $j >= [llength $loads]} {
            usage "grid point '$point' is not a slew and a load index"
        }
    }
    if {[dict get $options rundir] eq ""} {
        dict set options rundir [file join build char [dict get $corner name]]
    }
    set rundir [dict get $options rundir]
    file delete -force $rundir
    file mkdir $rundir
    write_spiceinit $rundir

    set start [clock milliseconds]
    set session [ngspice::open_session $rundir]
    set results [dict create]
    set transients 0
    set failed [catch {
        foreach cell $cells {
            set result [cell $session $options $cell $corner $driver $thresholds $slews $loads]
            dict set results $cell $result
            incr transients [dict get $result transients]
        }
    } message]
    ngspice::close_session $session
    if {$failed} {
        error $message
    }

    set name "rh_[dict get $corner name]_[voltage_name [dict get $corner vdd]]_[temperature_name [dict get $corner temp]]"
    if {[dict get $options out] ne ""} {
        liberty::write [dict get $options out] $name $kit $corner $results $slews $loads $char::reference_point
    }
    if {[dict get $options data] ne ""} {
        set channel [open [dict get $options data] w]
        puts $channel [list slews $slews loads $loads corner $corner results $results]
        close $channel
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "characterise [dict get $corner name]: [llength $cells] cells, $transients transients, [format %.1f $seconds] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
