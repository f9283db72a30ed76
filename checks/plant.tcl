# plant.tcl -- planted damage on copies of built cells (Magic batch).
#
#   ANVIL_CELL=fa_1 magic -dnull ... checks/plant.tcl
#
# Writes under build/plant/<cell>/:
#   spacing.gds    the cell with a li1 box 0.10 um beside another li1 shape
#                  of the cell (li.3 needs 0.17) -- both DRC decks must
#                  flag it; its Magic DRC count goes to spacing.drc
#   nocontact.spice  the LVS netlist of the cell with the only poly contact
#                  of one gate (its licon) erased -- LVS must fail
# The originals in build/ are not touched.

# any Tcl error stops the script with exit 1 (checks/magic_guard.tcl)
source [file join [file dirname [file normalize [info script]]] magic_guard.tcl]
if {[magic_guard]} return

set root [file dirname [file dirname [file normalize [info script]]]]
set lib anvil_sc_hd
set cell $::env(ANVIL_CELL)
if {![string match ${lib}__* $cell]} { set cell ${lib}__$cell }
if {![file exists [file join $root build mag $cell.mag]]} {
    error "no built cell '$cell' (build/mag/$cell.mag; make cells builds the cells of cells/release.txt)"
}
set out [file join $root build plant $cell]
file mkdir $out
cd $out
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

proc mag_rects {magfile layer} {
    # the rects of one layer section of a .mag file (internal units)
    set fh [open $magfile]; set text [read $fh]; close $fh
    set out {}
    set on 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set on [expr {$l eq $layer}]; continue }
        if {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { lappend out [list $a $b $c $d] }
    }
    return $out
}

proc clear_of {r rects s {except {}}} {
    # no rect (but except) within s of rect r
    lassign $r x0 y0 x1 y1
    foreach q $rects {
        if {$q eq $except} continue
        lassign $q a0 b0 a1 b1
        if {$a0 < $x1 + $s && $a1 > $x0 - $s && $b0 < $y1 + $s && $b1 > $y0 - $s} { return 0 }
    }
    return 1
}

set mag [file join $root build mag $cell.mag]
# 1. spacing: a 0.17 x 0.34 li1 box 0.10 to the right of a li1 shape, clear
#    of everything else by 0.17 (so li.3 is the only rule it breaks)
# li1 is painted as locali and is part of every contact type that reaches
# it (diffusion and poly contacts, mcons): all of them count
set lis {}
foreach t {locali ndiffc pdiffc polycont viali} { lappend lis {*}[mag_rects $mag $t] }
set fh [open $mag]; regexp {FIXED_BBOX 0 0 (\d+) (\d+)} [read $fh] -> W H; close $fh
set placed 0
foreach r $lis {
    lassign $r x0 y0 x1 y1
    # the polygon the rect belongs to: rects touching it are excluded from
    # the clearance test (they can only add li.3 findings)
    set others {}
    set touching {}
    foreach q $lis {
        lassign $q a0 b0 a1 b1
        if {$a0 <= $x1 && $a1 >= $x0 && $b0 <= $y1 && $b1 >= $y0} { lappend touching $q; continue }
        lappend others $q
    }
    set cands [list \
        [list [expr {$x1 + 20}] $y0 [expr {$x1 + 54}] [expr {$y0 + 68}]] \
        [list [expr {$x0 - 54}] $y0 [expr {$x0 - 20}] [expr {$y0 + 68}]] \
        [list $x0 [expr {$y1 + 20}] [expr {$x0 + 68}] [expr {$y1 + 54}]] \
        [list $x0 [expr {$y0 - 54}] [expr {$x0 + 68}] [expr {$y0 - 20}]]]
    foreach sq $cands {
        lassign $sq s0 t0 s1 t1
        if {$s0 < 17 || $s1 > $W - 17 || $t0 < 51 || $t1 > $H - 51} continue
        if {![clear_of $sq $others 34]} continue
        # and it must not touch the rest of r's own polygon: it would merge
        # into it and break no rule
        if {![clear_of $sq $touching 1]} continue
        load $mag
        box values {*}[lmap v $sq {string cat $v i}]
        paint locali
        set spot [lmap v [lrange $sq 0 1] {expr {$v / 200.0}}]
        set placed 1
        break
    }
    if {$placed} break
}
if {!$placed} { puts stderr "plant: no spot for a spacing fault in $cell"; exit 1 }
cellname rename $cell ${cell}_spacing
drc style drc(full)
drc on
select top cell
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] { incr n [llength $boxes] }
set fh [open spacing.drc w]
puts $fh "$n li1 square placed at $spot um"
foreach {why boxes} [drc listall why] { puts $fh "[llength $boxes] $why" }
close $fh
gds write spacing.gds
cellname delete ${cell}_spacing

# 2. the only contact of a gate: erase the licon of the first poly contact
load $mag
set pcs [mag_rects $mag polycont]
if {![llength $pcs]} { puts stderr "plant: no poly contact found in $cell"; exit 1 }
set r [lindex $pcs 0]
box values {*}[lmap v $r {string cat $v i}]
erase pc
paint poly
set spot [lmap v [lrange $r 0 1] {expr {$v / 200.0}}]
extract path .
extract do local
extract all
ext2spice lvs
ext2spice -o nocontact.spice
set fh [open nocontact.txt w]; puts $fh "poly contact erased at $spot um"; close $fh
quit -noprompt
