#!/usr/bin/env tclsh
# merge.tcl -- one Liberty library per corner from the per-cell files.
#
#   tclsh char/merge.tcl ?-partial? CORNER CELL...
#
# Reads cells/<family>/anvil_sc_hd__<cell>__<corner name>.lib for every cell
# and writes build/lib/anvil_sc_hd__<corner name>.lib: the library header of
# the first file and the cell group of each.  A missing file is an error;
# with -partial (the merged library make test reads) it is left out with a
# warning naming it, and the test suite's char checks fail on it instead.

source [file join [file dirname [file dirname [file normalize [info script]]]] checks lib.tcl]

proc merge_main {args} {
    set partial 0
    if {[lindex $args 0] eq "-partial"} { set partial 1; set args [lrange $args 1 end] }
    set args [lassign $args corner]
    set c [chk::corner $corner]
    set name [dict get $c name]
    set header {}
    set cells {}
    foreach cell $args {
        set cell [chk::full $cell]
        set f [file join $chk::root cells [chk::family $cell] ${cell}__$name.lib]
        if {![file exists $f]} {
            if {$partial} { puts stderr "merge: warning: no Liberty $f, $cell left out (make lib CORNER=$corner)"; continue }
            error "no Liberty $f (run make lib CORNER=$corner)"
        }
        set t [chk::readfile $f]
        set i [string first "    cell (\"$cell\")" $t]
        if {$i < 0} { error "$f has no cell $cell" }
        if {$header eq {}} {
            set header [string range $t [string first "library (" $t] [expr {$i - 1}]]
        }
        # the cell group runs to the library's closing brace
        set e [string last "\}" $t]
        append cells [string range $t $i [expr {$e - 1}]]
    }
    set out [file join $chk::root build lib anvil_sc_hd__$name.lib]
    if {$header eq {}} { error "no Liberty file for any of: $args" }
    chk::writefile $out "/* anvil_sc_hd, corner $name: merged by char/merge.tcl */\n$header$cells\}\n"
    puts "LIB merged [regexp -all {    cell \("} $cells] cells -> $out"
}

if {[catch {merge_main {*}$argv} err]} { puts stderr "merge: $err"; exit 1 }
