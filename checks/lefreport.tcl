#!/usr/bin/env tclsh
# lefreport.tcl -- reports/lefview.md: per release cell, the mcon cuts of its
# LEF and of its layout, where the LEF lists them, its met1 area, and the
# same figures of the kit cell of the same function.
#
#   tclsh checks/lefreport.tcl ?-out FILE? ?CELL ...?     (make lefview-report)
#
# Every figure is measured by checks/lefview.py (KLayout) on build/gds and
# build/lef (ours) and on the kit's GDS; the kit cell's mcon RECTs are
# counted in the ORFS merged LEF.  The kit twin is the family's -kit option
# (cells/<family>/<family>.tcl) at the cell's drive.  Default: every cell of
# cells/release.txt into reports/lefview.md (through a temporary file).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks lib.tcl]

set out [file join $root reports lefview.md]
set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-out"} {
        incr i
        set out [lindex $argv $i]
        if {$out eq ""} { puts stderr "lefreport: -out needs a file"; exit 2 }
    } elseif {[string match -* $a]} {
        puts stderr "usage: tclsh checks/lefreport.tcl ?-out FILE? ?CELL ...?"; exit 2
    } else {
        lappend cells $a
    }
}
if {![llength $cells]} {
    set cells [chk::release]
}

set pdk $::env(PDK_ROOT)
set kitlib sky130_fd_sc_hd
set kitgds [file join $pdk sky130A libs.ref $kitlib gds $kitlib.gds]
if {![info exists ::env(FLOW_HOME)]} { puts stderr "lefreport: FLOW_HOME is not set (OpenROAD-flow-scripts)"; exit 2 }
set kitlef [file join $::env(FLOW_HOME) platforms sky130hd lef ${kitlib}_merged.lef]
foreach f [list $kitgds $kitlef] {
    if {![file isfile $f]} { puts stderr "lefreport: no file $f"; exit 2 }
}
set lefview [file join $root checks lefview.py]
# how many kit cells of the twin make one of ours: a 4:2 compressor is two
# full adders (cells/cmp42/cmp42.tcl: "Two mirror full adders")
set kit_times {cmp42 2}

proc klayout {args} {
    # output of a lefview.py run whatever its exit code
    catch {exec klayout -b -r $::lefview {*}$args 2>@1} text
    return $text
}

proc kit_twin {cell} {
    # the kit cell of the same function, or "" (the family has no -kit)
    global root kitlib
    set fam [chk::family $cell]
    set f [file join $root cells $fam $fam.tcl]
    if {![file exists $f]} { error "no family file $f for $cell" }
    if {![regexp -- {-kit\s+(\S+)} [chk::readfile $f] -> kit]} { return "" }
    if {![regexp {_(\d+)$} $cell -> drive]} { error "no drive in the cell name $cell" }
    return ${kitlib}__${kit}_$drive
}

proc lef_mcon {lef macro} {
    # mcon RECTs of one MACRO in a LEF (pin ports and OBS); -1 when absent
    set n -1
    set inside 0
    set layer {}
    set fh [open $lef]
    while {[gets $fh line] >= 0} {
        set w [regexp -all -inline {\S+} [string map {; " ; "} $line]]
        switch -- [lindex $w 0] {
            MACRO { set inside [expr {[lindex $w 1] eq $macro}]; if {$inside} { set n 0 } }
            END { if {$inside && [lindex $w 1] eq $macro} break }
            LAYER { set layer [lindex $w 1] }
            RECT { if {$inside && $layer eq "mcon"} { incr n } }
        }
    }
    close $fh
    return $n
}

set rows {}
set kitseen {}
foreach cell $cells {
    set c [chk::full $cell]
    set gds [file join $root build gds $c.gds]
    set lef [file join $root build lef $c.lef]
    set text [klayout -rd gds=$gds -rd lef=$lef -rd cell=$c]
    if {![regexp {LEFVIEW-STAT \S+ lef_mcon=(\d+) gds_mcon=(\d+) port_mcon=(\d+) obs_mcon=(\d+) met1_um2=(\S+)} $text -> nl ng np no a]} {
        puts stderr "lefreport: lefview.py measured nothing for $c:\n$text"
        exit 1
    }
    regexp -line {^LEFVIEW \S+ (PASS|FAIL|ERROR):(.*)$} $text -> verdict why
    set twin [kit_twin $cell]
    set times [expr {[dict exists $kit_times [chk::family $cell]] ? [dict get $kit_times [chk::family $cell]] : 1}]
    set k {}
    if {$twin ne ""} {
        if {![dict exists $kitseen $twin]} {
            set kt [klayout -rd gds=$kitgds -rd cell=$twin -rd measure=1]
            if {![regexp {LEFVIEW-MEASURE \S+ met1_um2=(\S+) mcon=(\d+)} $kt -> ka kg]} {
                puts stderr "lefreport: no kit cell $twin measured in $kitgds:\n$kt"
                exit 1
            }
            set kl [lef_mcon $kitlef $twin]
            if {$kl < 0} { puts stderr "lefreport: no MACRO $twin in $kitlef"; exit 1 }
            dict set kitseen $twin [list $ka $kg $kl]
        }
        lassign [dict get $kitseen $twin] ka kg kl
        set k [list [expr {$times * $ka}] [expr {$times * $kg}] [expr {$times * $kl}]]
    }
    lappend rows [list $cell $verdict $why $nl $ng $np $no $a $twin $times $k]
}

# --- the report ---------------------------------------------------------------------

set t "# LEF abstracts: mcon cuts and met1 against the layout and the kit\n\n"
append t "Regenerate with `make lefview-report` (`tclsh checks/lefreport.tcl`); the test\n"
append t "`lefview/report` fails when this file differs from a regenerated one.\n\n"
append t "Every figure is measured on `build/gds/` and `build/lef/` by `checks/lefview.py`\n"
append t "(KLayout; its own LEF parser, nets traced li1 - mcon - met1 from the GDS and named by\n"
append t "the pin texts, compared exactly in nm). *lefview*: its verdict (`lefview/<cell>` checks\n"
append t "the committed copy in `cells/<family>/` the same way). *LEF mcon*: mcon RECTs of the\n"
append t "MACRO, *in ports* / *in OBS* where they are listed; *layout mcon*: cuts (67/44) in the\n"
append t "GDS. *met1*: area of the merged met1 (68/20) of the cell as drawn, both rails included\n"
append t "whole (half of each rail lies outside the cell box, in ours as in the kit's).\n\n"
append t "Kit twin: the family's `-kit` at the cell's drive (`cells/<family>/<family>.tcl`),\n"
append t "measured the same way in `\$PDK_ROOT/sky130A/libs.ref/$kitlib/gds/$kitlib.gds`;\n"
append t "*kit mcon (GDS)* counts its cuts there, *kit mcon (ORFS LEF)* its mcon RECTs in\n"
append t "`\$FLOW_HOME/platforms/sky130hd/lef/${kitlib}_merged.lef`. *ratio*: our met1 over the kit's.\n"
set twice {}
foreach r $rows {
    lassign $r cell - - - - - - - twin times
    if {$times > 1} { lappend twice "$cell = $times x `$twin`" }
}
if {[llength $twice]} {
    append t "A 4:2 compressor is two full adders: its kit figures are twice the kit cell's ([join $twice {, }]).\n"
}
foreach r $rows {
    lassign $r cell - - - - - - - twin
    if {$twin eq ""} { append t "`$cell` has no kit cell of its function (its family has no `-kit`).\n" }
}
append t "\n| cell | lefview | LEF mcon | layout mcon | in ports | in OBS | met1 um2 | kit twin | kit met1 um2 | ratio | kit mcon (GDS) | kit mcon (ORFS LEF) |\n"
append t "|---|---|--:|--:|--:|--:|--:|---|--:|--:|--:|--:|\n"
foreach r $rows {
    lassign $r cell verdict why nl ng np no a twin times k
    if {$twin eq ""} {
        set kcols "none | | | |"
    } else {
        lassign $k ka kg kl
        set name [expr {$times > 1 ? "$times x `$twin`" : "`$twin`"}]
        set kcols "$name | [format %.3f $ka] | [format %.2f [expr {$a / $ka}]] | $kg | $kl"
    }
    append t "| $cell | $verdict | $nl | $ng | $np | $no | [format %.3f $a] | $kcols |\n"
}
set bad [lmap r $rows {expr {[lindex $r 1] ne "PASS" ? "[lindex $r 0]:[lindex $r 2]" : [continue]}}]
if {[llength $bad]} {
    append t "\nNot passing:\n\n"
    foreach b $bad { append t "- $b\n" }
}
chk::writefile $out $t
puts "LEFVIEW report: [llength $rows] cells, [llength $bad] not passing -> $out"
