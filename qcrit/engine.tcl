# engine.tcl -- ngspice sessions of the Qcrit flow.
#
# A "context" (qc::context) names one netlist at one corner: the subckt,
# its input/output pins and truth table, its internal nodes.  qc::bisect
# and qc::sweep split the work by node over at most N ngspice sessions
# running in parallel; each session loads the models once and runs every
# transient of its nodes from one generated control block (alter of the
# strike source, tran, measure, destroy), loop state in ngspice vectors.
#
# Result of one node/polarity/vector ("combo"): dict
#   node pol vec   pol "rm" (charge removed: pulls the node down) or "add"
#   v              DC voltage of the node in that vector
#   state          1 when v > VDD/2
#   kind           gt (no upset at qmax), lt (upset already at qmin), q
#   lo hi          bracket of Qcrit (C): lo survived, hi upset
#   dev            peak output deviation (V) at qmax
#   ns             1 when not sensitive: the polarity pushes the node
#                  toward the rail it already sits at (within 10% VDD)
#                  and qmax does not upset the cell

set qc_dir [file dirname [file normalize [info script]]]
source [file join $qc_dir model.tcl]
source [file join $qc_dir netlist.tcl]
source [file join [file dirname $qc_dir] checks lib.tcl]

proc qc::context {cell corner args} {
    # args: -netlist FILE -subckt NAME -logic CELL -label NAME -cdl FILE
    set o [dict create netlist {} subckt {} logic {} label {} cdl {}]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $o $k]} { error "unknown option -$k" }
        dict set o $k $v
    }
    set full [chk::full $cell]
    set c [chk::corner $corner]
    set pex [dict get $o netlist]
    if {$pex eq {}} { set pex [file join $chk::root build pex $full.spice] }
    if {![file exists $pex]} { error "$full: no extracted netlist $pex (make cells)" }
    set subckt [dict get $o subckt]
    if {$subckt eq {}} { set subckt $full }
    set logic [dict get $o logic]
    if {$logic eq {}} { set logic $full }
    set logic [chk::full $logic]
    lassign [chk::verilog_ports $logic] ins outs
    set table [chk::truth_table $logic]
    lassign [qc::subckt_body $pex $subckt] pins body
    foreach p [concat $ins $outs VGND VPWR] {
        if {$p ni $pins} { error "$subckt: pin $p (Verilog model of [chk::short $logic]) is not a pin of $pex ($pins)" }
    }
    set cdl [dict get $o cdl]
    if {$cdl eq {}} {
        set cdl [file join $chk::root cells [chk::family $full] $full.cdl]
    }
    set nodes [qc::internal_nodes $pex $subckt $cdl]
    if {![llength $nodes]} { error "$subckt: no internal nodes in $pex" }
    set label [dict get $o label]
    if {$label eq {}} { set label [chk::short $full] }
    return [dict create cell $full label $label corner $corner c $c vdd [dict get $c vdd] \
        pex $pex subckt $subckt pins $pins ins $ins outs $outs table $table nodes $nodes cdl $cdl]
}

proc qc::check_nodes {ctx nodes} {
    # an unknown node name is an error listing the cell's nodes
    foreach n $nodes {
        if {$n ni [dict get $ctx nodes]} {
            error "[dict get $ctx label]: unknown node '$n'; internal nodes: [join [dict get $ctx nodes] { }]"
        }
    }
}

proc qc::vectors {ctx} {
    set n [llength [dict get $ctx ins]]
    set out {}
    for {set v 0} {$v < (1 << $n)} {incr v} { lappend out [chk::bits $v $n] }
    return $out
}

proc qc::tstop {corner} {
    variable t_strike; variable tau_fall; variable t_after_k; variable ss_stretch
    set k [expr {$corner eq "ss" ? $ss_stretch : 1.0}]
    return [expr {$t_strike + $k * $t_after_k * $tau_fall}]
}

proc qc::src {k} { return iq$k }

proc qc::deck_head {ctx nodes} {
    # DUT, supplies, DC inputs, loads, one strike source per node (0 A)
    variable load; variable t_strike; variable tau_rise; variable tau_fall; variable method
    set c [dict get $ctx c]
    set d "* Qcrit [dict get $ctx label] [dict get $ctx corner]\n"
    append d ".lib \"[file join $chk::pdk libs.tech combined sky130.lib.spice]\" [dict get $c lib]\n"
    append d ".include \"[dict get $ctx pex]\"\n.temp [dict get $c temp]\n.option noinit method=$method\n"
    append d "Vpwr VPWR 0 [dict get $ctx vdd]\nVgnd VGND 0 0\n"
    set conn [lmap p [dict get $ctx pins] {expr {$p eq "VPB" ? "VPWR" : ($p eq "VNB" ? "VGND" : $p)}}]
    append d "Xdut [join $conn] [dict get $ctx subckt]\n"
    foreach i [dict get $ctx ins] { append d "V$i $i 0 DC 0\n" }
    foreach o [dict get $ctx outs] { append d "Cl$o $o 0 $load\n" }
    set k 0
    foreach n $nodes {
        append d "[qc::src $k] xdut.$n 0 EXP(0 0 $t_strike $tau_rise $t_strike $tau_fall)\n"
        incr k
    }
    append d ".control\nset noaskquit\nlet nrun = 0\nlet h = [expr {[dict get $ctx vdd] / 2.0}]\n"
    return $d
}

proc qc::set_inputs {ctx vec} {
    set d ""
    set k 0
    foreach i [dict get $ctx ins] {
        append d "alter @v[string tolower $i]\[dc\] = [expr {[string index $vec $k] * [dict get $ctx vdd]}]\n"
        incr k
    }
    return $d
}

proc qc::run_snippet {ctx src sign} {
    # one strike of charge q (ngspice vector) on source src; sets f (1 when
    # an output crossed VDD/2) and dev (peak output deviation)
    variable t_strike; variable tau_rise; variable tau_fall; variable tmax
    set d "let amp = $sign * q / [expr {$tau_fall - $tau_rise}]\n"
    append d "alter @$src\[exp\] = \[ 0 \$&amp $t_strike $tau_rise $t_strike $tau_fall \]\n"
    append d "tran 1p [qc::tstop [dict get $ctx corner]] 0 $tmax\n"
    # vectors made after tran live in its plot, which `destroy all' drops:
    # the verdict crosses over in shell variables
    append d "let tf = 0\nlet td = 0\n"
    foreach o [dict get $ctx outs] {
        set v "v([string tolower $o])"
        append d "let o0 = ${v}\[0\]\nlet mx = vecmax($v)\nlet mn = vecmin($v)\n"
        append d "if mx - o0 > td\n  let td = mx - o0\nend\nif o0 - mn > td\n  let td = o0 - mn\nend\n"
        append d "if o0 > h\n  if mn < h\n    let tf = 1\n  end\nelse\n  if mx > h\n    let tf = 1\n  end\nend\n"
    }
    append d "set sf = \"\$&tf\"\nset sd = \"\$&td\"\ndestroy all\n"
    append d "let f = \$sf\nlet dev = \$sd\nlet nrun = nrun + 1\n"
    return $d
}

proc qc::reset_src {src} {
    variable t_strike; variable tau_rise; variable tau_fall
    return "alter @$src\[exp\] = \[ 0 0 $t_strike $tau_rise $t_strike $tau_fall \]\n"
}

proc qc::dc_block {ctx nodes} {
    # DC voltage of every node in every vector
    set d ""
    foreach vec [qc::vectors $ctx] {
        append d [qc::set_inputs $ctx $vec]
        append d "op\n"
        append d "echo \"D $vec [join [lmap n $nodes {string cat {$&v(xdut.} [string tolower $n] {)}}]]\" >> res.txt\n"
        append d "destroy all\n"
    }
    return $d
}

proc qc::bisect_deck {ctx nodes} {
    variable qmin; variable qmax; variable tol
    set d [qc::deck_head $ctx $nodes]
    append d [qc::dc_block $ctx $nodes]
    foreach vec [qc::vectors $ctx] {
        append d [qc::set_inputs $ctx $vec]
        set k 0
        foreach n $nodes {
            set src [qc::src $k]
            foreach {pol sign} {rm 1 add -1} {
                set tag "$n $pol $vec"
                append d "let q = $qmax\n" [qc::run_snippet $ctx $src $sign]
                append d "let dmax = dev\n"
                append d "if f < 0.5\n  echo \"R $tag gt 0 0 \$&dmax\" >> res.txt\nelse\n"
                append d "let q = $qmin\n" [qc::run_snippet $ctx $src $sign]
                append d "if f > 0.5\n  echo \"R $tag lt 0 $qmin \$&dmax\" >> res.txt\nelse\n"
                append d "let lo = $qmin\nlet hi = $qmax\n"
                append d "while hi - lo > $tol\nlet q = (lo + hi) / 2\n" [qc::run_snippet $ctx $src $sign]
                append d "if f > 0.5\n  let hi = q\nelse\n  let lo = q\nend\nend\n"
                append d "echo \"R $tag q \$&lo \$&hi \$&dmax\" >> res.txt\nend\nend\n"
            }
            append d [qc::reset_src $src]
            incr k
        }
    }
    append d "echo \"N \$&nrun\" >> res.txt\nquit\n.endc\n.end\n"
    return $d
}

proc qc::sweep_deck {ctx nodes combos} {
    # combos: {node pol vec} (nodes: this session's nodes); every charge
    # from qmin in qstep steps up to qmax
    variable qmin; variable qmax; variable qstep
    set d [qc::deck_head $ctx $nodes]
    foreach cb $combos {
        lassign $cb n pol vec
        set src [qc::src [lsearch -exact $nodes $n]]
        set sign [expr {$pol eq "rm" ? 1 : -1}]
        append d [qc::set_inputs $ctx $vec]
        append d "let q = $qmin\nwhile q < [expr {$qmax + $qstep / 100}]\n"
        append d [qc::run_snippet $ctx $src $sign]
        append d "echo \"S $n $pol $vec \$&q \$&dev \$&f\" >> res.txt\nlet q = q + $qstep\nend\n"
        append d [qc::reset_src $src]
    }
    append d "echo \"N \$&nrun\" >> res.txt\nquit\n.endc\n.end\n"
    return $d
}

proc qc::groups_of {items n} {
    # items into at most n groups, round robin
    set n [expr {max(1, min($n, [llength $items]))}]
    set g [lrepeat $n {}]
    set k 0
    foreach it $items { lset g [expr {$k % $n}] [concat [lindex $g [expr {$k % $n}]] [list $it]]; incr k }
    return $g
}

proc qc::sessions {decks} {
    # run decks ({dir text} each) in parallel, one ngspice each; returns
    # per deck {dir wall_s lines}
    set pending {}
    set ::qc::left 0
    foreach dk $decks {
        lassign $dk dir text
        # (one ngspice thread per session: chk::ngspice_dir)
        chk::ngspice_dir $dir
        file delete [file join $dir res.txt]
        qc::writefile [file join $dir deck.spice] $text
        set here [pwd]
        cd $dir
        set fh [open "|ngspice -b deck.spice 2>@1" r]
        cd $here
        fconfigure $fh -blocking 0
        set ::qc::log($fh) ""
        set ::qc::t0($fh) [clock milliseconds]
        set ::qc::dirof($fh) $dir
        fileevent $fh readable [list qc::collect $fh]
        incr ::qc::left
        lappend pending $fh
    }
    while {$::qc::left > 0} { vwait ::qc::left }
    set out {}
    foreach fh $pending {
        set dir $::qc::dirof($fh)
        qc::writefile [file join $dir ngspice.log] $::qc::log($fh)
        set f [file join $dir res.txt]
        if {![file exists $f]} { error "ngspice wrote no results in $dir; see $dir/ngspice.log" }
        set lines [split [string trim [qc::readfile $f]] \n]
        if {![llength [lsearch -all -inline $lines {N *}]]} {
            error "ngspice session in $dir stopped before its end; see $dir/ngspice.log"
        }
        lappend out [list $dir $::qc::wall($fh) $lines]
    }
    return $out
}

proc qc::collect {fh} {
    append ::qc::log($fh) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    catch {close $fh}
    set ::qc::wall($fh) [expr {([clock milliseconds] - $::qc::t0($fh)) / 1000.0}]
    incr ::qc::left -1
}

proc qc::workdir {ctx what} {
    # run folder; a context may carry its own (work) so that concurrent
    # checks sharing a plain twin do not share folders
    if {[dict exists $ctx work]} { return [file join [dict get $ctx work] $what] }
    return [file join $chk::root build qcrit "[dict get $ctx label]_[dict get $ctx corner]" $what]
}

proc qc::bisect {ctx nodes jobs} {
    # Qcrit of every node x polarity x vector; returns {results stats}
    qc::check_nodes $ctx $nodes
    set vdd [dict get $ctx vdd]
    set decks {}
    set k 0
    set groups [qc::groups_of $nodes $jobs]
    foreach g $groups {
        lappend decks [list [qc::workdir $ctx bisect$k] [qc::bisect_deck $ctx $g]]
        incr k
    }
    set t0 [clock milliseconds]
    set ses [qc::sessions $decks]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set res {}; set nrun 0; set swall {}
    foreach s $ses g $groups {
        lassign $s dir w lines
        lappend swall $w
        set dc {}
        foreach l $lines {
            set f [regexp -all -inline {\S+} $l]
            switch -- [lindex $f 0] {
                D { dict set dc [lindex $f 1] [lrange $f 2 end] }
                N { incr nrun [expr {int([lindex $f 1])}] }
                R {
                    lassign [lrange $f 1 end] n pol vec kind lo hi dev
                    set v [lindex [dict get $dc $vec] [lsearch -exact $g $n]]
                    set r [dict create node $n pol $pol vec $vec v $v state [expr {$v > $vdd / 2.0}] \
                        kind $kind lo $lo hi $hi dev $dev]
                    set rail [expr {$pol eq "rm" ? $v < 0.1 * $vdd : $v > 0.9 * $vdd}]
                    dict set r ns [expr {$rail && $kind eq "gt"}]
                    lappend res $r
                }
            }
        }
    }
    set want [expr {[llength $nodes] * 2 * (1 << [llength [dict get $ctx ins]])}]
    if {[llength $res] != $want} {
        error "[dict get $ctx label] [dict get $ctx corner]: [llength $res] of $want Qcrit results came back; see [qc::workdir $ctx bisect0]/ngspice.log"
    }
    return [list $res [dict create wall $wall runs $nrun sessions [llength $groups] session_wall $swall]]
}

proc qc::worst_vec {res node pol} {
    # the vector with the lowest Qcrit of node/polarity (lt < q < gt; among
    # gt the largest deviation at qmax); {} when none
    set best {}; set bkey {}
    foreach r $res {
        if {[dict get $r node] ne $node || [dict get $r pol] ne $pol} continue
        switch -- [dict get $r kind] {
            lt { set key [list 0 0] }
            q { set key [list 1 [dict get $r hi]] }
            gt { set key [list 2 [expr {-[dict get $r dev]}]] }
        }
        if {$bkey eq {} || [lindex $key 0] < [lindex $bkey 0] ||
            ([lindex $key 0] == [lindex $bkey 0] && [lindex $key 1] < [lindex $bkey 1])} {
            set bkey $key; set best $r
        }
    }
    return $best
}

proc qc::sweep {ctx res jobs} {
    # peak output deviation vs charge for every node and polarity at its
    # worst vector; returns {combos data stats}, data: dict combo -> {q dev f ...}
    set combos {}
    foreach n [dict get $ctx nodes] {
        foreach pol {rm add} {
            set w [qc::worst_vec $res $n $pol]
            lappend combos [list $n $pol [dict get $w vec]]
        }
    }
    set groups [qc::groups_of [dict get $ctx nodes] $jobs]
    set decks {}
    set k 0
    foreach g $groups {
        set cs [lmap cb $combos {expr {[lindex $cb 0] in $g ? $cb : [continue]}}]
        lappend decks [list [qc::workdir $ctx sweep$k] [qc::sweep_deck $ctx $g $cs]]
        incr k
    }
    set t0 [clock milliseconds]
    set ses [qc::sessions $decks]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set data {}; set nrun 0
    foreach s $ses {
        foreach l [lindex $s 2] {
            set f [regexp -all -inline {\S+} $l]
            switch -- [lindex $f 0] {
                S { dict lappend data [lrange $f 1 3] [lindex $f 4] [lindex $f 5] [lindex $f 6] }
                N { incr nrun [expr {int([lindex $f 1])}] }
            }
        }
    }
    return [list $combos $data [dict create wall $wall runs $nrun sessions [llength $groups]]]
}

proc qc::fmtq {r} {
    # Qcrit of one result for tables (fC)
    switch -- [dict get $r kind] {
        gt { return [expr {[dict get $r ns] ? "n.s." : ">[qc::fc $::qc::qmax]"}] }
        lt { return "<[qc::fc $::qc::qmin]" }
        default { return [format %.1f [expr {[dict get $r hi] * 1e15}]] }
    }
}

proc qc::fc {q} { return [format %g [expr {round($q * 1e15 * 100) / 100.0}]] }
