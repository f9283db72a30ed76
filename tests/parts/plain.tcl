# plain.tcl -- planted faults of the plain arithmetic set (issue 3), sourced by
# tests/run.tcl.  Damaged copies of the extracted netlists are made by
# checks/plant_plain.tcl under build/plant/<cell>/; each test passes only when
# the check run on the copy fails for the planted reason (a crash, a missing
# file or an unrelated fault does not count as caught):
#   cmp42_1 with X1 and X4 exchanged: LVS must fail, and the function test's
#     check that COUT does not depend on X4 or CIN must fire
#     (COUT = MAJ(X1, X2, X3) only)
#   fa_1 with inner net n2 cut at its CIN device (cob loses a pull-down):
#     LVS and the function test (COUT faults) must both fail

set pp_script [file join $root checks plant_plain.tcl]

proc plain_caught {kind want cell tag rc text} {
    # kind lvs|func; want: "indep" (the independence check must count
    # faults) or a regexp a listed fault must match
    if {$kind eq "lvs"} {
        set line [lindex [lsearch -all -inline -regexp [split $text \n] {^LVS }] end]
        # netgen must have run and found a mismatch (not a missing file)
        set ok [expr {$rc == 1 && [regexp {^LVS \S+ FAIL: (final result|no unique match)} $line]}]
        return [list $ok "planted $tag: LVS [expr {$ok ? "caught" : "NOT caught"}] -- $line"]
    }
    set line [lindex [lsearch -all -inline -regexp [split $text \n] {^FUNC }] end]
    # the bench ran and counted faults; the faults it lists (result file:
    # first 20) must name the planted reason
    set faults {}
    if {[regexp {^FUNC \S+ (\S+) FAIL: \d+ steps, (\d+) faults} $line -> corner nf] && $nf > 0} {
        if {$want eq "indep"} {
            # the explicit independence check (COUT of X4, CIN) must fire
            if {[regexp {(\S+) independent of ([^()]*) checked on \d+ steps \((\d+) faults\)} $line -> o is ni] && $ni > 0} {
                set faults [list "$ni steps where $o moved with [string trimright $is]"]
            }
        } else {
            set f [file join $::root build func [chk::full $cell].${tag}.pex_$corner.txt]
            if {[file exists $f]} { set faults [lsearch -all -inline -regexp [split [chk::readfile $f] \n] $want] }
        }
    }
    set ok [expr {$rc == 1 && [llength $faults] > 0}]
    set first [expr {[llength $faults] ? " e.g. [lindex $faults 0]" : ""}]
    return [list $ok "planted $tag: function [expr {$ok ? "caught" : "NOT caught"}] -- [string range $line 0 60]...$first"]
}

# the damaged copies (must run before the checks)
add "plant-plain-make/cmp42_1" [list tclsh $pp_script swap cmp42_1 X1 X4]
add "plant-plain-make/fa_1" [list tclsh $pp_script cut fa_1 n2 CIN]
run_all

foreach {cell tag want} {
    cmp42_1 swap_x1_x4 indep
    fa_1    cut_n2     {^COUT}
} {
    set d [file join $root build plant [chk::full $cell]]
    add "plant-plain-lvs/$cell/$tag" [list tclsh [file join $root checks lvs.tcl] $cell [file join $d $tag.lvs.spice]] \
        [list plain_caught lvs {} $cell $tag]
    add "plant-plain-func/$cell/$tag/tt" [list tclsh [file join $root checks func.tcl] $cell tt [file join $d $tag.pex.spice]] \
        [list plain_caught func $want $cell $tag]
}
run_all
