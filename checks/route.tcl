#!/usr/bin/env tclsh
# route.tcl -- a block through OpenROAD-flow-scripts with the anvil views.
#
#   tclsh checks/route.tcl BLOCK
#
# Runs the ORFS flow (make -C $FLOW_HOME, platform sky130hd) on
# block/BLOCK/config.mk with WORK_HOME=build/route/BLOCK, then reads the
# detailed router's final violation count and the final netlist: a pass
# needs zero routing DRC violations and every anvil cell of the source
# netlist placed and routed.  Prints "ROUTE <block> PASS|FAIL: ...".

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc route_main {block} {
    set cfg [file join $chk::root block $block config.mk]
    if {![file exists $cfg]} { error "no $cfg" }
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set (OpenROAD-flow-scripts)" }
    set work [file join $chk::root build route $block]
    file delete -force $work
    file mkdir $work
    set ::env(ANVIL_ROOT) $chk::root
    set nproc [expr {[catch {exec nproc} n] ? 2 : $n}]
    set t0 [clock seconds]
    set rc [catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$cfg WORK_HOME=$work NUM_CORES=$nproc finish >& [file join $work flow.log]} err]
    set dt [expr {[clock seconds] - $t0}]
    set design [regsub -all {.*DESIGN_NAME\s*=\s*(\S+).*} [chk::readfile $cfg] {\1}]
    set logs [file join $work logs sky130hd $design base]
    set res [file join $work results sky130hd $design base]
    if {$rc} {
        set tail [join [lrange [split [chk::readfile [file join $work flow.log]] \n] end-8 end] "\n"]
        return [list 0 "ORFS failed after $dt s:\n$tail"]
    }
    # routing violations: the last count the detailed router printed
    set drlog [file join $logs 5_2_route.log]
    set nv {}
    foreach m [regexp -all -inline {Number of violations = (\d+)} [chk::readfile $drlog]] { if {[string is integer $m]} { set nv $m } }
    if {$nv eq {}} { return [list 0 "no violation count in $drlog"] }
    # our cells in the source and in the routed netlist
    set src [chk::readfile [file join $chk::root block $block [lindex [glob -tails -directory [file join $chk::root block $block] *.v] 0]]]
    set want [llength [regexp -all -inline {anvil_sc_hd__\w+\s+\w+\s*\(} $src]]
    set final [chk::readfile [file join $res 6_final.v]]
    set have [llength [regexp -all -inline {anvil_sc_hd__\w+\s+\S+\s*\(} $final]]
    set ok [expr {$nv == 0 && $have >= $want}]
    return [list $ok "$want anvil cells in the source, $have in the routed netlist, $nv routing DRC violations, flow $dt s ($work)"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh checks/route.tcl BLOCK"; exit 2 }
    if {[catch {route_main [lindex $argv 0]} r]} { puts "ROUTE [lindex $argv 0] FAIL: $r"; exit 1 }
    lassign $r ok msg
    puts "ROUTE [lindex $argv 0] [expr {$ok ? "PASS" : "FAIL"}]: $msg"
    exit [expr {$ok ? 0 : 1}]
}
