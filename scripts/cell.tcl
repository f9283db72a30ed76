# cell.tcl -- build one cell and its views in a batch Magic session (make).
#   ANVIL_CELL=fa_1 magic -dnull -noconsole -rcfile .../sky130A.magicrc scripts/cell.tcl
# Optional ANVIL_CCP="node ..." for a non-default hardening set.
source [file join [file dirname [file dirname [file normalize [info script]]]] anvil.tcl]
set cell $::env(ANVIL_CELL)
set args {}
if {[info exists ::env(ANVIL_CCP)]} { lappend args -ccp $::env(ANVIL_CCP) }
if {[catch {
    set full [anvil::build $cell {*}$args]
    anvil::views $full
    puts "BUILT $full"
} err]} {
    puts stderr "anvil: building $cell failed: $err"
    exit 1
}
quit -noprompt
