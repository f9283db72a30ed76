#!/usr/bin/env tclsh
# pa_gate.tcl -- the pin-access gate one step past its limit (issue D).
#
#   tclsh checks/pa_gate.tcl ?-out DIR?      (default build/gates/pinaccess)
#
# The limit: every pin has at least one access point in every placement
# (checks/pinaccess.tcl).  A fixture cell of one li1 pin under a met1
# obstruction with a hole: the hole is the met1 pad of the router's
# li1-to-met1 via (L1M1_PR of the platform's tech LEF) grown by the met1
# spacing (its SPACINGTABLE's first entry) above, below and east, centred on
# a li1 x track and a met1 y track, and open to the cell's west edge (the
# router takes an access point only where a met1 wire can leave the via: a
# hole closed on four sides has none), so exactly one via fits: one access
# point (inside: the check passes).  The same hole one 5 nm step shorter at
# its bottom, top or east edge leaves none (past: the check fails for that
# pin).  Prints one
# "GATE pinaccess PASS|FAIL: limit ...; past: ...; inside: ..." line.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# the fixture: named constants (um)
set W     1.38   ;# three unithd sites
set H     2.72   ;# one unithd row
set pinx  0.69   ;# li1 x track of the pin (0.23 + 0.46)
set piny  1.19   ;# met1 y track of the hole (0.17 + 3 x 0.34); MX puts it at 1.53, also a track
set pinw  0.17   ;# li1 pin width (li.1)
set piny0 0.40   ;# li1 pin from y ...
set piny1 2.32   ;# ... to y
set obs0  0.38   ;# met1 obstruction band between the rails' spacing
set obs1  2.34
set step  0.005  ;# one manufacturing grid step

set out [file join $chk::root build gates pinaccess]
if {[set i [lsearch -exact $argv -out]] >= 0} { set out [lindex $argv [expr {$i + 1}]] }
file mkdir $out
if {![info exists ::env(FLOW_HOME)]} { puts "GATE pinaccess FAIL: FLOW_HOME is not set"; exit 1 }
set tlef [chk::readfile [file join $::env(FLOW_HOME) platforms sky130hd lef sky130_fd_sc_hd.tlef]]
if {![regexp {VIA L1M1_PR DEFAULT(.*?)END L1M1_PR} $tlef -> via]
    || ![regexp {LAYER met1 ;\s+RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $via -> vx0 vy0 vx1 vy1]} {
    puts "GATE pinaccess FAIL: no L1M1_PR via in the tech LEF"; exit 1
}
if {![regexp {LAYER met1\s.*?SPACINGTABLE\s+PARALLELRUNLENGTH\s+\S+\s+WIDTH\s+0\s+([0-9.]+)\s} $tlef -> sp]} {
    puts "GATE pinaccess FAIL: no met1 spacing table in the tech LEF"; exit 1
}

proc um {v} { return [format %.3f $v] }
proc pg_lef {file hole} {
    # the fixture cell with a met1 obstruction over its core band but the hole
    global W H pinx piny pinw piny0 piny1 obs0 obs1
    lassign $hole hx0 hy0 hx1 hy1
    set l "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\nMACRO pagate\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n"
    append l "  SIZE $W BY $H ;\n  SYMMETRY X Y R90 ;\n  SITE unithd ;\n"
    append l "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n"
    append l "        RECT [um [expr {$pinx - $pinw / 2}]] [um $piny0] [um [expr {$pinx + $pinw / 2}]] [um $piny1] ;\n    END\n  END A\n"
    foreach {p use y0 y1} [list VPWR POWER [expr {$H - 0.24}] [expr {$H + 0.24}] VGND GROUND -0.24 0.24] {
        append l "  PIN $p\n    DIRECTION INOUT ;\n    USE $use ;\n    PORT\n      LAYER met1 ;\n        RECT 0.000 [um $y0] [um $W] [um $y1] ;\n    END\n  END $p\n"
    }
    append l "  OBS\n    LAYER met1 ;\n"
    foreach r [list [list 0 $obs0 $W $hy0] [list 0 $hy1 $W $obs1] [list $hx1 $hy0 $W $hy1]] {
        append l "      RECT [join [lmap v $r {um $v}] { }] ;\n"
    }
    append l "  END\nEND pagate\nEND LIBRARY\n"
    chk::writefile $file $l
}

# the hole where exactly one via fits
set hole [list 0 [expr {$piny + $vy0 - $sp}] [expr {$pinx + $vx1 + $sp}] [expr {$piny + $vy1 + $sp}]]
set pa [file join $chk::root checks pinaccess.tcl]
set ok 1
pg_lef [file join $out one.lef] $hole
catch {exec tclsh $pa -lef [file join $out one.lef] 2>@1} r
set in [lindex [lsearch -all -inline -regexp [split $r \n] {^PINACCESS }] end]
# exactly one: the router's count is one access point per unique instance
if {[regexp {PASS: .*; (\d+) access points \(\d+ planar, \d+ via\) for 1 pins in (\d+) unique instances} $in -> nap nu] && $nap == $nu} {
    set inside "hole [join [lmap v $hole {um $v}] { }] (L1M1_PR met1 pad + $sp um below, above and east, open west): $nap access points in $nu unique instances (R0, MX), one each: passes"
} else {
    set ok 0
    set inside "hole [join [lmap v $hole {um $v}] { }]: NOT exactly one access point passing: $in"
}
set past {}
foreach {side k d} [list bottom 1 1 east 2 -1 top 3 -1] {
    set h [lreplace $hole $k $k [expr {[lindex $hole $k] + $d * $step}]]
    set f [file join $out none_$side.lef]
    pg_lef $f $h
    catch {exec tclsh $pa -lef $f 2>@1} r
    set l [lindex [lsearch -all -inline -regexp [split $r \n] {^PINACCESS }] end]
    if {[regexp {FAIL: no access point for A } $l]} {
        lappend past "$side edge 5 nm in: fails"
    } else {
        set ok 0
        lappend past "$side edge 5 nm in: NOT caught ($l)"
    }
}
puts "GATE pinaccess [expr {$ok ? "PASS" : "FAIL"}]: limit every pin has at least one access point in every placement (checks/pinaccess.tcl); past: the hole one 5 nm step smaller at each closed edge in turn leaves no via landing: [join $past {, }]; inside: $inside"
exit [expr {!$ok}]
