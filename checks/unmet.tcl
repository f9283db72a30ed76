#!/usr/bin/env tclsh
# unmet.tcl -- the unmet list: every target not met, every cell and item of
# the brief not built, every test kept out of make test and every check that
# passes without checking.  One row per item, each with its figure and its
# source; every row comes from data:
#   target   the reports: reports/kit_compare.md (the "Targets" bullets),
#            reports/qcrit_*.md (lines "target ...: missed"),
#            reports/char_bench.md (kit validation at tt: delay ratios,
#            leakage and input capacitance within 10 %), reports/ci.md (the
#            two-core clean-clone run within 60 minutes), reports/block.md
#            (make block within its limit on two cores)
#   cell     a cell of the brief's release list not in cells/release.txt
#   item     an item of checks/brief_items.txt whose evidence is missing
#   n/a      a test of the last make test that reported N/A
#
#   tclsh checks/unmet.tcl ?-results FILE? ?-release FILE? ?-reports DIR?
#                          ?-items FILE? ?-refuse 0|1?
#
# -results: the results of make test ("PASS|FAIL|N/A name message" per line;
# default build/test/results.txt).  -refuse 1 (make release): exit 1 when the
# list holds a row.  Prints "UNMET <n> rows" then one line per row.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval unmet {
    variable root $chk::root
    variable rows {}
    # the CI budget of the brief ("ends within 60 minutes"), on two cores
    variable ci_limit_min 60
    variable ci_cores 2
    # kit validation (reports/char_bench.md, tt): ratios within 10 %
    variable val_tol 0.10
}

proc unmet::row {kind what figure source} {
    variable rows
    lappend rows [list $kind $what $figure $source]
}

proc unmet::rel {f} {
    variable root
    set r [file normalize $root]/
    set f [file normalize $f]
    if {[string first $r $f] == 0} { return [string range $f [string length $r] end] }
    return $f
}

# --- targets from the reports ---------------------------------------------------

proc unmet::kit_compare {dir} {
    set f [file join $dir kit_compare.md]
    if {![file exists $f]} { unmet::row target "kit comparison" "no report (make compare)" [unmet::rel $f]; return }
    set in 0
    set n 0
    foreach l [split [chk::readfile $f] \n] {
        incr n
        if {[regexp {^## Targets} $l]} { set in 1; continue }
        if {[regexp {^## } $l]} { set in 0 }
        if {!$in || ![regexp {^- (\S+): \S+ -- (.*)$} $l -> cell items]} continue
        # items: "<target> <corner> MET|MISSED (<figure>)" separated by "; "
        foreach it [split [string map {"); " ")\x01"} $items] \x01] {
            if {[regexp {^(.*) (tt|ss|ff) MISSED \((.*)\)$} [string trim $it] -> what corner fig]} {
                unmet::row target "$cell $what ($corner)" $fig "[unmet::rel $f]:$n"
            }
        }
    }
}

proc unmet::qcrit {dir} {
    foreach f [lsort [glob -nocomplain [file join $dir qcrit_*.md]]] {
        regexp {qcrit_(.+)_(tt|ss|ff)\.md$} [file tail $f] -> cell corner
        set n 0
        foreach l [split [chk::readfile $f] \n] {
            incr n
            if {![regexp -nocase {target[^:]*: missed} $l]} continue
            set t [string trim [string map {** ""} $l]]
            unmet::row target "$cell $corner Qcrit report" $t "[unmet::rel $f]:$n"
        }
    }
}

proc unmet::char_bench {dir} {
    variable val_tol
    set f [file join $dir char_bench.md]
    if {![file exists $f]} { unmet::row target "kit validation" "no report (make validate)" [unmet::rel $f]; return }
    set in 0
    set n 0
    foreach l [split [chk::readfile $f] \n] {
        incr n
        if {[regexp {^### tt .*the validation} $l]} { set in 1; continue }
        if {[regexp {^##} $l]} { set in 0 }
        if {!$in} continue
        set pct [expr {round($val_tol * 100)}]
        if {[regexp {^first state: (\d+) of (\d+) delay ratios within 10 % \(([^)]*)\); worst state: (\d+) of (\d+) delay ratios within 10 % \(([^)]*)\)} $l -> a an ar b bn br]} {
            if {$a < $an} { unmet::row target "characterizer on kit fa_1, tt, first state" "$a of $an delay ratios within $pct % ($ar)" "[unmet::rel $f]:$n" }
            if {$b < $bn} { unmet::row target "characterizer on kit fa_1, tt, worst state" "$b of $bn delay ratios within $pct % ($br)" "[unmet::rel $f]:$n" }
        }
        if {[regexp {^Leakage \(cell average\): kit (\S+) nW, ours (\S+) nW, ratio (\S+)\. Input capacitance ratio: (.*)$} $l -> k o r caps]} {
            if {abs($r - 1.0) > $val_tol} { unmet::row target "characterizer on kit fa_1, tt, leakage" "ratio $r (kit $k nW, ours $o nW)" "[unmet::rel $f]:$n" }
            foreach {pin cr} $caps {
                if {abs($cr - 1.0) > $val_tol} { unmet::row target "characterizer on kit fa_1, tt, input capacitance $pin" "ratio $cr" "[unmet::rel $f]:$n" }
            }
        }
    }
}

proc unmet::ci {dir} {
    # reports/ci.md: "| date | commit | cores | wall min | result |" rows;
    # the newest two-core row must be green within the budget
    variable ci_limit_min; variable ci_cores
    set f [file join $dir ci.md]
    if {![file exists $f]} { unmet::row target "CI time" "no measurement (make ci-bench)" [unmet::rel $f]; return }
    set last {}
    set newest {}
    set n 0
    foreach l [split [chk::readfile $f] \n] {
        incr n
        if {![regexp {^\|\s*(\d{4}-\d\d-\d\d)\s*\|\s*(\w+)\s*\|\s*(\d+)\s*\|\s*([0-9.]+)\s*\|\s*([^|]*?)\s*\|} $l -> d c k w r]} continue
        set newest $c
        if {$k == $ci_cores} { set last [list $d $c $w $r $n] }
    }
    if {$last eq {}} { unmet::row target "CI time" "no $ci_cores-core run in the report (make ci-bench)" [unmet::rel $f]; return }
    lassign $last d c w r n
    if {$newest ne $c} {
        # a later commit was measured on more cores only
        unmet::row target "CI on $ci_cores cores, clean clone" "not measured since commit $c ($w min); the newest row is of commit $newest" "[unmet::rel $f]"
    }
    if {$w > $ci_limit_min || ![regexp {^\d+ passed, 0 failed$} $r]} {
        unmet::row target "CI on $ci_cores cores, clean clone" "$w min ($r, commit $c, $d); limit $ci_limit_min min and 0 failed" "[unmet::rel $f]:$n"
    }
}

proc unmet::block {dir} {
    # reports/block.md: make block within its limit, measured on two cores
    variable ci_cores
    set f [file join $dir block.md]
    if {![file exists $f]} { unmet::row target "make block" "no report (make block)" [unmet::rel $f]; return }
    set n 0
    foreach l [split [chk::readfile $f] \n] {
        incr n
        if {[regexp {^Wall time of the whole run: (\d+) s on (\d+) cores \(limit (\d+) s on (\d+) cores} $l -> w k lim lk]} {
            if {$k != $lk} {
                unmet::row target "make block wall time" "$w s measured on $k cores; the limit ($lim s) is on $lk cores" "[unmet::rel $f]:$n"
            } elseif {$w > $lim} {
                unmet::row target "make block wall time" "$w s on $k cores; limit $lim s" "[unmet::rel $f]:$n"
            }
            return
        }
    }
    unmet::row target "make block wall time" "no wall time in the report" [unmet::rel $f]
}

# --- items of the brief -------------------------------------------------------------

proc unmet::items {file} {
    # list of {id kind words need}
    set out {}
    set buf ""
    foreach l [split [chk::readfile $file] \n] {
        if {$buf eq "" && ([string trim $l] eq "" || [string match "#*" [string trim $l]])} continue
        append buf $l \n
        if {![info complete $buf]} continue
        if {[llength $buf] != 3 || [lindex $buf 0] ne "item"} { error "$file: not an item: [string range $buf 0 80]" }
        set body [lindex $buf 2]
        set kind [expr {[dict exists $body quote] ? "quote" : "issue"}]
        lappend out [list [lindex $buf 1] $kind [dict get $body $kind] [dict get $body need]]
        set buf ""
    }
    if {[string trim $buf] ne ""} { error "$file: unfinished item: [string range $buf 0 80]" }
    return $out
}

proc unmet::results {file} {
    # dict name -> status (PASS FAIL N/A) and message
    set d {}
    if {![file exists $file]} { return $d }
    foreach l [split [chk::readfile $file] \n] {
        if {[regexp {^(PASS|FAIL|N/A)\s+(\S+)\s?(.*)$} $l -> st name msg]} { dict set d $name [list $st $msg] }
    }
    return $d
}

proc unmet::short {names} {
    if {[llength $names] <= 6} { return [join $names {, }] }
    return "[join [lrange $names 0 5] {, }], ... ([llength $names] in all)"
}

proc unmet::evidence {clause release res resfile} {
    # "" when the clause holds, else what is missing
    variable root
    set args [lassign $clause kind]
    switch -- $kind {
        cells {
            set miss [lmap c $args {expr {$c in $release ? [continue] : $c}}]
            return [expr {[llength $miss] ? "not in cells/release.txt: [join $miss {, }]" : ""}]
        }
        files {
            set miss [lmap f $args {expr {[file exists [file join $root $f]] ? [continue] : $f}}]
            return [expr {[llength $miss] ? "no [unmet::short $miss]" : ""}]
        }
        none { return [lindex $args 0] }
        tests - each {
            if {![dict size $res]} { return "no make test results ([unmet::rel $resfile])" }
            set miss {}
            set bad {}
            if {$kind eq "tests"} {
                set pats $args
            } else {
                set pats {}
                foreach c $release { foreach p $args { lappend pats [string map [list %c $c] $p] } }
            }
            foreach p $pats {
                set hit [dict filter $res key $p]
                if {![dict size $hit]} { lappend miss $p; continue }
                dict for {k v} $hit { if {[lindex $v 0] eq "FAIL"} { lappend bad $k } }
            }
            set why {}
            if {[llength $miss]} { lappend why "not in make test: [unmet::short $miss]" }
            if {[llength $bad]} { lappend why "failed: [unmet::short $bad]" }
            return [join $why {; }]
        }
        default { error "unknown evidence '$kind'" }
    }
}

proc unmet::main {argv} {
    variable root; variable rows
    set resfile [file join $root build test results.txt]
    set relfile [file join $root cells release.txt]
    set repdir [file join $root reports]
    set itemfile [file join $root checks brief_items.txt]
    set refuse 0
    foreach {k v} $argv {
        switch -- $k {
            -results { set resfile $v }
            -release { set relfile $v }
            -reports { set repdir $v }
            -items { set itemfile $v }
            -refuse { set refuse $v }
            default { puts stderr "usage: tclsh checks/unmet.tcl ?-results FILE? ?-release FILE? ?-reports DIR? ?-items FILE? ?-refuse 0|1?"; exit 2 }
        }
    }
    set release [chk::release $relfile]
    set res [unmet::results $resfile]

    unmet::kit_compare $repdir
    unmet::qcrit $repdir
    unmet::char_bench $repdir
    unmet::ci $repdir
    unmet::block $repdir

    foreach it [unmet::items $itemfile] {
        lassign $it id kind words need
        set why {}
        foreach clause $need {
            # the release list: one row per cell
            if {$id eq "release-list" && [lindex $clause 0] eq "cells"} {
                foreach c [lrange $clause 1 end] {
                    if {$c ni $release} { unmet::row cell $c "not in [unmet::rel $relfile]" "brief: \"$words\"" }
                }
                continue
            }
            set w [unmet::evidence $clause $release $res $resfile]
            if {$w ne ""} { lappend why $w }
        }
        if {[llength $why]} {
            set src [expr {$kind eq "quote" ? "brief: \"$words\"" : "issue $words"}]
            unmet::row item $id [join $why {; }] $src
        }
    }
    dict for {name v} $res {
        lassign $v st msg
        if {$st eq "N/A"} { unmet::row n/a $name "passes without checking: $msg" "make test" }
    }

    puts "UNMET [llength $rows] rows (targets not met, cells and items of the brief not built, tests outside make test, checks not applicable):"
    foreach r $rows {
        lassign $r kind what fig src
        puts [format "  %-7s %s: %s  \[%s\]" $kind $what $fig $src]
    }
    if {$refuse && [llength $rows]} {
        puts "release refused: the unmet list holds [llength $rows] rows"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {unmet::main $argv} rc]} {
        puts stderr "unmet: $rc"
        exit 2
    }
    exit $rc
}
