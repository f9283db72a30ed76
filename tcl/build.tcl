# build.tcl -- families, cell names and anvil::build.

namespace eval anvil {
    variable families
    array set families {}
    variable lib anvil_sc_hd
}

# --- families and names -----------------------------------------------------

proc anvil::family {name args} {
    # registered by each cells/<family>/<family>.tcl
    variable families
    set o [anvil::_opts "family $name" {drives {1} vts {svt} nodes {} ccp {} circuit {} kit {} \
        doc {} plain {} spread 0} $args]
    if {[dict get $o circuit] eq {}} { error "anvil: family $name gives no -circuit procedure" }
    set families($name) $o
}

proc anvil::family_file {family} {
    return [file join $::anvil::root cells $family $family.tcl]
}

proc anvil::known_families {} {
    set out {}
    foreach d [lsort [glob -nocomplain -type d [file join $::anvil::root cells *]]] {
        set f [file tail $d]
        if {[file exists [anvil::family_file $f]]} { lappend out $f }
    }
    return $out
}

proc anvil::load_family {family} {
    variable families
    if {[info exists families($family)]} { return $families($family) }
    if {![regexp {^[a-z][a-z0-9]*$} $family] || ![file exists [anvil::family_file $family]]} {
        error "anvil: unknown cell family '$family' (known: [join [anvil::known_families] {, }])"
    }
    uplevel #0 [list source [anvil::family_file $family]]
    if {![info exists families($family)]} {
        error "anvil: [anvil::family_file $family] does not register family '$family'"
    }
    return $families($family)
}

proc anvil::cell_name {family drive vt} {
    variable lib
    set v [expr {$vt eq "lvt" ? "lvt" : ""}]
    return ${lib}__${family}${v}_$drive
}

proc anvil::parse_cell {name} {
    # full or short cell name -> {family drive vt}; short names like fa_1
    variable lib
    set short $name
    regsub "^${lib}__" $short {} short
    if {![regexp {^([a-z][a-z0-9]*?)(lvt)?_([0-9]+)$} $short -> fam lvt drive]} {
        error "anvil: '$name' is not an anvil cell name (expected ${lib}__<family>_<drive> or <family>_<drive>, e.g. fa_1)"
    }
    set vt [expr {$lvt eq "" ? "svt" : "lvt"}]
    return [list $fam $drive $vt]
}

proc anvil::short_name {cell} {
    variable lib
    regsub "^${lib}__" $cell {} s
    return $s
}

proc anvil::family_nodes {family drive vt} {
    # internal nodes the family's circuit names (for -ccp and the Qcrit flow)
    set f [anvil::load_family $family]
    anvil::circuit_reset probe
    [dict get $f circuit] $drive $vt [dict get $f ccp]
    return $::anvil::C(nodes)
}

# --- build -----------------------------------------------------------------

proc anvil::build_dir {what} {
    set d [file join $::anvil::root build $what]
    file mkdir $d
    return $d
}

proc anvil::build {family args} {
    # anvil::build FAMILY -drive N ?-vt svt|lvt? ?-ccp {node ...}?
    # builds the cell, saves build/mag/<cell>.mag and build/gds/<cell>.gds,
    # returns the cell name
    if {[regexp {_[0-9]+$} $family]} {
        # a cell name given instead of a family: fa_1, anvil_sc_hd__maj3_2
        lassign [anvil::parse_cell $family] fam drive vt
        return [anvil::build $fam -drive $drive -vt $vt {*}$args]
    }
    set f [anvil::load_family $family]
    set o [anvil::_opts "anvil::build $family" [list drive 1 vt svt ccp [dict get $f ccp]] $args]
    set drive [dict get $o drive]
    set vt [dict get $o vt]
    set ccp [dict get $o ccp]
    if {$drive ni [dict get $f drives]} {
        error "anvil: family $family has no drive '$drive' (drives: [join [dict get $f drives] {, }])"
    }
    if {$vt ni [dict get $f vts]} {
        error "anvil: family $family has no threshold option '$vt' (options: [join [dict get $f vts] {, }])"
    }
    set cell [anvil::cell_name $family $drive $vt]
    if {$ccp ne [dict get $f ccp]} {
        # a non-default hardening set is a distinct cell
        set known [anvil::family_nodes [dict get $f plain] $drive $vt]
        foreach n $ccp {
            if {$n ni $known} {
                error "anvil: $cell: -ccp node '$n' is not a node of the cell (nodes: [join $known {, }])"
            }
        }
        set cell ${cell}_[join [lsort $ccp] _]
    }
    anvil::circuit_reset $cell
    [dict get $f circuit] $drive $vt $ccp
    anvil::circuit_check
    # the family's pitch hint first; when the router cannot finish, the
    # columns are spread a little more, spread_tries times at most
    set spread [anvil::du [dict get $f spread]]
    set tries {}
    set last [expr {int([anvil::rule spread_tries]) - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        anvil::place [expr {$spread + $k * [anvil::r spread_step]}]
        if {![catch {anvil::assemble $cell} err opts]} {
            puts "anvil: $cell: $::anvil::P(sites) sites, column spread [anvil::um $::anvil::P(spread)] um (placement [expr {$k + 1}] of [expr {$last + 1}])"
            break
        }
        if {![string match "*routing did not converge*" $err] || $k == $last} { return -options $opts $err }
        lappend tries $err
    }
    # the GDS (the library's layout view) carries text for the pins only: in
    # a routed block every text of a cell becomes a port of it when the block
    # is extracted hierarchically; the .mag then gets the internal node
    # names too, for the cell's own netlists and the Qcrit flow
    set gds [anvil::write_gds $cell]
    anvil::node_labels
    set mag [anvil::save_mag $cell]
    return $cell
}

proc anvil::write_gds {cell} {
    set dir [anvil::build_dir gds]
    set final [file join $dir $cell.gds]
    set tmp [file join $dir .$cell.tmp.gds]
    load $cell
    gds write $tmp
    file rename -force $tmp $final
    return $final
}

proc anvil::save_mag {cell} {
    set dir [anvil::build_dir mag]
    set final [file join $dir $cell.mag]
    set tmp [file join $dir .$cell.tmp]
    load $cell
    save $tmp
    # Magic 8.3.629 writes MASKHINTS without values: put them back
    set fh [open $tmp.mag]; set text [read $fh]; close $fh
    foreach k [array names ::anvil::maskhints] {
        set v $::anvil::maskhints($k)
        regsub "string $k\[^\n\]*\n" $text "string $k $v\n" text
    }
    set fh [open $tmp.mag w]; puts -nonewline $fh $text; close $fh
    file rename -force $tmp.mag $final
    return $final
}

# --- assembly: devices, poly, routing, template -------------------------------

proc anvil::assemble {cell} {
    # devices from the generator, routing, then the row template, flattened
    # into the cell; errors from the router propagate
    variable P
    variable C
    set W $P(width)
    set hier ${cell}__hier
    foreach c [list $cell $hier] {
        if {[lsearch -exact [cellname list allcells] $c] >= 0} { cellname delete $c }
    }
    load $hier -silent
    box values 0 0 0 0
    set cols $P(cols)
    set xs $P(xs)
    set n [llength $cols]
    set gates {}
    for {set k 0} {$k < $n} {incr k} {
        set col [lindex $cols $k]
        set x [lindex $xs $k]
        foreach row {n p} {
            set d [dict get $col $row]
            if {$d eq {}} continue
            anvil::place_fet $d $row $x
            set hl [anvil::_hl $d]
            lassign [anvil::_diff_y $row [dict get $d w]] y0 y1
            lappend gates [list [dict get $d type] [list [expr {$x - $hl}] $y0 [expr {$x + $hl}] $y1]]
        }
    }
    box values 0 0 0 0
    anvil::route_cell $W
    # gate poly through each column's poly contact
    for {set k 0} {$k < $n} {incr k} {
        set col [lindex $cols $k]
        set x [lindex $xs $k]
        set i [lsearch -exact -integer $::anvil::G(xs) $x]
        set py {}
        set net [dict get $col gate]
        foreach p [concat $::anvil::G(pads,$net) $::anvil::G(ppads,$net)] {
            if {[lindex $p 0] == $i} { set py [lindex $::anvil::G(ys) [lindex $p 1]] }
        }
        if {$py eq {}} { error "anvil: $C(cell): gate [dict get $col name] got no poly contact" }
        anvil::gate_poly $col $x $py
    }
    anvil::rails $W
    select top cell
    flatten $cell
    load $cell
    cellname delete $hier
    anvil::merge_contacts
    anvil::stdcell_fets $gates
    anvil::wells $W
    box values 0 0 0 0
    anvil::paint_rect pwell 0 0 $W [anvil::r pwell_y1]
    anvil::implants $W
    set keep {}
    set g [expr {[anvil::r npc_to_diffc] + 1}]
    set ms [anvil::r metal_surround]
    foreach sl [anvil::slot_contacts] {
        foreach r [concat [lindex $sl 2] [list [lindex $sl 3]]] {
            lassign $r x0 y0 x1 y1
            lappend keep [list [expr {$x0 - $g}] [expr {$y0 + $ms - $g}] [expr {$x1 + $g}] [expr {$y1 - $ms + $g}]]
        }
    }
    anvil::npc_hints [lmap s $::anvil::G(shapes) {expr {[lindex $s 0] eq "pc" ? [lrange $s 2 5] : [continue]}}] $keep
    anvil::boundary $W
    anvil::ports $W
}

proc anvil::route_cell {W} {
    # set up the routing grid from the placement, route, draw the result
    variable P
    variable C
    set cols $P(cols)
    set xs $P(xs)
    set n [llength $cols]
    set xl $xs
    for {set k 0} {$k < $n} {incr k} {
        set col [lindex $cols $k]
        foreach row {n p} {
            set d [dict get $col $row]
            if {$d eq {}} continue
            foreach side {left right} {
                set r [anvil::contact_li $d $row $side [lindex $xs $k]]
                lappend xl [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
            }
        }
    }
    set trackx {}
    for {set x [anvil::r track_x0]} {$x < $W} {incr x [anvil::r track_dx]} { lappend xl $x; lappend trackx $x }
    # half-tracks between them (the block router lands pins there too)
    set halfx {}
    for {set x [anvil::r track_dx]} {$x < $W} {incr x [anvil::r track_dx]} { lappend xl $x; lappend halfx $x }
    set tracky {}
    for {set y [anvil::r track_y0]} {$y < [anvil::r row]} {incr y [anvil::r track_dy]} { lappend tracky $y }
    set yl {}
    set step [expr {[anvil::r track_dy] / 4}]
    for {set y $step} {$y < [anvil::r row]} {incr y $step} { lappend yl $y }
    # grid points flush with the ends of every contact's li, and the last
    # heights an mcon pad may take beside the rails
    foreach sl [anvil::slot_contacts] {
        lassign [lindex $sl 3] x0 y0 x1 y1
        lappend yl [expr {$y0 + $step}] [expr {$y1 - $step}]
    }
    set vlim [expr {[anvil::r rail_w] / 2 + [anvil::r m1_s] + [anvil::half m1via]}]
    lappend yl $vlim [expr {[anvil::r row] - $vlim}]
    # met1 lanes packed as tight as mcon pads allow across the band where
    # poly contacts can take an mcon (each with li pad rows beside it)
    set lanep [expr {[anvil::r mcon] / 2 + [anvil::r m1_encl] + [anvil::r m1_s] + [anvil::r m1_w] / 2}]
    set vlo 1e9; set vhi -1e9
    foreach w $P(win) {
        lassign $w lo hi
        set vlo [expr {min($vlo, $lo - $step)}]; set vhi [expr {max($vhi, $hi + $step)}]
    }
    for {set y $vlo} {$y <= $vhi} {incr y $lanep} { lappend yl $y [expr {$y - $step}] [expr {$y + $step}] }
    # a narrow poly contact window gets its own heights (and the li pad's)
    foreach w $P(win) {
        lassign $w lo hi
        set m [expr {($lo + $hi) / 2}]
        lappend yl $m [expr {$m - $step}] [expr {$m + $step}]
    }
    set yl [lsort -integer -unique $yl]
    set xl [lsort -integer -unique $xl]
    anvil::grid_init $xl $yl $W
    set ::anvil::G(trackx) [lmap x $trackx {lsearch -exact -integer $xl $x}]
    set ::anvil::G(tracky) [lmap y $tracky {lsearch -exact -integer $yl $y}]
    set ::anvil::G(halfx) [lmap x $halfx {lsearch -exact -integer $xl $x}]
    # fixed shapes: rails, supply straps, contact li (terminals)
    foreach r [anvil::rail_rects $W] { anvil::fixed {*}$r }
    foreach sl [anvil::slot_contacts] {
        lassign $sl row net rects merged
        foreach r $rects { anvil::fixed li $net $r }
        if {$net in [anvil::supplies]} {
            anvil::fixed li $net [anvil::supply_strap $net $merged]
        } else {
            anvil::terminal $net $merged
        }
    }
    # gate terminals: runs of neighbouring columns on one net share a contact
    lassign [anvil::pad_size] phx
    set k 0
    while {$k < $n} {
        set g [dict get [lindex $cols $k] gate]
        set gk {}
        set hx $phx
        while {$k < $n && [dict get [lindex $cols $k] gate] eq $g} {
            lappend gk $k
            set hx [expr {max($hx, [anvil::_col_hl [lindex $cols $k]])}]
            incr k
        }
        # one pad (and its bar) as wide as the group's widest gate
        set gx {}
        set lo -1e9; set hi 1e9
        foreach j $gk {
            lappend gx [lindex $xs $j]
            lassign [anvil::_pad_window $j $xs $cols $hx] l h
            set lo [expr {max($lo, $l)}]; set hi [expr {min($hi, $h)}]
        }
        if {$lo > $hi} { error "anvil: $C(cell): gates of $g at [lmap x $gx {anvil::um $x}] um have no common poly contact height" }
        anvil::gate_terminal $g $gx $lo $hi $hx
    }
    foreach p [concat $C(inputs) $C(outputs)] { anvil::pin_net $p }
    anvil::grid_prepare
    if {[catch {anvil::route_all $C(cell)} err] && ![info exists ::env(ANVIL_DEBUG_ROUTE)]} {
        error $err $::errorInfo
    }
    set shapes [anvil::route_shapes]
    set ::anvil::G(shapes) $shapes
    if {![info exists ::env(ANVIL_DEBUG_ROUTE)]} { anvil::route_selfcheck $C(cell) $shapes }
    set types {li locali m1 metal1 poly poly}
    foreach s $shapes {
        lassign $s layer net x0 y0 x1 y1
        if {[dict exists $types $layer]} { anvil::paint_rect [dict get $types $layer] $x0 $y0 $x1 $y1 }
    }
    foreach s $shapes {
        lassign $s layer net x0 y0 x1 y1
        switch -- $layer {
            mcon { anvil::paint_rect viali $x0 $y0 $x1 $y1 }
            pc   { anvil::paint_rect pc $x0 $y0 $x1 $y1 }
        }
    }
}

proc anvil::ports {W} {
    # pins in the kit's order: inputs, VGND VNB VPB VPWR, outputs
    variable C
    variable G
    set idx 1
    foreach p $C(inputs) { anvil::_pin_label $p $idx input; incr idx }
    set rails [anvil::rail_rects $W]
    anvil::make_port VGND [lindex $rails 0 2] metal1 $idx bidirectional ground; incr idx
    set vnb $idx; incr idx
    set vpb $idx; incr idx
    anvil::body_ports $W $vnb $vpb
    anvil::make_port VPWR [lindex $rails 1 2] metal1 $idx bidirectional power; incr idx
    foreach p $C(outputs) { anvil::_pin_label $p $idx output; incr idx }
}

proc anvil::node_labels {} {
    # plain labels on the internal nodes so that extracted netlists carry
    # their names (cob, sb, ...); added after the GDS is written
    variable C
    foreach nd $C(nodes) {
        if {$nd in $C(inputs) || $nd in $C(outputs)} continue
        lassign [anvil::_net_rect $nd] layer r
        box values {*}[lmap v $r {string cat $v i}]
        label $nd c $layer
    }
}

proc anvil::_net_rect {net} {
    # {layer rect} of a small piece of a net to carry its label: the pin's
    # access point when it has one, else a li node of the net
    variable G
    if {[info exists G(access,$net)] && [llength $G(access,$net)]} {
        set n [lindex $G(access,$net) 0]
    } elseif {[llength [set lis [anvil::_li_nodes $net]]]} {
        set n [lindex $lis 0]
    } else {
        error "anvil: net $net has no li shape to label"
    }
    lassign [anvil::_nij $n] l i j
    set h [expr {$l == 0 ? $G(h,li) : $G(h,m1)}]
    set x [lindex $G(xs) $i]; set y [lindex $G(ys) $j]
    return [list [expr {$l == 0 ? "locali" : "metal1"}] [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]]
}

proc anvil::_pin_label {p idx dir} {
    lassign [anvil::_net_rect $p] layer rect
    anvil::make_port $p $rect $layer $idx $dir signal
}
