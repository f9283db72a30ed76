#!/usr/bin/env tclsh
# char.tcl -- NLDM characterization of one cell at one corner.
#
#   tclsh char/char.tcl CELL CORNER ?-out FILE? ?-netlist SPICE? ?-subckt NAME?
#                       ?-kitref KITCELL? ?-dir RUNDIR? ?-area UM2?
#   tclsh char/char.tcl -render CELL CORNER ?-out FILE? ?-dir RUNDIR?
#   tclsh char/char.tcl -verify CELL CORNER ?-lib FILE? ?-dir RUNDIR?
#
# (-render: the Liberty again from the raw results RUNDIR/points.tcl of the
# last run, no simulation (make lib-render); -verify: a Liberty against them:
# every state in one group of its arc, groups the maximum of their states.)
#
# (-netlist/-subckt: characterize another netlist with CELL's function and
# pins, e.g. the kit's extracted sky130_fd_sc_hd__fa_1 with CELL fa_1.)
#
# Simulates the cell's parasitic netlist (build/pex/<cell>.spice) in ONE
# ngspice session (models loaded once; every point is an alter + tran in a
# control loop) and writes cells/<family>/anvil_sc_hd__<cell>__<corner>.lib:
#  - every sensitizing arc: for each output, input and state of the other
#    inputs in which the output follows the input, its tables under its
#    `when' condition (so no side-input state is left out); states of one
#    arc whose tables agree within merge_tol_timing (timing) or
#    merge_tol_power (internal_power) share one group whose `when' is the
#    OR of theirs and whose tables are the element-wise maximum (see
#    "merging" below);
#  - cell_rise/cell_fall (50%-50%), rise/fall_transition (20%-80%, slew
#    derate 1 as the kit), on the slew and load indices of the kit's
#    comparable cell in the kit Liberty of the same corner (loads per
#    output pin as the kit's pin of the same name);
#  - rise/fall_power: internal energy per output transition: the energy
#    drawn from VPWR, less C V^2 of the rising outputs, shared by the
#    switching outputs, plus C V^2/2 for a rising, minus for a falling one
#    (the kit's split);
#  - input pin capacitance (rise/fall) from the input source charge;
#  - leakage power for every input state (DC operating points);
#  - function strings (prime implicants) from the cell's Verilog model.
# The run log and the raw results (points.tcl, what the Liberty is rendered
# from) go to build/char/<cell>_<corner>/.

source [file join [file dirname [file dirname [file normalize [info script]]]] checks lib.tcl]

namespace eval char {
    variable here [file dirname [file normalize [info script]]]
    variable kitlib $chk::pdk/libs.ref/sky130_fd_sc_hd/lib
    # time step: the largest step of a run is 1/div of an output edge
    # estimate (f x (est0 + est_per_pf x load) + est_k x ramp, f = 2 at ss,
    # else 1; with tmax_ramp 1 also never above 1/div of the input ramp),
    # kept between tmax_min and tmax_max.  Window: each edge gets settle_k
    # times the settle time predicted from the points measured before
    # (settle_min for the first point of an arc, settle_per_pf x load for
    # the first load step) plus settle_pad, at least the ramp; a point that
    # has not settled is run again with twice the window, up to retries
    # times.  Measured on maj3_2 at tt against div 100 / tmax_min 0.2 ps
    # with fixed windows: see reports/char_bench.md.
    variable tmax_min 1e-12
    variable tmax_max 1.0
    variable tmax_ramp 0
    variable div 20
    variable est0 20e-12
    variable est_per_pf 8e-9
    variable est_k 0.03
    variable settle_min 1e-9
    variable settle_k 1.3
    variable settle_pad 20e-12
    variable settle_per_pf 25e-9
    variable retries 4
    variable options ""
    variable leakage 1
    if {[info exists ::env(ANVIL_CHAR)]} { foreach {k v} $::env(ANVIL_CHAR) { set $k $v } }
}

# --- the kit's index grid ------------------------------------------------------

proc char::kit_indices {kitcell corner} {
    # {slews {outpin loads ...}} of a kit cell in the kit Liberty of the
    # corner: the slew index of its first delay table and, per output pin,
    # the load index of that pin's first delay table (ns, pF)
    variable kitlib
    set c [chk::corner $corner]
    set f [file join $kitlib sky130_fd_sc_hd__[dict get $c name].lib]
    set fh [open $f]
    set inside 0
    set slews {}
    set loads {}
    set pin {}
    while {[gets $fh line] >= 0} {
        if {!$inside} {
            if {[string match "*cell (\"$kitcell\")*" $line]} { set inside 1 }
            continue
        }
        if {[regexp {^\s{4}cell \(} $line]} break
        if {[regexp {^\s+pin \("([^"]+)"\)} $line -> pin]} continue
        if {[string match "*cell_rise*" $line] && ![dict exists $loads $pin]} {
            gets $fh l1; gets $fh l2
            regexp {index_1\("([^"]*)"\)} $l1 -> i1
            regexp {index_2\("([^"]*)"\)} $l2 -> i2
            if {$slews eq {}} { set slews [lmap v [split $i1 ,] {string trim $v}] }
            dict set loads $pin [lmap v [split $i2 ,] {string trim $v}]
        }
    }
    close $fh
    if {$slews eq {}} { error "no delay table for $kitcell in $f" }
    return [list $slews $loads]
}

proc char::out_loads {outs kitloads} {
    # each output takes the load index of the kit output of the same name,
    # else of the kit cell's first output
    set out {}
    set first [lindex [dict values $kitloads] 0]
    foreach o $outs {
        dict set out $o [expr {[dict exists $kitloads $o] ? [dict get $kitloads $o] : $first}]
    }
    return $out
}

proc char::kit_ref {cell} {
    # the kit cell whose index grid a cell uses: same function and drive
    # when the kit has it (fa, ha, maj3, xor3), else the nearest drive
    set s [chk::short $cell]
    regexp {^([a-z0-9]+?)(lvt)?_([0-9]+)} $s -> fam - drive
    set map {fa fa fah fa ha ha hah ha maj3 maj3 xor3 xor3 cmp42 fa cmp42h fa ccp inv}
    set k [dict get $map $fam]
    foreach d [list $drive 2 1 4] {
        set c sky130_fd_sc_hd__${k}_$d
        if {![catch {char::kit_indices $c tt}]} { return $c }
    }
    error "no kit reference for $cell"
}

# --- arcs from the truth table -------------------------------------------------------

proc char::arcs {ins outs table} {
    # {input output sidestate sense} for every state of the other inputs in
    # which the output follows the input
    set n [llength $ins]
    set out {}
    for {set o 0} {$o < [llength $outs]} {incr o} {
        for {set i 0} {$i < $n} {incr i} {
            set bit [expr {$n - 1 - $i}]
            for {set v 0} {$v < (1 << $n)} {incr v} {
                if {($v >> $bit) & 1} continue
                set v1 [expr {$v | (1 << $bit)}]
                set e0 [string index [dict get $table [chk::bits $v $n]] $o]
                set e1 [string index [dict get $table [chk::bits $v1 $n]] $o]
                if {$e0 eq $e1} continue
                lappend out [list [lindex $ins $i] [lindex $outs $o] $v [expr {$e1 eq "1" ? "positive_unate" : "negative_unate"}]]
            }
        }
    }
    return $out
}

proc char::groups {arcs} {
    # arcs grouped by input and side-input state: {input state {{out sense} ...}}
    set out {}
    set idx {}
    foreach a $arcs {
        lassign $a in o state sense
        set key "$in $state"
        if {![dict exists $idx $key]} { dict set idx $key [llength $out]; lappend out [list $in $state {}] }
        set k [dict get $idx $key]
        set g [lindex $out $k]
        lset g 2 [concat [lindex $g 2] [list [list $o $sense]]]
        lset out $k $g
    }
    return $out
}

proc char::when {ins skip v} {
    # Liberty condition for the other inputs' state v (all inputs' bits)
    set n [llength $ins]
    set terms {}
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $ins $i]
        if {$p eq $skip} continue
        lappend terms [expr {(($v >> ($n - 1 - $i)) & 1) ? $p : "!$p"}]
    }
    return [join $terms &]
}

proc char::function {ins table o} {
    # a sum of prime implicants covering the output's ones (essential primes
    # first, then the largest), from the truth table; "0" or "1" if constant
    set n [llength $ins]
    set on {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        if {[string index [dict get $table [chk::bits $v $n]] $o] eq "1"} { lappend on $v }
    }
    if {![llength $on]} { return "0" }
    if {[llength $on] == (1 << $n)} { return "1" }
    # every cube {mask value} (mask bits: inputs that are fixed) inside the ones
    set imps {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        for {set v 0} {$v < (1 << $n)} {incr v} {
            if {$v & ~$m} continue
            set ok 1
            set cov {}
            for {set x 0} {$x < (1 << $n)} {incr x} {
                if {($x & $m) != $v} continue
                if {$x ni $on} { set ok 0; break }
                lappend cov $x
            }
            if {$ok} { lappend imps [list $m $v $cov] }
        }
    }
    # primes: not inside another implicant with fewer fixed inputs
    set primes {}
    foreach a $imps {
        lassign $a m v
        set prime 1
        foreach b $imps {
            lassign $b m2 v2
            if {$m2 != $m && ($m2 & $m) == $m2 && ($v & $m2) == $v2} { set prime 0; break }
        }
        if {$prime} { lappend primes $a }
    }
    # cover
    set left $on
    set chosen {}
    foreach x $on {
        set cands {}
        foreach p $primes { if {$x in [lindex $p 2]} { lappend cands $p } }
        if {[llength $cands] == 1 && [lindex $cands 0] ni $chosen} { lappend chosen [lindex $cands 0] }
    }
    foreach p $chosen { foreach x [lindex $p 2] { set left [lsearch -all -inline -not $left $x] } }
    while {[llength $left]} {
        set best {}; set bc -1
        foreach p $primes {
            set c 0
            foreach x [lindex $p 2] { if {$x in $left} { incr c } }
            if {$c > $bc} { set bc $c; set best $p }
        }
        lappend chosen $best
        foreach x [lindex $best 2] { set left [lsearch -all -inline -not $left $x] }
    }
    # terms in truth-table order of their cubes, literals in pin order
    set terms {}
    foreach p [lsort -integer -decreasing -index 1 [lsort -integer -index 0 $chosen]] {
        lassign $p m v
        set lits {}
        for {set i 0} {$i < $n} {incr i} {
            set bit [expr {1 << ($n - 1 - $i)}]
            if {!($m & $bit)} continue
            lappend lits [expr {($v & $bit) ? [lindex $ins $i] : "![lindex $ins $i]"}]
        }
        lappend terms "([join $lits &])"
    }
    return [join $terms " | "]
}

# --- the ngspice session -------------------------------------------------------------
#
# One ngspice process per cell and corner, in pipe mode (ngspice -p), driven
# from here: the netlist and models are loaded once, then every point is a
# few alter commands, a tran and its measurements, whose results come back
# over the pipe.  Each edge gets a window predicted from the points already
# measured in the same arc (the settle time grows about linearly with the
# load and with the input ramp); a point whose outputs or supply current
# have not settled by the end of a window is run again with twice the
# window, so the prediction costs time only, never accuracy.

proc char::ng_open {dir netlist} {
    variable ng
    set here [pwd]
    cd $dir
    # ngspice in pipe mode keeps a command history in $HOME/.ngspice_history
    # and offers no other place for it: HOME is the session's run folder
    set ng(f) [open "|env HOME=[file normalize $dir] ngspice -p 2>@1" r+]
    cd $here
    fconfigure $ng(f) -buffering line
    set ng(k) 0
    set ng(log) [open [file join $dir session.log] w]
    set ng(dir) $dir
    set out [char::ng [list "source $netlist"]]
    if {![regexp {Circuit:} [join $out \n]]} { error "ngspice did not load $netlist: [join [lrange $out end-20 end] \n]" }
}

proc char::ng {cmds} {
    # send commands, return the output lines up to the end marker
    variable ng
    incr ng(k)
    foreach c $cmds { puts $ng(f) $c; puts $ng(log) $c }
    puts $ng(f) "echo @@DONE $ng(k)"
    flush $ng(f)
    set out {}
    while {1} {
        if {[gets $ng(f) line] < 0} {
            catch {close $ng(f)}
            error "ngspice ended unexpectedly (see $ng(dir)/session.log): [join [lrange $out end-15 end] \n]"
        }
        if {[regexp "^@@DONE $ng(k)\$" [string trim $line]]} break
        lappend out $line
    }
    return $out
}

proc char::ng_cpu {} {
    # CPU time (s) of the ngspice process so far, from /proc (0 if unknown)
    variable ng
    set cpu 0
    catch {
        set st [chk::readfile /proc/[lindex [pid $ng(f)] 0]/stat]
        set f [regexp -all -inline {\S+} [string range $st [expr {[string last ")" $st] + 2}] end]]
        set cpu [expr {([lindex $f 11] + [lindex $f 12]) / double([exec getconf CLK_TCK])}]
    }
    return $cpu
}

proc char::ng_close {} {
    # also records the session's CPU time (s) in ng(cpu)
    variable ng
    set ng(cpu) [char::ng_cpu]
    catch {puts $ng(f) quit; flush $ng(f)}
    catch {close $ng(f)}
    close $ng(log)
}

proc char::tstep {corner ramp l} {
    # largest time step of a run: ramp of the input (s), largest load (pF)
    set f [expr {$corner eq "ss" ? 2.0 : 1.0}]
    set est [expr {$f * ($::char::est0 + $::char::est_per_pf * $l) + $::char::est_k * $ramp}]
    set edge [expr {$::char::tmax_ramp ? min($ramp, $est) : $est}]
    return [expr {min($::char::tmax_max, max($::char::tmax_min, $edge / $::char::div))}]
}

proc char::run_point {in state outl ins outs ramp lmap settle corner vdd} {
    # one transient: the input rises at t0 and falls at t1 = t0 + settle;
    # returns {ok vals T}: vals as the measurement list (per measured
    # output d1 d2 s1 s2 f1 f2, then q1 q2 c1 c2), T the settle time of
    # the slower edge from its input start (ramp/2 + delay + 3 transitions)
    set n [llength $ins]
    set t0 0.1e-9
    set t1 [expr {$t0 + $settle}]
    set tend [expr {$t1 + $settle}]
    set lmax 0
    dict for {o l} $lmap { set lmax [expr {max($lmax, $l)}] }
    set tmax [char::tstep $corner $ramp $lmax]
    set c {}
    foreach i $ins {
        if {$i eq $in} {
            set w "0 0 $t0 0 [expr {$t0 + $ramp}] $vdd $t1 $vdd [expr {$t1 + $ramp}] 0 [expr {$tend + 1e-9}] 0"
        } else {
            set lv [expr {(($state >> ($n - 1 - [lsearch $ins $i])) & 1) * $vdd}]
            set w "0 $lv [expr {$tend + 1e-9}] $lv"
        }
        lappend c "alter @V$i\[pwl\] = \[ $w \]"
    }
    foreach o $outs { lappend c "alter Cl$o [dict get $lmap $o]p" }
    lappend c "tran 1p $tend 0 $tmax"
    set h [expr {$vdd / 2.0}]
    set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set vars {}
    set k 0
    foreach os $outl {
        lassign $os out sense
        set e1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        set e2 [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
        lappend c "meas tran d1_$k trig v($in) val=$h rise=1 targ v($out) val=$h $e1=1"
        # (the second edge's crossings are searched from t1 on)
        lappend c "meas tran d2_$k trig v($in) val=$h fall=1 targ v($out) val=$h td=$t1 $e2=1"
        foreach {sv e td} [list s1_$k $e1 0 s2_$k $e2 $t1] {
            if {$e eq "rise"} {
                lappend c "meas tran $sv trig v($out) val=$lo td=$td rise=1 targ v($out) val=$hi td=$td rise=1"
            } else {
                lappend c "meas tran $sv trig v($out) val=$hi td=$td fall=1 targ v($out) val=$lo td=$td fall=1"
            }
        }
        lappend c "meas tran f1_$k find v($out) at=[expr {$t1 - 1e-12}]"
        lappend c "meas tran f2_$k find v($out) at=[expr {$tend - 1e-12}]"
        lappend vars d1_$k d2_$k s1_$k s2_$k f1_$k f2_$k
        incr k
    }
    lappend c "meas tran q1 integ i(Vpwr) from=$t0 to=$t1"
    lappend c "meas tran q2 integ i(Vpwr) from=$t1 to=$tend"
    lappend c "meas tran c1 integ i(V$in) from=$t0 to=$t1"
    lappend c "meas tran c2 integ i(V$in) from=$t1 to=$tend"
    lappend c "meas tran p1 pp i(Vpwr) from=$t0 to=$t1"
    lappend c "meas tran p2 pp i(Vpwr) from=$t1 to=$tend"
    # (averaged over the last 5 % of the window: trapezoidal integration
    # leaves a step-to-step ringing in the supply current at large loads)
    set ta [expr {0.05 * $settle}]
    lappend c "meas tran i1 avg i(Vpwr) from=[expr {$t1 - $ta}] to=$t1"
    lappend c "meas tran i2 avg i(Vpwr) from=[expr {$tend - $ta}] to=$tend"
    # when the supply current last fell below 2 % of its swing: the time
    # the edge needed (for the next predictions)
    lappend c "let ia = abs(vpwr#branch)" "let th1 = 0.02 * p1" "let th2 = 0.02 * p2"
    lappend c "meas tran e1 when ia=\$&th1 fall=last from=$t0 to=$t1"
    lappend c "meas tran e2 when ia=\$&th2 fall=last from=$t1 to=$tend"
    lappend vars q1 q2 c1 c2 p1 p2 i1 i2
    set c [lmap x $c {expr {[string match meas* $x] ? [string tolower $x] : $x}}]
    lappend c "echo @@R [join [lmap v $vars {string cat {$&} $v}]]"
    # (e1/e2 only guide the next window: a failed search is no error)
    lappend c "echo @@E1 \$&e1" "echo @@E2 \$&e2"
    lappend c "destroy all"
    set vals {}
    foreach line [char::ng $c] {
        if {[regexp {^@@R (.*)$} [string trim $line] -> r]} { set vals [regexp -all -inline {\S+} $r] }
        regexp {^@@E1 (\S+)$} [string trim $line] -> e1
        regexp {^@@E2 (\S+)$} [string trim $line] -> e2
    }
    if {![info exists e1] || ![string is double -strict $e1]} { set e1 $t0 }
    if {![info exists e2] || ![string is double -strict $e2]} { set e2 $t1 }
    if {[llength $vals] != [llength $vars]} { return [list 0 {} 0] }
    foreach v $vals { if {![string is double -strict $v]} { return [list 0 {} 0] } }
    # settled: every measured output within 2 % of its rail and the supply
    # current within 2 % of its swing at the end of both edges
    lassign [lrange $vals end-3 end] p1 p2 i1 i2
    if {abs($i1) > 0.02 * $p1 || abs($i2) > 0.02 * $p2} {
        if {[info exists ::env(ANVIL_CHAR_DEBUG)]} { puts stderr "current $i1 $p1 $i2 $p2" }
        return [list 0 {} 0]
    }
    set T 0
    set k 0
    foreach os $outl {
        lassign [lrange $vals [expr {6 * $k}] [expr {6 * $k + 5}]] d1 d2 s1 s2 f1 f2
        set pos [expr {[lindex $os 1] eq "positive_unate"}]
        if {abs($f1 - ($pos ? $vdd : 0)) > 0.02 * $vdd || abs($f2 - ($pos ? 0 : $vdd)) > 0.02 * $vdd} {
            if {[info exists ::env(ANVIL_CHAR_DEBUG)]} { puts stderr "output $f1 $f2" }
            return [list 0 {} 0]
        }
        set T [expr {max($T, $ramp / 2 + max($d1 + 3 * $s1, $d2 + 3 * $s2))}]
        incr k
    }
    set T [expr {max($T, $e1 - $t0, $e2 - $t1)}]
    return [list 1 [lrange $vals 0 end-4] $T]
}

proc char::simulate {cell corner pex subckt pins ins outs groups slews loads nl dir} {
    # every point of every group, then the leakage of every input state;
    # returns {P leak npts wall runs}: P a dict "g s l" -> measurement list
    set c [chk::corner $corner]
    set vdd [dict get $c vdd]
    set f [expr {$corner eq "ss" ? 2.0 : 1.0}]
    # (one ngspice thread per session: chk::ngspice_dir)
    chk::ngspice_dir $dir
    # the circuit: DUT, PWL inputs (altered per point), output loads
    set d "* characterization $subckt $corner\n"
    append d ".lib \"[file join $chk::pdk libs.tech combined sky130.lib.spice]\" [dict get $c lib]\n"
    append d ".include \"$pex\"\n.temp [dict get $c temp]\n.option noinit $::char::options\n"
    append d "Vpwr VPWR 0 $vdd\nVgnd VGND 0 0\n"
    set conn [lmap p $pins {expr {$p eq "VPB" ? "VPWR" : ($p eq "VNB" ? "VGND" : $p)}}]
    append d "Xdut [join $conn] $subckt\n"
    foreach i $ins { append d "V$i $i 0 PWL(0 0 1 0)\n" }
    foreach o $outs { append d "Cl$o $o 0 [lindex [dict get $loads $o] 0]p\n" }
    append d ".end\n"
    chk::writefile [file join $dir circuit.spice] $d
    set t0 [clock milliseconds]
    char::ng_open $dir circuit.spice
    # keep only the vectors the measurements read
    # (in pipe mode vector names are lower case: "a", "vpwr#branch")
    set ::char::ng(load) [expr {([clock milliseconds] - $t0) / 1000.0}]
    set ::char::ng(loadcpu) [char::ng_cpu]
    char::ng [list [string tolower "save [join [concat $ins $outs vpwr#branch [lmap i $ins {string cat v $i #branch}]]]"]]
    set P {}
    set runs 0
    set gi 0
    foreach g $groups {
        lassign $g in state outl
        array unset T
        for {set si 0} {$si < [llength $slews]} {incr si} {
            # the kit's slews are 20-80 % times of a ramp (slew derate 1)
            set ramp [expr {[lindex $slews $si] / 0.6 * 1e-9}]
            for {set li 0} {$li < $nl} {incr li} {
                set lmap {}
                set lmax 0
                foreach o $outs {
                    dict set lmap $o [lindex [dict get $loads $o] $li]
                    set lmax [expr {max($lmax, [lindex [dict get $loads $o] $li])}]
                }
                # predicted settle time: from the neighbours already measured
                if {$li > 0 && $si > 0} {
                    set Tp [expr {$T($si,[expr {$li - 1}]) + max(0, $T([expr {$si - 1}],$li) - $T([expr {$si - 1}],[expr {$li - 1}]))}]
                } elseif {$li > 1} {
                    set l1 [lindex [dict get $loads [lindex $outs 0]] [expr {$li - 1}]]
                    set l2 [lindex [dict get $loads [lindex $outs 0]] [expr {$li - 2}]]
                    set a $T($si,[expr {$li - 1}]); set b $T($si,[expr {$li - 2}])
                    set Tp [expr {$a + max(0, ($a - $b) / ($l1 - $l2)) * ([dict get $lmap [lindex $outs 0]] - $l1)}]
                } elseif {$li == 1} {
                    set l1 [lindex [dict get $loads [lindex $outs 0]] 0]
                    set Tp [expr {$T($si,0) + $f * $::char::settle_per_pf * ([dict get $lmap [lindex $outs 0]] - $l1)}]
                } elseif {$si > 0} {
                    set pr [expr {[lindex $slews [expr {$si - 1}]] / 0.6 * 1e-9}]
                    set Tp [expr {$T([expr {$si - 1}],0) + ($ramp - $pr)}]
                } else {
                    set Tp [expr {$f * $::char::settle_min}]
                }
                set settle [expr {max($ramp + $f * $::char::settle_pad, $::char::settle_k * $Tp + $f * $::char::settle_pad)}]
                for {set try 0} {1} {incr try} {
                    incr runs
                    lassign [char::run_point $in $state $outl $ins $outs $ramp $lmap $settle $corner $vdd] ok vals Tm
                    if {$ok} break
                    if {$try >= $::char::retries} {
                        char::ng_close
                        error "$cell $corner: no settled measurement for input $in (state $state, slew [lindex $slews $si], load $lmax) with a window up to [format %.3g $settle] s; see $dir/session.log"
                    }
                    if {[info exists ::env(ANVIL_CHAR_DEBUG)]} { puts stderr "repeat g$gi s$si l$li settle $settle Tp $Tp" }
                    set settle [expr {2 * $settle}]
                }
                # a point that needed a longer window: the next predictions
                # start from what it needed
                if {$try > 0} { set Tm [expr {max($Tm, 0.75 * ($settle - $f * $::char::settle_pad) / $::char::settle_k)}] }
                set T($si,$li) $Tm
                dict set P [list $gi $si $li] $vals
            }
        }
        incr gi
    }
    # leakage: every input state, DC operating point
    set leak {}
    set n [llength $ins]
    if {$::char::leakage} {
        for {set v 0} {$v < (1 << $n)} {incr v} {
            set cmds {}
            foreach i $ins {
                set lv [expr {(($v >> ($n - 1 - [lsearch $ins $i])) & 1) * $vdd}]
                lappend cmds "alter @V$i\[pwl\] = \[ 0 $lv 1 $lv \]"
            }
            lappend cmds op "echo @@L \$&i(Vpwr)" "destroy all"
            set r {}
            foreach line [char::ng $cmds] { regexp {^@@L (\S+)} [string trim $line] -> r }
            if {![string is double -strict $r] || $r eq {}} { char::ng_close; error "$cell $corner: leakage operating point for input state [chk::bits $v $n] failed; see $dir/session.log" }
            dict set leak $v [expr {-$r * $vdd * 1e9}]
        }
    }
    char::ng_close
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [list $P $leak [dict size $P] $wall $runs $::char::ng(cpu)]
}

proc char::point {cell corner vals outl in state sl lmap vdd} {
    # one run's values -> per measured output {d1 d2 s1 s2 e1 e2} (s, pJ):
    # d/s of the first (input rise) and second (input fall) edge, internal
    # energy of both edges.  The supply energy of an edge, less C V^2 of
    # every rising output, is shared by the switching outputs; a rising
    # output adds and a falling one subtracts C V^2 / 2 (the kit's split:
    # its rise_power holds the load's stored energy, its fall_power gives it
    # back, their sum is the internal energy of a cycle).
    set nt [llength $outl]
    lassign [lrange $vals end-3 end] q1 q2 c1 c2
    foreach v [list $q1 $q2] {
        if {![string is double -strict $v]} { error "$cell $corner: energy measurement failed for input $in (state $state, slew $sl): $vals" }
    }
    set rise1 0; set rise2 0
    foreach os $outl {
        lassign $os o sense
        set cv [expr {[dict get $lmap $o] * 1e-12 * $vdd * $vdd}]
        if {$sense eq "positive_unate"} { set rise1 [expr {$rise1 + $cv}] } else { set rise2 [expr {$rise2 + $cv}] }
    }
    set x1 [expr {(-$q1 * $vdd - $rise1) / $nt}]
    set x2 [expr {(-$q2 * $vdd - $rise2) / $nt}]
    set out {}
    set k 0
    foreach os $outl {
        lassign $os o sense
        lassign [lrange $vals [expr {6 * $k}] [expr {6 * $k + 5}]] d1 d2 s1 s2 f1 f2
        foreach v [list $d1 $d2 $s1 $s2 $f1 $f2] {
            if {![string is double -strict $v]} { error "$cell $corner: a measurement failed for $in -> $o (state $state, slew $sl, load [dict get $lmap $o]): $vals" }
        }
        # settled: within 2 % of the rail before the next edge and at the end
        set pos [expr {$sense eq "positive_unate"}]
        set want1 [expr {$pos ? $vdd : 0}]; set want2 [expr {$pos ? 0 : $vdd}]
        if {abs($f1 - $want1) > 0.02 * $vdd || abs($f2 - $want2) > 0.02 * $vdd} {
            error "$cell $corner: $o did not settle in the window for $in (state $state, slew $sl, load [dict get $lmap $o]): $f1 $f2 V"
        }
        set half [expr {0.5 * [dict get $lmap $o] * 1e-12 * $vdd * $vdd}]
        set e1 [expr {$x1 + ($pos ? $half : -$half)}]
        set e2 [expr {$x2 + ($pos ? -$half : $half)}]
        lappend out $o [list $d1 $d2 $s1 $s2 [expr {$e1 * 1e12}] [expr {$e2 * 1e12}]]
        incr k
    }
    return $out
}

# --- Liberty writer -----------------------------------------------------------------

proc char::fmt {v} { return [format %.7f $v] }

proc char::table {name tmpl slews loads rows} {
    # rows: list (per slew) of lists (per load)
    set s "                $name (\"$tmpl\") {\n"
    append s "                    index_1(\"[join [lmap v $slews {char::fmt $v}] {, }]\");\n"
    append s "                    index_2(\"[join [lmap v $loads {char::fmt $v}] {, }]\");\n"
    set lines [lmap r $rows {string cat \" [join [lmap v $r {char::fmt $v}] {, }] \"}]
    append s "                    values([join $lines ", \\\n                        "]);\n                }\n"
    return $s
}

proc char::setup {cell corner o} {
    # everything a run needs, from the options dict o: a dict
    set cell [chk::full $cell]
    set c [chk::corner $corner]
    set subckt [dict get $o subckt]
    if {$subckt eq {}} { set subckt $cell }
    set pex [dict get $o netlist]
    if {$pex eq {}} { set pex [file join $chk::root build pex $cell.spice] }
    set pex [file normalize $pex]
    if {![file exists $pex]} { error "no extracted netlist $pex for $subckt (make cells)" }
    # simulate the canonical form (the same netlist whatever order Magic
    # wrote it in, so a Liberty regenerates byte for byte)
    set pex [chk::canonical_copy $pex [file join $chk::root build char netlists [char::digest $pex]]]
    set kref [dict get $o kitref]
    if {$kref eq {}} { set kref [char::kit_ref $cell] }
    lassign [char::kit_indices $kref $corner] slews kitloads
    lassign [chk::verilog_ports $cell] ins outs
    set pins [chk::subckt_pins $pex $subckt]
    foreach p [concat $ins $outs VPWR VGND] {
        if {$p ni $pins} { error "$subckt: pin $p of the Verilog model of $cell is not a pin of .subckt $subckt in $pex" }
    }
    set table [chk::truth_table $cell]
    set arcs [char::arcs $ins $outs $table]
    set loads [char::out_loads $outs $kitloads]
    set nl [expr {[llength $outs] ? [llength [lindex [dict values $loads] 0]] : 1}]
    if {![llength $arcs]} {
        # no logic (ccp): one "arc" per input with no output, for the pin
        # capacitance (charge drawn from the input source) only
        set groups [lmap i $ins {list $i 0 {}}]
    } else {
        set groups [char::groups $arcs]
    }
    set dir [dict get $o dir]
    if {$dir eq {}} { set dir [file join $chk::root build char ${subckt}_$corner] }
    return [dict create cell $cell subckt $subckt corner $corner c $c pex $pex kref $kref slews $slews \
        loads $loads nl $nl ins $ins outs $outs pins $pins table $table arcs $arcs groups $groups dir $dir]
}

proc char::main {cell corner args} {
    set o [dict create out {} netlist {} kitref {} subckt {} dir {} area {}]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $o $k]} { error "unknown option -$k (known: [join [dict keys $o] {, }])" }
        dict set o $k $v
    }
    set S [char::setup $cell $corner $o]
    dict with S {}
    set vdd [dict get $c vdd]
    set out [dict get $o out]
    if {$out eq {}} { set out [char::libpath $cell $corner] }
    set area [dict get $o area]
    if {$area eq {}} { set area [char::area $subckt] }
    lassign [char::simulate $cell $corner $pex $subckt $pins $ins $outs $groups $slews $loads $nl $dir] P leak npts wall runs cpu
    # assemble per arc tables, and the pin capacitance over every run
    set capr {}; set capf {}
    set data {}
    set gi 0
    foreach g $groups {
        lassign $g in state outl
        set T {}
        for {set si 0} {$si < [llength $slews]} {incr si} {
            for {set li 0} {$li < $nl} {incr li} {
                set vals [dict get $P [list $gi $si $li]]
                lassign [lrange $vals end-3 end] q1 q2 c1 c2
                dict lappend capr $in [expr {abs($c1) / $vdd * 1e12}]
                dict lappend capf $in [expr {abs($c2) / $vdd * 1e12}]
                if {![llength $outl]} continue
                set lmap {}
                foreach op $outs { dict set lmap $op [lindex [dict get $loads $op] $li] }
                foreach {op p} [char::point $cell $corner $vals $outl $in $state [lindex $slews $si] $lmap $vdd] {
                    dict set T $op $si $li $p
                }
            }
        }
        foreach os $outl {
            lassign $os op sense
            set rows {}
            for {set si 0} {$si < [llength $slews]} {incr si} {
                set r {}
                for {set li 0} {$li < $nl} {incr li} { lappend r [dict get $T $op $si $li] }
                lappend rows $r
            }
            dict set data [list $in $op $state] [list $sense $rows]
        }
        incr gi
    }
    # the raw results, then the Liberty rendered from them (char::render
    # can redo the second step alone: tclsh char/char.tcl -render)
    set cap {}
    foreach i $ins { dict set cap $i [list [char::mean [dict get $capr $i]] [char::mean [dict get $capf $i]]] }
    set R [dict create version 1 cell $cell subckt $subckt corner $corner kref $kref digest [char::digest $pex] \
        area $area slews $slews loads $loads ins $ins outs $outs table $table cap $cap leak $leak data $data]
    char::save_points [file join $dir points.tcl] $R
    chk::writefile $out [char::liberty $R]
    set rate [expr {$runs / max($wall, 0.001)}]
    puts [format "LIB %s %s: %d arcs, %d points, %d transient runs (%d repeated with a longer window) in %.1f s (%.1f runs/s), grid of %s -> %s (%s)" \
        [chk::short $subckt] $corner [llength $arcs] $npts $runs [expr {$runs - $npts}] $wall $rate $kref [file tail $out] [char::lib_summary $out]]
    chk::writefile [file join $dir stats.txt] "points $npts runs $runs wall $wall cpu $cpu load $::char::ng(load) loadcpu $::char::ng(loadcpu)\n"
}

proc char::libpath {cell corner} {
    set cell [chk::full $cell]
    return [file join $chk::root cells [chk::family $cell] ${cell}__[dict get [chk::corner $corner] name].lib]
}

proc char::lib_summary {file} {
    # "N timing, M internal_power groups, K bytes" of a written Liberty
    set t [chk::readfile $file]
    return "[regexp -all {\n\s+timing \(\) \{} $t] timing, [regexp -all {\n\s+internal_power \(\) \{} $t] internal_power groups, [file size $file] bytes"
}

# --- raw results: build/char/<cell>_<corner>/points.tcl -----------------------------
#
# Everything the Liberty is rendered from, as a Tcl dict (one key per line):
# the cell and corner, the digest of the netlist simulated, the index grid,
# ports and truth table, area, pin capacitance {rise fall} per input (pF),
# leakage per input state (nW), and per arc {input output state} the
# timing_sense and the rows (per slew) of points (per load) {d1 d2 s1 s2 e1
# e2}: delays and 20-80 % transitions of the input-rise and input-fall
# edges (s), internal energies of both edges (pJ), at full precision.

proc char::save_points {file R} {
    set t "# raw characterization results of char/char.tcl (a Tcl dict); render with\n"
    append t "#   tclsh char/char.tcl -render [chk::short [dict get $R cell]] [dict get $R corner] ?-dir [file dirname $file]?\n"
    dict for {k v} $R {
        if {$k eq "data"} {
            append t "data \{\n"
            dict for {a d} $v { append t "    [list $a $d]\n" }
            append t "\}\n"
        } else {
            append t "[list $k $v]\n"
        }
    }
    chk::writefile $file $t
}

proc char::load_points {file} {
    if {![file exists $file]} { error "no raw results $file (characterize the cell first: tclsh char/char.tcl CELL CORNER)" }
    set t [regsub -all -line {^#.*$} [chk::readfile $file] {}]
    if {[catch {dict size $t}] || ![dict exists $t version] || [dict get $t version] != 1} { error "$file is not a points file of char/char.tcl (version 1)" }
    foreach k {cell subckt corner kref digest area slews loads ins outs table cap leak data} {
        if {![dict exists $t $k]} { error "$file: no '$k'" }
    }
    return $t
}

proc char::render {cell corner args} {
    # the Liberty from saved raw results, no simulation
    set cell [chk::full $cell]
    set o [dict create out {} dir {}]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $o $k]} { error "unknown option -$k of -render (known: out, dir)" }
        dict set o $k $v
    }
    set dir [dict get $o dir]
    if {$dir eq {}} { set dir [file join $chk::root build char ${cell}_$corner] }
    set R [char::load_points [file join $dir points.tcl]]
    if {[dict get $R corner] ne $corner} { error "[file join $dir points.tcl] holds corner [dict get $R corner], not $corner" }
    set out [dict get $o out]
    if {$out eq {}} { set out [char::libpath $cell $corner] }
    # (a note only: the Liberty names the netlist it was made from, which
    # the checks compare with the built one)
    set pex [file join $chk::root build pex [dict get $R subckt].spice]
    if {[file exists $pex] && [char::digest $pex] ne [dict get $R digest]} {
        puts stderr "char: note: $cell $corner: the raw results are of netlist [dict get $R digest], build/pex now has [char::digest $pex] (re-characterize)"
    }
    chk::writefile $out [char::liberty $R]
    puts "LIB [chk::short [dict get $R subckt]] $corner rendered from [file join $dir points.tcl] -> [file tail $out] ([char::lib_summary $out])"
}

# --- merging of state-dependent groups ---------------------------------------------
#
# An arc (input, output, timing_sense) has one table set per sensitizing
# side-input state.  States whose tables agree within a tolerance share one
# group whose `when' is the OR of their conditions and whose tables are the
# element-wise maximum of theirs (complete linkage: every pair of merged
# states agrees, so the merged value overstates no state's own value by
# more than the tolerance, and never understates one).  Timing groups and
# internal_power groups are merged separately, each on its own tables.
#
# merge_tol_timing: cell_rise, cell_fall, rise/fall_transition, relative to
# the larger value of each table point.  3 % is conservative: the merged
# tables only ever raise a state's delay (max), and by at most 3 % of it,
# less than a third of the 10 % within which the test suite's re-simulated
# spot arc and the kit validation must agree, and far below the spread
# between the states that stay apart (up to 60 % on cmp42's SUM arcs).
# merge_tol_power: rise/fall_power, relative to the largest |energy| of
# either table at the point over the merged states (fall_power crosses zero
# where the load's C V^2/2 is given back, so its own value is no scale).
# 5 % of the energy of the transition; again only raised (max).
# Leakage per input state is never merged (it is a few lines per state).
# merge 0 renders one group per state as before.
namespace eval char {
    variable merge 1
    variable merge_tol_timing 0.03
    variable merge_tol_power 0.05
    if {[info exists ::env(ANVIL_CHAR)]} { foreach {k v} $::env(ANVIL_CHAR) { if {[string match merge* $k]} { set $k $v } } }
}

proc char::spread {sets kinds scaled} {
    # the largest disagreement of the table sets (dicts kind -> rows) at
    # any point: (max - min) / max, or with scaled / the largest |value| of
    # all the kinds at that point; decided on the printed values
    set d 0
    set rows [llength [dict get [lindex $sets 0] [lindex $kinds 0]]]
    set cols [llength [lindex [dict get [lindex $sets 0] [lindex $kinds 0]] 0]]
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            set scale 0
            set per {}
            foreach k $kinds {
                set vs [lmap s $sets {char::fmt [lindex [dict get $s $k] $i $j]}]
                dict set per $k $vs
                foreach v $vs { set scale [expr {max($scale, abs($v))}] }
            }
            foreach k $kinds {
                set vs [dict get $per $k]
                set hi [tcl::mathfunc::max {*}$vs]; set lo [tcl::mathfunc::min {*}$vs]
                if {$hi == $lo} continue
                set ref [expr {$scaled ? $scale : $hi}]
                if {$ref <= 0} { return Inf }
                set d [expr {max($d, ($hi - $lo) / $ref)}]
            }
        }
    }
    return $d
}

proc char::cluster {sets kinds scaled tol} {
    # partition of the indices of sets: repeatedly join the two clusters
    # whose union disagrees least, while that stays within tol (ties: the
    # first pair in order); clusters in the order of their first index
    set cl [lmap i [lsearch -all $sets *] {list $i}]
    if {!$::char::merge} { return $cl }
    while {[llength $cl] > 1} {
        set best {}; set bd Inf
        for {set a 0} {$a < [llength $cl]} {incr a} {
            for {set b [expr {$a + 1}]} {$b < [llength $cl]} {incr b} {
                set u [concat [lindex $cl $a] [lindex $cl $b]]
                set d [char::spread [lmap i $u {lindex $sets $i}] $kinds $scaled]
                if {$d < $bd} { set bd $d; set best [list $a $b] }
            }
        }
        if {$best eq {} || $bd > $tol} break
        lassign $best a b
        set u [lsort -integer [concat [lindex $cl $a] [lindex $cl $b]]]
        set cl [lreplace [lreplace $cl $b $b] $a $a $u]
    }
    return [lsort -integer -index 0 $cl]
}

proc char::maxtab {sets k} {
    # element-wise maximum of table k of the sets
    set out [dict get [lindex $sets 0] $k]
    foreach s [lrange $sets 1 end] {
        set t [dict get $s $k]
        set out [lmap ro $out rt $t { lmap a $ro b $rt {expr {max($a, $b)}} }]
    }
    return $out
}

proc char::when_or {terms} {
    # {when sdf_cond} of the OR of conjunctions ("" for no side inputs)
    set sdf [lmap w $terms {string map {& " && " ! "!"} $w}]
    if {[llength $terms] == 1} { return [list [lindex $terms 0] [lindex $sdf 0]] }
    return [list [join [lmap w $terms {string cat ( $w )}] " | "] [join [lmap w $sdf {string cat ( $w )}] " || "]]
}

proc char::liberty {R} {
    dict with R {}
    set c [chk::corner $corner]
    set vdd [dict get $c vdd]
    set name [dict get $c name]
    set n [llength $ins]
    set arcs [char::arcs $ins $outs $table]
    set L "/* anvil_sc_hd $subckt, corner $name: characterized by char/char.tcl with ngspice\n"
    append L "   from the Magic-extracted netlist with parasitics; index grid of $kref.\n"
    append L "   netlist sha256 $digest */\n"
    append L "library (\"anvil_sc_hd__$name\") {\n"
    append L [char::header $c $slews]
    append L "    cell (\"$subckt\") {\n"
    append L "        area : [format %.4f $area];\n"
    # leakage per state
    set tot 0
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set p [dict get $leak $v]
        set tot [expr {$tot + $p}]
        append L "        leakage_power () {\n            value : [char::fmt $p];\n            when : \"[char::when $ins {} $v]\";\n        }\n"
    }
    append L "        cell_leakage_power : [char::fmt [expr {$tot / (1 << $n)}]];\n"
    foreach pg {{VGND primary_ground} {VNB pwell} {VPB nwell} {VPWR primary_power}} {
        lassign $pg p type
        append L "        pg_pin (\"$p\") {\n            pg_type : \"$type\";\n"
        if {$p in {VNB VPB}} { append L "            physical_connection : \"device_layer\";\n" }
        append L "            voltage_name : \"$p\";\n        }\n"
    }
    foreach i $ins {
        lassign [dict get $cap $i] cr cf
        append L "        pin (\"$i\") {\n"
        append L "            capacitance : [char::fmt [expr {($cr + $cf) / 2}]];\n"
        append L "            direction : \"input\";\n"
        append L "            fall_capacitance : [char::fmt $cf];\n"
        append L "            max_transition : [char::fmt [lindex $slews end]];\n"
        append L "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        append L "            rise_capacitance : [char::fmt $cr];\n        }\n"
    }
    for {set o 0} {$o < [llength $outs]} {incr o} {
        set op [lindex $outs $o]
        set ld [dict get $loads $op]
        append L "        pin (\"$op\") {\n            direction : \"output\";\n"
        append L "            function : \"[char::function $ins $table $o]\";\n"
        append L "            max_capacitance : [char::fmt [lindex $ld end]];\n"
        append L "            max_transition : [char::fmt [lindex $slews end]];\n"
        append L "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        # per arc of this output: its tables (ns, pJ) and condition
        set byarc {}
        set order {}
        foreach a $arcs {
            lassign $a in outp state
            if {$outp ne $op} continue
            lassign [dict get $data [list $in $op $state]] sense T
            set pos [expr {$sense eq "positive_unate"}]
            # the first edge (input rise) is the output rise when positive
            set dr {}; set df {}; set tr {}; set tf {}; set pr {}; set pf {}
            foreach row $T {
                set a1 {}; set a2 {}; set a3 {}; set a4 {}; set a5 {}; set a6 {}
                foreach p $row {
                    lassign $p d1 d2 s1 s2 e1 e2
                    if {!$pos} { lassign [list $d2 $d1 $s2 $s1 $e2 $e1] d1 d2 s1 s2 e1 e2 }
                    lappend a1 [expr {$d1 * 1e9}]; lappend a2 [expr {$d2 * 1e9}]
                    lappend a3 [expr {$s1 * 1e9}]; lappend a4 [expr {$s2 * 1e9}]
                    lappend a5 $e1; lappend a6 $e2
                }
                lappend dr $a1; lappend df $a2; lappend tr $a3; lappend tf $a4; lappend pr $a5; lappend pf $a6
            }
            set k [list $in $sense]
            if {![dict exists $byarc $k]} { lappend order $k }
            dict lappend byarc $k [dict create when [char::when $ins $in $state] cell_rise $dr cell_fall $df \
                rise_transition $tr fall_transition $tf rise_power $pr fall_power $pf]
        }
        # merged groups, each written where its first state was
        set at {}
        foreach k $order {
            set sets [dict get $byarc $k]
            foreach {what kinds scaled tol} [list timing {cell_rise cell_fall rise_transition fall_transition} 0 $::char::merge_tol_timing \
                                               power {rise_power fall_power} 1 $::char::merge_tol_power] {
                foreach cl [char::cluster $sets $kinds $scaled $tol] {
                    set ms [lmap x $cl {lindex $sets $x}]
                    set g [dict create when [lmap s $ms {dict get $s when}]]
                    foreach kk $kinds { dict set g $kk [char::maxtab $ms $kk] }
                    dict lappend at [list $k [lindex $cl 0]] [list $what $g]
                }
            }
        }
        set seen {}
        foreach a $arcs {
            lassign $a in outp state sense
            if {$outp ne $op} continue
            set k [list $in $sense]
            set x [expr {[dict exists $seen $k] ? [dict get $seen $k] : 0}]
            dict set seen $k [expr {$x + 1}]
            if {[dict exists $at [list $k $x]]} {
                # (power before timing, as one group per state was written)
                foreach item [lsort -index 0 [dict get $at [list $k $x]]] {
                    lassign $item what g
                    lassign [char::when_or [dict get $g when]] w sdf
                    if {$what eq "power"} {
                        append L "            internal_power () {\n"
                        append L [char::table fall_power power_outputs_1 $slews $ld [dict get $g fall_power]]
                        append L "                related_pin : \"$in\";\n"
                        append L [char::table rise_power power_outputs_1 $slews $ld [dict get $g rise_power]]
                        if {$w ne ""} { append L "                when : \"$w\";\n" }
                        append L "            }\n"
                    } else {
                        append L "            timing () {\n"
                        append L [char::table cell_fall del_1_7_7 $slews $ld [dict get $g cell_fall]]
                        append L [char::table cell_rise del_1_7_7 $slews $ld [dict get $g cell_rise]]
                        append L [char::table fall_transition del_1_7_7 $slews $ld [dict get $g fall_transition]]
                        append L "                related_pin : \"$in\";\n"
                        append L [char::table rise_transition del_1_7_7 $slews $ld [dict get $g rise_transition]]
                        if {$w ne ""} {
                            append L "                sdf_cond : \"$sdf\";\n"
                            append L "                when : \"$w\";\n"
                        }
                        append L "                timing_sense : \"$sense\";\n                timing_type : \"combinational\";\n"
                        append L "            }\n"
                    }
                }
            }
        }
        append L "        }\n"
    }
    append L "    }\n}\n"
    return $L
}

# --- check of a rendered Liberty against its raw results ---------------------------

proc char::verify {R libfile} {
    # problems (empty: none) of a Liberty rendered from R: every state of
    # every arc in exactly one timing and one internal_power group of its
    # arc; each group's tables the element-wise maximum of its states' raw
    # tables at the printed precision; the states of a group within the
    # merge tolerance of each other
    if {![llength [info procs ::lib::cell]]} { uplevel #0 [list source [file join $::char::here libread.tcl]] }
    dict with R {}
    set info [lib::cell $libfile $subckt]
    set arcs [char::arcs $ins $outs $table]
    set bad {}
    # raw tables per state, as the writer orients them
    set raw {}
    foreach a $arcs {
        lassign $a in op state sense
        lassign [dict get $data [list $in $op $state]] s T
        set pos [expr {$s eq "positive_unate"}]
        set t {}
        foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} \
                i [expr {$pos ? {0 1 2 3 4 5} : {1 0 3 2 5 4}}] f {1e9 1e9 1e9 1e9 1 1} {
            dict set t $k [lmap row $T {lmap p $row {expr {[lindex $p $i] * $f}}}]
        }
        dict set raw [list $in $op [char::when $ins $in $state]] [list $s $t]
    }
    foreach {what list kinds scaled tol} [list timing [dict get $info arcs] {cell_rise cell_fall rise_transition fall_transition} 0 $::char::merge_tol_timing \
                                         internal_power [dict get $info power] {rise_power fall_power} 1 $::char::merge_tol_power] {
        set seen {}
        set groups {}
        foreach a $list {
            set key [list [dict get $a related] [dict get $a pin] [dict get $a when]]
            if {![dict exists $raw $key]} { lappend bad "$what group of [lindex $key 0]->[lindex $key 1] names state '[lindex $key 2]', not a sensitizing state"; continue }
            if {[dict exists $seen $key]} { lappend bad "$what: state [lindex $key 2] of [lindex $key 0]->[lindex $key 1] in two groups" }
            dict set seen $key 1
            if {$what eq "timing" && [dict get $a sense] ne [lindex [dict get $raw $key] 0]} { lappend bad "timing [lindex $key 0]->[lindex $key 1] when [lindex $key 2]: sense [dict get $a sense]" }
            dict lappend groups [list [dict get $a related] [dict get $a pin] [dict get $a group]] [list [lindex $key 2] [dict get $a tables]]
        }
        foreach key [dict keys $raw] {
            if {![dict exists $seen $key]} { lappend bad "$what: state [lindex $key 2] of [lindex $key 0]->[lindex $key 1] in no group" }
        }
        dict for {g members} $groups {
            lassign $g in op gw
            set sets {}
            foreach m $members {
                set key [list $in $op [lindex $m 0]]
                if {[dict exists $raw $key]} { lappend sets [lindex [dict get $raw $key] 1] }
            }
            if {![llength $sets]} continue
            set tabs [lindex $members 0 1]
            foreach k $kinds {
                set want [lmap row [char::maxtab $sets $k] {lmap v $row {char::fmt $v}}]
                set have [lmap row [lindex [dict get $tabs $k] 2] {lmap v $row {char::fmt $v}}]
                if {$want ne $have} { lappend bad "$what $in->$op when '$gw': $k is not the maximum of its states' tables" }
            }
            if {[llength $sets] > 1 && [set d [char::spread $sets $kinds $scaled]] > $tol} {
                lappend bad "$what $in->$op when '$gw': states disagree by [format %.1f [expr {100 * $d}]] %, over the [expr {100 * $tol}] % merge tolerance"
            }
        }
    }
    return $bad
}

proc char::verify_main {cell corner args} {
    # -verify: the Liberty (committed, or -lib) against the raw results
    # (build/char/<cell>_<corner>/points.tcl, or -dir); exit status 1 on a
    # problem
    set cell [chk::full $cell]
    set o [dict create lib [char::libpath $cell $corner] dir [file join $chk::root build char ${cell}_$corner]]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $o $k]} { error "unknown option -$k of -verify (known: lib, dir)" }
        dict set o $k $v
    }
    set R [char::load_points [file join [dict get $o dir] points.tcl]]
    set bad [char::verify $R [dict get $o lib]]
    set f [file tail [dict get $o lib]]
    if {[llength $bad]} {
        puts "LIB [chk::short $cell] $corner merge FAIL: $f: [llength $bad] problems: [join [lrange $bad 0 2] {; }]"
        return 1
    }
    puts "LIB [chk::short $cell] $corner merge PASS: $f: every state in one group of its arc, tables the maximum of their states', states within [expr {100 * $::char::merge_tol_timing}] % (timing) / [expr {100 * $::char::merge_tol_power}] % (power) ([char::lib_summary [dict get $o lib]])"
    return 0
}

proc char::digest {file} {
    # the first 16 hex digits of the sha256 of the netlist's canonical form
    # (which netlist a Liberty was made from, whatever order Magic wrote it
    # in; the test suite compares it with the built netlist)
    set t [chk::canonical_netlist [chk::readfile $file]]
    return [string range [lindex [exec sha256sum << $t] 0] 0 15]
}

proc char::mean {l} {
    set s 0
    foreach v $l { set s [expr {$s + $v}] }
    return [expr {$s / [llength $l]}]
}

proc char::area {cell} {
    # width x height from the built LEF (a kit cell: from the kit LEF)
    if {[string match sky130_fd_sc_hd__* $cell]} {
        set lef $chk::pdk/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
        set t [chk::readfile $lef]
        set i [string first "MACRO $cell\n" $t]
        if {$i < 0 || ![regexp -start $i {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { error "no SIZE of $cell in $lef" }
        return [expr {$w * $h}]
    }
    set lef [file join $chk::root build lef $cell.lef]
    if {![file exists $lef]} { error "no LEF $lef for $cell (make cells)" }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [chk::readfile $lef] -> w h]} { error "no SIZE in $lef" }
    return [expr {$w * $h}]
}

proc char::header {c slews} {
    set name [dict get $c name]
    set h ""
    append h "    technology(\"cmos\");\n    delay_model : \"table_lookup\";\n"
    append h "    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    leakage_power_unit : \"1nW\";\n"
    append h "    current_unit : \"1mA\";\n    pulling_resistance_unit : \"1kohm\";\n"
    append h "    capacitive_load_unit(1.0000000000, \"pf\");\n"
    append h "    default_cell_leakage_power : 0.0000000000;\n    default_fanout_load : 1.0000000000;\n"
    append h "    default_inout_pin_cap : 0.0000000000;\n    default_input_pin_cap : 0.0000000000;\n"
    append h "    default_max_transition : [char::fmt [lindex $slews end]];\n    default_output_pin_cap : 0.0000000000;\n"
    append h "    default_operating_conditions : \"$name\";\n"
    append h "    operating_conditions (\"$name\") {\n        voltage : [dict get $c vdd];\n        process : 1.0000000000;\n        temperature : [dict get $c temp];\n        tree_type : \"balanced_tree\";\n    }\n"
    append h "    power_lut_template (\"power_outputs_1\") {\n        variable_1 : \"input_transition_time\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n        index_2(\"1, 2, 3, 4, 5, 6, 7\");\n    }\n"
    append h "    lu_table_template (\"del_1_7_7\") {\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n        index_2(\"1, 2, 3, 4, 5, 6, 7\");\n    }\n"
    append h "    input_threshold_pct_fall : 50.000000000;\n    input_threshold_pct_rise : 50.000000000;\n"
    append h "    output_threshold_pct_fall : 50.000000000;\n    output_threshold_pct_rise : 50.000000000;\n"
    append h "    slew_derate_from_library : 1.0000000000;\n"
    append h "    slew_lower_threshold_pct_fall : 20.000000000;\n    slew_lower_threshold_pct_rise : 20.000000000;\n"
    append h "    slew_upper_threshold_pct_fall : 80.000000000;\n    slew_upper_threshold_pct_rise : 80.000000000;\n"
    append h "    nom_process : 1.0000000000;\n    nom_temperature : [dict get $c temp];\n    nom_voltage : [dict get $c vdd];\n"
    append h "    voltage_map (\"VGND\", 0.0000000000);\n    voltage_map (\"VNB\", 0.0000000000);\n"
    append h "    voltage_map (\"VPB\", [dict get $c vdd]);\n    voltage_map (\"VPWR\", [dict get $c vdd]);\n"
    return $h
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "-verify"} {
        if {[llength $argv] < 3} { puts stderr "usage: tclsh char/char.tcl -verify CELL CORNER ?-lib FILE? ?-dir RUNDIR?"; exit 2 }
        if {[catch {char::verify_main {*}[lrange $argv 1 end]} rc]} { puts stderr "char: $rc"; exit 2 }
        exit $rc
    }
    if {[lindex $argv 0] eq "-render"} {
        if {[llength $argv] < 3} { puts stderr "usage: tclsh char/char.tcl -render CELL CORNER ?-out FILE? ?-dir RUNDIR?"; exit 2 }
        if {[catch {char::render {*}[lrange $argv 1 end]} err]} { puts stderr "char: $err"; exit 1 }
        exit 0
    }
    if {[llength $argv] < 2} { puts stderr "usage: tclsh char/char.tcl CELL CORNER ?-out FILE? ?-netlist SPICE? ?-subckt NAME? ?-kitref KITCELL? ?-dir RUNDIR? ?-area UM2?\n       tclsh char/char.tcl -render CELL CORNER ?-out FILE? ?-dir RUNDIR?"; exit 2 }
    if {[catch {char::main {*}$argv} err]} { puts stderr "char: $err"; exit 1 }
}
