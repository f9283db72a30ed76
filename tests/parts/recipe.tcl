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
