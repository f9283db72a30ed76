# block.tcl -- issue 6: the routed six-operand adder tree (checks/block.tcl).
# Not yet part of make test (issue 6 open): the real tree cannot route until
# five pins of ours get an access point and the hardened views exist; it
# joins make test by moving back to tests/parts/ when make block passes.
# One run builds our tree and the kit-only tree through ORFS and signs ours
# off; each sign-off item is then reported as its own test (block/<item>).
# The report and picture of this run go to build/block/, not reports/.

set blockres [file join $root build block results.txt]
file delete $blockres
add "block-run" [list tclsh [file join $root checks block.tcl] \
    -report [file join $root build block block.md] -png [file join $root build block block.png]]
run_all
if {[string match $only block-run]} {
    if {[file exists $blockres]} {
        set results [lrange $results 0 end-1]
        foreach line [split [string trim [chk::readfile $blockres]] \n] {
            if {![regexp {^BLOCK (\S+) (PASS|FAIL): (.*)$} $line -> item r msg]} continue
            set ok [expr {$r eq "PASS"}]
            lappend results [list "block/$item" $ok $msg]
            puts [format "%-4s %-34s %s" $r "block/$item" $msg]
        }
    }
}
