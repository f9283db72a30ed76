#!/usr/bin/env tclsh
# vtest.tcl -- the Verilog models in Icarus gate-level simulation.
#
#   tclsh char/vtest.tcl FAMILY ?CELL? ?-lib LIBERTY?
#
# Compiles the family model with iverilog -gspecify and a generated
# testbench per module (cell) and checks:
#  - function: for every input state the outputs equal the function strings
#    of the cell's tt Liberty (evaluated here, not by the model);
#  - timing: for every arc of the Liberty (input, output, side-input state)
#    the input rises and falls and the output must change after the path
#    delay written in the specify block (char/specify.tcl at the datasheet
#    point), within 1 ps; a model without specify blocks fails.
# -lib replaces the tt Liberty (a damaged copy must fail the timing).
# Prints one line "VERILOG <cell>: ..." per cell; exit 1 on any mismatch.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] checks lib.tcl]
source [file join $here libread.tcl]
source [file join $here specify.tcl]

namespace eval vt {}

proc vt::cell {fam cell libfile dir} {
    lassign [chk::verilog_ports $cell] ins outs
    set info [lib::cell $libfile $cell]
    set n [llength $ins]
    set tb "`timescale 1ns / 1ps\nmodule tb;\n"
    foreach i $ins { append tb "  reg $i;\n" }
    foreach o $outs { append tb "  wire $o;\n  real t_$o;\n  always @($o) t_$o = \$realtime;\n" }
    append tb "  real t0;\n"
    set conn [lmap p [concat $outs $ins] {string cat . $p ( $p )}]
    append tb "  $cell dut([join $conn {, }]);\n  initial begin\n"
    # function: every input state, settled
    for {set v 0} {$v < (1 << $n)} {incr v} {
        append tb "    {[join $ins {, }]} = $n'b[chk::bits $v $n]; #5;\n"
        append tb "    \$display(\"F [chk::bits $v $n] %b\", {[join $outs {, }]});\n"
    }
    # timing: every arc, both input edges
    set k 0
    set expect {}
    foreach a [dict get $info arcs] {
        set out [dict get $a pin]; set in [dict get $a related]; set w [dict get $a when]
        set sense [dict get $a sense]
        set state {}
        foreach i $ins { dict set state $i 0 }
        foreach lit [split $w &] {
            if {$lit eq ""} continue
            if {[string index $lit 0] eq "!"} { dict set state [string range $lit 1 end] 0 } else { dict set state $lit 1 }
        }
        set r [lib::interp [dict get $a tables cell_rise] $spec::slew $spec::load]
        set f [lib::interp [dict get $a tables cell_fall] $spec::slew $spec::load]
        foreach {edge iv} {rise 1 fall 0} {
            dict set state $in [expr {1 - $iv}]
            set bits [join [lmap i $ins {dict get $state $i}] ""]
            append tb "    {[join $ins {, }]} = $n'b$bits; #5;\n"
            append tb "    t0 = \$realtime; $in = $iv; #5;\n"
            append tb "    \$display(\"T $k %0.4f\", t_$out - t0);\n"
            # the output edge: rise when the input rises on a positive arc
            set orise [expr {($edge eq "rise") == ($sense eq "positive_unate")}]
            lappend expect $k [list $in $out $w $edge [format %.3f [expr {$orise ? $r : $f}]]]
            incr k
        }
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    set tbf [file join $dir tb_$cell.v]
    chk::writefile $tbf $tb
    set vvp [file join $dir tb_$cell.vvp]
    if {[catch {exec iverilog -gspecify -o $vvp $tbf [file join $chk::root cells $fam $fam.v] 2>@1} err]} {
        return [list 0 "$cell: iverilog failed: $err"]
    }
    set res [exec vvp -n $vvp]
    set bad {}
    set nf 0; set nt 0
    foreach line [split $res \n] {
        if {[regexp {^F ([01]+) ([01xz]+)} $line -> iv ov]} {
            set vals {}
            set kk 0
            foreach i $ins { dict set vals $i [string index $iv $kk]; incr kk }
            set want ""
            foreach o $outs { append want [lib::eval [dict get $info pins $o function] $vals] }
            incr nf
            if {$ov ne $want} { lappend bad "state $iv: outputs $ov, Liberty function gives $want" }
        } elseif {[regexp {^T (\d+) (\S+)} $line -> kk d]} {
            lassign [dict get $expect $kk] in out w edge want
            incr nt
            if {abs($d - $want) > 0.0011} { lappend bad "$in $edge -> $out when $w: delay $d ns, Liberty $want ns" }
        }
    }
    if {$nf != (1 << $n) || $nt != [dict size $expect]} {
        lappend bad "simulation gave $nf of [expr {1 << $n}] states and $nt of [dict size $expect] timed edges"
    }
    if {[llength $bad]} {
        return [list 0 "$cell: [llength $bad] mismatches in $nf states and $nt timed edges, e.g. [lindex $bad 0]"]
    }
    return [list 1 "$cell: $nf states match the Liberty functions, $nt edges delayed as the tt Liberty (iverilog -gspecify)"]
}

proc vt::main {fam args} {
    set cells {}
    set libover {}
    foreach a $args {
        if {$libover eq "-"} { set libover $a; continue }
        if {$a eq "-lib"} { set libover - ; continue }
        lappend cells $a
    }
    set vf [file join $chk::root cells $fam $fam.v]
    if {![llength $cells]} {
        set cells [regexp -all -inline {anvil_sc_hd__\w+} [regexp -all -inline {module\s+anvil_sc_hd__\w+} [chk::readfile $vf]]]
    }
    set dir [file join $chk::root build verilog]
    file mkdir $dir
    set fails 0
    set cname [dict get [chk::corner tt] name]
    foreach cell $cells {
        set cell [chk::full $cell]
        lassign [chk::verilog_ports $cell] ins outs
        if {![llength $outs]} { puts "N/A: [chk::short $cell] has no outputs: no function or path delay to simulate"; continue }
        set libfile [expr {$libover ne {} ? $libover : [file join $chk::root cells $fam ${cell}__$cname.lib]}]
        if {![file exists $libfile]} { puts "VERILOG [chk::short $cell]: no tt Liberty $libfile"; incr fails; continue }
        lassign [vt::cell $fam $cell $libfile $dir] ok msg
        puts "VERILOG [expr {$ok ? "" : "FAIL "}][chk::short $msg]"
        if {!$ok} { incr fails }
    }
    return $fails
}

if {[catch {vt::main {*}$argv} fails]} { puts stderr "vtest: $fails"; exit 2 }
exit [expr {$fails ? 1 : 0}]
