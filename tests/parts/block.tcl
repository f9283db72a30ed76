# block.tcl -- issue 6: the routed six-operand adder tree (checks/block.tcl),
# sourced by tests/run.tcl.  One run builds our tree and the kit-only tree
# through ORFS and signs ours off; each sign-off item is then reported as its
# own test (block/<item>).  A hardened cell of the source that is not in
# cells/release.txt yet (cmp42h_1) is built as its plain twin: block/views
# says so, and the unmet list holds the row.  The report and picture of this
# run go to build/block/; make block writes reports/block.md.

set blockres [file join $root build block results.txt]
file delete $blockres
proc block_items {rc text} {
    # one test per sign-off item of build/block/results.txt (block/<item>);
    # the run's own line when it wrote none
    global blockres
    set items {}
    if {[file exists $blockres]} {
        foreach line [split [string trim [chk::readfile $blockres]] \n] {
            if {![regexp {^BLOCK (\S+) (PASS|FAIL): (.*)$} $line -> item r msg]} continue
            lappend items [list "block/$item" [expr {$r eq "PASS"}] $msg]
        }
    }
    if {![llength $items]} {
        set last [lindex [lsearch -all -inline -regexp [split $text \n] {^BLOCK }] end]
        return [list 0 "checks/block.tcl wrote no results (rc $rc): $last"]
    }
    return [list [expr {$rc == 0}] "" $items]
}
add_bg "block-run" [list tclsh [file join $root checks block.tcl] \
    -report [file join $root build block block.md] -png [file join $root build block block.png]] block_items
