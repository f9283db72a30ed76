#!/usr/bin/env tclsh
# sta.tcl -- OpenSTA reads our Liberty with the kit's and times through
# every cell.
#
#   tclsh char/sta.tcl CORNER ?-lib MERGED? CELL...
#
# (without -lib the merged library is first built from the committed
# per-cell files by char/merge.tcl into build/lib/)
# Writes build/sta/<corner>/top.v: every cell once, each input driven by a
# kit buf_1 from a port, each output loading a kit inv_1 that drives a
# port; reads the kit Liberty of the corner and our merged library of the
# corner (build/lib/, or -lib), links, and for every input -> output pair
# of every cell reports the worst path through the cell.  Passes when
# OpenSTA gives no warning or error naming our library or cells, every
# pair has a path, and the cell's own delay on it is positive and the same
# as the largest of the Liberty tables interpolated at the path's slew and
# load (the timer really used our tables; 1 ps tolerance).
# Prints "LIB sta <corner> PASS|FAIL: ..."; exit 1 on a failure.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] checks lib.tcl]
source [file join $here libread.tcl]

namespace eval sta {}

proc sta::has_arc {cell i o} {
    # does the output depend on the input (the Verilog model's truth table)
    lassign [chk::verilog_ports $cell] ins outs
    set t [chk::truth_table $cell]
    set n [llength $ins]
    set bit [expr {$n - 1 - [lsearch $ins $i]}]
    set k [lsearch $outs $o]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set a [string index [dict get $t [chk::bits $v $n]] $k]
        set b [string index [dict get $t [chk::bits [expr {$v ^ (1 << $bit)}] $n]] $k]
        if {$a ne $b} { return 1 }
    }
    return 0
}

proc sta::main {corner args} {
    set merged {}
    set cells {}
    for {set k 0} {$k < [llength $args]} {incr k} {
        if {[lindex $args $k] eq "-lib"} { incr k; set merged [lindex $args $k]; continue }
        lappend cells [chk::full [lindex $args $k]]
    }
    set c [chk::corner $corner]
    set name [dict get $c name]
    if {$merged eq {}} {
        # the merged library of the corner from the committed per-cell files
        set merged [file join $chk::root build lib anvil_sc_hd__$name.lib]
        exec tclsh [file join $chk::root char merge.tcl] -partial $corner {*}[lmap c $cells {chk::short $c}] 2>@1
    }
    if {![file exists $merged]} { error "no merged Liberty $merged (make lib CORNER=$corner)" }
    set kitlib [file join $chk::pdk libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$name.lib]
    set dir [file join $chk::root build sta $corner]
    file mkdir $dir
    # the netlist
    set ports {}; set body ""; set pairs {}
    foreach cell $cells {
        lassign [chk::verilog_ports $cell] ins outs
        set s [chk::short $cell]
        set conn {}
        foreach i $ins {
            lappend ports "input i_${s}_$i"
            append body "  sky130_fd_sc_hd__buf_1 b_${s}_$i (.A(i_${s}_$i), .X(n_${s}_$i));\n"
            lappend conn ".$i\(n_${s}_$i\)"
        }
        foreach o $outs {
            lappend ports "output o_${s}_$o"
            append body "  sky130_fd_sc_hd__inv_1 l_${s}_$o (.A(m_${s}_$o), .Y(o_${s}_$o));\n"
            lappend conn ".$o\(m_${s}_$o\)"
            foreach i $ins { if {[sta::has_arc $cell $i $o]} { lappend pairs [list $cell $s $i $o] } }
        }
        append body "  $cell u_$s ([join $conn {, }]);\n"
    }
    set v "module top ([join [lmap p $ports {lindex $p 1}] {, }]);\n"
    foreach p $ports { append v "  [lindex $p 0] [lindex $p 1];\n" }
    append v $body "endmodule\n"
    chk::writefile [file join $dir top.v] $v
    # the OpenSTA script
    set s "read_liberty $kitlib\nread_liberty $merged\nread_verilog [file join $dir top.v]\nlink_design top\n"
    append s "create_clock -name vclk -period 20\nset_input_delay 0 -clock vclk \[all_inputs\]\n"
    append s "set_output_delay 0 -clock vclk \[all_outputs\]\nset_input_transition 0.05 \[all_inputs\]\n"
    foreach p $pairs {
        lassign $p cell sh i o
        append s "puts \"@@PAIR $sh $i $o\"\n"
        append s "report_checks -path_delay max -through u_$sh/$i -through u_$sh/$o -fields {slew cap input_pins} -digits 5\n"
    }
    chk::writefile [file join $dir sta.tcl] $s
    set here [pwd]
    cd $dir
    set rc [catch {exec sta -no_init -no_splash -exit sta.tcl 2>@1} out]
    cd $here
    chk::writefile [file join $dir sta.log] $out
    set bad {}
    foreach line [split $out \n] {
        if {[regexp -nocase {warning|error} $line] && [regexp -nocase {anvil} $line]} { lappend bad "OpenSTA: [string trim $line]" }
    }
    if {$rc && ![llength $bad]} { lappend bad "OpenSTA exit: [string range $out end-300 end]" }
    # per pair: the cell's delay on the reported path
    set chunks [regexp -all -inline -indices {@@PAIR \S+ \S+ \S+} $out]
    set npairs 0
    set infos {}
    for {set k 0} {$k < [llength $chunks]} {incr k} {
        set a [lindex $chunks $k 0]
        set b [expr {$k + 1 < [llength $chunks] ? [lindex $chunks [expr {$k + 1}] 0] - 1 : [string length $out]}]
        set txt [string range $out $a $b]
        lassign [regexp -inline {@@PAIR (\S+) (\S+) (\S+)} $txt] - sh i o
        set cell [chk::full $sh]
        # lines: "  cap slew delay time r/f pin (cell)"; the cell's input
        # pin gives the input slew, its output pin the delay and the load
        set inslew {}; set d {}; set cap {}; set edge {}
        foreach line [split $txt \n] {
            set f [regexp -all -inline {\S+} $line]
            if {[string match "*u_$sh/$i *" "$line "] && [llength $f] >= 5} {
                set inslew [lindex $f 0]
                set inedge [lindex $f 3]
            }
            if {[string match "*u_$sh/$o *" "$line "] && [llength $f] >= 6} {
                lassign $f cap sl d tm edge
            }
        }
        if {$inslew eq {} || $d eq {}} { lappend bad "$sh $i -> $o: no path through the cell in the report"; continue }
        incr npairs
        if {![dict exists $infos $cell]} { dict set infos $cell [lib::cell $merged $cell] }
        set want 0
        foreach arc [dict get $infos $cell arcs] {
            if {[dict get $arc related] ne $i || [dict get $arc pin] ne $o} continue
            # the arcs of this input edge: positive when the edges agree
            set pos [expr {$inedge eq $edge}]
            if {$pos != ([dict get $arc sense] eq "positive_unate")} continue
            set kind [expr {$edge eq "^" ? "cell_rise" : "cell_fall"}]
            set want [expr {max($want, [lib::interp [dict get $arc tables $kind] $inslew $cap])}]
        }
        if {$d <= 0 || abs($d - $want) > 0.001} {
            lappend bad "$sh $i -> $o: OpenSTA delay $d ns ($edge), tables give $want ns at $inslew ns, $cap pF"
        }
    }
    if {$npairs != [llength $pairs]} { lappend bad "[llength $pairs] pairs, $npairs timed" }
    set nw [llength [lsearch -all -regexp [split $out \n] {(?i)^warning}]]
    if {[llength $bad]} {
        puts "LIB sta $corner FAIL: [llength $bad] problems, e.g. [lindex $bad 0]"
        foreach b [lrange $bad 0 9] { puts "  $b" }
        return 1
    }
    puts "LIB sta $corner PASS: [llength $cells] cells read with the kit Liberty, no warning about ours ($nw warnings in all),\
          $npairs input->output pairs timed through the cells with the tables' delays"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} { puts stderr "usage: tclsh char/sta.tcl CORNER ?-lib MERGED? CELL..."; exit 2 }
    if {[catch {sta::main {*}$argv} rc]} { puts stderr "sta: $rc"; exit 2 }
    exit $rc
}
