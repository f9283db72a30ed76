#!/usr/bin/env tclsh
# run.tcl -- the test suite (make test).
#
#   tclsh tests/run.tcl ?-j JOBS? ?-only PATTERN[,PATTERN...]?
#
# Expects the cells built (make cells).  Runs every check on every cell of
# cells/release.txt, JOBS at a time, prints one line per test and ends with
# "N passed, N failed".  Exit code 0 only when nothing failed.  Logs go to
# build/test/.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks lib.tcl]

set jobs 2
set only *
foreach {k v} $argv {
    switch -- $k {
        -j { set jobs $v }
        -only { set only $v }
        default { puts stderr "usage: tclsh tests/run.tcl ?-j JOBS? ?-only PATTERN?"; exit 2 }
    }
}
set pdk $::env(PDK_ROOT)
set magic [list magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc]
set logdir [file join $root build test]
file mkdir $logdir
# every job runs with HOME set to an empty folder of its own; the test
# home/untouched fails when anything was written there (ngspice history,
# ~/.klayout, caches): the suite must run with an empty HOME
set testhome [file join $logdir home]
file delete -force $testhome
file mkdir $testhome
set ::env(HOME) $testhome

set cells [chk::release]

# --- a tiny job runner --------------------------------------------------------

set queue {}
set running 0
set results {}
set times {}
# background jobs (add_bg): the long ones, started first; run_all does not
# wait for them, only the last one (run_all 1) does
set bg {}
set fgrunning 0
set final 0
# procs the parts want called once every job has ended (tests/parts/gates.tcl)
set final_hooks {}

proc wanted {name} {
    # -only takes glob patterns separated by commas
    foreach p [split $::only ,] { if {[string match $p $name]} { return 1 } }
    return 0
}

proc add {name cmd {check {}} {env {}}} {
    # name: test name; cmd: command list; check: proc taking {rc output}
    # returning {ok message} (default: exit code 0 passes); env: dict
    global queue only
    if {![wanted $name]} return
    lappend queue [list $name $cmd $check $env]
}

proc add_bg {name cmd {check {}} {env {}}} {
    # a long job (a routed block) that starts before everything queued and
    # runs on while run_all barriers pass; the suite's end waits for it
    global queue bg only
    if {![wanted $name]} return
    set queue [linsert $queue 0 [list $name $cmd $check $env]]
    lappend bg $name
}

proc fg_pending {} {
    # foreground jobs running or queued
    global queue bg fgrunning
    set n $fgrunning
    foreach j $queue { if {[lindex $j 0] ni $bg} { incr n } }
    return $n
}

proc launch {} {
    global queue running jobs logdir
    while {$running < $jobs && [llength $queue]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lassign $job name cmd check env
        set saved {}
        dict for {k v} $env {
            if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
            set ::env($k) $v
        }
        set log [file join $logdir [regsub -all {[^A-Za-z0-9_.-]} $name _].log]
        set fh [open "|[join [lmap a $cmd {list $a}]] 2>@1" r]
        dict for {k v} $env { unset ::env($k) }
        dict for {k v} $saved { set ::env($k) $v }
        fconfigure $fh -blocking 0
        if {$name ni $::bg} { incr ::fgrunning }
        set ::out($fh) ""
        set ::t0($name) [clock milliseconds]
        fileevent $fh readable [list collect $fh $name $check $log]
        incr running
    }
}

proc collect {fh name check log} {
    global running results
    append ::out($fh) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    if {$name ni $::bg} { incr ::fgrunning -1 }
    set rc [catch {close $fh} err opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    set text $::out($fh)
    unset ::out($fh)
    # wall time of each job, for build/test/times.txt
    lappend ::times [list $name [expr {([clock milliseconds] - $::t0($name)) / 1000.0}]]
    chk::writefile $log $text
    if {$check eq {} && $code == 0 && [regexp -line {^N/A: (.*)$} $text -> why]} {
        # the check has nothing to check here: listed on the unmet list,
        # counted neither as passed nor as failed (a check proc decides
        # for itself: it may return ok "na")
        set ok na
        set msg $why
    } elseif {$check eq {}} {
        set ok [expr {$code == 0}]
        set lines [lsearch -all -inline -regexp [split $text \n] {^(FUNC|LVS|CCP|XOR|DRC|ROUTE|PINACCESS|PLANT|LEF|LIB|RECIPE|GUARD|BADINPUT)}]
        set msg [expr {[llength $lines] ? [lindex $lines end] : ($ok ? "ok" : "exit code $code; see $log")}]
    } else {
        lassign [{*}$check $code $text] ok msg items
    }
    if {[info exists items] && [llength $items]} {
        # a job that reports several tests ({name ok msg} each) in its place
        foreach it $items {
            lappend results $it
            puts [format "%-4s %-34s %s" [status [lindex $it 1]] [lindex $it 0] [lindex $it 2]]
        }
    } else {
        lappend results [list $name $ok $msg]
        puts [format "%-4s %-34s %s" [status $ok] $name $msg]
    }
    flush stdout
    incr running -1
    launch
    if {$::final ? $running == 0 : [fg_pending] == 0} { set ::done 1 }
}

proc status {ok} {
    if {$ok eq "na"} { return N/A }
    return [expr {$ok ? "PASS" : "FAIL"}]
}

proc run_all {{final 0}} {
    # run what is queued; return when no foreground job is left (final: when
    # no job at all is left, background ones included)
    global queue running
    set ::final $final
    if {$final ? !$running && ![llength $queue] : ![fg_pending]} return
    set ::done 0
    launch
    vwait ::done
}

# --- checks on expected outputs ---------------------------------------------

proc drc_count {layout rc text} {
    # the "DRC <layout> <n>" line of checks/drc_magic.tcl
    if {[regexp "DRC $layout (\\d+)" $text -> n]} {
        set why [expr {$n == 0 ? "" : " (see build/drc/$layout.drc)"}]
        return [list [expr {$n == 0}] "Magic drc(full): $n errors$why"]
    }
    return [list 0 "no result for $layout (rc $rc)"]
}

proc klayout_count {rdb want rc text} {
    # items in a KLayout report: want "zero" or "li.3" (the planted fault)
    if {![file exists $rdb]} { return [list 0 "KLayout wrote no report (rc $rc)"] }
    set t [chk::readfile $rdb]
    set n [regexp -all {<item>} $t]
    set cats [lsort -unique [regexp -all -inline {<category>'[^<]*'</category>} $t]]
    set cats [lmap c $cats {regsub -all {<[^>]*>|'} $c {}}]
    if {$want eq "zero"} {
        return [list [expr {$n == 0}] "KLayout sky130A_mr.drc (feol beol offgrid): $n errors [join $cats { }]"]
    }
    set hit [expr {[lsearch $cats $want] >= 0}]
    return [list $hit "planted spacing fault: KLayout reports $n ([join $cats { }])"]
}

proc expect_fail {what rc text} {
    # an LVS run on damaged data must fail for the damage: netgen ran and
    # compared (lvs.tcl exit 1 with netgen's verdict); a script that could
    # not run (exit 2: a missing file, no report) is not the fault caught
    set line [lindex [lsearch -all -inline -regexp [split $text \n] {^(LVS|FUNC)}] end]
    set ok [expr {$rc == 1 && [regexp {^LVS \S+ FAIL: (final result|no unique match|property errors)} $line]}]
    return [list $ok "planted $what: [expr {$ok ? "caught" : "NOT caught (exit $rc)"}] -- $line"]
}

# --- 0. the routed block, in the background from the start ----------------------

# the six-operand adder tree (tests/parts/block.tcl)
set early_parts [list [file join $root tests parts block.tcl]]
foreach part $early_parts { source $part }

# --- 1. Magic DRC of every cell between taps and in abutment arrays ----------

set drcdir [file join $root build drc]
file mkdir $drcdir
add "drc-magic-run" [concat $magic [list [file join $root checks drc_magic.tcl]]] {} \
    [dict create ANVIL_CELLS $cells ANVIL_OUT $drcdir]
run_all
if {[wanted drc-magic-run]} {
set drclog [chk::readfile [file join $logdir drc-magic-run.log]]
set results [lsearch -all -inline -not -index 0 $results drc-magic-run]
foreach c $cells {
    foreach kind {taps abut} {
        set layout ${kind}__$c
        set r [drc_count $layout 0 $drclog]
        lappend results [list "drc-magic/$layout" {*}$r]
        puts [format "%-4s %-34s %s" [expr {[lindex $r 0] ? "PASS" : "FAIL"}] "drc-magic/$layout" [lindex $r 1]]
    }
}
}

# --- 2. KLayout deck on the same layouts ---------------------------------------

set deck [file join $pdk sky130A libs.tech klayout drc sky130A_mr.drc]
foreach c $cells {
    foreach kind {taps abut} {
        set layout ${kind}__$c
        set rdb [file join $drcdir $layout.lyrdb]
        file delete $rdb
        add "drc-klayout/$layout" [list klayout -b -r $deck -rd input=[file join $drcdir $layout.gds] \
            -rd top_cell=$layout -rd report=$rdb -rd feol=1 -rd beol=1 -rd offgrid=1] \
            [list klayout_count $rdb zero]
    }
}

# lvtn.9 (LVTN to HVTP) and hvtp.4 (HVTP to a pFET gate outside it), which
# the kit deck does not check, on the same layouts (the taps layouts hold
# rows of kit HVT cells over every x of the cell, and a checkerboard)
set vtdeck [file join $root checks vt.drc]
proc rdb_cats {rdb} {
    # items and their categories in a KLayout report
    set t [chk::readfile $rdb]
    set cats [lsort -unique [regexp -all -inline {<category>'[^<]*'</category>} $t]]
    return [list [regexp -all {<item>} $t] [lmap c $cats {regsub -all {<[^>]*>|'} $c {}}]]
}
proc vt_count {rdb rc text} {
    if {![file exists $rdb]} { return [list 0 "KLayout wrote no report (rc $rc)"] }
    lassign [rdb_cats $rdb] n cats
    return [list [expr {$n == 0}] "checks/vt.drc (lvtn.9, hvtp.4): $n errors [join $cats { }]"]
}
foreach c $cells {
    foreach kind {taps abut} {
        set layout ${kind}__$c
        set rdb [file join $drcdir $layout.vt.lyrdb]
        file delete $rdb
        add "drc-vt/$layout" [list klayout -b -r $vtdeck -rd input=[file join $drcdir $layout.gds] \
            -rd top_cell=$layout -rd report=$rdb] [list vt_count $rdb]
    }
}
# planted, each on a copy of a taps layout whose cell is changed one grid
# step past the rule (checks/plant_vt.py); the unchanged layouts above are
# the cases just inside (gates at hvtp.4 from the strip, the deep ends'
# diagonal 0.381 um, low-Vt cells' LVTN at lvtn.2 across the VGND rail).
# Each must be reported by the deck named, with the rule named.
proc plant_rule {want rc text} {
    set rdb [lindex $text end]
    if {![regexp {PLANTED (\S+)} $text -> rdb] || ![file exists $rdb]} { return [list 0 "no report (rc $rc): [string range $text 0 200]"] }
    lassign [rdb_cats $rdb] n cats
    set hit 0
    foreach w $want { if {$w in $cats} { set hit 1 } }
    return [list $hit "[string trim [lindex [regexp -inline {PLANT \S+ \S+: [^-]*} $text] 0]] -> [expr {$hit ? "caught" : "NOT caught"}]: $n errors [join $cats { }] (want [join $want /])"]
}
set lvtcell [lindex [lsearch -all -inline -regexp $cells {^(falvt|fah|hah)_}] 0]
foreach {mode pc which want} [list \
        lvtn9 [lindex $cells 0] vt lvtn.9 \
        hvtp4 fa_1 vt hvtp.4 \
        hvtp-none fa_1 kit {hvtp.1 hvtp.2} \
        hvtp-band fa_1 kit hvtp.1 \
        hvtp-end fa_1 kit hvtp.1 \
        lvtn2 $lvtcell kit lvtn.2] {
    set pgds [file join $root build plant vt $mode.gds]
    set prdb [file join $root build plant vt $mode.lyrdb]
    set top taps__$pc
    set dk [expr {$which eq "vt" ? [list klayout -b -r $vtdeck] : [list klayout -b -r $deck -rd feol=1 -rd beol=1 -rd offgrid=1]}]
    # plant, run the deck, name the report (one shell job: the copy is made
    # after the taps layouts exist)
    set sh "rm -f $pgds $prdb && klayout -b -r [file join $root checks plant_vt.py] -rd cell=$pc -rd mode=$mode -rd out=$pgds && [join $dk { }] -rd input=$pgds -rd top_cell=$top -rd report=$prdb >/dev/null && echo PLANTED $prdb"
    add "plant-vt/$mode" [list sh -c $sh] [list plant_rule $want]
}

# --- 3. LVS, 4. function after extraction -------------------------------------

foreach c $cells {
    add "lvs/$c" [list tclsh [file join $root checks lvs.tcl] $c]
    foreach corner {tt ss} {
        if {[chk::family $c] eq "ccp"} {
            add "ccp/$c/$corner" [list tclsh [file join $root checks ccp.tcl] $corner]
        } else {
            add "func/$c/$corner" [list tclsh [file join $root checks func.tcl] $c $corner]
        }
    }
}

# --- 7. XOR against kit cells -------------------------------------------------

set gdsl [lmap c $cells {file join $root build gds [chk::full $c].gds}]
add "xor" [list klayout -b -r [file join $root checks xor.py] -rd cells=[join $gdsl] \
    -rd out=[file join $root build xor report.txt]] \
    {apply {{rc text} {
        set lines [lsearch -all -inline -regexp [split $text \n] {^XOR}]
        set bad [lsearch -all -inline $lines "* FAIL*"]
        if {$rc || ![llength $lines]} { return [list 0 "xor.py failed (rc $rc)"] }
        set np 0
        foreach l $lines { if {[regexp {, (\d+) placements} $l -> k]} { incr np $k } }
        return [list [expr {![llength $bad] && [llength $lines] == [llength $::cells]}] "[llength $lines] cells XORed against every kit cell with a device at every site offset ($np placements); [llength $bad] equal to one"]
    }}}
run_all

# --- 6. planted damage ----------------------------------------------------------

foreach c $cells {
    add "plant-make/$c" [concat $magic [list [file join $root checks plant.tcl]]] {} [dict create ANVIL_CELL $c]
}
run_all
foreach c $cells {
    set d [file join $root build plant [chk::full $c]]
    # Magic: the planted li1 box must add li.3 findings
    # (queued whether or not plant-make wrote its file: a missing file fails)
    set f [file join $d spacing.drc]
    if {[wanted plant-drc-magic/$c]} {
        if {![file exists $f]} {
            lappend results [list "plant-drc-magic/$c" 0 "no [file tail $f]: plant-make/$c did not plant the fault (see its log)"]
        } else {
            set t [chk::readfile $f]
            set hit [regexp {\(li\.3\)} $t]
            set line [lindex [split $t \n] 0]
            lappend results [list "plant-drc-magic/$c" $hit "planted spacing fault ($line): Magic [expr {$hit ? "reports li.3" : "MISSED it"}]"]
        }
        puts [format "%-4s %-34s %s" [status [lindex $results end 1]] "plant-drc-magic/$c" [lindex $results end 2]]
    }
    set rdb [file join $d spacing.lyrdb]
    file delete $rdb
    add "plant-drc-klayout/$c" [list klayout -b -r $deck -rd input=[file join $d spacing.gds] \
        -rd top_cell=[chk::full $c]_spacing -rd report=$rdb -rd feol=1 -rd beol=1 -rd offgrid=1] \
        [list klayout_count $rdb li.3]
    add "plant-lvs/$c" [list tclsh [file join $root checks lvs.tcl] $c [file join $d nocontact.spice]] \
        [list expect_fail "missing poly contact"]
}
# the XOR check must notice a copy of a kit cell
add "plant-xor" [list klayout -b -r [file join $root checks xor_self.py]] \
    {apply {{rc text} {
        set want {copy_of_inv_1 fa_1_and_inv_1 piece_of_fa_1 near_inv_1 inv_1_tol09}
        set got [lmap {- c} [regexp -all -inline -line {^XOR anvil_sc_hd__(\S+) FAIL: equal to} $text] {set c}]
        set ok [expr {$rc == 0 && [lsort $got] eq [lsort $want] && [regexp -line {^XOR anvil_sc_hd__inv_1_tol11 PASS} $text]}]
        return [list $ok "copies fed to xor.py (a copy of kit inv_1, fa_1 with kit inv_1 beside it, a 9-site piece of kit fa_1, inv_1 with one li1 shape moved 5 nm, inv_1 + 0.9 % of its area): [llength $got] of 5 reported equal; inv_1 + 1.1 % (past the 1 % tolerance) [expr {[regexp -line {^XOR anvil_sc_hd__inv_1_tol11 PASS} $text] ? "not" : "also"}] reported"]
    }}}
run_all

# --- 5. pin access ----------------------------------------------------------------

# the detailed router finds an access point for every pin of every cell in
# both orientations (what stops a block's routing with DRT-0073 otherwise)
foreach c $cells { add "pinaccess/$c" [list tclsh [file join $root checks pinaccess.tcl] $c] }
# planted: a met1 obstruction over fa_1's first pin must be reported
proc pa_plant_check {rc text} {
    if {[regexp {PINACCESS \S+ FAIL: (no access point for \S+)} $text -> m]} { return [list 1 "planted obstruction caught: $m"] }
    return [list 0 "planted obstruction NOT caught (rc $rc)"]
}
add "pinaccess-plant/fa_1" [list tclsh [file join $root checks pinaccess.tcl] -plant fa_1] pa_plant_check
run_all

# --- the other areas: one file each in tests/parts/ (char, qcrit, block, ...)
# Each part queues its tests with `add` (and may run them with run_all) and
# sees $root, $cells, $magic, $only, $jobs and the chk:: helpers.

foreach part [lsort [glob -nocomplain [file join $root tests parts *.tcl]]] {
    if {$part ni $early_parts} { source $part }
}
run_all 1
foreach hook $final_hooks { $hook }

# --- nothing written to HOME ------------------------------------------------------

if {[wanted home/untouched]} {
    set left [glob -nocomplain -tails -directory $testhome * .*]
    set left [lsearch -all -inline -not -regexp $left {^\.\.?$}]
    set r [list [expr {![llength $left]}] [expr {[llength $left] ? "written to HOME ($testhome): [join $left {, }]" : "the jobs wrote nothing to HOME ($testhome)"}]]
    lappend results [list home/untouched {*}$r]
    puts [format "%-4s %-34s %s" [status [lindex $r 0]] home/untouched [lindex $r 1]]
}

# --- no planted-fault test vanished ------------------------------------------------

if {$only eq "*"} {
    set missing {}
    foreach c $cells {
        foreach t [list plant-drc-magic/$c plant-drc-klayout/$c plant-lvs/$c] {
            if {[lsearch -exact -index 0 $results $t] < 0} { lappend missing $t }
        }
    }
    set r [list [expr {![llength $missing]}] [expr {[llength $missing] ? "no result for [join $missing {, }]" : "[expr {3 * [llength $cells]}] planted-fault tests, one of each kind per cell"}]]
    lappend results [list guard/plants-present {*}$r]
    puts [format "%-4s %-34s %s" [status [lindex $r 0]] guard/plants-present [lindex $r 1]]
}

# --- summary: the results file, the unmet list, the counts -------------------------

set np 0; set nf 0; set lines {}
foreach r $results {
    lassign $r name ok msg
    if {$ok eq "na"} {
    } elseif {$ok} { incr np } else { incr nf }
    lappend lines "[status $ok] $name [string map {\n { }} $msg]"
}
set times [lsort -real -decreasing -index 1 $times]
chk::writefile [file join $logdir times.txt] "[join [lmap t $times {format "%8.1f s  %s" [lindex $t 1] [lindex $t 0]}] \n]\n"
set resfile [file join $logdir results.txt]
chk::writefile $resfile "[join $lines \n]\n"
if {[catch {exec tclsh [file join $root checks unmet.tcl] -results $resfile 2>@1} unmet]} {
    puts "the unmet list could not be made: $unmet"
    incr nf
} else {
    puts $unmet
}
puts "$np passed, $nf failed"
exit [expr {$nf ? 1 : 0}]
