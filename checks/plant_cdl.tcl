#!/usr/bin/env tclsh
# plant_cdl.tcl -- changed copies of a cell's hand-written CDL for the LVS
# gates (tests/parts/gates.tcl):
#
#   tclsh checks/plant_cdl.tcl width SRC DST DEVICE W   DEVICE's w= set to W (um)
#   tclsh checks/plant_cdl.tcl swap SRC DST DEV1 DEV2   the gate nets of two
#                                                       devices exchanged
# Prints "PLANT <mode>: <what> -> DST"; exits 1 when a device is not found.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc die {m} { puts stderr "plant_cdl: $m"; exit 1 }
lassign $argv mode src dst a b
if {[llength $argv] != 5 || $mode ni {width swap}} {
    puts stderr "usage: tclsh checks/plant_cdl.tcl width SRC DST DEVICE W | swap SRC DST DEV1 DEV2"; exit 2
}
set lines [split [chk::readfile $src] \n]
proc find {name} {
    set i [lsearch -regexp $::lines "^$name\\s"]
    if {$i < 0} { die "no device $name in $::src" }
    return $i
}
switch $mode {
    width {
        set i [find $a]
        set l [lindex $lines $i]
        if {![regexp {w=([0-9.]+)} $l -> w0]} { die "$a has no w=" }
        lset lines $i [regsub {w=[0-9.]+} $l "w=$b"]
        set what "$a w=$w0 -> w=$b ([format %.2f [expr {100.0 * abs($b - $w0) / $w0}]] % off)"
    }
    swap {
        set i [find $a]; set j [find $b]
        # X<name> drain gate source bulk model ...: the gate is field 2
        set la [lindex $lines $i]; set lb [lindex $lines $j]
        set ga [lindex $la 2]; set gb [lindex $lb 2]
        if {$ga eq $gb} { die "$a and $b have the same gate net $ga" }
        lset lines $i [join [lreplace $la 2 2 $gb]]
        lset lines $j [join [lreplace $lb 2 2 $ga]]
        set what "gates of $a ($ga) and $b ($gb) exchanged"
    }
}
chk::writefile $dst [join $lines \n]
puts "PLANT $mode: $what -> $dst"
