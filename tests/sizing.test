package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
source [file join $root benches sizing fa_sizing.tcl]

set cases tests/cases/sizing
set run_root [file join $root build tests sizing]
file delete -force $run_root
file mkdir $run_root

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc cdl_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "X$name"} {
            return $line
        }
    }
    return ""
}

tcltest::test sizing.worst_greater_last {the greater delay wins when it comes last} -body {
    set worst [dict create]
    sizing::record worst {ci co rise} 178.5
    sizing::record worst {ci co rise} 205.8
    dict get $worst {ci co rise}
} -result 205.8

tcltest::test sizing.worst_greater_first {the greater delay wins when it comes first} -body {
    set worst [dict create]
    sizing::record worst {ci co rise} 205.8
    sizing::record worst {ci co rise} 178.5
    dict get $worst {ci co rise}
} -result 205.8

tcltest::test sizing.width_change {a group's change reaches its devices and no other} -body {
    set text [sizing::netlist cells/rh_fa_1/rh_fa_1.cdl {passp 1.00}]
    list [cdl_line $text MP4] [cdl_line $text MN4]
} -result {{XMP4 X AN BN VDD sg13_lv_pmos w=1.00u l=0.13u} {XMN4 X A BN VSS sg13_lv_nmos w=0.65u l=0.13u}}

tcltest::test sizing.no_group {a change of an unknown group fails} -body {
    sizing::netlist cells/rh_fa_1/rh_fa_1.cdl {nogroup 1.00}
} -returnCodes error -result {no device group nogroup}

tcltest::test sizing.no_cell_groups {a cell without device groups fails} -body {
    set sizing::cell nocell
    sizing::netlist cells/rh_fa_1/rh_fa_1.cdl {passp 1.00}
} -cleanup {
    set sizing::cell rh_fa_1
} -returnCodes error -result {no device groups for cell nocell}

tcltest::test sizing.mirror_change {a group of the mirror adder reaches its devices and no other} -body {
    set sizing::cell rh_famirror_1
    set text [sizing::netlist cells/rh_famirror_1/rh_famirror_1.cdl {sump 0.90}]
    list [cdl_line $text MP9] [cdl_line $text MP4]
} -cleanup {
    set sizing::cell rh_fa_1
} -result {{XMP9 SN CI PS3 VDD sg13_lv_pmos w=0.90u l=0.13u} {XMP4 PC2 A VDD VDD sg13_lv_pmos w=1.24u l=0.13u}}

tcltest::test sizing.missing_device {a change of a group whose devices the schematic lacks fails} -body {
    sizing::netlist $cases/short.cdl {muxn 0.60}
} -returnCodes error -match glob -result {*short.cdl has no device MN14A, *}

tcltest::test sizing.missing_schematic {a missing schematic fails} -body {
    sizing::netlist $cases/absent.cdl {}
} -returnCodes error -match glob -result {couldn't open*}

tcltest::test sizing.missing_measure {a delay that ngspice did not print fails} -body {
    sizing::delay "s1                  =  2.39600e-10 targ=  1.33960e-09 trig=  1.10000e-09" co1 deck.sp
} -returnCodes error -result {no delay co1: see deck.sp}

tcltest::test sizing.garbled_measure {a delay that is not a number fails} -body {
    sizing::delay "co1                 =  failed" co1 deck.sp
} -returnCodes error -result {no delay co1: see deck.sp}

tcltest::test sizing.garbled_change {a change that is not GROUP:WIDTH fails} -body {
    sizing::main {wide=passp:x}
} -returnCodes error -result {cannot read 'passp:x' in 'wide=passp:x': a change is GROUP:WIDTH in um}

tcltest::test sizing.cell_without_name {-cell without a name fails} -body {
    sizing::main {-cell}
} -returnCodes error -result {-cell needs a name}

tcltest::test sizing.garbled_word {a word that is neither -corner nor a variant fails} -body {
    sizing::main {passp}
} -returnCodes error -result {cannot read 'passp'}

tcltest::test sizing.second_simulation {the bench's delays from CI with A high and B low agree with a deck that times the named edges} -body {
    set corner [char::corner signoff/rh.limits.toml ss]
    if {[dict get $corner vdd] != 1.08} {
        error "the second simulation's deck is written for 1.08 V, and ss is [dict get $corner vdd] V"
    }
    set worst [sizing::run $corner {} [file join $run_root bench] ci {{1 0}}]

    set folder [file join $run_root second]
    file mkdir $folder
    char::write_spiceinit $folder
    write_text [file join $folder models.sp] [join [list \
        ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]"] \n]
    file copy -force build/extracted/sg13g2_inv_1.spice [file join $folder inverter.sp]
    write_text [file join $folder adder.sp] [sizing::netlist cells/rh_fa_1/rh_fa_1.cdl {}]
    file copy -force $cases/ci_edges.sp $folder
    set output [exec sh -c "cd $folder && ngspice -b ci_edges.sp 2>&1"]

    set differences [list]
    foreach {output_name edge} {co rise co fall s rise s fall} {
        if {![regexp -line "^${output_name}_${edge}_ps\\s+=\\s+(\\S+)" $output -> second]} {
            error "the second simulation printed no ${output_name}_${edge}_ps"
        }
        set bench [dict get $worst [list ci $output_name $edge]]
        set difference [expr {abs($bench - $second)}]
        if {$difference > 1.0 && $difference > 0.005 * $second} {
            lappend differences "$output_name $edge: bench [format %.1f $bench] ps, second simulation [format %.1f $second] ps"
        }
    }
    set differences
} -result {}

tcltest::cleanupTests
