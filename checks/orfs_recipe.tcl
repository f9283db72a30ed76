#!/usr/bin/env tclsh
# orfs_recipe.tcl -- the README's OpenROAD-flow-scripts recipe, run (make
# orfs-recipe, part of make test): block/tiny, a small design that uses every
# released cell, through ORFS synthesis and floorplan with the views added
# exactly as the README says (block/tiny/config.mk: build/lef, build/gds, the
# merged tt Liberty of `make libs`, block/adder_map.v as ADDER_MAP_FILE).
# The routed sign-off of every cell is the six-operand block's
# (checks/block.tcl): routing this one too repeated it.
#
#   tclsh checks/orfs_recipe.tcl tiny ?-seed S?
#
# WORK_HOME is build/orfs-recipe/tiny.  Items, one line each,
# "RECIPE orfs <item> PASS|FAIL: ...", also in build/orfs-recipe/tiny/results.txt:
#   flow         ORFS synthesis and floorplan finished (the floorplan links
#                the netlist against every LEF: a missing view stops it)
#   netlist      every cell of cells/release.txt in the synthesized netlist,
#                every hand-placed instance of tiny.v kept, and `y = a + b + c`
#                mapped onto anvil fa_1/ha_1 by ADDER_MAP_FILE
#   func         Icarus on the synthesized netlist (our models, the kit's)
#                against block/tiny/tb.v's arithmetic, seed printed
#   plant-func   COUT and SUM of one hand-placed fa_1 swapped in that
#                netlist: the simulation must fail
# Exit 0 only when every item passes.

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] signoff.tcl]

namespace eval recipe_orfs {
    variable results {}
}

proc recipe_orfs::say {item ok msg} {
    variable results
    set msg [string trim [regsub -all {\s*\n\s*} $msg {; }]]
    lappend results [list $item $ok $msg]
    puts "RECIPE orfs $item [expr {$ok ? "PASS" : "FAIL"}]: $msg"
    flush stdout
}

proc recipe_orfs::finish {work} {
    variable results
    set lines {}
    set bad 0
    foreach r $results {
        lassign $r item ok msg
        if {!$ok} { incr bad }
        lappend lines "RECIPE orfs $item [expr {$ok ? "PASS" : "FAIL"}]: $msg"
    }
    file mkdir $work
    chk::writefile [file join $work results.txt] "[join $lines \n]\n"
    return [expr {$bad ? 1 : 0}]
}


proc recipe_orfs::census {text} {
    # dict cell -> instance names, of the anvil cells of a Verilog netlist
    set d {}
    foreach {- c i} [regexp -all -inline {\m(anvil_sc_hd__\w+)\s+(\S+)\s*\(} $text] { dict lappend d $c $i }
    return $d
}

# --- main ------------------------------------------------------------------------

proc recipe_orfs::main {argv} {
    set seed 1
    set rest [lassign $argv block]
    foreach {k v} $rest {
        switch -- $k {
            -seed { set seed $v }
            default { error "usage: tclsh checks/orfs_recipe.tcl BLOCK ?-seed S?" }
        }
    }
    if {$block ne "tiny"} { error "unknown ORFS recipe design '$block' (known: tiny)" }
    set top anvil_$block
    set cfg [file join $chk::root block $block config.mk]
    set work [file join $chk::root build orfs-recipe $block]
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set (OpenROAD-flow-scripts)" }
    set lib [file join $chk::root build lib anvil_sc_hd__[dict get [chk::corner tt] name].lib]
    if {![file exists $lib]} { error "no merged Liberty $lib (make libs)" }
    file delete -force $work
    file mkdir $work
    set ::env(ANVIL_ROOT) $chk::root
    set ncore [chk::cores]

    # 1. the flow: synthesis and floorplan
    set t0 [clock seconds]
    set rc [catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$cfg WORK_HOME=$work NUM_CORES=$ncore floorplan >& [file join $work flow.log]}]
    set dt [expr {[clock seconds] - $t0}]
    set res [file join $work results sky130hd $top base]
    if {$rc || ![file exists [file join $res 2_floorplan.odb]]} {
        set t [chk::readfile [file join $work flow.log]]
        set errs [lsort -unique [lsearch -all -inline -regexp [split $t \n] {^\[ERROR}]]
        if {![llength $errs]} { set errs [lrange [split $t \n] end-6 end] }
        recipe_orfs::say flow 0 "ORFS failed after $dt s ([file join $work flow.log]): [join [lrange $errs 0 5] {; }]"
        return [recipe_orfs::finish $work]
    }
    recipe_orfs::say flow 1 "ORFS sky130hd synthesis and floorplan in $dt s on $ncore cores ($work)"

    # 2. the cells
    set syn [file join $res 1_2_yosys.v]
    set src [chk::readfile [file join $chk::root block $block $block.v]]
    set hand [recipe_orfs::census $src]
    set fin [recipe_orfs::census [chk::readfile $syn]]
    set why {}
    set rel [lmap c [chk::release] {chk::full $c}]
    foreach c $rel {
        if {![dict exists $fin $c]} { lappend why "[chk::short $c] not in the synthesized netlist" }
    }
    dict for {c insts} $hand {
        foreach i $insts {
            if {![dict exists $fin $c] || $i ni [dict get $fin $c]} { lappend why "$i ($c) of $block.v lost" }
        }
    }
    set mapped 0
    foreach c {anvil_sc_hd__fa_1 anvil_sc_hd__ha_1} {
        if {[dict exists $fin $c]} {
            incr mapped [expr {[llength [dict get $fin $c]] - ([dict exists $hand $c] ? [llength [dict get $hand $c]] : 0)}]
        }
    }
    if {$mapped <= 0} { lappend why "no fa_1/ha_1 from block/adder_map.v (y = a + b + c)" }
    set n 0
    dict for {c insts} $fin { incr n [llength $insts] }
    recipe_orfs::say netlist [expr {![llength $why]}] [expr {[llength $why] ? [join $why {; }] :
        "$n anvil instances of [dict size $fin] cells (all [llength $rel] released), every hand-placed one kept, $mapped fa_1/ha_1 from ADDER_MAP_FILE"}]

    # 3. function of the synthesized netlist, and the planted swap
    set fdir [file join $work func]
    set pl [file join $work plant]
    file mkdir $pl
    set inst [lindex [dict get $hand anvil_sc_hd__fa_1] 0]
    set fv [file join $pl 1_2_yosys_swapped.v]
    chk::writefile $fv [signoff::swap_outputs [chk::readfile $syn] $inst]
    set pf [file join $pl func]
    set tb [file join $chk::root block $block tb.v]
    signoff::run_jobs [list [signoff::func_job func $tb $syn $fdir 4000 $seed] [signoff::func_job func-plant $tb $fv $pf 200 $seed]] 2
    recipe_orfs::say func {*}[recipe_orfs::func_result $fdir]
    lassign [recipe_orfs::func_result $pf] fok fmsg
    recipe_orfs::say plant-func [expr {!$fok && [regexp {FAIL} $fmsg]}] "$inst COUT/SUM swapped in 1_2_yosys.v: simulation [expr {$fok ? "passes (NOT caught)" : "fails (caught)"}]"
    return [recipe_orfs::finish $work]
}

# --- function -----------------------------------------------------------------------

proc recipe_orfs::func_result {out} {
    set log [file join $out sim.log]
    set t [expr {[file exists $log] ? [chk::readfile $log] : ""}]
    if {[regexp {FUNC \S+ (PASS|FAIL): ([^\n]*)} $t -> r m]} {
        return [list [expr {$r eq "PASS"}] "Icarus on the synthesized netlist: $r: $m"]
    }
    return [list 0 "no simulation result (see $log)"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} { puts stderr "usage: tclsh checks/orfs_recipe.tcl BLOCK ?-seed S?"; exit 2 }
    if {[catch {recipe_orfs::main $argv} rc]} {
        puts "RECIPE orfs run FAIL: $rc"
        exit 1
    }
    exit $rc
}
