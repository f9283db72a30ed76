# model.tcl -- the charge distribution of the paper (section 2) and the
# failure probability of a node given a strike.
#
# qc::fit               -> dict A t f0 r2 (eq. 1 fitted to the spectrum)
# qc::p_exceed Q        -> probability that a strike deposits at least Q (C)
# qc::p_node RESULTS    -> failure probability of one node given a strike

source [file join [file dirname [file normalize [info script]]] config.tcl]

proc qc::spectrum {e} {
    # reference flux at energy e (MeV), config.tcl
    variable spectrum
    lassign $spectrum a1 b1 c1 a2 b2 c2
    set l [expr {log($e)}]
    return [expr {$a1 * exp($b1 * $l * $l + $c1 * $l) + $a2 * exp($b2 * $l * $l + $c2 * $l)}]
}

proc qc::fit_linear {t xs ys} {
    # least squares A, f0 of A exp(-x/t) + f0 for a fixed t; returns {A f0 sse}
    set n [llength $xs]
    set su 0; set suu 0; set sy 0; set suy 0
    foreach x $xs y $ys {
        set u [expr {exp(-$x / $t)}]
        set su [expr {$su + $u}]; set suu [expr {$suu + $u * $u}]
        set sy [expr {$sy + $y}]; set suy [expr {$suy + $u * $y}]
    }
    set det [expr {$n * $suu - $su * $su}]
    set A [expr {($n * $suy - $su * $sy) / $det}]
    set f0 [expr {($sy - $A * $su) / $n}]
    set sse 0
    foreach x $xs y $ys { set sse [expr {$sse + ($y - $A * exp(-$x / $t) - $f0) ** 2}] }
    return [list $A $f0 $sse]
}

proc qc::fit {} {
    # eq. 1 fitted to the reference spectrum at fit_points (golden section
    # on t, linear least squares in A and f0); memoised
    variable fitres
    variable fit_points
    if {[info exists fitres]} { return $fitres }
    set xs $fit_points
    set ys [lmap e $xs {qc::spectrum $e}]
    set g [expr {(sqrt(5.0) - 1) / 2}]
    set a 0.05; set b 50.0
    set c [expr {$b - $g * ($b - $a)}]; set d [expr {$a + $g * ($b - $a)}]
    for {set i 0} {$i < 200} {incr i} {
        if {[lindex [qc::fit_linear $c $xs $ys] 2] < [lindex [qc::fit_linear $d $xs $ys] 2]} {
            set b $d
        } else {
            set a $c
        }
        set c [expr {$b - $g * ($b - $a)}]; set d [expr {$a + $g * ($b - $a)}]
    }
    set t [expr {($a + $b) / 2}]
    lassign [qc::fit_linear $t $xs $ys] A f0 sse
    set m 0
    foreach y $ys { set m [expr {$m + $y / [llength $ys]}] }
    set sst 0
    foreach y $ys { set sst [expr {$sst + ($y - $m) ** 2}] }
    set fitres [dict create A $A t $t f0 $f0 r2 [expr {1 - $sse / $sst}]]
    return $fitres
}

proc qc::flux_integral {e0 e1} {
    # integral of the fitted flux from e0 to e1 MeV
    set f [qc::fit]
    set A [dict get $f A]; set t [dict get $f t]; set f0 [dict get $f f0]
    return [expr {$A * $t * (exp(-$e0 / $t) - exp(-$e1 / $t)) + $f0 * ($e1 - $e0)}]
}

proc qc::p_exceed {q} {
    # P(deposited charge >= q) under the normalised distribution on
    # qmin..qmax; q in coulombs
    variable qmin; variable qmax; variable fc_per_mev
    if {$q <= $qmin} { return 1.0 }
    if {$q >= $qmax} { return 0.0 }
    set e0 [expr {$qmin * 1e15 / $fc_per_mev}]
    set e1 [expr {$qmax * 1e15 / $fc_per_mev}]
    set e [expr {$q * 1e15 / $fc_per_mev}]
    return [expr {[qc::flux_integral $e $e1] / [qc::flux_integral $e0 $e1]}]
}

proc qc::p_combo {r} {
    # failure probability given a strike of one node/polarity/vector result
    # r = dict with kind (gt|lt|q) and hi (smallest charge seen to fail)
    switch -- [dict get $r kind] {
        gt { return 0.0 }
        lt { return 1.0 }
        default { return [qc::p_exceed [dict get $r hi]] }
    }
}

proc qc::p_node {rs {mode uniform}} {
    # failure probability of one node given a strike on it.  rs: the
    # results of this node over every polarity and input vector, each a
    # dict with pol, vec, state (1 high / 0 low at DC) and kind/hi.
    # uniform: inputs equally likely, both polarities equally likely (the
    # paper's "positive and negative pulse at both DC high and low
    # inputs").  skewfav / skewadv: the node rests qc::skew of the time in
    # the state where it fails less (fav) or more (adv) often (paper 3.4),
    # the vectors within one state equally likely.
    variable skew
    set sum {0 0.0 1 0.0}; set cnt {0 0 1 0}
    foreach r $rs {
        set s [dict get $r state]
        dict set sum $s [expr {[dict get $sum $s] + [qc::p_combo $r]}]
        dict incr cnt $s
    }
    set tot [expr {[dict get $cnt 0] + [dict get $cnt 1]}]
    if {$tot == 0} { error "no results for a node" }
    if {$mode eq "uniform"} { return [expr {([dict get $sum 0] + [dict get $sum 1]) / $tot}] }
    # per state mean (a state the node never takes counts as 0 and its
    # weight goes to the other one)
    set p {}
    foreach s {0 1} {
        dict set p $s [expr {[dict get $cnt $s] ? [dict get $sum $s] / [dict get $cnt $s] : {}}]
    }
    if {[dict get $p 0] eq {}} { return [dict get $p 1] }
    if {[dict get $p 1] eq {}} { return [dict get $p 0] }
    set lo [expr {min([dict get $p 0], [dict get $p 1])}]
    set hi [expr {max([dict get $p 0], [dict get $p 1])}]
    if {$mode eq "skewfav"} { return [expr {$skew * $lo + (1 - $skew) * $hi}] }
    if {$mode eq "skewadv"} { return [expr {$skew * $hi + (1 - $skew) * $lo}] }
    error "unknown probability mode $mode"
}
