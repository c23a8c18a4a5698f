package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
source char/libread.tcl
source char/cell.tcl
source char/liberty.tcl

set cases tests/cases/char
set run_root [file join $root build tests char]
file delete -force $run_root
file mkdir $run_root

# Runs the characteriser in its own folder and returns "exit N" and the
# first line it printed.
proc characterise {name args} {
    global run_root
    set status [catch {
        exec [info nameofexecutable] char/characterise.tcl -rundir [file join $run_root $name] {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "characterise.tcl did not finish: $output"
        }
        set code [lindex $errorcode 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return "exit $code [lindex [split [string trim $output] \n] 0]"
}

proc read_data {path} {
    set channel [open $path r]
    set data [read $channel]
    close $channel
    return $data
}

proc need {path} {
    if {![file isfile $path]} {
        error "$path is missing; run make characterisation first"
    }
}

# figures of one cell, input, state and point in a data file
proc figures {data cell pin when point} {
    return [dict get $data results $cell arcs $pin $when $point figures]
}

proc within {value reference share} {
    return [expr {abs($value - $reference) <= $share * abs($reference)}]
}

# bad input

tcltest::test char.missing_corner {a corner the specification lacks fails at once} -body {
    characterise missing_corner -corner nokit -data $run_root/missing_corner.data rh_inv_1
} -result "exit 1 characterise: corner nokit is not in signoff/rh.limits.toml (it has tt, ss)"

tcltest::test char.garbled_netlist {a garbled extracted netlist fails and names the cell and corner} -body {
    characterise garbled -corner tt -extracted $cases/garbled -lef "" \
        -data $run_root/garbled.data -points {{1 1}} rh_inv_1
} -match glob -result "exit 1 characterise: rh_inv_1 at tt: *"

tcltest::test char.missing_netlist {a missing extracted netlist fails} -body {
    characterise missing_netlist -corner tt -extracted $run_root/nowhere -lef "" \
        -data $run_root/missing.data -points {{1 1}} rh_inv_1
} -match glob -result "exit 1 characterise: rh_inv_1: extracted netlist */nowhere/rh_inv_1.spice cannot be read"

tcltest::test char.missing_driver {a missing input edge fails} -body {
    characterise missing_driver -corner tt -driver $run_root/no_driver.toml \
        -data $run_root/missing.data rh_inv_1
} -match glob -result "exit 1 characterise: */no_driver.toml: input edge cannot be read"

tcltest::test char.point_outside {a grid point past the last slew index fails} -body {
    characterise point_outside -corner tt -data $run_root/outside.data -points {{7 0}} rh_inv_1
} -result "exit 2 characterise: grid point '7 0' is not a slew and a load index"

tcltest::test char.no_crossing {an output that never crosses fails its measure} -body {
    characterise no_crossing -corner tt -extracted $cases/stuck -verilog "$cases/{cell}.v" -lef "" \
        -data $run_root/stuck.data -points {{1 1}} tc_stuck
} -match glob -result "exit 1 characterise: tc_stuck at tt, input A, slew 0.0966 ns, load 0.0234 pF: measures: ngspice: *d1_y*"

# settling: 1% of the supply is the limit

tcltest::test char.settle_inside {an output 0.5% short of its rail counts as settled} -body {
    characterise settle_inside -corner tt -extracted $cases/settle -verilog "$cases/{cell}.v" -lef "" \
        -data $run_root/settle_inside.data -points {{1 1}} tc_settle_inside
} -result "exit 0 characterise tt: 1 cells, 1 transients, *" -match glob

tcltest::test char.settle_over {an output 1.5% short of its rail fails as not settled} -body {
    characterise settle_over -corner tt -extracted $cases/settle -verilog "$cases/{cell}.v" -lef "" \
        -data $run_root/settle_over.data -points {{1 1}} tc_settle_over
} -match glob -result "exit 1 characterise: tc_settle_over at tt, input A, slew 0.0966 ns, load 0.0234 pF: output Y is at 1.182 V, not settled at 1.200 V, by the end of the window after edge 2 *"

# the default arc

# a 7 by 7 table of one value, but for one entry
proc grid {value {i -1} {j -1} {other 0}} {
    set rows [list]
    for {set row_index 0} {$row_index < 7} {incr row_index} {
        set row [list]
        for {set column 0} {$column < 7} {incr column} {
            lappend row [expr {$row_index == $i && $column == $j ? $other : $value}]
        }
        lappend rows $row
    }
    return $rows
}

# two states: the first is slower at the centre, the second at a corner
set slow_centre [dict create cell_rise [grid 0.2 3 3 0.5] rise_power [grid 0.01]]
set slow_corner [dict create cell_rise [grid 0.3 0 6 0.9] rise_power [grid 0.03]]

tcltest::test char.default_centre {the default arc takes the slower state at the grid's centre, in both orders} -body {
    list [lindex [dict get [liberty::default_tables [list $slow_centre $slow_corner]] cell_rise] 3 3] \
        [lindex [dict get [liberty::default_tables [list $slow_corner $slow_centre]] cell_rise] 3 3]
} -result {0.5 0.5}

tcltest::test char.default_corner {the default arc takes the slower state at a corner of the grid, in both orders} -body {
    list [lindex [dict get [liberty::default_tables [list $slow_centre $slow_corner]] cell_rise] 0 6] \
        [lindex [dict get [liberty::default_tables [list $slow_corner $slow_centre]] cell_rise] 0 6]
} -result {0.9 0.9}

tcltest::test char.default_power {the default arc's energy is the mean of the states'} -body {
    lindex [dict get [liberty::default_tables [list $slow_centre $slow_corner]] rise_power] 2 2
} -result 0.02

# capacitance ranges pick the least and greatest state, in both orders
tcltest::test char.capacitance_range {the capacitance range is the least and greatest over states} -body {
    # A's states give 0.002 then 0.003, and B's give them in the other order
    set description [dict create name tc_and2 inputs {A B} outputs Y functions {Y A&B}]
    set text [liberty::cell_text tc_and2 [dict create description $description area 1 leakage {A&B 1} \
        arcs [dict create \
            A [dict create !B [dict create {0 0} [dict create state {B 0} switching {Y positive_unate} \
                    figures {cin1 0.002 cin2 0.002 Y {d1 0.1 d2 0.1 s1 0.1 s2 0.1} e1 0 e2 0}]] \
                B [dict create {0 0} [dict create state {B 1} switching {Y positive_unate} \
                    figures {cin1 0.003 cin2 0.003 Y {d1 0.1 d2 0.1 s1 0.1 s2 0.1} e1 0 e2 0}]]] \
            B [dict create !A [dict create {0 0} [dict create state {A 0} switching {Y positive_unate} \
                    figures {cin1 0.003 cin2 0.003 Y {d1 0.1 d2 0.1 s1 0.1 s2 0.1} e1 0 e2 0}]] \
                A [dict create {0 0} [dict create state {A 1} switching {Y positive_unate} \
                    figures {cin1 0.002 cin2 0.002 Y {d1 0.1 d2 0.1 s1 0.1 s2 0.1} e1 0 e2 0}]]]]] \
        {0.1} {0.01} {0 0}]
    regexp -all -inline {rise_capacitance_range \([^)]*\)} $text
} -result {{rise_capacitance_range (0.002, 0.003)} {rise_capacitance_range (0.002, 0.003)}}

# the Verilog view's specify delays

proc specify_lines {liberty} {
    global run_root cases
    set out [file join $run_root specify.v]
    file delete $out
    set status [catch {
        exec [info nameofexecutable] char/verilog.tcl $liberty $cases/specify_model.v $out 2>@1
    } output]
    if {$status} {
        return "failed: [lindex [split [string trim $output] \n] 0]"
    }
    set channel [open $out r]
    set lines [lsearch -all -inline -regexp [split [read $channel] \n] {=>}]
    close $channel
    return $lines
}

tcltest::test char.specify_entry {each specify delay is the table entry at 0.0966 ns and 0.0234 pF} -body {
    specify_lines $cases/specify.lib
} -result {{    if (B == 1'b1) (A => Y) = (0.33, 0.63);} {    ifnone (A => Y) = (1.33, 1.63);}}

tcltest::test char.specify_no_point {a Liberty whose index lacks the specify point fails} -body {
    specify_lines $cases/specify_no_point.lib
} -result "failed: verilog: the Liberty's slew index (0.0186, 0.05, 0.0967) has no 0.0966"

# The kit's own inverter, through the characteriser's driver and bench,
# against the kit's typical table at 0.0966 ns and 0.0234 pF.

tcltest::test char.kit_inverter {the kit's sg13g2_inv_1 reproduces its own tt table within 5%} -body {
    need build/extracted/sg13g2_inv_1.spice
    set result [characterise kit_inverter -corner tt -extracted build/extracted \
        -verilog "$cases/{cell}.v" -lef "" -data $run_root/kit.data -points {{1 1}} sg13g2_inv_1]
    if {![string match "exit 0 *" $result]} {
        error $result
    }
    set figures [figures [read_data $run_root/kit.data] sg13g2_inv_1 A {} {1 1}]
    set kit [libread::file [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]
    set timing [lindex [libread::children [libread::child [libread::child $kit cell sg13g2_inv_1] pin Y] timing] 0]
    set report [list]
    # a rising input gives the falling output (d1), a falling input the rising one (d2)
    foreach {kind name} {cell_fall d1 fall_transition s1 cell_rise d2 rise_transition s2} {
        set table [libread::table [lindex [libread::children $timing $kind] 0]]
        set expected [lindex $table 1 1]
        set value [dict get $figures Y $name]
        lappend report $kind [expr {[within $value $expected 0.05] ? "within 5%" : "[format %.4f $value] against $expected"}]
    }
    set report
} -result {cell_fall {within 5%} fall_transition {within 5%} cell_rise {within 5%} rise_transition {within 5%}}

# hand calculations for rh_inv_1: the supply energy of a rising output into
# 0.3 pF is C.VDD^2, a falling one takes next to nothing from it, and the
# leakage with A low is that of the off NMOS alone

tcltest::test char.energy_hand {the supply energy of rh_inv_1's edges is C.VDD^2 rising and near zero falling} -body {
    need build/extracted/rh_inv_1.spice
    set result [characterise energy -corner tt -lef "" -data $run_root/energy.data -points {{0 6}} rh_inv_1]
    if {![string match "exit 0 *" $result]} {
        error $result
    }
    set figures [figures [read_data $run_root/energy.data] rh_inv_1 A {} {0 6}]
    set hand [expr {0.3 * 1.2 * 1.2}]
    list [within [dict get $figures e2_raw] $hand 0.03] [expr {abs([dict get $figures e1_raw]) < 0.03 * $hand}]
} -result {1 1}

# Current drawn from VDD by one device of rh_inv_1's extracted netlist,
# alone in a plain operating point with its terminals at the given nodes
# (d for VDD, 0 for ground).
proc lone_device {model terminals} {
    global run_root env
    set channel [open build/extracted/rh_inv_1.spice r]
    set device [lsearch -inline -regexp [split [read $channel] \n] $model]
    close $channel
    set folder [file join $run_root lone_$model]
    file mkdir $folder
    exec [info nameofexecutable] << "source char/characterise.tcl; char::write_spiceinit $folder"
    set channel [open [file join $folder lone.sp] w]
    puts $channel "* $model of rh_inv_1 alone"
    puts $channel ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_tt"
    puts $channel ".temp 25"
    puts $channel "X0 $terminals $model [lrange $device 6 end]"
    puts $channel "vd d 0 1.2"
    puts $channel ".control"
    puts $channel "op"
    puts $channel "print -i(vd)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set output [exec sh -c "cd $folder && ngspice -b lone.sp 2>&1"]
    if {![regexp {\-i\(vd\)\s*=\s*(\S+)} $output -> current]} {
        error "no current in the lone $model run: $output"
    }
    return $current
}

proc leakage_low {} {
    need build/extracted/rh_inv_1.spice
    if {![file isfile $::run_root/energy.data]} {
        error "the energy case did not run"
    }
    return [dict get [read_data $::run_root/energy.data] results rh_inv_1 leakage !A]
}

tcltest::test char.leakage_off_device {rh_inv_1's leakage with A low is that of its off NMOS alone} -body {
    set hand [expr {[lone_device sg13_lv_nmos "d 0 0 0"] * 1.2 * 1e12}]
    within [leakage_low] $hand 0.10
} -result 1

tcltest::test char.leakage_devices {rh_inv_1's leakage with A low is its off NMOS's drain current and its on PMOS's gate current} -body {
    set off [lone_device sg13_lv_nmos "d 0 0 0"]
    set gate [lone_device sg13_lv_pmos "d 0 d d"]
    within [leakage_low] [expr {($off + $gate) * 1.2 * 1e12}] 0.02
} -result 1

# the step limit: halving and quartering it moves no delay or slew of the
# slowest and fastest grid corners by more than 0.5% or 1 ps

tcltest::test char.step {the step limit holds every delay and slew within 0.5% or 1 ps of a half and a quarter step} -body {
    need build/extracted/rh_xor2_1.spice
    set steps [exec [info nameofexecutable] << "source char/characterise.tcl; puts \$char::steps"]
    set runs [list]
    foreach factor {1 2 4} {
        set result [characterise step_$factor -corner tt -lef "" -steps [expr {$steps * $factor}] \
            -data $run_root/step_$factor.data -points {{0 0} {6 6}} rh_inv_1 rh_xor2_1]
        if {![string match "exit 0 *" $result]} {
            error $result
        }
        lappend runs [read_data $run_root/step_$factor.data]
    }
    set misses [list]
    set compared 0
    lassign $runs base half quarter
    dict for {cell result} [dict get $base results] {
        dict for {pin states} [dict get $result arcs] {
            dict for {when points} $states {
                dict for {point entry} $points {
                    dict for {output sense} [dict get $entry switching] {
                        foreach name {d1 d2 s1 s2} {
                            set value [dict get $entry figures $output $name]
                            foreach other [list $half $quarter] {
                                set finer [dict get [figures $other $cell $pin $when $point] $output $name]
                                incr compared
                                if {abs($value - $finer) > max(0.005 * abs($finer), 0.001)} {
                                    lappend misses "$cell $pin $when $point $output $name $value $finer"
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    list $compared $misses
} -result {144 {}}

tcltest::cleanupTests
