# badinput.tcl -- one user call of the Magic entry, as a user types it, in a
# batch Magic session (tests/parts/badinput.tcl):
#   ANVIL_EVAL='anvil::build fa -drive 7' magic -dnull -noconsole -rcfile ... tests/cases/badinput.tcl
# Prints "BADINPUT <first line of the error>" and exits 1 when the call is
# refused, "BADINPUT accepted" and exits 0 when it is not.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] anvil.tcl]
if {[catch {uplevel #0 $::env(ANVIL_EVAL)} err]} {
    puts "BADINPUT [lindex [split $err \n] 0]"
    exit 1
}
puts "BADINPUT accepted"
exit 0
