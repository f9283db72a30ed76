#!/usr/bin/env tclsh
# plantlef.tcl -- damaged (and just-inside) copies of a cell's LEF for the
# test suite (checks/lefview.py must fail on the damaged ones and pass on
# the others; tests/parts/lefview.tcl).
#
#   tclsh char/plantlef.tcl MODE SRC.lef DST.lef ARGS...
#
#   drop-cut SECT          the first mcon RECT of SECT (a PIN name or OBS)
#                          removed
#   cut-to-obs PIN         the first mcon RECT of PIN's PORT moved into OBS
#                          (the cut still listed: must pass)
#   grow SECT LAYER NM     one RECT of SECT on LAYER grown by NM nm on one
#                          side, where the grown strip overlaps no RECT of
#                          that layer anywhere in the LEF
#   move SECT LAYER NM     that same RECT moved by NM nm toward that side
#                          (the pin off its shape)
#   drop SECT LAYER        that same RECT removed
#   split SECT LAYER       that same RECT written as two RECTs covering
#                          exactly its area (grown 0 nm: must pass)
#   onto PIN LAYER         the first RECT of PIN on LAYER replaced by the
#                          first RECT on LAYER of the next other PIN
#   drop-pin PIN           the whole PIN removed
#
# "That same RECT" is the first one of SECT on LAYER, in file order, that
# overlaps no other RECT of the layer in the LEF and has a free side (tried
# right, top, left, bottom).  Every mode errors (exit 1) when it cannot find
# what it should damage; usage errors exit 2.  Prints one line
# "PLANT <mode>: <what was done, coordinates in um> -> DST".  Arithmetic in
# integer nm; DST is written through a temporary file.

source [file join [file dirname [file dirname [file normalize [info script]]]] checks lib.tcl]

proc usage {} {
    puts stderr "usage: tclsh char/plantlef.tcl MODE SRC.lef DST.lef ARGS...
  modes: drop-cut SECT | cut-to-obs PIN | grow SECT LAYER NM | move SECT LAYER NM | drop SECT LAYER |
         split SECT LAYER | onto PIN LAYER | drop-pin PIN"
    exit 2
}
proc die {msg} { puts stderr "plantlef: $msg"; exit 1 }

lassign $argv mode src dst
set margs [lrange $argv 3 end]
set nargs {drop-cut 1 cut-to-obs 1 grow 3 move 3 drop 2 split 2 onto 2 drop-pin 1}
if {$dst eq {} || ![dict exists $nargs $mode]} { usage }
if {[llength $margs] != [dict get $nargs $mode]} { usage }
if {![file isfile $src]} { puts stderr "plantlef: no LEF file $src"; exit 2 }

proc nm {v} {
    if {![string is double -strict $v]} { die "not a number in $::src: $v" }
    return [expr {round($v * 1000.0)}]
}
proc um {v} { return [format %.3f [expr {$v / 1000.0}]] }
proc ums {r} { return [join [lmap v $r {um $v}] " "] }
proc rectline {ind r} { return "${ind}RECT [ums $r] ;" }

# --- read: every RECT with its section (PIN name or OBS) and layer ----------

set lines [split [chk::readfile $src] \n]
set rects {}   ;# {line sect layer {x1 y1 x2 y2} indent}
set pinspan {} ;# pin -> {first last} line numbers
set obsend {}
set sect {}
set layer {}
set k 0
foreach line $lines {
    set w [regexp -all -inline {\S+} [string map {; " ; "} $line]]
    set kw [lindex $w 0]
    if {$kw eq "PIN" && [llength $w] >= 2} {
        set sect [lindex $w 1]; set layer {}
        dict set pinspan $sect [list $k $k]
    } elseif {$kw eq "OBS"} {
        set sect OBS; set layer {}
    } elseif {$kw eq "END" && $sect ne {} && [lindex $w 1] eq $sect} {
        dict set pinspan $sect [list [lindex [dict get $pinspan $sect] 0] $k]
        set sect {}
    } elseif {$kw eq "END" && $sect eq "OBS" && [llength $w] == 1} {
        set obsend $k
        set sect {}
    } elseif {$kw eq "LAYER" && $sect ne {}} {
        set layer [lindex $w 1]
    } elseif {$kw eq "RECT" && $sect ne {}} {
        if {[llength $w] < 6} { die "$src:[expr {$k + 1}]: cannot read RECT" }
        regexp {^(\s*)} $line -> ind
        lassign [lmap v [lrange $w 1 4] {nm $v}] x1 y1 x2 y2
        lappend rects [list $k $sect $layer [list $x1 $y1 $x2 $y2] $ind]
    }
    incr k
}

proc overlaps {a b} {
    lassign $a a1 b1 a2 b2
    lassign $b c1 d1 c2 d2
    return [expr {min($a2, $c2) > max($a1, $c1) && min($b2, $d2) > max($b1, $d1)}]
}

proc of {sect layer} {
    # the RECTs of a section on a layer, file order
    set out {}
    foreach r $::rects { if {[lindex $r 1] eq $sect && [lindex $r 2] eq $layer} { lappend out $r } }
    if {![llength $out]} { die "no RECT on layer $layer in [expr {$sect eq "OBS" ? "OBS" : "PIN $sect"}] of $::src" }
    return $out
}

proc strips {r d} {
    # the strips d nm wide just outside each side: right, top, left, bottom
    lassign $r x1 y1 x2 y2
    return [list right [list $x2 $y1 [expr {$x2 + $d}] $y2] top [list $x1 $y2 $x2 [expr {$y2 + $d}]] \
        left [list [expr {$x1 - $d}] $y1 $x1 $y2] bottom [list $x1 [expr {$y1 - $d}] $x2 $y1]]
}

proc pick {sect layer d} {
    # {rect side strip}: the first RECT of sect on layer that overlaps no
    # other RECT of the layer and has a side whose d nm strip is free
    set all [lmap r $::rects {expr {[lindex $r 2] eq $layer ? $r : [continue]}}]
    foreach r [of $sect $layer] {
        set box [lindex $r 3]
        set alone 1
        foreach o $all {
            if {[lindex $o 0] != [lindex $r 0] && [overlaps $box [lindex $o 3]]} { set alone 0; break }
        }
        if {!$alone} continue
        foreach {side s} [strips $box $d] {
            set free 1
            foreach o $all { if {[overlaps $s [lindex $o 3]]} { set free 0; break } }
            if {$free} { return [list $r $side $s] }
        }
    }
    die "no RECT of [expr {$sect eq "OBS" ? "OBS" : "PIN $sect"}] on $layer in $::src stands alone with a free side"
}

proc name {sect} { return [expr {$sect eq "OBS" ? "OBS" : "PIN $sect"}] }

# --- the damage --------------------------------------------------------------------

set drop {}      ;# line numbers to leave out
set repl {}      ;# line number -> replacement lines
set addobs {}    ;# lines to add before the END of OBS
switch -- $mode {
    drop-cut {
        set r [lindex [of [lindex $margs 0] mcon] 0]
        lappend drop [lindex $r 0]
        set what "mcon RECT [ums [lindex $r 3]] of [name [lindex $r 1]] removed"
    }
    cut-to-obs {
        set pin [lindex $margs 0]
        if {$pin eq "OBS"} { die "cut-to-obs takes a PIN, not OBS" }
        if {$obsend eq {}} { die "no OBS in $src to move a cut into" }
        set r [lindex [of $pin mcon] 0]
        lappend drop [lindex $r 0]
        set addobs [list "      LAYER mcon ;" [rectline "        " [lindex $r 3]]]
        set what "mcon RECT [ums [lindex $r 3]] moved from PIN $pin into OBS"
    }
    grow {
        lassign $margs sect layer d
        if {![string is integer -strict $d] || $d < 0} { die "grow: NM must be a whole number of nm >= 0, not $d" }
        lassign [pick $sect $layer $d] r side s
        lassign [lindex $r 3] x1 y1 x2 y2
        switch $side {
            right { set x2 [expr {$x2 + $d}] }
            top { set y2 [expr {$y2 + $d}] }
            left { set x1 [expr {$x1 - $d}] }
            bottom { set y1 [expr {$y1 - $d}] }
        }
        dict set repl [lindex $r 0] [list [rectline [lindex $r 4] [list $x1 $y1 $x2 $y2]]]
        set what "$layer RECT [ums [lindex $r 3]] of [name $sect] grown $d nm $side to [ums [list $x1 $y1 $x2 $y2]], strip [ums $s]"
    }
    move {
        lassign $margs sect layer d
        if {![string is integer -strict $d] || $d <= 0} { die "move: NM must be a whole number of nm > 0, not $d" }
        lassign [pick $sect $layer $d] r side s
        lassign [lindex $r 3] x1 y1 x2 y2
        switch $side {
            right { incr x1 $d; incr x2 $d }
            top { incr y1 $d; incr y2 $d }
            left { incr x1 -$d; incr x2 -$d }
            bottom { incr y1 -$d; incr y2 -$d }
        }
        dict set repl [lindex $r 0] [list [rectline [lindex $r 4] [list $x1 $y1 $x2 $y2]]]
        set what "$layer RECT [ums [lindex $r 3]] of [name $sect] moved $d nm $side to [ums [list $x1 $y1 $x2 $y2]]"
    }
    drop {
        lassign $margs sect layer
        lassign [pick $sect $layer 5] r
        lappend drop [lindex $r 0]
        set what "$layer RECT [ums [lindex $r 3]] of [name $sect] removed"
    }
    split {
        lassign $margs sect layer
        lassign [pick $sect $layer 5] r
        lassign [lindex $r 3] x1 y1 x2 y2
        # cut across the longer side, on the 5 nm grid
        if {$x2 - $x1 >= $y2 - $y1} {
            set m [expr {$x1 + (($x2 - $x1) / 10) * 5}]
            set parts [list [list $x1 $y1 $m $y2] [list $m $y1 $x2 $y2]]
        } else {
            set m [expr {$y1 + (($y2 - $y1) / 10) * 5}]
            set parts [list [list $x1 $y1 $x2 $m] [list $x1 $m $x2 $y2]]
        }
        foreach p $parts { lassign $p a b c e; if {$c <= $a || $e <= $b} { die "RECT [ums [lindex $r 3]] is too small to split" } }
        dict set repl [lindex $r 0] [lmap p $parts {rectline [lindex $r 4] $p}]
        set what "$layer RECT [ums [lindex $r 3]] of [name $sect] split into [join [lmap p $parts {ums $p}] { and }]"
    }
    onto {
        lassign $margs pin layer
        if {$pin eq "OBS"} { die "onto takes a PIN, not OBS" }
        set r [lindex [of $pin $layer] 0]
        set other {}
        set pins [dict keys $pinspan]
        set i [lsearch -exact $pins $pin]
        foreach q [concat [lrange $pins [expr {$i + 1}] end] [lrange $pins 0 [expr {$i - 1}]]] {
            set c [lmap o $rects {expr {[lindex $o 1] eq $q && [lindex $o 2] eq $layer ? $o : [continue]}}]
            if {[llength $c]} { set other [lindex $c 0]; break }
        }
        if {$other eq {}} { die "no other PIN with a RECT on $layer in $src" }
        dict set repl [lindex $r 0] [list [rectline [lindex $r 4] [lindex $other 3]]]
        set what "$layer RECT [ums [lindex $r 3]] of PIN $pin replaced by PIN [lindex $other 1]'s RECT [ums [lindex $other 3]]"
    }
    drop-pin {
        set pin [lindex $margs 0]
        if {![dict exists $pinspan $pin]} { die "no PIN $pin in $src" }
        lassign [dict get $pinspan $pin] a b
        for {set k $a} {$k <= $b} {incr k} { lappend drop $k }
        set what "PIN $pin removed (lines [expr {$a + 1}]-[expr {$b + 1}])"
    }
}

# --- write: the edits, then no LAYER left without geometry ---------------------

set out {}
set k 0
foreach line $lines {
    if {$k in $drop} {
    } elseif {[dict exists $repl $k]} {
        lappend out {*}[dict get $repl $k]
    } else {
        if {$k == $obsend} { lappend out {*}$addobs }
        lappend out $line
    }
    incr k
}
set clean {}
set n [llength $out]
for {set i 0} {$i < $n} {incr i} {
    set line [lindex $out $i]
    if {[regexp {^\s*LAYER\s} $line]} {
        set next [string trim [lindex $out [expr {$i + 1}]]]
        if {[regexp {^(LAYER\s|END\b)} $next]} continue
    }
    lappend clean $line
}
chk::writefile $dst [join $clean \n]
puts "PLANT $mode: $what -> $dst"
