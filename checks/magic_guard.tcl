# magic_guard.tcl -- Magic in batch exits 0 after a Tcl error and goes on
# to its prompt.  A Magic script that sources this file and starts with
#   if {[magic_guard]} return
# runs once more inside a catch: any error prints "ERROR <script>: ..." and
# exits 1; the end of a clean run quits Magic.
proc magic_guard {} {
    if {[info exists ::anvil_guarded]} { return 0 }
    set ::anvil_guarded 1
    set script [info script]
    if {[catch {uplevel #0 [list source $script]} err]} {
        puts "ERROR [file tail $script]: [lindex [split $err \n] 0]"
        exit 1
    }
    quit -noprompt
    return 1
}
