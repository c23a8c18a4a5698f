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

# delays of all six arcs at 100 ps, with some changed
proc delays {args} {
    set worst [dict create]
    foreach pin {a b ci} {
        foreach output {s co} {
            dict set worst [list $pin $output rise] 100.0
            dict set worst [list $pin $output fall] 100.0
        }
    }
    foreach {key picoseconds} $args {
        dict set worst $key $picoseconds
    }
    return $worst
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
} -result {{XMP4 X AN BN VDD sg13_lv_pmos w=1.00u l=0.13u} {XMN4 X AI BN VSS sg13_lv_nmos w=0.65u l=0.13u}}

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
} -returnCodes error -result {cannot read 'passp:x' in 'wide=passp:x': a change is WIDTH or WIDTHxFINGERS in um, not 'x'}

tcltest::test sizing.no_fingers {a finger count of none fails} -body {
    sizing::main {bare=ain:0.65x0}
} -returnCodes error -result {cannot read 'ain:0.65x0' in 'bare=ain:0.65x0': fingers are 1 to 26, A to Z, not 0}

tcltest::test sizing.cell_without_name {-cell without a name fails} -body {
    sizing::main {-cell}
} -returnCodes error -result {-cell needs a name}

tcltest::test sizing.garbled_word {a word that is neither -corner nor a variant fails} -body {
    sizing::main {passp}
} -returnCodes error -result {cannot read 'passp'}

tcltest::test sizing.one_finger {a count of one drops the B fingers of the group and no other} -body {
    set text [sizing::netlist cells/rh_fa_1/rh_fa_1.cdl {ain 0.65x1}]
    list [cdl_line $text MN20A] [cdl_line $text MN20B] [cdl_line $text MP20B] [cdl_line $text MN14B]
} -result {{XMN20A AI AN VSS VSS sg13_lv_nmos w=0.65u l=0.13u} {} {XMP20B AI AN VDD VDD sg13_lv_pmos w=1.24u l=0.13u} {XMN14B SN CI X VSS sg13_lv_nmos w=0.50u l=0.13u}}

tcltest::test sizing.three_fingers {a count of three adds a C finger after the B finger} -body {
    set text [sizing::netlist cells/rh_fa_1/rh_fa_1.cdl {aip 1.00x3}]
    set lines [lsearch -all -inline -regexp [split $text \n] {^XMP20}]
    list $lines [llength [lsearch -all -regexp [split $text \n] {^XMN20}]]
} -result {{{XMP20A AI AN VDD VDD sg13_lv_pmos w=1.00u l=0.13u} {XMP20B AI AN VDD VDD sg13_lv_pmos w=1.00u l=0.13u} {XMP20C AI AN VDD VDD sg13_lv_pmos w=1.00u l=0.13u}} 2}

tcltest::test sizing.count_without_fingers {a finger count for a group of single devices fails} -body {
    sizing::netlist cells/rh_fa_1/rh_fa_1.cdl {ann 0.60x2}
} -returnCodes error -result {group ann has MN0, which is not a finger: a finger count needs fingers named like MN20A}

tcltest::test sizing.built_in_candidates {without variants rh_fa_1 tries its own candidates, the schematic first} -body {
    dict keys [dict get [sizing::arguments {}] candidates]
} -result {schematic ai_one_finger ai_three_fingers an_nmos_0.65 mux_pmos_1.24 first_stage_pmos_0.67}

tcltest::test sizing.given_variants {given variants replace the built-in candidates, after the schematic} -body {
    dict get [sizing::arguments {-corner tt wide=passp:1.00,muxp:1.24}] candidates
} -result {schematic {} wide {passp 1.00 muxp 1.24}}

tcltest::test sizing.schematic_alone {a cell without built-in candidates tries its schematic} -body {
    dict get [sizing::arguments {-cell rh_famirror_1}] candidates
} -cleanup {
    set sizing::cell rh_fa_1
} -result {schematic {}}

tcltest::test sizing.candidates_within_template {each built-in candidate of rh_fa_1 keeps NMOS to 0.65 um and PMOS to 1.24 um a finger} -body {
    set beyond [list]
    dict for {name changes} [dict get $sizing::all_candidates rh_fa_1] {
        foreach line [split [sizing::netlist cells/rh_fa_1/rh_fa_1.cdl $changes] \n] {
            if {![regexp {^(XM\w+) .* (sg13_lv_[np]mos) w=([0-9.]+)u} $line -> device model width]} {
                continue
            }
            set limit [expr {$model eq "sg13_lv_nmos" ? 0.65 : 1.24}]
            if {$width > $limit} {
                lappend beyond "$name $device $width"
            }
        }
    }
    set beyond
} -result {}

tcltest::test sizing.slower_rise {the rise is the slower edge when it is greater} -body {
    dict get [sizing::slower_edges [delays {ci co rise} 205.8 {ci co fall} 178.5]] {ci co}
} -result {rise 205.8}

tcltest::test sizing.slower_fall {the fall is the slower edge when it is greater} -body {
    dict get [sizing::slower_edges [delays {ci co rise} 178.5 {ci co fall} 205.8]] {ci co}
} -result {fall 205.8}

tcltest::test sizing.least_first {the least sum of slower edges wins when it comes first} -body {
    sizing::choose [dict create \
        narrow [delays {a s fall} 140.0] \
        wide [delays {a s fall} 160.0] \
        full [delays {ci co rise} 150.0]]
} -result narrow

tcltest::test sizing.least_last {the least sum of slower edges wins when it comes last} -body {
    sizing::choose [dict create \
        schematic [delays {ci co fall} 218.3 {ci co rise} 178.5] \
        wide [delays {ci co fall} 205.8 {ci co rise} 201.5] \
        full [delays {ci co fall} 190.0 {ci co rise} 201.5]]
} -result full

tcltest::test sizing.sum_of_slower {the sum adds the slower edge of each arc, not both edges} -body {
    sizing::slower_sum [sizing::slower_edges [delays {a s rise} 120.0 {b co fall} 130.0 {b co rise} 90.0]]
} -result 650.0

tcltest::test sizing.tie_to_first {equal sums go to the candidate listed first} -body {
    sizing::choose [dict create \
        wide [delays {a s fall} 160.0] \
        schematic [delays {ci co rise} 150.0] \
        full [delays {b co rise} 160.0] \
        narrow [delays {ci co fall} 150.0]]
} -result schematic

tcltest::test sizing.tie_as_printed {sums that differ by less than the printed 0.1 ps are a tie} -body {
    sizing::choose [dict create \
        schematic [delays {a s fall} 150.04] \
        wide [delays {ci co fall} 150.0]]
} -result schematic

tcltest::test sizing.missing_arc {a candidate without one arc's delay fails} -body {
    set worst [delays]
    dict unset worst {b s fall}
    sizing::choose [dict create schematic [delays] wide $worst]
} -returnCodes error -result {candidate wide: no fall delay of b to s}

tcltest::test sizing.garbled_delay {a candidate with a delay that is not a number fails} -body {
    sizing::choose [dict create schematic [delays] wide [delays {ci co rise} failed]]
} -returnCodes error -result {candidate wide: the rise delay of ci to co is not a number: 'failed'}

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
