# lib.tcl -- helpers shared by the tclsh check and characterization scripts.

# ngspice runs single-threaded: the scripts already run one ngspice per
# core, and its OpenMP threads on top oversubscribe a small machine.
# ngspice chooses its own thread count (two where two cores are free),
# whatever OMP_NUM_THREADS says: every run folder's .spiceinit sets
# num_threads=1 (chk::ngspice_dir); OMP_NUM_THREADS=1 is kept for other
# OpenMP programs
if {![info exists ::env(OMP_NUM_THREADS)]} { set ::env(OMP_NUM_THREADS) 1 }

# Nothing is written to HOME (make test checks it, test home/untouched):
# KLayout's DRC engine makes ~/.klayout unless KLAYOUT_HOME names another
# folder, Yosys keeps its history in $XDG_STATE_HOME (~/.local/state); both
# go to build/ unless the caller set them
foreach {var sub} {KLAYOUT_HOME klayout-home XDG_STATE_HOME state} {
    if {![info exists ::env($var)]} {
        set ::env($var) [file join [file dirname [file dirname [file normalize [info script]]]] build $sub]
        file mkdir $::env($var)
    }
}

# the kit: a PDK_ROOT without sky130A stops every script with one line
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
if {![file isdirectory [file join $::env(PDK_ROOT) sky130A libs.tech]]} {
    puts "PDK_ROOT=$::env(PDK_ROOT): no sky130A kit ([file join $::env(PDK_ROOT) sky130A libs.tech] missing; make setup checks the machine)"
    exit 2
}

namespace eval chk {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lib anvil_sc_hd
    variable pdk $::env(PDK_ROOT)/sky130A
    # corners as the kit names them
    variable corners {
        tt {lib tt vdd 1.80 temp 25 name tt_025C_1v80}
        ss {lib ss vdd 1.60 temp 100 name ss_100C_1v60}
        ff {lib ff vdd 1.95 temp -40 name ff_n40C_1v95}
    }
}

proc chk::full {cell} {
    variable lib
    if {[string match ${lib}__* $cell]} { return $cell }
    return ${lib}__$cell
}

proc chk::short {cell} {
    variable lib
    regsub "^${lib}__" $cell {} s
    return $s
}

proc chk::family {cell} {
    # anvil_sc_hd__falvt_2 -> fa ; cmp42h_1 -> cmp42h
    set s [chk::short $cell]
    if {![regexp {^([a-z][a-z0-9]*?)(lvt)?_([0-9]+)} $s -> fam]} {
        error "not an anvil cell name: $cell"
    }
    return $fam
}

proc chk::corner {c} {
    variable corners
    if {![dict exists $corners $c]} {
        error "unknown corner '$c' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $c]
}

proc chk::cores {} {
    # the cores this process may run on (GNU nproc honours the CPU affinity,
    # e.g. taskset; without OMP_NUM_THREADS, which it would also honour)
    if {![catch {exec env -u OMP_NUM_THREADS nproc} n] && [string is integer -strict $n] && $n > 0} { return $n }
    if {![catch {exec getconf _NPROCESSORS_ONLN} n] && [string is integer -strict $n] && $n > 0} { return $n }
    return 2
}

proc chk::release {{file {}}} {
    # the short names of cells/release.txt (or another list of that form)
    variable root
    if {$file eq {}} { set file [file join $root cells release.txt] }
    set out {}
    foreach l [split [chk::readfile $file] \n] {
        set l [string trim [regsub {#.*} $l {}]]
        if {$l ne ""} { lappend out $l }
    }
    return $out
}

proc chk::readfile {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

proc chk::writefile {f text} {
    # write through a temporary file and rename
    file mkdir [file dirname $f]
    set tmp $f.tmp[pid]
    set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $tmp $f
}

proc chk::subckt_pins {netlist cell} {
    # pin order of a .subckt in a SPICE file
    foreach line [split [chk::readfile $netlist] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> pins]} {
            return [regexp -all -inline {\S+} $pins]
        }
    }
    error "no .subckt $cell in $netlist"
}

proc chk::verilog_ports {cell} {
    # {inputs outputs} of the cell's Verilog model, in declaration order
    variable root
    set fam [chk::family $cell]
    set v [file join $root cells $fam $fam.v]
    if {![file exists $v]} { error "no Verilog model $v for $cell" }
    set text [chk::readfile $v]
    # (Tcl regexps take their greediness from the first quantifier, so the
    # module body is cut out with string searches)
    if {![regexp -indices "module\\s+$cell\\s*\\(" $text m]} { error "no module $cell in $v" }
    set e [string first endmodule $text [lindex $m 1]]
    set body [string range $text [lindex $m 1] $e]
    set ins {}; set outs {}
    foreach {- dir names} [regexp -all -inline {(input|output)\s+([^;]+);} $body] {
        foreach n [split $names ,] {
            set n [string trim $n]
            if {$dir eq "input"} { lappend ins $n } else { lappend outs $n }
        }
    }
    return [list $ins $outs]
}

proc chk::truth_table {cell} {
    # outputs of the Verilog model for every input combination: a dict
    # from the input bits (first input = most significant) to output bits
    variable root
    lassign [chk::verilog_ports $cell] ins outs
    set fam [chk::family $cell]
    set n [llength $ins]
    if {![llength $outs]} {
        # no logic function (ccp): every input state maps to no outputs
        set tt {}
        for {set v 0} {$v < (1 << $n)} {incr v} { dict set tt [chk::bits $v $n] "" }
        return $tt
    }
    set dir [file join $root build func]
    file mkdir $dir
    set n [llength $ins]
    set tb "`timescale 1ns/1ps\nmodule tb;\n"
    foreach i $ins { append tb "  reg $i;\n" }
    foreach o $outs { append tb "  wire $o;\n" }
    set conn {}
    foreach p [concat $outs $ins] { lappend conn ".$p\($p\)" }
    append tb "  $cell dut([join $conn {, }]);\n  integer k;\n  initial begin\n"
    append tb "    for (k = 0; k < [expr {1 << $n}]; k = k + 1) begin\n"
    append tb "      {[join $ins {, }]} = k;\n      #1;\n"
    append tb "      \$display(\"%b %b\", {[join $ins {, }]}, {[join $outs {, }]});\n"
    append tb "    end\n  end\nendmodule\n"
    set tbf [file join $dir tb_$cell.v]
    chk::writefile $tbf $tb
    # per process: concurrent checks of the same cell (tt and ss) must not
    # run a .vvp that another one is still writing
    set vvp [file join $dir tb_$cell.[pid].vvp]
    exec iverilog -o $vvp $tbf [file join $root cells $fam $fam.v]
    set out [exec vvp -n $vvp]
    file delete $vvp
    set tt {}
    foreach line [split $out \n] {
        if {[regexp {^([01]+) ([01xz]+)$} [string trim $line] -> i o]} { dict set tt $i $o }
    }
    if {[dict size $tt] != (1 << $n)} { error "Verilog model of $cell gave [dict size $tt] rows, expected [expr {1 << $n}]" }
    return $tt
}

proc chk::cube_tour {n} {
    # a closed walk over the n-cube that makes every single-input transition
    # once in each direction (Hierholzer on the doubled hypercube); returns
    # the visited states starting and ending at 0
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set adj($v) {}
        for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} { lappend adj($v) [expr {$v ^ (1 << $b)}] }
    }
    set stack [list 0]
    set tour {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {[llength $adj($v)]} {
            set w [lindex $adj($v) 0]
            set adj($v) [lrange $adj($v) 1 end]
            lappend stack $w
        } else {
            lappend tour $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $tour]
}

proc chk::bits {v n} {
    set s ""
    for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} { append s [expr {($v >> $b) & 1}] }
    return $s
}

proc chk::ngspice_dir {dir} {
    # a run folder with the kit's ngspice init beside the deck, and one
    # thread: ngspice sets its OpenMP thread count itself (OMP_NUM_THREADS
    # does not hold it), two on a machine of two or more cores; two such
    # sessions on two cores spin against each other (measured: the cmp42_1
    # function bench 45 s of CPU alone, over 18 min in a two-core CI run)
    variable pdk
    file mkdir $dir
    file copy -force [file join $pdk libs.tech combined spinit] [file join $dir .spiceinit]
    set fh [open [file join $dir .spiceinit] a]; puts $fh "set num_threads=1"; close $fh
    return $dir
}

proc chk::run_ngspice {dir deck} {
    # ngspice -b on a deck in its run folder; its log, or an error naming the
    # deck and ngspice's own error lines when it exits non-zero (ngspice -b
    # exits 1 on an error in the netlist or the run, 0 on warnings)
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck 2>@1} out opts]
    cd $here
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "?"}]
        if {[lindex $ec 0] eq "CHILDSTATUS" || [lindex $ec 0] eq "CHILDKILLED" || [lindex $ec 0] eq "POSIX"} {
            set errs [lsearch -all -inline -regexp [split $out \n] {(?i)error|interrupted}]
            if {![llength $errs]} { set errs [lrange [split [string trim $out] \n] end-5 end] }
            error "ngspice exited $code on [file join $dir $deck]: [join [lrange $errs 0 5] {; }]"
        }
    }
    return $out
}

proc chk::read_wrdata {f} {
    # wrdata writes "t v t v ..." per row; returns {times {col values...}}
    set t {}; set cols {}
    foreach line [split [chk::readfile $f] \n] {
        set f2 [regexp -all -inline {\S+} $line]
        if {![llength $f2]} continue
        if {![string is double -strict [lindex $f2 0]]} continue
        lappend t [lindex $f2 0]
        set k 0
        foreach {tt v} $f2 { lappend col($k) $v; incr k }
    }
    set out {}
    for {set k 0} {[info exists col($k)]} {incr k} { lappend out $col($k) }
    return [list $t $out]
}

proc chk::crossing {times vals level from {rising {}}} {
    # first time at or after $from when vals crosses level (linear interp);
    # rising 1/0 restricts the direction; returns {} when none
    set n [llength $times]
    set i 0
    while {$i < $n && [lindex $times $i] < $from} { incr i }
    if {$i == 0} { set i 1 }
    for {} {$i < $n} {incr i} {
        set v0 [lindex $vals [expr {$i - 1}]]; set v1 [lindex $vals $i]
        set up [expr {$v0 < $level && $v1 >= $level}]
        set dn [expr {$v0 > $level && $v1 <= $level}]
        if {($rising eq {} && ($up || $dn)) || ($rising eq 1 && $up) || ($rising eq 0 && $dn)} {
            set t0 [lindex $times [expr {$i - 1}]]; set t1 [lindex $times $i]
            return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return {}
}

proc chk::value_at {times vals t} {
    set n [llength $times]
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $times $m] <= $t} { set lo $m } else { set hi $m }
    }
    return [lindex $vals $lo]
}

proc chk::canonical_netlist {text} {
    # Magic's ext2spice writes the same devices and capacitors in an order
    # that changes from run to run (the coupling capacitors of one layout
    # came out in two orders on two clean builds), and ngspice's results
    # move in the last digits with the order.  The canonical form: device
    # and capacitor lines sorted (capacitor nodes in name order) and
    # renumbered; every other line where it was.
    set head {}; set devs {}; set caps {}; set tail {}
    set seen 0
    foreach line [split $text \n] {
        if {[regexp {^X\S*\s+(.*)$} $line -> rest]} { lappend devs $rest; set seen 1; continue }
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(.*)$} $line -> a b v]} {
            if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
            lappend caps "$a $b $v"; set seen 1; continue
        }
        if {$seen} { lappend tail $line } else { lappend head $line }
    }
    set out $head
    set k 0
    foreach d [lsort $devs] { lappend out "X$k $d"; incr k }
    set k 0
    foreach c [lsort $caps] { lappend out "C$k $c"; incr k }
    return [join [concat $out $tail] \n]
}

proc chk::canonical_copy {netlist dir} {
    # the canonical form of a netlist file, written into dir; returns its path
    set f [file join $dir canonical_[file tail $netlist]]
    chk::writefile $f [chk::canonical_netlist [chk::readfile $netlist]]
    return $f
}
