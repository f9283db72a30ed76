# views.tcl -- LEF and extracted netlists of a built cell.
#
#   anvil::views CELL   writes, from build/mag/<cell>.mag,
#     build/lef/<cell>.lef         abstract (pins on li1/met1, OBS)
#     build/lvs/<cell>.spice       device netlist for LVS (no parasitics)
#     build/pex/<cell>.spice       netlist with parasitic C (node and
#                                  coupling) for simulation
# Every file is written under a temporary name and renamed when complete.

proc anvil::full_name {cell} {
    # accept fa_1 or anvil_sc_hd__fa_1
    variable lib
    if {[string match ${lib}__* $cell]} { return $cell }
    return ${lib}__$cell
}

proc anvil::views {cell} {
    set cell [anvil::full_name $cell]
    set mag [file join $::anvil::root build mag $cell.mag]
    if {![file exists $mag]} {
        error "anvil: views: no layout for $cell ($mag); run anvil::build first"
    }
    anvil::parse_cell $cell
    set here [pwd]
    set work [anvil::build_dir ext/$cell]
    cd $work
    if {[catch {anvil::_views $cell $mag} err opts]} {
        cd $here
        return -options $opts $err
    }
    cd $here
    return [list [file join $::anvil::root build lef $cell.lef] \
                 [file join $::anvil::root build lvs $cell.spice] \
                 [file join $::anvil::root build pex $cell.spice]]
}

proc anvil::_views {cell mag} {
    foreach c [list $cell] {
        if {[lsearch -exact [cellname list allcells] $c] >= 0} { cellname delete $c }
    }
    load [file rootname $mag]
    select top cell
    # LEF
    set lefdir [anvil::build_dir lef]
    set tmp [file join $lefdir .$cell.tmp.lef]
    lef write $tmp
    anvil::lef_add_cuts $tmp [anvil::merge_tiles [anvil::mag_rects $mag viali]]
    file rename -force $tmp [file join $lefdir $cell.lef]
    # parasitics: node and coupling capacitance from a clean extraction.
    # Magic's extresist (R) was measured here to double count capacitance:
    # with it, pin A of maj3_2 summed 2.41 fF of C against 1.31 fF without
    # (input capacitance 4.74 fF simulated against 3.63 fF, the kit's
    # comparable gate has 3.25 fF), so the netlist carries C only.
    foreach f [glob -nocomplain *.ext *.res.ext *.nodes *.sim] { file delete $f }
    extract path .
    extract all
    ext2spice default
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    set pexdir [anvil::build_dir pex]
    set tmp [file join $pexdir .$cell.tmp.spice]
    ext2spice -o $tmp
    file rename -force $tmp [file join $pexdir $cell.spice]
    # LVS netlist: devices only
    foreach f [glob -nocomplain *.ext *.res.ext *.nodes *.sim] { file delete $f }
    extract no all
    extract do local
    extract all
    ext2spice default
    ext2spice extresist off
    ext2spice lvs
    set lvsdir [anvil::build_dir lvs]
    set tmp [file join $lvsdir .$cell.tmp.spice]
    ext2spice -o $tmp
    file rename -force $tmp [file join $lvsdir $cell.spice]
}

proc anvil::mag_rects {mag type} {
    # every rect of one paint type in a flat .mag file, in du
    set fh [open $mag]; set text [read $fh]; close $fh
    set out {}
    set on 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> t]} { set on [expr {$t eq $type}]; continue }
        if {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend out [list $x0 $y0 $x1 $y1]
        }
    }
    return $out
}

proc anvil::merge_tiles {rects} {
    # Magic stores a contact as tiles of its plane, split wherever a
    # neighbouring tile's edge runs: join the tiles that touch into one
    # rectangle per contact (an error when a group is not a rectangle)
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    proc _root {i} { upvar up up; while {$up($i) != $i} { set i $up($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] a0 b0 a1 b1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] c0 d0 c1 d1
            if {$a0 <= $c1 && $c0 <= $a1 && $b0 <= $d1 && $d0 <= $b1 &&
                (min($a1, $c1) > max($a0, $c0) || min($b1, $d1) > max($b0, $d0))} {
                set up([_root $i]) [_root $j]
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [_root $i] [lindex $rects $i] }
    set out {}
    dict for {- g} $groups {
        lassign [lindex $g 0] x0 y0 x1 y1
        set area 0
        foreach r $g {
            lassign $r a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
            incr area [expr {($c - $a) * ($d - $b)}]
        }
        if {$area != ($x1 - $x0) * ($y1 - $y0)} {
            error "anvil: contact tiles at [lmap v [list $x0 $y0 $x1 $y1] {anvil::um $v}] do not form a rectangle"
        }
        lappend out [list $x0 $y0 $x1 $y1]
    }
    return $out
}

proc anvil::lef_add_cuts {lef cuts} {
    # Magic's LEF writer leaves the li1-met1 contacts out, so a block router
    # cannot see them and may drop its own via next to one (mcon.2).  Each
    # mcon cut (du) goes into the port of the pin whose li1 or met1 it sits
    # on, or into OBS; nets never overlap, so the first overlap decides.
    set fh [open $lef]; set lines [split [read $fh] \n]; close $fh
    # pass 1: the li1/met1 rects of each pin (um)
    set pin {}
    set layer {}
    array set geo {}
    foreach line $lines {
        set w [string map {; { }} $line]
        if {[regexp {^\s*PIN\s+(\S+)} $line -> p]} { set pin $p; continue }
        if {$pin ne {} && [string trim $line] eq "END $pin"} { set pin {}; continue }
        if {[regexp {^\s*OBS\s*$} $line]} { set pin {}; continue }
        if {[regexp {^\s*LAYER\s+(\S+)} $w -> layer]} continue
        if {$pin ne {} && $layer in {li1 met1} && [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $w -> a b c d]} {
            lappend geo($pin) [lmap v [list $a $b $c $d] {anvil::du $v}]
        }
    }
    set where {}
    foreach cut $cuts {
        lassign $cut x0 y0 x1 y1
        set owner {}
        foreach p [array names geo] {
            foreach r $geo($p) {
                lassign $r a b c d
                if {$a < $x1 && $c > $x0 && $b < $y1 && $d > $y0} { lappend owner $p; break }
            }
        }
        if {[llength $owner] > 1} { error "anvil: LEF: mcon at [lmap v $cut {anvil::um $v}] touches pins [join $owner {, }]" }
        dict lappend where [expr {[llength $owner] ? [lindex $owner 0] : "OBS"}] $cut
    }
    # pass 2: the cuts before the END of each pin's PORT and of OBS (an OBS
    # is opened before the END of the macro when Magic wrote none)
    set out {}
    set sect {}
    set inport 0
    foreach line $lines {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> p]} { set sect $p }
        if {[regexp {^\s*PORT\s*$} $line]} { set inport 1 }
        if {[regexp {^\s*OBS\s*$} $line]} { set sect OBS; set inport 1 }
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} { set sect {} }
        if {[info exists macro] && [string trim $line] eq "END $macro" && [dict exists $where OBS]} {
            # the macro's END with OBS cuts left: they need an OBS of their own
            lappend out "  OBS" {*}[anvil::_lef_cut_lines "      " [dict get $where OBS]] "  END"
            dict unset where OBS
        }
        if {$inport && [regexp {^\s*END\s*$} $line]} {
            if {[dict exists $where $sect]} {
                lappend out {*}[anvil::_lef_cut_lines "      " [dict get $where $sect]]
                dict unset where $sect
            }
            set inport 0
        }
        lappend out $line
    }
    if {[dict size $where]} { error "anvil: LEF: no place for the mcon cuts of [join [dict keys $where] {, }] in $lef" }
    set fh [open $lef w]; puts -nonewline $fh [join $out \n]; close $fh
}

proc anvil::_lef_cut_lines {ind cuts} {
    set out [list "${ind}LAYER mcon ;"]
    # bottom to top, left to right
    foreach c [lsort -integer -index 1 [lsort -integer -index 0 $cuts]] {
        lappend out "${ind}  RECT [join [lmap v $c {anvil::um $v}] { }] ;"
    }
    return $out
}
