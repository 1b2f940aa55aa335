# build.tcl: draw one cell in Magic and write build/mag, build/gds and build/lef.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl CELL
# Exits 1 when the cell's source fails.
set cell [lindex $argv end]
set root [pwd]
if {[catch {
    source [file join $root layout gw_layout.tcl]
    source [file join $root layout latch.tcl]
    source [file join $root layout pulse.tcl]
    source [file join $root cells $cell $cell.tcl]
    gw::cell_end $cell $root
} err]} {
    puts stderr "build.tcl: $cell: $err\n$::errorInfo"
    exit 1
}
exit 0
