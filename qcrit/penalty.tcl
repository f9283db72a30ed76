# penalty.tcl -- delay and energy of every sensitizing arc of a cell at one
# input slew and one output load (qc::pen_slew, qc::pen_load), with the
# characterizer's own bench (char::simulate of char/char.tcl: one ngspice
# session, one run per input x side-input state, both input edges).
#
# qc::arc_bench CTX -> dict with
#   arcs    {input output state sense} (char::arcs of the truth table)
#   delay   dict "in state out edge" -> s   (edge r/f of the INPUT)
#   energy  dict "in state edge" -> J       (supply energy of the edge,
#                                            the load charge included)
#   runs wall

source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]

proc qc::arc_bench {ctx} {
    # char::simulate (char/char.tcl): one ngspice session, one run per
    # input x side-input state, the input rising then falling; its values
    # per measured output are d1 d2 s1 s2 f1 f2, then q1 q2 c1 c2
    variable pen_slew; variable pen_load
    set vdd [dict get $ctx vdd]
    set ins [dict get $ctx ins]; set outs [dict get $ctx outs]
    set arcs [char::arcs $ins $outs [dict get $ctx table]]
    if {![llength $arcs]} { error "[dict get $ctx label]: no sensitizing arcs" }
    set groups [char::groups $arcs]
    set loads {}
    foreach o $outs { dict set loads $o [list $pen_load] }
    set dir [qc::workdir $ctx arcs]
    file mkdir $dir
    set saved $::char::leakage
    set ::char::leakage 0
    set rc [catch {char::simulate [dict get $ctx cell] [dict get $ctx corner] [dict get $ctx pex] \
        [dict get $ctx subckt] [dict get $ctx pins] $ins $outs $groups [list $pen_slew] $loads 1 $dir} r]
    set ::char::leakage $saved
    if {$rc} { error "[dict get $ctx label] [dict get $ctx corner] arc bench: $r" }
    lassign $r P leak npts wall runs
    set delay {}; set energy {}; set missing {}
    set gi 0
    foreach g $groups {
        lassign $g in state outl
        set sv [chk::bits $state [llength $ins]]
        if {![dict exists $P [list $gi 0 0]]} {
            lappend missing "$in (state $sv): no measurement"
            incr gi; continue
        }
        set vals [dict get $P [list $gi 0 0]]
        set j 0
        foreach os $outl {
            lassign $os out sense
            lassign [lrange $vals [expr {6 * $j}] [expr {6 * $j + 1}]] d1 d2
            foreach {edge d} [list r $d1 f $d2] {
                if {[string is double -strict $d] && $d > 0} {
                    dict set delay "$in $state $out $edge" $d
                } else {
                    lappend missing "$in->$out input $edge (state $sv): $d"
                }
            }
            incr j
        }
        lassign [lrange $vals end-3 end] q1 q2
        foreach {edge q} [list r $q1 f $q2] {
            if {[string is double -strict $q]} { dict set energy "$in $state $edge" [expr {-$q * $vdd}] }
        }
        incr gi
    }
    return [dict create arcs $arcs delay $delay energy $energy missing $missing runs $runs wall $wall]
}

proc qc::penalty {hctx pctx} {
    # compare every arc of the hardened cell with its plain twin; returns
    # dict rows {arc plain hard pct} erows {...} missing {...} worst {pct arc}
    set H [qc::arc_bench $hctx]
    set P [qc::arc_bench $pctx]
    set n [llength [dict get $hctx ins]]
    set missing [concat [lmap m [dict get $H missing] {string cat "hardened: " $m}] \
                        [lmap m [dict get $P missing] {string cat "plain: " $m}]]
    set rows {}; set worst {}
    # every arc of the truth table must have been measured in both
    foreach arc [dict get $H arcs] {
        lassign $arc in out state sense
        foreach edge {r f} {
            set key "$in $state $out $edge"
            if {![dict exists $H delay $key] || ![dict exists $P delay $key]} {
                lappend missing "arc $in->$out input $edge (state [chk::bits $state $n]) not measured in both"
                continue
            }
            set dh [dict get $H delay $key]; set dp [dict get $P delay $key]
            set pct [expr {100.0 * ($dh / $dp - 1)}]
            set oe [expr {($edge eq "r") == ($sense eq "positive_unate") ? "rise" : "fall"}]
            set name "$in [expr {$edge eq "r" ? "rise" : "fall"}] -> $out $oe, [qc::side $hctx $in $state]"
            lappend rows [list $name $dp $dh $pct]
            if {$worst eq {} || $pct > [lindex $worst 0]} { set worst [list $pct $name] }
        }
    }
    # arcs of the plain twin that the hardened cell lacks
    foreach arc [dict get $P arcs] {
        if {$arc ni [dict get $H arcs]} { lappend missing "arc [join $arc { }] of the plain twin is not an arc of the hardened cell" }
    }
    set erows {}; set eworst {}
    foreach key [lsort [dict keys [dict get $H energy]]] {
        if {![dict exists $P energy $key]} { lappend missing "energy $key not measured on the plain twin"; continue }
        lassign $key in state edge
        set eh [dict get $H energy $key]; set ep [dict get $P energy $key]
        set pct [expr {100.0 * ($eh / $ep - 1)}]
        set name "$in [expr {$edge eq "r" ? "rise" : "fall"}], [qc::side $hctx $in $state]"
        lappend erows [list $name $ep $eh $pct]
        if {$eworst eq {} || $pct > [lindex $eworst 0]} { set eworst [list $pct $name] }
    }
    return [dict create rows $rows erows $erows missing $missing worst $worst eworst $eworst \
        runs [expr {[dict get $H runs] + [dict get $P runs]}] wall [expr {[dict get $H wall] + [dict get $P wall]}]]
}

proc qc::side {ctx in state} {
    # "B=0 CIN=1": the other inputs' state
    set ins [dict get $ctx ins]
    set n [llength $ins]
    set t {}
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $ins $i]
        if {$p eq $in} continue
        lappend t "$p=[expr {($state >> ($n - 1 - $i)) & 1}]"
    }
    return [join $t " "]
}
