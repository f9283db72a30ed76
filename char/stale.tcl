#!/usr/bin/env tclsh
# stale.tcl -- which committed Liberty files no longer match their cell.
#
#   tclsh char/stale.tcl CELL...                          (make lib-update)
#
# Prints one make target "upd-<corner>-<cell>" per cell and corner (tt ss
# ff) whose cells/<family>/anvil_sc_hd__<cell>__<corner>.lib is missing or
# was made from another netlist than build/pex/<cell>.spice (the sha256 in
# its header).  The largest cells (most inputs) come first, so that make -j
# starts them first.

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]

set out {}
foreach cell $argv {
    set full [chk::full $cell]
    set pex [file join $chk::root build pex $full.spice]
    if {![file exists $pex]} { puts stderr "stale: no built netlist $pex (make cells)"; exit 2 }
    set dig [char::digest $pex]
    foreach c {tt ss ff} {
        set f [file join $chk::root cells [chk::family $full] ${full}__[dict get [chk::corner $c] name].lib]
        set d {}
        if {[file exists $f]} {
            set fh [open $f]; set head [read $fh 600]; close $fh
            regexp {netlist sha256 ([0-9a-f]+)} $head -> d
        }
        if {$d ne $dig} { lappend out upd-$c-[chk::short $full] }
    }
}
set n {}
foreach t $out { lappend n [list [llength [lindex [chk::verilog_ports [chk::full [lindex [split $t -] 2]]] 0]] $t] }
puts [join [lmap x [lsort -integer -decreasing -index 0 $n] {lindex $x 1}]]
