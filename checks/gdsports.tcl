# gdsports.tcl -- the ports a cell's GDS gives a block that is extracted
# hierarchically (Magic batch).
#
#   ANVIL_CELL=fa_1 ?ANVIL_GDS=file.gds? \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/gdsports.tcl
#
# When a routed block's GDS is extracted by Magic with its cells as
# subcircuits (`extract all`, `ext2spice lvs`), a text of a cell that Magic
# reads as a port becomes a pin of that subcircuit, and netgen then reports
# port errors against the cell's CDL.  This check reads the cell's GDS
# (default build/gds/<cell>.gds, never build/mag) in a fresh folder
# build/gdsports/<cell>/<tag>/ (tag "release", or the GDS file's name
# without .gds when ANVIL_GDS is given), places one instance of it in a
# wrapper cell, extracts the wrapper hierarchically and takes the cell's
# .subckt port list from the netlist.  It does so twice:
#   written  the GDS file as it is (for build/gds: as Magic wrote it)
#   merged   the same file read and written once by KLayout, as the block
#            flow's GDS merge hands it on (KLayout regroups the elements
#            by layer: Magic no longer sees a label's box right after its
#            text, and takes a text over a box on the label layer for a
#            port -- an internal label that stays a plain label in the
#            written file becomes a port in the merged one)
# Each must give exactly the pins of the .subckt line of the hand-written
# CDL (cells/<family>/<cell>.cdl): the same names, none twice.  Extra and
# missing ports are named.  Prints one "GDSPORTS <cell> <read>: ..." line per
# read and ends with "GDSPORTS <cell> PASS: ..." or "GDSPORTS <cell> FAIL: ...";
# exit code 1 on FAIL and on any error (unknown cell, missing GDS, no
# .subckt in the netlist), which is printed as a FAIL line naming it.
# The verdict also goes to build/gdsports/<cell>/<tag>/result.txt.

set gp_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $gp_root checks lib.tcl]

namespace eval gp {}

proc gp::spice_lines {file} {
    # the lines of a SPICE file with "+" continuation lines joined
    set lines {}
    foreach l [split [chk::readfile $file] \n] {
        set l [string trimright $l "\r"]
        if {[regexp {^\+(.*)$} $l -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $l
        }
    }
    return $lines
}

proc gp::spice_subckts {file} {
    # name -> port list of every .subckt in a SPICE file
    set out {}
    foreach l [gp::spice_lines $file] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $l -> name rest]} {
            # parameters (name=value) are no ports
            set ports [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $rest] {=}]
            dict set out $name $ports
        }
    }
    return $out
}

proc gp::instances_of {file cell} {
    # how many instance lines (X...) of a SPICE file call cell
    set n 0
    foreach l [gp::spice_lines $file] {
        if {[regexp {^X\S*\s.*\s(\S+)\s*$} $l -> c] && $c eq $cell} { incr n }
    }
    return $n
}

proc gp::klayout_copy {src dst dir} {
    # read and write the GDS once with KLayout (what a block's GDS merge does)
    set py [file join $dir rewrite.py]
    chk::writefile $py "import pya\nly = pya.Layout()\nly.read(src)\nly.write(dst)\nprint('REWRITTEN', src, '->', dst)\n"
    set tmp $dst.tmp[pid].gds
    if {[catch {exec klayout -b -r $py -rd src=$src -rd dst=$tmp 2>@1} out]} {
        file delete $tmp
        error "KLayout could not rewrite $src: [string range $out end-300 end]"
    }
    if {![file exists $tmp]} { error "KLayout wrote no copy of $src: $out" }
    file rename -force $tmp $dst
}

proc gp::extract_ports {full gds dir} {
    # Magic: fresh read of gds, a wrapper with one instance, hierarchical
    # extraction; returns the cell's .subckt ports
    cd $dir
    # a cell of this name from an earlier read goes first
    foreach c [list gdsports_wrap $full] {
        if {[cellname list exists $c] ne "0"} { cellname delete $c }
    }
    gds readonly true
    gds read $gds
    if {[cellname list exists $full] eq "0"} {
        error "$gds holds no cell $full (cells: [join [lsort [cellname list allcells]] { }])"
    }
    load gdsports_wrap -silent
    box values 0 0 0 0
    getcell $full
    identify u0
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy on
    set net [file join $dir gdsports_wrap.spice]
    set tmp $net.tmp
    ext2spice -o $tmp
    if {![file exists $tmp]} { error "ext2spice wrote no netlist in $dir" }
    file rename -force $tmp $net
    set subs [gp::spice_subckts $net]
    if {![dict exists $subs $full]} {
        error "no .subckt $full in $net: the cell was not extracted as a subcircuit"
    }
    if {[gp::instances_of $net $full] != 1} {
        error "the wrapper in $net does not call $full once"
    }
    return [dict get $subs $full]
}

proc gp::compare {ports pins} {
    # {ok text}: the same names as the CDL pins, none twice
    set extra {}; set missing {}; set twice {}
    foreach p $ports {
        if {[lsearch -exact $pins $p] < 0} { lappend extra $p }
        if {[llength [lsearch -all -exact $ports $p]] > 1 && [lsearch -exact $twice $p] < 0} { lappend twice $p }
    }
    foreach p $pins { if {[lsearch -exact $ports $p] < 0} { lappend missing $p } }
    set ok [expr {![llength $extra] && ![llength $missing] && ![llength $twice]}]
    set why {}
    if {[llength $extra]} { lappend why "extra [join $extra ,]" }
    if {[llength $missing]} { lappend why "missing [join $missing ,]" }
    if {[llength $twice]} { lappend why "twice [join $twice ,]" }
    return [list $ok [join $why {; }]]
}

proc gp::main {} {
    global gp_root
    if {![info exists ::env(ANVIL_CELL)] || [string trim $::env(ANVIL_CELL)] eq ""} {
        error "ANVIL_CELL is not set (a cell name such as fa_1)"
    }
    set name [string trim $::env(ANVIL_CELL)]
    if {[catch {chk::family $name} fam]} { error "unknown cell '$name': $fam" }
    set full [chk::full $name]
    set short [chk::short $full]
    set cdl [file join $gp_root cells $fam $full.cdl]
    if {![file isfile $cdl]} { error "unknown cell '$name': no CDL cells/$fam/$full.cdl" }
    set subs [gp::spice_subckts $cdl]
    set key [lsearch -inline -nocase [dict keys $subs] $full]
    if {$key eq ""} { error "no .subckt $full in $cdl" }
    set pins [dict get $subs $key]
    if {[info exists ::env(ANVIL_GDS)] && $::env(ANVIL_GDS) ne ""} {
        set gds [file normalize $::env(ANVIL_GDS)]
        set tag [file rootname [file tail $gds]]
    } else {
        set gds [file join $gp_root build gds $full.gds]
        set tag release
    }
    if {![file isfile $gds]} { error "no GDS file $gds for $full" }
    if {![regexp {^[A-Za-z0-9_.-]+$} $tag]} { error "GDS file name '$tag' is not usable as a folder name" }
    set work [file join $gp_root build gdsports $short $tag]
    file delete -force $work
    file mkdir [file join $work written] [file join $work merged]
    set merged [file join $work merged $full.gds]
    gp::klayout_copy $gds $merged $work
    set ok 1
    set report {}
    foreach {read file} [list written $gds merged $merged] {
        set ports [gp::extract_ports $full $file [file join $work $read]]
        lassign [gp::compare $ports $pins] rok why
        set same [expr {$ports eq $pins ? "CDL order" : "order differs from CDL"}]
        set line "GDSPORTS $short $read: [llength $ports] ports ([join $ports { }]; $same)"
        if {!$rok} { append line " -- $why" }
        puts $line
        lappend report $line
        if {!$rok} { set ok 0; lappend bad "$read: $why" }
        dict set counts $read [llength $ports]
    }
    set src [expr {$tag eq "release" ? "build/gds" : $gds}]
    if {$ok} {
        set v "GDSPORTS $short PASS: [llength $pins] ports as the CDL ([join $pins { }]) from $src, read as written and after a KLayout rewrite"
    } else {
        set v "GDSPORTS $short FAIL: CDL has [llength $pins] pins; written [dict get $counts written] ports, merged [dict get $counts merged] ports; [join $bad {; }]"
    }
    lappend report $v
    chk::writefile [file join $work result.txt] "[join $report \n]\n"
    puts $v
    return $ok
}

if {[catch {gp::main} ok]} {
    set who [expr {[info exists ::env(ANVIL_CELL)] && [string trim $::env(ANVIL_CELL)] ne "" ? [string trim $::env(ANVIL_CELL)] : "?"}]
    puts "GDSPORTS $who FAIL: error: $ok"
    exit 1
}
if {!$ok} { exit 1 }
quit -noprompt
