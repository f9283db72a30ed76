#!/usr/bin/env tclsh
# libcheck.tcl -- the committed Liberty of a cell, all corners, without
# simulating.
#
#   tclsh char/libcheck.tcl CELL ?-corners "tt ss ff"? ?-lib FILE?
#
# (-lib: check FILE instead of the committed file of the one corner given.)
#
# For every corner: cells/<family>/anvil_sc_hd__<cell>__<corner>.lib exists
# and parses; it was made from the netlist the cell builds to now (the
# sha256 in its header equals build/pex/<cell>.spice's); its arcs are
# exactly the sensitizing arcs of the Verilog model (input, output,
# side-input state, timing_sense) with cell_rise/cell_fall/rise_transition/
# fall_transition and rise/fall_power tables on the kit's index grid of the
# corner (char::kit_indices); every state of every arc in exactly one timing
# and one internal_power group (groups of merged states have an OR `when');
# the file under 500 KB; the function strings agree with the model in
# every input state; every input has rise/fall capacitance, every input
# state a leakage value; a datasheet page exists.
# Prints "LIB <cell> PASS|FAIL: ..."; exit 1 on a failure.

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here libread.tcl]

namespace eval lc {
    # a committed Liberty view stays small (issue 4: char/char.tcl merges
    # the side-input states whose tables agree)
    variable maxbytes 500000
}

proc lc::main {cell args} {
    set corners {tt ss ff}
    set libfile {}
    foreach {k v} $args {
        switch -- $k { -corners { set corners $v } -lib { set libfile $v } default { error "unknown option $k" } }
    }
    if {$libfile ne {} && [llength $corners] != 1} { error "-lib FILE needs -corners with one corner" }
    set cell [chk::full $cell]
    set short [chk::short $cell]
    set fam [chk::family $cell]
    lassign [chk::verilog_ports $cell] ins outs
    set table [chk::truth_table $cell]
    set arcs [char::arcs $ins $outs $table]
    set pex [file join $chk::root build pex $cell.spice]
    if {![file exists $pex]} { error "no built netlist $pex (make cells)" }
    set dig [char::digest $pex]
    set kref [char::kit_ref $cell]
    set bad {}
    set groups {}
    set n 0
    foreach c $corners {
        set name [dict get [chk::corner $c] name]
        set f [expr {$libfile ne {} ? $libfile : [file join $chk::root cells $fam ${cell}__$name.lib]}]
        if {![file exists $f]} { lappend bad "$c: no Liberty [file tail $f] (make lib CORNER=$c)"; continue }
        set text [chk::readfile $f]
        if {![regexp {netlist sha256 ([0-9a-f]+)} $text -> d]} { lappend bad "$c: no netlist digest in the header"; continue }
        if {$d ne $dig} { lappend bad "$c: made from another netlist (sha256 $d, built $dig): make lib CORNER=$c"; continue }
        if {[catch {lib::cell $f $cell} info]} { lappend bad "$c: does not parse: $info"; continue }
        lassign [char::kit_indices $kref $c] slews kitloads
        set loads [char::out_loads $outs $kitloads]
        # arcs
        set want [lsort [lmap a $arcs {lassign $a i o s sense; list $i $o [char::when $ins $i $s] $sense}]]
        set have [lsort [lmap a [dict get $info arcs] {list [dict get $a related] [dict get $a pin] [dict get $a when] [dict get $a sense]}]]
        if {$want ne $have} {
            lappend bad "$c: arcs differ from the model's sensitizing arcs ([llength $have] in the file, [llength $want] wanted)"
            continue
        }
        foreach a [dict get $info arcs] {
            set o [dict get $a pin]
            foreach k {cell_rise cell_fall rise_transition fall_transition} {
                if {![dict exists $a tables $k]} { lappend bad "$c: [dict get $a related]->$o: no $k"; continue }
                lassign [dict get $a tables $k] i1 i2 vals
                if {![lc::same $i1 $slews] || ![lc::same $i2 [dict get $loads $o]]} { lappend bad "$c: [dict get $a related]->$o $k: not on the kit grid of $kref" }
                if {[llength $vals] != [llength $slews] || [llength [lindex $vals 0]] != [llength $i2]} { lappend bad "$c: [dict get $a related]->$o $k: table size" }
                foreach row $vals { foreach v $row { if {$k ne "" && $v <= 0} { lappend bad "$c: [dict get $a related]->$o $k: value $v <= 0" } } }
            }
        }
        # internal power: every state of every arc in exactly one group
        set wantp [lsort [lmap a $arcs {lassign $a i o s; list $i $o [char::when $ins $i $s]}]]
        set havep [lsort [lmap p [dict get $info power] {list [dict get $p related] [dict get $p pin] [dict get $p when]}]]
        if {$wantp ne $havep} { lappend bad "$c: internal_power states differ from the model's sensitizing arcs ([llength $havep] in the file, [llength $wantp] wanted)" }
        if {[file size $f] >= $lc::maxbytes} { lappend bad "$c: [file tail $f] is [file size $f] bytes, not under $lc::maxbytes" }
        lappend groups "$c [dict get $info ntiming]/[dict get $info npower]"
        # functions
        for {set v 0} {$v < (1 << [llength $ins])} {incr v} {
            set bits [chk::bits $v [llength $ins]]
            set vals {}
            set k 0
            foreach i $ins { dict set vals $i [string index $bits $k]; incr k }
            set k 0
            foreach o $outs {
                set fn [dict get $info pins $o function]
                if {[lib::eval $fn $vals] != [string index [dict get $table $bits] $k]} {
                    lappend bad "$c: function of $o '$fn' disagrees with the model at $bits"
                }
                incr k
            }
        }
        foreach i $ins {
            foreach k {rise_capacitance fall_capacitance capacitance} {
                set v [dict get $info pins $i $k]
                if {$v eq "" || $v <= 0} { lappend bad "$c: pin $i has no $k" }
            }
        }
        if {[llength [dict get $info leakage]] != (1 << [llength $ins])} { lappend bad "$c: [llength [dict get $info leakage]] leakage states" }
        incr n
    }
    set ds [file join $chk::root cells $fam $cell.md]
    if {![file exists $ds]} { lappend bad "no datasheet cells/$fam/$cell.md (make datasheets)" }
    if {[llength $bad]} {
        puts "LIB $short FAIL: [llength $bad] problems: [join [lrange $bad 0 2] {; }]"
        return 1
    }
    puts "LIB $short PASS: $n corners, [llength $arcs] arcs each on the kit grid of $kref (timing/internal_power groups [join $groups {, }]), every state in one group, functions as the model, made from the built netlist ($dig)"
    return 0
}

proc lc::same {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {abs($x - $y) > 1e-7} { return 0 } }
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} { puts stderr "usage: tclsh char/libcheck.tcl CELL ?-corners LIST? ?-lib FILE?"; exit 2 }
    if {[catch {lc::main {*}$argv} rc]} { puts stderr "libcheck: $rc"; exit 2 }
    exit $rc
}
