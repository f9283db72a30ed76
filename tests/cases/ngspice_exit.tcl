# ngspice_exit.tcl -- chk::run_ngspice on tests/cases/ngspice_bad.spice (an
# unknown subcircuit): it must raise an error, not hand back the log as if
# the run had worked (guard/ngspice-exit)
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] checks lib.tcl]
set dir [chk::ngspice_dir [file join $chk::root build test guard ngspice]]
file copy -force [file join $chk::root tests cases ngspice_bad.spice] $dir
if {[catch {chk::run_ngspice $dir ngspice_bad.spice} err]} {
    puts "GUARD ngspice PASS: the failed run raised: [string range $err 0 200]"
    exit 0
}
puts "GUARD ngspice FAIL: ngspice failed and chk::run_ngspice returned its log as a result"
exit 1
