package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}

set cases tests/cases/seu
set run_root [file join $root build tests seu]
file delete -force $run_root
file mkdir $run_root

source benches/seu/seu.tcl

proc need {path} {
    if {![file isfile $path]} {
        error "$path is missing; run make extract first"
    }
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the search on made-up cells: a copy upsets at and above its threshold

proc oracle {thresholds trials remaining} {
    set upsets [dict create]
    dict for {id charge} $trials {
        dict set upsets $id [expr {$charge >= [dict get $thresholds $id]}]
    }
    return $upsets
}

# copies from a list of cell, node, state and threshold
proc searched {entries} {
    set copies [dict create]
    set thresholds [dict create]
    set id 0
    foreach entry $entries {
        lassign $entry cell node state threshold
        incr id
        dict set copies $id [seu::new_copy $cell $node $state]
        dict set thresholds $id $threshold
    }
    return [list [seu::search $copies [list oracle $thresholds]] $thresholds]
}

proc ends {bracket} {
    set hi [dict get $bracket hi]
    if {$hi ne ""} {
        set hi [format %.5f $hi]
    }
    return [list [format %.5f [dict get $bracket lo]] $hi]
}

# a bracket holds its threshold: the charge that held below it, the one that upset at or above
proc holds {bracket threshold} {
    return [expr {[dict get $bracket lo] < $threshold && $threshold <= [dict get $bracket hi]}]
}

# least over states and over nodes

tcltest::test seu.least_rising {the least is taken over states and nodes listed in rising order} -body {
    lassign [searched {
        {c n1 s0 9.1} {c n1 s1 15.3} {c n2 s0 12.2} {c n2 s1 30.0}
    }] copies
    set nodes [seu::node_brackets $copies c]
    list [ends [dict get $nodes n1]] [ends [dict get $nodes n2]] [ends [seu::cell_bracket $copies c]]
} -result {{9.06250 9.21875} {12.18750 12.34375} {9.06250 9.21875}}

tcltest::test seu.least_falling {the least is taken over states and nodes listed in falling order} -body {
    lassign [searched {
        {c n2 s1 30.0} {c n2 s0 12.2} {c n1 s1 15.3} {c n1 s0 9.1}
    }] copies
    set nodes [seu::node_brackets $copies c]
    list [ends [dict get $nodes n1]] [ends [dict get $nodes n2]] [ends [seu::cell_bracket $copies c]]
} -result {{9.06250 9.21875} {12.18750 12.34375} {9.06250 9.21875}}

tcltest::test seu.least_brackets {the least of brackets takes the least of each end, an open upper end counting as unbounded} -body {
    ends [seu::least [list \
        [dict create lo 40.0 hi "" held 0] \
        [dict create lo 12.5 hi 12.65625 held 0] \
        [dict create lo 12.6 hi 14.0 held 0]]]
} -result {12.50000 12.65625}

# the search and its limits

tcltest::test seu.first_bracket {a node that upsets at 20 fC is halved within 0 to 20 fC in steps of 20/128} -body {
    lassign [searched {{c n s 20.0}}] copies
    set copy [dict get $copies 1]
    list [ends [seu::bracket $copy]] [dict get $copy doublings] [dict get $copy halvings]
} -result {{19.84375 20.00000} 0 7}

tcltest::test seu.one_doubling {a node just past 20 fC doubles the bracket once} -body {
    lassign [searched {{c n s 20.001}}] copies
    set copy [dict get $copies 1]
    list [ends [seu::bracket $copy]] [dict get $copy doublings]
} -result {{20.00000 20.15625} 1}

tcltest::test seu.largest_upsets {a node that upsets at exactly 160 fC is halved within 80 to 160 fC} -body {
    lassign [searched {{c n s 160.0}}] copies
    set copy [dict get $copies 1]
    list [dict get $copy status] [ends [seu::bracket $copy]] [dict get $copy doublings]
} -result {done {159.37500 160.00000} 3}

tcltest::test seu.holds {a node just past 160 fC holds, prints as such and counts as 160, never as zero} -body {
    lassign [searched {{c n s 160.001}}] copies
    set bracket [seu::cell_bracket $copies c]
    list [dict get $copies 1 status] [seu::describe $bracket] [seu::figure $bracket] [dict get $bracket lo]
} -result {held {holds at 160 fC} 160.0 160.0}

tcltest::test seu.holds_beside {a node that holds does not hide a weaker one, nor is it taken for the least} -body {
    lassign [searched {{c strong s 1000.0} {c weak s 100.0}}] copies
    set nodes [seu::node_brackets $copies c]
    list [seu::describe [dict get $nodes strong]] [ends [seu::cell_bracket $copies c]]
} -result {{holds at 160 fC} {99.37500 100.00000}}

# the early stop, at exactly twice the least upper end and just past it

proc stop_case {lo} {
    set weak [dict merge [seu::new_copy c weak s] {lo 9.0 hi 10.0 status done}]
    set strong [dict merge [seu::new_copy c strong s] [list lo $lo hi 40.0 status running]]
    set copies [seu::early_stop [dict create 1 $weak 2 $strong]]
    return [dict get $copies 2 status]
}

tcltest::test seu.early_at_twice {a node whose bracket starts at exactly twice the least upper end goes on} -body {
    stop_case 20.0
} -result running

tcltest::test seu.early_past_twice {a node whose bracket starts just past twice the least upper end stops} -body {
    stop_case 20.001
} -result early

tcltest::test seu.early_whole_node {the early stop looks at the node's bracket over all its states} -body {
    set weak [dict merge [seu::new_copy c weak s] {lo 9.0 hi 10.0 status done}]
    set high [dict merge [seu::new_copy c strong s1] {lo 40.0 hi 80.0 status running}]
    set low [dict merge [seu::new_copy c strong s2] {lo 15.0 hi 20.0 status running}]
    set copies [seu::early_stop [dict create 1 $weak 2 $high 3 $low]]
    list [dict get $copies 2 status] [dict get $copies 3 status]
} -result {running running}

tcltest::test seu.early_printed {a node that stopped early is printed with its bracket} -body {
    lassign [searched {{c weak s 5.0} {c strong s 30.0} {c stronger s 50.0}}] copies
    lmap id {2 3} {
        set copy [dict get $copies $id]
        list [dict get $copy status] [seu::describe [seu::bracket $copy] [dict get $copy status]]
    }
} -result {{early {20.000 to 30.000 fC (stopped early)}} {early {above 40.000 fC (stopped early)}}}

# ratios from brackets

proc ratio_case {numerator denominator} {
    lassign [searched [list [list a n s $numerator] [list b n s $denominator]]] copies
    set before [seu::ratio [seu::cell_bracket $copies a] [seu::cell_bracket $copies b]]
    set copies [seu::refine $copies {{a b}} oracle_pair]
    set after [seu::ratio [seu::cell_bracket $copies a] [seu::cell_bracket $copies b]]
    set limits [list [dict get $copies 1 limit] [dict get $copies 2 limit]]
    return [list [dict get $before decided] [expr {[dict get $after value] >= 1.0}] [dict get $after decided] $limits \
        [holds [seu::cell_bracket $copies a] $numerator] [holds [seu::cell_bracket $copies b] $denominator]]
}

proc oracle_pair {trials remaining} {
    global pair_thresholds
    return [oracle $pair_thresholds $trials $remaining]
}

tcltest::test seu.ratio_one_step {12.66 fC over 12.70 fC, within one step, is halved further and never passes} -body {
    set pair_thresholds {1 12.66 2 12.70}
    ratio_case 12.66 12.70
} -result {0 0 1 {9 9} 1 1}

tcltest::test seu.ratio_one_step_reversed {12.70 fC over 12.66 fC is halved further and passes} -body {
    set pair_thresholds {1 12.70 2 12.66}
    ratio_case 12.70 12.66
} -result {0 1 1 {9 9} 1 1}

tcltest::test seu.ratio_undecided {two charges still overlapping after four more halvings count as not met, below 1} -body {
    set pair_thresholds {1 12.660 2 12.662}
    ratio_case 12.660 12.662
} -result {0 0 0 {11 11} 1 1}

tcltest::test seu.ratio_ends {a ratio is the lower end of the numerator over the upper end of the denominator} -body {
    set result [seu::ratio {lo 12.65625 hi 12.8125 held 0} {lo 12.65625 hi 12.8125 held 0}]
    list [format %.5f [dict get $result value]] [dict get $result decided]
} -result {0.98780 0}

tcltest::test seu.ratio_apart {brackets that do not overlap give a decided ratio without further halvings} -body {
    set pair_thresholds {1 18.8 2 17.4}
    lassign [searched {{a n s 18.8} {b n s 17.4}}] copies
    set copies [seu::refine $copies {{a b}} oracle_pair]
    list [dict get $copies 1 limit] [dict get $copies 2 limit]
} -result {7 7}

# upset, floating and the hand check's tolerance at their limits

tcltest::test seu.upset_half {an output upsets only past VDD/2, from either side} -body {
    list [seu::upset 1.2 0.6 1.2] [seu::upset 1.2 0.5999 1.2] [seu::upset 0.0 0.6 1.2] [seu::upset 0.0 0.6001 1.2]
} -result {0 1 0 1}

proc stack_case {gate_share} {
    set devices {{n mid G1 VSS VSS} {n OUT G2 mid VSS} {p OUT A VDD VDD}}
    set voltages [dict create VDD 1.2 VSS 0.0 OUT 0.0 mid 0.0 A 1.2 G1 [expr {1.2 * $gate_share}] G2 0.0]
    return [expr {"mid" in [seu::held_nets $devices $voltages 1.2 {VDD VSS A G1 G2}]}]
}

tcltest::test seu.floating_stack {the middle of a stack with both devices off floats} -body {
    stack_case 0.0
} -result 0

tcltest::test seu.floating_half {a gate exactly VDD/2 above the lower terminal is off, just past it is on} -body {
    list [stack_case 0.5] [stack_case 0.5001]
} -result {0 1}

tcltest::test seu.floating_path {a net joined to a rail through another net by on devices is held, two nets joined only to each other float} -body {
    set devices {{n OUT B mid VSS} {n mid C VSS VSS} {n iso D OUT VSS} {n iso E far VSS}}
    set voltages {VDD 1.2 VSS 0.0 OUT 0.0 mid 0.0 iso 0.0 far 0.0 B 1.2 C 1.2 D 0.0 E 1.2}
    lsort [seu::held_nets $devices $voltages 1.2 {VDD VSS}]
} -result {OUT VDD VSS mid}

tcltest::test seu.hand_check_widened {C.VDD/2 at the bracket widened by exactly 1% holds, just past it fails} -body {
    set bracket {lo 6.0 hi 6.15625 held 0}
    list [seu::hand_check_holds $bracket [expr {6.15625 * 1.01}]] \
        [seu::hand_check_holds $bracket [expr {6.15625 * 1.0101}]] \
        [seu::hand_check_holds $bracket [expr {6.0 * 0.99}]] \
        [seu::hand_check_holds $bracket [expr {6.0 * 0.9899}]]
} -result {1 0 1 0}

# the kit-built adder, from the synthesised netlist

tcltest::test seu.kit_adder_gates {the synthesised adder bit is one and2, two xor2 and one a21o} -body {
    set gates [seu::read_gate_netlist tests/fixtures/kit_adder.v]
    lsort [lmap instance [dict get $gates instances] {dict get $instance type}]
} -result {sg13g2_a21o_1 sg13g2_and2_1 sg13g2_xor2_1 sg13g2_xor2_1}

tcltest::test seu.kit_adder_subckt {kitfa is wired as the netlist has it, in the kit cells' own port order} -body {
    set netlist [seu::read_netlist $cases/kit_stubs.spice]
    set description [seu::describe_kit_adder $netlist $cases/kit_stubs.spice tests/fixtures/kit_adder.v]
    list [split [dict get $description text] \n] [dict get $description nodes] [llength [dict get $description devices]]
} -result {{{.subckt kitfa A B CI S CO VDD VSS} {x_2_ _0_ A CI VDD VSS sg13g2_and2_1} {x_3_ _1_ A CI VDD VSS sg13g2_xor2_1} {x_4_ CO B _1_ _0_ VDD VSS sg13g2_a21o_1} {x_5_ S B _1_ VDD VSS sg13g2_xor2_1} {.ends kitfa}} {_0_ _1_ x_2_.n1 x_3_.n1 x_4_.n2 x_5_.n1 S CO} 10}

# whole runs of the bench

proc header {process temp vdd} {
    global env
    return [join [list \
        "* $process at $vdd V" \
        ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_$process" \
        ".temp $temp" \
        ".param vdd=$vdd"] \n]\n
}

# Runs the bench in its own folder; returns its exit code and output.
proc bench {name corner vdd header netlist arguments} {
    global run_root
    set folder [file join $run_root $name]
    file mkdir $folder
    write_text $folder/header.spice $header
    set environment [list SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice \
        SIGNOFF_NETLIST=$netlist SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd]
    set status [catch {exec env {*}$environment [info nameofexecutable] benches/seu/seu.tcl {*}$arguments 2>@1} output options]
    set code 0
    if {$status} {
        set code 1
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        }
    }
    write_text $folder/output.txt $output
    return [list $code $output]
}

proc figures {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            if {[dict exists $found $name]} {
                error "$name is printed more than once"
            }
            dict set found $name $value
        }
    }
    return $found
}

# netlist of the named extracted cells in one file
proc netlist {name paths} {
    global run_root
    set text ""
    foreach path $paths {
        need $path
        append text [read_text $path] \n
    }
    set path [file join $run_root $name.spice]
    write_text $path $text
    return $path
}

proc hand_check {name process temp vdd} {
    lassign [bench $name $process $vdd [header $process $temp $vdd] "" {}] code output
    set found [figures $output]
    foreach figure {hand_check_low_fc hand_check_high_fc hand_check_expected_fc} {
        if {![dict exists $found $figure]} {
            return "exit $code without $figure: $output"
        }
    }
    set expected [dict get $found hand_check_expected_fc]
    set widened [expr {[dict get $found hand_check_low_fc] * 0.99 <= $expected
        && $expected <= [dict get $found hand_check_high_fc] * 1.01}]
    return [list exit $code expected [format %.2f $expected] held $widened]
}

tcltest::test seu.hand_check_tt {the bare 10 fF capacitor at 1.2 V upsets at 6.0 fC, within its bracket widened by 1%} -body {
    hand_check hand_tt tt 25 1.2
} -result {exit 0 expected 6.00 held 1}

tcltest::test seu.hand_check_ss {the bare 10 fF capacitor at 1.08 V upsets at 5.4 fC, within its bracket widened by 1%} -body {
    hand_check hand_ss ss 125 1.08
} -result {exit 0 expected 5.40 held 1}

tcltest::test seu.hand_check_1v1 {the bare 10 fF capacitor at 1.1 V upsets at 5.5 fC, within its bracket widened by 1%} -body {
    hand_check hand_1v1 tt 25 1.1
} -result {exit 0 expected 5.50 held 1}

# brackets of each node and state in a run's table
proc table {output} {
    set found [dict create]
    set cell ""
    set node ""
    foreach line [split $output \n] {
        if {[regexp {^(\S+): critical charge of each node and state$} $line -> cell]} {
            continue
        }
        if {[regexp {^  (\S+): } $line -> node]} {
            continue
        }
        if {[regexp {^    (.*) (high|low): ([0-9.]+) to ([0-9.]+) fC} $line -> state level lo hi]} {
            dict set found "$cell $node $state" [list $lo $hi]
        }
    }
    return $found
}

tcltest::test seu.step_limit {the charges at the step limit agree within one step with a run at a quarter of it} -body {
    set cells [netlist inverters {build/extracted/rh_inv_1.spice build/extracted/sg13g2_inv_1.spice}]
    set limit [format %gp [expr {$seu::step_limit * 1e12}]]
    set quarter [format %gp [expr {$seu::step_limit * 1e12 / 4}]]
    lassign [bench step_limit tt 1.2 [header tt 25 1.2] $cells [list -workers 2 -step $limit rh_inv_1 sg13g2_inv_1]] code output
    lassign [bench step_quarter tt 1.2 [header tt 25 1.2] $cells [list -workers 2 -step $quarter rh_inv_1 sg13g2_inv_1]] code_fine output_fine
    set coarse [table $output]
    set fine [table $output_fine]
    if {$code != 0 || $code_fine != 0 || [dict size $coarse] != 4 || [lsort [dict keys $coarse]] ne [lsort [dict keys $fine]]} {
        return "exits $code and $code_fine, [dict size $coarse] and [dict size $fine] copies"
    }
    set apart [list]
    dict for {key bracket} $coarse {
        lassign $bracket lo hi
        lassign [dict get $fine $key] fine_lo fine_hi
        set step [expr {max($hi - $lo, $fine_hi - $fine_lo)}]
        if {abs($hi - $fine_hi) > $step + 1e-3} {
            lappend apart "$key: $lo to $hi against $fine_lo to $fine_hi"
        }
    }
    if {[llength $apart] > 0} {
        return [join $apart "; "]
    }
    return "within one step"
} -result "within one step"

tcltest::test seu.figures {a run prints each cell's least charge as its bracket's upper end, and the ratio from the brackets} -body {
    set output [read_text [file join $run_root step_limit output.txt]]
    set found [figures $output]
    regexp -line {^rh_inv_1: least charge ([0-9.]+) to ([0-9.]+) fC} $output -> rh_lo rh_hi
    regexp -line {^sg13g2_inv_1: least charge ([0-9.]+) to ([0-9.]+) fC} $output -> kit_lo kit_hi
    list [expr {abs([dict get $found qcrit_min_fc_rh_inv_1] - $rh_hi) < 1e-3}] \
        [expr {abs([dict get $found qcrit_min_fc_sg13g2_inv_1] - $kit_hi) < 1e-3}] \
        [expr {abs([dict get $found qcrit_ratio_inv] - $rh_lo / $kit_hi) < 1e-3}]
} -result {1 1 1}

tcltest::test seu.ratio_twins {the kit inverter under rh_inv_1's name against itself stays undecided after four more halvings and fails} -body {
    need build/extracted/sg13g2_inv_1.spice
    set kit [read_text build/extracted/sg13g2_inv_1.spice]
    set twin [string map {sg13g2_inv_1 rh_inv_1} $kit]
    set path [file join $run_root twins.spice]
    write_text $path "$kit\n$twin\n"
    lassign [bench twins tt 1.2 [header tt 25 1.2] $path {-workers 2 rh_inv_1 sg13g2_inv_1}] code output
    set found [figures $output]
    regexp -line {^rh_inv_1: least charge ([0-9.]+) to ([0-9.]+) fC} $output -> lo hi
    list $code [expr {[dict get $found qcrit_ratio_inv] < 1.0}] [expr {abs($hi - $lo - 20.0 / 2048) < 1e-3}] \
        [regexp -line {^qcrit_ratio_inv: .*undecided and counts as not met$} $output]
} -result {0 1 1 1}

# runs that must fail

tcltest::test seu.garbled_netlist {a garbled netlist fails the run and names the file and line} -body {
    set cells [netlist garbled [list $cases/garbled.spice build/extracted/sg13g2_inv_1.spice]]
    bench garbled tt 1.2 [header tt 25 1.2] $cells {-workers 1 rh_inv_1}
} -match glob -result {1 *seu: *garbled.spice:4: element X1 is not a transistor*}

tcltest::test seu.missing_cell {a named cell that is not in the netlist fails the run} -body {
    set cells [netlist missing {build/extracted/rh_inv_1.spice build/extracted/sg13g2_inv_1.spice}]
    bench missing tt 1.2 [header tt 25 1.2] $cells {-workers 1 rh_inv_1 rh_xor2_1}
} -match glob -result {1 *seu: rh_xor2_1 is not in the netlist *}

tcltest::test seu.ngspice_error {an ngspice error fails the run} -body {
    set cells [netlist unknown_model [list $cases/unknown_model.spice build/extracted/sg13g2_inv_1.spice]]
    bench unknown_model tt 1.2 [header tt 25 1.2] $cells {-workers 1 rh_inv_1}
} -match glob -result {1 *seu: rh_inv_1: operating points: ngspice: *}

tcltest::test seu.header_error {a header that ngspice cannot read fails the run} -body {
    bench bad_header tt 1.2 "* header\n.include /nowhere/models.lib\n.param vdd=1.2\n" "" {}
} -match glob -result {1 *seu: *ngspice*}

tcltest::test seu.spacing_least_first {a node of the kit-built adder takes the least spacing of its kit cells, the least first} -body {
    set table [seu::parse_spacing "sg13g2_and2_1 X 0.500 net1 -\nsg13g2_xor2_1 X 0.700 net3 -"]
    set description [dict create name kitfa places [dict create _1_ {{sg13g2_and2_1 X} {sg13g2_xor2_1 X}}]]
    seu::spacing_text $table $description _1_
} -result {0.500 um from net1 in sg13g2_and2_1}

tcltest::test seu.spacing_least_last {a node of the kit-built adder takes the least spacing of its kit cells, the least last} -body {
    set table [seu::parse_spacing "sg13g2_and2_1 X 0.700 net1 -\nsg13g2_xor2_1 X 0.500 net3 -"]
    set description [dict create name kitfa places [dict create _1_ {{sg13g2_and2_1 X} {sg13g2_xor2_1 X}}]]
    seu::spacing_text $table $description _1_
} -result {0.500 um from net3 in sg13g2_xor2_1}

tcltest::test seu.spacing_by_name {a node of a cell takes its net's spacing whatever the case of its name} -body {
    set table [seu::parse_spacing "rh_fa_1 SN 0.950 X,XN X,XN\nrh_fa_1 A nodiffusion - -"]
    list [seu::spacing_text $table {name rh_fa_1} sn] [seu::spacing_text $table {name rh_fa_1} A] [seu::spacing_text $table {name rh_fa_1} net9]
} -result {{0.950 um from X,XN} {no spacing, no labelled net of that name in another island} {no spacing, no labelled net of that name in another island}}

tcltest::test seu.spacing_garbled {a spacing line that is not five words fails} -body {
    seu::parse_spacing "rh_fa_1 SN 0.950"
} -returnCodes error -result {spacing: cannot read 'rh_fa_1 SN 0.950'}

tcltest::test seu.spacing_not_number {a spacing distance that is no number fails} -body {
    seu::parse_spacing "rh_fa_1 SN far X -"
} -returnCodes error -result {spacing: distance 'far' of rh_fa_1 SN is not a number}

tcltest::test seu.spacing_empty {an empty spacing reply fails} -body {
    seu::parse_spacing ""
} -returnCodes error -result {spacing: no nets in the reply}

tcltest::cleanupTests
