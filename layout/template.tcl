# Row template of the rh library, sourced by every cell generator in Magic
# batch mode with the kit's Magic technology. Coordinates are in um from the
# cell's lower left corner.

namespace eval rh {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # where rules and schematics are read and views written; a test may set these first
    if {![info exists ::rh::build]} {
        variable build [file join $root build]
    }
    if {![info exists ::rh::schematics]} {
        variable schematics [file join $root cells]
    }
    if {![info exists ::rh::rules]} {
        variable rules [file join $root rules hardening.tcl]
    }

    # kit row and rules that fix the template's stack
    variable row_height 3.78
    variable site 0.48
    variable rail_half 0.22
    variable nwell_edge 1.75
    variable nwell_top 4.17
    variable nwell_overhang 0.24
    variable band_height 0.30
    variable contact 0.16
    variable contact_enclosure 0.07
    variable metal_endcap 0.05
    variable poly_pad 0.30
    variable poly_width 0.13
    variable tap_to_fet 0.33
    variable nwell_enclosure 0.31
    variable landing_x 0.29
    variable landing_y 0.21
    variable via_size 0.20
    # every Via1 painted, for the LEF's obstructions
    variable via1_boxes {}
    variable via_enclosure 0.005
    variable via_endcap 0.045
    variable psd_overhang 0.07
    variable psd_bottom 1.76
    variable psd_top_gap 0.03

    # The router runs Metal2 vertically, so a cell's Metal2 stays in short
    # jumpers. A box wider than one site must be at least as tall as it is
    # wide, and every box keeps M2.b plus the M2.c1 endcap of the router's
    # via from each pin's Via1 landing.
    variable metal2_space 0.21
    variable metal2_endcap 0.05

    variable cell ""
    variable width 0
    variable diffusions [list]
    variable metal2_boxes [list]
    variable pin_landings [list]
}

source [file join $rh::root rules read.tcl]

proc rh::um {value} {
    return [format %.3fum $value]
}

proc rh::paint_box {layer x1 y1 x2 y2} {
    variable cell
    variable via1_boxes
    variable metal2_boxes
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $value]} {
            error "$cell: $layer box {$x1 $y1 $x2 $y2} is not four numbers"
        }
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    if {$layer eq "via1"} {
        lappend via1_boxes [list $x1 $y1 $x2 $y2]
    }
    if {$layer eq "metal2"} {
        lappend metal2_boxes [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    }
}

proc rh::place {box} {
    lassign $box x1 y1 x2 y2
    return [format "x %.3f to %.3f, y %.3f to %.3f" $x1 $x2 $y1 $y2]
}

# read the rules and derive the vertical stack from them
proc rh::setup {} {
    variable rules
    variable band_height
    variable nmos_bottom
    variable nmos_top_max
    variable pmos_top
    variable pmos_bottom_min
    variable endcap
    variable row_height
    variable tap_to_fet
    variable nwell_edge
    variable nwell_enclosure
    variable contacts_per_site

    hardening::load $rules
    set band_min_vss [hardening::value RH.TAP.1 min_height]
    set band_min_vdd [hardening::value RH.TAP.2 min_height]
    set contacts_per_site [hardening::value RH.TAP.3 contacts_per_site]
    set nmos_reach [hardening::value RH.TAP.4 nmos_distance]
    set pmos_reach [hardening::value RH.TAP.4 pmos_distance]
    set well_space [hardening::value RH.NW.1 space]
    set endcap [hardening::value RH.GAT.1 endcap]

    # the bands keep the kit's profile, because no other height abuts every kit cell
    foreach {rule minimum} [list RH.TAP.1 $band_min_vss RH.TAP.2 $band_min_vdd] {
        if {$band_height < $minimum - 1e-6} {
            error "$rules: rule $rule asks for a band at least [format %.3f $minimum] um high; the kit's band profile is [format %.3f $band_height] um"
        }
    }

    set vss_band_top [expr {$band_height / 2.0}]
    set vdd_band_bottom [expr {$row_height - $band_height / 2.0}]
    set nmos_bottom [expr {$vss_band_top + $tap_to_fet}]
    set nmos_top_max [expr {min($nwell_edge - $well_space, $vss_band_top + $nmos_reach)}]
    set pmos_top [expr {$vdd_band_bottom - $tap_to_fet}]
    set pmos_bottom_min [expr {max($nwell_edge + $nwell_enclosure, $vdd_band_bottom - $pmos_reach)}]

    # a 0.48 um site holds one contact with Cnt.b to its neighbours
    if {$contacts_per_site != 1} {
        error "$rules: rule RH.TAP.3 asks for $contacts_per_site contacts a site; the template's 0.48 um sites hold one"
    }
}

proc rh::begin {name sites} {
    variable cell
    variable width
    variable site
    variable row_height
    variable rail_half
    variable band_height
    variable nwell_edge
    variable nwell_top
    variable nwell_overhang
    variable contact

    setup
    if {![string is integer -strict $sites] || $sites < 1} {
        error "$name: width of $sites sites is not a whole number of sites"
    }
    set cell $name
    set width [expr {$sites * $site}]
    variable diffusions [list]
    variable metal2_boxes [list]
    variable pin_landings [list]

    drc off
    cellname rename (UNNAMED) $name
    load $name
    box 0um 0um [um $width] [um $row_height]
    property FIXED_BBOX [box values]

    # rails
    paint_box metal1 0 -$rail_half $width $rail_half
    paint_box metal1 0 [expr {$row_height - $rail_half}] $width [expr {$row_height + $rail_half}]

    # tie bands, a contact at the centre of every site
    set half_band [expr {$band_height / 2.0}]
    paint_box psd 0 -$half_band $width $half_band
    paint_box nsd 0 [expr {$row_height - $half_band}] $width [expr {$row_height + $half_band}]
    set half_contact [expr {$contact / 2.0}]
    for {set index 0} {$index < $sites} {incr index} {
        set x [expr {($index + 0.5) * $site}]
        paint_box psc [expr {$x - $half_contact}] -$half_contact \
            [expr {$x + $half_contact}] $half_contact
        paint_box nsc [expr {$x - $half_contact}] [expr {$row_height - $half_contact}] \
            [expr {$x + $half_contact}] [expr {$row_height + $half_contact}]
    }

    # well, as far past the sides as the kit's cells
    paint_box nwell -$nwell_overhang $nwell_edge [expr {$width + $nwell_overhang}] $nwell_top

    # One pSD rectangle over the PMOS row, past both sides as in the kit's
    # cells, so that neighbours' implants merge and leave no pSD.b notch.
    variable psd_overhang
    variable psd_bottom
    variable psd_top_gap
    set top [expr {$row_height - $half_band - $psd_top_gap}]
    property MASKHINTS_PSD [list [um -$psd_overhang] [um $psd_bottom] \
        [um [expr {$width + $psd_overhang}]] [um $top]]
}

# NMOS Activ from x1 to x2, w high from the row's lower edge; returns its
# lower and upper edge
proc rh::ndiff {x1 x2 w} {
    variable nmos_bottom
    variable nmos_top_max
    variable cell
    variable diffusions
    set top [expr {$nmos_bottom + $w}]
    if {$top > $nmos_top_max + 1e-6} {
        error "$cell: NMOS Activ of width $w reaches y [format %.3f $top], above the template's [format %.3f $nmos_top_max]"
    }
    paint_box ndiff $x1 $nmos_bottom $x2 $top
    lappend diffusions [list ndc $x1 $nmos_bottom $x2 $top]
    return [list $nmos_bottom $top]
}

# PMOS Activ from x1 to x2, w high from the row's upper edge; returns its
# lower and upper edge
proc rh::pdiff {x1 x2 w} {
    variable pmos_top
    variable pmos_bottom_min
    variable cell
    variable diffusions
    set bottom [expr {$pmos_top - $w}]
    if {$bottom < $pmos_bottom_min - 1e-6} {
        error "$cell: PMOS Activ of width $w reaches down to y [format %.3f $bottom], below the template's [format %.3f $pmos_bottom_min]"
    }
    paint_box pdiff $x1 $bottom $x2 $pmos_top
    lappend diffusions [list pdc $x1 $bottom $x2 $pmos_top]
    return [list $bottom $pmos_top]
}

# the longest contact span that Cnt.c allows between two Activ edges
proc rh::span {edges} {
    variable contact_enclosure
    lassign $edges bottom top
    return [list [expr {$bottom + $contact_enclosure}] [expr {$top - $contact_enclosure}]]
}

# a straight vertical gate centred at x from y1 to y2; y1 and y2 already hold the endcap
proc rh::poly {x y1 y2} {
    variable poly_width
    set half [expr {$poly_width / 2.0}]
    paint_box poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# one straight gate across both device rows
proc rh::gate {x} {
    variable nmos_bottom
    variable pmos_top
    variable endcap
    poly $x [expr {$nmos_bottom - $endcap}] [expr {$pmos_top + $endcap}]
}

# column of diffusion contacts centred at x from y1 to y2, with its Metal1
proc rh::ncontact {x y1 y2} {
    contact_column ndc $x $y1 $y2
}

proc rh::pcontact {x y1 y2} {
    contact_column pdc $x $y1 $y2
}

proc rh::contact_column {type x y1 y2} {
    variable contact
    variable metal_endcap
    set half [expr {$contact / 2.0}]
    enclosed $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    paint_box $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    paint_box metal1 [expr {$x - $half}] [expr {$y1 - $metal_endcap}] \
        [expr {$x + $half}] [expr {$y2 + $metal_endcap}]
}

# A contact column must lie Cnt.c inside one Activ rectangle drawn before it,
# because Magic would otherwise grow the Activ around it without a word.
proc rh::enclosed {type x1 y1 x2 y2} {
    variable diffusions
    variable contact_enclosure
    variable cell
    set kind [dict get {ndc NMOS pdc PMOS} $type]
    set best ""
    foreach diffusion $diffusions {
        lassign $diffusion drawn left bottom right top
        if {$drawn ne $type} {
            continue
        }
        set margin [expr {min($x1 - $left, $y1 - $bottom, $right - $x2, $top - $y2)}]
        if {$best eq "" || $margin > $best} {
            set best $margin
        }
    }
    set place [format "x %.3f to %.3f, y %.3f to %.3f" $x1 $x2 $y1 $y2]
    if {$best eq ""} {
        error "$cell: $kind contact at $place lies on no $kind Activ"
    }
    if {$best < $contact_enclosure - 1e-6} {
        if {$best < 0} {
            error "$cell: $kind contact at $place reaches [format %.3f [expr {-$best}]] um outside its Activ"
        }
        error "$cell: $kind contact at $place lies [format %.3f $best] um inside its Activ, less than Cnt.c's [format %.2f $contact_enclosure]"
    }
}

# poly contact centred at (x, y) with its pad; the pad reaches the gate at
# gate_x, and the Metal1 overlap of 0.05 lies along x or along y
proc rh::polycontact {x y {gate_x ""} {endcap y}} {
    variable contact
    variable poly_pad
    variable poly_width
    variable metal_endcap
    set half [expr {$contact / 2.0}]
    set pad [expr {$poly_pad / 2.0}]
    paint_box poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    if {$gate_x ne ""} {
        set left [expr {min($x - $pad, $gate_x - $poly_width / 2.0)}]
        set right [expr {max($x + $pad, $gate_x + $poly_width / 2.0)}]
        paint_box poly $left [expr {$y - $pad}] $right [expr {$y + $pad}]
    }
    paint_box pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    metal_around $x $y $half $endcap $metal_endcap
}

proc rh::metal_around {x y half endcap extra} {
    if {$endcap eq "x"} {
        paint_box metal1 [expr {$x - $half - $extra}] [expr {$y - $half}] \
            [expr {$x + $half + $extra}] [expr {$y + $half}]
    } elseif {$endcap eq "y"} {
        paint_box metal1 [expr {$x - $half}] [expr {$y - $half - $extra}] \
            [expr {$x + $half}] [expr {$y + $half + $extra}]
    } else {
        error "endcap direction '$endcap' is not x or y"
    }
}

# poly wiring off Activ, such as a gate led sideways under a Metal1 strip
proc rh::poly_box {x1 y1 x2 y2} {
    paint_box poly $x1 $y1 $x2 $y2
}

proc rh::metal {x1 y1 x2 y2} {
    paint_box metal1 $x1 $y1 $x2 $y2
}

proc rh::metal2 {x1 y1 x2 y2} {
    paint_box metal2 $x1 $y1 $x2 $y2
}

# Via1 centred at (x, y) with its Metal1 and Metal2 overlaps; the longer
# overlap lies along the endcap direction
proc rh::via1 {x y {endcap y}} {
    variable via_size
    variable via_enclosure
    variable via_endcap
    set half [expr {$via_size / 2.0}]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    foreach layer {metal1 metal2} {
        if {$endcap eq "y"} {
            set dx $via_enclosure
            set dy $via_endcap
        } else {
            set dx $via_endcap
            set dy $via_enclosure
        }
        paint_box $layer [expr {$x - $half - $dx}] [expr {$y - $half - $dy}] \
            [expr {$x + $half + $dx}] [expr {$y + $half + $dy}]
    }
}

# signal pin: a Metal1 landing for a Via1 centred at (x, y), x on the site grid
proc rh::pin {name x y direction} {
    variable cell
    variable site
    variable landing_x
    variable landing_y
    set steps [expr {$x / $site}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$cell: pin $name at x $x is off the [format %.2f $site] um grid"
    }
    if {$direction ni {input output}} {
        error "$cell: pin $name has direction '$direction', not input or output"
    }
    set half_x [expr {$landing_x / 2.0}]
    set half_y [expr {$landing_y / 2.0}]
    variable pin_landings
    lappend pin_landings [list $name [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]]
    paint_box metal1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    box [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]] [um [expr {$x + $half_x}]] [um [expr {$y + $half_y}]]
    label $name c metal1
    port make
    port class $direction
    port use signal
}

# Label of an inner net on Metal1 at (x, y), without a port, for checks and
# benches that need the net's name (RH.OUT.1, the swing bench's probes); the
# Metal1 must already be there
proc rh::net_label {name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c metal1
}

proc rh::rail_pins {} {
    variable width
    variable row_height
    variable rail_half
    foreach {name y use} [list VSS 0 ground VDD $row_height power] {
        box 0um [um [expr {$y - $rail_half}]] [um $width] [um [expr {$y + $rail_half}]]
        label $name c metal1
        port make
        port class inout
        port use $use
        port shape abutment
    }
}

# ports in the order of the schematic's .SUBCKT line
proc rh::schematic_ports {} {
    variable schematics
    variable cell
    set path [file join $schematics $cell $cell.cdl]
    if {![file readable $path]} {
        error "$cell: schematic $path cannot be read"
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
    error "$cell: $path has no .SUBCKT $cell"
}

proc rh::order_ports {} {
    variable cell
    set ports [schematic_ports]
    set drawn [list]
    set index [port first]
    while {$index >= 0} {
        lappend drawn [port $index name]
        set index [port $index next]
    }
    if {[lsort $drawn] ne [lsort $ports]} {
        error "$cell: layout ports {[lsort $drawn]} differ from schematic ports {[lsort $ports]}"
    }
    # renumber above the old indices first, so that no two ports share one
    set offset [expr {[llength $ports] + 100}]
    foreach name $ports {
        port $name index [expr {[port $name index] + $offset}]
    }
    set number 1
    foreach name $ports {
        port $name index $number
        incr number
    }
}

proc rh::finish {} {
    variable build
    variable cell
    check_metal2
    foreach folder {gds mag lef} {
        file mkdir [file join $build $folder]
    }
    rail_pins
    order_ports

    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"

    # save from the folder itself, because a path given to save renames the cell
    select top cell
    set here [pwd]
    cd [file join $build mag]
    save $cell
    cd $here
    gds write [file join $build gds $cell.gds]
    set lef [file join $build lef $cell.lef]
    lef write $lef -nomaster
    header_lef $lef
    via1_obstructions $lef
}

# Metal2 boxes that continue one another in a straight line, joined, so
# that a run drawn in pieces is measured whole
proc rh::metal2_runs {} {
    variable metal2_boxes
    set runs $metal2_boxes
    set joined 1
    while {$joined} {
        set joined 0
        set count [llength $runs]
        for {set i 0} {$i < $count && !$joined} {incr i} {
            lassign [lindex $runs $i] ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $runs $j] bx1 by1 bx2 by2
                set along_x [expr {abs($ay1 - $by1) < 1e-6 && abs($ay2 - $by2) < 1e-6
                    && $ax1 <= $bx2 + 1e-6 && $bx1 <= $ax2 + 1e-6}]
                set along_y [expr {abs($ax1 - $bx1) < 1e-6 && abs($ax2 - $bx2) < 1e-6
                    && $ay1 <= $by2 + 1e-6 && $by1 <= $ay2 + 1e-6}]
                if {$along_x || $along_y} {
                    set run [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                        [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
                    set runs [lreplace [lreplace $runs $j $j] $i $i $run]
                    set joined 1
                    break
                }
            }
        }
    }
    return $runs
}

# no horizontal Metal2 runs, and no Metal2 where the router lands on a pin
proc rh::check_metal2 {} {
    variable cell
    variable site
    variable metal2_boxes
    variable pin_landings
    variable metal2_space
    variable metal2_endcap

    foreach run [metal2_runs] {
        lassign $run x1 y1 x2 y2
        set wide [expr {$x2 - $x1}]
        set high [expr {$y2 - $y1}]
        if {$wide > $site + 1e-6 && $wide > $high + 1e-6} {
            error "$cell: Metal2 at [place $run] runs horizontally, [format %.3f $wide] um wide and [format %.3f $high] um high; Metal2 wider than one site ([format %.2f $site]) must be at least as tall as it is wide"
        }
    }

    # each box against its nearest landing
    set clear [expr {$metal2_space + $metal2_endcap}]
    foreach box $metal2_boxes {
        lassign $box x1 y1 x2 y2
        set nearest ""
        foreach landing $pin_landings {
            lassign $landing name px1 py1 px2 py2
            set dx [expr {max(0.0, $px1 - $x2, $x1 - $px2)}]
            set dy [expr {max(0.0, $py1 - $y2, $y1 - $py2)}]
            set gap [expr {hypot($dx, $dy)}]
            if {$nearest eq "" || $gap < [lindex $nearest 0]} {
                set nearest [list $gap $name]
            }
        }
        if {$nearest eq ""} {
            continue
        }
        lassign $nearest gap name
        if {$gap < 1e-6} {
            error "$cell: Metal2 at [place $box] reaches the Via1 landing of pin $name"
        }
        if {$gap < $clear - 1e-6} {
            error "$cell: Metal2 at [place $box] lies [format %.3f $gap] um from the Via1 landing of pin $name, less than M2.b's [format %.2f $metal2_space] plus M2.c1's [format %.2f $metal2_endcap]"
        }
    }
}

# Magic's LEF leaves out the cut layers, so a router would place its own
# Via1 closer than V1.b allows to a Via1 inside the cell; every Via1 goes
# into the obstructions
proc rh::via1_obstructions {path} {
    variable cell
    variable via1_boxes
    if {[llength $via1_boxes] == 0} {
        return
    }
    set lines [list "      LAYER Via1 ;"]
    foreach box [lsort -unique $via1_boxes] {
        lappend lines [format "        RECT %.3f %.3f %.3f %.3f ;" {*}$box]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set last [string last "END $cell" $text]
    if {$last < 0} {
        error "$cell: the LEF has no END $cell"
    }
    set head [string range $text 0 [expr {$last - 1}]]
    set tail [string range $text $last end]
    if {[regexp -indices {\n  OBS\n.*\n  END\n$} $head found]} {
        set end [expr {[string last "  END\n" $head]}]
        set head "[string range $head 0 [expr {$end - 1}]][join $lines \n]\n  END\n"
    } else {
        append head "  OBS\n[join $lines \n]\n  END\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $head$tail
    close $channel
}

# Magic's LEF carries no generator line, so one is put first
proc rh::header_lef {path} {
    variable cell
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel "# Generated by make cells (layout/template.tcl and cells/$cell/$cell.tcl in Magic); do not edit."
    puts -nonewline $channel $text
    close $channel
}
