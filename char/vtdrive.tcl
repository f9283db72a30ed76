#!/usr/bin/env tclsh
# vtdrive.tcl -- drive of the threshold flavours the cells may use, per um
# of width, at one corner: why -vt lvt and the hardened stages take
# nfet_01v8_lvt but keep pfet_01v8 (a pfet_01v8_lvt must be drawn at
# L = 0.35 um in the hd cells).
#
#   tclsh char/vtdrive.tcl CORNER
#
# One ngspice operating point: each device with |Vgs| = |Vds| = VDD of the
# corner (saturation current).  Prints "VTDRIVE <corner> PASS|FAIL: ..."; PASS
# when the premise of that choice holds at the corner: pfet_01v8_lvt at
# L 0.35 drives less per um than pfet_01v8 at L 0.15, and nfet_01v8_lvt at
# L 0.15 more than nfet_01v8.

source [file join [file dirname [file dirname [file normalize [info script]]]] checks lib.tcl]

proc vt_main {corner} {
    set c [chk::corner $corner]
    set vdd [dict get $c vdd]
    # {instance model L}; every device W = 1 um
    set devs {
        p   sky130_fd_pr__pfet_01v8     0.15
        pl  sky130_fd_pr__pfet_01v8_lvt 0.35
        n   sky130_fd_pr__nfet_01v8     0.15
        nl  sky130_fd_pr__nfet_01v8_lvt 0.15
    }
    set dir [chk::ngspice_dir [file join $chk::root build vtdrive $corner]]
    set deck "* drive per um, $corner\n"
    append deck ".lib $chk::pdk/libs.tech/combined/sky130.lib.spice [dict get $c lib]\n"
    append deck ".temp [dict get $c temp]\nvdd vdd 0 $vdd\n"
    set prints {}
    foreach {i m l} $devs {
        if {[string match p* $i]} {
            append deck "X$i 0 0 vdd vdd $m w=1 l=$l\n"
        } else {
            append deck "X$i vdd vdd 0 0 $m w=1 l=$l\n"
        }
        lappend prints "@m.x$i.m$m\[id\]"
    }
    append deck ".control\nop\n"
    foreach p $prints { append deck "print abs($p)\n" }
    append deck ".endc\n.end\n"
    chk::writefile [file join $dir vtdrive.spice] $deck
    set out [chk::run_ngspice $dir vtdrive.spice]
    set id {}
    foreach {i m l} $devs {
        if {![regexp -nocase "abs\\(@m\\.x$i\\.m$m\\\[id\\\]\\) = (\\S+)" $out -> v]} {
            puts "VTDRIVE $corner FAIL: no current for $m (ngspice: [string range $out 0 300])"
            return 0
        }
        dict set id $i [expr {$v * 1e6}]
    }
    set p [dict get $id p]; set pl [dict get $id pl]; set n [dict get $id n]; set nl [dict get $id nl]
    set ok [expr {$pl < $p && $nl > $n}]
    puts [format "VTDRIVE %s %s: uA per um at |Vgs| = |Vds| = %.2f V: pfet_01v8 L 0.15 %.1f, pfet_01v8_lvt L 0.35 %.1f (%+.1f %%); nfet_01v8 %.1f, nfet_01v8_lvt %.1f (%+.1f %%)" \
        $corner [expr {$ok ? "PASS" : "FAIL"}] $vdd $p $pl [expr {100.0 * ($pl / $p - 1)}] $n $nl [expr {100.0 * ($nl / $n - 1)}]]
    return $ok
}

if {[llength $argv] != 1} { puts stderr "usage: tclsh char/vtdrive.tcl CORNER"; exit 2 }
if {[catch {vt_main [lindex $argv 0]} ok]} { puts "VTDRIVE [lindex $argv 0] FAIL: $ok"; exit 1 }
exit [expr {$ok ? 0 : 1}]
