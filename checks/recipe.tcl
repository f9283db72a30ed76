#!/usr/bin/env tclsh
# recipe.tcl -- the README's Yosys recipe, run as written (make test:
# recipe/yosys).  The code block that follows the line naming recipe.tcl in
# README.md is the script; its placeholders become tests/cases/recipe_add.v
# (my_design.v, my_top) and the kit's tt Liberty ($KITLIB).  The mapped
# netlist must hold anvil fa_1 and ha_1 cells and compute a + b + c in
# Icarus (tests/cases/recipe_add_tb.v, with our Verilog models and the
# kit's).  Prints "RECIPE yosys PASS|FAIL: ..."; exit 0 only on a pass.
# -plant: the same with a copy of the map whose fa_1 has COUT and SUM
# swapped (the simulation must then fail).
source [file join [file dirname [file normalize [info script]]] lib.tcl]
namespace eval recipe {}

proc recipe::script {} {
    set t [chk::readfile [file join $chk::root README.md]]
    set i [string first "checks/recipe.tcl" $t]
    if {$i < 0} { error "README.md names no checks/recipe.tcl recipe" }
    if {![regexp -start $i {```\n(.*?)```} $t -> body]} { error "no code block after the recipe line in README.md" }
    return $body
}

proc recipe::main {{plant 0}} {
    set out [file join $chk::root build [expr {$plant ? "recipe-plant" : "recipe"}]]
    file delete -force $out
    file mkdir $out
    set kitlib $chk::pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    set mapped [file join $out recipe_add_mapped.v]
    set map block/adder_map.v
    if {$plant} {
        set t [chk::readfile [file join $chk::root block adder_map.v]]
        set t2 [string map {".COUT(X[k]), .SUM(Y[k]));\n            end\n        end" ".COUT(Y[k]), .SUM(X[k]));\n            end\n        end"} $t]
        if {$t2 eq $t} { error "plant: no fa_1 instance to swap in block/adder_map.v" }
        set map [file join $out adder_map.v]
        chk::writefile $map $t2
    }
    set s [string map [list my_design_mapped.v $mapped my_design.v tests/cases/recipe_add.v my_top recipe_add \$KITLIB $kitlib block/adder_map.v $map] [recipe::script]]
    chk::writefile [file join $out recipe.ys] $s
    set ::env(TMPDIR) /tmp
    if {[catch {exec yosys -q -s [file join $out recipe.ys] -l [file join $out yosys.log] 2>@1} err]} {
        return [list 0 "yosys failed on the README recipe: [string range $err 0 300]"]
    }
    if {![file exists $mapped]} { return [list 0 "the recipe wrote no netlist (its last line must write my_design_mapped.v)"] }
    set net [chk::readfile $mapped]
    set nfa [regexp -all {\manvil_sc_hd__fa_1\s} $net]
    set nha [regexp -all {\manvil_sc_hd__ha_1\s} $net]
    if {!$nfa || !$nha} { return [list 0 "the mapped netlist has $nfa fa_1 and $nha ha_1"] }
    set kitv $chk::pdk/libs.ref/sky130_fd_sc_hd/verilog
    set vvp [file join $out sim.vvp]
    set models [lsort [glob [file join $chk::root cells * *.v]]]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $vvp \
            [file join $chk::root tests cases recipe_add_tb.v] $mapped {*}$models $kitv/primitives.v $kitv/sky130_fd_sc_hd.v 2>@1} err]} {
        return [list 0 "iverilog: [string range $err 0 300]"]
    }
    set sim [exec vvp -n $vvp +N=2000 +SEED=1]
    if {![regexp {RECIPE yosys (PASS|FAIL): ([^\n]*)} $sim -> r m]} { return [list 0 "no simulation result: [string range $sim 0 300]"] }
    return [list [expr {$r eq "PASS"}] "$nfa fa_1 + $nha ha_1 from the README recipe; $m"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {recipe::main [expr {[lindex $argv 0] eq "-plant"}]} r]} { puts "RECIPE yosys FAIL: $r"; exit 1 }
    lassign $r ok msg
    puts "RECIPE yosys [expr {$ok ? "PASS" : "FAIL"}]: $msg"
    exit [expr {$ok ? 0 : 1}]
}
