# case_build.tcl -- build a cell of a test family from tests/cases (Magic
# batch), as anvil::build builds a library cell.
#   ANVIL_CASE=tests/cases/lvtpinv.tcl ANVIL_CELL=lvtpinv_1 magic -dnull ... checks/case_build.tcl
# Prints "BUILT <cell>" or "CASE <cell> ERROR: <message>" (exit 1).
source [file join [file dirname [file dirname [file normalize [info script]]]] anvil.tcl]
set cell $::env(ANVIL_CELL)
if {[catch {
    uplevel #0 [list source $::env(ANVIL_CASE)]
    set full [anvil::build $cell]
    anvil::views $full
    puts "BUILT $full"
} err]} {
    puts "CASE $cell ERROR: $err"
    exit 1
}
quit -noprompt
