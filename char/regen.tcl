#!/usr/bin/env tclsh
# regen.tcl -- regenerate a cell's Liberty from source and compare with the
# committed file.
#
#   tclsh char/regen.tcl CELL ?CORNER? ?-against FILE?
#
# Runs the characterizer (char/char.tcl, same code as make lib) into
# build/char/regen/ and compares byte by byte with the committed
# cells/<family>/anvil_sc_hd__<cell>__<corner>.lib (or FILE).  Our Liberty
# carries no date and no tool version, so nothing is normalized.  The
# regenerated file's merged groups are first checked against the run's raw
# results (char::verify: every state in one group, tables the maximum).
# Prints "LIB <cell> <corner> regen PASS|FAIL: ..."; exit 1 on a difference.

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]

proc regen_main {cell {corner tt} args} {
    set cell [chk::full $cell]
    set name [dict get [chk::corner $corner] name]
    set committed [file join $chk::root cells [chk::family $cell] ${cell}__$name.lib]
    foreach {k v} $args { if {$k eq "-against"} { set committed $v } else { error "unknown option $k" } }
    if {![file exists $committed]} { error "no committed Liberty $committed" }
    set out [file join $chk::root build char regen ${cell}__$name.lib]
    set t0 [clock milliseconds]
    set dir [file join $chk::root build char regen [chk::short $cell]_$corner]
    char::main $cell $corner -out $out -dir $dir
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    # the merged groups against the raw results of this run
    set bad [char::verify [char::load_points [file join $dir points.tcl]] $out]
    if {[llength $bad]} {
        puts "LIB [chk::short $cell] $corner regen FAIL: the regenerated file's groups disagree with the raw results: [join [lrange $bad 0 2] {; }]"
        return 1
    }
    set a [split [chk::readfile $committed] \n]
    set b [split [chk::readfile $out] \n]
    set short [chk::short $cell]
    if {$a eq $b} {
        puts [format "LIB %s %s regen PASS: %s equals the regenerated file (%d lines, %.0f s)" $short $corner [file tail $committed] [llength $a] $wall]
        return 0
    }
    set ndiff 0; set first {}
    for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
        if {[lindex $a $i] ne [lindex $b $i]} {
            incr ndiff
            if {$first eq {}} { set first "line [expr {$i + 1}]: '[string trim [lindex $a $i]]' committed, '[string trim [lindex $b $i]]' regenerated" }
        }
    }
    puts "LIB $short $corner regen FAIL: [file tail $committed] differs from the regenerated file in $ndiff lines, first $first"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} { puts stderr "usage: tclsh char/regen.tcl CELL ?CORNER? ?-against FILE?"; exit 2 }
    if {[catch {regen_main {*}$argv} rc]} { puts stderr "regen: $rc"; exit 2 }
    exit $rc
}
