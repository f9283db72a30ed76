#!/usr/bin/env tclsh
# char.tcl -- NLDM characterization of one cell at one corner.
#
#   tclsh char/char.tcl CELL CORNER ?-out FILE? ?-netlist SPICE? ?-kitref KITCELL?
#
# Simulates the cell's parasitic netlist (build/pex/<cell>.spice) in ONE
# ngspice session (models loaded once; every point is an alter + tran in a
# control loop) and writes cells/<family>/anvil_sc_hd__<cell>__<corner>.lib:
#  - every sensitizing arc: for each output, input and state of the other
#    inputs in which the output follows the input, one timing group with
#    its `when' condition (so no side-input state is left out);
#  - cell_rise/cell_fall (50%-50%), rise/fall_transition (20%-80%, slew
#    derate 1 as the kit), on the slew and load indices of the kit's
#    comparable cell in the kit Liberty of the same corner;
#  - rise/fall_power: internal energy per output transition, the energy
#    drawn from VPWR minus half of C_load x VDD^2 (the kit's split);
#  - input pin capacitance (rise/fall) from the input source charge;
#  - leakage power for every input state (DC operating points);
#  - function strings from the cell's Verilog model (via its truth table).
# The run log and the raw points go to build/char/<cell>_<corner>/.

source [file join [file dirname [file dirname [file normalize [info script]]]] checks lib.tcl]

namespace eval char {
    variable kitlib $chk::pdk/libs.ref/sky130_fd_sc_hd/lib
    # time step and window, scaled to the expected speed of the edge: the
    # largest step is 1/div of the shorter of the input ramp and an output
    # edge estimate (est0 + est_per_pf x load + est_k x ramp), never below
    # tmax_min; each edge gets its ramp plus settle_min + settle_k ramps +
    # settle_per_pf x load (twice at ss) before the next one.  Measured on
    # maj3_2 against steps of 0.5 ps and 3 ns windows: delays within 1%,
    # transitions within 1.1%, internal energy within 3.3%.
    variable tmax_min 1e-12
    variable div 20
    variable est0 20e-12
    variable est_per_pf 8e-9
    variable est_k 0.03
    variable settle_min 1e-9
    variable settle_k 0.5
    variable settle_per_pf 25e-9
    variable options ""
    if {[info exists ::env(ANVIL_CHAR)]} { foreach {k v} $::env(ANVIL_CHAR) { set $k $v } }
}

# --- the kit's index grid ------------------------------------------------------

proc char::kit_indices {kitcell corner} {
    # {slews loads} of the first delay table of a kit cell (ns, pF)
    variable kitlib
    set c [chk::corner $corner]
    set f [file join $kitlib sky130_fd_sc_hd__[dict get $c name].lib]
    set fh [open $f]
    set inside 0
    while {[gets $fh line] >= 0} {
        if {[string match "*cell (\"$kitcell\")*" $line]} { set inside 1; continue }
        if {$inside && [string match "*cell_rise*" $line]} {
            gets $fh l1; gets $fh l2
            close $fh
            regexp {index_1\("([^"]*)"\)} $l1 -> i1
            regexp {index_2\("([^"]*)"\)} $l2 -> i2
            return [list [lmap v [split $i1 ,] {string trim $v}] [lmap v [split $i2 ,] {string trim $v}]]
        }
    }
    close $fh
    error "no delay table for $kitcell in $f"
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
    # sum of products from the truth table (minterms)
    set n [llength $ins]
    set terms {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        if {[string index [dict get $table [chk::bits $v $n]] $o] ne "1"} continue
        set lits {}
        for {set i 0} {$i < $n} {incr i} {
            set p [lindex $ins $i]
            lappend lits [expr {(($v >> ($n - 1 - $i)) & 1) ? $p : "!$p"}]
        }
        lappend terms "([join $lits &])"
    }
    if {![llength $terms]} { return "0" }
    return [join $terms " | "]
}

# --- the ngspice session -------------------------------------------------------------

proc char::deck {cell corner pex pins ins outs arcs slews loads dir} {
    # one deck: DUT, PWL inputs (altered per point), output loads, and a
    # control block that runs every arc x slew x load and every leakage state
    set c [chk::corner $corner]
    set vdd [dict get $c vdd]
    set d "* characterization $cell $corner\n"
    append d ".lib \"[file join $chk::pdk libs.tech combined sky130.lib.spice]\" [dict get $c lib]\n"
    append d ".include \"$pex\"\n.temp [dict get $c temp]\n.option noinit $::char::options\n"
    append d "Vpwr VPWR 0 $vdd\nVgnd VGND 0 0\n"
    set conn [lmap p $pins {expr {$p eq "VPB" ? "VPWR" : ($p eq "VNB" ? "VGND" : $p)}}]
    append d "Xdut [join $conn] $cell\n"
    foreach i $ins { append d "V$i $i 0 PWL(0 0 1 0)\n" }
    foreach o $outs { append d "Cl$o $o 0 [lindex $loads 0]p\n" }
    append d ".control\nset noaskquit\n"
    set npts 0
    set n [llength $ins]
    # timing points: one run per input, side-input state, slew and load;
    # every output that follows the input in that state is measured, all
    # outputs carry the load
    foreach g [char::groups $arcs] {
        lassign $g in state outl
        foreach s $slews {
          set ramp [expr {$s / 0.6 * 1e-9}]
          foreach l $loads {
            set f [expr {$corner eq "ss" ? 2.0 : 1.0}]
            set settle [expr {$f * ($::char::settle_min + $::char::settle_k * $ramp + $::char::settle_per_pf * $l)}]
            set est [expr {$f * ($::char::est0 + $::char::est_per_pf * $l) + $::char::est_k * $ramp}]
            set tmax [expr {max($::char::tmax_min, min($ramp, $est) / $::char::div)}]
            set t0 0.1e-9
            set t1 [expr {$t0 + $ramp + $settle}]
            set tend [expr {$t1 + $ramp + $settle}]
            foreach i $ins {
                set bit [expr {$n - 1 - [lsearch $ins $i]}]
                if {$i eq $in} {
                    set w "0 0 $t0 0 [expr {$t0 + $ramp}] $vdd $t1 $vdd [expr {$t1 + $ramp}] 0 [expr {$tend + 1e-9}] 0"
                } else {
                    set lv [expr {(($state >> $bit) & 1) * $vdd}]
                    set w "0 $lv [expr {$tend + 1e-9}] $lv"
                }
                append d "alter @V$i\[pwl\] = \[ $w \]\n"
            }
            foreach o $outs { append d "alter Cl$o ${l}p\n" }
            append d "tran 1p $tend 0 $tmax\n"
            set h [expr {$vdd / 2.0}]
            set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
            set vars {}
            set k 0
            foreach os $outl {
                lassign $os out sense
                if {$out eq {}} continue
                # first edge: the input rises at t0, falls at t1
                set e1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
                set e2 [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
                append d "meas tran d1_$k trig v($in) val=$h rise=1 targ v($out) val=$h $e1=1\n"
                append d "meas tran d2_$k trig v($in) val=$h fall=1 targ v($out) val=$h $e2=1\n"
                foreach {sv e} [list s1_$k $e1 s2_$k $e2] {
                    if {$e eq "rise"} {
                        append d "meas tran $sv trig v($out) val=$lo rise=1 targ v($out) val=$hi rise=1\n"
                    } else {
                        append d "meas tran $sv trig v($out) val=$hi fall=1 targ v($out) val=$lo fall=1\n"
                    }
                }
                lappend vars d1_$k d2_$k s1_$k s2_$k
                incr k
            }
            append d "meas tran q1 integ i(Vpwr) from=$t0 to=$t1\n"
            append d "meas tran q2 integ i(Vpwr) from=$t1 to=$tend\n"
            append d "meas tran c1 integ i(V$in) from=$t0 to=$t1\n"
            append d "meas tran c2 integ i(V$in) from=$t1 to=$tend\n"
            lappend vars q1 q2 c1 c2
            append d "echo \"P $npts [join [lmap v $vars {string cat {$&} $v}]]\" >> points.txt\n"
            append d "destroy all\n"
            incr npts
          }
        }
    }
    # leakage: every input state, DC operating point
    for {set v 0} {$v < (1 << $n)} {incr v} {
        foreach i $ins {
            set lv [expr {(($v >> ($n - 1 - [lsearch $ins $i])) & 1) * $vdd}]
            append d "alter @V$i\[pwl\] = \[ 0 $lv 1 $lv \]\n"
        }
        append d "op\necho \"L $v \$&i(Vpwr)\" >> points.txt\ndestroy all\n"
    }
    append d "quit\n.endc\n.end\n"
    chk::writefile [file join $dir char.spice] $d
    return $npts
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

proc char::main {cell corner args} {
    set o [dict create out {} netlist {} kitref {}]
    foreach {k v} $args { dict set o [string trimleft $k -] $v }
    set cell [chk::full $cell]
    set c [chk::corner $corner]
    set vdd [dict get $c vdd]
    set fam [chk::family $cell]
    set pex [dict get $o netlist]
    if {$pex eq {}} { set pex [file join $chk::root build pex $cell.spice] }
    if {![file exists $pex]} { error "no extracted netlist $pex for $cell (make cells)" }
    set out [dict get $o out]
    if {$out eq {}} { set out [file join $chk::root cells $fam ${cell}__[dict get $c name].lib] }
    set kref [dict get $o kitref]
    if {$kref eq {}} { set kref [char::kit_ref $cell] }
    lassign [char::kit_indices $kref $corner] slews loads
    lassign [chk::verilog_ports $cell] ins outs
    set pins [chk::subckt_pins $pex $cell]
    set table [chk::truth_table $cell]
    set arcs [char::arcs $ins $outs $table]
    if {![llength $arcs]} {
        # no logic (ccp): one "arc" per input with no output, for the pin
        # capacitance (charge drawn from the input source) only
        set arcs [lmap i $ins {list $i {} 0 none}]
    }
    set dir [chk::ngspice_dir [file join $chk::root build char ${cell}_$corner]]
    file delete [file join $dir points.txt]
    set npts [char::deck $cell $corner $pex $pins $ins $outs $arcs $slews $loads $dir]
    set t0 [clock milliseconds]
    set log [chk::run_ngspice $dir char.spice]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    chk::writefile [file join $dir ngspice.log] $log
    if {![file exists [file join $dir points.txt]]} { error "$cell $corner: ngspice produced no points; see $dir/ngspice.log" }
    # read points
    array set P {}
    set leak {}
    foreach line [split [chk::readfile [file join $dir points.txt]] \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] eq "P"} { set P([lindex $f 1]) [lrange $f 2 end] }
        if {[lindex $f 0] eq "L"} { dict set leak [lindex $f 1] [expr {-[lindex $f 2] * $vdd * 1e9}] }
    }
    if {[array size P] != $npts} {
        error "$cell $corner: [array size P] of $npts points came back; see $dir/ngspice.log"
    }
    # assemble per arc tables from the group runs
    set gidx {}
    set k 0
    foreach g [char::groups $arcs] {
        lassign $g in state outl
        foreach sl $slews { foreach l $loads { dict set gidx "$in $state $sl $l" $k; incr k } }
    }
    set data {}
    set capr {}; set capf {}
    foreach a $arcs {
        lassign $a in outp state sense
        set g [lindex [char::groups $arcs] [lsearch -index 0 -all [char::groups $arcs] $in]]
        set outl {}
        foreach gg [char::groups $arcs] { if {[lindex $gg 0] eq $in && [lindex $gg 1] == $state} { set outl [lindex $gg 2] } }
        if {$outp eq {}} {
            # pin capacitance only
            foreach sl $slews { foreach l $loads {
                lassign [lrange $P([dict get $gidx "$in $state $sl $l"]) end-3 end] q1 q2 c1 c2
                dict lappend capr $in [expr {abs($c1) / $vdd * 1e12}]
                dict lappend capf $in [expr {abs($c2) / $vdd * 1e12}]
            } }
            continue
        }
        set oi [lsearch -index 0 $outl $outp]
        set nt [llength $outl]
        set T {}
        foreach sl $slews {
            set row {}
            foreach l $loads {
                set pk [dict get $gidx "$in $state $sl $l"]
                set vals $P($pk)
                lassign [lrange $vals [expr {4 * $oi}] [expr {4 * $oi + 3}]] d1 d2 s1 s2
                lassign [lrange $vals end-3 end] q1 q2 c1 c2
                foreach v [list $d1 $d2 $s1 $s2 $q1 $q2] {
                    if {![string is double -strict $v]} { error "$cell $corner: a measurement failed for $in -> $outp (state $state, slew $sl, load $l): $vals" }
                }
                set lc [expr {$l * 1e-12}]
                # internal energy: supply energy minus half C V^2 per
                # switching output, shared by the outputs that switched
                set e1 [expr {(-$q1 * $vdd - $nt * 0.5 * $lc * $vdd * $vdd) / $nt}]
                set e2 [expr {(-$q2 * $vdd - $nt * 0.5 * $lc * $vdd * $vdd) / $nt}]
                lappend row [list $d1 $d2 $s1 $s2 [expr {$e1 * 1e12}] [expr {$e2 * 1e12}]]
                dict lappend capr $in [expr {abs($c1) / $vdd * 1e12}]
                dict lappend capf $in [expr {abs($c2) / $vdd * 1e12}]
            }
            lappend T $row
        }
        lappend data [list $a $T]
    }
    # the input rise is the first edge: for a positive arc it makes the
    # output rise; cell_rise = d1 (pos) or d2 (neg)
    set lib [char::liberty $cell $corner $c $ins $outs $table $arcs $data $slews $loads $capr $capf $leak $kref]
    chk::writefile $out $lib
    set rate [expr {$npts / max($wall, 0.001)}]
    puts [format "LIB %s %s: %d arcs, %d transient runs in %.1f s (%.1f runs/s), grid of %s -> %s" \
        [chk::short $cell] $corner [llength $arcs] $npts $wall $rate $kref [file tail $out]]
    chk::writefile [file join $dir stats.txt] "$npts $wall\n"
}

proc char::liberty {cell corner c ins outs table arcs data slews loads capr capf leak kref} {
    set vdd [dict get $c vdd]
    set name [dict get $c name]
    set area [char::area $cell]
    set n [llength $ins]
    set L "/* anvil_sc_hd $cell, corner $name: characterized by char/char.tcl with ngspice\n"
    append L "   from the Magic-extracted netlist with parasitics; index grid of $kref. */\n"
    append L "library (\"anvil_sc_hd__$name\") {\n"
    append L [char::header $c $slews $loads]
    append L "    cell (\"$cell\") {\n"
    append L "        area : [format %.4f $area];\n"
    # leakage per state
    set tot 0
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set p [dict get $leak $v]
        set tot [expr {$tot + $p}]
        append L "        leakage_power () {\n            value : [char::fmt $p];\n            when : \"[char::when $ins {} $v]\";\n        }\n"
    }
    append L "        cell_leakage_power : [char::fmt [expr {$tot / (1 << $n)}]];\n"
    foreach pg {{VGND ground} {VNB ground} {VPB power} {VPWR power}} {
        lassign $pg p t
        set type [expr {$p in {VNB VPB} ? ($t eq "ground" ? "pwell" : "nwell") : "primary_$t"}]
        append L "        pg_pin (\"$p\") {\n            pg_type : \"$type\";\n            voltage_name : \"$p\";\n        }\n"
    }
    foreach i $ins {
        set cr [char::mean [dict get $capr $i]]
        set cf [char::mean [dict get $capf $i]]
        append L "        pin (\"$i\") {\n"
        append L "            capacitance : [char::fmt [expr {($cr + $cf) / 2}]];\n"
        append L "            direction : \"input\";\n"
        append L "            fall_capacitance : [char::fmt $cf];\n"
        append L "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        append L "            rise_capacitance : [char::fmt $cr];\n        }\n"
    }
    for {set o 0} {$o < [llength $outs]} {incr o} {
        set op [lindex $outs $o]
        append L "        pin (\"$op\") {\n            direction : \"output\";\n"
        append L "            function : \"[char::function $ins $table $o]\";\n"
        append L "            max_capacitance : [char::fmt [lindex $loads end]];\n"
        append L "            max_transition : [char::fmt [lindex $slews end]];\n"
        append L "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        foreach d $data {
            lassign $d a T
            lassign $a in outp state sense
            if {$outp ne $op} continue
            set pos [expr {$sense eq "positive_unate"}]
            # rise/fall of the output: first edge (input rise) is the
            # output rise when positive
            set dr {}; set df {}; set tr {}; set tf {}; set pr {}; set pf {}
            foreach row $T {
                set a1 {}; set a2 {}; set a3 {}; set a4 {}; set a5 {}; set a6 {}
                foreach p $row {
                    lassign $p d1 d2 s1 s2 e1 e2
                    if {$pos} {
                        lappend a1 [expr {$d1 * 1e9}]; lappend a2 [expr {$d2 * 1e9}]
                        lappend a3 [expr {$s1 * 1e9}]; lappend a4 [expr {$s2 * 1e9}]
                        lappend a5 $e1; lappend a6 $e2
                    } else {
                        lappend a1 [expr {$d2 * 1e9}]; lappend a2 [expr {$d1 * 1e9}]
                        lappend a3 [expr {$s2 * 1e9}]; lappend a4 [expr {$s1 * 1e9}]
                        lappend a5 $e2; lappend a6 $e1
                    }
                }
                lappend dr $a1; lappend df $a2; lappend tr $a3; lappend tf $a4; lappend pr $a5; lappend pf $a6
            }
            set w [char::when $ins $in $state]
            append L "            internal_power () {\n"
            append L [char::table fall_power power_outputs_1 $slews $loads $pf]
            append L "                related_pin : \"$in\";\n"
            append L [char::table rise_power power_outputs_1 $slews $loads $pr]
            if {$w ne ""} { append L "                when : \"$w\";\n" }
            append L "            }\n"
            append L "            timing () {\n"
            append L [char::table cell_fall del_1_7_7 $slews $loads $df]
            append L [char::table cell_rise del_1_7_7 $slews $loads $dr]
            append L [char::table fall_transition del_1_7_7 $slews $loads $tf]
            append L "                related_pin : \"$in\";\n"
            append L [char::table rise_transition del_1_7_7 $slews $loads $tr]
            if {$w ne ""} {
                append L "                sdf_cond : \"[string map {& " && " ! "!"} $w]\";\n"
                append L "                when : \"$w\";\n"
            }
            append L "                timing_sense : \"$sense\";\n                timing_type : \"combinational\";\n"
            append L "            }\n"
        }
        append L "        }\n"
    }
    append L "    }\n}\n"
    return $L
}

proc char::mean {l} {
    set s 0
    foreach v $l { set s [expr {$s + $v}] }
    return [expr {$s / [llength $l]}]
}

proc char::area {cell} {
    # width x height from the built LEF
    set lef [file join $chk::root build lef $cell.lef]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [chk::readfile $lef] -> w h]} { error "no SIZE in $lef" }
    return [expr {$w * $h}]
}

proc char::header {c slews loads} {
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
    if {[llength $argv] < 2} { puts stderr "usage: tclsh char/char.tcl CELL CORNER ?-out FILE? ?-netlist SPICE? ?-kitref KITCELL?"; exit 2 }
    if {[catch {char::main {*}$argv} err]} { puts stderr "char: $err"; exit 1 }
}
