#!/usr/bin/env tclsh
# compare.tcl -- our cells beside the kit's, same extraction, same bench.
#
#   tclsh char/compare.tcl ?-j JOBS? ?-corners "tt ss"? CELL...   (make compare)
#   tclsh char/compare.tcl unit CORNER UNIT                       (one bench)
#   tclsh char/compare.tcl kits CELL...     the kit cells to extract
#   tclsh char/compare.tcl report CELL...   the report from build/compare
#
# For every cell of ours and the kit cell of the same function and drive
# (falvt_2 against the kit fa_2; cmp42 against the fastest composition of
# two kit full adders), both extracted with Magic the same way (node and
# coupling C: build/pex/ for ours, build/kit/ by scripts/kit_extract.tcl for
# the kit), one ngspice run walks every single-input transition in both
# directions (chk::cube_tour, as checks/func.tcl) with every input ramping
# in SLEW (20-80 %, ideal source) and every output loaded with LOAD:
#   worst delay  largest input-50% to output-50% time over all arcs
#   energy       energy drawn from VPWR (VPB tied to it) over the whole
#                walk / number of output transitions in the walk
#   leakage      VPWR leakage power averaged over all input states (DC)
#   area         from the LEF (ours build/lef, the kit's merged LEF)
# The transient runs with a 10 ps largest step: fa_1, kit fa_1 and xor3_2
# gave the same delays within 0.1 ps and energies within 0.05 % as with
# 2 ps, 2-5 times faster.
# Units (one ngspice session each, JOBS at a time):
#   ours:<cell>     build/pex/anvil_sc_hd__<cell>.spice
#   kit:<cell>      build/kit/sky130_fd_sc_hd__<cell>.spice
#   pair:fa_A+fa_B  kit fa_A (X1 X2 X3 -> COUT, s1) feeding kit fa_B
#                   (s1 X4 CIN -> CARRY, SUM); s1 goes to the input of fa_B
#                   that was fastest in the kit:fa_B run of the same corner
#                   (the late signal on the fast pin); all nine pairs run.
# Results: build/compare/<corner>/<unit>.res; the report
# reports/kit_compare.md (all corners) is written at the end.

source [file join [file dirname [file dirname [file normalize [info script]]]] checks lib.tcl]

namespace eval cmp {
    variable slew 0.0531329    ;# ns 20-80 %, a point of the kit's index_1 grid
    variable load 0.0088477    ;# pF on every output, a point of the kit's index_2 grid
    variable kitlef $chk::pdk/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    variable kitp sky130_fd_sc_hd__
    variable fas {fa_1 fa_2 fa_4}
}

proc cmp::kit_of {cell} {
    # the kit counterpart: {kit:<cell>} or {pairs} (cmp42) or {} (none)
    set s [chk::short $cell]
    if {![regexp {^([a-z][a-z0-9]*?)(lvt)?_([0-9]+)$} $s -> fam lvt drive]} { return {} }
    switch -- $fam {
        fa - ha - maj3 - xor3 { return kit:${fam}_$drive }
        cmp42 { return pairs }
        default { return {} }
    }
}

proc cmp::pairs {} {
    variable fas
    set out {}
    foreach a $fas { foreach b $fas { lappend out pair:$a+$b } }
    return $out
}

proc cmp::kit_size {kc} {
    variable kitlef
    set t [chk::readfile $kitlef]
    set i [string first "MACRO $kc\n" $t]
    if {$i < 0} { error "no MACRO $kc in $kitlef" }
    if {![regexp -start $i {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { error "no SIZE for $kc in $kitlef" }
    return [expr {$w * $h}]
}

proc cmp::our_size {cell} {
    set f [file join $chk::root build lef $cell.lef]
    if {![file exists $f]} { error "$cell: no LEF $f (run make cells)" }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [chk::readfile $f] -> w h]} { error "$cell: no SIZE in $f" }
    return [expr {$w * $h}]
}

proc cmp::need {f what} {
    if {![file exists $f]} { error "$what: missing $f" }
    return $f
}

proc cmp::bench {tag netlists inst ins outs table corner} {
    # one walk of the input cube; inst is the instance text wired to the
    # ports by name.  Returns a dict: worst warc perin energy leak ntr
    variable slew
    variable load
    set c [chk::corner $corner]
    set vdd [dict get $c vdd]
    set n [llength $ins]
    set tour [chk::cube_tour $n]
    set T [expr {$corner eq "ss" ? 4e-9 : 2e-9}]
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set dir [chk::ngspice_dir [file join $chk::root build compare $corner [regsub -all {[^A-Za-z0-9_.+-]} $tag _]]]
    set head "* compare $tag $corner\n.lib \"[file join $chk::pdk libs.tech combined sky130.lib.spice]\" [dict get $c lib]\n"
    foreach f $netlists { append head ".include \"$f\"\n" }
    append head ".temp [dict get $c temp]\nVpwr VPWR 0 $vdd\nVgnd VGND 0 0\n$inst\n"
    foreach o $outs { append head "Cl_$o $o 0 ${load}p\n" }
    set d $head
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
    foreach f {wave.txt energy.txt leak.txt} { file delete [file join $dir $f] }
    append d ".control\nrun\n"
    append d "meas tran etot integ i(Vpwr) from=$T to=$tend\n"
    append d "echo \"E \$&etot\" > energy.txt\n"
    append d "wrdata wave.txt [join [lmap x [concat $ins $outs] {string cat v( $x )}]]\n"
    append d ".endc\n.tran 2p $tend 0 10p\n.end\n"
    chk::writefile [file join $dir bench.spice] $d
    set log [chk::run_ngspice $dir bench.spice]
    if {![file exists [file join $dir wave.txt]] || ![file exists [file join $dir energy.txt]]} {
        error "$tag $corner: ngspice failed: [string range $log end-1500 end]"
    }
    lassign [chk::read_wrdata [file join $dir wave.txt]] times cols
    file delete [file join $dir wave.txt]
    if {![regexp {E\s+(\S+)} [chk::readfile [file join $dir energy.txt]] -> q] || ![string is double -strict $q]} {
        error "$tag $corner: no energy measured (see $dir)"
    }
    set half [expr {$vdd / 2.0}]
    set worst 0; set warc ""; set ntr 0; set bad {}
    set perin {}
    foreach i $ins { dict set perin $i 0 }
    for {set s 1} {$s < [llength $tour]} {incr s} {
        set prev [lindex $tour [expr {$s - 1}]]
        set st [lindex $tour $s]
        set pb [chk::bits $prev $n]; set ib [chk::bits $st $n]
        set e0 [dict get $table $pb]; set e1 [dict get $table $ib]
        set changed [expr {$prev ^ $st}]
        set inp [lindex $ins [expr {$n - 1 - int(log($changed) / log(2) + 0.5)}]]
        set tin [chk::crossing $times [lindex $cols [lsearch $ins $inp]] $half [expr {$s * $T - 1e-12}]]
        for {set o 0} {$o < [llength $outs]} {incr o} {
            set oname [lindex $outs $o]
            set ocol [lindex $cols [expr {$n + $o}]]
            # the output must sit at the model's value at the end of the step
            set v [chk::value_at $times $ocol [expr {($s + 1) * $T - 10e-12}]]
            set e [string index $e1 $o]
            if {!($e eq "1" ? $v >= 0.9 * $vdd : $v <= 0.1 * $vdd)} { lappend bad "$oname=[format %.3f $v] at $ib (expected $e)"; continue }
            if {[string index $e0 $o] eq $e} continue
            incr ntr
            set tout [chk::crossing $times $ocol $half $tin [expr {$e eq "1"}]]
            if {$tout eq {} || $tout > ($s + 1) * $T} { lappend bad "$oname never switched at $pb->$ib"; continue }
            set dl [expr {$tout - $tin}]
            if {$dl > [dict get $perin $inp]} { dict set perin $inp $dl }
            if {$dl > $worst} { set worst $dl; set warc "$inp->$oname [expr {$e eq "1" ? "rise" : "fall"}] ($pb->$ib)" }
        }
    }
    if {[llength $bad]} { error "$tag $corner: [llength $bad] wrong outputs, e.g. [join [lrange $bad 0 2] {; }]" }
    set energy [expr {-$q * $vdd / $ntr}]
    # leakage: DC operating point in every input state
    set d2 [string map [list "* compare" "* leakage"] $head]
    foreach i $ins { append d2 "V_$i $i 0 0\n" }
    append d2 ".control\n"
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set k 0
        foreach i $ins {
            append d2 "alter V_$i dc = [expr {(($v >> ($n - 1 - $k)) & 1) * $vdd}]\n"
            incr k
        }
        append d2 "op\necho \"L \$&i(Vpwr)\" >> leak.txt\ndestroy all\n"
    }
    append d2 ".endc\n.end\n"
    chk::writefile [file join $dir leak.spice] $d2
    set log [chk::run_ngspice $dir leak.spice]
    set ls {}
    if {[file exists [file join $dir leak.txt]]} {
        foreach {- m} [regexp -all -inline {L\s+(\S+)} [chk::readfile [file join $dir leak.txt]]] {
            if {[string is double -strict $m]} { lappend ls [expr {-$m * $vdd}] }
        }
    }
    if {[llength $ls] != (1 << $n)} { error "$tag $corner: [llength $ls] of [expr {1 << $n}] leakage points measured: [string range $log end-800 end]" }
    set leak [expr {[tcl::mathop::+ {*}$ls] / [llength $ls]}]
    return [dict create worst $worst warc $warc perin $perin energy $energy leak $leak ntr $ntr]
}

proc cmp::inst_for {netlist subckt {name {}} {map {}}} {
    # an instance with every pin on the net of its name (VPB on VPWR, VNB on
    # VGND), or on the net map gives for it
    set pins [chk::subckt_pins $netlist $subckt]
    set conn {}
    foreach p $pins {
        if {[dict exists $map $p]} { lappend conn [dict get $map $p]; continue }
        lappend conn [expr {$p eq "VPB" ? "VPWR" : ($p eq "VNB" ? "VGND" : $p)}]
    }
    if {$name eq {}} { set name X$subckt }
    return "$name [join $conn] $subckt"
}

proc cmp::func_cell {fam} {
    # the release cell whose Verilog model gives the function of a family
    foreach c [chk::release] {
        if {[catch {chk::family $c} f] == 0 && $f eq $fam} { return [chk::full $c] }
    }
    error "no release cell of family $fam"
}


proc cmp::resfile {corner unit} {
    return [file join $chk::root build compare $corner [string map {: _ + -} $unit].res]
}

proc cmp::unit {corner unit} {
    variable kitp
    lassign [split $unit :] kind what
    switch -- $kind {
        ours {
            set cell [chk::full $what]
            set f [cmp::need [file join $chk::root build pex $cell.spice] $cell]
            lassign [chk::verilog_ports $cell] ins outs
            set r [cmp::bench $unit [list $f] [cmp::inst_for $f $cell] $ins $outs [chk::truth_table $cell] $corner]
            dict set r area [cmp::our_size $cell]
            dict set r name $cell
        }
        kit {
            set kc $kitp$what
            set f [cmp::need [file join $chk::root build kit $kc.spice] "kit $kc (make compare extracts it)"]
            set fc [cmp::func_cell [chk::family $what]]
            lassign [chk::verilog_ports $fc] ins outs
            set r [cmp::bench $unit [list $f] [cmp::inst_for $f $kc] $ins $outs [chk::truth_table $fc] $corner]
            dict set r area [cmp::kit_size $kc]
            dict set r name $kc
        }
        pair {
            lassign [split $what +] a b
            set ka $kitp$a; set kb $kitp$b
            set fa [cmp::need [file join $chk::root build kit $ka.spice] "kit $ka"]
            set fb [cmp::need [file join $chk::root build kit $kb.spice] "kit $kb"]
            # s1 on the fastest input of fa_B (measured at this corner)
            set rb [cmp::need [cmp::resfile $corner kit:$b] "the kit:$b result of $corner"]
            set perin [dict get [chk::readfile $rb] perin]
            set order [lsort -real -stride 2 -index 1 $perin]
            set fast [lindex $order 0]
            set rest [lmap {p d} [lrange $order 2 end] {set p}]
            set ma {A X1 B X2 CIN X3 COUT COUT SUM s1}
            set mb [list $fast s1 [lindex $rest 0] X4 [lindex $rest 1] CIN COUT CARRY SUM SUM]
            set inst "[cmp::inst_for $fa $ka Xfa1 $ma]\n[cmp::inst_for $fb $kb Xfa2 $mb]"
            set fc [cmp::func_cell cmp42]
            lassign [chk::verilog_ports $fc] ins outs
            set r [cmp::bench $unit [lsort -unique [list $fa $fb]] $inst $ins $outs [chk::truth_table $fc] $corner]
            dict set r area [expr {[cmp::kit_size $ka] + [cmp::kit_size $kb]}]
            dict set r name "$ka + $kb (s1 on $fast)"
        }
        default { error "unknown unit $unit (ours:CELL, kit:CELL, pair:fa_A+fa_B)" }
    }
    dict set r unit $unit
    dict set r corner $corner
    chk::writefile [cmp::resfile $corner $unit] $r\n
    puts [format "COMPARE %s %s: %.1f ps (%s) %.2f fJ %.3f nW %.2f um2" $unit $corner \
        [expr {[dict get $r worst] * 1e12}] [dict get $r warc] [expr {[dict get $r energy] * 1e15}] \
        [expr {[dict get $r leak] * 1e9}] [dict get $r area]]
}

# --- driver: every unit, JOBS at a time, then the report ---------------------

proc cmp::main {jobs corners cells} {
    variable fas
    set release [chk::release]
    set cells [lmap c $cells {chk::short $c}]
    foreach c $cells { if {$c ni $release} { error "$c is not in cells/release.txt" } }
    # jobs: {corner unit deps}
    set todo {}
    set kits {}
    foreach c $cells {
        set k [cmp::kit_of $c]
        if {$k eq {}} continue
        if {$k eq "pairs"} {
            foreach f $fas { lappend kits kit:$f }
        } else { lappend kits $k }
    }
    set kits [lsort -unique $kits]
    foreach corner $corners {
        foreach k $kits { lappend todo [list $corner $k {}] }
        foreach c $cells {
            if {[cmp::kit_of $c] eq {}} continue
            lappend todo [list $corner ours:$c {}]
        }
        if {[lsearch -exact [lmap c $cells {cmp::kit_of $c}] pairs] >= 0} {
            foreach p [cmp::pairs] {
                lappend todo [list $corner $p [list kit:[lindex [split $p +] 1]]]
            }
        }
    }
    foreach j $todo { file delete [cmp::resfile [lindex $j 0] [lindex $j 1]] }
    set ::cmp_failed {}
    set ::cmp_done {}
    set ::cmp_running 0
    set ::cmp_todo $todo
    set ::cmp_jobs $jobs
    cmp::launch
    if {$::cmp_running} { vwait ::cmp_alldone }
    cmp::report $corners $cells
    if {[llength $::cmp_failed]} {
        error "[llength $::cmp_failed] bench(es) failed (in the report): [join $::cmp_failed {; }]"
    }
}

proc cmp::launch {} {
    while {$::cmp_running < $::cmp_jobs} {
        set pick -1
        set k 0
        foreach j $::cmp_todo {
            set ready 1
            foreach d [lindex $j 2] {
                if {"[lindex $j 0] $d" ni $::cmp_done} { set ready 0 }
                if {"[lindex $j 0] $d" in $::cmp_failed} { set ready 1 }
            }
            if {$ready} { set pick $k; break }
            incr k
        }
        if {$pick < 0} break
        set j [lindex $::cmp_todo $pick]
        set ::cmp_todo [lreplace $::cmp_todo $pick $pick]
        lassign $j corner unit
        set fh [open "|[list [info nameofexecutable] [file normalize [info script]] unit $corner $unit] 2>@1" r]
        fconfigure $fh -blocking 0
        set ::cmp_out($fh) ""
        fileevent $fh readable [list cmp::collect $fh $corner $unit]
        incr ::cmp_running
    }
    if {$::cmp_running == 0} { set ::cmp_alldone 1 }
}

proc cmp::collect {fh corner unit} {
    append ::cmp_out($fh) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set rc [catch {close $fh}]
    set text [string trim $::cmp_out($fh)]
    unset ::cmp_out($fh)
    if {$rc || ![file exists [cmp::resfile $corner $unit]] || [dict exists [chk::readfile [cmp::resfile $corner $unit]] error]} {
        lappend ::cmp_failed "$corner $unit"
        puts "FAILED $unit $corner: [lindex [split $text \n] end]"
    } else {
        lappend ::cmp_done "$corner $unit"
        puts [lindex [split $text \n] end]
    }
    flush stdout
    incr ::cmp_running -1
    cmp::launch
}

# --- the report -----------------------------------------------------------------

proc cmp::res {corner unit} {
    set f [cmp::resfile $corner $unit]
    if {![file exists $f]} { return [dict create unit $unit corner $corner error "no result"] }
    return [chk::readfile $f]
}

proc cmp::kitres {corner cell} {
    # the kit result a cell is measured against (cmp42: the fastest pair)
    set k [cmp::kit_of $cell]
    if {$k ne "pairs"} { return [cmp::res $corner $k] }
    set best {}
    foreach p [cmp::pairs] {
        set r [cmp::res $corner $p]
        if {[dict exists $r error]} continue
        if {$best eq {} || [dict get $r worst] < [dict get $best worst]} { set best $r }
    }
    if {$best eq {}} { return [dict create unit pairs corner $corner error "no kit composition measured"] }
    return $best
}

proc cmp::verdicts {cell ours kit} {
    # {name ok text} per target of issue 3
    set fam [chk::family $cell]
    set dO [dict get $ours worst]; set dK [dict get $kit worst]
    set aO [dict get $ours area]; set aK [dict get $kit area]
    set eO [dict get $ours energy]; set eK [dict get $kit energy]
    set red [expr {100.0 * (1 - $dO / $dK)}]
    set out {}
    switch -- $fam {
        fa {
            lappend out [list "delay >=20% below" [expr {$dO <= 0.8 * $dK}] [expr {$red >= 0 ? [format "%.1f%% below" $red] : [format "%.1f%% slower" [expr {-$red}]]}]]
            lappend out [list "area no larger" [expr {$aO <= $aK + 1e-9}] [format "%.2f vs %.2f um2" $aO $aK]]
            lappend out [list "energy no larger" [expr {$eO <= $eK}] [format "%.2f vs %.2f fJ" [expr {$eO * 1e15}] [expr {$eK * 1e15}]]]
        }
        ha - maj3 - xor3 {
            lappend out [list "no slower" [expr {$dO <= $dK}] [format "%.1f vs %.1f ps" [expr {$dO * 1e12}] [expr {$dK * 1e12}]]]
            lappend out [list "no larger" [expr {$aO <= $aK + 1e-9}] [format "%.2f vs %.2f um2" $aO $aK]]
        }
        cmp42 {
            lappend out [list "faster than the fastest 2-fa" [expr {$dO < $dK}] [format "%.1f vs %.1f ps" [expr {$dO * 1e12}] [expr {$dK * 1e12}]]]
            lappend out [list "less area" [expr {$aO < $aK}] [format "%.2f vs %.2f um2" $aO $aK]]
        }
    }
    return $out
}

proc cmp::report {corners cells} {
    variable slew
    variable load
    set md "# Kit comparison\n\n"
    append md "Generated by `make compare` (char/compare.tcl); do not edit.\n\n"
    append md "Same bench for both sides: ngspice, extracted netlists with node and coupling C (Magic, ours from\n"
    append md "build/mag, the kit's own sky130_fd_sc_hd layouts into build/kit), a walk of the input cube making every\n"
    append md "single-input transition in both directions; input slew [format %.1f [expr {$slew * 1000}]] ps (20-80 %, ideal source),\n"
    append md "[format %.2f [expr {$load * 1000}]] fF on every output. Delay: worst input-50 % to output-50 % over all arcs.\n"
    append md "Energy: VPWR energy over the walk / output transitions. Leakage: mean over all input states.\n"
    append md "cmp42 against the fastest of the nine kit fa_A + fa_B compositions (s1 on fa_B's fastest input).\n"
    foreach corner $corners {
        set c [chk::corner $corner]
        append md "\n## $corner ([dict get $c name])\n\n"
        append md "| cell | kit | area um2 | worst delay ps | energy fJ/tr | leakage nW |\n"
        append md "|---|---|---|---|---|---|\n"
        foreach cell $cells {
            if {[cmp::kit_of $cell] eq {}} continue
            set o [cmp::res $corner ours:$cell]
            set k [cmp::kitres $corner $cell]
            if {[dict exists $o error] || [dict exists $k error]} {
                set why {}
                foreach r [list $o $k] {
                    if {[dict exists $r error]} { lappend why "[dict get $r unit]: [string range [dict get $r error] 0 200]" }
                }
                append md "| $cell | [cmp::kit_of $cell] | bench failed: [string map {| / \n { }} [join $why {; }]] ||||\n"
                continue
            }
            append md [format "| %s | %s | %.2f / %.2f | %.1f / %.1f | %.2f / %.2f | %.3f / %.3f |\n" \
                $cell [string map {sky130_fd_sc_hd__ {}} [dict get $k name]] \
                [dict get $o area] [dict get $k area] \
                [expr {[dict get $o worst] * 1e12}] [expr {[dict get $k worst] * 1e12}] \
                [expr {[dict get $o energy] * 1e15}] [expr {[dict get $k energy] * 1e15}] \
                [expr {[dict get $o leak] * 1e9}] [expr {[dict get $k leak] * 1e9}]]
        }
        append md "\nValues: ours / kit. Worst arcs: "
        set arcs {}
        foreach cell $cells {
            if {[cmp::kit_of $cell] eq {}} continue
            set o [cmp::res $corner ours:$cell]
            if {![dict exists $o error]} { lappend arcs "$cell [dict get $o warc]" }
        }
        append md "[join $arcs {; }].\n"
        if {[lsearch -exact [lmap x $cells {cmp::kit_of $x}] pairs] >= 0} {
            append md "\nKit two-fa compositions ($corner): "
            append md [join [lmap p [cmp::pairs] {
                set r [cmp::res $corner $p]
                if {[dict exists $r error]} {
                    string cat "[string range $p 5 end] bench failed"
                } else {
                    format "%s %.1f ps %.2f um2" [string range $p 5 end] [expr {[dict get $r worst] * 1e12}] [dict get $r area]
                }
            }] {; }].\n
        }
    }
    append md "\n## Targets (issue 3)\n\n"
    foreach cell $cells {
        if {[cmp::kit_of $cell] eq {}} continue
        set parts {}
        set all 1
        foreach corner $corners {
            set o [cmp::res $corner ours:$cell]
            set k [cmp::kitres $corner $cell]
            if {[dict exists $o error] || [dict exists $k error]} {
                lappend parts "$corner NOT MEASURED (bench failed)"
                set all 0
                continue
            }
            foreach v [cmp::verdicts $cell $o $k] {
                lassign $v name ok text
                lappend parts "$name $corner [expr {$ok ? "MET" : "MISSED"}] ($text)"
                if {!$ok} { set all 0 }
            }
        }
        append md "- $cell: [expr {$all ? "MET" : "MISSED"}] -- [join $parts {; }]\n"
    }
    chk::writefile [file join $chk::root reports kit_compare.md] $md
    puts "COMPARE report written: reports/kit_compare.md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "unit"} {
        if {[llength $argv] != 3} { puts stderr "usage: tclsh char/compare.tcl unit CORNER UNIT"; exit 2 }
        lassign [lrange $argv 1 2] corner unit
        if {[catch {cmp::unit $corner $unit} err]} {
            # the failure is part of the report
            catch {chk::writefile [cmp::resfile $corner $unit] [dict create unit $unit corner $corner error $err]\n}
            puts "compare: $err"
            exit 1
        }
        exit 0
    }
    if {[lindex $argv 0] eq "kits"} {
        # the kit cells the bench needs for these cells (for the extraction)
        set ks {}
        foreach c [lrange $argv 1 end] {
            set k [cmp::kit_of $c]
            if {$k eq "pairs"} { foreach f $cmp::fas { lappend ks $cmp::kitp$f } } elseif {$k ne {}} { lappend ks $cmp::kitp[string range $k 4 end] }
        }
        puts [lsort -unique $ks]
        exit 0
    }
    if {[lindex $argv 0] eq "report"} {
        # the report again from the results in build/compare (no simulation)
        if {[catch {cmp::report {tt ss} [lmap c [lrange $argv 1 end] {chk::short $c}]} err]} { puts stderr "compare: $err"; exit 1 }
        exit 0
    }
    set jobs 3; set corners {tt ss}; set cells {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -j { set jobs [lindex $argv [incr i]] }
            -corners { set corners [lindex $argv [incr i]] }
            default { lappend cells $a }
        }
    }
    if {![llength $cells]} { puts stderr "usage: tclsh char/compare.tcl ?-j JOBS? ?-corners LIST? CELL..."; exit 2 }
    if {[catch {cmp::main $jobs $corners $cells} err]} { puts stderr "compare: $err"; exit 1 }
}
