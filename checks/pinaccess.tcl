#!/usr/bin/env tclsh
# pinaccess.tcl -- can the block router reach every pin of a cell wherever it
# is placed?  (OpenROAD detailed router pin access, sky130hd tracks)
#
#   tclsh checks/pinaccess.tcl ?-diag? ?-plant? ?-print-dir? ?CELL...?   (default: cells/release.txt)
#   tclsh checks/pinaccess.tcl -lef FILE      (the one macro of a LEF file,
#                                              run in FILE's folder: gate fixtures)
#   (-print-dir: print the run folder and stop)
#
# -diag: the same with the cell's met1 obstructions removed from the LEF, to
# tell a landing blocked by the cell's own met1 from an unreachable li1 pin.
# -plant: a met1 obstruction laid over the first signal pin (planted fault:
# the check must then FAIL for that pin).
#
# The router's pin access depends on where a cell sits relative to the
# routing tracks: sites are 0.46 um, met1 tracks 0.34 um (17 x offsets), rows
# 2.72 um, and rows alternate
# R0 / MX.  Each cell is placed at the 17 x offsets in both orientations
# (spaced so that no two interact; the router itself tells instances apart
# only by master and orientation: 2 unique instances), every pin on a net,
# and `pin_access` of OpenROAD run on the result.  A placement where a pin
# gets no access point is what stops ORFS global routing (DRT-0073).
# Prints "PINACCESS <cell> PASS|FAIL: ..." per cell, a PASS with the
# router's own count of access points (#stdCellValidPlanarAp and
# #stdCellValidViaAp over its unique instances); exit 0 when all pass.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc pa_lef_size {lef} {
    set t [chk::readfile $lef]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { error "no SIZE in $lef" }
    return [list $w $h]
}

proc pa_pins {lef} {
    # signal pins of a LEF macro (line by line: a back-referencing regexp
    # over the whole file took two minutes in Tcl's engine)
    set out {}
    set pin {}
    foreach l [split [chk::readfile $lef] \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $l -> p]} { set pin $p; set power 0; continue }
        if {$pin eq {}} continue
        if {[regexp {USE\s+(POWER|GROUND)} $l]} { set power 1 }
        if {[regexp {^\s*END\s+(\S+)} $l -> e] && $e eq $pin} {
            if {!$power} { lappend out $pin }
            set pin {}
        }
    }
    return $out
}

proc pa_main {cells} {
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set" }
    set plat [file join $::env(FLOW_HOME) platforms sky130hd]
    # one run folder per job: the planted run has its own
    set dir [file join $chk::root build pinaccess[expr {$::pa_plant ? "/plant" : ""}]]
    if {$::pa_lef ne ""} {
        # a fixture LEF: its one macro, run beside the file
        if {![file exists $::pa_lef]} { error "no LEF $::pa_lef" }
        set macros [regexp -all -inline -line {^MACRO\s+(\S+)} [chk::readfile $::pa_lef]]
        if {[llength $macros] != 2} { error "$::pa_lef: one MACRO expected, found [expr {[llength $macros] / 2}]" }
        set cells [list [lindex $macros 1]]
        set dir [file join [file dirname [file normalize $::pa_lef]] [file rootname [file tail $::pa_lef]].run]
    }
    if {$::pa_printdir} { puts $dir; return 0 }
    file mkdir $dir
    set nx 17
    set nrow 2
    set fails 0
    foreach c $cells {
        set full [chk::full $c]
        set lef [file join $chk::root build lef $full.lef]
        if {$::pa_lef ne ""} { set full $c; set lef [file normalize $::pa_lef] }
        if {![file exists $lef]} { puts "PINACCESS $c FAIL: no LEF $lef"; incr fails; continue }
        if {$::pa_diag} {
            # the same LEF without the cell's met1 obstructions: does the
            # router find access then?  (tells a blocked landing from a bad pin)
            set t [chk::readfile $lef]
            set i [string first "  OBS" $t]
            set j [string first "  END" $t $i]
            set obs [regsub -all {      LAYER met1 ;\n(        RECT[^\n]*\n)*} [string range $t $i [expr {$j - 1}]] {}]
            set lef [file join $dir $full.nomet1obs.lef]
            chk::writefile $lef "[string range $t 0 [expr {$i - 1}]]$obs[string range $t $j end]"
        }
        if {$::pa_plant} {
            # planted fault: met1 obstruction over the whole first signal pin,
            # (its bounding box grown by the met1 spacing): no landing is
            # left, the check must report that pin
            set t [chk::readfile $lef]
            set p [lindex [pa_pins $lef] 0]
            if {![regexp "PIN $p\n(.*?)END $p\n" $t -> body]} { error "$lef: no pin $p" }
            set xs {}; set ys {}
            foreach {- x0 y0 x1 y1} [regexp -all -inline {RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)} $body] {
                lappend xs $x0 $x1; lappend ys $y0 $y1
            }
            set xs [lsort -real $xs]; set ys [lsort -real $ys]
            set r [format "        RECT %.3f %.3f %.3f %.3f ;" [expr {[lindex $xs 0] - 0.14}] [expr {[lindex $ys 0] - 0.14}] \
                [expr {[lindex $xs end] + 0.14}] [expr {[lindex $ys end] + 0.14}]]
            # the pin keeps its li1 only (its own met1 would give the router
            # a landing under the obstruction)
            set nb [regsub {      LAYER met1 ;\n(        RECT[^\n]*\n)*} $body {}]
            set t [string map [list $body $nb] $t]
            set i [string first "  OBS\n" $t]
            if {$i < 0} { error "$lef: no OBS" }
            set i [expr {$i + 6}]
            set lef [file join $dir $full.plant.lef]
            chk::writefile $lef "[string range $t 0 [expr {$i - 1}]]      LAYER met1 ;\n$r\n[string range $t $i end]"
            puts "planted: met1 obstruction over pin $p"
        }
        lassign [pa_lef_size $lef] w h
        set pins [pa_pins $lef]
        # site step between placements: wide enough for no interaction, and
        # coprime with 17 so the 17 placements of a row cover every met1 offset
        set step [expr {int(ceil($w / 0.46)) + 4}]
        if {$step % 17 == 0} { incr step }
        set v "module pa_top (\n"
        set ports {}; set insts ""
        for {set r 0} {$r < $nrow} {incr r} {
            for {set k 0} {$k < $nx} {incr k} {
                set i "u_${r}_$k"
                set conn {}
                foreach p $pins { lappend ports "${i}_$p"; lappend conn ".$p\(${i}_$p\)" }
                append insts "  $full $i ([join $conn {, }]);\n"
            }
        }
        # every pin on a net of its own (no top-level ports: unplaced ports
        # crash the router's reader)
        append v ");\n" [join [lmap p $ports {set p "  wire $p;"}] \n] "\n$insts" "endmodule\n"
        chk::writefile [file join $dir $c.v] $v
        set dw [format %.2f [expr {($nx * $step + 4) * 0.46}]]
        set dh [format %.2f [expr {($nrow + 2) * 2.72}]]
        set s "read_lef [file join $plat lef sky130_fd_sc_hd.tlef]\n"
        append s "read_lef [file join $plat lef sky130_fd_sc_hd_merged.lef]\nread_lef $lef\n"
        append s "read_verilog [file join $dir $c.v]\nlink_design pa_top\n"
        append s "initialize_floorplan -die_area {0 0 $dw $dh} -core_area {0 0 $dw $dh} -site unithd\n"
        append s "source [file join $plat make_tracks.tcl]\n"
        append s "set b \[ord::get_db_block\]\nset dbu \[\$b getDbUnitsPerMicron\]\n"
        append s "for {set r 0} {\$r < $nrow} {incr r} { for {set k 0} {\$k < $nx} {incr k} {\n"
        append s "  set i \[\$b findInst u_\${r}_\$k\]\n"
        append s "  \$i setOrient \[expr {\$r % 2 ? \"MX\" : \"R0\"}\]\n"
        append s "  set x \[expr {round((2 + \$k * $step) * 0.46 * \$dbu)}\]\n"
        append s "  set y \[expr {round((\$r + 1) * 2.72 * \$dbu)}\]\n"
        append s "  \$i setLocation \$x \$y\n  \$i setPlacementStatus FIRM\n} }\n"
        append s "set_routing_layers -signal met1-met5\n"
        append s "if {\[catch {pin_access} e\]} { puts \"PA_ERROR \$e\" } else { puts PA_DONE }\n"
        chk::writefile [file join $dir $c.tcl] $s
        catch {exec openroad -exit -no_init [file join $dir $c.tcl] >& [file join $dir $c.log]}
        set log [chk::readfile [file join $dir $c.log]]
        set bad {}
        foreach {- r k p} [regexp -all -inline {No access point for u_(\d+)_(\d+)/(\S+) } $log] {
            dict lappend bad $p [expr {$r % 2 ? "MX" : "R0"}]
        }
        set total [expr {$nx * $nrow}]
        if {![regexp {PA_DONE|PA_ERROR} $log]} {
            puts "PINACCESS $c FAIL: OpenROAD did not finish (see [file join $dir $c.log])"
            incr fails
        } elseif {[dict size $bad]} {
            set msg {}
            # the router reports one instance per unique instance (master and
            # orientation): a report means every placement of that orientation
            dict for {p l} $bad { lappend msg "$p ([join [lsort -unique $l] /])" }
            puts "PINACCESS $c FAIL: no access point for [join $msg {; }]"
            incr fails
        } elseif {[regexp {PA_ERROR (.*)} $log -> e]} {
            puts "PINACCESS $c FAIL: $e"
            incr fails
        } elseif {![regexp {#unique\s+instances\s+=\s+(\d+)} $log -> nu] || ![regexp {#stdCellValidPlanarAp\s+=\s+(\d+)} $log -> npl] \
                      || ![regexp {#stdCellValidViaAp\s+=\s+(\d+)} $log -> nvia]} {
            puts "PINACCESS $c FAIL: no access point counts in [file join $dir $c.log]"
            incr fails
        } else {
            puts "PINACCESS $c PASS: every pin ([join $pins { }]) reachable in all $total placements (17 met1 x offsets, R0 and MX); [expr {$npl + $nvia}] access points ($npl planar, $nvia via) for [llength $pins] pins in $nu unique instances"
        }
    }
    return $fails
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set ::pa_diag 0
    set ::pa_plant 0
    set ::pa_printdir [expr {"-print-dir" in $argv}]
    set argv [lsearch -all -inline -not $argv -print-dir]
    set ::pa_lef ""
    if {[set i [lsearch -exact $argv -lef]] >= 0} {
        set ::pa_lef [lindex $argv [expr {$i + 1}]]
        if {$::pa_lef eq ""} { puts "PINACCESS FAIL: -lef needs a file"; exit 1 }
        set argv [lreplace $argv $i [expr {$i + 1}]]
        if {[llength $argv]} { puts "PINACCESS FAIL: -lef checks its file's macro only (also given: $argv)"; exit 1 }
    }
    set cells [lsearch -all -inline -not $argv -diag]
    if {[llength $cells] != [llength $argv]} { set ::pa_diag 1 }
    set n [llength $cells]
    set cells [lsearch -all -inline -not $cells -plant]
    if {[llength $cells] != $n} { set ::pa_plant 1 }
    # (-lef: pa_main takes the cell from the file)
    if {$::pa_lef eq "" && ![llength $cells]} { set cells [chk::release] }
    if {[catch {pa_main $cells} n]} { puts "PINACCESS FAIL: $n"; exit 1 }
    exit [expr {$n ? 1 : 0}]
}
