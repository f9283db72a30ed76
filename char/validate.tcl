#!/usr/bin/env tclsh
# validate.tcl -- the characterizer against something we did not write.
#
#   tclsh char/validate.tcl ?-corners "tt ss"?        (make validate)
#
# Runs char/char.tcl unchanged on the kit's sky130_fd_sc_hd__fa_1 extracted
# by Magic the way our cells are (build/kit/, from scripts/kit_extract.tcl)
# with the function and pins of our fa_1, on the kit's index grid, one
# ngspice session per corner (in parallel), and compares with the kit's own
# Liberty of the corner:
#  - delay (cell_rise, cell_fall) of COUT and SUM from every input at five
#    table points (slew index k, load index k for k = 1..5).  The kit has one
#    table per input, output and sense, ours one per side-input state; the
#    kit table is set against our first sensitizing state (side inputs
#    counted up from all low), and against the worst of our states (what an
#    STA reads from our tables);
#  - cell leakage and input capacitance.
# Writes build/char/validate_<corner>.txt (one line per compared value) and
# build/char/validate.md (the section reports/char_bench.md includes).
# Exit status 1 if a tt delay ratio of the first-state comparison is
# outside 0.9..1.1 (the target); ss is reported, not judged (the combined
# ss models run faster than the kit's ss Liberty).

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] checks lib.tcl]
source [file join $here libread.tcl]

namespace eval val {
    variable kitcell sky130_fd_sc_hd__fa_1
    variable points {{1 1} {2 2} {3 3} {4 4} {5 5}}
}

proc val::run {corners} {
    # one characterizer process per corner, in parallel
    variable kitcell
    set net [file join $chk::root build kit $kitcell.spice]
    if {![file exists $net]} { error "no kit netlist $net (make validate extracts it with scripts/kit_extract.tcl)" }
    set chans {}
    foreach c $corners {
        set name [dict get [chk::corner $c] name]
        set out [file join $chk::root build char kit ${kitcell}__$name.lib]
        file mkdir [file dirname $out]
        lappend chans $c [open "|tclsh [file join $chk::root char char.tcl] fa_1 $c -netlist $net -subckt $kitcell -kitref $kitcell -out $out -dir [file join $chk::root build char kit ${kitcell}_$c] 2>@1"]
    }
    # the processes run in parallel; read each to its end
    set failed {}
    foreach {c ch} $chans {
        set log [read $ch]
        if {[catch {close $ch}] || ![regexp {LIB \S+ \S+: [^\n]*} $log line]} { lappend failed "$c: $log"; continue }
        puts $line
    }
    if {[llength $failed]} { error "kit characterization failed: [join $failed \n]" }
}

proc val::compare {corner} {
    variable kitcell
    variable points
    set name [dict get [chk::corner $corner] name]
    set kitlib [file join $chk::pdk libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$name.lib]
    set ours [file join $chk::root build char kit ${kitcell}__$name.lib]
    set K [lib::cell $kitlib $kitcell]
    set O [lib::cell $ours $kitcell]
    set rows {}
    set bad 0
    foreach ka [dict get $K arcs] {
        set pin [dict get $ka pin]; set rel [dict get $ka related]; set sense [dict get $ka sense]
        set cand {}
        foreach oa [dict get $O arcs] {
            if {[dict get $oa pin] eq $pin && [dict get $oa related] eq $rel && [dict get $oa sense] eq $sense} { lappend cand $oa }
        }
        if {![llength $cand]} { error "$corner: no arc $rel -> $pin ($sense) in $ours" }
        # first state: the when condition with the side inputs counted up
        # from all low (lsort on the bits, 0 for a negated literal)
        set keyed {}
        foreach oa $cand {
            set key ""
            foreach lit [split [dict get $oa when] &] { append key [expr {[string index $lit 0] eq "!" ? 0 : 1}] }
            lappend keyed [list $key $oa]
        }
        set first [lindex [lsort -index 0 $keyed] 0 1]
        foreach kind {cell_rise cell_fall} {
            set kt [dict get $ka tables $kind]
            foreach p $points {
                lassign $p i j
                set kv [lindex $kt 2 $i $j]
                set fv [lindex [dict get $first tables $kind] 2 $i $j]
                set wv 0
                foreach oa $cand { set wv [expr {max($wv, [lindex [dict get $oa tables $kind] 2 $i $j])}] }
                set r1 [expr {$fv / $kv}]
                set rw [expr {$wv / $kv}]
                lappend rows [list $rel $pin $sense $kind [lindex $kt 0 $i] [lindex $kt 1 $j] $kv $fv $r1 [dict get $first when] $wv $rw]
                if {$r1 < 0.9 || $r1 > 1.1} { incr bad }
            }
        }
    }
    # leakage and pin capacitance
    set lk [dict get $K cell_leakage_power]; set lo [dict get $O cell_leakage_power]
    set caps {}
    foreach p {A B CIN} {
        lappend caps [list $p [dict get $K pins $p capacitance] [dict get $O pins $p capacitance]]
    }
    set txt ""
    foreach r $rows { append txt "DELAY $corner [join $r { }]\n" }
    append txt "LEAK $corner $lk $lo [expr {$lo / $lk}]\n"
    foreach c $caps { lassign $c p k o; append txt "CAP $corner $p $k $o [expr {$o / $k}]\n" }
    chk::writefile [file join $chk::root build char validate_$corner.txt] $txt
    return [list $rows $lk $lo $caps $bad]
}

proc val::summary {rows sel} {
    # {n within10 min max} of the ratios in column sel
    set n 0; set ok 0; set mn 1e9; set mx 0
    foreach r $rows {
        set v [lindex $r $sel]
        incr n
        if {$v >= 0.9 && $v <= 1.1} { incr ok }
        set mn [expr {min($mn, $v)}]; set mx [expr {max($mx, $v)}]
    }
    return [list $n $ok $mn $mx]
}

proc val::report {corners results} {
    variable kitcell
    set md "## Validation: the characterizer on the kit's fa_1\n\n"
    append md "`make validate`: char/char.tcl on $kitcell extracted by Magic (scripts/kit_extract.tcl, node and\n"
    append md "coupling C as our cells), against the kit's own Liberty. Ratio = ours / kit. Delay points: slew\n"
    append md "index k and load index k of the kit grid, k = 1..5. \"first\": the kit table against our table of the\n"
    append md "first sensitizing side-input state; \"worst\": against the largest of our states (what STA uses).\n\n"
    foreach c $corners {
        lassign [dict get $results $c] rows lk lo caps bad
        lassign [val::summary $rows 8] n ok mn mx
        lassign [val::summary $rows 11] - okw mnw mxw
        append md "### $c ([dict get [chk::corner $c] name])[expr {$c eq "tt" ? " -- the validation" : " -- reported only"}]\n\n"
        append md [format "first state: %d of %d delay ratios within 10 %% (%.3f .. %.3f); worst state: %d of %d (%.3f .. %.3f)\n\n" $ok $n $mn $mx $okw $n $mnw $mxw]
        append md "| arc | table | slew ns | load pF | kit ns | ours ns | ratio | worst-state ratio |\n|---|---|---|---|---|---|---|---|\n"
        foreach r $rows {
            lassign $r rel pin sense kind sl ld kv fv r1 when wv rw
            if {$rel ne "A"} continue
            append md [format "| A->%s %s (%s) | %s | %.4f | %.4f | %.4f | %.4f | %.3f | %.3f |\n" $pin [string range $sense 0 2] $when $kind $sl $ld $kv $fv $r1 $rw]
        }
        append md "\nInputs B and CIN (same points), ratio range per arc:\n\n| arc | table | first-state ratios | worst-state ratios |\n|---|---|---|---|\n"
        set groups {}
        foreach r $rows {
            lassign $r rel pin sense kind
            if {$rel eq "A"} continue
            dict lappend groups "$rel->$pin [string range $sense 0 2]|$kind" $r
        }
        dict for {k rs} $groups {
            lassign [split $k |] arc kind
            set a [lmap r $rs {lindex $r 8}]; set w [lmap r $rs {lindex $r 11}]
            append md [format "| %s | %s | %.3f .. %.3f | %.3f .. %.3f |\n" $arc $kind [tcl::mathfunc::min {*}$a] [tcl::mathfunc::max {*}$a] [tcl::mathfunc::min {*}$w] [tcl::mathfunc::max {*}$w]]
        }
        append md [format "\nLeakage (cell average): kit %.4g nW, ours %.4g nW, ratio %.3g. " $lk $lo [expr {$lo / $lk}]]
        append md "Input capacitance ratio:"
        foreach cp $caps { lassign $cp p k o; append md [format " %s %.3f" $p [expr {$o / $k}]] }
        append md "\n\n"
    }
    chk::writefile [file join $chk::root build char validate.md] $md
}

proc val::main {args} {
    set corners {tt ss}
    set run 1
    foreach {k v} $args {
        switch -- $k {
            -corners { set corners $v }
            -norun { set run [expr {!$v}] }
            default { error "unknown option $k" }
        }
    }
    if {$run} { val::run $corners }
    set results {}
    set bad 0
    foreach c $corners {
        set r [val::compare $c]
        dict set results $c $r
        lassign [val::summary [lindex $r 0] 8] n ok mn mx
        puts [format "VALIDATE %s: %d of %d delay ratios (first state) within 10 %%, %.3f .. %.3f; leakage ratio %.3g" \
            $c $ok $n $mn $mx [expr {[lindex $r 2] / [lindex $r 1]}]]
        if {$c eq "tt"} { set bad [lindex $r 4] }
    }
    val::report $corners $results
    return $bad
}

if {[catch {val::main {*}$argv} bad]} { puts stderr "validate: $bad"; exit 2 }
exit [expr {$bad ? 1 : 0}]
