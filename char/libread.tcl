# libread.tcl -- a small Liberty reader for the checks, the validation, the
# Verilog specify generator and the datasheets.
#
#   lib::cell_text FILE CELL     the text of one cell group of a Liberty file
#   lib::parse TEXT              tree: {type args attrs children}, attrs a
#                                list of {name value} (complex attributes
#                                as name {v1 v2 ...})
#   lib::cell FILE CELL          cell info dict: area leakage (list of
#                                {when value}) pins (dict name -> dict
#                                direction capacitance rise_capacitance
#                                fall_capacitance function) arcs (list of
#                                dicts pin related when sense tables group,
#                                tables a dict kind -> {index_1 index_2
#                                values}, power a dict rise_power/fall_power
#                                -> same); a group whose when is an OR of
#                                states gives one arc per state (when: the
#                                state, group: the group's when); ntiming
#                                npower: the numbers of groups
#   lib::interp TABLE SLEW LOAD  bilinear interpolation (linear
#                                extrapolation outside the grid)
#   lib::eval FUNCTION VALS      a function string for a dict pin -> 0/1

namespace eval lib {}

proc lib::cell_text {file cell} {
    set fh [open $file]
    set t [read $fh]
    close $fh
    set i [string first "cell (\"$cell\")" $t]
    if {$i < 0} { set i [string first "cell ($cell)" $t] }
    if {$i < 0} { error "no cell $cell in $file" }
    set b [string first "\{" $t $i]
    set depth 0
    set n [string length $t]
    for {set k $b} {$k < $n} {incr k} {
        set ch [string index $t $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
    }
    if {$depth} { error "unbalanced braces in cell $cell of $file" }
    return [string range $t $i $k]
}

proc lib::tokens {text} {
    # strings, words, punctuation; comments and line continuations dropped
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set toks {}
    foreach {m} [regexp -all -inline {"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]} $text] {
        lappend toks $m
    }
    return $toks
}

proc lib::unq {s} {
    if {[string index $s 0] eq "\""} { return [string range $s 1 end-1] }
    return $s
}

proc lib::parse {text} {
    set toks [lib::tokens $text]
    set pos 0
    set out {}
    while {$pos < [llength $toks]} { lappend out [lib::stmt $toks pos] }
    return $out
}

proc lib::stmt {toks posv} {
    # one statement at toks($pos): a group, a simple or a complex attribute
    upvar $posv pos
    set name [lindex $toks $pos]
    incr pos
    set t [lindex $toks $pos]
    if {$t eq ":"} {
        incr pos
        set v {}
        while {[lindex $toks $pos] ni {";" "\}"} && $pos < [llength $toks]} { lappend v [lib::unq [lindex $toks $pos]]; incr pos }
        if {[lindex $toks $pos] eq ";"} { incr pos }
        return [list attr $name [join $v " "]]
    }
    if {$t ne "("} { error "Liberty syntax: expected ( or : after '$name' (token $pos)" }
    incr pos
    set args {}
    while {[lindex $toks $pos] ne ")"} {
        if {$pos >= [llength $toks]} { error "Liberty syntax: unclosed ( after '$name'" }
        set a [lindex $toks $pos]
        if {$a ne ","} { lappend args [lib::unq $a] }
        incr pos
    }
    incr pos
    if {[lindex $toks $pos] eq "\{"} {
        incr pos
        set attrs {}
        set kids {}
        while {[lindex $toks $pos] ne "\}"} {
            if {$pos >= [llength $toks]} { error "Liberty syntax: unclosed group '$name'" }
            set s [lib::stmt $toks pos]
            if {[lindex $s 0] eq "attr"} { lappend attrs [list [lindex $s 1] [lindex $s 2]] } else { lappend kids $s }
        }
        incr pos
        return [list $name $args $attrs $kids]
    }
    if {[lindex $toks $pos] eq ";"} { incr pos }
    return [list attr $name $args]
}

proc lib::attr {node name {default {}}} {
    foreach a [lindex $node 2] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    return $default
}

proc lib::numbers {s} {
    return [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} [join $s ,]]
}

proc lib::table {node} {
    # {index_1 index_2 values(rows)} of a table group
    set i1 {}; set i2 {}; set vals {}
    foreach a [lindex $node 2] {
        switch -- [lindex $a 0] {
            index_1 { set i1 [lib::numbers [lindex $a 1]] }
            index_2 { set i2 [lib::numbers [lindex $a 1]] }
            values {
                foreach row [lindex $a 1] { lappend vals [lib::numbers $row] }
            }
        }
    }
    return [list $i1 $i2 $vals]
}

proc lib::cell {file cellname} {
    set tree [lib::parse [lib::cell_text $file $cellname]]
    set c [lindex $tree 0]
    set info [dict create area [lib::attr $c area] leakage {} pins {} arcs {} power {} ntiming 0 npower 0 \
        cell_leakage_power [lib::attr $c cell_leakage_power]]
    set power {}
    foreach g [lindex $c 3] {
        lassign $g type args attrs kids
        if {$type eq "leakage_power"} {
            dict lappend info leakage [list [lib::attr $g when] [lib::attr $g value]]
        }
        if {$type ne "pin"} continue
        set pin [lindex $args 0]
        set p [dict create]
        foreach k {direction capacitance rise_capacitance fall_capacitance function max_capacitance} {
            dict set p $k [lib::attr $g $k]
        }
        dict set info pins $pin $p
        foreach t $kids {
            set tt [lindex $t 0]
            # a group whose when is an OR of states (merged by char/char.tcl)
            # counts as one arc per state, each with the group's tables
            if {$tt eq "timing"} {
                set tabs {}
                foreach k [lindex $t 3] { dict set tabs [lindex $k 0] [lib::table $k] }
                dict incr info ntiming
                foreach w [lib::terms [lib::attr $t when]] {
                    dict lappend info arcs [dict create pin $pin related [lib::attr $t related_pin] \
                        when $w sense [lib::attr $t timing_sense] tables $tabs group [lib::attr $t when]]
                }
            } elseif {$tt eq "internal_power"} {
                set tabs {}
                foreach k [lindex $t 3] { dict set tabs [lindex $k 0] [lib::table $k] }
                dict incr info npower
                foreach w [lib::terms [lib::attr $t when]] {
                    dict lappend info power [dict create pin $pin related [lib::attr $t related_pin] \
                        when $w tables $tabs group [lib::attr $t when]]
                }
            }
        }
    }
    return $info
}

proc lib::terms {when} {
    # the states of a when: "(A&!B) | (!A&B)" -> {A&!B !A&B}; "A&!B" -> itself
    if {[string first | $when] < 0} { return [list $when] }
    set out {}
    foreach t [split $when |] {
        set t [string map {( "" ) "" " " ""} $t]
        if {$t eq "" || [string first + $t] >= 0} { error "when '$when': not an OR of conjunctions" }
        lappend out $t
    }
    return $out
}

proc lib::seg {idx x} {
    # index k of the grid segment [k, k+1] used for x (end segments extend)
    set n [llength $idx]
    if {$n < 2} { return 0 }
    for {set k 0} {$k < $n - 2} {incr k} {
        if {$x <= [lindex $idx [expr {$k + 1}]]} break
    }
    return $k
}

proc lib::interp {table x y} {
    lassign $table i1 i2 vals
    if {[llength $i1] < 2 || [llength $i2] < 2} { error "table with fewer than 2 points per index" }
    set a [lib::seg $i1 $x]
    set b [lib::seg $i2 $y]
    set x0 [lindex $i1 $a]; set x1 [lindex $i1 [expr {$a + 1}]]
    set y0 [lindex $i2 $b]; set y1 [lindex $i2 [expr {$b + 1}]]
    set u [expr {($x - $x0) / ($x1 - $x0)}]
    set v [expr {($y - $y0) / ($y1 - $y0)}]
    set q00 [lindex $vals $a $b]; set q01 [lindex $vals $a [expr {$b + 1}]]
    set q10 [lindex $vals [expr {$a + 1}] $b]; set q11 [lindex $vals [expr {$a + 1}] [expr {$b + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $q00 + (1 - $u) * $v * $q01 + $u * (1 - $v) * $q10 + $u * $v * $q11}]
}

proc lib::eval {fn vals} {
    array set v $vals
    set e [regsub -all {\m([A-Za-z_]\w*)\M} $fn {$v(\1)}]
    set e [string map {& " && " | " || " ! " ! " + " || " * " && "} $e]
    return [expr $e]
}
