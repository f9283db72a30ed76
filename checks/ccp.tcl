#!/usr/bin/env tclsh
# ccp.tcl -- the standalone cross-coupled pair (ccp_1) after extraction.
#
#   tclsh checks/ccp.tcl CORNER
#
# ccp_1 has no logic function; it must hold whatever its net carries.
#  1. DC: the N-curve of pin A (current into A while a source sweeps it
#     0..VDD) crosses zero at both rails (two stable states) and once in
#     between (the trip point).  Static voltage noise margin of each state =
#     distance from its rail to the trip point; both must be at least
#     SNM_MIN x VDD.
#  2. Hold: started at A = 0 and at A = VDD with nothing driving A, the pair
#     keeps the state for HOLD_T.
#  3. Flip: a kit sky130_fd_sc_hd__inv_1 driving the opposite value,
#     connected to A through an ideal switch, moves A across VDD/2 within
#     FLIP_MAX of the switch closing.
#  4. Pulse: the same driver connected for PULSE_W only does not flip it.
# Prints "CCP <corner> PASS|FAIL: ..." with the measured figures.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set SNM_MIN 0.25
set HOLD_T 5e-9
set FLIP_MAX {tt 100e-12 ss 200e-12 ff 100e-12}
set PULSE_W 20e-12
set PARTS all

proc ccp_main {corner} {
    global SNM_MIN HOLD_T PULSE_W
    set FLIP_MAX [dict get $::FLIP_MAX $corner]
    set cell [chk::full ccp_1]
    set c [chk::corner $corner]
    set vdd [dict get $c vdd]
    set pex [file join $chk::root build pex $cell.spice]
    if {![file exists $pex]} { error "no extracted netlist $pex" }
    set pins [chk::subckt_pins $pex $cell]
    set conn [lmap p $pins {expr {$p eq "VPB" ? "VPWR" : ($p eq "VNB" ? "VGND" : $p)}}]
    set kit [file join $chk::pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set tag [expr {[info exists ::RUN_TAG] ? "_$::RUN_TAG" : ""}]
    set dir [chk::ngspice_dir [file join $chk::root build func ccp_1_$corner$tag]]
    set head "* ccp_1 bench $corner\n.lib \"[file join $chk::pdk libs.tech combined sky130.lib.spice]\" [dict get $c lib]\n"
    append head ".include \"$pex\"\n.temp [dict get $c temp]\nVpwr VPWR 0 $vdd\nVgnd VGND 0 0\n"
    append head "Xccp [join $conn] $cell\n"
    # -parts dc|tran (the gates' runs) skips the other half
    set do_dc [expr {$::PARTS ne "tran"}]; set do_tran [expr {$::PARTS ne "dc"}]
    set bad {}
    set trip {}; set snm0 {}; set snm1 {}; set ipk0 0; set ipk1 0; set flip {}; set vpk 0
    if {$do_dc} {
        # 1. N-curve
        set deck $head
        append deck "Vs A 0 0\n.dc Vs 0 $vdd 0.002\n.control\nrun\nwrdata ncurve.txt i(Vs)\n.endc\n.end\n"
        chk::writefile [file join $dir ncurve.spice] $deck
        chk::run_ngspice $dir ncurve.spice
        lassign [chk::read_wrdata [file join $dir ncurve.txt]] vs cols
        set is [lindex $cols 0]
        # zero crossings of the current
        set zeros {}
        for {set k 1} {$k < [llength $vs]} {incr k} {
            set a [lindex $is [expr {$k - 1}]]; set b [lindex $is $k]
            if {($a < 0 && $b >= 0) || ($a > 0 && $b <= 0)} {
                set v0 [lindex $vs [expr {$k - 1}]]; set v1 [lindex $vs $k]
                lappend zeros [expr {$v0 + (0 - $a) / ($b - $a) * ($v1 - $v0)}]
            }
        }
        set bad {}
        set trip {}
        # interior crossings (the rails themselves are stable points at I = 0)
        set inner [lsearch -all -inline -real -not -exact [lmap z $zeros {expr {($z > 0.05 * $vdd && $z < 0.95 * $vdd) ? $z : -1}}] -1]
        if {[llength $inner] != 1} {
            lappend bad "N-curve has [llength $inner] interior zero crossings (expected 1 trip point)"
        } else {
            set trip [lindex $inner 0]
        }
        set snm0 {}; set snm1 {}
        if {$trip ne {}} {
            set snm0 [expr {$trip}]
            set snm1 [expr {$vdd - $trip}]
            if {$snm0 < $SNM_MIN * $vdd || $snm1 < $SNM_MIN * $vdd} {
                lappend bad [format "static noise margin %.3f/%.3f V below %.2f x VDD" $snm0 $snm1 $SNM_MIN]
            }
        }
        # peak holding currents (static current noise margin)
        set ipk0 0; set ipk1 0
        foreach v $vs i $is {
            if {$trip ne {} && $v < $trip} { set ipk0 [expr {max($ipk0, abs($i))}] }
            if {$trip ne {} && $v > $trip} { set ipk1 [expr {max($ipk1, abs($i))}] }
        }
    }
    if {$do_tran} {
        # 2..4: one transient with the driver (inv_1 of D's complement, through
        # a switch closed while TEB is low) on A:
        #   0 .. t0        connected, D = 0: A is set to 0
        #   t0 .. t1       open: the pair holds 0 for HOLD_T
        #   t1             D = 1, connected for PULSE_W only: A must stay 0
        #   t2 .. t3       connected with D = 1: A must flip within FLIP_MAX
        #   t3 .. t4       open: the pair holds 1 for HOLD_T
        set r 20e-12
        set t0 1e-9
        set t1 [expr {$t0 + $HOLD_T}]
        set t2 [expr {$t1 + 1e-9}]
        set t3 [expr {$t2 + 1e-9}]
        set t4 [expr {$t3 + $HOLD_T}]
        set deck $head
        append deck ".include \"$kit\"\n"
        append deck "Edn DN 0 VPWR D 1\nXdrv DN VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_1\n"
        append deck "Eon ON 0 VPWR TEB 1\nSw Y A ON 0 swm\n.model swm sw vt=[expr {$vdd / 2}] vh=0 ron=1 roff=1e12\n"
        set tD [expr {$t1 - 0.5e-9}]
        append deck "Vd D 0 PWL(0 0 $tD 0 [expr {$tD + $r}] $vdd)\n"
        set pw "0 0 $t0 0 [expr {$t0 + $r}] $vdd"
        append pw " $t1 $vdd [expr {$t1 + $r}] 0 [expr {$t1 + $r + $PULSE_W}] 0 [expr {$t1 + 2 * $r + $PULSE_W}] $vdd"
        append pw " $t2 $vdd [expr {$t2 + $r}] 0 $t3 0 [expr {$t3 + $r}] $vdd"
        append deck "Vte TEB 0 PWL($pw)\n"
        append deck ".tran 2p $t4\n.control\nrun\nwrdata trans.txt v(A) v(TEB)\n.endc\n.end\n"
        chk::writefile [file join $dir trans.spice] $deck
        set log [chk::run_ngspice $dir trans.spice]
        if {![file exists [file join $dir trans.txt]]} { error "ngspice failed: [string range $log end-800 end]" }
        lassign [chk::read_wrdata [file join $dir trans.txt]] t cols
        set va [lindex $cols 0]; set vte [lindex $cols 1]
        set vmax 0; set vpk 0; set vmin $vdd
        foreach tt $t v $va {
            if {$tt > $t0 + 0.2e-9 && $tt < $t1} { set vmax [expr {max($vmax, $v)}] }
            if {$tt > $t1 && $tt < $t2} { set vpk [expr {max($vpk, $v)}] }
            if {$tt > $t3 + 0.2e-9} { set vmin [expr {min($vmin, $v)}] }
        }
        if {$vmax > 0.1 * $vdd} { lappend bad [format "state 0 not held: A rose to %.3f V" $vmax] }
        set a_after [chk::value_at $t $va [expr {$t2 - 20e-12}]]
        if {$a_after > 0.1 * $vdd} { lappend bad [format "a %g ps connection of the driver flipped or disturbed A (%.3f V)" [expr {$PULSE_W * 1e12}] $a_after] }
        set ten [chk::crossing $t $vte [expr {$vdd / 2}] [expr {$t2 - 1e-12}] 0]
        set tflip [chk::crossing $t $va [expr {$vdd / 2}] [expr {$t2 - 1e-12}] 1]
        set flip {}
        if {$ten eq {} || $tflip eq {}} {
            lappend bad "the connected inv_1 did not flip A"
        } else {
            set flip [expr {$tflip - $ten}]
            if {$flip > $FLIP_MAX} { lappend bad [format "flip took %.1f ps (> %.0f ps)" [expr {$flip * 1e12}] [expr {$FLIP_MAX * 1e12}]] }
        }
        if {$vmin < 0.9 * $vdd} { lappend bad [format "state 1 not held: A fell to %.3f V" $vmin] }
    }
    set msg [format "SNM %s/%s V of %.2f V (trip %s V), holding current %.1f/%.1f uA, hold 0 and 1 for %g ns, kit inv_1 flips A in %s ps, a %g ps connection peaks A at %.3f V" \
        [expr {$snm0 eq {} ? "?" : [format %.4f $snm0]}] [expr {$snm1 eq {} ? "?" : [format %.4f $snm1]}] $vdd \
        [expr {$trip eq {} ? "?" : [format %.3f $trip]}] [expr {$ipk0 * 1e6}] [expr {$ipk1 * 1e6}] \
        [expr {$HOLD_T * 1e9}] [expr {$flip eq {} ? "?" : [format %.1f [expr {$flip * 1e12}]]}] \
        [expr {$PULSE_W * 1e12}] $vpk]
    set line "CCP ccp_1 $corner [expr {[llength $bad] ? "FAIL" : "PASS"}]: $msg"
    if {[llength $bad]} { append line "; [join $bad {; }]" }
    chk::writefile [file join $chk::root build func ccp_1_$corner$tag.txt] "$line\n"
    puts $line
    return [expr {[llength $bad] == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # the gates' planted cases move one limit next to the measured figure
    # (tests/parts/gates.tcl): -snm-min FRACTION, -flip-max SECONDS,
    # -pulse-w SECONDS (-hold-t SECONDS shortens the two hold periods for
    # those runs); -tag NAME gives the run its own folder
    set usage "usage: tclsh checks/ccp.tcl CORNER ?-snm-min F? ?-flip-max S? ?-pulse-w S? ?-hold-t S? ?-parts all|dc|tran? ?-tag NAME?"
    set corner [lindex $argv 0]
    set opts [lrange $argv 1 end]
    if {$corner eq {} || [llength $opts] % 2} { puts stderr $usage; exit 2 }
    foreach {k v} $opts {
        switch -- $k {
            -snm-min { set SNM_MIN $v }
            -flip-max { dict set FLIP_MAX $corner $v }
            -pulse-w { set PULSE_W $v }
            -hold-t { set HOLD_T $v }
            -parts { if {$v ni {all dc tran}} { puts stderr $usage; exit 2 }; set PARTS $v }
            -tag { set RUN_TAG $v }
            default { puts stderr $usage; exit 2 }
        }
    }
    if {[catch {ccp_main $corner} ok]} { puts "CCP ccp_1 $corner FAIL: $ok"; exit 1 }
    exit [expr {$ok ? 0 : 1}]
}
