# unmet.tcl -- the unmet list (checks/unmet.tcl, make unmet), sourced by
# tests/run.tcl.  Each case runs the list on changed copies of its inputs in
# build/test/unmet/ and compares with the list of the unchanged inputs:
#   unmet/report-met    a kit_compare.md target changed MISSED -> MET: its
#                       row leaves the list, nothing else changes
#   unmet/qcrit-met     a qcrit report's "target ...: missed" made "met": same
#   unmet/release-add   cmp42h_1 added to a copy of cells/release.txt: its
#                       cell row leaves the list
#   unmet/na            a results file with one N/A test: it joins the list
#   unmet/ci-limit      reports/ci.md with a two-core run of 60.1 min: a row;
#                       60.0 min: none (the brief's 60 minutes)
#   unmet/refuse        -refuse 1 (make release) exits 1 while a row is held,
#                       0 on inputs where every target is met and every item
#                       built
#   unmet/quotes        every quote of checks/brief_items.txt is the brief's
#                       own words (docs/brief.md, whitespace folded)

set um_tool [file join $root checks unmet.tcl]
set um_dir [file join $root build test unmet]
file delete -force $um_dir
file mkdir $um_dir
set um_nores [file join $um_dir none.txt]

proc um_copy {name edits} {
    # a copy of reports/ with {file {from to}} string edits applied
    global root um_dir
    set d [file join $um_dir $name]
    file delete -force $d
    file copy [file join $root reports] $d
    foreach {f map} $edits {
        set t [chk::readfile [file join $d $f]]
        set n [string map $map $t]
        if {$n eq $t} { error "um_copy $name: no change made in $f" }
        chk::writefile [file join $d $f] $n
    }
    return $d
}
proc um_rows {text} {
    # the rows without their source (copies live in other folders)
    lmap r [lsearch -all -inline -regexp [split $text \n] {^  \S}] {regsub {\s+\[[^\]]*\]$} $r {}}
}
proc um_diff {base want_gone want_new rc text} {
    # the changed run against the base run: exactly the rows matching
    # want_gone left and the rows matching want_new joined
    set b [um_rows $base]; set c [um_rows $text]
    set gone [lmap r $b {expr {$r in $c ? [continue] : $r}}]
    set new [lmap r $c {expr {$r in $b ? [continue] : $r}}]
    set ok [expr {$rc == 0 && [llength $gone] == [llength $want_gone] && [llength $new] == [llength $want_new]}]
    foreach g $want_gone { if {![llength [lsearch -all -regexp $gone $g]]} { set ok 0 } }
    foreach g $want_new { if {![llength [lsearch -all -regexp $new $g]]} { set ok 0 } }
    set show [lmap r [concat $gone $new] {string trim [string range $r 0 90]}]
    return [list $ok "[llength $b] rows -> [llength $c]: [expr {[llength $gone] ? "left: [join [lrange $gone 0 2] {; }]" : ""}][expr {[llength $new] ? " joined: [join [lrange $new 0 2] {; }]" : ""}]"]
}
proc um_base {args} {
    global um_tool um_nores
    return [exec tclsh $um_tool -results $um_nores {*}$args]
}

# report-met: fa_1's "delay >=20% below tt" bullet item
set d [um_copy report-met {kit_compare.md {"delay >=20% below tt MISSED (18.7% below)" "delay >=20% below tt MET (18.7% below)"}}]
add "unmet/report-met" [list tclsh $um_tool -results $um_nores -reports $d] \
    [list um_diff [um_base] {{fa_1 delay >=20% below \(tt\)}} {}]
# qcrit-met: the worst delay penalty line of fah_1 at tt
set d [um_copy qcrit-met {qcrit_fah_1_tt.md {"target <= 10%: missed" "target <= 10%: met"}}]
add "unmet/qcrit-met" [list tclsh $um_tool -results $um_nores -reports $d] \
    [list um_diff [um_base] {{fah_1 tt Qcrit report: Worst delay penalty}} {}]
# release-add
set rel [file join $um_dir release.txt]
chk::writefile $rel "[chk::readfile [file join $root cells release.txt]]cmp42h_1\n"
proc um_release_add {base rc text} {
    # the cell row leaves; no row still says cmp42h_1 is not released (the
    # items that also need it keep their other reasons); one row fewer
    set b [um_rows $base]; set c [um_rows $text]
    set still [lsearch -all -inline -regexp $c {not in cells/release.txt[^;]*cmp42h_1}]
    set ok [expr {$rc == 0 && [llength [lsearch -all -regexp $b {^  cell +cmp42h_1: not in}]] == 1
        && ![llength [lsearch -all -regexp $c {^  cell +cmp42h_1}]] && ![llength $still] && [llength $c] == [llength $b] - 1}]
    return [list $ok "[llength $b] rows -> [llength $c]; cmp42h_1 [expr {[llength $still] ? "still named unreleased: [lindex $still 0]" : "named unreleased by no row"}]"]
}
add "unmet/release-add" [list tclsh $um_tool -results $um_nores -release $rel] [list um_release_add [um_base]]
# na: one N/A result among the results
set nares [file join $um_dir na.txt]
set nabase [file join $um_dir na_base.txt]
chk::writefile $nabase "PASS lvs/fa_1 LVS ok\nPASS char/spot/ccp_1 ccp_1 spot\n"
chk::writefile $nares "PASS lvs/fa_1 LVS ok\nN/A char/spot/ccp_1 ccp_1 has no timing arcs\n"
add "unmet/na" [list tclsh $um_tool -results $nares] \
    [list um_diff [exec tclsh $um_tool -results $nabase] {} {{^  n/a +char/spot/ccp_1: passes without checking}}]
# ci-limit: 60.0 min is within the brief's limit, 60.1 is past it
foreach {case wall rows} {inside 60.0 {} past 60.1 {{^  target +CI on 2 cores, clean clone: 60.1 min}}} {
    set d [um_copy ci-$case {}]
    chk::writefile [file join $d ci.md] "| date | commit | cores | wall min | result | exit | files in HOME |\n|---|---|---|---|---|---|---|\n| 2026-12-17 | abc1234 | 8 | 99.0 | 1 passed, 0 failed | 0 | 0 |\n| 2026-12-17 | abc1234 | 2 | $wall | 400 passed, 0 failed | 0 | 0 |\n"
    set ci_$case $d
}
set d [um_copy ci-base {}]
chk::writefile [file join $d ci.md] "| date | commit | cores | wall min | result | exit | files in HOME |\n|---|---|---|---|---|---|---|\n"
add "unmet/ci-limit-inside" [list tclsh $um_tool -results $um_nores -reports $ci_inside] \
    [list um_diff [um_base -reports $d] {{CI on 2 cores|CI time: no 2-core run}} {}]
add "unmet/ci-limit-past" [list tclsh $um_tool -results $um_nores -reports $ci_past] \
    [list um_diff [um_base -reports $d] {{CI time: no 2-core run}} {{^  target +CI on 2 cores, clean clone: 60.1 min}}]
# refuse: rows held -> exit 1; nothing held -> exit 0
add "unmet/refuse-held" [list tclsh $um_tool -results $um_nores -refuse 1] \
    {apply {{rc text} {
        set ok [expr {$rc == 1 && [regexp {release refused: the unmet list holds (\d+) rows} $text -> n] && $n > 0}]
        return [list $ok "[expr {$ok ? "refused" : "NOT refused (exit $rc)"}]: [lindex [split [string trim $text] \n] end]"]
    }}}
set met [file join $um_dir allmet]
file delete -force $met
file mkdir $met
chk::writefile [file join $met kit_compare.md] "## Targets (issue 3)\n\n- fa_1: MET -- delay >=20% below tt MET (25.0% below); area no larger tt MET (20.00 vs 20.02 um2)\n"
chk::writefile [file join $met char_bench.md] "### tt (tt_025C_1v80) -- the validation\n\nfirst state: 90 of 90 delay ratios within 10 % (0.95 .. 1.05); worst state: 90 of 90 delay ratios within 10 % (0.95 .. 1.09)\n\nLeakage (cell average): kit 1.0 nW, ours 1.05 nW, ratio 1.05. Input capacitance ratio: A 1.080 B 1.048 CIN 1.069\n"
chk::writefile [file join $met ci.md] "| date | commit | cores | wall min | result | exit | files in HOME |\n|---|---|---|---|---|---|---|\n| 2026-12-17 | abc1234 | 2 | 59.9 | 400 passed, 0 failed | 0 | 0 |\n"
chk::writefile [file join $met block.md] "Wall time of the whole run: 899 s on 2 cores (limit 900 s on 2 cores, issue 6)\n"
chk::writefile [file join $met items.txt] "item one {\n    quote {Release one cell list:}\n    need {{cells fa_1}}\n}\n"
add "unmet/refuse-none" [list tclsh $um_tool -results $um_nores -reports $met -items [file join $met items.txt] -refuse 1] \
    {apply {{rc text} {
        set ok [expr {$rc == 0 && [regexp {^UNMET 0 rows} $text]}]
        return [list $ok "[expr {$ok ? "every target met, every item built: not refused" : "exit $rc"}]: [lindex [split [string trim $text] \n] 0]"]
    }}}
# quotes: the brief's own words
proc um_quotes {rc text} {
    global root
    set fold {s {regsub -all {\s+} [string trim $s] { }}}
    set brief [apply $fold [chk::readfile [file join $root docs brief.md]]]
    set n 0; set bad {}
    foreach {- q} [regexp -all -inline {\n\s*quote \{([^\}]*)\}} [chk::readfile [file join $root checks brief_items.txt]]] {
        incr n
        if {[string first [apply $fold $q] $brief] < 0} { lappend bad $q }
    }
    return [list [expr {$n > 0 && ![llength $bad]}] "$n quotes, [llength $bad] not in docs/brief.md[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"]
}
add "unmet/quotes" [list true] um_quotes
