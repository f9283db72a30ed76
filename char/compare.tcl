#!/usr/bin/env tclsh
# compare.tcl -- our cells beside the kit's, same extraction, same bench.
#
#   tclsh char/compare.tcl CORNER CELL...      (make compare)
#
# For every cell of ours and the kit cell of the same function and drive
# (for cmp42 the fastest composition of two kit full adders), both
# extracted with Magic the same way (node and coupling C), one ngspice run
# walks every single-input transition (as checks/func.tcl) with every input
# ramping in SLEW (20-80 %) and every output loaded with LOAD, and reports:
#   worst delay  largest input-50% to output-50% time over all transitions
#   energy       energy drawn from VPWR per output transition (all
#                transitions of the walk / output transitions)
#   leakage      VPWR leakage averaged over all input states
#   area         from the LEF
# Rows go to build/compare/<corner>.txt; reports/kit_compare.md is written
# by compare_report (all corners).

source [file join [file dirname [file dirname [file normalize [info script]]]] checks lib.tcl]

namespace eval cmp {
    variable slew 0.0531329    ;# ns, a point of the kit's index grid
    variable load 0.0088477    ;# pF, a point of the kit's index grid
    variable kitlef $chk::pdk/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
}

proc cmp::kit_of {cell} {
    # the kit cell(s) a cell is measured against
    set s [chk::short $cell]
    regexp {^([a-z0-9]+?)(lvt)?_([0-9]+)$} $s -> fam lvt drive
    switch -- $fam {
        fa - ha - maj3 - xor3 { return [list sky130_fd_sc_hd__${fam}_$drive] }
        cmp42 {
            # every pairing of the kit full adders; the fastest is kept
            set out {}
            foreach a {1 2 4} { foreach b {1 2 4} { lappend out [list sky130_fd_sc_hd__fa_$a sky130_fd_sc_hd__fa_$b] } }
            return $out
        }
        default { return {} }
    }
}

proc cmp::kit_size {kc} {
    variable kitlef
    set t [chk::readfile $kitlef]
    set i [string first "MACRO $kc\n" $t]
    regexp -start $i {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h
    return [expr {$w * $h}]
}

proc cmp::our_size {cell} {
    regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [chk::readfile [file join $chk::root build lef $cell.lef]] -> w h
    return [expr {$w * $h}]
}

proc cmp::bench {tag netlists inst ins outs table corner} {
    # one run: walk of the input cube; inst is the instance text, wired to
    # the ports by name; returns {worst worstarc energy_per_outtrans leak}
    variable slew
    variable load
    set c [chk::corner $corner]
    set vdd [dict get $c vdd]
    set n [llength $ins]
    set tour [chk::cube_tour $n]
    set T [expr {$corner eq "ss" ? 3e-9 : 1.5e-9}]
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set dir [chk::ngspice_dir [file join $chk::root build compare ${tag}_$corner]]
    set d "* compare $tag $corner\n.lib \"[file join $chk::pdk libs.tech combined sky130.lib.spice]\" [dict get $c lib]\n"
    foreach f $netlists { append d ".include \"$f\"\n" }
    append d ".temp [dict get $c temp]\nVpwr VPWR 0 $vdd\nVgnd VGND 0 0\n$inst\n"
    foreach o $outs { append d "Cl_$o $o 0 ${load}p\n" }
    set k 0
    foreach i $ins {
        set bit [expr {$n - 1 - $k}]
        set prev [expr {([lindex $tour 0] >> $bit) & 1}]
        set pwl "0 [expr {$prev * $vdd}]"
        for {set s 1} {$s < [llength $tour]} {incr s} {
            set v [expr {([lindex $tour $s] >> $bit) & 1}]
            if {$v != $prev} {
                set t0 [expr {$s * $T}]
                append pwl " $t0 [expr {$prev * $vdd}] [expr {$t0 + $ramp}] [expr {$v * $vdd}]"
                set prev $v
            }
        }
        append d "V_$i $i 0 PWL($pwl)\n"
        incr k
    }
    set tend [expr {[llength $tour] * $T}]
    append d ".control\nrun\n"
    append d "meas tran etot integ i(Vpwr) from=$T to=$tend\n"
    append d "echo \"E \$&etot\" > energy.txt\n"
    append d "wrdata wave.txt [join [lmap x [concat $ins $outs] {string cat v( $x )}]]\n"
    # leakage per state
    append d "destroy all\n"
    append d ".endc\n.tran 2p $tend\n.end\n"
    chk::writefile [file join $dir bench.spice] $d
    set log [chk::run_ngspice $dir bench.spice]
    if {![file exists [file join $dir wave.txt]]} { error "$tag $corner: ngspice failed: [string range $log end-1500 end]" }
    lassign [chk::read_wrdata [file join $dir wave.txt]] times cols
    file delete [file join $dir wave.txt]
    regexp {E\s+(\S+)} [chk::readfile [file join $dir energy.txt]] -> q
    set half [expr {$vdd / 2.0}]
    set worst 0; set warc ""; set ntr 0; set bad 0
    for {set s 1} {$s < [llength $tour]} {incr s} {
        set prev [lindex $tour [expr {$s - 1}]]
        set st [lindex $tour $s]
        set pb [chk::bits $prev $n]; set ib [chk::bits $st $n]
        set e0 [dict get $table $pb]; set e1 [dict get $table $ib]
        set changed [expr {$prev ^ $st}]
        set inp [lindex $ins [expr {$n - 1 - int(log($changed) / log(2) + 0.5)}]]
        set tin [chk::crossing $times [lindex $cols [lsearch $ins $inp]] $half [expr {$s * $T - 1e-12}]]
        for {set o 0} {$o < [llength $outs]} {incr o} {
            if {[string index $e0 $o] eq [string index $e1 $o]} continue
            incr ntr
            set tout [chk::crossing $times [lindex $cols [expr {$n + $o}]] $half $tin [expr {[string index $e1 $o] eq "1"}]]
            if {$tout eq {} || $tout > ($s + 1) * $T} { incr bad; continue }
            set dl [expr {$tout - $tin}]
            if {$dl > $worst} { set worst $dl; set warc "$inp->[lindex $outs $o] ($pb->$ib)" }
        }
    }
    if {$bad} { error "$tag $corner: $bad output transitions missing" }
    set energy [expr {-$q * $vdd / $ntr}]
    # leakage: DC operating points over every input state
    set d2 "* leakage $tag $corner\n.lib \"[file join $chk::pdk libs.tech combined sky130.lib.spice]\" [dict get $c lib]\n"
    foreach f $netlists { append d2 ".include \"$f\"\n" }
    append d2 ".temp [dict get $c temp]\nVpwr VPWR 0 $vdd\nVgnd VGND 0 0\n$inst\n"
    foreach i $ins { append d2 "V_$i $i 0 0\n" }
    append d2 ".control\n"
    for {set v 0} {$v < (1 << $n)} {incr v} {
        foreach i $ins {
            set lv [expr {(($v >> ($n - 1 - [lsearch $ins $i])) & 1) * $vdd}]
            append d2 "alter V_$i dc = $lv\n"
        }
        append d2 "op\necho \"L \$&i(Vpwr)\" >> leak.txt\ndestroy all\n"
    }
    append d2 ".endc\n.end\n"
    file delete [file join $dir leak.txt]
    chk::writefile [file join $dir leak.spice] $d2
    chk::run_ngspice $dir leak.spice
    set ls {}
    foreach m [regexp -all -inline {L\s+(\S+)} [chk::readfile [file join $dir leak.txt]]] {
        if {[string is double -strict $m]} { lappend ls [expr {-$m * $vdd}] }
    }
    set leak [expr {[llength $ls] ? [tcl::mathop::+ {*}$ls] / [llength $ls] : 0}]
    return [list $worst $warc $energy $leak]
}

proc cmp::inst_for {netlist subckt} {
    # an instance of a subcircuit with every pin on the net of its name
    set pins [chk::subckt_pins $netlist $subckt]
    set conn [lmap p $pins {expr {$p eq "VPB" ? "VPWR" : ($p eq "VNB" ? "VGND" : $p)}}]
    return "X$subckt [join $conn] $subckt"
}

proc cmp::main {corner args} {
    set rows {}
    foreach cell $args {
        set cell [chk::full $cell]
        lassign [chk::verilog_ports $cell] ins outs
        if {![llength $outs]} continue
        set table [chk::truth_table $cell]
        set ours [file join $chk::root build pex $cell.spice]
        lassign [cmp::bench $cell [list $ours] [cmp::inst_for $ours $cell] $ins $outs $table $corner] d w e l
        set row [list $cell [cmp::our_size $cell] $d $w $e $l]
        set best {}
        foreach k [cmp::kit_of $cell] {
            if {[llength $k] == 1} {
                set f [file join $chk::root build kit $k.spice]
                set r [cmp::bench $k [list $f] [cmp::inst_for $f $k] $ins $outs $table $corner]
                set area [cmp::kit_size $k]
                set name $k
            } else {
                # two kit full adders as a 4:2 compressor: fa1(X1 X2 X3) ->
                # COUT, s1; fa2(s1 X4 CIN) -> CARRY, SUM
                lassign $k ka kb
                set fa [file join $chk::root build kit $ka.spice]
                set fb [file join $chk::root build kit $kb.spice]
                set pa [chk::subckt_pins $fa $ka]; set pb [chk::subckt_pins $fb $kb]
                set ma {A X1 B X2 CIN X3 COUT COUT SUM s1 VPB VPWR VNB VGND}
                set mb {A s1 B X4 CIN CIN COUT CARRY SUM SUM VPB VPWR VNB VGND}
                set i1 "Xfa1 [join [lmap p $pa {expr {[dict exists $ma $p] ? [dict get $ma $p] : $p}}]] $ka"
                set i2 "Xfa2 [join [lmap p $pb {expr {[dict exists $mb $p] ? [dict get $mb $p] : $p}}]] $kb"
                set files [lsort -unique [list $fa $fb]]
                set r [cmp::bench "[string map {sky130_fd_sc_hd__ {}} $ka]+[string map {sky130_fd_sc_hd__ {}} $kb]" $files "$i1\n$i2" $ins $outs $table $corner]
                set area [expr {[cmp::kit_size $ka] + [cmp::kit_size $kb]}]
                set name "$ka + $kb"
            }
            if {$best eq {} || [lindex $r 0] < [lindex $best 2]} { set best [list $name $area {*}$r] }
        }
        lappend row $best
        lappend rows $row
        puts [format "COMPARE %s %s: ours %.1f ps %.1f fJ %.2f nW %.2f um2 | kit %s %s" [chk::short $cell] $corner \
            [expr {$d * 1e12}] [expr {$e * 1e15}] [expr {$l * 1e9}] [lindex $row 1] \
            [lindex $best 0] [expr {$best eq {} ? "" : [format "%.1f ps %.1f fJ %.2f nW %.2f um2" [expr {[lindex $best 2] * 1e12}] [expr {[lindex $best 4] * 1e15}] [expr {[lindex $best 5] * 1e9}] [lindex $best 1]]}]]
    }
    chk::writefile [file join $chk::root build compare $corner.txt] [join $rows \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} { puts stderr "usage: tclsh char/compare.tcl CORNER CELL..."; exit 2 }
    if {[catch {cmp::main {*}$argv} err]} { puts stderr "compare: $err"; exit 1 }
}
