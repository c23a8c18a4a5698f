# Run by Magic in batch mode: builds the cell named by RH_CELL from its
# generator. Magic returns 0 after a script error, so errors exit 1 here.

if {![info exists env(RH_CELL)] || $env(RH_CELL) eq ""} {
    puts stderr "make_cell: RH_CELL is not set"
    exit 1
}
set cell $env(RH_CELL)
set generator [file join cells $cell $cell.tcl]
if {![file readable $generator]} {
    puts stderr "make_cell: $cell: no generator $generator"
    exit 1
}
if {[catch {source $generator} message]} {
    puts stderr "make_cell: $cell: $message"
    exit 1
}
if {[catch {rh::finish} message]} {
    puts stderr "make_cell: $cell: $message"
    exit 1
}
exit 0
