#!/usr/bin/env tclsh
# qcrit.tcl -- the Qcrit (SEU injection) flow of issue 5.
#
#   tclsh qcrit/qcrit.tcl run CELL CORNER ?options?      (make qcrit)
#       Qcrit of every internal node x polarity x input vector (bisection),
#       the full charge sweep, failure probabilities; for a hardened cell
#       (family ending in h: fah_1 -> fa_1) also its plain twin, the
#       comparison and the delay/energy penalty of every arc.  Writes
#       reports/qcrit_<cell>_<corner>.md and build/qcrit/<cell>_<corner>/
#       (qcrit.csv, sweep.csv, sweep.svg).
#   tclsh qcrit/qcrit.tcl check CELL CORNER ?options?    (make test)
#       Every protected node (one with a keeper node X_k) must have a
#       higher Qcrit than the same node of the plain twin in every
#       polarity and vector where the twin's node can be upset.  Prints
#       each margin; exit 1 on any failure.
#   tclsh qcrit/qcrit.tcl penalty CELL CORNER ?options?  (make test)
#       Delay and energy of every arc against the plain twin; a missing
#       arc fails.
#   tclsh qcrit/qcrit.tcl func CELL CORNER -case FILE -twin CELL
#       checks/func.tcl on the composed netlist of a test case.
#   tclsh qcrit/qcrit.tcl selftest
#       the charge model and the strike source's delivered charge.
#
# options:
#   -jobs N           parallel ngspice sessions (default qc::jobs; check: 1)
#   -nodes {X Y}      only these nodes (run)
#   -twin CELL        plain twin (default: family without the trailing h)
#   -case FILE        netlist = the plain twin's parasitic netlist plus the
#                     device lines of FILE (tests/cases), subckt and pins
#                     of the twin; CELL is then only a label
#   -drop all|{X ..}  check a copy of the netlist without the CCP (every
#                     device on X_k) of these protected nodes (planted fault)
#   -plant 0|1        check, then the planted fault (-drop all) on the same
#                     plain-twin results; exit 0 only if the check passes
#                     and the planted fault makes it fail
#   -netlist FILE -subckt NAME -logic CELL   another netlist
#   -report FILE      report path (run)
#   -sweep 0|1        run the full sweep (run; default 1)
#
# Constants and their sources: qcrit/config.tcl.

set qc_here [file dirname [file normalize [info script]]]
source [file join $qc_here engine.tcl]
source [file join $qc_here penalty.tcl]
source [file join $qc_here svg.tcl]

proc qc::twin_of {cell} {
    # plain twin of a hardened cell (family ending in h), or {}
    set s [chk::short $cell]
    if {[regexp {^([a-z][a-z0-9]*?)h(lvt)?(_[0-9]+)$} $s -> fam lvt drv] &&
        [file isdirectory [file join $chk::root cells $fam]]} {
        return $fam$lvt$drv
    }
    return {}
}

proc qc::options {args} {
    set o [dict create jobs {} nodes {} twin {} case {} drop {} plant 0 netlist {} subckt {} logic {} report {} sweep 1]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $o $k]} { error "unknown option -$k (known: [join [lmap x [dict keys $o] {string cat - $x}] { }])" }
        dict set o $k $v
    }
    return $o
}

proc qc::make_context {cell corner o} {
    # the context of the cell under test, from the options
    set twin [dict get $o twin]
    set case [dict get $o case]
    set label [chk::short $cell]
    if {$case ne {}} {
        if {$twin eq {}} { error "-case needs -twin (the plain cell whose netlist the case extends)" }
        if {![file exists $case]} { error "case file $case does not exist" }
        set tfull [chk::full $twin]
        set base [file join $chk::root build pex $tfull.spice]
        set label "[chk::short $twin]+[file rootname [file tail $case]]"
        set net [file join $chk::root build qcrit cases $label.spice]
        qc::add_devices $base $tfull $case $net
        return [qc::context $twin $corner -netlist $net -subckt $tfull -label $label]
    }
    set args {}
    foreach k {netlist subckt logic} { if {[dict get $o $k] ne {}} { lappend args -$k [dict get $o $k] } }
    return [qc::context $cell $corner {*}$args -label $label]
}

proc qc::twin_context {cell corner o} {
    set twin [dict get $o twin]
    if {$twin eq {}} { set twin [qc::twin_of $cell] }
    if {$twin eq {}} { return {} }
    return [qc::context $twin $corner]
}

proc qc::index {res} {
    set idx {}
    foreach r $res { dict set idx "[dict get $r node] [dict get $r pol] [dict get $r vec]" $r }
    return $idx
}

proc qc::mid {r} {
    switch -- [dict get $r kind] {
        gt { return $::qc::qmax }
        lt { return $::qc::qmin }
        default { return [expr {([dict get $r lo] + [dict get $r hi]) / 2.0}] }
    }
}

proc qc::lowbound {r} {
    # largest charge known not to upset
    switch -- [dict get $r kind] {
        gt { return $::qc::qmax }
        lt { return 0.0 }
        default { return [dict get $r lo] }
    }
}

proc qc::compare {hres pres nodes} {
    # per protected node, polarity and vector where the plain twin's node
    # can be upset: {node pol vec plain hard ok margin_C margin_pct}
    set hi [qc::index $hres]; set pi [qc::index $pres]
    set out {}
    foreach key [dict keys $pi] {
        lassign $key n pol vec
        if {$n ni $nodes} continue
        set p [dict get $pi $key]
        if {[dict get $p kind] eq "gt"} continue
        if {![dict exists $hi $key]} { error "no hardened result for $key" }
        set h [dict get $hi $key]
        # strictly higher: the hardened cell survives a charge that upsets
        # the plain one (the brackets come from the same bisection grid)
        set ok [expr {[qc::lowbound $h] >= [dict get $p hi] - 1e-21}]
        set m [expr {[qc::mid $h] - [qc::mid $p]}]
        # a margin against "<20" or of ">120" is a lower bound
        set bound [expr {[dict get $p kind] eq "lt" || [dict get $h kind] eq "gt" ? ">=" : ""}]
        lappend out [list $n $pol $vec $p $h $ok $m [expr {100.0 * $m / [qc::mid $p]}] $bound]
    }
    return $out
}

proc qc::probabilities {ctx res} {
    # per node {uniform skewfav skewadv} and totals (nodes weighted equally)
    set per {}
    foreach n [dict get $ctx nodes] {
        set rs [lmap r $res {expr {[dict get $r node] eq $n ? $r : [continue]}}]
        if {![llength $rs]} continue
        dict set per $n [list [qc::p_node $rs uniform] [qc::p_node $rs skewfav] [qc::p_node $rs skewadv]]
    }
    # the total counts the nodes of the logic, not the keeper nodes X_k that
    # a CCP adds (listed with their own probability), so that a hardened cell
    # and its plain twin are compared over the same strike sites
    set keep [qc::keepers [dict get $ctx nodes]]
    set counted [lmap n [dict keys $per] {expr {$n in $keep ? [continue] : $n}}]
    set tot {0 0 0}
    foreach n $counted {
        set tot [lmap a $tot b [dict get $per $n] {expr {$a + $b / [llength $counted]}}]
    }
    return [list $per $tot [llength $counted]]
}

proc qc::write_csv {ctx res file} {
    set s "node,polarity,vector,v_dc_V,state,kind,qcrit_lo_fC,qcrit_hi_fC,dev_at_qmax_V,not_sensitive\n"
    foreach r $res {
        append s [join [list [dict get $r node] [dict get $r pol] [dict get $r vec] [format %.4f [dict get $r v]] \
            [dict get $r state] [dict get $r kind] [format %.3f [expr {[dict get $r lo] * 1e15}]] \
            [format %.3f [expr {[dict get $r hi] * 1e15}]] [format %.4f [dict get $r dev]] [dict get $r ns]] ,]\n
    }
    qc::writefile $file $s
}

proc qc::write_sweep {ctx combos data dir} {
    # sweep.csv (charge x curve) and sweep.svg; returns the curves
    set cols [lmap cb $combos {string cat [lindex $cb 0] : [lindex $cb 1] : [lindex $cb 2]}]
    set s "q_fC,[join $cols ,]\n"
    set first [dict get $data [lindex $combos 0]]
    set nq [expr {[llength $first] / 3}]
    for {set i 0} {$i < $nq} {incr i} {
        set row [list [format %.2f [expr {[lindex $first [expr {3 * $i}]] * 1e15}]]]
        foreach cb $combos { lappend row [format %.4f [lindex [dict get $data $cb] [expr {3 * $i + 1}]]] }
        append s [join $row ,]\n
    }
    qc::writefile [file join $dir sweep.csv] $s
    set curves {}
    foreach cb $combos {
        set pts {}
        foreach {q d f} [dict get $data $cb] { lappend pts [expr {$q * 1e15}] $d }
        lappend curves [list "[lindex $cb 0] [expr {[lindex $cb 1] eq "rm" ? "-Q" : "+Q"}] [qc::vecname $ctx [lindex $cb 2]]" $pts]
    }
    qc::svg_plot [file join $dir sweep.svg] \
        "[dict get $ctx label] [dict get $ctx corner]: peak output deviation vs charge (worst vector per node and polarity)" \
        $curves [dict get $ctx vdd]
    return $curves
}

proc qc::vecname {ctx vec} {
    return "[join [dict get $ctx ins] {}]=$vec"
}

proc qc::worst_table {ctx res} {
    # markdown rows: node | -Q worst (vector) | +Q worst (vector) | sensitive combos
    set rows {}
    foreach n [dict get $ctx nodes] {
        set cells {}
        foreach pol {rm add} {
            set w [qc::worst_vec $res $n $pol]
            if {[dict get $w kind] eq "gt"} {
                set all_ns 1
                foreach r $res { if {[dict get $r node] eq $n && [dict get $r pol] eq $pol && ![dict get $r ns]} { set all_ns 0 } }
                lappend cells [expr {$all_ns ? "n.s." : ">[qc::fc $::qc::qmax]"}]
            } else {
                lappend cells "[qc::fmtq $w] ([dict get $w vec])"
            }
        }
        set nsens 0; set nall 0
        foreach r $res { if {[dict get $r node] eq $n} { incr nall; if {[dict get $r kind] ne "gt"} { incr nsens } } }
        lappend rows [list $n {*}$cells "$nsens/$nall"]
    }
    return $rows
}

proc qc::md_table {head rows} {
    set s "| [join $head { | }] |\n|[string repeat ---| [llength $head]]\n"
    foreach r $rows { append s "| [join $r { | }] |\n" }
    return $s
}

proc qc::full_table {ctx res} {
    # node-polarity rows x vector columns (cells of up to 3 inputs)
    set vecs [qc::vectors $ctx]
    set idx [qc::index $res]
    set rows {}
    foreach n [dict get $ctx nodes] {
        foreach pol {rm add} {
            set row [list "$n [expr {$pol eq "rm" ? "-Q" : "+Q"}]"]
            foreach v $vecs {
                if {[dict exists $idx "$n $pol $v"]} { lappend row [qc::fmtq [dict get $idx "$n $pol $v"]] } else { lappend row - }
            }
            lappend rows $row
        }
    }
    return [qc::md_table [linsert $vecs 0 "node \\ [join [dict get $ctx ins] {}]"] $rows]
}

proc qc::fmtp {p} { return [format %.4f $p] }

proc qc::ranking {ctx res} {
    # nodes by failure probability (uniform), highest first: {node p share qmin_fC}
    lassign [qc::probabilities $ctx $res] per tot ncount
    set l {}
    foreach n [dict keys $per] {
        set p [lindex [dict get $per $n] 0]
        set qm {}
        foreach r $res {
            if {[dict get $r node] ne $n || [dict get $r kind] eq "gt"} continue
            set q [dict get $r hi]
            if {$qm eq {} || $q < $qm} { set qm $q }
        }
        lappend l [list $n $p [expr {[lindex $tot 0] > 0 ? $p / ([lindex $tot 0] * $ncount) : 0}] $qm]
    }
    return [lsort -real -decreasing -index 1 $l]
}

proc qc::run_main {cell corner args} {
    set o [qc::options {*}$args]
    set jobs [expr {[dict get $o jobs] eq {} ? $::qc::jobs : [dict get $o jobs]}]
    set t_all [clock milliseconds]
    set ctx [qc::make_context $cell $corner $o]
    set label [dict get $ctx label]
    set nodes [expr {[dict get $o nodes] eq {} ? [dict get $ctx nodes] : [dict get $o nodes]}]
    qc::check_nodes $ctx $nodes
    set dir [file join $chk::root build qcrit ${label}_$corner]
    set load [lindex [exec cat /proc/loadavg] 0]
    puts "QCRIT $label $corner: [llength $nodes] nodes x 2 polarities x [llength [qc::vectors $ctx]] vectors, $jobs session(s)"
    lassign [qc::bisect $ctx $nodes $jobs] res sb
    qc::write_csv $ctx $res [file join $dir qcrit.csv]
    puts [format "  bisection: %d runs in %.1f s" [dict get $sb runs] [dict get $sb wall]]
    set ss {}
    if {[dict get $o sweep]} {
        set c2 [dict replace $ctx nodes $nodes]
        lassign [qc::sweep $c2 $res $jobs] combos data ss
        qc::write_sweep $c2 $combos $data $dir
        puts [format "  sweep: %d runs in %.1f s" [dict get $ss runs] [dict get $ss wall]]
    }
    set c3 [dict replace $ctx nodes $nodes]
    lassign [qc::probabilities $c3 $res] per tot
    # hardened: plain twin, comparison, penalty
    set pctx [qc::twin_context $cell $corner $o]
    set hard {}
    if {$pctx ne {}} {
        set prot [qc::protected [dict get $ctx nodes]]
        set pnodes [lmap n $nodes {expr {$n in [dict get $pctx nodes] ? $n : [continue]}}]
        dict set pctx work [file join $dir plain_[dict get $pctx label]]
        lassign [qc::bisect $pctx [dict get $pctx nodes] $jobs] pres pb
        puts [format "  plain twin %s bisection: %d runs in %.1f s" [dict get $pctx label] [dict get $pb runs] [dict get $pb wall]]
        lassign [qc::probabilities $pctx $pres] pper ptot
        set cmp [qc::compare $res $pres $prot]
        set pen [qc::penalty [dict replace $ctx work $dir] $pctx]
        puts [format "  penalty: %d runs in %.1f s" [dict get $pen runs] [dict get $pen wall]]
        set hard [dict create twin $pctx prot $prot pres $pres pb $pb pper $pper ptot $ptot cmp $cmp pen $pen]
    }
    set wall [expr {([clock milliseconds] - $t_all) / 1000.0}]
    set rep [dict get $o report]
    if {$rep eq {}} { set rep [file join $chk::root reports qcrit_${label}_$corner.md] }
    qc::writefile $rep [qc::report $c3 $res $sb $ss $per $tot $hard $wall $load $jobs $dir]
    puts "  report: [file tail $rep]"
    foreach r [qc::ranking $c3 $res] {
        lassign $r n p sh qm
        puts [format "  %-6s P(fail|strike) %.4f  share %4.1f%%  lowest Qcrit %s" $n $p [expr {100 * $sh}] \
            [expr {$qm eq {} ? ">[qc::fc $::qc::qmax]" : ($qm <= $::qc::qmin ? "<[qc::fc $::qc::qmin]" : [format %.1f [expr {$qm * 1e15}]])}]]
    }
    puts [format "QCRIT %s %s: total P(fail|strike) %.4f (skew 80/20: %.4f..%.4f), %.1f s" $label $corner {*}$tot $wall]
}

proc qc::report {ctx res sb ss per tot hard wall load jobs dir} {
    set label [dict get $ctx label]; set corner [dict get $ctx corner]
    set fit [qc::fit]
    set rel [string map [list $chk::root/ {}] $dir]
    set s "# Qcrit $label, corner $corner\n\n"
    append s "Regenerate: `make qcrit CELL=$label CORNER=$corner` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).\n\n"
    append s "- netlist: `[string map [list $chk::root/ {}] [dict get $ctx pex]]` (parasitic C), corner [dict get $ctx corner] ([dict get $ctx vdd] V, [dict get $ctx c temp] C); every output loaded with [expr {$::qc::load * 1e15}] fF\n"
    append s "- strike: double exponential, rise [expr {$::qc::tau_rise * 1e12}] ps, decay [expr {$::qc::tau_fall * 1e12}] ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it; ngspice [string map {gear Gear trap trapezoidal} $::qc::method] integration, maximum step [expr {$::qc::tmax * 1e12}] ps\n"
    append s "- fail: any output crosses VDD/2; Qcrit by bisection in [qc::fc $::qc::qmin]..[qc::fc $::qc::qmax] fC to [qc::fc $::qc::tol] fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)\n"
    append s [format "- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = %.3f MeV, f0/A = %.4g, R^2 = %.4f; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely\n\n" \
        [dict get $fit t] [expr {[dict get $fit f0] / [dict get $fit A]}] [dict get $fit r2]]
    append s "## Worst Qcrit per node and polarity (fC, input vector [join [dict get $ctx ins] {}])\n\n"
    set rows {}
    set prot [expr {$hard ne {} ? [dict get $hard prot] : {}}]
    set rank [qc::ranking $ctx $res]
    foreach r [qc::worst_table $ctx $res] {
        set n [lindex $r 0]
        set p [lindex [dict get $per $n] 0]
        set sh [lindex [lsearch -inline -index 0 $rank $n] 2]
        set row [list "[expr {$n in $prot ? "**$n** (CCP)" : $n}]" {*}[lrange $r 1 end] [qc::fmtp $p] [format %.1f%% [expr {100 * $sh}]]]
        if {$hard ne {}} {
            set pper [dict get $hard pper]
            if {[dict exists $pper $n]} { lappend row [qc::fmtp [lindex [dict get $pper $n] 0]] } else { lappend row - }
        }
        lappend rows $row
    }
    set head {node "-Q" "+Q" "upsets/combos" "P(fail)" share}
    if {$hard ne {}} { lappend head "P(fail) plain twin" }
    append s [qc::md_table $head $rows]
    append s [format "\nTotal P(fail | strike) = **%.4f** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: %.4f if each node rests 80%% of the time in its safer state, %.4f if in its weaker one.\n\n" {*}$tot]
    append s "Most error-prone nodes (P share): [join [lmap r [lrange $rank 0 4] {format "%s %.1f%%" [lindex $r 0] [expr {100 * [lindex $r 2]}]}] {, }].\n\n"
    if {[llength [qc::vectors $ctx]] <= 8} {
        append s "## Qcrit, node x polarity x vector (fC)\n\n[qc::full_table $ctx $res]\n"
    } else {
        append s "Full node x polarity x vector table: `$rel/qcrit.csv`.\n\n"
    }
    if {$hard ne {}} {
        set pctx [dict get $hard twin]
        append s "## Against the plain twin [dict get $pctx label]\n\n"
        set ptot [dict get $hard ptot]
        append s [format "Total P(fail | strike): plain %.4f, hardened %.4f, ratio **%.3f** (target <= 0.7 at tt: %s).\n\n" \
            [lindex $ptot 0] [lindex $tot 0] [expr {[lindex $ptot 0] > 0 ? [lindex $tot 0] / [lindex $ptot 0] : 0}] \
            [expr {[lindex $ptot 0] > 0 && [lindex $tot 0] / [lindex $ptot 0] <= 0.7 ? "met" : "missed"}]]
        set rows {}; set minpct {}
        foreach c [dict get $hard cmp] {
            lassign $c n pol vec p h ok m pct bound
            lappend rows [list $n [expr {$pol eq "rm" ? "-Q" : "+Q"}] $vec [qc::fmtq $p] [qc::fmtq $h] \
                [format "%s%+.1f fC (%+.0f%%)%s" $bound [expr {$m * 1e15}] $pct [expr {$ok ? "" : " NOT HIGHER"}]]]
            if {$minpct eq {} || $pct < $minpct} { set minpct $pct }
        }
        append s "Protected nodes, every polarity and vector where the plain node can be upset:\n\n"
        append s [qc::md_table {node pol vector plain hardened margin} $rows]
        set nbad [llength [lsearch -all -index 5 [dict get $hard cmp] 0]]
        append s [format "\n%d of %d higher in the hardened cell; smallest margin %s (target >= +25%% at tt: %s).\n\n" \
            [expr {[llength $rows] - $nbad}] [llength $rows] [expr {$minpct eq {} ? "-" : [format %+.0f%% $minpct]}] \
            [expr {$minpct ne {} && $minpct >= 25 ? "met" : "missed"}]]
        set pen [dict get $hard pen]
        append s [format "### Delay and energy against the plain twin (input slew %g ns, load %g pF, every output)\n\n" $::qc::pen_slew $::qc::pen_load]
        if {[llength [dict get $pen missing]]} {
            append s "**Missing arcs (a failure):** [join [dict get $pen missing] {; }]\n\n"
        }
        set rows [lmap r [dict get $pen rows] {
            lassign $r name dp dh pct
            list $name [format %.1f [expr {$dp * 1e12}]] [format %.1f [expr {$dh * 1e12}]] [format %+.1f%% $pct]
        }]
        append s [qc::md_table {arc "plain ps" "hardened ps" penalty} $rows]
        lassign [dict get $pen worst] wp wn
        append s [format "\nWorst delay penalty %+.1f%% (%s); target <= 10%%: %s.\n\n" $wp $wn [expr {$wp <= 10 ? "met" : "missed"}]]
        set rows [lmap r [dict get $pen erows] {
            lassign $r name ep eh pct
            list $name [format %.1f [expr {$ep * 1e15}]] [format %.1f [expr {$eh * 1e15}]] [format %+.1f%% $pct]
        }]
        append s "Supply energy per input edge (load charge included):\n\n"
        append s [qc::md_table {"input edge, side inputs" "plain fJ" "hardened fJ" penalty} $rows]
        lassign [dict get $pen eworst] ep en
        append s [format "\nWorst energy penalty %+.1f%% (%s).\n\n" $ep $en]
    }
    append s "## Sweep and benchmark\n\n"
    if {$ss ne {}} {
        append s "Peak output deviation from [qc::fc $::qc::qmin] to [qc::fc $::qc::qmax] fC in [qc::fc $::qc::qstep] fC steps, every node and polarity at its worst vector: `$rel/sweep.csv`, plot `$rel/sweep.svg`.\n\n"
    }
    set rows {}
    lappend rows [list "bisection ($label)" [dict get $sb runs] [format %.1f [dict get $sb wall]] [dict get $sb sessions] \
        [format %.1f [expr {[dict get $sb runs] / [dict get $sb wall]}]]]
    if {$ss ne {}} {
        lappend rows [list "full sweep ($label)" [dict get $ss runs] [format %.1f [dict get $ss wall]] [dict get $ss sessions] \
            [format %.1f [expr {[dict get $ss runs] / [dict get $ss wall]}]]]
    }
    if {$hard ne {}} {
        set pb [dict get $hard pb]
        lappend rows [list "bisection (plain twin)" [dict get $pb runs] [format %.1f [dict get $pb wall]] [dict get $pb sessions] \
            [format %.1f [expr {[dict get $pb runs] / [dict get $pb wall]}]]]
        set pen [dict get $hard pen]
        lappend rows [list "arc penalty (both cells)" [dict get $pen runs] [format %.1f [dict get $pen wall]] 1 \
            [format %.1f [expr {[dict get $pen runs] / [dict get $pen wall]}]]]
    }
    append s [qc::md_table {step "transient runs" "wall s" "ngspice sessions" "runs/s"} $rows]
    append s [format "\nWall time of the whole target %.1f s (each session loads the models once, ~4 s); machine load average %s at the start (8 shared cores).\n" $wall $load]
    return $s
}

proc qc::check_main {cell corner args} {
    # protected nodes of a hardened cell against its plain twin.
    # -drop X: check a copy without the CCPs instead (planted fault);
    # -plant 1: the check, then the planted fault on the same plain-twin
    # results (one twin bisection for both); passes only when the check
    # passes and the planted fault is caught.
    set o [qc::options {*}$args]
    set jobs [expr {[dict get $o jobs] eq {} ? 1 : [dict get $o jobs]}]
    set t0 [clock milliseconds]
    set ctx [qc::make_context $cell $corner $o]
    set label [dict get $ctx label]
    set pctx [qc::twin_context $cell $corner $o]
    if {$pctx eq {}} { error "$label: no plain twin (name it with -twin)" }
    set prot [qc::protected [dict get $ctx nodes]]
    if {![llength $prot]} {
        error "$label: no protected node (no keeper node X_k among [join [dict get $ctx nodes] { }])"
    }
    foreach n $prot {
        if {$n ni [dict get $pctx nodes]} { error "$label: protected node $n is not a node of the plain twin [dict get $pctx label] ([join [dict get $pctx nodes] { }])" }
    }
    set work [file join $chk::root build qcrit check "[regsub -all {[^A-Za-z0-9_.+-]} $label _]_$corner"]
    dict set pctx work [file join $work plain]
    set passes {}
    set drop [dict get $o drop]
    if {$drop eq {}} { lappend passes [list check $ctx] }
    # the copy without the CCPs: the planted fault, and in the check the
    # reference for the CCP's own contribution (a hardened twin differs from
    # its plain twin in more than the pair -- low-Vt stage, wider stacks --
    # so beating the plain twin alone does not show the pair works: fah_1
    # without its CCPs still beats fa_1 at tt)
    set dset [expr {$drop eq {} || $drop eq "all" ? $prot : $drop}]
    set net [file join $chk::root build qcrit cases "${label}-noccp_$corner.spice"]
    set nd [qc::drop_ccp [dict get $ctx pex] [dict get $ctx subckt] $dset $net]
    set dctx [qc::context [dict get $ctx cell] $corner -netlist $net -subckt [dict get $ctx subckt] \
        -logic [dict get $ctx cell] -label "$label without the CCP on [join $dset ,]"]
    if {$drop ne {} || [dict get $o plant]} {
        puts "planted fault: $nd device lines on [join [lmap n $dset {string cat $n _k}] {, }] removed -> [string map [list $chk::root/ {}] $net]"
        lappend passes [list plant $dctx]
    }
    lassign [qc::bisect $pctx $prot $jobs] pres pb
    set runs [dict get $pb runs]
    dict set dctx work [file join $work noccp]
    lassign [qc::bisect $dctx $prot $jobs] nres nb
    incr runs [dict get $nb runs]
    set verdict {}
    foreach ps $passes {
        lassign $ps kind hctx
        if {$kind eq "plant"} {
            set hres $nres
        } else {
            dict set hctx work [file join $work $kind]
            lassign [qc::bisect $hctx $prot $jobs] hres hb
            incr runs [dict get $hb runs]
        }
        set bad 0; set worst {}
        foreach {ref rres} [list twin $pres ccp $nres] {
            set cmp [qc::compare $hres $rres $prot]
            set rlabel [expr {$ref eq "twin" ? [dict get $pctx label] : "itself without its CCPs"}]
            puts "[dict get $hctx label] against $rlabel:"
            if {$ref eq "ccp"} {
                # the CCP's own contribution: the cell under check without
                # its pairs (for the planted copy: nothing left to remove)
                set cnet [file join $chk::root build qcrit cases "${label}-${kind}-ccpcount_$corner.spice"]
                # (a copy whose keeper nodes are gone has no pair either)
                if {[catch {qc::drop_ccp [dict get $hctx pex] [dict get $hctx subckt] $dset $cnet} left]} { set left 0 }
                if {!$left} {
                    puts "  no device on [join [lmap n $dset {string cat $n _k}] {, }]: no CCP, it adds nothing  NOT HIGHER"
                    incr bad
                    continue
                }
            }
            foreach n $prot {
                set mine [lsearch -all -inline -index 0 $cmp $n]
                if {![llength $mine]} {
                    if {$ref eq "twin"} {
                        puts "  $n: the plain twin's node is never upset in [qc::fc $::qc::qmin]..[qc::fc $::qc::qmax] fC, so no margin can be shown"
                        incr bad
                    } else {
                        puts "  $n: never upset without its CCP in [qc::fc $::qc::qmin]..[qc::fc $::qc::qmax] fC"
                    }
                    continue
                }
                foreach c $mine {
                    lassign $c n pol vec p h ok m pct bound
                    puts [format "  %-5s %s %s=%s: %-8s %-6s %-8s %-6s margin %2s%+6.1f fC (%+.0f%%)%s" $n \
                        [expr {$pol eq "rm" ? "-Q" : "+Q"}] [join [dict get $ctx ins] {}] $vec \
                        [expr {$ref eq "twin" ? "plain" : "no CCP"}] [qc::fmtq $p] \
                        [expr {$ref eq "twin" ? "hardened" : "with"}] [qc::fmtq $h] \
                        $bound [expr {$m * 1e15}] $pct [expr {$ok ? "" : "  NOT HIGHER"}]]
                    if {!$ok} { incr bad }
                    if {$ref eq "twin" && ($worst eq {} || $pct < [lindex $worst 0])} { set worst [list $pct "$n [expr {$pol eq "rm" ? "-Q" : "+Q"}] $vec"] }
                    if {$ref eq "ccp" && (![info exists cworst] || $pct < [lindex $cworst 0])} { set cworst [list $pct "$n [expr {$pol eq "rm" ? "-Q" : "+Q"}] $vec"] }
                }
            }
            if {$ref eq "twin"} { set ncmp [llength $cmp] }
        }
        set cw [expr {[info exists cworst] ? [format "%+.0f%% (%s)" {*}$cworst] : "-"}]
        unset -nocomplain cworst
        dict set verdict $kind [list $bad [format "%d protected node(s) (%s) vs %s and vs no CCP, %d upsettable combos, %d not higher; smallest margin %s, CCP's own %s" \
            [llength $prot] [join $prot { }] [dict get $pctx label] $ncmp $bad \
            [expr {$worst eq {} ? "-" : [format "%+.0f%% (%s)" {*}$worst]}] $cw]]
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set ok 1
    set tail [format "%d runs, %.1f s" $runs $wall]
    if {[dict exists $verdict plant]} {
        lassign [dict get $verdict plant] bad msg
        # the planted fault must make the check fail
        if {!$bad} { set ok 0 }
        puts "PLANT $label $corner [expr {$bad ? "CAUGHT" : "MISSED"}]: CCP dropped on [join $dset ,]: $msg"
    }
    if {[dict exists $verdict check]} {
        lassign [dict get $verdict check] bad msg
        if {$bad} { set ok 0 }
        set pl [expr {[dict exists $verdict plant] ? "; planted CCP drop [expr {[lindex [dict get $verdict plant] 0] ? "caught" : "MISSED"}]" : ""}]
        puts "QCRIT $label $corner [expr {$ok ? "PASS" : "FAIL"}]: $msg$pl; $tail"
        return $ok
    }
    # -drop alone: report the check's verdict on the damaged copy
    lassign [dict get $verdict plant] bad msg
    puts "QCRIT [dict get [lindex $passes 0 1] label] $corner [expr {$bad ? "FAIL" : "PASS"}]: $msg; $tail"
    return [expr {$bad == 0}]
}

proc qc::penalty_main {cell corner args} {
    set o [qc::options {*}$args]
    set ctx [qc::make_context $cell $corner $o]
    set pctx [qc::twin_context $cell $corner $o]
    if {$pctx eq {}} { error "[dict get $ctx label]: no plain twin (name it with -twin)" }
    set work [file join $chk::root build qcrit penalty "[dict get $ctx label]_$corner"]
    dict set ctx work [file join $work hardened]
    dict set pctx work [file join $work plain]
    set pen [qc::penalty $ctx $pctx]
    foreach r [dict get $pen rows] {
        lassign $r name dp dh pct
        puts [format "  %-40s plain %6.1f ps  hardened %6.1f ps  %+5.1f%%" $name [expr {$dp * 1e12}] [expr {$dh * 1e12}] $pct]
    }
    foreach m [dict get $pen missing] { puts "  MISSING $m" }
    set ok [expr {![llength [dict get $pen missing]] && [llength [dict get $pen rows]]}]
    lassign [dict get $pen worst] wp wn
    lassign [dict get $pen eworst] ep en
    puts [format "PENALTY %s %s %s: %d arcs against %s, %d missing; worst delay %+.1f%% (%s), worst energy %+.1f%% (%s); slew %g ns load %g pF" \
        [dict get $ctx label] $corner [expr {$ok ? "PASS" : "FAIL"}] [llength [dict get $pen rows]] [dict get $pctx label] \
        [llength [dict get $pen missing]] $wp $wn $ep $en $::qc::pen_slew $::qc::pen_load]
    return $ok
}

proc qc::selftest_main {} {
    # the charge model and the strike source, without a cell: the fit of
    # eq. 1 is good, the distribution is normalised and monotone, and the
    # double-exponential source as the flow alters it delivers the charge
    # it is meant to (integrated over a long window into a 1 pF capacitor)
    variable qmin; variable qmax; variable tau_rise; variable tau_fall; variable t_strike
    set bad {}
    set fit [qc::fit]
    if {[dict get $fit r2] < 0.99} { lappend bad "fit R^2 [dict get $fit r2] < 0.99" }
    if {abs([qc::p_exceed $qmin] - 1) > 1e-9 || [qc::p_exceed $qmax] != 0} { lappend bad "P(Q >= qmin) != 1 or P(Q >= qmax) != 0" }
    set prev 1.0
    for {set q 20} {$q <= 120} {incr q 5} {
        set p [qc::p_exceed [expr {$q * 1e-15}]]
        if {$p > $prev + 1e-12} { lappend bad "P(Q >= q) rises at $q fC" }
        set prev $p
    }
    set dir [chk::ngspice_dir [file join $chk::root build qcrit selftest]]
    set d "* strike source calibration\nC1 x 0 1p\nR1 x 0 1e12\n"
    append d "iq0 x 0 EXP(0 0 $t_strike $tau_rise $t_strike $tau_fall)\n.control\nset noaskquit\nlet nrun = 0\n"
    set ctx [dict create outs {} corner tt]
    foreach {q sign} {20e-15 1 77e-15 -1 120e-15 1} {
        append d "let q = $q\n"
        # qc::run_snippet with no outputs: the same alter and tran
        set sn [qc::run_snippet $ctx iq0 $sign]
        set sn [string map [list "tran 1p [qc::tstop tt]" "tran 1p [expr {$t_strike + 60 * $tau_fall}]"] $sn]
        set sn [string map [list "destroy all" "let vend = v(x)\[length(v(x)) - 1\]\necho \"C $q $sign \$&vend\" >> res.txt\ndestroy all"] $sn]
        append d $sn
    }
    append d "echo \"N \$&nrun\" >> res.txt\nquit\n.endc\n.end\n"
    set out [lindex [qc::sessions [list [list $dir $d]]] 0 2]
    set n 0
    foreach l $out {
        if {![regexp {^C (\S+) (\S+) (\S+)} $l -> q sign v]} continue
        incr n
        set got [expr {-$v * 1e-12}]
        set want [expr {$sign * $q}]
        set err [expr {abs($got - $want) / $q}]
        puts [format "  strike %+.0f fC: %+.2f fC delivered (%.2f%%)" [expr {$want * 1e15}] [expr {$got * 1e15}] [expr {100 * $err}]]
        if {$err > 0.01} { lappend bad [format "strike of %g fC delivered %g fC" [expr {$want * 1e15}] [expr {$got * 1e15}]] }
    }
    if {$n != 3} { lappend bad "$n of 3 calibration runs came back" }
    puts [format "QCRIT selftest %s: fit t %.3f MeV f0/A %.4g R^2 %.4f; P(Q>=60 fC) %.4f; strike charge within 1%%%s" \
        [expr {[llength $bad] ? "FAIL" : "PASS"}] [dict get $fit t] [expr {[dict get $fit f0] / [dict get $fit A]}] \
        [dict get $fit r2] [qc::p_exceed 60e-15] [expr {[llength $bad] ? ": [join $bad {; }]" : ""}]]
    return [expr {![llength $bad]}]
}

proc qc::func_main {cell corner args} {
    # checks/func.tcl on the netlist under test (for -case: the composed one)
    set o [qc::options {*}$args]
    set ctx [qc::make_context $cell $corner $o]
    set rc [catch {exec tclsh [file join $chk::root checks func.tcl] [dict get $ctx cell] $corner \
        [file normalize [dict get $ctx pex]] [dict get $ctx subckt] 2>@1} out]
    puts $out
    return [expr {$rc == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh qcrit/qcrit.tcl run|check|penalty|func CELL CORNER ?-option value ...? | selftest"
    if {[lindex $argv 0] eq "selftest"} {
        if {[catch {qc::selftest_main} ok]} { puts "QCRIT selftest FAIL: $ok"; exit 1 }
        exit [expr {$ok ? 0 : 1}]
    }
    if {[llength $argv] < 3} { puts stderr $usage; exit 2 }
    lassign $argv mode cell corner
    set rest [lrange $argv 3 end]
    if {[llength $rest] % 2} { puts stderr $usage; exit 2 }
    # a cell of the release (or one built from a test case) and a known
    # corner, before anything is written
    set rel [chk::release]
    if {[catch {chk::short [chk::full $cell]} short] || ($short ni $rel && ![file exists [file join $chk::root build pex [chk::full $cell].spice]])} {
        puts "QCRIT FAIL: unknown cell '$cell' (cells of cells/release.txt: [join $rel {, }])"
        exit 2
    }
    if {[catch {chk::corner $corner} err]} { puts "QCRIT FAIL: $err"; exit 2 }
    switch -- $mode {
        run { set rc [catch {qc::run_main $cell $corner {*}$rest; set ok 1} err] }
        check { set rc [catch {qc::check_main $cell $corner {*}$rest} ok] ; set err $ok }
        penalty { set rc [catch {qc::penalty_main $cell $corner {*}$rest} ok] ; set err $ok }
        func { set rc [catch {qc::func_main $cell $corner {*}$rest} ok] ; set err $ok }
        default { puts stderr $usage; exit 2 }
    }
    if {$rc} {
        puts "QCRIT $cell $corner FAIL: $err"
        if {[info exists ::env(QC_DEBUG)]} { puts $::errorInfo }
        exit 1
    }
    exit [expr {$ok ? 0 : 1}]
}
