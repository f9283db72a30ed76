#!/usr/bin/env tclsh
# specify.tcl -- path delays in the Verilog models from the tt Liberty.
#
#   tclsh char/specify.tcl ?-check? FAMILY...          (make verilog)
#
# For every module anvil_sc_hd__<cell> in cells/<family>/<family>.v whose
# cell has a committed tt Liberty, (re)writes one specify block before its
# endmodule: a state-dependent path per timing arc of the Liberty (every
# sensitizing side-input state), rise and fall delay of the output at the
# datasheet point (slew and load below, interpolated in the tables), and an
# ifnone path per input/output pair with the largest of them (for unknown
# side inputs).  The functional part of the model is not touched.
# With -check nothing is written; the exit status is 1 when a model is not
# what this script would write (the test suite uses it).

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] checks lib.tcl]
source [file join $here libread.tcl]

namespace eval spec {
    # the datasheet point: a slew and a load of the kit's tt index grid
    variable slew 0.0531329
    variable load 0.0088477
    variable corner tt
}

proc spec::block {cell libfile} {
    variable slew
    variable load
    set info [lib::cell $libfile $cell]
    set lines {}
    set worst {}
    set order {}
    foreach a [dict get $info arcs] {
        set out [dict get $a pin]; set in [dict get $a related]; set w [dict get $a when]
        set r [lib::interp [dict get $a tables cell_rise] $slew $load]
        set f [lib::interp [dict get $a tables cell_fall] $slew $load]
        set cond [string map {& " & " | " | "} $w]
        set path [format "(%s => %s) = (%.3f, %.3f);" $in $out $r $f]
        lappend lines [expr {$w eq "" ? "        $path" : "        if ($cond) $path"}]
        set k "$in $out"
        if {![dict exists $worst $k]} { lappend order $k; dict set worst $k [list 0 0]; dict set worst "$k cond" 0 }
        lassign [dict get $worst $k] wr wf
        dict set worst $k [list [expr {max($wr, $r)}] [expr {max($wf, $f)}]]
        if {$w ne ""} { dict set worst "$k cond" 1 }
    }
    if {![llength $lines]} { return "" }
    foreach k $order {
        if {![dict get $worst "$k cond"]} continue
        lassign $k in out
        lassign [dict get $worst $k] r f
        lappend lines [format "        ifnone (%s => %s) = (%.3f, %.3f);" $in $out $r $f]
    }
    set b "    // path delays in ns: [file tail $libfile] at a slew of $slew ns\n"
    append b "    // and a load of $load pF; written by char/specify.tcl (make verilog)\n"
    append b "    specify\n[join $lines \n]\n    endspecify\n"
    return $b
}

proc spec::family {fam check} {
    variable corner
    set vf [file join $chk::root cells $fam $fam.v]
    if {![file exists $vf]} { error "no Verilog model $vf for family $fam" }
    set text [chk::readfile $vf]
    set cname [dict get [chk::corner $corner] name]
    set out ""
    set pos 0
    set n 0
    while {[regexp -start $pos -indices {module\s+(anvil_sc_hd__\w+)} $text m mname]} {
        set cell [string range $text {*}$mname]
        set e [string first endmodule $text [lindex $m 1]]
        if {$e < 0} { error "$vf: no endmodule for $cell" }
        set body [string range $text $pos [expr {$e - 1}]]
        # drop an earlier generated block (comment lines and specify..endspecify)
        regsub {\n    // path delays in ns:[^\n]*\n    // and a load[^\n]*\n    specify\n.*?    endspecify\n} $body "\n" body
        set libfile [file join $chk::root cells $fam ${cell}__$cname.lib]
        if {[file exists $libfile]} {
            set blk [spec::block $cell $libfile]
            if {$blk ne ""} { append body $blk; incr n }
        }
        append out $body
        set pos $e
    }
    append out [string range $text $pos end]
    if {$out eq $text} { return [list $vf 1 $n] }
    if {$check} { return [list $vf 0 $n] }
    chk::writefile $vf $out
    return [list $vf 1 $n]
}

proc spec::main {args} {
    set check 0
    if {[lindex $args 0] eq "-check"} { set check 1; set args [lrange $args 1 end] }
    set bad 0
    foreach fam $args {
        lassign [spec::family $fam $check] vf same n
        if {$check} {
            puts "VERILOG $fam: [expr {$same ? "specify blocks match the tt Liberty ($n modules)" : "specify blocks differ from the tt Liberty: run make verilog"}]"
            if {!$same} { incr bad }
        } else {
            puts "VERILOG $fam: $n modules with specify blocks -> [file tail $vf]"
        }
    }
    return $bad
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spec::main {*}$argv} bad]} { puts stderr "specify: $bad"; exit 2 }
    exit [expr {$bad ? 1 : 0}]
}
