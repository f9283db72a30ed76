# devices.tcl -- transistors from the sky130A gencell generators, gate poly
# and poly contacts.

namespace eval anvil {
    variable fetcells
    array set fetcells {}
}

proc anvil::paint_rect {type x0 y0 x1 y1} {
    # paint a rectangle given in du
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    paint $type
}

proc anvil::gen_name {type} {
    switch -- $type {
        nfet     { return sky130::sky130_fd_pr__nfet_01v8 }
        nfet_lvt { return sky130::sky130_fd_pr__nfet_01v8_lvt }
        pfet     { return sky130::sky130_fd_pr__pfet_01v8 }
        pfet_lvt { return sky130::sky130_fd_pr__pfet_01v8_lvt }
        default  { error "anvil: no device generator for '$type'" }
    }
}

proc anvil::fet_cell {type w l row} {
    # the generator's cell for one finger, without guard ring, gate contacts or
    # vias; the diffusion contacts keep clear of the li rails (diffcov)
    variable fetcells
    set cov [format %.6f [anvil::diffcov $row $w]]
    set key "$type $w $l $cov"
    if {[info exists fetcells($key)]} { return $fetcells($key) }
    set name [magic::gencell_makecell [anvil::gen_name $type] \
        w $w l $l m 1 nf 1 diffcov $cov guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0]
    # check the generator drew the contact li where the router expects it
    set here [cellname list self]
    load $name
    box values -2000i -2000i 2000i 2000i
    select area locali
    set bb [select bbox]
    select clear
    load $here
    lassign [anvil::_diff_y $row $w] y0 y1
    set yc [expr {($y0 + $y1) / 2}]
    lassign [anvil::_contact_li_y $row $w] ly0 ly1
    if {[lindex $bb 1] + $yc != $ly0 || [lindex $bb 3] + $yc != $ly1} {
        error "anvil: generator cell $name ($type W=$w) has contact li at y [lindex $bb 1]..[lindex $bb 3] du, expected [expr {$ly0 - $yc}]..[expr {$ly1 - $yc}]"
    }
    set fetcells($key) $name
    return $name
}

proc anvil::place_fet {dev row x} {
    # an instance of the generator cell with its gate centred on x (du),
    # its diffusion on the row's edge; returns the instance name
    set type [dict get $dev type]
    set w [dict get $dev w]
    set cell [anvil::fet_cell $type $w [dict get $dev l] $row]
    lassign [anvil::_diff_y $row $w] y0 y1
    set yc [expr {($y0 + $y1) / 2}]
    box values ${x}i ${yc}i ${x}i ${yc}i
    getcell $cell child 0 0 parent ${x}i ${yc}i
    set inst [dict get $dev name]
    identify $inst
    return $inst
}

proc anvil::gate_poly {col x pady} {
    # poly of one column from the nFET gate to the pFET gate and through the
    # poly contact the router placed at pady
    set n [dict get $col n]
    set p [dict get $col p]
    set ge [anvil::r gate_extension]
    lassign [anvil::pad_size] phx phy
    set ybot [expr {$pady - $phy}]
    set ytop [expr {$pady + $phy}]
    # each half runs from the pad to its own gate at its own length, so a
    # column of unequal lengths (pfet_01v8_lvt at L 0.35 over a 0.15 nFET)
    # leaves no notch between the pad and the wider gate
    if {$n ne {}} {
        lassign [anvil::_diff_y n [dict get $n w]] y0 y1
        set hl [anvil::_hl $n]
        anvil::paint_rect poly [expr {$x - $hl}] [expr {min($ybot, $y1 + $ge)}] [expr {$x + $hl}] [expr {max($pady, $y1 + $ge)}]
    }
    if {$p ne {}} {
        lassign [anvil::_diff_y p [dict get $p w]] y0 y1
        set hl [anvil::_hl $p]
        anvil::paint_rect poly [expr {$x - $hl}] [expr {min($pady, $y0 - $ge)}] [expr {$x + $hl}] [expr {max($ytop, $y0 - $ge)}]
    }
    if {$n eq {} || $p eq {}} {
        # a lone device: the pad's far half too
        set d [expr {$n ne {} ? $n : $p}]
        set hl [anvil::_hl $d]
        anvil::paint_rect poly [expr {$x - $hl}] $ybot [expr {$x + $hl}] $ytop
    }
}

proc anvil::contact_li {dev row side x} {
    # the li rect (du) the generator drew over one source/drain contact of a
    # device whose gate is at x; side is left or right
    set hl [anvil::_hl $dev]
    set cx [expr {$side eq "left" ? $x - $hl - [anvil::r gate_to_diffcont] : $x + $hl + [anvil::r gate_to_diffcont]}]
    lassign [anvil::_contact_li_y $row [dict get $dev w]] y0 y1
    set c [expr {[anvil::r contact_size] / 2}]
    return [list [expr {$cx - $c}] $y0 [expr {$cx + $c}] $y1]
}

proc anvil::diff_rect {dev row x} {
    set hl [anvil::_hl $dev]
    set e [expr {$hl + [anvil::r diff_extension]}]
    lassign [anvil::_diff_y $row [dict get $dev w]] y0 y1
    return [list [expr {$x - $e}] $y0 [expr {$x + $e}] $y1]
}

proc anvil::slot_contacts {} {
    # every source/drain contact column of the placed cell:
    # {row net {li rects of the devices} merged-li-rect diffusion-y-range}.
    # Two devices that share a contact but were pulled apart get one
    # contact spanning both (the y range both diffusions cover is given).
    variable P
    set out {}
    set cols $P(cols)
    set xs $P(xs)
    set n [llength $cols]
    foreach row {n p} {
        set prev {}
        for {set k 0} {$k <= $n} {incr k} {
            set d {}
            if {$k < $n} { set d [dict get [lindex $cols $k] $row] }
            set left {}
            if {$prev ne {}} { set left [list [dict get $prev right] [anvil::contact_li $prev $row right [lindex $xs [expr {$k - 1}]]]] }
            set right {}
            if {$d ne {}} { set right [list [dict get $d left] [anvil::contact_li $d $row left [lindex $xs $k]]] }
            if {$left ne {} && $right ne {} && [lindex $left 0] eq [lindex $right 0]} {
                lassign [lindex $left 1] ax0 ay0 ax1 ay1
                lassign [lindex $right 1] bx0 by0 bx1 by1
                lassign [anvil::_diff_y $row [dict get $prev w]] p0 p1
                lassign [anvil::_diff_y $row [dict get $d w]] q0 q1
                set dy [list [expr {max($p0, $q0)}] [expr {min($p1, $q1)}]]
                if {$ax0 == $bx0 && $ay0 == $by0 && $ay1 == $by1} {
                    set m [lindex $left 1]
                } else {
                    # one contact inside both diffusions and the narrower
                    # device's contact window
                    set wn [expr {min([dict get $prev w], [dict get $d w])}]
                    lassign [anvil::_diff_y $row [dict get $prev w]] p0 p1
                    lassign [anvil::_diff_y $row [dict get $d w]] q0 q1
                    lassign [anvil::_contact_window $row $wn] lo hi
                    set ms [anvil::r metal_surround]
                    set ds [anvil::r diff_surround]
                    set c0 [expr {max(max($p0, $q0) + $ds, $lo + $ms)}]
                    set c1 [expr {min(min($p1, $q1) - $ds, $hi - $ms)}]
                    if {$c1 - $c0 < [anvil::r contact_size]} {
                        error "anvil: no room for a shared contact between [dict get $prev name] and [dict get $d name]"
                    }
                    set m [list [expr {min($ax0, $bx0)}] [expr {$c0 - $ms}] [expr {max($ax1, $bx1)}] [expr {$c1 + $ms}]]
                }
                lappend out [list $row [lindex $left 0] [list [lindex $left 1] [lindex $right 1]] $m $dy]
            } else {
                foreach e [list $left $right] {
                    if {$e ne {}} { lappend out [list $row [lindex $e 0] [list [lindex $e 1]] [lindex $e 1] {}] }
                }
            }
            set prev $d
        }
    }
    return $out
}

proc anvil::merge_contacts {} {
    # (on the flattened cell) two devices sharing a contact column but pulled
    # apart, or of different widths: replace their
    # two contacts by one rectangular contact spanning both, inside both
    # diffusions, with its li
    foreach sl [anvil::slot_contacts] {
        lassign $sl row net rects m dy
        if {[llength $rects] < 2} continue
        lassign [lindex $rects 0] ax0 ay0 ax1 ay1
        lassign [lindex $rects 1] bx0 by0 bx1 by1
        if {$ax0 == $bx0 && $ay0 == $by0 && $ay1 == $by1} continue
        lassign $m x0 y0 x1 y1
        set ms [anvil::r metal_surround]
        set ds [anvil::r diff_surround]
        set ctype [expr {$row eq "n" ? "ndc" : "pdc"}]
        set dtype [expr {$row eq "n" ? "ndiff" : "pdiff"}]
        # the generator's contacts become plain diffusion again
        foreach r [list [lindex $rects 0] [lindex $rects 1]] {
            lassign $r rx0 ry0 rx1 ry1
            box values [expr {$rx0 - 2}]i [expr {$ry0 + $ms - 2}]i [expr {$rx1 + 2}]i [expr {$ry1 - $ms + 2}]i
            erase $ctype
            paint $dtype
        }
        # diffusion between the two devices over the height both share, so
        # that no notch is left beside the contact
        anvil::paint_rect $dtype $x0 [lindex $dy 0] $x1 [lindex $dy 1]
        foreach r [list [lindex $rects 0] [lindex $rects 1] $m] { anvil::paint_rect locali {*}$r }
        anvil::paint_rect $ctype $x0 [expr {$y0 + $ms}] $x1 [expr {$y1 - $ms}]
    }
}
