#!/usr/bin/env tclsh
# spot.tcl -- one arc of a cell re-simulated against its Liberty table.
#
#   tclsh char/spot.tcl CELL ?-corner tt? ?-lib FILE? ?-seed N? ?-print-dir 1?
#                            ?-arc "IN OUT WHEN"? ?-halve KIND?
#
# Picks one timing arc of the cell's committed Liberty (random, or -arc) and
# a point inside the kit grid (random slew and load between the second and
# the sixth index, so the table value is interpolated), simulates that
# point with the characterizer's own bench (char/char.tcl: same netlist,
# same session code), and compares cell_rise, cell_fall, rise_transition
# and fall_transition with the bilinear interpolation of the tables: every
# one within 10 % passes.  The seed is fixed per cell and corner (spot::seed)
# and printed; -seed picks another.  -print-dir 1 prints the run folder only,
# -print-seed 1 the seed and the point it picks, without simulating.
# -halve KIND writes a copy of the Liberty with that table of the chosen
# arc halved (build/char/plant/) and compares against the copy: the check
# must then fail (the planted damage of the test suite).
# Prints "LIB <cell> <corner> spot PASS|FAIL: ..." and exits 1 on a failure.

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here libread.tcl]

namespace eval spot {}

proc spot::seed {cell corner} {
    # the default seed of a cell and corner: a fixed function of the names
    set h 1
    foreach ch [split "$cell/$corner" {}] { set h [expr {($h * 31 + [scan $ch %c]) % 2147483647}] }
    return $h
}

proc spot::main {cell args} {
    set o [dict create corner tt lib {} seed {} arc {} halve {} print-dir 0 print-seed 0]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $o $k]} { error "unknown option -$k" }
        dict set o $k $v
    }
    set cell [chk::full $cell]
    set corner [dict get $o corner]
    set c [chk::corner $corner]
    set libfile [dict get $o lib]
    if {$libfile eq {}} { set libfile [file join $chk::root cells [chk::family $cell] ${cell}__[dict get $c name].lib] }
    if {![file exists $libfile]} { error "no Liberty $libfile for $cell" }
    # one run folder per job: the planted copy's run (-halve) has its own
    set dir [file join $chk::root build char spot [chk::short $cell]_$corner[expr {[dict get $o halve] ne {} ? "_plant" : ""}]]
    if {[dict get $o print-dir]} { puts $dir; return 0 }
    # the seed stays put: by default one fixed per cell and corner (printed;
    # -seed repeats or changes it), so every run checks the same point
    set seed [dict get $o seed]
    if {$seed eq {}} { set seed [spot::seed [chk::short $cell] $corner] }
    expr {srand($seed)}
    set info [lib::cell $libfile $cell]
    set arcs [dict get $info arcs]
    if {![llength $arcs]} {
        puts "N/A: [chk::short $cell] has no timing arcs (no outputs): no arc to re-simulate at $corner"
        return 0
    }
    if {[dict get $o arc] ne {}} {
        lassign [dict get $o arc] ain aout awhen
        set arc {}
        foreach a $arcs {
            if {[dict get $a related] eq $ain && [dict get $a pin] eq $aout && [dict get $a when] eq $awhen} { set arc $a }
        }
        if {$arc eq {}} { error "$cell: no arc $ain -> $aout when '$awhen' in $libfile" }
    } else {
        set arc [lindex $arcs [expr {int(rand() * [llength $arcs])}]]
    }
    set in [dict get $arc related]; set out [dict get $arc pin]; set when [dict get $arc when]
    set sense [dict get $arc sense]
    # a point strictly inside the grid, log-uniform between index 1 and 5
    lassign [dict get $arc tables cell_rise] i1 i2
    set sl [expr {exp(log([lindex $i1 1]) + rand() * (log([lindex $i1 5]) - log([lindex $i1 1])))}]
    set u [expr {rand()}]
    set ld [expr {exp(log([lindex $i2 1]) + $u * (log([lindex $i2 5]) - log([lindex $i2 1])))}]
    if {[dict get $o print-seed]} {
        # the point this run would check, without simulating it
        puts [format "SPOT %s %s seed %d: %s -> %s when '%s' at %.4f ns, %.5f pF" [chk::short $cell] $corner $seed $in $out $when $sl $ld]
        return 0
    }
    if {[dict get $o halve] ne {}} {
        set kind [dict get $o halve]
        set libfile [spot::halve $libfile $cell $in $out $when $kind]
        set info [lib::cell $libfile $cell]
        foreach a [dict get $info arcs] {
            if {[dict get $a related] eq $in && [dict get $a pin] eq $out && [dict get $a when] eq $when} { set arc $a }
        }
    }
    # the run: the arc's group (input, side state), one slew, every output
    # loaded at the same position of its own load index as the chosen load
    set S [char::setup $cell $corner [dict create subckt {} netlist {} kitref {} dir $dir]]
    dict with S {}
    set state 0
    set n [llength $ins]
    foreach lit [split $when &] {
        if {$lit eq ""} continue
        if {[string index $lit 0] ne "!"} { set state [expr {$state | (1 << ($n - 1 - [lsearch $ins $lit]))}] }
    }
    set g {}
    foreach gg $groups { if {[lindex $gg 0] eq $in && [lindex $gg 1] == $state} { set g $gg } }
    if {$g eq {}} { error "$cell: arc $in -> $out when '$when' is not a sensitizing arc of the Verilog model" }
    set lp {}
    foreach op $outs {
        set idx [dict get $loads $op]
        dict set lp $op [list [expr {exp(log([lindex $idx 1]) + $u * (log([lindex $idx 5]) - log([lindex $idx 1])))}]]
    }
    set ::char::leakage 0
    lassign [char::simulate $cell $corner $pex $subckt $pins $ins $outs [list $g] [list $sl] $lp 1 $dir] P - - wall
    set lmap {}
    foreach op $outs { dict set lmap $op [lindex [dict get $lp $op] 0] }
    set pt [dict get [char::point $cell $corner [dict get $P {0 0 0}] [lindex $g 2] $in $state $sl $lmap [dict get $c vdd]] $out]
    lassign $pt d1 d2 s1 s2
    if {$sense ne "positive_unate"} { lassign [list $d2 $d1 $s2 $s1] d1 d2 s1 s2 }
    set ldo [dict get $lmap $out]
    set worst 0
    set txt {}
    foreach {kind sim} [list cell_rise $d1 cell_fall $d2 rise_transition $s1 fall_transition $s2] {
        set tab [lib::interp [dict get $arc tables $kind] $sl $ldo]
        set e [expr {abs($sim * 1e9 - $tab) / $tab}]
        set worst [expr {max($worst, $e)}]
        lappend txt [format "%s %.4f/%.4f" $kind [expr {$sim * 1e9}] $tab]
    }
    set ok [expr {$worst <= 0.10}]
    puts [format "LIB %s %s spot %s: %s -> %s when '%s' at %.4f ns, %.5f pF (seed %d): sim/table %s; worst %.1f %%%s" \
        [chk::short $cell] $corner [expr {$ok ? "PASS" : "FAIL"}] $in $out $when $sl $ldo $seed [join $txt {, }] [expr {100 * $worst}] \
        [expr {[dict get $o halve] ne {} ? " (against [file tail $libfile], [dict get $o halve] halved)" : ""}]]
    return [expr {!$ok}]
}

proc spot::halve {libfile cell in out when kind} {
    # a copy of the Liberty with one table of one arc halved
    set t [chk::readfile $libfile]
    set i [string first "    cell (\"$cell\")" $t]
    set p [string first "        pin (\"$out\")" $t $i]
    if {$p < 0} { error "no pin $out of $cell in $libfile" }
    # the timing group of the arc: related_pin and when inside one group
    set pos $p
    while {1} {
        set g [string first "            timing () \{" $t $pos]
        if {$g < 0} { error "no timing group $in -> $out when '$when' in $libfile" }
        set e [string first "\n            \}\n" $t $g]
        set grp [string range $t $g $e]
        # (a merged group's when is an OR of states: the arc's state is one of them)
        set gw {}
        regexp {\n\s*when : "([^"]*)";} $grp -> gw
        if {[string match "*related_pin : \"$in\";*" $grp] && ($when eq "" || $when in [lib::terms $gw])} break
        set pos $e
    }
    set k [string first "$kind (" $grp]
    if {$k < 0} { error "no $kind in the timing group" }
    set vs [string first "values(" $grp $k]
    set ve [string first ");" $grp $vs]
    set vals [string range $grp $vs $ve]
    set new [regsub -all {[0-9]+\.[0-9]+} $vals {[format %.7f [expr {\0 / 2.0}]]}]
    set new [subst -nobackslashes -novariables $new]
    set grp2 [string replace $grp $vs $ve $new]
    set t2 [string replace $t $g $e $grp2]
    set dst [file join $chk::root build char plant [file tail $libfile]]
    chk::writefile $dst $t2
    return $dst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} { puts stderr "usage: tclsh char/spot.tcl CELL ?-corner C? ?-lib FILE? ?-seed N? ?-arc {IN OUT WHEN}? ?-halve KIND?"; exit 2 }
    if {[catch {spot::main {*}$argv} rc]} { puts stderr "spot: $rc"; exit 2 }
    exit $rc
}
