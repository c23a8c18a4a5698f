# critical charge of the named cells at one corner

set seu_folder [file dirname [file normalize [info script]]]
set seu_root [file dirname [file dirname $seu_folder]]
source [file join $seu_root char ngspice.tcl]
source [file join $seu_root char libread.tcl]
source [file join $seu_folder search.tcl]
source [file join $seu_folder circuit.tcl]

namespace eval seu {
    # The strike is the current of a capacitor driven with the pulse's
    # integral, mirrored into the struck node. The trapezoidal rule then
    # delivers the charge exactly at every time point whatever the step,
    # where an EXP current source under a 20 ps step limit fell 3% short on
    # the hand check.
    variable pulse_start 10e-12
    variable rise 5e-12
    variable fall 50e-12
    variable shape_farad 1e-12

    # window from the pulse's start
    variable window 1e-9
    variable step_limit 20e-12
    variable print_step 1e-12

    # ratios of the upset study: name, numerator, denominator
    variable ratios {
        qcrit_ratio      rh_fa_1   rh_famirror_1
        qcrit_ratio_inv  rh_inv_1  sg13g2_inv_1
        qcrit_ratio_xor2 rh_xor2_1 sg13g2_xor2_1
        qcrit_ratio_mux2 rh_mux2_1 sg13g2_mux2_1
        qcrit_ratio_kitfa rh_fa_1  kitfa
    }
    variable adders {rh_fa_1 rh_famirror_1}

    # layouts for the spacing column
    variable layout_pattern build/gds/%s.gds
    variable kit_gds {ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds}

    # parse of a copy, in transients of it
    variable rebuild_rounds 2.0

    # The nodesets cost ngspice time in proportion to the nodesets times the
    # nodes at every iteration of an operating point. A deck of 166 copies
    # spent 30 s in each operating point, one of 41 copies under 1 s.
    variable deck_copies 32

    variable workers [list]
    variable plan [dict create]
    variable header ""
    variable netlist_path ""
    variable subckt_text ""
    variable inverter_ports {}
    variable vdd 0
    variable decks 0
    variable rounds 0
}

proc seu::usage {message} {
    error "$message\nusage: tclsh benches/seu/seu.tcl ?-step SECONDS? ?-workers N? CELL ...\n(kitfa names the kit-built adder; SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD must be set)"
}

# ngspice sessions, one for each worker, each in its own folder

proc seu::write_spiceinit {folder} {
    global env
    set pdk /opt/pdk
    if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
        set pdk $env(PDK_ROOT)
    }
    set osdi [file join $pdk ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set numdgt=10"
    puts $channel "set noinit"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $osdi $model.osdi]
        if {![file readable $path]} {
            error "device model $path cannot be read"
        }
        puts $channel "osdi $path"
    }
    close $channel
}

proc seu::open_pool {base count} {
    global env
    variable workers
    set env(OMP_NUM_THREADS) 1
    set workers [list]
    for {set index 0} {$index < $count} {incr index} {
        set folder [file normalize [file join $base worker$index]]
        file delete -force $folder
        file mkdir $folder
        write_spiceinit $folder
        set channel [ngspice::open_session $folder]
        lappend workers [dict create folder $folder channel $channel decks {}]
    }
}

# After an error a worker may still be in a transient, so its session is
# left to end by itself rather than waited for.
proc seu::close_pool {{abandon 0}} {
    variable workers
    foreach worker $workers {
        if {$abandon} {
            catch {fconfigure [dict get $worker channel] -blocking 0}
        }
        ngspice::close_session [dict get $worker channel]
    }
    set workers [list]
}

proc seu::send {channel commands} {
    set marker "@@rh[incr ngspice::count]@@"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    flush $channel
    return $marker
}

proc seu::is_error {line} {
    return [expr {[ngspice::is_error $line]
        || [regexp -nocase {could not|fatal|interrupted|checkvalid|not available} $line]}]
}

# What ngspice printed up to the marker, without prompts and the echoes of
# the commands; an error line fails. ngspice echoes a command after its
# prompt, or alone on a line, or not at all when no circuit is loaded, and
# then its next output, the marker too, follows the prompt on one line.
proc seu::receive {channel marker commands context} {
    set reply [list]
    set problems [list]
    while {1} {
        if {[gets $channel line] < 0} {
            set tail [join [lrange $reply end-5 end] "\n"]
            error "$context: ngspice ended before it answered\n$tail"
        }
        set prompted 0
        while {[regexp {^ngspice [0-9]+ -> (.*)$} $line -> line]} {
            set prompted 1
        }
        if {$line eq $marker} {
            break
        }
        if {($prompted && $line eq "") || $line in $commands || $line eq "echo $marker"} {
            continue
        }
        lappend reply $line
        if {[is_error $line]} {
            lappend problems $line
        }
    }
    if {[llength $problems] > 0} {
        error "$context: ngspice: [join [lrange $problems 0 4] {; }]"
    }
    return $reply
}

# one batch for each of several workers at once, by worker index
proc seu::parallel {jobs} {
    variable workers
    set markers [dict create]
    dict for {index job} $jobs {
        lassign $job commands context
        dict set markers $index [send [dict get [lindex $workers $index] channel] $commands]
    }
    set replies [dict create]
    dict for {index job} $jobs {
        lassign $job commands context
        dict set replies $index [receive [dict get [lindex $workers $index] channel] [dict get $markers $index] $commands $context]
    }
    return $replies
}

proc seu::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc seu::deck_head {title} {
    variable header
    variable netlist_path
    variable subckt_text
    variable pulse_start
    variable rise
    variable fall
    variable shape_farad
    set lines [list "* $title" ".include \"$header\""]
    if {$netlist_path ne ""} {
        lappend lines ".include \"$netlist_path\""
    }
    if {$subckt_text ne ""} {
        lappend lines $subckt_text
    }
    lappend lines "vdd vdd 0 {vdd}"

    # shape rising from 0 to 1 V, its second time constant past the window
    set span [expr {$fall - $rise}]
    lappend lines "vshape_fall shape_fall 0 EXP(0 [expr {$fall / $span}] $pulse_start $fall 1 1)"
    lappend lines "vshape_rise shape_fall shape_charge EXP(0 [expr {$rise / $span}] $pulse_start $rise 1 1)"
    lappend lines "vshape shape_charge shape_current 0"
    lappend lines "cshape shape_current 0 $shape_farad"
    return $lines
}

proc seu::print_commands {function nodes} {
    set commands [list]
    set group [list]
    foreach node $nodes {
        if {$function eq ""} {
            lappend group v($node)
        } else {
            lappend group $function\(v($node))
        }
        if {[llength $group] == 8} {
            lappend commands "print [join $group { }]"
            set group [list]
        }
    }
    if {[llength $group] > 0} {
        lappend commands "print [join $group { }]"
    }
    return $commands
}

# values of 'v(node) = number' or 'vecmin(v(node)) = number' lines
proc seu::printed {reply} {
    set values [dict create]
    foreach line $reply {
        if {[regexp {^\s*(?:vec(?:min|max)\()?v\(([^()]+)\)\)?\s*=\s*(\S+)\s*$} $line -> node value]
                && [string is double -strict $value]} {
            dict set values $node $value
        }
    }
    return $values
}

# operating points of every input vector, as cell, state and net to voltage
proc seu::survey {descriptions} {
    variable workers
    variable vdd
    variable inverter_ports
    set results [dict create]
    set pending $descriptions
    while {[llength $pending] > 0} {
        set jobs [dict create]
        set wave [dict create]
        for {set index 0} {$index < [llength $workers] && [llength $pending] > 0} {incr index} {
            set description [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set cell [dict get $description name]
            set lines [deck_head "operating points of $cell"]
            set nodes [list vdd]
            set k 0
            foreach state [states $description] {
                lappend lines {*}[copy_lines $k $description $state $inverter_ports "" 0]
                foreach net [copy_nets $description] {
                    lappend nodes [spice_node $k $description $net]
                }
                incr k
            }
            lappend lines ".end"
            set path [file join [dict get [lindex $workers $index] folder] survey_$cell.sp]
            write_lines $path $lines
            set commands [list "source $path" op {*}[print_commands "" $nodes] "destroy all" remcirc]
            dict set jobs $index [list $commands "$cell: operating points"]
            dict set wave $index $description
        }
        dict for {index reply} [parallel $jobs] {
            set description [dict get $wave $index]
            set cell [dict get $description name]
            set values [printed $reply]
            if {![dict exists $values vdd] || abs([dict get $values vdd] - $vdd) > 1e-6} {
                error "$cell: the deck's supply is not SIGNOFF_VDD ($vdd V)"
            }
            set k 0
            foreach state [states $description] {
                set voltages [dict create VDD $vdd VSS 0.0]
                foreach net [copy_nets $description] {
                    set node [spice_node $k $description $net]
                    if {![dict exists $values $node]} {
                        error "$cell: the operating point gave no voltage for $node"
                    }
                    dict set voltages $net [dict get $values $node]
                }
                check_outputs $description $state $voltages
                dict set results $cell $state $voltages
                incr k
            }
        }
    }
    return $results
}

# outputs must sit within a tenth of the supply of their logic level
proc seu::check_outputs {description state voltages} {
    variable vdd
    dict for {output level} [expected_outputs $description $state] {
        set voltage [dict get $voltages $output]
        if {abs($voltage - $level * $vdd) > 0.1 * $vdd} {
            error "[dict get $description name]: output $output is at [format %.3f $voltage] V at [state_text $description $state], where its function gives $level"
        }
    }
}

# copies of every held node and state, and the floating ones
proc seu::plan_copies {descriptions survey first} {
    variable plan
    variable vdd
    set copies [dict create]
    set floating [list]
    set k $first
    foreach description $descriptions {
        set cell [dict get $description name]
        set weight [expr {[llength [dict get $description devices]]
            + 2 * [llength [concat [dict get $description inputs] [dict get $description outputs]]]}]
        set held [dict create]
        foreach state [states $description] {
            if {$cell eq "hand_check"} {
                dict set held $state {node}
            } else {
                set anchors [concat VDD VSS [dict get $description inputs]]
                dict set held $state [held_nets [dict get $description devices] \
                    [dict get $survey $cell $state] $vdd $anchors]
            }
        }
        foreach node [dict get $description nodes] {
            foreach state [states $description] {
                if {$cell eq "hand_check"} {
                    set voltages [dict create node $vdd]
                } else {
                    set voltages [dict get $survey $cell $state]
                    if {$node ni [dict get $held $state]} {
                        lappend floating [list $cell $node $state]
                        continue
                    }
                }
                set outputs [list]
                foreach output [dict get $description outputs] {
                    lappend outputs [spice_node $k $description $output] [dict get $voltages $output]
                }
                set nodesets [list]
                foreach net [copy_nets $description] {
                    lappend nodesets ".nodeset v([spice_node $k $description $net])=[dict get $voltages $net]"
                }
                set sign [expr {[dict get $voltages $node] > $vdd / 2.0 ? 1 : -1}]
                dict set plan $k [dict create description $description state $state node $node \
                    sign $sign outputs $outputs nodesets $nodesets weight $weight]
                dict set copies $k [new_copy $cell $node $state]
                incr k
            }
        }
    }
    return [list $copies $floating]
}

# gain of a strike of charge fC over the shape's current
proc seu::gain {k charge} {
    variable plan
    variable shape_farad
    return [expr {[dict get $plan $k sign] * $charge * 1e-15 / $shape_farad}]
}

# Decks of at most deck_copies copies of one cell, a node's states together,
# each loaded as a circuit of its own in a worker's session. A cell's decks
# depend on neither the other cells nor the number of workers, because
# copies in one transient share its steps, and a different split moved
# charges by a step of the search.
proc seu::load_decks {trials cells} {
    variable workers
    variable plan
    variable inverter_ports
    variable decks
    variable deck_copies

    set groups [dict create]
    foreach k [lsort -integer [dict keys $trials]] {
        set cell [dict get $plan $k description name]
        if {$cell in $cells} {
            dict lappend groups [list $cell [dict get $plan $k node]] $k
        }
    }
    set chunks [list]
    set chunk [list]
    set last ""
    dict for {group ids} $groups {
        set cell [lindex $group 0]
        if {[llength $chunk] > 0 && ($cell ne $last || [llength $chunk] + [llength $ids] > $deck_copies)} {
            lappend chunks $chunk
            set chunk [list]
        }
        lappend chunk {*}$ids
        set last $cell
    }
    if {[llength $chunk] > 0} {
        lappend chunks $chunk
    }

    # decks of the rebuilt cells out, and each worker's load of the rest
    set loads [list]
    set commands [list]
    for {set index 0} {$index < [llength $workers]} {incr index} {
        set worker [lindex $workers $index]
        set kept [dict get $worker decks]
        set removals [list]
        set load 0
        for {set position [expr {[llength $kept] - 1}]} {$position >= 0} {incr position -1} {
            set deck [lindex $kept $position]
            if {[dict get $deck cell] in $cells} {
                lappend removals "setcirc [expr {[llength $kept] - $position}]" remcirc
                set kept [lreplace $kept $position $position]
            } else {
                foreach k [dict get $deck ids] {
                    if {[dict exists $trials $k]} {
                        incr load [dict get $plan $k weight]
                    }
                }
            }
        }
        dict set worker decks $kept
        lset workers $index $worker
        lappend loads $load
        lappend commands $removals
    }

    # largest deck first, each to the worker with the least load
    set order [lsort -integer -decreasing -index 1 [lmap chunk $chunks {
        set weight 0
        foreach k $chunk {
            incr weight [dict get $plan $k weight]
        }
        list $chunk $weight
    }]]
    foreach entry $order {
        lassign $entry chunk weight
        set index 0
        for {set other 1} {$other < [llength $loads]} {incr other} {
            if {[lindex $loads $other] < [lindex $loads $index]} {
                set index $other
            }
        }
        lset loads $index [expr {[lindex $loads $index] + $weight}]

        incr decks
        set worker [lindex $workers $index]
        set lines [deck_head "struck copies, worker $index, deck $decks"]
        set nodesets [list]
        set saves [list]
        set gains [dict create]
        foreach k $chunk {
            set entry [dict get $plan $k]
            set gain [gain $k [dict get $trials $k]]
            dict set gains $k $gain
            lappend lines {*}[copy_lines $k [dict get $entry description] [dict get $entry state] \
                $inverter_ports [dict get $entry node] $gain]
            lappend nodesets {*}[dict get $entry nodesets]
            foreach {node settled} [dict get $entry outputs] {
                lappend saves "v($node)"
            }
        }
        lappend lines {*}$nodesets
        foreach {a b c d} $saves {
            lappend lines ".save [string trim "$a $b $c $d"]"
        }
        lappend lines ".end"
        set path [file join [dict get $worker folder] deck$decks.sp]
        write_lines $path $lines
        lset commands $index [concat [lindex $commands $index] [list "source $path"]]
        dict lappend worker decks [dict create cell [dict get $plan [lindex $chunk 0] description name] \
            ids $chunk gains $gains]
        lset workers $index $worker
    }

    set jobs [dict create]
    for {set index 0} {$index < [llength $workers]} {incr index} {
        if {[llength [lindex $commands $index]] > 0} {
            dict set jobs $index [list [lindex $commands $index] "worker $index: loading decks"]
        }
    }
    parallel $jobs
}

# One round of transients, finished copies at no charge. A cell's decks are
# rebuilt when their finished copies would cost more than parsing the
# running ones.
proc seu::evaluate {trials left} {
    variable workers
    variable plan
    variable vdd
    variable rebuild_rounds
    variable window
    variable pulse_start
    variable step_limit
    variable print_step
    variable rounds
    incr rounds
    set start [clock milliseconds]

    # running, placed and finished copies of each cell
    set cells [dict create]
    set rest [dict create]
    dict for {k trial} $trials {
        set cell [dict get $plan $k description name]
        dict incr cells $cell
        if {![dict exists $rest $cell] || [dict get $left $k] > [dict get $rest $cell]} {
            dict set rest $cell [dict get $left $k]
        }
    }
    set placed [dict create]
    set idle [dict create]
    foreach worker $workers {
        foreach deck [dict get $worker decks] {
            set cell [dict get $deck cell]
            set running 0
            foreach k [dict get $deck ids] {
                if {[dict exists $trials $k]} {
                    incr running
                }
            }
            dict incr placed $cell $running
            if {$running > 0} {
                dict incr idle $cell [expr {[llength [dict get $deck ids]] - $running}]
            }
        }
    }
    set rebuilt [list]
    set finished 0
    dict for {cell live} $cells {
        set here [expr {[dict exists $placed $cell] ? [dict get $placed $cell] : 0}]
        set waste [expr {[dict exists $idle $cell] ? [dict get $idle $cell] : 0}]
        if {$here < $live || $waste * [dict get $rest $cell] > $rebuild_rounds * $live} {
            lappend rebuilt $cell
        } else {
            incr finished $waste
        }
    }
    if {[llength $rebuilt] > 0} {
        load_decks $trials $rebuilt
    }
    set live [dict size $trials]

    set stop [expr {$pulse_start + $window}]
    set jobs [dict create]
    for {set index 0} {$index < [llength $workers]} {incr index} {
        set worker [lindex $workers $index]
        set decks [dict get $worker decks]
        set commands [list]
        for {set position 0} {$position < [llength $decks]} {incr position} {
            set deck [lindex $decks $position]
            set alters [list]
            set mins [list]
            set maxs [list]
            foreach k [dict get $deck ids] {
                if {[dict exists $trials $k]} {
                    set gain [gain $k [dict get $trials $k]]
                    foreach {node settled} [dict get $plan $k outputs] {
                        if {$settled > $vdd / 2.0} {
                            lappend mins $node
                        } else {
                            lappend maxs $node
                        }
                    }
                } else {
                    set gain 0
                }
                if {[dict get $deck gains $k] != $gain} {
                    lappend alters "alter f$k gain = $gain"
                    dict set deck gains $k $gain
                }
            }
            lset decks $position $deck
            if {[llength $mins] + [llength $maxs] == 0} {
                continue
            }

            # the session numbers its circuits from the last loaded
            lappend commands "setcirc [expr {[llength $decks] - $position}]" {*}$alters
            lappend commands "tran $print_step $stop 0 $step_limit"
            lappend commands {*}[print_commands vecmin $mins] {*}[print_commands vecmax $maxs]
            lappend commands "destroy all"
        }
        dict set worker decks $decks
        lset workers $index $worker
        if {[llength $commands] > 0} {
            dict set jobs $index [list $commands "worker $index: transients of round $rounds"]
        }
    }
    set extremes [dict create]
    dict for {index reply} [parallel $jobs] {
        set extremes [dict merge $extremes [printed $reply]]
    }

    set upsets [dict create]
    dict for {k trial} $trials {
        set upset 0
        foreach {node settled} [dict get $plan $k outputs] {
            if {![dict exists $extremes $node]} {
                error "round $rounds: no extreme of $node"
            }
            if {[upset $settled [dict get $extremes $node] $vdd]} {
                set upset 1
            }
        }
        dict set upsets $k $upset
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "round $rounds: $live copies running, $finished finished copies in their decks, decks of [llength $rebuilt] cells rebuilt, [format %.1f $seconds] s"
    flush stdout
    return $upsets
}

# delays of an adder from CI at the Liberty reference point, or a reason
proc seu::adder_delays {corner cell} {
    global seu_root
    set paths [glob -nocomplain -directory [file join $seu_root views lib] rh_${corner}_*.lib]
    if {[llength $paths] != 1} {
        return "delay not characterised yet (no single Liberty file for corner $corner)"
    }
    set library [libread::file [lindex $paths 0]]
    set found [libread::children $library cell $cell]
    if {[llength $found] == 0} {
        return "delay not characterised yet ($cell is not in [file tail [lindex $paths 0]])"
    }
    set parts [list]
    foreach output {CO S} {
        set pin [libread::child [lindex $found 0] pin $output]
        set timing ""
        foreach group [libread::children $pin timing] {
            if {[dict get $group attributes related_pin] eq "CI" && ![dict exists $group attributes when]} {
                set timing $group
            }
        }
        if {$timing eq ""} {
            return "delay not characterised yet (no default arc from CI to $output)"
        }
        foreach edge {cell_rise cell_fall} {
            set table [lindex [libread::children $timing $edge] 0]
            set row [lsearch -real [libread::index $table index_1] 0.0966]
            set column [lsearch -real [libread::index $table index_2] 0.0234]
            if {$row < 0 || $column < 0} {
                return "delay not characterised yet (no point at 0.0966 ns and 0.0234 pF)"
            }
            set value [lindex [libread::table $table] $row $column]
            lappend parts "CI to $output [string map {cell_ {}} $edge] [format %.1f [expr {1000.0 * $value}]] ps"
        }
    }
    return [join $parts ", "]
}

# hand check in a session of its own
proc seu::hand_check {base} {
    variable vdd
    variable hand_check_farad
    variable plan
    variable netlist_path
    variable subckt_text
    set saved [list $netlist_path $subckt_text]
    set netlist_path ""
    set subckt_text ""
    set plan [dict create]
    open_pool [file join $base hand_check] 1
    set description [describe_hand_check]
    lassign [plan_copies [list $description] {} 1] copies
    set copies [search $copies seu::evaluate]
    close_pool
    lassign $saved netlist_path subckt_text

    set bracket [bracket [dict get $copies 1]]
    set expected [expr {$hand_check_farad * $vdd / 2.0 * 1e15}]
    set holds [hand_check_holds $bracket $expected]
    puts "hand check: a bare [format %g [expr {$hand_check_farad * 1e15}]] fF capacitor at $vdd V has a critical charge of [describe $bracket], where C.VDD/2 is [format %.3f $expected] fC"
    if {[dict get $bracket hi] ne ""} {
        puts "hand_check_low_fc = [format %.4f [dict get $bracket lo]]"
        puts "hand_check_high_fc = [format %.4f [dict get $bracket hi]]"
    }
    puts "hand_check_expected_fc = [format %.4f $expected]"
    if {$holds} {
        puts "hand check: passed, the bracket widened by 1% holds C.VDD/2"
    } else {
        puts "hand check: FAILED, the bracket widened by 1% does not hold C.VDD/2"
    }
    return $holds
}

# Spacing of every net from benches/spacing/spacing.py, keyed by cell and
# net name in upper case: the least distance to another island and the net
# there. The rh cells are read from the GDS that make cells builds, the kit's
# cells from the kit's GDS.
proc seu::spacings {descriptions} {
    global env seu_root
    variable layout_pattern
    variable kit_gds
    set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set kit_cells [list]
    set runs [list]
    foreach description $descriptions {
        set cell [dict get $description name]
        if {$cell eq "kitfa"} {
            foreach place [dict values [dict get $description places]] {
                foreach {type net} [join $place] {
                    lappend kit_cells $type
                }
            }
        } elseif {[string match sg13g2_* $cell]} {
            lappend kit_cells $cell
        } else {
            lappend runs [list [file join $seu_root [format $layout_pattern $cell]] $cell]
        }
    }
    if {[llength $kit_cells] > 0} {
        lappend runs [list [file join $env(PDK_ROOT) {*}$kit_gds] {*}[lsort -unique $kit_cells]]
    }
    set table [dict create]
    foreach run $runs {
        set reply [exec $python [file join $seu_root benches spacing spacing.py] {*}$run 2>@1]
        set table [dict merge $table [parse_spacing $reply]]
    }
    return $table
}

proc seu::parse_spacing {reply} {
    set table [dict create]
    foreach line [split [string trim $reply] \n] {
        if {[catch {llength $line} count] || $count != 5} {
            error "spacing: cannot read '$line'"
        }
        lassign $line cell net distance other
        if {![string is double -strict $distance] && $distance ni {none nodiffusion}} {
            error "spacing: distance '$distance' of $cell $net is not a number"
        }
        dict set table [list $cell [string toupper $net]] [list $distance $other]
    }
    if {[dict size $table] == 0} {
        error "spacing: no nets in the reply"
    }
    return $table
}

# the spacing of one node, the least over the kit cells that it touches in
# the kit-built adder
proc seu::spacing_text {table description node} {
    set cell [dict get $description name]
    if {$cell eq "kitfa"} {
        set places [dict get $description places $node]
    } else {
        set places [list [list $cell $node]]
    }
    set best ""
    foreach place $places {
        lassign $place type net
        set key [list $type [string toupper $net]]
        if {![dict exists $table $key]} {
            continue
        }
        lassign [dict get $table $key] distance other
        if {![string is double -strict $distance]} {
            continue
        }
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $other $type]
        }
    }
    if {$best eq ""} {
        return "no spacing, no labelled net of that name in another island"
    }
    lassign $best distance other type
    set where [expr {$cell eq "kitfa" ? " in $type" : ""}]
    return "[format %.3f $distance] um from $other$where"
}

proc seu::report {descriptions copies floating} {
    variable ratios
    variable adders
    global env
    set run [dict create]
    foreach description $descriptions {
        dict set run [dict get $description name] $description
    }

    # every node and state, with its spacing
    set table [spacings $descriptions]
    set groups [groups $copies]
    foreach description $descriptions {
        set cell [dict get $description name]
        puts ""
        puts "$cell: critical charge of each node and state"
        foreach node [dict get $description nodes] {
            set spacing [spacing_text $table $description $node]
            if {![dict exists $groups [list $cell $node]]} {
                puts "  $node: floating in every state; $spacing"
                continue
            }
            set ids [dict get $groups [list $cell $node]]
            set status [expr {"early" in [lmap k $ids {dict get $copies $k status}] ? "early" : ""}]
            puts "  $node: [describe [node_bracket $copies $ids] $status]; $spacing"
            foreach k $ids {
                set copy [dict get $copies $k]
                set level [expr {[dict get $seu::plan $k sign] > 0 ? "high" : "low"}]
                puts "    [state_text $description [dict get $copy state]] $level: [describe [bracket $copy] [dict get $copy status]]"
            }
        }
        set lone [list]
        foreach entry $floating {
            lassign $entry this_cell node state
            if {$this_cell eq $cell} {
                lappend lone "$node at [state_text $description $state]"
            }
        }
        if {[llength $lone] > 0} {
            puts "  floating, not struck: [join $lone {; }]"
        }
    }

    # least charge of each cell
    puts ""
    set least [dict create]
    foreach description $descriptions {
        set cell [dict get $description name]
        set bracket [cell_bracket $copies $cell]
        dict set least $cell $bracket
        set weakest [list]
        dict for {node node_bracket} [node_brackets $copies $cell] {
            if {[dict get $node_bracket lo] == [dict get $bracket lo]} {
                lappend weakest $node
            }
        }
        puts "$cell: least charge [describe $bracket] at [join $weakest {, }]"
        puts "qcrit_min_fc_$cell = [format %.4f [figure $bracket]]"
    }

    # adders' sizes and delays, then the ratios
    foreach adder $adders {
        if {![dict exists $run $adder]} {
            continue
        }
        puts ""
        puts "$adder devices (W and L in um):"
        foreach device [dict get $run $adder devices] {
            lassign $device type drain gate source bulk name model w l
            puts [format "  %-6s %-14s gate %-5s W %.3f L %.3f" $name $model $gate \
                [expr {[spice_number $w] * 1e6}] [expr {[spice_number $l] * 1e6}]]
        }
        if {[catch {adder_delays $env(SIGNOFF_CORNER) $adder} delays]} {
            set delays "delay could not be read ($delays)"
        }
        puts "$adder delays at 0.0966 ns and 0.0234 pF: $delays"
    }
    puts ""
    foreach {name numerator denominator} $ratios {
        if {![dict exists $run $numerator] || ![dict exists $run $denominator]} {
            continue
        }
        set result [ratio [dict get $least $numerator] [dict get $least $denominator]]
        puts "$name: $numerator [describe [dict get $least $numerator]] over $denominator [describe [dict get $least $denominator]], lower end over upper end"
        if {![dict get $result decided]} {
            puts "$name: the brackets still overlap after the further halvings, so the ratio is undecided and counts as not met"
        }
        puts "$name = [format %.4f [dict get $result value]]"
    }

    # nodes of rh_fa_1 below the mirror adder's least charge
    if {[dict exists $run rh_fa_1] && [dict exists $run rh_famirror_1]} {
        set mirror [dict get $least rh_famirror_1]
        set misses [list]
        dict for {node bracket} [node_brackets $copies rh_fa_1] {
            if {[dict get $bracket hi] ne "" && [dict get $bracket hi] <= [dict get $mirror lo]} {
                lappend misses "$node ([describe $bracket], below)"
            } elseif {[dict get $bracket lo] < [dict get $mirror hi]} {
                lappend misses "$node ([describe $bracket], not shown above)"
            }
        }
        puts ""
        if {[llength $misses] == 0} {
            puts "misses: none, every node of rh_fa_1 is at or above rh_famirror_1's least charge"
        } else {
            puts "misses, nodes of rh_fa_1 not above rh_famirror_1's least charge [describe $mirror]:"
            foreach miss $misses {
                puts "  $miss"
            }
        }
    }
}

# CPU seconds of this process and its finished children
proc seu::cpu_seconds {} {
    if {[catch {
        set channel [open /proc/self/stat r]
        set fields [split [lindex [split [read $channel] )] end]]
        close $channel
    }]} {
        return ""
    }
    set ticks 0
    foreach index {12 13 14 15} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / 100.0}]
}

proc seu::main {argv} {
    global env seu_root
    variable header
    variable netlist_path
    variable subckt_text
    variable inverter_ports
    variable inverter
    variable vdd
    variable step_limit
    variable ratios
    variable plan
    variable kit_adder_netlist

    set count ""
    set cells [list]
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set argument [lindex $argv $index]
        switch -- $argument {
            -step {
                set step_limit [spice_number [lindex $argv [incr index]]]
            }
            -workers {
                set count [lindex $argv [incr index]]
                if {![string is integer -strict $count] || $count < 1} {
                    usage "-workers needs a positive count"
                }
            }
            default {
                if {[string index $argument 0] eq "-"} {
                    usage "unknown option $argument"
                }
                if {$argument in $cells} {
                    usage "$argument is named twice"
                }
                lappend cells $argument
            }
        }
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    if {![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD '$env(SIGNOFF_VDD)' is not a number"
    }
    set vdd [expr {double($env(SIGNOFF_VDD))}]
    set header [file normalize $env(SIGNOFF_HEADER)]
    if {![file readable $header]} {
        error "header $header cannot be read"
    }
    set base [file normalize $env(SIGNOFF_DIR)]
    file mkdir $base
    puts "seu at $env(SIGNOFF_CORNER), VDD $vdd V: step limit [format %g [expr {$step_limit * 1e12}]] ps"

    # cells, from the netlist
    set descriptions [list]
    if {[llength $cells] > 0} {
        if {![info exists env(SIGNOFF_NETLIST)] || $env(SIGNOFF_NETLIST) eq ""} {
            error "SIGNOFF_NETLIST is not set"
        }
        set netlist_path [file normalize $env(SIGNOFF_NETLIST)]
        set netlist [read_netlist $netlist_path]
        if {![dict exists $netlist $inverter]} {
            error "$inverter, the drivers and loads, is not in the netlist $netlist_path"
        }
        set inverter_ports [dict get $netlist $inverter ports]
        foreach port {A Y VDD VSS} {
            if {$port ni $inverter_ports} {
                error "$inverter has no port $port in $netlist_path"
            }
        }
        foreach cell $cells {
            if {$cell eq "kitfa"} {
                set description [describe_kit_adder $netlist $netlist_path [file join $seu_root $kit_adder_netlist]]
                set subckt_text [dict get $description text]
            } else {
                set description [describe_cell $netlist $cell $netlist_path]
            }
            lappend descriptions $description
        }
    }

    set passed [hand_check $base]

    if {[llength $descriptions] > 0} {
        if {$count eq ""} {
            # nproc reads OMP_NUM_THREADS, which the sessions set to 1
            set count [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
        }
        set plan [dict create]
        set seu::rounds 0
        open_pool $base $count
        puts "survey: operating points of [llength $descriptions] cells on $count workers"
        set survey [survey $descriptions]
        lassign [plan_copies $descriptions $survey 1] copies floating
        puts "search: [dict size $copies] copies, [llength $floating] floating node states"
        set copies [search $copies seu::evaluate]

        set pairs [list]
        foreach {name numerator denominator} $ratios {
            if {$numerator in $cells && $denominator in $cells} {
                lappend pairs [list $numerator $denominator]
            }
        }
        set copies [refine $copies $pairs seu::evaluate]
        close_pool
        report $descriptions $copies $floating
    }

    set cpu [cpu_seconds]
    if {$cpu ne ""} {
        puts "cpu time of the bench and its ngspice runs: [format %.1f $cpu] s"
    }
    if {!$passed} {
        error "the hand check failed"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {seu::main $argv} message]} {
        catch {seu::close_pool 1}
        puts stderr "seu: $message"
        exit 1
    }
}
