#!/usr/bin/env tclsh
# lvs.tcl -- netgen LVS of a cell's extracted netlist against its CDL.
#
#   tclsh checks/lvs.tcl CELL ?LAYOUT_NETLIST? ?CDL?
#
# Defaults: build/lvs/<cell>.spice (Magic, ext2spice lvs) against the
# hand-written cells/<family>/<cell>.cdl, with the kit's netgen setup
# (sky130A_setup.tcl).  netgen's exit code is always 0, so the verdict is
# read from its report: the circuits must match uniquely AND the report may
# not mention property errors (a wrong W or L still "matches uniquely").
# Prints "LVS <cell> PASS|FAIL: <reason>" and exits 0 (match), 1 (netgen
# compared and the circuits differ) or 2 (no comparison: a missing file,
# netgen wrote no report, bad arguments).

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc lvs_main {cell {lay {}} {cdl {}}} {
    set cell [chk::full $cell]
    set fam [chk::family $cell]
    if {$lay eq {}} { set lay [file join $chk::root build lvs $cell.spice] }
    if {$cdl eq {}} { set cdl [file join $chk::root cells $fam $cell.cdl] }
    foreach f [list $lay $cdl] {
        if {![file exists $f]} { error "missing $f" }
    }
    set dir [file join $chk::root build lvs]
    file mkdir $dir
    # one report per run (jobs of make test compare the same netlists at
    # once): the two netlists' names and this process
    set rpt [file join $dir $cell.[file tail [file rootname $lay]].[file tail [file rootname $cdl]].[pid].rpt]
    file delete $rpt
    set setup [file join $chk::pdk libs.tech netgen sky130A_setup.tcl]
    catch {exec netgen -batch lvs "$lay $cell" "$cdl $cell" $setup $rpt 2>@1} log
    if {![file exists $rpt]} { error "netgen wrote no report: [string range $log end-500 end]" }
    set text [chk::readfile $rpt]
    set match [regexp {Final result: Circuits match uniquely\.} $text]
    set prop [regexp {Property errors were found} $text]
    if {$match && !$prop} { return [list 1 "circuits match uniquely, no property errors"] }
    set why {}
    if {!$match} {
        if {[regexp {Final result:\s*([^\n]*)} $text -> r] && [string trim $r] ne ""} {
            lappend why "final result: [string trim $r]"
        } else {
            lappend why "no unique match"
        }
        foreach l [split $text \n] {
            if {[regexp {(Netlists do not match|Cell pin lists|Mismatch|has no match|disconnected|Number of (devices|nets))} $l]} {
                lappend why [string trim $l]
                if {[llength $why] > 4} break
            }
        }
    }
    if {$prop} { lappend why "property errors were found" }
    return [list 0 [join $why {; }]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 3} { puts stderr "usage: tclsh checks/lvs.tcl CELL ?LAYOUT_NETLIST? ?CDL?"; exit 2 }
    if {[catch {lvs_main {*}$argv} res]} { puts "LVS [lindex $argv 0] ERROR: $res"; exit 2 }
    lassign $res ok why
    puts "LVS [chk::short [chk::full [lindex $argv 0]]] [expr {$ok ? "PASS" : "FAIL"}]: $why"
    exit [expr {$ok ? 0 : 1}]
}
