# qcrit.tcl -- the Qcrit checks of issue 5 in make test (sourced by tests/run.tcl).
#
# At tt and ss, for every hardened cell of the release (family ending in h,
# plain twin = family without the h: fah_1 -> fa_1):
#   qcrit/<cell>/<corner>         every protected node (keeper node X_k) has
#                                 a higher Qcrit than the same node of the
#                                 twin in each polarity and input vector where
#                                 the twin's node can be upset (margins in
#                                 the log), AND the same check on a copy
#                                 without the CCPs (every device on X_k
#                                 deleted: the planted fault) must fail
#   qcrit-penalty/<cell>/<corner> delay and energy of every arc against the
#                                 twin at one slew and load; a missing arc fails
# qcrit-selftest checks the charge model (fit, normalisation) and that the
# strike source delivers the charge it is set to; and the same checks plus
# the function bench run on the hand-made case
# tests/cases/qcrit_ccp_cob.spice (fa_1 with a CCP on cob), which proves the
# flow whether or not hardened cells are in the release.
# Lean by construction: bisection of the protected nodes only, one twin
# bisection shared by the check and its planted fault, one ngspice session
# per netlist, the jobs in parallel through the runner.  With -only
# 'qcrit*' the part prints its wall time ("qcrit part: ...").

set qc_tool [file join $root qcrit qcrit.tcl]
set qc_case [file join $root tests cases qcrit_ccp_cob.spice]
set qc_t0 [clock milliseconds]

proc qc_result {rc text} {
    set lines [lsearch -all -inline -regexp [split $text \n] {^(QCRIT|PENALTY|FUNC) }]
    set last [lindex $lines end]
    if {$last eq {}} { set last "no result line (rc $rc)" }
    return [list [expr {$rc == 0 && [regexp { PASS} $last]}] $last]
}

set qc_hard {}
foreach c $cells {
    if {[regexp {^([a-z][a-z0-9]*?)h(lvt)?(_[0-9]+)$} $c -> f lvt d] && [file isdirectory [file join $root cells $f]]} {
        lappend qc_hard $c
    }
}

# the charge model and the strike source's delivered charge
add "qcrit-selftest" [list tclsh $qc_tool selftest] qc_result
foreach corner {tt ss} {
    foreach c $qc_hard {
        add "qcrit/$c/$corner" [list tclsh $qc_tool check $c $corner -plant 1] qc_result
        add "qcrit-penalty/$c/$corner" [list tclsh $qc_tool penalty $c $corner] qc_result
    }
    set cs [list -case $qc_case -twin fa_1]
    add "qcrit-case/ccp_cob/$corner" [concat [list tclsh $qc_tool check fa_1 $corner] $cs -plant 1] qc_result
    add "qcrit-case-penalty/ccp_cob/$corner" [concat [list tclsh $qc_tool penalty fa_1 $corner] $cs] qc_result
    add "qcrit-case-func/ccp_cob/$corner" [concat [list tclsh $qc_tool func fa_1 $corner] $cs] qc_result
}
run_all
if {[wanted qcrit*]} {
    puts [format "qcrit part: %.1f s wall (%d hardened cell(s): %s)" \
        [expr {([clock milliseconds] - $qc_t0) / 1000.0}] [llength $qc_hard] [join $qc_hard { }]]
}
