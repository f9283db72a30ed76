#!/usr/bin/env tclsh
# plantlef.tcl -- a damaged copy of a LEF for the test suite: every RECT of
# one pin moved by (dx, dy) um.
#
#   tclsh char/plantlef.tcl SRC.lef PIN DX DY DST.lef

source [file join [file dirname [file dirname [file normalize [info script]]]] checks lib.tcl]

lassign $argv src pin dx dy dst
if {$dst eq {}} { puts stderr "usage: tclsh char/plantlef.tcl SRC.lef PIN DX DY DST.lef"; exit 2 }
set out {}
set inside 0
set moved 0
foreach line [split [chk::readfile $src] \n] {
    if {[regexp "^\\s*PIN $pin\$" $line]} { set inside 1 }
    if {[regexp "^\\s*END $pin\$" $line]} { set inside 0 }
    if {$inside && [regexp {^(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> pre x1 y1 x2 y2 post]} {
        set line [format "%s%.3f %.3f %.3f %.3f%s" $pre [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] $post]
        incr moved
    }
    lappend out $line
}
if {!$moved} { puts stderr "plantlef: no RECT of pin $pin in $src"; exit 1 }
chk::writefile $dst [join $out \n]
puts "PLANT $pin: $moved rectangles moved by ($dx, $dy) um -> $dst"
