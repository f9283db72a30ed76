# char.tcl -- characterization checks (issue 4), sourced by tests/run.tcl.
#
#   (the LEF checks, committed = built and the abstract against the
#   layout, are lefview/<cell> and lefview/plant-* in tests/parts/lefview.tcl)
#   char/lib/<cell>      committed Liberty at tt, ss, ff: made from the built
#                        netlist (sha256), every sensitizing arc of the model,
#                        every state in exactly one timing and one
#                        internal_power group, file under 500 KB, kit grid,
#                        functions, caps, leakage, datasheet present
#   char/merge           the writer's merging of side-input states that agree
#                        (char/mergetest.tcl, made-up raw results, planted
#                        faults); char/regen also checks the regenerated
#                        file's groups against that run's raw results
#   char/regen/<cell>/tt tt Liberty regenerated from source byte-equal to the
#                        committed file: every cell of at most $char_regen_small
#                        timing groups (input x side state; ccp, ha, maj3: about
#                        20 s of CPU each) and one cell chosen (fixed seed) among
#                        those of at most $char_regen_max (fa, xor3: 80-130 s).
#                        All of them at tt take about an hour of CPU (cmp42: 80
#                        groups, 1500 s each), far over the CI budget; the
#                        others rely on the netlist digest of char/lib and the
#                        re-simulated arc of char/spot
#   char/spot/<cell>     one arc at a random point inside the grid re-simulated
#                        (a fixed seed per cell, printed), within 10 % of the
#                        interpolated table
#   char/plant-lib       a copy of fa_1's tt Liberty with one arc's cell_rise
#                        halved must fail the spot check of that arc
#   char/sta/<corner>    OpenSTA reads the merged library with the kit's,
#                        no warning about ours, times through every cell
#   char/verilog/<fam>   specify blocks in sync with the tt Liberty, function
#                        and path delays in Icarus (char/vtest.tcl)

set char_regen_small 6
set char_regen_max 16
set char_regen_seed 20261217
set chdir [file join $root char]

proc char_groups {cell} {
    # timing groups of a cell (input x sensitizing side state), from its model
    lassign [chk::verilog_ports [chk::full $cell]] ins outs
    if {![llength $outs]} { return 0 }
    set n [llength $ins]
    set t [chk::truth_table [chk::full $cell]]
    set g 0
    for {set i 0} {$i < $n} {incr i} {
        set bit [expr {$n - 1 - $i}]
        for {set v 0} {$v < (1 << $n)} {incr v} {
            if {($v >> $bit) & 1} continue
            if {[dict get $t [chk::bits $v $n]] ne [dict get $t [chk::bits [expr {$v | (1 << $bit)}] $n]]} { incr g }
        }
    }
    return $g
}

proc char_expect_fail {what want rc text} {
    # a check on damaged data must fail for the planted reason
    set line [lindex [lsearch -all -inline -regexp [split $text \n] {^(LEF|LIB) }] end]
    set ok [expr {$rc == 1 && [regexp $want $line]}]
    return [list $ok "planted $what: [expr {$ok ? "caught" : "NOT caught"}] -- $line"]
}

proc char_lines {prefix rc text} {
    # passes on exit 0; the message: the lines starting with prefix
    set lines [lsearch -all -inline -regexp [split $text \n] "^$prefix"]
    if {$rc == 0 && [regexp -line {^N/A: (.*)$} $text -> why] && ![llength [lsearch -all -inline -regexp $lines {^VERILOG \S+_\d+}]]} {
        # nothing of the family could be checked (ccp_1: no outputs)
        return [list na $why]
    }
    set bad [lsearch -all -inline $lines "*FAIL*"]
    set show [expr {[llength $bad] ? [lindex $bad 0] : [join [lmap l $lines {regsub {\(iverilog.*\)} $l {}}] {; }]}]
    if {[string length $show] > 200} { set show "[string range $show 0 196]..." }
    return [list [expr {$rc == 0}] [expr {$show eq "" ? "exit code $rc" : $show}]]
}

foreach cell $cells {
    set c [chk::full $cell]
    add "char/lib/$cell" [list tclsh [file join $chdir libcheck.tcl] $cell]
}

set mid {}
foreach cell $cells {
    set ng [char_groups $cell]
    if {$ng <= $char_regen_small} {
        add "char/regen/$cell/tt" [list tclsh [file join $chdir regen.tcl] $cell tt]
    } elseif {$ng <= $char_regen_max} {
        lappend mid $cell
    }
    add "char/spot/$cell" [list tclsh [file join $chdir spot.tcl] $cell]
}
if {[llength $mid]} {
    # one of them, picked with a fixed seed (printed): the same cell every run
    expr {srand($char_regen_seed)}
    set cell [lindex $mid [expr {int(rand() * [llength $mid])}]]
    puts "char/regen: $cell picked among [join $mid {, }] (seed $char_regen_seed)"
    add "char/regen/$cell/tt" [list tclsh [file join $chdir regen.tcl] $cell tt]
}
# the writer's merging of side-input states on made-up raw results, with
# three planted faults (char/mergetest.tcl, about a second)
add "char/merge" [list tclsh [file join $chdir mergetest.tcl]] [list char_lines "LIB merge"]
# planted: cell_rise of A -> COUT (!B&CIN) halved in a copy of fa_1's tt Liberty
add "char/plant-lib" [list tclsh [file join $chdir spot.tcl] fa_1 -arc {A COUT !B&CIN} -halve cell_rise] \
    [list char_expect_fail "fa_1 A->COUT cell_rise halved" {spot FAIL: .*cell_rise halved}]

foreach corner {tt ss ff} {
    add "char/sta/$corner" [list tclsh [file join $chdir sta.tcl] $corner {*}$cells]
}
set fams {}
foreach cell $cells { if {[chk::family $cell] ni $fams} { lappend fams [chk::family $cell] } }
foreach fam $fams {
    set mods [lmap cell $cells {expr {[chk::family $cell] eq $fam ? $cell : [continue]}}]
    add "char/verilog/$fam" [list sh -c "tclsh [file join $chdir specify.tcl] -check $fam && tclsh [file join $chdir vtest.tcl] $fam [join $mods]"] \
        [list char_lines VERILOG]
}
run_all
