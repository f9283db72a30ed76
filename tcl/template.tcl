# template.tcl -- the 2.72 um hd row: rails, wells, implants, cell boundary,
# standard-cell FET types (for areaid.standardc) and ports.

proc anvil::rail_rects {W} {
    # {layer net rect} of both supply rails (du), kit hd style: met1 0.48
    # centred on the row edge, li1 0.17 under it
    set H [anvil::r row]
    set hm [expr {[anvil::r rail_w] / 2}]
    set hl [expr {[anvil::r li_rail_h] / 2}]
    return [list \
        [list m1 VGND [list 0 [expr {-$hm}] $W $hm]] \
        [list m1 VPWR [list 0 [expr {$H - $hm}] $W [expr {$H + $hm}]]] \
        [list li VGND [list 0 [expr {-$hl}] $W $hl]] \
        [list li VPWR [list 0 [expr {$H - $hl}] $W [expr {$H + $hl}]]]]
}

proc anvil::rails {W} {
    # draw both rails with mcons on every li track, as the kit's rails are
    foreach r [anvil::rail_rects $W] {
        lassign $r layer net rect
        anvil::paint_rect [expr {$layer eq "m1" ? "metal1" : "locali"}] {*}$rect
    }
    set c [expr {[anvil::r mcon] / 2}]
    for {set x [anvil::r track_x0]} {$x < $W} {incr x [anvil::r track_dx]} {
        foreach y [list 0 [anvil::r row]] {
            anvil::paint_rect viali [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        }
    }
}

proc anvil::supply_strap {net rect} {
    # li from a supply contact's li straight to its rail; returns the strap
    lassign $rect x0 y0 x1 y1
    set hl [expr {[anvil::r li_rail_h] / 2}]
    if {$net eq "VGND"} {
        set r [list $x0 0 $x1 $y1]
    } else {
        set r [list $x0 $y0 $x1 [anvil::r row]]
    }
    anvil::paint_rect locali {*}$r
    return $r
}

proc anvil::wells {W} {
    # nwell over the pFET half, flush with kit cells, and nowhere else (the
    # generator wraps each pFET in nwell past its gate extension, which
    # would reach below the kit's nwell edge)
    set e [anvil::r nwell_ext]
    set y0 [anvil::r nwell_y0]
    box values [expr {-$e - 200}]i [expr {-$e - 200}]i [expr {$W + $e + 200}]i ${y0}i
    erase nwell
    set y1 [anvil::r nwell_y1]
    box values [expr {-$e - 200}]i ${y1}i [expr {$W + $e + 200}]i [expr {$y1 + 400}]i
    erase nwell
    anvil::paint_rect nwell [expr {-$e}] $y0 [expr {$W + $e}] $y1
}

proc anvil::implants {W} {
    # nsdm and psdm across the full width as kit cells draw them, and the
    # HVTP strip (mask hints,
    # written to GDS in this session; Magic 8.3.629 saves them without values)
    variable maskhints
    set maskhints(MASKHINTS_NSDM) "0 [anvil::r nsdm_y0] $W [anvil::r nsdm_y1]"
    set maskhints(MASKHINTS_PSDM) "0 [anvil::r psdm_y0] $W [anvil::r psdm_y1]"
    # the HVTP strip centred on the top edge, reaching down at both ends
    # (rules.tcl: hvtp_y0)
    set e [anvil::r hvtp_end_w]
    set y0 [anvil::r hvtp_end_y0]; set y1 [anvil::r hvtp_y1]
    set maskhints(MASKHINTS_HVTP) [list 0 [anvil::r hvtp_y0] $W $y1 0 $y0 $e $y1 [expr {$W - $e}] $y0 $W $y1]
    foreach k [array names maskhints] { property $k $maskhints($k) }
}

proc anvil::npc_hints {licons {keepout {}}} {
    # nitride poly cut over the poly contacts, closed the way the kit draws
    # it: Magic grows each licon by npc_encl and bridges neighbours, but can
    # leave a notch narrower than npc spacing between staggered contacts;
    # every pair of npc boxes closer than npc_s becomes their bounding box
    # (kept clear of the diffusion contacts in keepout), until none is left
    set e [anvil::r npc_encl]
    set s [anvil::r npc_s]
    set rects [lmap r $licons {lassign $r x0 y0 x1 y1; list [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]}]
    set changed 1
    while {$changed} {
        set changed 0
        set n [llength $rects]
        for {set a 0} {$a < $n && !$changed} {incr a} {
            lassign [lindex $rects $a] ax0 ay0 ax1 ay1
            for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
                lassign [lindex $rects $b] bx0 by0 bx1 by1
                set gx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
                set gy [expr {max($by0 - $ay1, $ay0 - $by1)}]
                if {$gx >= $s || $gy >= $s} continue
                # overlapping in both axes: nothing to close
                if {$gx < 0 && $gy < 0 && [anvil::_rect_in [lindex $rects $a] [lindex $rects $b]]} continue
                set bb [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
                # npc keeps npc_to_diffc from diffusion contacts: clip the
                # box above or below one, and give up if the pads need it
                lassign $bb cx0 cy0 cx1 cy1
                foreach k $keepout {
                    lassign $k kx0 ky0 kx1 ky1
                    if {$kx0 >= $cx1 || $kx1 <= $cx0 || $ky0 >= $cy1 || $ky1 <= $cy0} continue
                    if {($ky0 + $ky1) > ($cy0 + $cy1)} { set cy1 [expr {min($cy1, $ky0)}] } else { set cy0 [expr {max($cy0, $ky1)}] }
                }
                if {$cy0 > min($ay0, $by0) || $cy1 < max($ay1, $by1)} {
                    # the bounding box would cover a diffusion contact: bridge
                    # only the gap over the height (width) both boxes share,
                    # when that is at least npc's width and clear of every
                    # keepout; two boxes corner to corner get a box over
                    # both corners
                    set br {}
                    if {$gx >= 0 && $gy < 0} {
                        set br [list [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}] [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}]]
                        set along [expr {$gx}]; set across [expr {min($ay1, $by1) - max($ay0, $by0)}]
                    } elseif {$gy >= 0 && $gx < 0} {
                        set br [list [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}] [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}]]
                        set along [expr {$gy}]; set across [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                    } elseif {$gx >= 0 && $gy >= 0} {
                        set br [anvil::_corner_bridge [lindex $rects $a] [lindex $rects $b] $s]
                        set along [expr {max($gx, $gy)}]; set across $s
                    }
                    if {$br eq {} || [lsearch -exact $rects $br] >= 0} continue
                    lassign $br rx0 ry0 rx1 ry1
                    if {$along <= 0 || $across < $s} continue
                    set clear 1
                    foreach k $keepout {
                        lassign $k kx0 ky0 kx1 ky1
                        if {!($kx0 >= $rx1 || $kx1 <= $rx0 || $ky0 >= $ry1 || $ky1 <= $ry0)} { set clear 0 }
                    }
                    if {!$clear} continue
                    lappend rects $br
                    set changed 1
                    break
                }
                set bb [list $cx0 $cy0 $cx1 $cy1]
                if {$bb eq [lindex $rects $a] || $bb eq [lindex $rects $b]} continue
                set rects [lreplace $rects $b $b]
                set rects [lreplace $rects $a $a $bb]
                set changed 1
                break
            }
        }
    }
    variable maskhints
    set v {}
    foreach r $rects { lappend v {*}$r }
    set maskhints(MASKHINTS_NPC) [join $v]
    property MASKHINTS_NPC $maskhints(MASKHINTS_NPC)
}

proc anvil::_corner_bridge {a b s} {
    # a box over the facing corners of two boxes that lie corner to corner,
    # reaching s into each, so that it joins each of them over npc's width
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set h $s
    if {$bx0 >= $ax1} { set x0 [expr {$ax1 - $h}]; set x1 [expr {$bx0 + $h}] } else { set x0 [expr {$bx1 - $h}]; set x1 [expr {$ax0 + $h}] }
    if {$by0 >= $ay1} { set y0 [expr {$ay1 - $h}]; set y1 [expr {$by0 + $h}] } else { set y0 [expr {$by1 - $h}]; set y1 [expr {$ay0 + $h}] }
    return [list $x0 $y0 $x1 $y1]
}

proc anvil::_rect_in {a b} {
    # is either rect inside the other?
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {($ax0 >= $bx0 && $ay0 >= $by0 && $ax1 <= $bx1 && $ay1 <= $by1) ||
                  ($bx0 >= $ax0 && $by0 >= $ay0 && $bx1 <= $ax1 && $by1 <= $ay1)}]
}

proc anvil::boundary {W} {
    property FIXED_BBOX "0 0 $W [anvil::r row]"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"
}

proc anvil::stdcell_fets {gates} {
    # repaint the generator's nfet/pfet gate areas as the standard-cell types
    # scnfet/scpfet, from which GDS output derives areaid.standardc (81/4)
    tech unlock scnfet
    tech unlock scpfet
    foreach g $gates {
        lassign $g type rect
        switch -- $type {
            nfet { anvil::paint_rect scnfet {*}$rect }
            pfet { anvil::paint_rect scpfet {*}$rect }
        }
    }
    tech revert
}

proc anvil::make_port {name rect layer idx class use {dir ""}} {
    # a labelled port; idx is the position in the subckt pin list.  Class and
    # use name the port: addressed through the box they would land on the
    # first label under it (VPB's sits inside the VPWR rail)
    box values {*}[lmap v $rect {string cat $v i}]
    label $name c $layer
    port make $idx
    port $name class $class
    port $name use $use
    if {$dir ne ""} { port $name $dir }
}

proc anvil::body_ports {W idx_vnb idx_vpb} {
    # VNB on a pwell patch and VPB on the nwell, at the first rail mcon
    set x [anvil::r track_x0]
    set c [expr {[anvil::r mcon] / 2}]
    set H [anvil::r row]
    set r [list [expr {$x - $c}] [expr {-$c}] [expr {$x + $c}] $c]
    anvil::paint_rect pwell {*}$r
    anvil::make_port VNB $r pwell $idx_vnb bidirectional ground
    set r [list [expr {$x - $c}] [expr {$H - $c}] [expr {$x + $c}] [expr {$H + $c}]]
    anvil::make_port VPB $r nwell $idx_vpb bidirectional power
}
