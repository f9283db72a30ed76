#!/usr/bin/env tclsh
# ccp_gate.tcl -- the ccp_1 bench's three limits, each planted just past
# and just inside the measured figure of the extracted cell (issue D):
#
#   tclsh checks/ccp_gate.tcl CORNER
#
#   snm    SNM_MIN set 0.001 VDD above the smaller measured noise margin
#          must fail ("static noise margin ... below"); 0.001 VDD below it
#          must pass
#   flip   FLIP_MAX set 0.5 ps under the measured flip time must fail
#          ("flip took"); 0.5 ps over it must pass
#   pulse  the shortest driver connection that flips the pair is found by
#          bisection (0.5 ps, at most 10 runs, in 20 .. 160 ps); a
#          PULSE_W 0.5 ps past it must fail the "does not flip" test, one
#          0.5 ps short of it must pass
# Each run of checks/ccp.tcl has its own folder (-tag) and runs only the
# half of the bench its limit reads (-parts dc: the N-curve; tran: the
# driver transient, hold periods 1 ns).  Prints "GATE
# ccp/<limit> PASS|FAIL: ..." and exits 0 when all three hold.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set corner [lindex $argv 0]
if {[llength $argv] != 1} { puts stderr "usage: tclsh checks/ccp_gate.tcl CORNER"; exit 2 }
chk::corner $corner
set ccp [file join $chk::root checks ccp.tcl]
# the bench's own limits (SNM_MIN, FLIP_MAX, PULSE_W)
source $ccp

proc run {tag args} {
    # {rc line} of one ccp.tcl run
    global ccp corner
    # the hold periods shortened to 1 ns: none of the three limits reads them
    set rc [catch {exec tclsh $ccp $corner -tag gate_$tag -hold-t 1e-9 {*}$args 2>@1} out]
    set line [lindex [lsearch -all -inline -regexp [split $out \n] {^CCP }] end]
    return [list [expr {$rc ? 1 : 0}] $line]
}

lassign [run base] rc base
if {![regexp {SNM ([0-9.]+)/([0-9.]+) V of ([0-9.]+) V} $base -> s0 s1 vdd] || ![regexp {flips A in ([0-9.]+) ps} $base -> flip]} {
    puts "GATE ccp FAIL: the unchanged bench gave no figures: $base"
    exit 1
}
set bad 0
proc judge {name ok msg} {
    global bad
    puts "GATE ccp/$name [expr {$ok ? "PASS" : "FAIL"}]: $msg"
    if {!$ok} { incr bad }
}

# snm
set f [expr {min($s0, $s1) / $vdd}]
lassign [run snm_past -parts dc -snm-min [format %.4f [expr {$f + 0.001}]]] r1 l1
lassign [run snm_in -parts dc -snm-min [format %.4f [expr {$f - 0.001}]]] r2 l2
judge snm [expr {$r1 == 1 && [regexp {static noise margin .* below} $l1] && $r2 == 0}] \
    [format "limit SNM of each state >= SNM_MIN x VDD (SNM_MIN %.2f; measured %.4f); past: SNM_MIN %.4f, 0.001 over the measured: %s; inside: SNM_MIN %.4f: %s" $SNM_MIN $f [expr {$f + 0.001}] [expr {$r1 ? "fails" : "PASSES"}] [expr {$f - 0.001}] [expr {$r2 ? "FAILS" : "passes"}]]

# flip
set fp [expr {($flip - 0.5) * 1e-12}]; set fi [expr {($flip + 0.5) * 1e-12}]
lassign [run flip_past -parts tran -flip-max $fp] r1 l1
lassign [run flip_in -parts tran -flip-max $fi] r2 l2
judge flip [expr {$r1 == 1 && [regexp {flip took} $l1] && $r2 == 0}] \
    [format "limit kit inv_1 flips A within FLIP_MAX (%.0f ps at %s; measured %.1f ps); past: FLIP_MAX %.1f ps: %s; inside: FLIP_MAX %.1f ps: %s" [expr {[dict get $FLIP_MAX $corner] * 1e12}] $corner $flip [expr {$flip - 0.5}] [expr {$r1 ? "fails" : "PASSES"}] [expr {$flip + 0.5}] [expr {$r2 ? "FAILS" : "passes"}]]

# pulse: bisection for the shortest flipping connection
proc flips {w} {
    lassign [run pulse_search -parts tran -pulse-w [expr {$w * 1e-12}]] r l
    return [regexp {connection of the driver flipped} $l]
}
set lo 20.0; set hi 160.0
if {[flips $lo] || ![flips $hi]} {
    judge pulse 0 "no flip threshold between $lo and $hi ps"
} else {
    set n 0
    while {$hi - $lo > 0.5 && $n < 10} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[flips $mid]} { set hi $mid } else { set lo $mid }
        incr n
    }
    # hi flips, lo does not; the cases: 0.5 ps past and short of the edge
    lassign [run pulse_past -parts tran -pulse-w [expr {($hi + 0.5) * 1e-12}]] r1 l1
    lassign [run pulse_in -parts tran -pulse-w [expr {($lo - 0.5) * 1e-12}]] r2 l2
    judge pulse [expr {$r1 == 1 && [regexp {connection of the driver flipped} $l1] && $r2 == 0}] \
        [format "limit a PULSE_W connection of the driver (%.0f ps) does not flip the pair (the shortest that does: %.2f .. %.2f ps, %d bisection runs); past: PULSE_W %.2f ps: %s; inside: PULSE_W %.2f ps: %s" \
            [expr {$PULSE_W * 1e12}] $lo $hi $n [expr {$hi + 0.5}] [expr {$r1 ? "fails" : "PASSES"}] [expr {$lo - 0.5}] [expr {$r2 ? "FAILS" : "passes"}]]
}
exit [expr {$bad ? 1 : 0}]
