# PRE_FLOORPLAN_TCL of rh_acc8. It first connects every instance's VDD and
# VSS, because the power-grid step skips an instance with dont_touch
# (ODB-0383) and would leave its rails open (design review DR15), and then
# sets dont_touch on every rh instance, so that the flow's repair and buffer
# removal neither resize nor delete them (DR1).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set rh_insts [list]
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match rh_* [[$inst getMaster] getName]]} {
        lappend rh_insts $inst
    }
}
if {[llength $rh_insts] == 0} {
    error "pre_floorplan: the synthesised netlist holds no rh instance"
}
foreach inst $rh_insts {
    $inst setDoNotTouch 1
}
puts "pre_floorplan: dont_touch on [llength $rh_insts] rh instances"
