# Runs the Verilog models of rh_fa_1 and rh_xor2_1 through the rows of
# Table 1 of "Low Power CMOS Full Adder Cells based on Alternative Logic for
# High-Speed Arithmetic Applications", section 2.

set here [file dirname [file normalize [info script]]]

namespace eval truth {
    # the columns that are checked, by the table's own headings
    variable columns {
        a    {^A$}
        b    {^B$}
        ci   {^\$C_i\$$}
        xor  {^A XOR B$}
        xnor {^A XNOR B$}
        s    {Sum}
        co   {Carry}
    }
    variable rundir build/truth
    variable settle_ps 5000
}

proc truth::fail {message} {
    puts "truth: $message"
    exit 1
}

proc truth::usage {message} {
    puts stderr "truth: $message"
    puts stderr "usage: tclsh tests/truth/truth.tcl \[-rundir DIR\] \[-settle PS\] TABLE FA_MODEL XOR_MODEL"
    exit 2
}

# Rows of the table as dicts of the checked columns. Notes (#), the table's
# title and its line of column groups may stand before the headings; after
# them every line is a row of 0 and 1, one a column.
proc truth::read_table {path} {
    variable columns
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "$path: the table cannot be read"
    }
    set lines [split [read $channel] \n]
    close $channel

    set places {}
    set width 0
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trimright $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$width == 0} {
            if {[regexp {^Table 1:} $line] || [lindex $fields 0] eq "Inputs"} {
                continue
            }
            if {[lrange $fields 0 1] ne {A B}} {
                fail "$path line $number is not part of Table 1: $line"
            }
            foreach {name pattern} $columns {
                set found [lsearch -all -regexp $fields $pattern]
                if {[llength $found] != 1} {
                    fail "$path line $number: [llength $found] columns match '$pattern' of $name, not one"
                }
                dict set places $name [lindex $found 0]
            }
            set width [llength $fields]
            continue
        }
        if {[llength $fields] != $width || [lsearch -not -regexp $fields {^[01]$}] >= 0} {
            fail "$path line $number is not a row of $width values of 0 and 1: $line"
        }
        set row [dict create]
        dict for {name place} $places {
            dict set row $name [lindex $fields $place]
        }
        lappend rows $row
    }

    if {$width == 0} {
        fail "$path has no headings of Table 1"
    }
    set inputs [lsort [lmap row $rows {string cat [dict get $row a] [dict get $row b] [dict get $row ci]}]]
    if {$inputs ne {000 001 010 011 100 101 110 111}} {
        fail "$path: the rows' inputs are [join $inputs {, }], not each of the eight vectors once"
    }
    return $rows
}

proc truth::main {arguments} {
    variable rundir
    variable settle_ps
    global here

    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -rundir {set rundir $value}
            -settle {set settle_ps $value}
            default {usage "unknown option $option"}
        }
    }
    if {[llength $arguments] != 3} {
        usage "a table and two models are needed"
    }
    if {![string is integer -strict $settle_ps] || $settle_ps <= 0} {
        usage "the settle time is a whole number of picoseconds, not '$settle_ps'"
    }
    lassign $arguments table adder gate
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    foreach model [list $adder $gate] {
        if {![file isfile $model]} {
            fail "$model: no such model"
        }
    }

    set rows [read_table $table]
    file mkdir $rundir
    set vectors [file join $rundir vectors.txt]
    set channel [open $vectors w]
    set index 0
    foreach row $rows {
        puts $channel [join [list [incr index] {*}[lmap name {a b ci xor xnor s co} {dict get $row $name}]]]
    }
    close $channel

    set program [file join $rundir truth.vvp]
    if {[catch {exec iverilog -gspecify -o $program [file join $here truth_tb.v] $adder $gate 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $program +vectors=$vectors +settle_ps=$settle_ps 2>@1} output]} {
        fail "vvp: $output"
    }

    set lines [split [string trim $output] \n]
    set passed [llength [lsearch -all -regexp $lines {^row \d+: .* PASS$}]]
    set failed [llength [lsearch -all -regexp $lines {^row \d+: .* FAIL$}]]
    puts [join $lines \n]
    set total [llength $rows]
    if {[lindex $lines end] ne "truth: $total rows, $passed passed, $failed failed" || $passed + $failed != $total} {
        fail "the testbench did not report each of the $total rows of $table once"
    }
    exit [expr {$failed > 0}]
}

truth::main $argv
