#!/usr/bin/env tclsh
# drc_gates.tcl -- the DRC gates one 5 nm step past their rule and exactly at
# it (issue D), through both decks.
#
#   tclsh checks/drc_gates.tcl ?-out DIR?      (default build/gates/drc)
#
# 1. checks/drc_gates.py (KLayout) draws the structures (gates.gds) and their
#    manifest: rule, case (past|at), box, Magic tag, KLayout category, deck.
# 2. Magic drc(full) (checks/drc_gates_magic.tcl), the kit's sky130A_mr.drc
#    (feol beol offgrid) and checks/vt.drc run on it.
# 3. Each structure is judged per deck that checks the rule: "past" must be
#    flagged with the rule inside its box, "at" must not.  A deck that has no
#    such rule is named in the line ("Magic: no rule").
# Prints "GATE drc/<rule> PASS|FAIL: ..." per rule and exits 0 when all pass.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval dg {
    variable root $chk::root
}

proc dg::lyrdb_hits {file} {
    # {category x y} per item: the centre of the item's first value
    set out {}
    set t [chk::readfile $file]
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $t] {
        if {![regexp {<category>'([^<']*)'</category>} $item -> cat]} continue
        if {![regexp {<value>[^:]*: ([^<]*)</value>} $item -> v]} continue
        set xs {}; set ys {}
        foreach {- x y} [regexp -all -inline {(-?[0-9.]+),(-?[0-9.]+)} $v] { lappend xs $x; lappend ys $y }
        if {![llength $xs]} continue
        lappend out [list $cat [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] \
            [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]]
    }
    return $out
}

proc dg::inside {x y box} {
    lassign $box x0 y0 x1 y1
    return [expr {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1}]
}

proc dg::main {argv} {
    variable root
    set out [file join $root build gates drc]
    foreach {k v} $argv {
        switch -- $k {
            -out { set out [file normalize $v] }
            default { error "usage: tclsh checks/drc_gates.tcl ?-out DIR?" }
        }
    }
    file mkdir $out
    foreach f {gates.gds manifest.txt kit.lyrdb vt.lyrdb magic.txt} { file delete [file join $out $f] }
    exec klayout -b -r [file join $root checks drc_gates.py] -rd out=$out 2>@1
    set gds [file join $out gates.gds]
    set deck [file join $chk::pdk libs.tech klayout drc sky130A_mr.drc]
    exec klayout -b -r $deck -rd input=$gds -rd top_cell=anvil_drc_gates -rd report=[file join $out kit.lyrdb] \
        -rd feol=1 -rd beol=1 -rd offgrid=1 > [file join $out kit.log] 2>@1
    exec klayout -b -r [file join $root checks vt.drc] -rd input=$gds -rd top_cell=anvil_drc_gates \
        -rd report=[file join $out vt.lyrdb] > [file join $out vt.log] 2>@1
    set env [list env ANVIL_GATES=$out]
    exec {*}$env magic -dnull -noconsole -rcfile [file join $chk::pdk libs.tech magic sky130A.magicrc] \
        [file join $root checks drc_gates_magic.tcl] < /dev/null > [file join $out magic.txt] 2>@1
    set magic {}
    foreach l [split [chk::readfile [file join $out magic.txt]] \n] {
        if {[regexp {^MAGIC (\S+) (\S+) ?(.*)$} $l -> r c tags]} { dict set magic $r,$c $tags }
    }
    set hits(kit) [dg::lyrdb_hits [file join $out kit.lyrdb]]
    set hits(vt) [dg::lyrdb_hits [file join $out vt.lyrdb]]
    # per rule: {case {box mtag kcat deck kind value}}
    set rules {}
    foreach l [split [string trim [chk::readfile [file join $out manifest.txt]]] \n] {
        lassign $l rule case x0 y0 x1 y1 mtag kcat deck kind v
        dict set rules $rule $case [list [list $x0 $y0 $x1 $y1] $mtag $kcat $deck $kind $v]
    }
    set bad 0
    dict for {rule cases} $rules {
        set ok 1
        lassign [dict get $cases past] - mtag kcat deck kind v
        set dname [expr {$deck eq "kit" ? "sky130A_mr.drc" : "vt.drc"}]
        foreach case {past at} {
            lassign [dict get $cases $case] box
            set say {}
            if {$mtag ne "-"} {
                if {![dict exists $magic $rule,$case]} {
                    set ok 0; lappend say "Magic: no result"
                } else {
                    set got [expr {$mtag in [dict get $magic $rule,$case]}]
                    if {$got != ($case eq "past")} { set ok 0 }
                    lappend say "Magic [expr {$got ? "flags $mtag" : "no $mtag"}]"
                }
            }
            set n 0
            foreach h $hits($deck) {
                lassign $h cat x y
                if {$cat eq $kcat && [dg::inside $x $y $box]} { incr n }
            }
            if {($n > 0) != ($case eq "past")} { set ok 0 }
            lappend say "$dname [expr {$n ? "flags $kcat" : "no $kcat"}]"
            set res($case) [join $say ", "]
        }
        set unit [expr {$kind eq "area" ? "um2" : "um"}]
        if {$kind eq "overlap"} {
            set lim "LVTN never over HVTP"
            set past "LVTN over HVTP by 0.005 um: $res(past)"
            set at "0.38 um apart: $res(at)"
        } else {
            set lim "$kind >= $v $unit"
            set step [expr {$kind eq "area" ? ($rule eq "li.6" ? 0.00085 : 0.0007) : 0.005}]
            set past "[format %g [expr {$v - $step}]] $unit (one 5 nm step): $res(past)"
            set atv [expr {$rule eq "m1.6" ? 0.0833 : $v}]
            set at "[format %g $atv] $unit: $res(at)"
        }
        if {$mtag eq "-"} {
            append lim [expr {[string match npc* $rule] ? " (Magic: no npc rule, its cifinput ignores NPC)" : " (Magic: gate to gate only)"}]
        }
        puts "GATE drc/$rule [expr {$ok ? "PASS" : "FAIL"}]: limit $lim; past: $past; inside: $at"
        if {!$ok} { incr bad }
    }
    return $bad
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dg::main $argv} bad]} { puts "GATE drc FAIL: $bad"; exit 2 }
    exit [expr {$bad ? 1 : 0}]
}
