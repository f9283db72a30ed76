# recipe.tcl -- the README's Yosys recipe for a user's design, run as
# written (checks/recipe.tcl; sourced by tests/run.tcl)
add "recipe/yosys" [list tclsh [file join $root checks recipe.tcl]]
# planted: the map's fa_1 with COUT and SUM swapped must fail the simulation
add "recipe/yosys-plant" [list tclsh [file join $root checks recipe.tcl] -plant] \
    {apply {{rc text} {
        set line [lindex [lsearch -all -inline [split $text \n] RECIPE*] end]
        set ok [expr {$rc != 0 && [regexp {RECIPE yosys FAIL: .*vectors wrong} $line]}]
        return [list $ok "fa_1 COUT/SUM swapped in a copy of the map: [expr {$ok ? "caught" : "NOT caught"}] -- $line"]
    }}}

# the README's ORFS recipe (checks/orfs_recipe.tcl): block/tiny through ORFS
# synthesis and floorplan; the run's own line, then each item as its own
# test, recipe/orfs/<item>
set orfsres [file join $root build orfs-recipe tiny results.txt]
file delete $orfsres
proc orfs_recipe_items {rc text} {
    global orfsres
    set own [lindex [lsearch -all -inline -regexp [split $text \n] {^RECIPE orfs }] end]
    # the run's own result first: it fails when the script stopped early
    set items [list [list recipe/orfs [expr {$rc == 0}] [expr {$own ne "" ? $own : "exit code $rc"}]]]
    if {[file exists $orfsres]} {
        foreach line [split [string trim [chk::readfile $orfsres]] \n] {
            if {![regexp {^RECIPE orfs (\S+) (PASS|FAIL): (.*)$} $line -> item r msg]} continue
            lappend items [list "recipe/orfs/$item" [expr {$r eq "PASS"}] $msg]
        }
    }
    if {[llength $items] == 1} { lappend items [list recipe/orfs/results 0 "checks/orfs_recipe.tcl wrote no results (rc $rc)"] }
    return [list [expr {$rc == 0}] "" $items]
}
add "recipe/orfs" [list tclsh [file join $root checks orfs_recipe.tcl] tiny] orfs_recipe_items
