#!/usr/bin/env tclsh
# report.tcl -- reports/char_bench.md from the last runs.
#
#   tclsh char/report.tcl CELL...                          (make char-report)
#
# Reads, per corner that has them, build/char/lib_<corner>.time (written by
# make lib: wall time, jobs, load average) and every cell's
# build/char/<cell>_<corner>/stats.txt (points, transient runs, session
# wall and CPU time, model load time), and build/char/validate.md (make
# validate).  Numbers only from those files.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] checks lib.tcl]

proc rep_main {args} {
    set md "# Characterization: benchmark and validation\n\n"
    append md "Regenerate: `make lib CORNER=tt|ss|ff` (benchmark), `make validate` (kit fa_1), then\n"
    append md "`make char-report`. Runs per second count every transient (a point repeated with a longer\n"
    append md "window counts twice); a session's time includes its model load. A table row shows the cell's\n"
    append md "latest session at the corner (make lib-update reruns only cells whose netlist changed).\n\n"
    foreach corner {tt ss ff} {
        set tf [file join $chk::root build char lib_$corner.time]
        if {![file exists $tf]} continue
        set t [chk::readfile $tf]
        if {![regexp {jobs (\d+)} $t -> jobs] || ![regexp {wall_ms (\d+)} $t -> wms]} { error "$tf: no jobs/wall_ms" }
        set la [expr {[regexp {load ([0-9.]+)} $t -> la] ? $la : "?"}]
        set nc [expr {[regexp {cores (\d+)} $t -> nc] ? $nc : "?"}]
        set rows ""
        set longest {- 0}
        set truns 0; set tpts 0; set twall 0; set tcpu 0; set tload 0; set n 0
        foreach cell $args {
            set cell [chk::full $cell]
            set sf [file join $chk::root build char ${cell}_$corner stats.txt]
            if {![file exists $sf]} continue
            set s [chk::readfile $sf]
            foreach k {points runs wall cpu load loadcpu} { set $k [expr {[regexp "$k (\\S+)" $s -> v] ? $v : 0}] }
            append rows [format "| %s | %d | %d | %.0f | %.0f | %.1f | %.1f |\n" [chk::short $cell] $points $runs $wall $cpu \
                [expr {$runs / max($wall, 0.001)}] [expr {$runs / max($cpu - $loadcpu, 0.001)}]]
            set truns [expr {$truns + $runs}]; set tpts [expr {$tpts + $points}]
            set twall [expr {$twall + $wall}]; set tcpu [expr {$tcpu + $cpu}]
            incr n
            if {$wall > [lindex $longest 1]} { set longest [list [chk::short $cell] $wall] }
        }
        set name [dict get [chk::corner $corner] name]
        append md "## make lib CORNER=$corner ($name)\n\n"
        append md [format "%d cells, %d points, %d transient runs: **%.1f min wall** with %s sessions in parallel\n" \
            $n $tpts $truns [expr {$wms / 60000.0}] $jobs]
        append md [format "(%s cores, load average %s at the end: other work shared the machine), **%.1f runs/s**\n" $nc $la [expr {$truns / ($wms / 1000.0)}]]
        append md [format "over the whole make; %.0f s of ngspice CPU in all, %.1f runs per CPU second.\n\n" $tcpu [expr {$truns / max($tcpu, 0.001)}]]
        append md [format "The longest session (%s, %.0f s) bounds the wall time of make lib at any core count.\n\n" [lindex $longest 0] [lindex $longest 1]]
        append md "| cell | points | runs | session wall (s) | session CPU (s) | runs/s (wall) | runs per CPU s after the model load |\n|---|---|---|---|---|---|---|\n"
        append md $rows "\n"
    }
    set vf [file join $chk::root build char validate.md]
    if {[file exists $vf]} {
        append md [chk::readfile $vf]
    } else {
        append md "## Validation\n\nNot run: `make validate`.\n"
    }
    chk::writefile [file join $chk::root reports char_bench.md] $md
    puts "REPORT reports/char_bench.md"
}

rep_main {*}$argv
