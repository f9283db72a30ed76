#!/usr/bin/env tclsh
# route.tcl -- the routed check (make route-tiny, part of make test): a small
# block that uses every released cell, taken through OpenROAD-flow-scripts
# with the README's recipe and signed off as a user signs off a chip.
#
#   tclsh checks/route.tcl tiny ?-seed S? ?-views DIR?
#
# block/tiny/config.mk adds our views exactly as the README says (build/lef,
# build/gds, the merged tt Liberty of `make libs`, block/adder_map.v as
# ADDER_MAP_FILE); WORK_HOME is build/route/tiny.  Items, one line each,
# "ROUTE tiny <item> PASS|FAIL: ...", also in build/route/tiny/results.txt:
#   flow         ORFS finished (synthesis to fill)
#   route-drc    the detailed router ends with 0 violations (its first-pass
#                count is reported: what the cells' LEF views cost it)
#   netlist      every cell of cells/release.txt in the routed netlist, every
#                hand-placed instance of tiny.v kept, and `y = a + b + c`
#                mapped onto anvil fa_1/ha_1 by the techmap
#   drc-magic    Magic drc(full) on the flattened 6_final.gds: 0 errors
#   drc-klayout  the kit's KLayout deck (feol beol offgrid): 0 errors
#   lvs          netgen, Magic's hierarchical extraction against the routed
#                netlist with power pins + our CDL + the kit's netlist:
#                unique match, no property errors, no port errors
#   func         Icarus on the routed netlist (our models, the kit's)
#                against block/tiny/tb.v's arithmetic, seed printed
# Planted (each must be caught):
#   plant-drc    a copy of 6_final.gds with an mcon 0.09 um from a cell's
#                own mcon (the via a router drops when the LEF hides the
#                cell's cuts): both decks must report it (mcon.2 / ct.2)
#   plant-port   a copy of 6_final.gds whose fa_1 carries one internal node
#                label: LVS must report a port error
#   plant-lvs    COUT and SUM of one hand-placed fa_1 swapped in the routed
#                power netlist: LVS must fail
#   plant-prop   one device of fa_1's CDL 5 nm narrower: LVS must report
#                property errors (netgen reports them per subcircuit)
#   plant-func   the same swap in 6_final.v: the simulation must fail
# -views DIR (development only: lines then say DEV-VIEWS) runs the flow on
# the LEF and GDS in DIR/lef and DIR/gds instead of build/.
# Exit 0 only when every item passes.

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] signoff.tcl]

namespace eval route {
    variable results {}
    variable tag ""
    variable block tiny
    variable top anvil_tiny
}

proc route::say {item ok msg} {
    variable results; variable tag; variable block
    set msg [string trim [regsub -all {\s*\n\s*} $msg {; }]]
    lappend results [list $item $ok $msg]
    puts "ROUTE $block $item [expr {$ok ? "PASS" : "FAIL"}]: $tag$msg"
    flush stdout
}

proc route::finish {work} {
    variable results; variable tag; variable block
    set lines {}
    set bad 0
    foreach r $results {
        lassign $r item ok msg
        if {!$ok} { incr bad }
        lappend lines "ROUTE $block $item [expr {$ok ? "PASS" : "FAIL"}]: $tag$msg"
    }
    file mkdir $work
    chk::writefile [file join $work results.txt] "[join $lines \n]\n"
    return [expr {$bad ? 1 : 0}]
}


proc route::release {} {
    return [lmap c [chk::release] {chk::full $c}]
}

proc route::census {text} {
    # dict cell -> instance names, of the anvil cells of a Verilog netlist
    set d {}
    foreach {- c i} [regexp -all -inline {\m(anvil_sc_hd__\w+)\s+(\S+)\s*\(} $text] { dict lappend d $c $i }
    return $d
}

proc route::first_pass {log} {
    # violations after the detailed router's first iteration, and the last count
    set t [chk::readfile $log]
    set counts [lmap {- n} [regexp -all -inline {Number of violations = (\d+)} $t] {set n}]
    return [list [lindex $counts 0] [lindex $counts end]]
}

# --- planted damage --------------------------------------------------------------

proc route::swap_outputs {text inst} {
    # the netlist with the COUT and SUM nets of instance $inst exchanged
    if {![regexp -indices "anvil_sc_hd__\\w+\\s+$inst\\s*\\(\[^;\]*;" $text r]} {
        error "no anvil instance $inst to plant a fault in"
    }
    set body [string range $text {*}$r]
    if {![regexp {\.COUT\(([^()]*)\)} $body -> co] || ![regexp {\.SUM\(([^()]*)\)} $body -> su]} {
        error "instance $inst has no COUT/SUM"
    }
    set new [string map [list ".COUT($co)" ".COUT($su)" ".SUM($su)" ".SUM($co)"] $body]
    return [string replace $text {*}$r $new]
}

proc route::plant_gds {gds top mode out} {
    # a damaged copy of the block's GDS (checks/plant_block.py)
    exec klayout -b -r [file join $chk::root checks plant_block.py] -rd gds=$gds -rd top=$top \
        -rd mode=$mode -rd out=$out 2>@1
}

# --- main ------------------------------------------------------------------------

proc route::main {argv} {
    variable tag; variable block; variable top
    set seed 1
    set views {}
    set rest [lassign $argv block]
    foreach {k v} $rest {
        switch -- $k {
            -seed { set seed $v }
            -views { set views [file normalize $v] }
            default { error "usage: tclsh checks/route.tcl BLOCK ?-seed S? ?-views DIR?" }
        }
    }
    if {$block ne "tiny"} { error "unknown routed check '$block' (known: tiny)" }
    set cfg [file join $chk::root block $block config.mk]
    set work [file join $chk::root build route $block]
    if {$views ne {}} { set tag "DEV-VIEWS $views "; set work [file join $chk::root build route $block-dev] }
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set (OpenROAD-flow-scripts)" }
    set lib [file join $chk::root build lib anvil_sc_hd__[dict get [chk::corner tt] name].lib]
    if {![file exists $lib]} { error "no merged Liberty $lib (make libs)" }
    file delete -force $work
    file mkdir $work
    set ::env(ANVIL_ROOT) $chk::root
    if {$views ne {}} { set ::env(ANVIL_VIEWS) $views }
    set ncore [chk::cores]

    # 1. the flow
    set t0 [clock seconds]
    set rc [catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$cfg WORK_HOME=$work NUM_CORES=$ncore finish >& [file join $work flow.log]}]
    set dt [expr {[clock seconds] - $t0}]
    set logs [file join $work logs sky130hd $top base]
    set res [file join $work results sky130hd $top base]
    if {$rc} {
        set t [chk::readfile [file join $work flow.log]]
        set errs [lsort -unique [lsearch -all -inline -regexp [split $t \n] {^\[ERROR}]]
        if {![llength $errs]} { set errs [lrange [split $t \n] end-6 end] }
        route::say flow 0 "ORFS failed after $dt s ([file join $work flow.log]): [join [lrange $errs 0 5] {; }]"
        return [route::finish $work]
    }
    route::say flow 1 "ORFS sky130hd synthesis to fill in $dt s on $ncore cores ($work)"

    # 2. the detailed router
    lassign [route::first_pass [file join $logs 5_2_route.log]] first last
    if {$last eq {}} {
        route::say route-drc 0 "no violation count in [file join $logs 5_2_route.log]"
    } else {
        route::say route-drc [expr {$last == 0}] "detailed router: $last violations at the end, $first after its first pass"
    }

    # 3. the cells
    set src [chk::readfile [file join $chk::root block $block $block.v]]
    set hand [route::census $src]
    set fin [route::census [chk::readfile [file join $res 6_final.v]]]
    set why {}
    foreach c [route::release] {
        if {![dict exists $fin $c]} { lappend why "[chk::short $c] not in the routed netlist" }
    }
    dict for {c insts} $hand {
        foreach i $insts {
            if {![dict exists $fin $c] || $i ni [dict get $fin $c]} { lappend why "$i ($c) of $block.v lost" }
        }
    }
    set mapped 0
    foreach c {anvil_sc_hd__fa_1 anvil_sc_hd__ha_1} {
        if {[dict exists $fin $c]} {
            incr mapped [expr {[llength [dict get $fin $c]] - ([dict exists $hand $c] ? [llength [dict get $hand $c]] : 0)}]
        }
    }
    if {$mapped <= 0} { lappend why "no fa_1/ha_1 from block/adder_map.v (y = a + b + c)" }
    set n 0
    dict for {c insts} $fin { incr n [llength $insts] }
    route::say netlist [expr {![llength $why]}] [expr {[llength $why] ? [join $why {; }] :
        "$n anvil instances of [dict size $fin] cells (all [llength [route::release]] released), every hand-placed one kept, $mapped fa_1/ha_1 from the adder techmap"}]

    # 4. sign-off: power netlist, Magic, KLayout, simulation, at most 3 at once
    set gds [file join $res 6_final.gds]
    set so [file join $work signoff]
    set fdir [file join $work func]
    set jobs [list [signoff::pwr_job $res $so] [signoff::magic_job $gds $top $so] \
        [signoff::klayout_job $gds $top $so] [route::func_job $block [file join $res 6_final.v] $fdir 4000 $seed]]
    signoff::run_jobs $jobs 3
    route::say drc-magic {*}[signoff::magic_drc $so 6_final.gds]
    route::say drc-klayout {*}[signoff::klayout_drc $so 6_final.gds]
    set ver [file join $so final_pwr.v]
    route::say lvs {*}[signoff::lvs [file join $so $top.lvs.spice] $ver $top $so]
    route::say func {*}[route::func_result $fdir]

    # 5. planted faults
    set pl [file join $work plant]
    file mkdir $pl
    #  a router's via beside a cell's own mcon: both decks
    set pjobs {}
    set pg [file join $pl drc.gds]
    if {[catch {route::plant_gds $gds $top mcon $pg} msg]} {
        route::say plant-drc 0 "could not plant: $msg"
    } else {
        lappend pjobs [signoff::magic_job $pg $top [file join $pl drc]] [lreplace [signoff::klayout_job $pg $top [file join $pl drc]] 0 0 klayout-plant]
        set where [lindex [split [string trim $msg] \n] end]
    }
    #  an internal label in an anvil cell of the GDS: LVS port error
    set pp [file join $pl port.gds]
    if {[catch {route::plant_gds $gds $top label $pp} pmsg]} {
        route::say plant-port 0 "could not plant: $pmsg"
        set pp {}
    } else {
        lappend pjobs [lreplace [signoff::magic_job $pp $top [file join $pl port] -nodrc] 0 0 magic-port]
    }
    signoff::run_jobs $pjobs 3
    if {[info exists where]} {
        lassign [signoff::magic_drc [file join $pl drc] "planted copy"] mok mmsg
        lassign [signoff::klayout_drc [file join $pl drc] "planted copy"] kok kmsg
        set mhit [expr {!$mok && [regexp {mcon\.2|[Mm]con spacing} $mmsg]}]
        set khit [expr {!$kok && [regexp {ct\.2} $kmsg]}]
        route::say plant-drc [expr {$mhit && $khit}] "$where: Magic [expr {$mhit ? "reports it" : "MISSED it"}] ($mmsg); KLayout [expr {$khit ? "reports it" : "MISSED it"}] ($kmsg)"
    }
    if {$pp ne {}} {
        lassign [signoff::lvs [file join $pl port $top.lvs.spice] $ver $top [file join $pl port]] lok lmsg
        set hit [expr {!$lok && [regexp {port error} $lmsg]}]
        route::say plant-port $hit "[lindex [split [string trim $pmsg] \n] end]: LVS [expr {$hit ? "reports a port error" : "does NOT report a port error"}] ($lmsg)"
    }
    #  COUT/SUM of one hand-placed fa_1 swapped: LVS, then simulation
    set inst [lindex [dict get $hand anvil_sc_hd__fa_1] 0]
    if {[file exists $ver]} {
        set lv [file join $pl lvs]
        file mkdir $lv
        chk::writefile [file join $lv final_pwr.v] [route::swap_outputs [chk::readfile $ver] $inst]
        lassign [signoff::lvs [file join $so $top.lvs.spice] [file join $lv final_pwr.v] $top $lv] lok lmsg
        route::say plant-lvs [expr {!$lok}] "$inst COUT/SUM swapped in the routed netlist: LVS [expr {$lok ? "still matches (NOT caught)" : "fails (caught)"}]"
    } else {
        route::say plant-lvs 0 "no routed power netlist $ver"
    }
    #  one device of fa_1's CDL one grid step (5 nm) narrower, past
    #  netgen's 1 % tolerance: LVS must report property errors in that
    #  subcircuit
    set pc [file join $pl prop]
    file mkdir $pc
    set cdls [lsort [glob [file join $chk::root cells * anvil_sc_hd__*.cdl]]]
    set k [lsearch -exact $cdls [file join $chk::root cells fa anvil_sc_hd__fa_1.cdl]]
    set t [chk::readfile [lindex $cdls $k]]
    if {$k < 0 || ![regexp -indices -line {^XM\S+ .* w=([0-9.]+) } $t -> wi]} {
        route::say plant-prop 0 "no fa_1 CDL device to change"
    } else {
        set w [string range $t {*}$wi]
        set w2 [format %.3f [expr {$w - 0.005}]]
        set bad [file join $pc anvil_sc_hd__fa_1.cdl]
        chk::writefile $bad [string replace $t {*}$wi $w2]
        lassign [signoff::lvs [file join $so $top.lvs.spice] $ver $top $pc [lreplace $cdls $k $k $bad]] lok lmsg
        set hit [expr {!$lok && [regexp {property errors} $lmsg]}]
        route::say plant-prop $hit "one fa_1 device W $w -> $w2 in its CDL: LVS [expr {$hit ? "reports property errors (caught)" : "NOT caught"}] ($lmsg)"
    }
    set fv [file join $pl 6_final_swapped.v]
    chk::writefile $fv [route::swap_outputs [chk::readfile [file join $res 6_final.v]] $inst]
    set pf [file join $pl func]
    signoff::run_jobs [list [route::func_job $block $fv $pf 200 $seed]] 1
    lassign [route::func_result $pf] fok fmsg
    route::say plant-func [expr {!$fok && [regexp {FAIL} $fmsg]}] "$inst COUT/SUM swapped in 6_final.v: simulation [expr {$fok ? "passes (NOT caught)" : "fails (caught)"}]"
    return [route::finish $work]
}

# --- function -----------------------------------------------------------------------

proc route::func_job {block netlist out n seed} {
    set kitv $chk::pdk/libs.ref/sky130_fd_sc_hd/verilog
    file mkdir $out
    set models [lsort [glob [file join $chk::root cells * *.v]]]
    set vvp [file join $out sim.vvp]
    set script [file join $out run.sh]
    chk::writefile $script "#!/bin/sh\nset -e\niverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $vvp [file join $chk::root block $block tb.v] $netlist [join $models] $kitv/primitives.v $kitv/sky130_fd_sc_hd.v\nvvp -n $vvp +N=$n +SEED=$seed\n"
    return [list func-[file tail $out] [list sh $script] {} [file join $out sim.log]]
}

proc route::func_result {out} {
    set log [file join $out sim.log]
    set t [expr {[file exists $log] ? [chk::readfile $log] : ""}]
    if {[regexp {FUNC \S+ (PASS|FAIL): ([^\n]*)} $t -> r m]} {
        return [list [expr {$r eq "PASS"}] "Icarus on the routed netlist: $r: $m"]
    }
    return [list 0 "no simulation result (see $log)"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} { puts stderr "usage: tclsh checks/route.tcl BLOCK ?-seed S? ?-views DIR?"; exit 2 }
    if {[catch {route::main $argv} rc]} {
        puts "ROUTE [lindex $argv 0] run FAIL: $rc"
        exit 1
    }
    exit $rc
}
