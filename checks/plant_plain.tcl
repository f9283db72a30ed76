#!/usr/bin/env tclsh
# plant_plain.tcl -- the planted faults of the plain set (issue 3), made on
# copies of the extracted netlists of built cells (tclsh, no Magic).
#
#   tclsh checks/plant_plain.tcl swap CELL NET1 NET2
#       the wiring of two nets exchanged inside the cell (every device and
#       capacitor terminal; the pin list keeps its names and order), e.g.
#       cmp42_1 X1 X4: X4 now drives the first adder, whose COUT must
#       depend on X1..X3 only
#   tclsh checks/plant_plain.tcl cut CELL NET GATE
#       an inner net cut: on the device(s) gated by GATE that touch NET by
#       source or drain, that terminal moves to a new net NET_cut (the
#       parasitic C stays on NET), e.g. fa_1 n2 CIN: cob loses its pull-down
#       through CIN
#
# Both write build/plant/<cell>/<name>.lvs.spice (from build/lvs/) and
# <name>.pex.spice (from build/pex/), name swap_<net1>_<net2> or
# cut_<net>; print "PLANT <cell> <name>: <what changed>".  The originals
# are not touched.  A net or device that is not there is an error naming it.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval pp {}

proc pp::lines {f} {
    # the netlist as lines, continuation lines joined
    set out {}
    foreach l [split [chk::readfile $f] \n] {
        if {[string match +* $l] && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}

proc pp::body {lines cell} {
    # index range of the cell's .subckt body {first last} (exclusive of the
    # .subckt and .ends lines)
    set a -1
    set i 0
    foreach l $lines {
        if {$a < 0 && [regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $l]} { set a $i }
        if {$a >= 0 && [regexp -nocase {^\s*\.ends} $l]} { return [list [expr {$a + 1}] [expr {$i - 1}]] }
        incr i
    }
    error "no .subckt $cell ... .ends"
}

proc pp::swap {cell n1 n2} {
    set cell [chk::full $cell]
    set name swap_[string tolower $n1]_[string tolower $n2]
    set report {}
    foreach kind {lvs pex} {
        set src [file join $chk::root build $kind $cell.spice]
        if {![file exists $src]} { error "$cell: no $src (make cells)" }
        set lines [pp::lines $src]
        lassign [pp::body $lines $cell] a b
        set pins [chk::subckt_pins $src $cell]
        foreach n [list $n1 $n2] { if {$n ni $pins} { error "$cell: $n is not a pin of $src" } }
        set count 0
        for {set i $a} {$i <= $b} {incr i} {
            set l [lindex $lines $i]
            if {![regexp {^[XxMmCcRr]} $l]} continue
            set toks [regexp -all -inline {\S+} $l]
            # (the first token is the element's name, never a net)
            set new [list [lindex $toks 0]]
            foreach t [lrange $toks 1 end] {
                if {$t eq $n1} { set t $n2; incr count } elseif {$t eq $n2} { set t $n1; incr count }
                lappend new $t
            }
            lset lines $i [join $new]
        }
        if {!$count} { error "$cell: neither $n1 nor $n2 is used inside $src" }
        chk::writefile [file join $chk::root build plant $cell $name.$kind.spice] [join $lines \n]\n
        lappend report "$kind $count terminals"
    }
    set msg "PLANT [chk::short $cell] $name: $n1 and $n2 exchanged inside the cell ([join $report {, }])"
    chk::writefile [file join $chk::root build plant $cell $name.txt] $msg\n
    puts $msg
}

proc pp::cut {cell net gate} {
    set cell [chk::full $cell]
    set name cut_[string tolower $net]
    set report {}
    foreach kind {lvs pex} {
        set src [file join $chk::root build $kind $cell.spice]
        if {![file exists $src]} { error "$cell: no $src (make cells)" }
        set lines [pp::lines $src]
        lassign [pp::body $lines $cell] a b
        set devs {}
        set seen 0
        for {set i $a} {$i <= $b} {incr i} {
            set l [lindex $lines $i]
            set toks [regexp -all -inline {\S+} $l]
            if {$net in $toks} { set seen 1 }
            # a MOS device: X/M name d g s b model ...
            if {![regexp {^[XxMm]} $l] || [llength $toks] < 6} continue
            lassign $toks dn d g s
            if {$g ne $gate || ($d ne $net && $s ne $net)} continue
            if {$d eq $net} { lset toks 1 ${net}_cut }
            if {$s eq $net} { lset toks 3 ${net}_cut }
            lset lines $i [join $toks]
            lappend devs $dn
        }
        if {!$seen} { error "$cell: no net $net in $src" }
        if {![llength $devs]} { error "$cell: no device gated by $gate touches $net in $src" }
        chk::writefile [file join $chk::root build plant $cell $name.$kind.spice] [join $lines \n]\n
        lappend report "$kind: $net of [join $devs {, }] moved to ${net}_cut"
    }
    set msg "PLANT [chk::short $cell] $name: net $net cut at the $gate device ([join $report {; }])"
    chk::writefile [file join $chk::root build plant $cell $name.txt] $msg\n
    puts $msg
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set op [lindex $argv 0]
    if {!(($op eq "swap" || $op eq "cut") && [llength $argv] == 4)} {
        puts stderr "usage: tclsh checks/plant_plain.tcl swap CELL NET1 NET2 | cut CELL NET GATE"
        exit 2
    }
    if {[catch {pp::$op {*}[lrange $argv 1 end]} err]} { puts "PLANT [lindex $argv 1] FAIL: $err"; exit 1 }
}
