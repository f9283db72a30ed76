# drc_gates_magic.tcl -- Magic drc(full) on the DRC gate layout (Magic batch;
# checks/drc_gates.tcl runs it):
#   ANVIL_GATES=build/gates/drc magic -dnull -noconsole -rcfile ... checks/drc_gates_magic.tcl
# Reads <dir>/gates.gds and <dir>/manifest.txt; prints one line per
# structure, "MAGIC <rule> <case> <tag>..." with the rule tags (the text in
# parentheses of each error, e.g. li.3) Magic reports inside its box.

# any Tcl error stops the script with exit 1 (checks/magic_guard.tcl)
source [file join [file dirname [file normalize [info script]]] magic_guard.tcl]
if {[magic_guard]} return

set dir $::env(ANVIL_GATES)
cd $dir
drc off
gds read gates.gds
load anvil_drc_gates
select top cell
drc style drc(full)
drc on
set fh [open manifest.txt]
set lines [split [string trim [read $fh]] \n]
close $fh
foreach l $lines {
    lassign $l rule case x0 y0 x1 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    drc check
    drc catchup
    set tags {}
    foreach {why boxes} [drc listall why] {
        foreach {- t} [regexp -all -inline {\(([^()]+)\)\s*$} $why] { lappend tags $t }
        if {![regexp {\(([^()]+)\)\s*$} $why]} { lappend tags [string map {" " _} $why] }
    }
    puts "MAGIC $rule $case [lsort -unique $tags]"
}
