#!/usr/bin/env tclsh
# func.tcl -- function of a cell after extraction, against its Verilog model.
#
#   tclsh checks/func.tcl CELL CORNER
#
# Simulates build/pex/<cell>.spice (parasitic netlist) in ngspice at the
# corner (tt 1.80 V 25 C, ss 1.60 V 100 C, ff 1.95 V -40 C, combined sky130
# models) through a walk over the input cube that makes every single-input
# transition in both directions, so every input combination is held and
# every single-input change is seen.  After each step every output must
# equal the Verilog model and sit within 10% of a rail.  The propagation
# delay (input 50% to output 50%) of every output change is measured; the
# worst is reported.  Each output drives LOAD; inputs ramp 0-100% in RAMP.
# Outputs the issue names as independent of some inputs (cmp42: COUT of X4
# and CIN) are checked explicitly: the model must not change them on a step
# of such an input, and in the simulation they must stay within 10% of
# their rail over the whole step (no switching, no glitch).
# NETLIST (and SUBCKT, default the cell) run the same bench on another
# netlist with the same pins, e.g. a damaged copy (tests/parts/plain.tcl);
# its run folder and result carry the netlist's name.
# Prints one line "FUNC <cell> <corner> PASS|FAIL ..." and writes
# build/func/<cell>_<corner>.txt.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

set load 10e-15
set ramp 40e-12
# family -> {output {inputs it must not depend on}}
set independent {cmp42 {COUT {X4 CIN}}}

proc func_main {cell corner {pex {}} {subckt {}}} {
    # pex/subckt: another netlist and subcircuit with the same pins (the
    # kit's own cell, extracted the same way, for comparisons)
    global load ramp independent
    set cell [chk::full $cell]
    set c [chk::corner $corner]
    set vdd [dict get $c vdd]
    if {$subckt eq {}} { set subckt $cell }
    set tag $subckt
    if {$pex eq {}} {
        set pex [file join $chk::root build pex $cell.spice]
    } else {
        set tag $subckt.[file tail [file rootname $pex]]
        set pex [file normalize $pex]  ;# ngspice runs in the run folder
    }
    if {![file exists $pex]} { error "no extracted netlist $pex (run make cells)" }
    lassign [chk::verilog_ports $cell] ins outs
    set pins [chk::subckt_pins $pex $subckt]
    foreach p [concat $ins $outs] {
        if {$p ni $pins} { error "$cell: Verilog port $p is not a pin of the extracted netlist ($pins)" }
    }
    set table [chk::truth_table $cell]
    set n [llength $ins]
    set tour [chk::cube_tour $n]
    if {[llength [lsort -unique $tour]] != (1 << $n)} { error "$cell: the input walk misses input combinations" }
    set indep {}
    if {[dict exists $independent [chk::family $cell]]} {
        foreach {o is} [dict get $independent [chk::family $cell]] {
            if {$o ni $outs} { error "$cell: output $o (independence check) is not in the Verilog model" }
            foreach i $is { if {$i ni $ins} { error "$cell: input $i (independence check) is not in the Verilog model" } }
            dict set indep $o $is
        }
    }
    set nindep 0; set nindepbad 0
    # each state is held long enough for the slowest cell (the 4:2
    # compressor's X1->SUM path runs through two adders, ~0.9 ns at tt and
    # ~1.7 ns at ss with this load) to settle before it is sampled; the
    # delays themselves are measured and reported, not bounded, here
    set T [expr {$corner eq "ss" ? 4e-9 : 2.5e-9}]
    set dir [chk::ngspice_dir [file join $chk::root build func ${tag}_$corner]]
    # input waveforms: state k of the tour holds from k*T to (k+1)*T
    set deck "* function bench $cell $corner\n"
    append deck ".lib \"[file join $chk::pdk libs.tech combined sky130.lib.spice]\" [dict get $c lib]\n"
    append deck ".include \"$pex\"\n.temp [dict get $c temp]\n"
    append deck "Vpwr VPWR 0 $vdd\nVgnd VGND 0 0\n"
    set conn {}
    foreach p $pins {
        switch -- $p { VPB { lappend conn VPWR } VNB { lappend conn VGND } default { lappend conn $p } }
    }
    append deck "Xdut [join $conn] $subckt\n"
    foreach o $outs { append deck "Cl_$o $o 0 $load\n" }
    set k 0
    foreach i $ins {
        set bit [expr {$n - 1 - $k}]
        set pwl "0 [expr {(([lindex $tour 0] >> $bit) & 1) * $vdd}]"
        set prev [expr {([lindex $tour 0] >> $bit) & 1}]
        for {set s 1} {$s < [llength $tour]} {incr s} {
            set v [expr {([lindex $tour $s] >> $bit) & 1}]
            if {$v != $prev} {
                set t0 [expr {$s * $T}]
                append pwl " $t0 [expr {$prev * $vdd}] [expr {$t0 + $ramp}] [expr {$v * $vdd}]"
                set prev $v
            }
        }
        append deck "V_$i $i 0 PWL($pwl)\n"
        incr k
    }
    set tend [expr {[llength $tour] * $T}]
    append deck ".tran 2p $tend 0 10p\n.control\nrun\nwrdata wave.txt [join [lmap x [concat $ins $outs] {string cat v( $x )}]]\n.endc\n.end\n"
    chk::writefile [file join $dir bench.spice] $deck
    set log [chk::run_ngspice $dir bench.spice]
    if {![file exists [file join $dir wave.txt]]} {
        error "$cell $corner: ngspice wrote no waveforms:\n[string range $log end-2000 end]"
    }
    lassign [chk::read_wrdata [file join $dir wave.txt]] times cols
    file delete [file join $dir wave.txt]
    set half [expr {$vdd / 2.0}]
    set bad {}
    set worst 0; set worstarc ""
    set report {}
    for {set s 0} {$s < [llength $tour]} {incr s} {
        set state [lindex $tour $s]
        set ib [chk::bits $state $n]
        set exp [dict get $table $ib]
        set tsample [expr {($s + 1) * $T - 10e-12}]
        for {set o 0} {$o < [llength $outs]} {incr o} {
            set v [chk::value_at $times [lindex $cols [expr {$n + $o}]] $tsample]
            set e [string index $exp $o]
            set ok [expr {$e eq "1" ? $v >= 0.9 * $vdd : $v <= 0.1 * $vdd}]
            if {!$ok} { lappend bad "[lindex $outs $o]=[format %.3f $v] at inputs $ib (expected $e)" }
        }
        # delay of every output change caused by this step's input change
        if {$s > 0} {
            set prev [lindex $tour [expr {$s - 1}]]
            set pb [chk::bits $prev $n]
            set pexp [dict get $table $pb]
            set changed [expr {$prev ^ $state}]
            set inp [lindex $ins [expr {$n - 1 - int(log($changed) / log(2) + 0.5)}]]
            set ii [lsearch $ins $inp]
            set tin [chk::crossing $times [lindex $cols $ii] $half [expr {$s * $T - 1e-12}]]
            for {set o 0} {$o < [llength $outs]} {incr o} {
                set e0 [string index $pexp $o]; set e1 [string index $exp $o]
                set oname [lindex $outs $o]
                if {[dict exists $indep $oname] && $inp in [dict get $indep $oname]} {
                    # must not move at all while this input switches
                    incr nindep
                    if {$e0 ne $e1} { lappend bad "model: $oname changes with $inp at $pb->$ib"; incr nindepbad }
                    set col [lindex $cols [expr {$n + $o}]]
                    set dev 0
                    set t0 [expr {$s * $T}]; set t1 [expr {($s + 1) * $T}]
                    foreach t $times v $col {
                        if {$t < $t0} continue
                        if {$t > $t1} break
                        set x [expr {$e1 eq "1" ? $vdd - $v : $v}]
                        if {$x > $dev} { set dev $x }
                    }
                    if {$dev > 0.1 * $vdd} { lappend bad "$oname moved [format %.3f $dev] V from its rail when only $inp switched ($pb->$ib)"; incr nindepbad }
                }
                if {$e0 eq $e1} continue
                set tout [chk::crossing $times [lindex $cols [expr {$n + $o}]] $half $tin [expr {$e1 eq "1"}]]
                if {$tout eq {} || $tout > ($s + 1) * $T} { lappend bad "[lindex $outs $o] never switched at $pb->$ib"; continue }
                set d [expr {$tout - $tin}]
                set arc "$inp->[lindex $outs $o] [expr {$e1 eq "1" ? "rise" : "fall"}] ($pb->$ib)"
                lappend report [format "%8.1f ps  %s" [expr {$d * 1e12}] $arc]
                if {$d > $worst} { set worst $d; set worstarc $arc }
            }
        }
    }
    set head [format "FUNC %s %s %s: %d steps, %d faults, worst delay %.1f ps (%s), load %g fF, input ramp %g ps" \
        [chk::short $cell] $corner [expr {[llength $bad] ? "FAIL" : "PASS"}] [llength $tour] [llength $bad] \
        [expr {$worst * 1e12}] $worstarc [expr {$load * 1e15}] [expr {$ramp * 1e12}]]
    dict for {o is} $indep { append head ", $o independent of [join $is {, }] checked on $nindep steps ($nindepbad faults)" }
    if {$tag ne $cell} { append head " \[[file tail $pex]\]" }
    chk::writefile [file join $chk::root build func ${tag}_$corner.txt] \
        "$head\n[join [lrange $bad 0 19] \n]\n[join $report \n]\n"
    puts $head
    foreach b [lrange $bad 0 4] { puts "  $b" }
    return [expr {[llength $bad] == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 4} { puts stderr "usage: tclsh checks/func.tcl CELL CORNER ?NETLIST ?SUBCKT??"; exit 2 }
    if {[catch {func_main {*}$argv} ok]} { puts "FUNC [lindex $argv 0] [lindex $argv 1] FAIL: $ok"; exit 1 }
    exit [expr {$ok ? 0 : 1}]
}
