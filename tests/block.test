package require tcltest
tcltest::configure {*}$argv

# Tests of the block's own checks: the testbench runner block/sim.tcl, the
# timing and area report block/sta.tcl and its hand check block/handsum.tcl.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set cases tests/cases/block
set run_root [file join $root build tests block]
file delete -force $run_root
file mkdir $run_root
set kit_tt [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set rh_tt views/lib/rh_tt_1p20V_25C.lib
set models [lsort [glob views/verilog/rh_*.v]]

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

# runs a command; returns its exit code and what it printed
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        } else {
            set code "not started"
        }
    }
    return [list $code $output]
}

# ---- block/sim.tcl

proc sim {name args} {
    global run_root
    return [run tclsh block/sim.tcl -rundir [file join $run_root sim_$name] {*}$args]
}

tcltest::test sim.pass {every vector of the testbench passes on the cells' views} -body {
    lassign [sim pass block/rh_acc8.v block/rh_acc8_tb.v {*}$models] code output
    list $code [regexp {sim: every one of (\d+) vectors passed} $output -> n] [expr {$n > 200}] \
        [regexp {vector \d+ forced dup bit 3: .* err=1 ok} $output]
} -result {0 1 1 1}

tcltest::test sim.kit {every vector passes on the kit-only RTL, its duplicate sum forced by name} -body {
    lassign [sim kit -define RH_ACC8_KIT block/rh_acc8_kit.v block/rh_acc8_tb.v] code output
    list $code [regexp {sim: every one of (\d+) vectors passed} $output] \
        [regexp {vector \d+ forced dup bit 3: .* err=1 ok} $output]
} -result {0 1 1}

tcltest::test sim.bad_define {a macro name with a space fails} -body {
    lassign [sim baddefine -define {A B} block/rh_acc8.v block/rh_acc8_tb.v {*}$models] code output
    list $code [regexp {takes a macro name} $output]
} -result {1 1}

tcltest::test sim.broken_model {a duplicate adder whose sum leaves out the carry fails} -body {
    set broken [file join $run_root rh_famirror_1.v]
    write_text $broken [string map {"assign S = A ^ B ^ CI;" "assign S = A ^ B;"} [read_text views/verilog/rh_famirror_1.v]]
    set others [lsearch -all -inline -not $models *rh_famirror_1.v]
    lassign [sim broken block/rh_acc8.v block/rh_acc8_tb.v {*}$others $broken] code output
    list $code [regexp {sim: \d+ of \d+ vectors failed} $output] [regexp {FAILED} $output]
} -result {1 1 1}

tcltest::test sim.missing_model {a missing model file fails} -body {
    lassign [sim missing block/rh_acc8.v block/rh_acc8_tb.v $run_root/no_such_model.v] code output
    list $code [regexp {cannot be read} $output]
} -result {1 1}

tcltest::test sim.no_tally {a testbench that prints no tally fails} -body {
    lassign [sim notally $cases/notally_tb.v block/rh_acc8.v {*}$models] code output
    list $code [regexp {printed no tally} $output]
} -result {1 1}

tcltest::test sim.tally_mismatch {a tally that names more vectors than ran fails} -body {
    lassign [sim wrongtally $cases/wrongtally_tb.v block/rh_acc8.v {*}$models] code output
    list $code [regexp {does not add up} $output]
} -result {1 1}

# ---- block/sta.tcl on the hand-written case: a carry flag register through
# one rh_fa_1 carry and an AND gate back to itself

# copies the case into a folder, with the SPEF under its flow name; edits
# are {file {from to ...}} pairs applied to the copies
proc sta_case {name {edits {}}} {
    global run_root cases
    set dir [file join $run_root sta_$name]
    file mkdir $dir
    foreach {from to} {6_final.v 6_final.v 6_final.sdc 6_final.sdc spef.txt 6_final.spef} {
        set text [read_text [file join $cases sta $from]]
        if {[dict exists $edits $to]} {
            set text [string map [dict get $edits $to] $text]
        }
        write_text [file join $dir $to] $text
    }
    return $dir
}

proc sta {dir args} {
    global env kit_tt rh_tt
    set saved [array get env STA_*]
    set env(STA_RESULTS) $dir
    set env(STA_DESIGN) tiny
    set env(STA_CORNER) tt
    set env(STA_LIBS) "$kit_tt $rh_tt"
    set env(STA_OUT) [file join $dir sta_tt.txt]
    set env(STA_CHAIN) [file join $dir chain_tt.rpt]
    foreach {name value} $args {
        if {$value eq ""} {
            unset env($name)
        } else {
            set env($name) $value
        }
    }
    set result [run sta -no_init -no_splash -exit block/sta.tcl]
    foreach name [array names env STA_*] {
        unset env($name)
    }
    array set env $saved
    return $result
}

proc figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set tiny [sta_case tiny]
lassign [sta $tiny] tiny_code tiny_output

tcltest::test sta.tiny {the report of the case: the area of each library equals the Liberty areas summed by hand} -body {
    set figures [figures [file join $tiny sta_tt.txt]]
    # rh_fa_1 63 sites of 0.48 by 3.78 um; sg13g2_dfrbpq_1 48.9888 and
    # sg13g2_and2_1 9.072 um2 in the kit's Liberty
    list $tiny_code [dict get $figures area_um2.rh] [dict get $figures area_um2.kit] \
        [dict get $figures cells.rh] [dict get $figures cells.kit] [dict get $figures chain_points] \
        [expr {[dict get $figures chain_ns] > 0.2 && [dict get $figures chain_ns] < 1.0}]
} -result {0 114.307 58.061 1 2 6 1}

tcltest::test sta.missing_spef {a results folder without the extraction fails} -body {
    set dir [sta_case nospef]
    file delete [file join $dir 6_final.spef]
    lassign [sta $dir] code output
    list $code [regexp {6_final.spef does not exist} $output]
} -result {1 1}

tcltest::test sta.missing_variable {an unset STA_LIBS fails} -body {
    lassign [sta [sta_case novar] STA_LIBS ""] code output
    list $code [regexp {STA_LIBS is not set} $output]
} -result {1 1}

tcltest::test sta.no_carry_register {a netlist without the carry flag register fails} -body {
    set dir [sta_case noflop {6_final.v {carry_q_reg acc_reg} 6_final.spef {carry_q_reg acc_reg}}]
    lassign [sta $dir] code output
    list $code [regexp {found 0 carry flag registers} $output]
} -result {1 1}

tcltest::test sta.unannotated {a net missing from the extraction fails} -body {
    set spef [read_text [file join $cases sta spef.txt]]
    set start [string first "*D_NET *7 " $spef]
    set dir [sta_case unannotated [list 6_final.spef [list [string range $spef $start end] ""]]]
    lassign [sta $dir] code output
    list $code [regexp {1 drivers have no parasitics} $output]
} -result {1 1}

# ---- block/handsum.tcl

proc handsum {name report args} {
    global tiny kit_tt rh_tt
    set defaults [list chain [file join $tiny chain_tt.rpt] netlist [file join $tiny 6_final.v] \
                      spef [file join $tiny 6_final.spef] libs [list $kit_tt $rh_tt]]
    set options [dict merge $defaults $args]
    return [run tclsh block/handsum.tcl $report [dict get $options chain] [dict get $options netlist] \
                [dict get $options spef] {*}[dict get $options libs]]
}

# a copy of the case's report with figures replaced
proc report_with {name changes} {
    global tiny run_root
    set figures [figures [file join $tiny sta_tt.txt]]
    set lines [list "# a copy of the case's report for the test $name"]
    dict for {key value} [dict merge $figures $changes] {
        lappend lines "$key = $value"
    }
    set path [file join $run_root report_$name.txt]
    write_text $path [join $lines \n]\n
    return $path
}

lassign [handsum tiny [file join $tiny sta_tt.txt]] hand_code hand_output
regexp {chain by hand ([0-9.]+) ns} $hand_output -> hand_chain

tcltest::test handsum.tiny {the hand sum of the case agrees with OpenSTA} -body {
    list $hand_code [regexp {over 3 arcs} $hand_output] [regexp {equal to OpenSTA's} $hand_output]
} -result {0 1 1}

tcltest::test handsum.arcs {the case's arcs are the clock to Q, the carry and the AND} -body {
    list [regexp {sg13g2_dfrbpq_1 +CLK to Q } $hand_output] [regexp {rh_fa_1 +CI +to CO } $hand_output] \
        [regexp {sg13g2_and2_1 +A +to X } $hand_output]
} -result {1 1 1}

# OpenSTA's chain set so that the hand sum over it is the given ratio
foreach {name ratio code} {
    over_high 1.101 1  under_high 1.099 0  over_low 0.899 1  under_low 0.901 0
} {
    tcltest::test handsum.limit_$name "a hand sum at $ratio of OpenSTA's chain exits $code" -body {
        set report [report_with limit_$name [list chain_ns [format %.6f [expr {$hand_chain / $ratio}]]]]
        lindex [handsum limit_$name $report] 0
    } -result $code
}

tcltest::test handsum.area_off {an rh area 0.2% above the hand sum fails} -body {
    set figures [figures [file join $tiny sta_tt.txt]]
    set report [report_with area_off [list area_um2.rh [expr {[dict get $figures area_um2.rh] * 1.002}]]]
    lassign [handsum area_off $report] code output
    list $code [regexp {area of the rh cells by hand} $output]
} -result {1 1}

tcltest::test handsum.area_swapped {the rh and kit areas exchanged fail} -body {
    set figures [figures [file join $tiny sta_tt.txt]]
    set report [report_with area_swapped [list area_um2.rh [dict get $figures area_um2.kit] \
                                              area_um2.kit [dict get $figures area_um2.rh]]]
    lindex [handsum area_swapped $report] 0
} -result 1

tcltest::test handsum.missing_spef {a missing extraction fails} -body {
    lassign [handsum nospef [file join $tiny sta_tt.txt] spef $run_root/no_such.spef] code output
    list $code [regexp {cannot be read} $output]
} -result {1 1}

tcltest::test handsum.spef_no_unit {an extraction without a capacitance unit fails} -body {
    set path [file join $run_root nounit.spef]
    write_text $path [string map {"*C_UNIT 1 FF" ""} [read_text [file join $tiny 6_final.spef]]]
    lassign [handsum nounit [file join $tiny sta_tt.txt] spef $path] code output
    list $code [regexp {no \*C_UNIT} $output]
} -result {1 1}

tcltest::test handsum.garbled_point {an unreadable line in the path fails} -body {
    set path [file join $run_root garbled.rpt]
    set text [read_text [file join $tiny chain_tt.rpt]]
    write_text $path [regsub {(\n[^\n]*) v fa/CO|(\n[^\n]*) \^ fa/CO} $text "\n    garbled ^ fa/CO"]
    lassign [handsum garbled [file join $tiny sta_tt.txt] chain $path] code output
    list $code [regexp {unreadable} $output]
} -result {1 1}

tcltest::test handsum.no_input_pins {a path report without its input pins fails} -body {
    set path [file join $run_root noinputs.rpt]
    set lines [list]
    foreach line [split [read_text [file join $tiny chain_tt.rpt]] \n] {
        if {![regexp {^ +[0-9.]+ +[0-9.]+ +[0-9.]+ [\^v] (fa/CI|g/A) } $line]} {
            lappend lines $line
        }
    }
    write_text $path [join $lines \n]
    lassign [handsum noinputs [file join $tiny sta_tt.txt] chain $path] code output
    list $code [regexp {no arc from|no input pin} $output]
} -result {1 1}

tcltest::test handsum.no_load_line {a path report without the load of an output fails} -body {
    set path [file join $run_root noload.rpt]
    write_text $path [regsub {\nload fa/CO [^\n]*} [read_text [file join $tiny chain_tt.rpt]] ""]
    lassign [handsum noload [file join $tiny sta_tt.txt] chain $path] code output
    list $code [regexp {no load line for fa/CO} $output]
} -result {1 1}

tcltest::test handsum.time_unit {a Liberty in picoseconds fails} -body {
    set path [file join $run_root ps.lib]
    write_text $path [string map {{time_unit : "1ns"} {time_unit : "1ps"}} [read_text $rh_tt]]
    lassign [handsum ps [file join $tiny sta_tt.txt] libs [list $kit_tt $path]] code output
    list $code [regexp {time unit is not 1ns} $output]
} -result {1 1}

tcltest::test handsum.missing_cell {a Liberty list without the rh cells fails} -body {
    lassign [handsum nocell [file join $tiny sta_tt.txt] libs [list $kit_tt]] code output
    list $code [regexp {no Liberty holds cell rh_fa_1} $output]
} -result {1 1}

tcltest::test handsum.no_report {a missing report fails} -body {
    lassign [handsum noreport $run_root/no_such_report.txt] code output
    list $code [regexp {cannot be read} $output]
} -result {1 1}

# the procedures, on the hand-written Liberty of two timing groups
source block/handsum.tcl
proc handsum::fail {message} {
    error $message
}
set two [handsum::read_libraries $cases/two_arcs.lib]

tcltest::test handsum.greatest_first_smaller {of two timing groups, smaller first, the greater delay and its slew} -body {
    # at slew 0.2 ns and 0.02 pF, halfway in both: (2+3+4+5)/4 and (0.5+...+0.8)/4
    lmap value [handsum::arc $two t_one A Y rise 0.2 0.02] {format %.4f $value}
} -result {3.5000 0.6500}

tcltest::test handsum.greatest_first_greater {of two timing groups, greater first, the greater delay and its slew} -body {
    lmap value [handsum::arc $two t_two A Y rise 0.2 0.02] {format %.4f $value}
} -result {3.5000 0.6500}

tcltest::test handsum.extrapolate {past the last slew index the table is extended along its edge} -body {
    # slew 0.5 ns at 0.01 pF: 1 + (0.5 - 0.1) / 0.2 * (3 - 1) of the smaller group, 2 + 4 of the greater
    format %.4f [lindex [handsum::arc $two t_one A Y rise 0.5 0.01] 0]
} -result 6.0000

tcltest::test handsum.swapped_template {a template with the load first is read the other way round} -body {
    # load 0.01 pF is row 1, slew 0.3 ns column 2
    format %.4f [lindex [handsum::arc $two t_swapped A Y rise 0.3 0.01] 0]
} -result 2.0000

tcltest::test handsum.spef_units {the extraction's femtofarads are read as picofarads, by unescaped name} -body {
    set path [file join $run_root escaped.spef]
    write_text $path [string map {"*7 x" "*7 c\\[8\\]"} [read_text [file join $tiny 6_final.spef]]]
    set caps [handsum::read_spef $path]
    list [format %.4f [dict get $caps c\[8\]]] [format %.4f [dict get $caps q]]
} -result {0.0020 0.0060}

tcltest::test handsum.no_arc {a cell without the arc fails} -body {
    list [catch {handsum::arc $two t_one A Y fall 0.2 0.02} message] $message
} -result {1 {t_one has no A to Y arc with a fall edge}}

tcltest::cleanupTests
