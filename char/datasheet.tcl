set here [file dirname [file normalize [info script]]]
source [file join $here libread.tcl]

namespace eval datasheet {
    # grid points of the timing tables as input slew (ns) and load (pF)
    variable points {
        {0.0186 0.001}
        {0.0966 0.0234}
        {0.6408 0.108}
    }
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    variable libraries [dict create]
}

proc datasheet::usage {message} {
    if {$message ne ""} {
        puts stderr "datasheet: $message"
    }
    puts stderr "usage: tclsh char/datasheet.tcl -out DIR ?options? CELL ?CELL ...?
  -lib-tt PATH      typical Liberty (views/lib/rh_tt_1p20V_25C.lib)
  -lib-ss PATH      slow Liberty (views/lib/rh_ss_1p08V_125C.lib)
  -lef PATTERN      LEF views, {cell} for the cell (views/lef/{cell}.lef)"
    exit 2
}

# each Liberty is parsed once for all cells
proc datasheet::library {path} {
    variable libraries
    if {![dict exists $libraries $path]} {
        dict set libraries $path [libread::file $path]
    }
    return [dict get $libraries $path]
}

# a number to three significant figures, without exponent
proc datasheet::significant {value} {
    regexp {^(.*)e(.*)$} [format %.2e $value] -> mantissa exponent
    set exponent [scan $exponent %d]
    if {$exponent >= 2} {
        return [format %.0f [expr {$mantissa * 10.0 ** $exponent}]]
    }
    return [format %.*f [expr {2 - $exponent}] $value]
}

proc datasheet::position {index value} {
    set position 0
    foreach entry $index {
        if {abs($entry - $value) < 1e-9} {
            return $position
        }
        incr position
    }
    return -1
}

proc datasheet::join_words {words} {
    if {[llength $words] < 2} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc datasheet::lef_size {path cell} {
    if {![file readable $path]} {
        error "LEF $path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp "\\mMACRO\\s+[string map {. \\.} $cell]\\s(.*?)\\mEND\\s+$cell\\M" $text -> macro]} {
        error "$path has no macro $cell"
    }
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $macro -> width height]} {
        error "$path has no SIZE for $cell"
    }
    return [list $width $height]
}

# The Liberty must be in the units that the page states, since its
# figures are scaled without reading the unit attributes again.
proc datasheet::check_units {library} {
    foreach {name wanted} {time_unit 1ns leakage_power_unit 1pW} {
        set value [libread::attribute $library $name]
        if {$value ne $wanted} {
            error "$name is $value, not $wanted"
        }
    }
    foreach item [dict get $library complex] {
        lassign $item name args
        if {$name eq "capacitive_load_unit" && [string tolower [join $args ,]] ne "1,pf"} {
            error "capacitive_load_unit is ([join $args ,]), not (1,pf)"
        }
    }
}

# entries of one table at the grid points, in ps
proc datasheet::entries {table what} {
    variable points
    set slews [libread::index $table index_1]
    set loads [libread::index $table index_2]
    set rows [libread::table $table]
    set values [list]
    foreach point $points {
        lassign $point slew load
        set row [position $slews $slew]
        if {$row < 0} {
            error "$what has no slew $slew ns in index_1 ([join $slews {, }])"
        }
        set column [position $loads $load]
        if {$column < 0} {
            error "$what has no load $load pF in index_2 ([join $loads {, }])"
        }
        lappend values [expr {[lindex $rows $row $column] * 1000.0}]
    }
    return $values
}

# the figures of one cell in one Liberty file
proc datasheet::figures {path cell} {
    variable kinds

    set library [library $path]
    check_units $library
    set cells [libread::children $library cell $cell]
    if {[llength $cells] != 1} {
        error "no cell $cell"
    }
    set group [lindex $cells 0]
    set conditions [lindex [libread::children $library operating_conditions] 0]
    set figures [dict create \
        voltage [libread::attribute $conditions voltage] \
        temperature [libread::attribute $conditions temperature] \
        area [libread::attribute $group area] \
        leakage [libread::attribute $group cell_leakage_power] \
        states [dict create] pins [dict create] arcs [dict create]]
    foreach {name attribute} {input input_threshold_pct output output_threshold_pct
            lower slew_lower_threshold_pct upper slew_upper_threshold_pct} {
        set rise [libread::attribute $library ${attribute}_rise]
        if {[libread::attribute $library ${attribute}_fall] != $rise} {
            error "${attribute}_rise and ${attribute}_fall differ"
        }
        dict set figures thresholds $name $rise
    }

    foreach state [libread::children $group leakage_power] {
        dict set figures states [libread::attribute $state when] [libread::attribute $state value]
    }

    foreach pin [libread::children $group pin] {
        set name [lindex [dict get $pin args] 0]
        set direction [libread::attribute $pin direction]
        set capacitance ""
        set function ""
        if {$direction eq "input"} {
            set capacitance [expr {[libread::attribute $pin capacitance] * 1000.0}]
        }
        if {[dict exists $pin attributes function]} {
            set function [dict get $pin attributes function]
        }
        dict set figures pins $name [dict create direction $direction capacitance $capacitance function $function]

        # default group of each arc, the one without when
        foreach timing [libread::children $pin timing] {
            if {[dict exists $timing attributes when]} {
                continue
            }
            set related [libread::attribute $timing related_pin]
            set arc [list $related $name]
            if {[dict exists $figures arcs $arc]} {
                error "$related to $name has more than one timing group without when"
            }
            set tables [dict create]
            foreach kind $kinds {
                set found [libread::children $timing $kind]
                if {[llength $found] != 1} {
                    error "the timing group of $related to $name has [llength $found] $kind tables"
                }
                dict set tables $kind [entries [lindex $found 0] "the $kind table of $related to $name"]
            }
            set groups 0
            foreach other [libread::children $pin timing] {
                if {[dict get $other attributes related_pin] eq $related} {
                    incr groups
                }
            }
            dict set figures arcs $arc [dict create sense [libread::attribute $timing timing_sense] \
                tables $tables states [expr {$groups > 1}]]
        }
    }
    return $figures
}

# the two corners must describe the same cell
proc datasheet::compare {tt ss} {
    foreach key {pins arcs states} what {pin arc "leakage state"} {
        set names_tt [dict keys [dict get $tt $key]]
        set names_ss [dict keys [dict get $ss $key]]
        if {$names_tt ne $names_ss} {
            error "the ${what}s differ between the corners (tt [join $names_tt {, }], ss [join $names_ss {, }])"
        }
    }
}

proc datasheet::page {cell tt ss size} {
    variable points
    variable kinds

    lassign $size width height
    set inputs [list]
    set outputs [list]
    dict for {name pin} [dict get $tt pins] {
        if {[dict get $pin function] ne ""} {
            lappend outputs "`$name = [dict get $pin function]`"
        } elseif {[dict get $pin direction] eq "input"} {
            lappend inputs $name
        }
    }
    set input_words [expr {[llength $inputs] == 1 ? "input" : "inputs"}]
    set output_words [expr {[llength $outputs] == 1 ? "output" : "outputs"}]

    set corners [list]
    foreach name {tt ss} figures [list $tt $ss] {
        lappend corners "the $name corner is [format %.2f [dict get $figures voltage]] V at [format %g [dict get $figures temperature]] \u00b0C"
    }
    set lines [list \
        "<!-- Generated by char/datasheet.tcl (make views) from views/lib and views/lef; do not edit. -->" \
        "# $cell" "" \
        "The figures are read from the committed Liberty files (views/lib), which make liberty writes from the netlists of signoff extract. Every CI run rebuilds them, and signoff's rebuilt check holds them within 1%." \
        "[string totitle [join $corners {, and }] 0 0]." "" \
        "$cell has the $input_words [join_words $inputs] and the $output_words [join_words $outputs]." \
        "The cell is [format %.3f $width] um wide and [format %.3f $height] um high, and its area is [format %.4f [dict get $tt area]] um\u00b2." ""]

    # pins
    lappend lines "## Pins" "" \
        "| pin | direction | capacitance tt (fF) | capacitance ss (fF) | function |" \
        "|---|---|---:|---:|---|"
    dict for {name pin} [dict get $tt pins] {
        set capacitances [list]
        foreach figures [list $tt $ss] {
            set value [dict get $figures pins $name capacitance]
            lappend capacitances [expr {$value eq "" ? "" : [significant $value]}]
        }
        set function [dict get $pin function]
        if {$function ne ""} {
            set function "`$function`"
        }
        lappend lines "| $name | [dict get $pin direction] | [join $capacitances { | }] | $function |"
    }

    # timing
    set thresholds [dict get $tt thresholds]
    lappend lines "" "## Timing" "" \
        "Delays run from [format %g [dict get $thresholds input]] % of the input edge to [format %g [dict get $thresholds output]] % of the output edge, and a transition is the output's [format %g [dict get $thresholds lower]] % to [format %g [dict get $thresholds upper]] % time. They are given at three points of the characterisation grid."
    set state_dependent 0
    dict for {arc figures} [dict get $tt arcs] {
        set state_dependent [expr {$state_dependent || [dict get $figures states]}]
    }
    if {$state_dependent} {
        lappend lines "Where an arc depends on the state of another input, the Liberty has a timing group for each state, and the default group shown here takes the largest of the states' figures at each point."
    }
    dict for {arc figures} [dict get $tt arcs] {
        lassign $arc related output
        set sense [string map {non_unate non-unate _ " "} [dict get $figures sense]]
        lappend lines "" "### $related to $output ($sense)" "" \
            "| input slew (ns) | load (pF) | corner | [join $kinds { (ps) | }] (ps) |" \
            "|---:|---:|---|---:|---:|---:|---:|"
        for {set point 0} {$point < [llength $points]} {incr point} {
            lassign [lindex $points $point] slew load
            foreach name {tt ss} corner [list $tt $ss] {
                set values [list]
                foreach kind $kinds {
                    lappend values [format %.1f [lindex [dict get $corner arcs $arc tables $kind] $point]]
                }
                lappend lines "| $slew | $load | $name | [join $values { | }] |"
            }
        }
    }

    # leakage
    lappend lines "" "## Leakage" "" \
        "| input state | tt (pW) | ss (pW) |" \
        "|---|---:|---:|"
    dict for {state value} [dict get $tt states] {
        lappend lines "| `$state` | [significant $value] | [significant [dict get $ss states $state]] |"
    }
    lappend lines "| mean | [significant [dict get $tt leakage]] | [significant [dict get $ss leakage]] |"

    lappend lines "" "## Layout" "" "!\[layout\]($cell.png)"
    return [join $lines \n]
}

proc datasheet::write {cell options} {
    foreach corner {tt ss} {
        set path [dict get $options lib-$corner]
        if {[catch {figures $path $cell} result]} {
            if {[string first "$path: " $result] != 0} {
                set result "$path: $result"
            }
            error $result
        }
        set $corner $result
    }
    if {[catch {compare $tt $ss} message]} {
        error "[dict get $options lib-tt] and [dict get $options lib-ss]: $message"
    }
    set size [lef_size [string map [list "{cell}" $cell] [dict get $options lef]] $cell]
    set text [page $cell $tt $ss $size]

    # a page is whole or absent, so it is written aside and renamed
    set out [file join [dict get $options out] $cell.md]
    set partial $out.part
    file mkdir [dict get $options out]
    set channel [open $partial w]
    fconfigure $channel -encoding utf-8 -translation lf
    if {[catch {puts $channel $text} message]} {
        close $channel
        file delete $partial
        error "$partial: $message"
    }
    close $channel
    file rename -force $partial $out
}

proc datasheet::main {argv} {
    set options [dict create out "" lib-tt views/lib/rh_tt_1p20V_25C.lib \
        lib-ss views/lib/rh_ss_1p08V_125C.lib lef "views/lef/{cell}.lef"]
    set cells [list]
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {[string index $word 0] eq "-"} {
            set key [string range $word 1 end]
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
    if {[dict get $options out] eq ""} {
        usage "-out is needed"
    }
    if {[llength $cells] == 0} {
        usage "no cell named"
    }

    foreach cell $cells {
        if {[catch {write $cell $options} message]} {
            error "$cell: $message"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
