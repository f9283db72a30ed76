# qcrit.tcl -- the Qcrit checks of issue 5 in make test (sourced by tests/run.tcl).
#
# At tt and ss, for every hardened cell of the release (family ending in h,
# plain twin = family without the h: fah_1 -> fa_1):
#   qcrit/<cell>/<corner>        every protected node (keeper node X_k) has a
#                                higher Qcrit than the same node of the twin
#                                in each polarity and input vector where the
#                                twin's node can be upset (margins printed)
#   qcrit-plant/<cell>/<corner>  the same check on a copy without the CCPs
#                                (every device on X_k deleted) must fail
#   qcrit-penalty/<cell>/<corner> delay and energy of every arc against the
#                                twin at one slew and load; a missing arc fails
# and the same three plus the function bench on the hand-made case
# tests/cases/qcrit_ccp_cob.spice (fa_1 with a CCP on cob), which proves
# the flow whether or not hardened cells are in the release.
# Lean by construction: bisection of the protected nodes only (hardened
# cell and twin), one ngspice session per netlist, jobs in parallel via
# the runner.  Wall time of this part: the "qcrit part" line.

set qc_tool [file join $root qcrit qcrit.tcl]
set qc_case [file join $root tests cases qcrit_ccp_cob.spice]
set qc_t0 [clock milliseconds]

proc qc_result {rc text} {
    set lines [lsearch -all -inline -regexp [split $text \n] {^(QCRIT|PENALTY|FUNC) }]
    set last [lindex $lines end]
    if {$last eq {}} { set last "no result line (rc $rc)" }
    return [list [expr {$rc == 0 && [regexp { PASS} $last]}] $last]
}

proc qc_expect_fail {rc text} {
    # caught only when the check ran and found a protected node not higher
    set last [lindex [lsearch -all -inline -regexp [split $text \n] {^QCRIT }] end]
    set hit [expr {$rc != 0 && [regexp {NOT HIGHER} $text] && [regexp {^planted fault:} [lindex [split $text \n] 0]]}]
    return [list $hit "CCP dropped: [expr {$hit ? "caught" : "NOT caught"}] -- $last"]
}

set qc_hard {}
foreach c $cells {
    if {[regexp {^([a-z][a-z0-9]*?)h(lvt)?(_[0-9]+)$} $c -> f lvt d] && [file isdirectory [file join $root cells $f]]} {
        lappend qc_hard $c
    }
}

foreach corner {tt ss} {
    foreach c $qc_hard {
        add "qcrit/$c/$corner" [list tclsh $qc_tool check $c $corner] qc_result
        add "qcrit-plant/$c/$corner" [list tclsh $qc_tool check $c $corner -drop all] qc_expect_fail
        add "qcrit-penalty/$c/$corner" [list tclsh $qc_tool penalty $c $corner] qc_result
    }
    set cs [list -case $qc_case -twin fa_1]
    add "qcrit-case/ccp_cob/$corner" [concat [list tclsh $qc_tool check fa_1 $corner] $cs] qc_result
    add "qcrit-case-plant/ccp_cob/$corner" [concat [list tclsh $qc_tool check fa_1 $corner] $cs -drop all] qc_expect_fail
    add "qcrit-case-penalty/ccp_cob/$corner" [concat [list tclsh $qc_tool penalty fa_1 $corner] $cs] qc_result
    add "qcrit-case-func/ccp_cob/$corner" [concat [list tclsh $qc_tool func fa_1 $corner] $cs] qc_result
}
run_all
if {[string match $only qcrit*]} {
    puts [format "qcrit part: %.1f s wall (%d hardened cell(s): %s)" \
        [expr {([clock milliseconds] - $qc_t0) / 1000.0}] [llength $qc_hard] [join $qc_hard { }]]
}
