# drc_gates_magic.tcl -- Magic drc(full) on the DRC gate layout (Magic batch;
# checks/drc_gates.tcl runs it):
#   ANVIL_GATES=build/gates/drc magic -dnull -noconsole -rcfile ... checks/drc_gates_magic.tcl
# Reads <dir>/gates.gds and <dir>/manifest.txt; prints one line per
# structure, "MAGIC <rule> <case> <tag>..." with the rule tags (the text in
# parentheses of each error, e.g. li.3) Magic reports inside its box.

# Magic in batch exits 0 after a Tcl error: run once more inside a catch
if {![info exists ::anvil_guarded]} {
    set ::anvil_guarded 1
    if {[catch {source [info script]} err]} {
        puts "ERROR [file tail [info script]]: [lindex [split $err \n] 0]"
        exit 1
    }
    quit -noprompt
    return
}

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
