#!/usr/bin/env tclsh
# mergetest.tcl -- the Liberty writer's merging of side-input states, on
# raw results made up here (no simulation, about a second).
#
#   tclsh char/mergetest.tcl
#
# Builds raw results (char/char.tcl's points format) for maj3_2's function
# on the kit grid: each arc has two sensitizing states, the second with
# every timing value scaled by a factor: 1.01 for A (within the 3 % timing
# tolerance: must merge), 1.05 for B (must not), 1.00 for C (identical:
# must merge); energies as A's, with a fall_power that crosses zero.
# Renders the Liberty (char::liberty), then checks with char::verify that
# every state is in one group of its arc and each group holds the maximum
# of its states' tables, and that the groups are exactly the expected ones.
# Planted damage that char::verify must catch, each in a copy: a value of a
# merged group lowered 1 %; one state left out of a merged group's `when';
# states 5 % apart merged (rendered with a 10 % tolerance).
# Prints "LIB merge PASS|FAIL: ..."; exit 1 on a failure.

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here libread.tcl]

namespace eval mt {
    variable factor {A 1.01 B 1.05 C 1.00}
}

proc mt::points {} {
    variable factor
    set cell [chk::full maj3_2]
    set kref [char::kit_ref $cell]
    lassign [char::kit_indices $kref tt] slews kitloads
    lassign [chk::verilog_ports $cell] ins outs
    set table [chk::truth_table $cell]
    set loads [char::out_loads $outs $kitloads]
    set data {}
    set seen {}
    foreach a [char::arcs $ins $outs $table] {
        lassign $a in op state sense
        # the second state of an arc gets the factor
        set f [expr {[dict exists $seen "$in $op $sense"] ? [dict get $factor $in] : 1.0}]
        dict set seen "$in $op $sense" 1
        set rows {}
        foreach s $slews {
            set r {}
            foreach l [dict get $loads $op] {
                set d [expr {(0.05 + 0.3 * $s + 4.0 * $l) * 1e-9}]
                set t [expr {(0.02 + 0.5 * $s + 6.0 * $l) * 1e-9}]
                set e1 [expr {0.01 + 0.8 * $l + 0.002 * $s}]
                set e2 [expr {0.01 - 0.8 * $l + 0.002 * $s}]
                lappend r [list [expr {$f * $d}] [expr {$f * 1.1 * $d}] [expr {$f * $t}] [expr {$f * 0.9 * $t}] $e1 $e2]
            }
            lappend rows $r
        }
        dict set data [list $in $op $state] [list $sense $rows]
    }
    set cap {}
    foreach i $ins { dict set cap $i {0.002 0.002} }
    set leak {}
    for {set v 0} {$v < (1 << [llength $ins])} {incr v} { dict set leak $v [expr {0.5 + 0.01 * $v}] }
    return [dict create version 1 cell $cell subckt $cell corner tt kref $kref digest made-up-by-mergetest \
        area 10.0 slews $slews loads $loads ins $ins outs $outs table $table cap $cap leak $leak data $data]
}

proc mt::main {} {
    set R [mt::points]
    set dir [file join $chk::root build char mergetest]
    file mkdir $dir
    set cell [dict get $R cell]
    set bad {}
    # the writer with its tolerances
    set f [file join $dir good.lib]
    set text [char::liberty $R]
    chk::writefile $f $text
    foreach p [char::verify $R $f] { lappend bad "good: $p" }
    set info [lib::cell $f $cell]
    set groups [lsort -unique [lmap a [dict get $info arcs] {list [dict get $a related] [dict get $a group]}]]
    set per {}
    foreach g $groups { dict incr per [lindex $g 0] }
    # A and C: the two states in one group; B: two groups
    if {$per ne {A 1 B 2 C 1}} { lappend bad "timing groups per input $per, wanted A 1 B 2 C 1" }
    if {[dict get $info npower] != 3} { lappend bad "[dict get $info npower] internal_power groups, wanted 3 (equal energies merge)" }
    # planted damage, each must be caught
    # the first merged group (its when an OR of states)
    regexp -indices {when : "[^"]* \| [^"]*";} $text m
    set w0 [lindex $m 0]
    set we [string first "\";" $text $w0]
    set terms [lib::terms [string range $text [expr {$w0 + 8}] [expr {$we - 1}]]]
    set dropped [string replace $text [expr {$w0 + 8}] [expr {$we - 1}] [lindex $terms 0]]
    # (a merged timing group: its sdf_cond is an OR)
    regexp -indices {sdf_cond : "[^"]* \|\| } $text m
    set g0 [string last "timing () \{" $text [lindex $m 0]]
    set k [expr {[string first "values(\"" $text $g0] + 8}]
    set v [string range $text $k [expr {$k + 8}]]
    set lowered [string replace $text $k [expr {$k + 8}] [char::fmt [expr {$v * 0.99}]]]
    set char::merge_tol_timing 0.10
    set loose [char::liberty $R]
    set char::merge_tol_timing 0.03
    set caught 0
    foreach {name t want} [list "value lowered 1 %" $lowered "not the maximum" \
                                "state left out" $dropped "in no group" \
                                "states 5 % apart merged" $loose "over the 3.0 % merge tolerance"] {
        set pf [file join $dir plant.lib]
        chk::writefile $pf $t
        set p [char::verify $R $pf]
        if {[lsearch -glob $p "*$want*"] < 0} { lappend bad "planted '$name' not caught: [join $p {; }]" } else { incr caught }
    }
    if {[llength $bad]} {
        puts "LIB merge FAIL: [llength $bad] problems: [join [lrange $bad 0 2] {; }]"
        return 1
    }
    puts "LIB merge PASS: states 1 % apart and equal merged, 5 % apart kept ([dict get $info ntiming] timing, [dict get $info npower] internal_power groups for [llength [dict get $info arcs]] arcs), tables the maximum; $caught of 3 planted faults caught"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mt::main} rc]} { puts stderr "mergetest: $rc"; exit 2 }
    exit $rc
}
