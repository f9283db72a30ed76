# signoff.tcl -- a routed block's 6_final.gds signed off as a user signs off
# a chip (sourced by checks/block.tcl and checks/orfs_recipe.tcl):
#
#   pwr_job     OpenROAD writes the routed netlist with power pins
#               (write_verilog -include_pwr_gnd, checks/pwrnet.tcl)
#   magic_job   Magic: hierarchical extraction of the GDS as read (every
#               text of a cell is a port of it there), then drc(full) on a
#               flattened copy of the whole block
#   klayout_job the kit's KLayout deck sky130A_mr.drc, feol beol offgrid
#   lvs         netgen: the extraction against the routed netlist, expanded
#               with our hand-written CDL and the kit's netlist; a pass needs
#               a unique match, no property errors and no port errors
#   func_job    Icarus: a testbench on a gate-level netlist with our Verilog
#               models and the kit's (the testbench prints FUNC ... PASS|FAIL)
#   run_jobs    a small job runner (at most N processes at once)
#   plants      planted damage the sign-off must catch (checks/block.tcl):
#               plant-drc, plant-port, plant-prop; swap_outputs for the
#               COUT/SUM swap of the LVS and simulation plants
#
# Every job is {name cmd env logfile}; results are {ok message}.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval signoff {
    variable kitnet $chk::pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable setup $chk::pdk/libs.tech/netgen/sky130A_setup.tcl
    variable deck $chk::pdk/libs.tech/klayout/drc/sky130A_mr.drc
    variable magicrc $chk::pdk/libs.tech/magic/sky130A.magicrc
}

# --- jobs -----------------------------------------------------------------------

proc signoff::pwr_job {res out} {
    # the routed netlist with power pins: $out/final_pwr.v
    file mkdir $out
    set env [dict create ANVIL_RESULTS $res ANVIL_OUT $out]
    set cmd [list openroad -exit -no_init [file join $chk::root checks pwrnet.tcl]]
    return [list pwr $cmd $env [file join $out pwrnet.log]]
}

proc signoff::magic_job {gds top out {drc -drc}} {
    # $out/<top>.lvs.spice (hierarchical) and $out/magic_drc.txt; the log
    # ends with "EXTRACTED <file>" and "MAGICDRC <n>" (-nodrc: extraction only)
    variable magicrc
    file mkdir $out
    foreach f [glob -nocomplain -directory $out *.ext magic_drc.txt $top.lvs.spice] { file delete $f }
    set script [file join $out magic.tcl]
    chk::writefile $script [string map [list @GDS@ $gds @TOP@ $top @OUT@ $out @DRC@ [expr {$drc ne "-nodrc"}]] {
# Magic: hierarchical extraction, then full DRC of the flattened block
crashbackups stop
if {[catch {
    drc off
    cd @OUT@
    gds readonly true
    gds read @GDS@
    load @TOP@
    select top cell
    expand
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o @OUT@/@TOP@.lvs.spice
    puts "EXTRACTED @OUT@/@TOP@.lvs.spice"
    if {!@DRC@} { quit -noprompt }
    flatten @TOP@__flat
    load @TOP@__flat
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set n 0
    set fh [open @OUT@/magic_drc.txt w]
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        puts $fh "[llength $boxes] $why"
        foreach b [lrange $boxes 0 9] { puts $fh "    $b" }
    }
    close $fh
    puts "MAGICDRC $n"
} err]} {
    puts "MAGICFAIL $err"
    exit 1
}
quit -noprompt
}]
    set cmd [list magic -dnull -noconsole -rcfile $magicrc $script]
    return [list magic $cmd {} [file join $out magic.log]]
}

proc signoff::klayout_job {gds top out} {
    variable deck
    file mkdir $out
    file delete [file join $out klayout.lyrdb]
    set cmd [list klayout -b -r $deck -rd input=$gds -rd top_cell=$top \
        -rd report=[file join $out klayout.lyrdb] -rd feol=1 -rd beol=1 -rd offgrid=1]
    return [list klayout $cmd {} [file join $out klayout.log]]
}

proc signoff::func_job {name tb netlist out n seed} {
    # $out/run.sh simulates $netlist under $tb with N random vectors from seed
    set kitv $chk::pdk/libs.ref/sky130_fd_sc_hd/verilog
    file mkdir $out
    set models [lsort [glob [file join $chk::root cells * *.v]]]
    set vvp [file join $out sim.vvp]
    set script [file join $out run.sh]
    chk::writefile $script "#!/bin/sh\nset -e\niverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $vvp $tb $netlist [join $models] $kitv/primitives.v $kitv/sky130_fd_sc_hd.v\nvvp -n $vvp +N=$n +SEED=$seed\n"
    return [list $name [list sh $script] {} [file join $out sim.log]]
}

# --- results ----------------------------------------------------------------------

proc signoff::magic_drc {out what} {
    set log [file join $out magic.log]
    set t [expr {[file exists $log] ? [chk::readfile $log] : ""}]
    if {[regexp {MAGICFAIL ([^\n]*)} $t -> e]} { return [list 0 "Magic failed: $e (see $log)"] }
    if {![regexp {MAGICDRC (\d+)} $t -> n]} { return [list 0 "Magic gave no DRC count (see $log)"] }
    set detail {}
    if {$n} {
        set f [file join $out magic_drc.txt]
        set rules [lmap l [lsearch -all -inline -regexp [split [chk::readfile $f] \n] {^\d+ }] {regsub {^(\d+) (.*)$} $l {\2 (\1)}}]
        set detail " [join [lrange $rules 0 3] {; }] (see $f)"
    }
    return [list [expr {$n == 0}] "Magic drc(full) on the flattened $what: $n errors$detail"]
}

proc signoff::klayout_drc {out what} {
    set rdb [file join $out klayout.lyrdb]
    if {![file exists $rdb]} { return [list 0 "KLayout wrote no report (see [file join $out klayout.log])"] }
    set t [chk::readfile $rdb]
    set n [regexp -all {<item>} $t]
    set cats {}
    set items [string range $t [string first <items> $t] end]
    foreach {- c} [regexp -all -inline {<category>'?([^<']*)'?</category>} $items] { dict incr cats $c }
    set detail [join [lmap {c k} $cats {string cat "$c ($k)"}] {, }]
    return [list [expr {$n == 0}] "KLayout sky130A_mr.drc (feol beol offgrid) on the $what: $n errors[expr {$n ? " $detail" : ""}]"]
}

proc signoff::lvs {lay ver top out {cdls {}}} {
    # netgen: extracted layout against the routed netlist + CDL + kit netlist
    variable kitnet; variable setup
    foreach f [list $lay $ver] { if {![file exists $f]} { return [list 0 "missing $f"] } }
    if {$cdls eq {}} { set cdls [lsort [glob [file join $chk::root cells * anvil_sc_hd__*.cdl]]] }
    set rpt [file join $out lvs.rpt]
    set log [file join $out lvs.log]
    file delete $rpt
    set script [file join $out lvs.tcl]
    set body "set lay \[readnet spice [list $lay]\]\n"
    append body "set sch \[readnet verilog [list $ver]\]\n"
    append body "readnet spice [list $kitnet] \$sch\n"
    foreach c $cdls { append body "readnet spice [list $c] \$sch\n" }
    append body "lvs \"\$lay $top\" \"\$sch $top\" [list $setup] [list $rpt]\nquit\n"
    chk::writefile $script $body
    set t0 [clock milliseconds]
    catch {exec netgen -batch source $script >& $log}
    set dt [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {![file exists $rpt]} { return [list 0 "netgen wrote no report (see $log)"] }
    return [signoff::lvs_verdict [chk::readfile $rpt] [llength $cdls] $dt $rpt]
}

proc signoff::lvs_verdict {text ncdl dt rpt} {
    # unique match of the top, no property errors, and every subcircuit's
    # pin list matched as it stands (netgen otherwise reports the pins it
    # could not pair, or says it altered a pin list to make it match)
    set match [regexp {Final result: Circuits match uniquely\.} $text]
    # netgen says so for the top ("Property errors were found") and for
    # each subcircuit ("match uniquely with property errors", and the list
    # of such cells at the end)
    set prop [regexp {Property errors were found|with property errors|cells had property errors} $text]
    set ports {}
    foreach l [split $text \n] {
        if {[regexp {with port errors|altered to match|failed pin matching|no matching pin|\(no pin, node is|[Pp]ort errors|[Pp]in .* mismatch} $l]} {
            lappend ports [string trim $l]
        }
    }
    set npe [llength $ports]
    if {$match && !$prop && !$npe} {
        return [list 1 "extracted layout vs routed netlist + $ncdl CDL + kit netlist: circuits match uniquely, no property errors, no port errors ($dt s)"]
    }
    set why {}
    if {!$match} {
        lappend why "no unique match"
        foreach l [split $text \n] {
            if {[regexp {(Final result: \S|has no match|no matching net|Number of (devices|nets):.*Mismatch)} $l]} {
                lappend why [string trim $l]
                if {[llength $why] > 4} break
            }
        }
    }
    if {$prop} {
        set pc {}
        if {[regexp {cells had property errors:\n((?: \S+\n?)+)} $text -> l]} { set pc [string trim $l] }
        lappend why "property errors were found[expr {[llength $pc] ? " in [join [lrange $pc 0 5] {, }]" : ""}]"
    }
    if {$npe} {
        set cells [lsort -unique [lmap {- c} [regexp -all -inline {Cell pin lists for (\S+) and \S+ altered} $text] {set c}]]
        set nopin [llength [regexp -all -inline {\(no pin, node is} $text]]
        lappend why "port errors: $nopin nodes that are pins on one side only, pin lists altered for [llength $cells] cells ([join [lrange $cells 0 5] {, }])"
    }
    return [list 0 "[join $why {; }] (see $rpt)"]
}

# --- planted damage ---------------------------------------------------------------

proc signoff::swap_outputs {text inst} {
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

proc signoff::plant_gds {gds top mode out} {
    # a damaged copy of the block's GDS (checks/plant_block.py)
    exec klayout -b -r [file join $chk::root checks plant_block.py] -rd gds=$gds -rd top=$top \
        -rd mode=$mode -rd out=$out 2>@1
}

proc signoff::plants {gds top so ver pl} {
    # planted damage in copies of a signed-off block (run folder $pl; $so
    # holds the sign-off of the block as routed, $ver its netlist with power
    # pins).  Returns {item ok msg} for
    #   plant-drc   an mcon 0.09 um from an mcon inside the first fa_1 (the
    #               via a router drops when the LEF hides the cell's cuts):
    #               both decks must report it (mcon.2 / ct.2)
    #   plant-port  one internal node label in fa_1: LVS must report a port
    #               error
    #   plant-prop  one device of fa_1's CDL 5 nm narrower, past netgen's
    #               1 % tolerance: LVS must report property errors
    file mkdir $pl
    set out {}
    set jobs {}
    set pg [file join $pl drc.gds]
    if {[catch {signoff::plant_gds $gds $top mcon $pg} msg]} {
        lappend out [list plant-drc 0 "could not plant: $msg"]
    } else {
        lappend jobs [lreplace [signoff::magic_job $pg $top [file join $pl drc]] 0 0 magic-plant] \
            [lreplace [signoff::klayout_job $pg $top [file join $pl drc]] 0 0 klayout-plant]
        set where [lindex [split [string trim $msg] \n] end]
    }
    set pp [file join $pl port.gds]
    if {[catch {signoff::plant_gds $gds $top label $pp} pmsg]} {
        lappend out [list plant-port 0 "could not plant: $pmsg"]
        set pp {}
    } else {
        lappend jobs [lreplace [signoff::magic_job $pp $top [file join $pl port] -nodrc] 0 0 magic-port]
    }
    signoff::run_jobs $jobs 3
    if {[info exists where]} {
        lassign [signoff::magic_drc [file join $pl drc] "planted copy"] mok mmsg
        lassign [signoff::klayout_drc [file join $pl drc] "planted copy"] kok kmsg
        set mhit [expr {!$mok && [regexp {mcon\.2|[Mm]con spacing} $mmsg]}]
        set khit [expr {!$kok && [regexp {ct\.2} $kmsg]}]
        lappend out [list plant-drc [expr {$mhit && $khit}] "$where: Magic [expr {$mhit ? "reports it" : "MISSED it"}] ($mmsg); KLayout [expr {$khit ? "reports it" : "MISSED it"}] ($kmsg)"]
    }
    if {$pp ne {}} {
        lassign [signoff::lvs [file join $pl port $top.lvs.spice] $ver $top [file join $pl port]] lok lmsg
        set hit [expr {!$lok && [regexp {port error} $lmsg]}]
        lappend out [list plant-port $hit "[lindex [split [string trim $pmsg] \n] end]: LVS [expr {$hit ? "reports a port error" : "does NOT report a port error"}] ($lmsg)"]
    }
    set pc [file join $pl prop]
    file mkdir $pc
    set cdls [lsort [glob [file join $chk::root cells * anvil_sc_hd__*.cdl]]]
    set k [lsearch -exact $cdls [file join $chk::root cells fa anvil_sc_hd__fa_1.cdl]]
    set t [expr {$k < 0 ? "" : [chk::readfile [lindex $cdls $k]]}]
    if {$k < 0 || ![regexp -indices -line {^XM\S+ .* w=([0-9.]+) } $t -> wi]} {
        lappend out [list plant-prop 0 "no fa_1 CDL device to change"]
    } else {
        set w [string range $t {*}$wi]
        set w2 [format %.3f [expr {$w - 0.005}]]
        set bad [file join $pc anvil_sc_hd__fa_1.cdl]
        chk::writefile $bad [string replace $t {*}$wi $w2]
        lassign [signoff::lvs [file join $so $top.lvs.spice] $ver $top $pc [lreplace $cdls $k $k $bad]] lok lmsg
        set hit [expr {!$lok && [regexp {property errors} $lmsg]}]
        lappend out [list plant-prop $hit "one fa_1 device W $w -> $w2 in its CDL: LVS [expr {$hit ? "reports property errors (caught)" : "NOT caught"}] ($lmsg)"]
    }
    return $out
}

# --- a small job runner -------------------------------------------------------------

proc signoff::run_jobs {jobs {max 3}} {
    # jobs: list of {name cmd env logfile}; returns dict name -> {rc seconds}
    variable pending $jobs
    variable running 0
    variable done_jobs {}
    variable limit $max
    signoff::launch
    if {$running} { vwait ::signoff::all_done }
    return $done_jobs
}

proc signoff::launch {} {
    variable pending; variable running; variable limit
    while {$running < $limit && [llength $pending]} {
        set pending [lassign $pending job]
        lassign $job name cmd env log
        set saved {}
        dict for {k v} $env {
            if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
            set ::env($k) $v
        }
        file mkdir [file dirname $log]
        # sh keeps the pipe open until the command ends, then prints its exit code
        set fh [open "|[list sh -c {log=$1; shift; "$@" > "$log" 2>&1 < /dev/null; echo "RC $?"} sh $log {*}$cmd]" r]
        dict for {k v} $env {
            if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset ::env($k) }
        }
        fconfigure $fh -blocking 0
        set ::signoff::out($fh) ""
        fileevent $fh readable [list signoff::reap $fh $name [clock milliseconds]]
        incr running
    }
}

proc signoff::reap {fh name t0} {
    variable running; variable pending; variable done_jobs
    append ::signoff::out($fh) [read $fh]
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    catch {close $fh}
    set rc 1
    regexp {RC (\d+)} $::signoff::out($fh) -> rc
    unset ::signoff::out($fh)
    dict set done_jobs $name [list $rc [expr {([clock milliseconds] - $t0) / 1000.0}]]
    incr running -1
    signoff::launch
    if {$running == 0 && ![llength $pending]} { set ::signoff::all_done 1 }
}

# --- a user's block -----------------------------------------------------------------

proc signoff::main {argv} {
    # tclsh checks/signoff.tcl RESULTS TOP ?OUT?: sign off an ORFS run's
    # results folder (6_final.gds, 6_final.odb): Magic DRC, the kit deck,
    # netgen LVS with our CDL and the kit's netlist.  One line per item,
    # "SIGNOFF <item> PASS|FAIL: ..."; exit 0 only when all pass.
    lassign $argv res top out
    if {$res eq {} || $top eq {}} { error "usage: tclsh checks/signoff.tcl RESULTS TOP ?OUT?" }
    set res [file normalize $res]
    set gds [file join $res 6_final.gds]
    foreach f [list $gds [file join $res 6_final.odb]] {
        if {![file exists $f]} { error "no $f (an ORFS results folder holds 6_final.gds and 6_final.odb)" }
    }
    if {$out eq {}} { set out [file join $res signoff] }
    set out [file normalize $out]
    file mkdir $out
    signoff::run_jobs [list [signoff::pwr_job $res $out] [signoff::magic_job $gds $top $out] \
        [signoff::klayout_job $gds $top $out]] 3
    set bad 0
    foreach {item r} [list drc-magic [signoff::magic_drc $out 6_final.gds] drc-klayout [signoff::klayout_drc $out 6_final.gds] \
            lvs [signoff::lvs [file join $out $top.lvs.spice] [file join $out final_pwr.v] $top $out]] {
        lassign $r ok msg
        if {!$ok} { incr bad }
        puts "SIGNOFF $item [expr {$ok ? "PASS" : "FAIL"}]: $msg"
    }
    return [expr {$bad ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {signoff::main $argv} rc]} { puts stderr "signoff: $rc"; exit 2 }
    exit $rc
}
