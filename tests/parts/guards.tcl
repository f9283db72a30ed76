# guards.tcl -- checks that can fail (issue C), sourced by tests/run.tcl.
# Each case feeds a check what once made it pass without checking:
#   guard/lvs-crash      checks/lvs.tcl on a netlist that does not exist: the
#                        planted-fault verdict (expect_fail, as plant-lvs uses
#                        it) must NOT count the crash as the fault caught
#   guard/magic-error    a Magic batch script that hits a Tcl error
#                        (checks/plant.tcl on a cell that was never built)
#                        must exit non-zero and name the error
#   guard/ngspice-exit   chk::run_ngspice on a deck ngspice cannot run must
#                        raise an error
#   guard/run-folders    jobs that run at once use their own run folders
#                        (pinaccess/fa_1 and pinaccess-plant/fa_1,
#                        char/spot/fa_1 and char/plant-lib)
#   guard/seeds         the spot re-simulation picks the same arc and point
#                        on every run (fixed seeds)
#   guard/plants-present (at the end, tests/run.tcl) every cell has its
#                        planted-fault tests: none vanished

proc guard_lvs_crash {rc text} {
    lassign [expect_fail "a netlist that does not exist" $rc $text] caught msg
    return [list [expr {!$caught && $rc == 2}] "lvs.tcl exit $rc; expect_fail says [expr {$caught ? "caught (WRONG)" : "not caught"}]: [lindex [split [string trim $text] \n] end]"]
}
add "guard/lvs-crash" [list tclsh [file join $root checks lvs.tcl] fa_1 [file join $root build test guard nonexistent.spice]] guard_lvs_crash

proc guard_magic_error {rc text} {
    set line [lindex [lsearch -all -inline -regexp [split $text \n] {^ERROR plant.tcl}] 0]
    return [list [expr {$rc != 0 && $line ne ""}] "exit $rc: $line"]
}
add "guard/magic-error" [concat $magic [list [file join $root checks plant.tcl]]] guard_magic_error \
    [dict create ANVIL_CELL guard_9]

add "guard/ngspice-exit" [list tclsh [file join $root tests cases ngspice_exit.tcl]]

proc guard_dirs {rc text} {
    set d [split [string trim $text] \n]
    if {$rc || [llength $d] != 4} { return [list 0 "exit $rc: $text"] }
    lassign $d pa pp sa sp
    set ok [expr {$pa ne $pp && $sa ne $sp}]
    return [list $ok "pinaccess [file tail $pa] / [file tail [file dirname $pp]]/[file tail $pp]; spot [file tail $sa] / [file tail $sp][expr {$ok ? "" : ": SHARED"}]"]
}
add "guard/run-folders" [list sh -c "tclsh [file join $root checks pinaccess.tcl] -print-dir fa_1 && \
    tclsh [file join $root checks pinaccess.tcl] -plant -print-dir fa_1 && \
    tclsh [file join $root char spot.tcl] fa_1 -print-dir 1 && \
    tclsh [file join $root char spot.tcl] fa_1 -arc 'A COUT !B&CIN' -halve cell_rise -print-dir 1"] guard_dirs

# guard/seeds: the spot re-simulation of every cell picks the same arc and
# point on every run (the seed is fixed per cell and printed): two runs of
# the pick, no simulation, must agree line for line, one line per cell
proc guard_seeds {n rc text} {
    set lines [lsearch -all -inline -regexp [split $text \n] {^(SPOT|N/A)}]
    set half [expr {[llength $lines] / 2}]
    set a [lrange $lines 0 [expr {$half - 1}]]; set b [lrange $lines $half end]
    set ok [expr {$rc == 0 && [llength $lines] == 2 * $n && $a eq $b}]
    return [list $ok "[llength $a] cells, two picks [expr {$a eq $b ? "identical" : "DIFFER"}]; e.g. [lindex $a 1]"]
}
set gs {}
foreach pass {1 2} { foreach c $cells { lappend gs "tclsh [file join $root char spot.tcl] $c -print-seed 1" } }
add "guard/seeds" [list sh -c [join $gs " && "]] [list guard_seeds [llength $cells]]
