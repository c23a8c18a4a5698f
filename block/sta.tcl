# Timing and area of a routed block by OpenSTA at one corner: worst setup and
# hold slack, the carry chain (the carry flag register's clock pin to its D
# pin, through every carry of the adder) and the cell area of each library.
# Run as `sta -no_init -no_splash -exit block/sta.tcl` with the environment:
#   STA_RESULTS  the flow's results folder (6_final.v, 6_final.sdc, 6_final.spef)
#   STA_DESIGN   the top module
#   STA_CORNER   a name for the report
#   STA_LIBS     the Liberty files, separated by spaces
#   STA_OUT      the report, "name = value" lines
#   STA_CHAIN    the carry chain's path report, read by block/handsum.tcl
# Any missing input or an empty path ends with an error (exit 1).

proc sta_fail {message} {
    puts "sta: $message"
    exit 1
}

foreach name {STA_RESULTS STA_DESIGN STA_CORNER STA_LIBS STA_OUT STA_CHAIN} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        sta_fail "$name is not set"
    }
}
set results $::env(STA_RESULTS)
set design $::env(STA_DESIGN)
foreach path [concat $::env(STA_LIBS) [list $results/6_final.v $results/6_final.sdc $results/6_final.spef]] {
    if {![file isfile $path]} {
        sta_fail "$path does not exist"
    }
}

foreach lib $::env(STA_LIBS) {
    read_liberty $lib
}
read_verilog $results/6_final.v
link_design $design
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# every driver on a net has its parasitics from the extraction; an output
# that drives no net (an unused XN, say) has none to have
set annotation [file join [file dirname $::env(STA_OUT)] annotation_$::env(STA_CORNER).txt]
report_parasitic_annotation -report_unannotated > $annotation
set channel [open $annotation r]
set lines [split [read $channel] \n]
close $channel
set start [lsearch -regexp $lines {^Found \d+ unannotated drivers}]
if {$start < 0} {
    sta_fail "report_parasitic_annotation printed no count of unannotated drivers"
}
set unannotated [list]
suppress_msg 101 361
foreach line [lrange $lines [expr {$start + 1}] end] {
    if {![string match " *" $line]} {
        break
    }
    set pin [get_pins -quiet [string trim $line]]
    if {[llength $pin] != 1} {
        sta_fail "report_parasitic_annotation named a pin that is not in the netlist: $line"
    }
    set net [get_nets -quiet -of_objects $pin]
    if {[llength $net] == 1 && [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} {
        lappend unannotated [string trim $line]
    }
}
unsuppress_msg 101 361

set setup [worst_slack -max]
set hold [worst_slack -min]

# the carry flag register: the flip-flop whose instance name starts carry_q
set flops [get_cells -quiet carry_q*]
if {[llength $flops] != 1} {
    sta_fail "found [llength $flops] carry flag registers (carry_q*), not one"
}
set flop [get_full_name [lindex $flops 0]]
set ends [find_timing_paths -from [get_pins $flop/CLK] -to [get_pins $flop/D] -path_delay max]
if {[llength $ends] != 1} {
    sta_fail "no path from $flop/CLK to $flop/D"
}
set points [get_property [lindex $ends 0] points]
# netlist pins outlive the path objects, which report_checks frees
set chain_pins [lmap point $points {get_property $point pin}]
set launch [get_property [get_pins $flop/CLK] arrival_max_rise]
set arrival [get_property [lindex $points end] arrival]
set chain [expr {$arrival - $launch}]

# cell area of each library, from the Liberty areas of the netlist's cells
set area [dict create]
set count [dict create]
foreach cell [get_cells *] {
    set lib_cell [get_lib_cells -of_objects $cell]
    set library [get_name [get_property $lib_cell library]]
    set key [expr {[string match rh_* $library] ? "rh" : "kit"}]
    dict incr count $key
    set old [expr {[dict exists $area $key] ? [dict get $area $key] : 0.0}]
    dict set area $key [expr {$old + [get_property $lib_cell area]}]
}

set channel [open $::env(STA_OUT) w]
puts $channel "# Written by block/sta.tcl from the routed $design at $::env(STA_CORNER) with [join [lmap lib $::env(STA_LIBS) {file tail $lib}] {, }]"
puts $channel "design = $design"
puts $channel "corner = $::env(STA_CORNER)"
puts $channel [format "setup_slack_ns = %.4f" $setup]
puts $channel [format "hold_slack_ns = %.4f" $hold]
puts $channel [format "chain_ns = %.4f" $chain]
puts $channel "chain_points = [llength $chain_pins]"
foreach key {rh kit} {
    set n [expr {[dict exists $count $key] ? [dict get $count $key] : 0}]
    set a [expr {[dict exists $area $key] ? [dict get $area $key] : 0.0}]
    puts $channel "cells.$key = $n"
    puts $channel [format "area_um2.%s = %.3f" $key $a]
}
puts $channel "unannotated_drivers = [llength $unannotated]"
close $channel

# the chain's path, and for each of its outputs the net and the input pins
# that it drives
set channel [open $::env(STA_CHAIN) w]
puts $channel "# Written by block/sta.tcl: the carry chain of the routed $design at $::env(STA_CORNER)"
close $channel
report_checks -from [get_pins $flop/CLK] -to [get_pins $flop/D] -path_delay max \
    -fields {slew cap fanout input_pins} -digits 4 >> $::env(STA_CHAIN)
set channel [open $::env(STA_CHAIN) a]
foreach pin $chain_pins {
    if {[get_property $pin direction] ne "output"} {
        continue
    }
    set loads [list]
    foreach load [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction == input"] {
        set inst [get_cells -of_objects $load]
        lappend loads "[get_property $inst ref_name]/[get_property $load lib_pin_name]"
    }
    puts $channel "load [get_full_name $pin] [get_full_name [get_nets -of_objects $pin]] [join $loads { }]"
}
close $channel

if {[llength $unannotated] > 0} {
    sta_fail "[llength $unannotated] drivers have no parasitics: [lrange $unannotated 0 4]"
}
puts "sta: $design at $::env(STA_CORNER): setup slack [format %.4f $setup] ns, hold slack [format %.4f $hold] ns, chain [format %.4f $chain] ns"
