#!/usr/bin/env tclsh
# block.tcl -- the routed block of issue 6 (make block): the six-operand
# 8-bit adder tree of block/adder6/ through OpenROAD-flow-scripts, signed off.
#
#   tclsh checks/block.tcl ?-variant anvil|standin? ?-report FILE? ?-n N? ?-seed S?
#
#   1. netlists: build/block/<variant>/adder6.v (ours) and build/block/kit/
#      adder6.v (the same tree from kit cells), see block/adder6/variant.tcl.
#      Every view of every anvil cell the netlist uses must exist (LEF, GDS,
#      CDL, Verilog model, Liberty tt and ss) or the run stops naming it.
#   2. ORFS (platform sky130hd, WORK_HOME build/block/<variant>/orfs): both
#      builds at once, each to the finished, filled layout.
#   3. OpenROAD on each final database (block/adder6/metrics.tcl): core and
#      cell area, the worst path at tt and ss (OpenRCX parasitics, our merged
#      Liberty with the kit's), power at tt, netlist with power pins.
#   4. sign-off of our build: Magic drc(full) and extraction of 6_final.gds,
#      the kit KLayout deck (feol beol offgrid), netgen LVS of the extraction
#      against the routed netlist + our CDL + the kit's spice, Icarus
#      simulation of the routed netlist against the behavioral sum; planted
#      damage each must catch (a_6 COUT/SUM swapped: LVS, simulation; and
#      signoff::plants: an mcon beside a cell's own, an internal label, a
#      CDL device 5 nm narrower).
#   5. reports/block.md (or -report FILE) and docs/block.png.
#
# -variant standin is for development only while the hardened cells do not
# exist: the report and every result line then say STAND-IN.  Only with it:
# -libdir DIR (merged Liberty from elsewhere), -src FILE (another source,
# lines say DEV-SOURCE), -reuse 1 (keep finished ORFS runs).
# Prints one "BLOCK <item> PASS|FAIL: ..." line per sign-off item and writes
# them to build/block/results.txt; exit 0 only when all pass.

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] signoff.tcl]
source [file join $chk::root block adder6 variant.tcl]

namespace eval block {
    variable root $chk::root
    variable src [file join $root block adder6 adder6.v]
    variable top anvil_adder6
    variable kitv $chk::pdk/libs.ref/sky130_fd_sc_hd
    # cells the design of record must contain: the release list and the
    # hardened twins (issue 5)
    variable hardened {fah_1 fah_2 hah_1 cmp42h_1}
    variable activity 0.2
    # random operand sets the routed netlist must pass (issue 6)
    variable min_random 10000
    # make block on two cores (issue 6: 15 minutes); checks/unmet.tcl
    # reads the report's wall time against it
    variable limit_s 900
    # merged Liberty of our cells (build/lib; -libdir only with -variant standin)
    variable libdir [file join $root build lib]
    variable results {}
    # {hardened twin n}: unreleased hardened cells built as their plain twin
    variable swapped {}
    variable t_start [clock milliseconds]
}

proc block::say {item ok msg} {
    variable results
    variable tag
    lappend results [list $item $ok $msg]
    puts "BLOCK $item [expr {$ok ? "PASS" : "FAIL"}]: $tag$msg"
    flush stdout
}


proc block::libfile {corner} {
    variable libdir
    return [file join $libdir anvil_sc_hd__[dict get [chk::corner $corner] name].lib]
}

proc block::check_views {cells} {
    # every view of every anvil cell, or an error naming each missing one
    variable root
    set missing {}
    set libtext {}
    foreach corner {tt ss} {
        set f [block::libfile $corner]
        dict set libtext $corner [expr {[file exists $f] ? [chk::readfile $f] : ""}]
        if {![file exists $f]} { lappend missing "merged Liberty $f (make lib CORNER=$corner, or the committed per-cell files)" }
    }
    foreach c $cells {
        set full [chk::full $c]
        set fam [chk::family $c]
        foreach {what f} [list LEF build/lef/$full.lef GDS build/gds/$full.gds CDL cells/$fam/$full.cdl] {
            if {![file exists [file join $root $f]]} { lappend missing "$full: no $what $f" }
        }
        set v [file join $root cells $fam $fam.v]
        if {![file exists $v] || ![regexp "module\\s+$full\\M" [chk::readfile $v]]} {
            lappend missing "$full: no Verilog model (module $full in cells/$fam/$fam.v)"
        }
        foreach corner {tt ss} {
            set t [dict get $libtext $corner]
            if {$t ne "" && [string first "cell (\"$full\")" $t] < 0} {
                lappend missing "$full: no Liberty cell in [block::libfile $corner]"
            }
        }
    }
    if {[llength $missing]} {
        error "missing views:\n  [join $missing "\n  "]"
    }
}

proc block::census {text} {
    # dict anvil cell -> number of instances in a Verilog netlist
    set d {}
    foreach {- c} [regexp -all -inline {\m(anvil_sc_hd__\w+)\s+\S+\s*\(} $text] { dict incr d $c }
    return $d
}

proc block::netlists {variant} {
    # write build/block/<variant>/adder6.v and build/block/kit/adder6.v
    variable root; variable src; variable hardened
    set text [chk::readfile $src]
    set used [variant::cells $text]
    set want [lsort -unique [concat [chk::release] $hardened]]
    set absent {}
    foreach c $want { if {[lsearch $used $c] < 0} { lappend absent $c } }
    if {[llength $absent] && $src eq [file join $root block adder6 adder6.v]} {
        error "block/adder6/adder6.v does not use [join $absent {, }]"
    }
    set net [variant::netlist $variant $text]
    if {$variant eq "anvil"} {
        # a hardened cell not released yet is built as its plain twin
        lassign [variant::released $net [chk::release]] net block::swapped
    }
    set cells [variant::cells $net]
    block::check_views $cells
    foreach v [list $variant kit] {
        set f [file join $root build block $v adder6.v]
        chk::writefile $f [expr {$v eq "kit" ? [variant::netlist kit $text] : $net}]
    }
    return $cells
}

# --- jobs run by signoff::run_jobs (checks/signoff.tcl) -----------------------

proc block::run_jobs {jobs {max 3}} { return [signoff::run_jobs $jobs $max] }

# --- ORFS ---------------------------------------------------------------------

proc block::orfs_job {variant cells} {
    variable root
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set (OpenROAD-flow-scripts)" }
    set dir [file join $root build block $variant]
    set work [file join $dir orfs]
    file delete -force $work
    set env [dict create ANVIL_ROOT $root ANVIL_BLOCK_VARIANT $variant \
        ANVIL_BLOCK_NETLIST [file join $dir adder6.v] ANVIL_BLOCK_LIB [block::libfile tt] \
        ANVIL_BLOCK_LEFS [lmap c $cells {file join $root build lef [chk::full $c].lef}] \
        ANVIL_BLOCK_GDS [lmap c $cells {file join $root build gds [chk::full $c].gds}]]
    set cmd [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root block adder6 config.mk] \
        WORK_HOME=$work NUM_CORES=[expr {max(1, [chk::cores] / 2)}] finish]
    return [list orfs-$variant $cmd $env [file join $dir flow.log]]
}

proc block::paths {variant} {
    variable root; variable top
    set work [file join $root build block $variant orfs]
    return [dict create dir [file join $root build block $variant] \
        res [file join $work results sky130hd $top base] \
        logs [file join $work logs sky130hd $top base]]
}

proc block::rtfile {variant} {
    # the measured wall time of the variant's ORFS run
    return [file join $block::root build block $variant orfs_seconds.txt]
}

proc block::metrics_job {variant} {
    variable root; variable kitv; variable activity
    set p [block::paths $variant]
    set out [file join [dict get $p dir] metrics]
    file mkdir $out
    set tt [list $kitv/lib/sky130_fd_sc_hd__tt_025C_1v80.lib]
    set ss [list $kitv/lib/sky130_fd_sc_hd__ss_100C_1v60.lib]
    if {$variant ne "kit"} { lappend tt [block::libfile tt]; lappend ss [block::libfile ss] }
    set env [dict create ANVIL_ROOT $root ANVIL_RESULTS [dict get $p res] ANVIL_OUT $out \
        ANVIL_LIBS_TT $tt ANVIL_LIBS_SS $ss ANVIL_ACTIVITY $activity]
    return [list metrics-$variant [list openroad -exit -no_init [file join $root block adder6 metrics.tcl]] \
        $env [file join $out metrics.log]]
}

proc block::read_metrics {variant} {
    # dict of METRIC lines plus the router's figures
    set p [block::paths $variant]
    set m {}
    set log [file join [dict get $p dir] metrics metrics.log]
    if {[file exists $log]} {
        foreach l [split [chk::readfile $log] \n] {
            if {[regexp {^METRIC (\S+) (.*)$} $l -> k v]} { dict set m $k $v }
        }
    }
    set dr [file join [dict get $p logs] 5_2_route.log]
    if {[file exists $dr]} {
        set t [chk::readfile $dr]
        foreach {- n} [regexp -all -inline {Number of violations = (\d+)} $t] { dict set m route_drc $n }
        foreach {- w} [regexp -all -inline {Total wire length = ([0-9.]+) um} $t] { dict set m wirelength $w }
    }
    return $m
}

# --- sign-off -------------------------------------------------------------------

proc block::magic_job {variant} {
    variable top
    set p [block::paths $variant]
    set job [signoff::magic_job [file join [dict get $p res] 6_final.gds] $top [file join [dict get $p dir] signoff]]
    return [lreplace $job 0 0 magic-$variant]
}

proc block::klayout_job {variant} {
    variable top
    set p [block::paths $variant]
    set job [signoff::klayout_job [file join [dict get $p res] 6_final.gds] $top [file join [dict get $p dir] signoff]]
    return [lreplace $job 0 0 klayout-$variant]
}

proc block::func_job {variant n seed {netlist {}} {out {}}} {
    variable root
    set p [block::paths $variant]
    if {$out eq {}} { set out [file join [dict get $p dir] func] }
    if {$netlist eq {}} { set netlist [file join [dict get $p res] 6_final.v] }
    return [signoff::func_job func-$variant [file join $root block adder6 tb.v] $netlist $out $n $seed]
}

proc block::lvs_run {variant} {
    # netgen: extracted layout against the routed netlist with power pins,
    # expanded with the kit's netlist and our hand-written CDL
    variable top
    set p [block::paths $variant]
    set out [file join [dict get $p dir] signoff]
    return [signoff::lvs [file join $out $top.lvs.spice] [file join [dict get $p dir] metrics final_pwr.v] $top $out]
}

# --- the report -------------------------------------------------------------------

proc block::fmt {m k {f %s}} {
    if {![dict exists $m $k]} { return "n/a" }
    set v [dict get $m $k]
    if {[string is double -strict $v]} { return [format $f $v] }
    return $v
}

proc block::report {file variant ours kit times cells} {
    variable activity; variable results; variable tag; variable root
    set per 10.0
    regexp {clk_period\s+([0-9.]+)} [chk::readfile [file join $block::root block adder6 constraint.sdc]] -> per
    set mhz [format %.0f [expr {1000.0 / $per}]]
    set rows {
        {"core area (µm²)" core_area %.0f}
        {"cell area without taps/fill (µm²)" cell_area %.0f}
        {"cells placed (anvil cells)" cells %s}
        {"worst reg-to-reg path, tt 25 °C 1.80 V (ns)" r2r_tt %.3f}
        {"worst reg-to-reg path, ss 100 °C 1.60 V (ns)" r2r_ss %.3f}
        {"worst slack at tt / ss (ns)" wns %s}
        {"total power at tt (mW)" power_tt %.3f}
        {"routing DRC violations (TritonRoute)" route_drc %s}
        {"wire length (µm)" wirelength %.0f}
        {"ORFS flow runtime (s)" runtime %.0f}
    }
    foreach m {ours kit} {
        set d [set $m]
        if {[dict exists $d cells] && [dict exists $d anvil_cells]} {
            dict set d cells "[dict get $d cells] ([dict get $d anvil_cells])"
        }
        if {[dict exists $d wns_tt] && [dict exists $d wns_ss]} {
            dict set d wns "[format %.3f [dict get $d wns_tt]] / [format %.3f [dict get $d wns_ss]]"
        }
        if {[dict exists $d power_tt]} { dict set d power_tt [expr {[dict get $d power_tt] * 1e3}] }
        set $m $d
    }
    set vname [expr {$variant eq "anvil" ? "anvil_sc_hd tree" : "anvil_sc_hd tree (STAND-IN)"}]
    set t "# Routed block: six-operand 8-bit adder tree (issue 6)\n\n"
    if {[string match *DEV-SOURCE* $tag]} {
        append t "**DEVELOPMENT SOURCE [lindex $tag end]: not the design of record.**\n\n"
    }
    if {$variant ne "anvil"} {
        append t "**STAND-IN BUILD (development only): the hardened cells fah_1 fah_2 hah_1 cmp42h_1 are\nreplaced by their plain twins. Not the design of record.**\n\n"
    }
    append t "Written by `make block` (checks/block.tcl). Source: block/adder6/adder6.v, six registered 8-bit\n"
    append t "operands, 11-bit registered sum, kit dfxtp_1 flops; the kit-only tree is the same netlist with kit\n"
    append t "fa/ha/maj3/xor3 (each 4:2 compressor = two kit fa, no keeper), block/adder6/variant.tcl.\n"
    append t "ORFS sky130hd, core utilization 35 %, clock $per ns ($mhz MHz). Timing and power: OpenSTA in\n"
    append t "OpenROAD on 6_final.odb with OpenRCX parasitics (6_final.spef), kit Liberty + our merged Liberty\n"
    append t "of the corner. Power: tt, every input toggling with activity $activity per clock, propagated.\n\n"
    append t "| | $vname | kit-only tree |\n|---|---:|---:|\n"
    foreach r $rows {
        lassign $r label key f
        append t "| $label | [block::fmt $ours $key $f] | [block::fmt $kit $key $f] |\n"
    }
    append t "\nAnvil cells used ([llength $cells]): [join $cells {, }].\n"
    foreach x $block::swapped {
        lassign $x h p n
        append t "Not released yet (cells/release.txt), so built as its plain twin: $h ($n instance[expr {$n > 1 ? "s" : ""}] of the source as $p); a row of the unmet list.\n"
    }
    append t "\n"
    append t "Worst paths: ours tt `[block::fmt $ours r2r_path_tt]`, ss `[block::fmt $ours r2r_path_ss]`;\n"
    append t "kit tt `[block::fmt $kit r2r_path_tt]`, ss `[block::fmt $kit r2r_path_ss]`.\n\n"
    append t "## Sign-off of our block (6_final.gds)\n\n| item | result |\n|---|---|\n"
    foreach r $results {
        lassign $r item ok msg
        # paths relative to the project (the report is committed)
        append t "| $item | [expr {$ok ? "PASS" : "FAIL"}]: [string map [list | / "$root/" ""] $msg] |\n"
    }
    append t "\nWall time of the whole run: [format %.0f [dict get $times total]] s on [chk::cores] cores (limit $block::limit_s s on 2 cores, issue 6)\n"
    append t "([dict get $times detail]).\n\n!\[routed block\](../docs/block.png)\n"
    chk::writefile $file $t
}

# --- main -------------------------------------------------------------------------

proc block::main {argv} {
    variable root; variable results; variable tag; variable t_start
    set variant anvil
    set report [file join $root reports block.md]
    set png [file join $root docs block.png]
    set n 10000
    set seed 1
    set reuse 0
    foreach {k v} $argv {
        switch -- $k {
            -variant { set variant $v }
            -report { set report $v }
            -png { set png $v }
            -n { set n $v }
            -seed { set seed $v }
            -libdir { set block::libdir [file normalize $v] }
            -src { set block::src [file normalize $v] }
            -reuse { set reuse $v }
            default { error "usage: tclsh checks/block.tcl ?-variant anvil|standin? ?-report FILE? ?-png FILE? ?-n N? ?-seed S? ?-libdir DIR? ?-src FILE? ?-reuse 0|1?" }
        }
    }
    if {$variant ni {anvil standin}} { error "-variant must be anvil or standin (kit is always built)" }
    if {$variant eq "anvil" && $block::libdir ne [file join $root build lib]} {
        error "-libdir is for -variant standin (development) only; the design of record uses build/lib"
    }
    if {$variant eq "anvil" && $reuse} { error "-reuse is for -variant standin (development) only" }
    if {$variant eq "anvil" && $block::src ne [file join $root block adder6 adder6.v]} {
        error "-src is for -variant standin (development) only; the design of record is block/adder6/adder6.v"
    }
    set tag [expr {$variant eq "anvil" ? "" : "STAND-IN "}]
    if {$block::src ne [file join $root block adder6 adder6.v]} { append tag "DEV-SOURCE $block::src " }
    file mkdir [file join $root build block]
    file delete [file join $root build block results.txt]

    # 1. netlists and views
    if {[catch {block::netlists $variant} cells]} {
        block::say views 0 $cells
        return [block::finish]
    }
    set sw [lmap x $block::swapped {apply {{h p k} {format "%s (%d instance%s built as %s: not in cells/release.txt)" $h $k [expr {$k > 1 ? "s" : ""}] $p}} {*}$x}]
    block::say views 1 "[llength $cells] anvil cells in the netlist, every view present (LEF GDS CDL Verilog Liberty tt ss)[expr {[llength $sw] ? "; unreleased: [join $sw {, }]" : ""}]"

    # 2. both ORFS flows at once (-reuse: keep finished runs, development only)
    set todo {}
    set done {}
    foreach {v cl} [list $variant $cells kit {}] {
        if {$reuse && [file exists [file join [dict get [block::paths $v] res] 6_final.odb]]} {
            dict set done orfs-$v [list 0 [expr {[file exists [block::rtfile $v]] ? [chk::readfile [block::rtfile $v]] : 0}]]
        } else {
            lappend todo [block::orfs_job $v $cl]
        }
    }
    set done [dict merge $done [block::run_jobs $todo 2]]
    dict for {k r} $done {
        if {[lindex $r 0] == 0} { chk::writefile [block::rtfile [string range $k 5 end]] [lindex $r 1] }
    }
    set detail {}
    foreach v [list $variant kit] {
        lassign [dict get $done orfs-$v] rc dt
        set rt($v) $dt
        lappend detail "ORFS $v [format %.0f $dt] s"
        if {$rc} {
            set log [file join $root build block $v flow.log]
            set errs [lsearch -all -inline -regexp [split [chk::readfile $log] \n] {^\[ERROR}]
            set tail [join [lrange [lsort -unique $errs] 0 11] "; "]
            if {$tail eq ""} { set tail [join [lrange [split [chk::readfile $log] \n] end-6 end] "\n"] }
            block::say orfs-$v 0 "ORFS failed after [format %.0f $dt] s ($log):\n$tail"
            return [block::finish]
        }
    }

    # 3 + 4. metrics of both, sign-off of ours: at most 3 processes
    set t1 [clock milliseconds]
    set jobs [list [block::magic_job $variant] [block::klayout_job $variant] \
        [block::metrics_job $variant] [block::metrics_job kit] [block::func_job $variant $n $seed]]
    set done [block::run_jobs $jobs 3]
    set ours [block::read_metrics $variant]
    set kit [block::read_metrics kit]
    dict set ours runtime $rt($variant)
    dict set kit runtime $rt(kit)
    foreach v [list $variant kit] {
        if {$v eq "kit"} { set m $kit } else { set m $ours }
        set nv [expr {[dict exists $m route_drc] ? [dict get $m route_drc] : ""}]
        block::say route-drc[expr {$v eq "kit" ? "-kit" : ""}] [expr {$nv eq "0"}] \
            "detailed router: [expr {$nv eq "" ? "no violation count" : "$nv violations"}], wire length [block::fmt $m wirelength %.0f] µm"
    }
    # every anvil instance of the source survives the flow with its cell
    set srcv [chk::readfile [file join $root build block $variant adder6.v]]
    if {[llength [regexp -all -inline {\mmodule\s} $srcv]] == 1} {
        set want [block::census $srcv]
    } else {
        set want [block::census [chk::readfile [file join [dict get [block::paths $variant] res] 1_2_yosys.v]]]
    }
    set fin [file join [dict get [block::paths $variant] res] 6_final.v]
    set got [block::census [chk::readfile $fin]]
    set diff {}
    dict for {c n} $want {
        set g [expr {[dict exists $got $c] ? [dict get $got $c] : 0}]
        if {$g != $n} { lappend diff "$c $n in the source, $g routed" }
    }
    set nw [tcl::mathop::+ 0 {*}[dict values $want]]
    block::say netlist [expr {![llength $diff]}] [expr {[llength $diff] ? [join $diff {; }] : "all $nw anvil instances of the source in 6_final.v, each with its own cell ([dict size $want] cells)"}]
    set have [expr {[dict exists $ours wns_tt] && [dict exists $ours wns_ss] && [dict exists $kit wns_ss]}]
    block::say timing $have [expr {$have ? "OpenSTA worst reg-to-reg path tt [block::fmt $ours r2r_tt %.3f] ns, ss [block::fmt $ours r2r_ss %.3f] ns (kit tree [block::fmt $kit r2r_tt %.3f] / [block::fmt $kit r2r_ss %.3f] ns); slack tt [block::fmt $ours wns_tt %.3f] ns, ss [block::fmt $ours wns_ss %.3f] ns" : "metrics.tcl gave no timing (see build/block/*/metrics/metrics.log)"}]

    # Magic DRC, KLayout
    set p [block::paths $variant]
    set so [file join [dict get $p dir] signoff]
    block::say drc-magic {*}[signoff::magic_drc $so 6_final.gds]
    block::say drc-klayout {*}[signoff::klayout_drc $so 6_final.gds]
    # LVS (needs the extraction and the power-pin netlist)
    set t2 [clock milliseconds]
    lassign [block::lvs_run $variant] ok msg
    set t2b [clock milliseconds]
    block::say lvs $ok $msg
    # function
    set slog [file join [dict get $p dir] func sim.log]
    set st [expr {[file exists $slog] ? [chk::readfile $slog] : ""}]
    if {[regexp {FUNC adder6 (PASS|FAIL): ([^\n]*)} $st -> r m]} {
        # issue 6: at least 10,000 random operand sets besides the corners
        set nr [expr {[regexp {, (\d+) random} $m -> k] ? $k : 0}]
        block::say func [expr {$r eq "PASS" && $nr >= $block::min_random}] "Icarus, routed netlist 6_final.v: $m[expr {$nr < $block::min_random ? " (fewer than $block::min_random random sets)" : ""}]"
    } else {
        block::say func 0 "no simulation result (see $slog)"
    }
    # planted fault: SUM and COUT of full adder a_6 exchanged in the routed
    # netlists; LVS and simulation must both fail on them
    set t3 [clock milliseconds]
    set pdir [file join [dict get $p dir] plant]
    file mkdir $pdir
    set ver [file join [dict get $p dir] metrics final_pwr.v]
    if {[file exists $ver]} {
        set good [chk::readfile $ver]
        chk::writefile $ver.planted [signoff::swap_outputs $good a_6]
        file rename -force $ver $ver.good
        file copy -force $ver.planted $ver
        lassign [block::lvs_run $variant] pok pmsg
        file rename -force $ver.good $ver
        block::say plant-lvs [expr {!$pok}] "a_6 SUM/COUT swapped in the routed netlist: LVS [expr {$pok ? "still matches (NOT caught)" : "fails (caught)"}]"
        # restore the report of the real comparison
        lassign [block::lvs_run $variant] ok2 -
        if {$ok2 != $ok} { block::say lvs 0 "LVS result changed on rerun" }
    } else {
        block::say plant-lvs 0 "no routed netlist $ver"
    }
    set fin [file join [dict get $p res] 6_final.v]
    chk::writefile [file join $pdir 6_final_planted.v] [signoff::swap_outputs [chk::readfile $fin] a_6]
    set pj [block::func_job $variant 200 $seed [file join $pdir 6_final_planted.v] $pdir]
    catch {exec {*}[lindex $pj 1] 2>@1} pout
    set caught [regexp {FUNC adder6 FAIL} $pout]
    block::say plant-func $caught "a_6 SUM/COUT swapped in 6_final.v: simulation [expr {$caught ? "fails (caught)" : "does NOT fail"}]"
    # planted damage in copies of the GDS and the CDL: an mcon beside a
    # cell's own (both decks), an internal label (port error), a device 5 nm
    # narrower (property errors)
    if {[file exists $ver]} {
        foreach r [signoff::plants [file join [dict get $p res] 6_final.gds] $block::top $so $ver $pdir] { block::say {*}$r }
    } else {
        foreach i {plant-drc plant-port plant-prop} { block::say $i 0 "no routed netlist $ver" }
    }
    lappend detail "metrics + sign-off [format %.0f [expr {($t2 - $t1) / 1000.0}]] s in parallel" \
        "planted faults [format %.0f [expr {([clock milliseconds] - $t3) / 1000.0}]] s" \
        "LVS [format %.0f [expr {($t2b - $t2) / 1000.0}]] s"

    # 5. picture and report
    set gds [file join [dict get $p res] 6_final.gds]
    if {[catch {exec klayout -b -r [file join $root checks render.py] -rd gds=$gds -rd cell=anvil_adder6 \
            -rd png=$png -rd width=700 2>@1} err] || ![file exists $png]} {
        block::say png 0 "KLayout render failed: $err"
    } else {
        set kb [expr {[file size $png] / 1024}]
        block::say png [expr {$kb < 300}] "[file tail $png] ${kb} KB"
    }
    set times [dict create total [expr {([clock milliseconds] - $t_start) / 1000.0}] detail [join $detail {, }]]
    block::report $report $variant $ours $kit $times $cells
    puts "BLOCK report $report (wall [format %.0f [dict get $times total]] s)"
    return [block::finish]
}

proc block::finish {} {
    # results.txt (read by tests/parts/block.tcl) and the exit code
    variable results; variable tag; variable root
    set bad 0
    set lines {}
    foreach r $results {
        lassign $r item ok msg
        if {!$ok} { incr bad }
        set one [string trim [regsub -all {\s*\n\s*} $msg {; }]]
        if {[string length $one] > 600} { set one "[string range $one 0 596]..." }
        lappend lines "BLOCK $item [expr {$ok ? "PASS" : "FAIL"}]: $tag$one"
    }
    chk::writefile [file join $root build block results.txt] "[join $lines \n]\n"
    return [expr {$bad ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {block::main $argv} rc]} {
        puts "BLOCK run FAIL: $rc"
        exit 1
    }
    exit $rc
}
