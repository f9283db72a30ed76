# route.tcl -- the cell router: li1, met1 and the poly contacts of the gates.
#
# The grid is non-uniform: x lines at every contact column, gate column and
# li track, y lines every 0.085 um.  A node is a square of li (0.17) or met1
# (0.14 wire, 0.29 pad at an mcon) centred on a grid point; shapes of
# different nets keep the layer spacing (Euclidean at corners, as Magic and
# the KLayout deck check).  A gate terminal is its whole poly column: the
# router chooses the height of its poly contact (licon, 0.27 x 0.33 poly pad,
# 0.17 x 0.33 li pad), so the pads end up where the wiring leaves room.
#
# Nets are routed by negotiation (PathFinder): nets may overlap while a
# shared or crowded node costs more each pass and more again for every pass
# it stays contested, until every net has a legal place.  Fixed shapes and
# the cell edges are hard limits.

namespace eval anvil {
    variable G
    array set G {}
    # negotiation: growth of the present-congestion cost per pass (and its
    # cap), history cost added per contested pass, the cost factor of a
    # step against a layer's preferred direction, and the pass budget per
    # placement.  240 passes: with 120 cmp42_1, fah_1 and fah_2 needed
    # wider placements (48, 51, 58 sites against 39, 49, 54), cmp42_1's X3
    # kept no landing OpenROAD could reach, and the release build took 45
    # CPU-minutes against 27; every other cell is the same either way.
    variable RT
    array set RT {pgrow 1.5 hinc 40 pmax 100 wrong 3 all 1 iters 240}
    # occupancy counters beside G(own,n) (see _occ_reset), so that _others
    # needs no dict merge: the array ow.TOK (n) counts the marks of TOK at
    # node n in own and cw, ov.TOK in own and cv; DW(n) and DV(n) count the
    # tokens with a positive count there.  CM(n,tok) and DM(n) do the same
    # for cm.  On li a shape crowds the same nodes as a wire and as an mcon
    # landing (one half size), so own+cv equals own+cw there: ov and DV are
    # kept for met1 and poly nodes only
    # (DW, DV and DM are lists indexed by node)
    variable DW {}; variable DV {}; variable CM; variable DM {}
    array set CM {}
    # history cost of every node (0 until contested), a list
    variable HI {}
    if {[info exists ::env(ANVIL_RT)]} { array set RT $::env(ANVIL_RT) }
}

# --- grid -----------------------------------------------------------------

proc anvil::grid_init {xs ys width} {
    variable G
    array unset G
    set G(xs) $xs
    set G(ys) $ys
    set G(nx) [llength $xs]
    set G(ny) [llength $ys]
    set G(nxy) [expr {$G(nx) * $G(ny)}]
    for {set l 0} {$l < 3} {incr l} {
        for {set i 0} {$i < $G(nx)} {incr i} {
            for {set j 0} {$j < $G(ny)} {incr j} {
                set n [expr {$l * $G(nxy) + $i * $G(ny) + $j}]
                set G(x,$n) [lindex $xs $i]
                set G(y,$n) [lindex $ys $j]
            }
        }
    }
    set G(width) $width
    set G(noresv) 0
    set G(fixed) {}
    set G(nets) {}
    set G(li_s) [anvil::r li_s]
    set G(m1_s) [anvil::r m1_s]
    set G(mcon_s) [anvil::r mcon_s]
    set G(poly_s) [anvil::r poly_s]
    set G(h,li) [anvil::half li]
    set G(h,m1) [anvil::half m1]
    # an mcon's met1 pad: 0.06 beyond the mcon along met1's preferred (x)
    # direction, 0.03 across it
    set G(h,m1via) [anvil::half m1via]
    set G(hy,m1via) [expr {[anvil::half mcon] + [anvil::r m1_encl]}]
    # the met1 the block router puts at a pin landing: its li1-met1 via pad
    # in either orientation and a met1-met2 via pad on top (tech LEF
    # L1M1_PR/_R 0.29 x 0.23, M1M2_PR/_R 0.32 x 0.26): a 0.32 square
    set G(h,acc) [expr {[anvil::r m1m2_pad] / 2}]
    # a pin landing also needs a planar escape for the block router: a met1
    # run one track pitch away in some direction (E W N S) that ends in a
    # via1 pad (M1M2_PR 0.32 x 0.26, long side along the run).  Measured with
    # OpenROAD's pin access on a probe macro (one li1 pin, met1 walls): a
    # wall 0.62 um from the landing on every side loses the pin, 0.65 um on
    # one side keeps it; 0.34 + 0.16 + 0.14 = 0.64 um.  The escape is kept
    # clear of other nets' met1 (not drawn)
    set G(esc,reach) [expr {[anvil::r track_dy] + [anvil::r m1m2_pad] / 2}]
    set G(esc,across) [expr {[anvil::r m1m2_pad_w] / 2}]
    set G(h,mcon) [anvil::half mcon]
    lassign [anvil::pad_size] G(pad,phx) G(pad,phy) - -
    set G(pad,lihy) [expr {[anvil::r licon] / 2 + [anvil::r li_encl_dir]}]
    # li pad rows above and below a licon centre: the li pad then reaches
    # licon/2 + li_encl_dir beyond the licon centre
    set G(padstep) [expr {[anvil::r track_dy] / 4}]
    # extra cost (du) of a pin landing off the block's track grid
    set G(offgrid) 4000
    # extra cost of a landing on a half-track in y (the block router tries
    # those after the tracks)
    set G(halfgrid) 60
    if {$G(padstep) < $G(pad,lihy) - $G(h,li)} { error "anvil: routing y step too small for the li pad of a poly contact" }
    # neighbour windows cover the largest interaction of any layer
    set r [expr {max(2 * $G(h,m1via) + $G(m1_s), 2 * ($G(pad,phy) + 20) + $G(poly_s), 2 * $G(h,mcon) + $G(mcon_s))}]
    for {set i 0} {$i < $G(nx)} {incr i} {
        set xi [lindex $xs $i]
        set G(ncol,$i) {}
        for {set k 0} {$k < $G(nx)} {incr k} {
            if {abs([lindex $xs $k] - $xi) < $r} { lappend G(ncol,$i) $k }
        }
    }
    for {set j 0} {$j < $G(ny)} {incr j} {
        set yj [lindex $ys $j]
        set G(nrow,$j) {}
        for {set k 0} {$k < $G(ny)} {incr k} {
            if {abs([lindex $ys $k] - $yj) < $r} { lappend G(nrow,$j) $k }
        }
    }
}

# layers: 0 li, 1 met1, 2 poly contacts
proc anvil::_node {l i j} { variable G; return [expr {$l * $G(nxy) + $i * $G(ny) + $j}] }
proc anvil::_nij {n} {
    variable G
    set l [expr {$n / $G(nxy)}]
    set r [expr {$n % $G(nxy)}]
    return [list $l [expr {$r / $G(ny)}] [expr {$r % $G(ny)}]]
}

proc anvil::_gap_ok {dx dy hxu hxv s {hyu {}} {hyv {}}} {
    # two rectangles (half sizes hx, hy; square when hy is omitted) at centre
    # offset dx, dy keep spacing s?
    if {$hyu eq {}} { set hyu $hxu }
    if {$hyv eq {}} { set hyv $hxv }
    set gx [expr {abs($dx) - $hxu - $hxv}]
    set gy [expr {abs($dy) - $hyu - $hyv}]
    if {$gx >= $s || $gy >= $s} { return 1 }
    if {$gx > 0 && $gy > 0 && $gx * $gx + $gy * $gy >= $s * $s} { return 1 }
    return 0
}

proc anvil::_rect_gap_ok {x y h rect s {hy {}}} {
    if {$hy eq {}} { set hy $h }
    lassign $rect x0 y0 x1 y1
    set gx [expr {max($x0 - ($x + $h), ($x - $h) - $x1)}]
    set gy [expr {max($y0 - ($y + $hy), ($y - $hy) - $y1)}]
    if {$gx >= $s || $gy >= $s} { return 1 }
    if {$gx > 0 && $gy > 0 && $gx * $gx + $gy * $gy >= $s * $s} { return 1 }
    return 0
}

proc anvil::_rect_overlap {x y h rect {hy {}}} {
    if {$hy eq {}} { set hy $h }
    lassign $rect x0 y0 x1 y1
    return [expr {$x + $h > $x0 && $x - $h < $x1 && $y + $hy > $y0 && $y - $hy < $y1}]
}

proc anvil::_rect_inside {x y h rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {$x - $h >= $x0 && $x + $h <= $x1 && $y - $h >= $y0 && $y + $h <= $y1}]
}

# --- what the router must connect -----------------------------------------

proc anvil::fixed {layer net rect {kind shape}} {
    # a shape drawn outside the router (contact li, rails, straps)
    variable G
    lappend G(fixed) [list $layer $net $rect $kind]
}

proc anvil::_use_net {net} {
    variable G
    if {$net ni $G(nets)} {
        lappend G(nets) $net
        set G(tshape,$net) {}
        set G(tgate,$net) {}
    }
}

proc anvil::terminal {net rect} {
    # a fixed li shape (a source/drain contact) the router must connect
    variable G
    anvil::fixed li $net $rect terminal
    anvil::_use_net $net
    lappend G(tshape,$net) $rect
}

proc anvil::gate_terminal {net xs ylo yhi hx} {
    # neighbouring gate columns (at xs) of one net whose poly contact (licon
    # centre) may sit anywhere in ylo..yhi; one contact serves them all
    # through a poly bar.  hx is the half width of the poly pads.
    variable G
    anvil::_use_net $net
    lappend G(tgate,$net) [list $xs $ylo $yhi $hx]
}

proc anvil::pin_net {net} {
    variable G
    anvil::_use_net $net
    set G(pin,$net) 1
}

proc anvil::grid_prepare {} {
    # availability of every node from the fixed shapes and the cell edges,
    # and the node sets of all terminals
    variable G
    set W $G(width)
    set edge_li [expr {$G(li_s) / 2}]
    set edge_m1 [expr {$G(m1_s) / 2}]
    # cell edges
    for {set i 0} {$i < $G(nx)} {incr i} {
        set x [lindex $G(xs) $i]
        set eli [expr {($x - $G(h,li) < $edge_li || $x + $G(h,li) > $W - $edge_li) ? "#" : ""}]
        set em1 [expr {($x - $G(h,m1) < $edge_m1 || $x + $G(h,m1) > $W - $edge_m1) ? "#" : ""}]
        set ev [expr {($x - $G(h,m1via) < $edge_m1 || $x + $G(h,m1via) > $W - $edge_m1) ? "#" : ""}]
        for {set j 0} {$j < $G(ny)} {incr j} {
            set G(allow,[anvil::_node 0 $i $j]) $eli
            set G(allow,[anvil::_node 1 $i $j]) $em1
            set G(allowv,[anvil::_node 1 $i $j]) $ev
        }
    }
    # fixed shapes: only their own net may use a node that overlaps or
    # crowds them (a notch left between a node and its own net's shape is
    # filled when drawing); a node crowded by two nets is blocked
    foreach f $G(fixed) {
        lassign $f layer net rect
        lassign $rect x0 y0 x1 y1
        if {$layer eq "li"} {
            set sets [list [list 0 allow $G(h,li) $G(h,li) $G(li_s)]]
        } elseif {$layer eq "m1"} {
            set sets [list [list 1 allow $G(h,m1) $G(h,m1) $G(m1_s)] [list 1 allowv $G(h,m1via) $G(hy,m1via) $G(m1_s)]]
        } else continue
        foreach st $sets {
            lassign $st l key h hy sp
            set r [expr {$h + $sp}]
            set ry [expr {$hy + $sp}]
            for {set i 0} {$i < $G(nx)} {incr i} {
                set x [lindex $G(xs) $i]
                if {$x + $r <= $x0 || $x - $r >= $x1} continue
                for {set j 0} {$j < $G(ny)} {incr j} {
                    set y [lindex $G(ys) $j]
                    if {$y + $ry <= $y0 || $y - $ry >= $y1} continue
                    if {![anvil::_rect_overlap $x $y $h $rect $hy] && [anvil::_rect_gap_ok $x $y $h $rect $sp $hy]} continue
                    set n [anvil::_node $l $i $j]
                    set a $G($key,$n)
                    if {$a eq ""} { set G($key,$n) $net } elseif {$a ne $net} { set G($key,$n) "#" }
                }
            }
        }
    }
    foreach net $G(nets) {
        set G(tn,$net) {}
        foreach rect $G(tshape,$net) {
            set nodes {}
            # _rect_inside $x $y $G(h,li) $rect, inline (x first)
            lassign $rect x0 y0 x1 y1
            set h $G(h,li)
            for {set i 0} {$i < $G(nx)} {incr i} {
                set x [lindex $G(xs) $i]
                if {!($x - $h >= $x0 && $x + $h <= $x1)} continue
                for {set j 0} {$j < $G(ny)} {incr j} {
                    set y [lindex $G(ys) $j]
                    if {$y - $h >= $y0 && $y + $h <= $y1} {
                        set n [anvil::_node 0 $i $j]
                        if {$G(allow,$n) eq $net} { lappend nodes $n }
                    }
                }
            }
            if {![llength $nodes]} {
                error "anvil: net $net: terminal at [lmap v $rect {anvil::um $v}] um holds no routing grid point"
            }
            lappend G(tn,$net) [list shape $nodes]
        }
        foreach g $G(tgate,$net) {
            lassign $g gxs ylo yhi hx
            set group [lmap x $gxs {lsearch -exact -integer $G(xs) $x}]
            set nodes {}
            foreach i $group {
            set G(group,$i) $group
            set G(padhx,$i) $hx
            for {set j 1} {$j < $G(ny) - 1} {incr j} {
                set y [lindex $G(ys) $j]
                if {$y < $ylo || $y > $yhi} continue
                # the li pad covers the licon and 0.08 above and below it
                set jm [lsearch -exact -integer $G(ys) [expr {$y - $G(padstep)}]]
                set jp [lsearch -exact -integer $G(ys) [expr {$y + $G(padstep)}]]
                if {$jm < 0 || $jp < 0} continue
                set G(padj,$i,$j) [list $jm $jp]
                set ok 1
                foreach jj [list $jm $j $jp] {
                    set a $G(allow,[anvil::_node 0 $i $jj])
                    if {$a ne "" && $a ne $net} { set ok 0 }
                }
                if {$ok} { lappend nodes [anvil::_node 0 $i $j] }
            }
            }
            if {![llength $nodes]} {
                error "anvil: net $net: the gate at x=[anvil::um [lindex $gxs 0]] um has no room for a poly contact ([anvil::um $ylo]..[anvil::um $yhi] um)"
            }
            lappend G(tn,$net) [list gate $nodes]
        }
    }
}

# --- occupancy and negotiation --------------------------------------------

proc anvil::_occ_reset {} {
    variable G
    variable DW; variable DV; variable CM; variable DM; variable HI
    foreach k {own cw cv cm hist} { array unset G $k,* }
    foreach a [info vars ::anvil::ow.*] { unset $a }
    foreach a [info vars ::anvil::ov.*] { unset $a }
    array unset CM
    array set CM {}
    set nn [expr {3 * $G(nxy)}]
    set DW [lrepeat $nn 0]; set DV [lrepeat $nn 0]; set DM [lrepeat $nn 0]; set HI [lrepeat $nn 0]
    foreach net $G(nets) {
        array unset G sz,$net,*
        set G(szl,$net) {}
        set G(claims,$net) {}
        anvil::_net_clear $net
    }
    unset -nocomplain G(routing)
}

proc anvil::_net_clear {net} {
    variable G
    set G(nodes,$net) {}; set G(vias,$net) {}; set G(edges,$net) {}
    set G(access,$net) {}; set G(marks,$net) {}; set G(pads,$net) {}; set G(ppads,$net) {}
    set G(nclaims,$net) {}
    # the sizes set for the net (G(szl,net) lists their nodes)
    foreach n $G(szl,$net) { unset -nocomplain G(sz,$net,$n) }
    set G(szl,$net) {}
    unset -nocomplain G(reserve,$net) G(resr,$net)
}

proc anvil::_hard_ok {net n asvia} {
    variable G
    if {$n >= $G(nxy) && $asvia} { set a $G(allowv,$n) } else { set a $G(allow,$n) }
    return [expr {$a eq "" || $a eq $net}]
}

proc anvil::_others {net n asvia} {
    # how many other nets use or crowd node n (own and cw, or own and cv
    # as an mcon landing); as an mcon landing every other mcon too close
    # counts, whatever its net
    variable G
    if {$asvia} {
        variable DM
        if {$n >= $G(nxy)} {
            variable DV
            upvar #0 ::anvil::ov.$net A
            set k [lindex $DV $n]
        } else {
            variable DW
            upvar #0 ::anvil::ow.$net A
            set k [lindex $DW $n]
        }
        if {[info exists A($n)] && $A($n) > 0} { incr k -1 }
        return [expr {$k + [lindex $DM $n]}]
    }
    variable DW
    upvar #0 ::anvil::ow.$net A
    set k [lindex $DW $n]
    if {[info exists A($n)] && $A($n) > 0} { incr k -1 }
    return $k
}

proc anvil::_mark_own {n tok net} {
    # tok holds node n (counted in own+cw and own+cv), remembered for rip-up
    variable G; variable DW; variable DV
    dict incr G(own,$n) $tok
    upvar #0 ::anvil::ow.$tok A
    if {[incr A($n)] == 1} { lset DW $n [expr {[lindex $DW $n] + 1}] }
    if {$n >= $G(nxy)} {
        upvar #0 ::anvil::ov.$tok B
        if {[incr B($n)] == 1} { lset DV $n [expr {[lindex $DV $n] + 1}] }
    }
    lappend G(marks,$net) o $n $tok
}

proc anvil::_near {n h} {
    # nodes of the same layer that a shape of half size h ({hx hy}) at node
    # n crowds: {wire-list via-list} (memoised; the geometry never changes)
    variable G
    if {[info exists G(near,$n,$h)]} { return $G(near,$n,$h) }
    lassign [anvil::_nij $n] l i j
    lassign $h hx hy
    set x [lindex $G(xs) $i]; set y [lindex $G(ys) $j]
    if {$l == 0} {
        set wx $G(h,li); set wy $G(h,li); set vx $G(h,li); set vy $G(h,li); set s $G(li_s)
    } else {
        set wx $G(h,m1); set wy $G(h,m1); set vx $G(h,m1via); set vy $G(hy,m1via); set s $G(m1_s)
    }
    set base [expr {$l * $G(nxy)}]
    set ny $G(ny)
    set lw {}; set lv {}
    set ss [expr {$s * $s}]
    # a node this far in x or y keeps the spacing in both tests
    set limx [expr {max($wx, $vx) + $hx + $s}]
    set limy [expr {max($wy, $vy) + $hy + $s}]
    foreach ii $G(ncol,$i) {
        set adx [expr {abs([lindex $G(xs) $ii] - $x)}]
        if {$adx >= $limx} continue
        foreach jj $G(nrow,$j) {
            set m [expr {$base + $ii * $ny + $jj}]
            if {$m == $n} continue
            set ady [expr {abs([lindex $G(ys) $jj] - $y)}]
            if {$ady >= $limy} continue
            # _gap_ok, inline
            set gx [expr {$adx - $wx - $hx}]
            set gy [expr {$ady - $wy - $hy}]
            if {!($gx >= $s || $gy >= $s || ($gx > 0 && $gy > 0 && $gx * $gx + $gy * $gy >= $ss))} { lappend lw $m }
            set gx [expr {$adx - $vx - $hx}]
            set gy [expr {$ady - $vy - $hy}]
            if {!($gx >= $s || $gy >= $s || ($gx > 0 && $gy > 0 && $gx * $gx + $gy * $gy >= $ss))} { lappend lv $m }
        }
    }
    set G(near,$n,$h) [list $lw $lv]
    return $G(near,$n,$h)
}

proc anvil::_claim {n net h} {
    # net holds node n with half size h: crowd the nodes around it.
    # The marks of a net's own token (own, cw, cv) are never read while
    # that net is routed (_others and the landing checks leave the net
    # out), so during its _route_net they wait in G(nclaims,net), and
    # _flush_claims then applies only what changed against the claims of
    # its previous route (G(claims,net)): the same counts as a rip-up
    # followed by every claim
    variable G
    if {[info exists G(routing)] && $G(routing) eq $net} {
        lappend G(nclaims,$net) $n $h
        return
    }
    anvil::_apply_claim $n $net $h 1
    lappend G(claims,$net) $n $h
}

proc anvil::_apply_claim {n net h d} {
    # count (d 1) or take back (d -1) one claim of node n by net
    variable G; variable DW; variable DV
    if {[info exists G(near,$n,$h)]} {
        lassign $G(near,$n,$h) lw lv
    } else {
        lassign [anvil::_near $n $h] lw lv
    }
    upvar #0 ::anvil::ow.$net A
    if {$d > 0} {
        dict incr G(own,$n) $net
        if {[incr A($n)] == 1} { lset DW $n [expr {[lindex $DW $n] + 1}] }
        foreach m $lw { if {[incr A($m)] == 1} { lset DW $m [expr {[lindex $DW $m] + 1}] } }
        # li: lv is lw (see the namespace)
        if {$n < $G(nxy)} return
        upvar #0 ::anvil::ov.$net B
        if {[incr B($n)] == 1} { lset DV $n [expr {[lindex $DV $n] + 1}] }
        foreach m $lv { if {[incr B($m)] == 1} { lset DV $m [expr {[lindex $DV $m] + 1}] } }
    } else {
        set c [dict get $G(own,$n) $net]
        if {$c <= 1} { dict unset G(own,$n) $net } else { dict set G(own,$n) $net [expr {$c - 1}] }
        if {[incr A($n) -1] == 0} { lset DW $n [expr {[lindex $DW $n] - 1}] }
        foreach m $lw { if {[incr A($m) -1] == 0} { lset DW $m [expr {[lindex $DW $m] - 1}] } }
        if {$n < $G(nxy)} return
        upvar #0 ::anvil::ov.$net B
        if {[incr B($n) -1] == 0} { lset DV $n [expr {[lindex $DV $n] - 1}] }
        foreach m $lv { if {[incr B($m) -1] == 0} { lset DV $m [expr {[lindex $DV $m] - 1}] } }
    }
}

proc anvil::_flush_claims {net} {
    # apply the claims of the net's new route (G(nclaims,net)) in place of
    # those of its last one (G(claims,net)): new ones first, then the old
    # ones taken back, claims in both left as they are
    variable G
    set d [dict create]
    foreach {n h} $G(nclaims,$net) { dict incr d [list $n $h] }
    foreach {n h} $G(claims,$net) { dict incr d [list $n $h] -1 }
    dict for {k c} $d {
        if {$c > 0} {
            lassign $k n h
            for {} {$c > 0} {incr c -1} { anvil::_apply_claim $n $net $h 1 }
        }
    }
    dict for {k c} $d {
        if {$c < 0} {
            lassign $k n h
            for {} {$c < 0} {incr c} { anvil::_apply_claim $n $net $h -1 }
        }
    }
    set G(claims,$net) $G(nclaims,$net)
    set G(nclaims,$net) {}
}

proc anvil::_claim_via {net i j} {
    # an mcon at (i, j): no other mcon, of any net, within mcon spacing
    variable G
    if {![info exists G(nearm,$i,$j)]} {
        set x [lindex $G(xs) $i]; set y [lindex $G(ys) $j]
        set hm $G(h,mcon)
        set s $G(mcon_s); set ss [expr {$s * $s}]
        set nxy $G(nxy); set ny $G(ny)
        set lst {}
        foreach ii $G(ncol,$i) {
            set adx [expr {abs([lindex $G(xs) $ii] - $x)}]
            # _gap_ok $dx $dy $hm $hm $s, inline (a column this far keeps s)
            set gx [expr {$adx - $hm - $hm}]
            if {$gx >= $s} continue
            foreach jj $G(nrow,$j) {
                if {$ii == $i && $jj == $j} continue
                set gy [expr {abs([lindex $G(ys) $jj] - $y) - $hm - $hm}]
                if {!($gx >= $s || $gy >= $s || ($gx > 0 && $gy > 0 && $gx * $gx + $gy * $gy >= $ss))} {
                    set n0 [expr {$ii * $ny + $jj}]
                    lappend lst $n0 [expr {$nxy + $n0}]
                }
            }
        }
        set G(nearm,$i,$j) $lst
    }
    variable CM; variable DM
    set tok "$net:$i:$j"
    set lst $G(nearm,$i,$j)
    foreach m $lst { if {[incr CM($m,$tok)] == 1} { lset DM $m [expr {[lindex $DM $m] + 1}] } }
    lappend G(marks,$net) m $lst $tok
}

proc anvil::_claim_pad {net i j} {
    # a poly contact at (i, j): poly pads of other gates keep poly spacing;
    # pads of one net at one height merge, so they are exempt
    variable G
    set n [anvil::_node 2 $i $j]
    anvil::_mark_own $n "$net@$j" $net
    set x [lindex $G(xs) $i]; set y [lindex $G(ys) $j]
    set hx $G(padhx,$i)
    set lw {}
    foreach ii $G(ncol,$i) {
        if {$ii == $i || ![info exists G(padhx,$ii)]} continue
        set dx [expr {[lindex $G(xs) $ii] - $x}]
        foreach jj $G(nrow,$j) {
            if {![anvil::_gap_ok $dx [expr {[lindex $G(ys) $jj] - $y}] $hx $G(padhx,$ii) $G(poly_s) $G(pad,phy) $G(pad,phy)]} {
                lappend lw [anvil::_node 2 $ii $jj]
            }
        }
    }
    variable DW
    set tok "$net@$j"
    upvar #0 ::anvil::ow.$tok A
    foreach m $lw { if {[incr A($m)] == 1} { lset DW $m [expr {[lindex $DW $m] + 1}] } }
    lappend G(marks,$net) w $lw $tok
}

proc anvil::_pad_others {net i j} {
    variable G; variable DW
    set n [expr {2 * $G(nxy) + $i * $G(ny) + $j}]
    upvar #0 ::anvil::ow.$net@$j A
    set k [lindex $DW $n]
    if {[info exists A($n)] && $A($n) > 0} { incr k -1 }
    return $k
}

proc anvil::_ripup {net} {
    variable G; variable DW; variable DV; variable CM; variable DM
    set nxy $G(nxy)
    foreach {t x tok} $G(marks,$net) {
        switch -- $t {
            w {
                upvar #0 ::anvil::ow.$tok A
                foreach m $x { if {[incr A($m) -1] == 0} { lset DW $m [expr {[lindex $DW $m] - 1}] } }
            }
            v {
                upvar #0 ::anvil::ov.$tok A
                foreach m $x { if {[incr A($m) -1] == 0} { lset DV $m [expr {[lindex $DV $m] - 1}] } }
            }
            m { foreach m $x { if {[incr CM($m,$tok) -1] == 0} { lset DM $m [expr {[lindex $DM $m] - 1}] } } }
            o {
                set c [dict get $G(own,$x) $tok]
                if {$c <= 1} { dict unset G(own,$x) $tok } else { dict set G(own,$x) $tok [expr {$c - 1}] }
                upvar #0 ::anvil::ow.$tok A
                if {[incr A($x) -1] == 0} { lset DW $x [expr {[lindex $DW $x] - 1}] }
                if {$x >= $nxy} {
                    upvar #0 ::anvil::ov.$tok A
                    if {[incr A($x) -1] == 0} { lset DV $x [expr {[lindex $DV $x] - 1}] }
                }
            }
        }
    }
    anvil::_net_clear $net
}

proc anvil::_take {n net} {
    variable G
    if {[info exists G(sz,$net,$n)]} return
    lappend G(nodes,$net) $n
    set h [expr {$n >= $G(nxy) ? $G(h,m1) : $G(h,li)}]
    set G(sz,$net,$n) [list $h $h]
    lappend G(szl,$net) $n
    anvil::_claim $n $net [list $h $h]
}

proc anvil::_node_cost {net n asvia base} {
    # PathFinder cost of using node n: (base + history) scaled by the number
    # of other nets there; -1 when a hard limit forbids it
    variable G; variable HI
    if {![anvil::_hard_ok $net $n $asvia]} { return -1 }
    set k [anvil::_others $net $n $asvia]
    set h [lindex $HI $n]
    return [expr {($base + $h) * (1.0 + $k * $G(pres))}]
}

proc anvil::_pad_cost {net n} {
    # extra cost of a poly contact at li node n (its li pad above and below
    # and its poly pads); -1 when a hard limit forbids it
    variable G; variable HI
    lassign [anvil::_nij $n] l i j
    set c 0
    foreach jj $G(padj,$i,$j) {
        set cc [anvil::_node_cost $net [anvil::_node 0 $i $jj] 0 17]
        if {$cc < 0} { return -1 }
        set c [expr {$c + $cc}]
    }
    foreach ii $G(group,$i) {
        set p [anvil::_node 2 $ii $j]
        set h [lindex $HI $p]
        set c [expr {$c + (20 + $h) * (1.0 + [anvil::_pad_others $net $ii $j] * $G(pres))}]
    }
    return $c
}

proc anvil::_access_cost {net n} {
    # extra cost of a landing for the block router at li node n: its mcon
    # and the met1 the router stacks there (G(h,acc) square)
    variable G; variable HI
    lassign [anvil::_nij $n] l i j
    set a [anvil::_node_cost $net $n 1 10]
    set m [anvil::_node 1 $i $j]
    if {$a < 0 || ![anvil::_hard_ok $net $m 1]} { return -1 }
    set k [anvil::_acc_others $net $m]
    if {$k >= 99} { return -1 }
    set h [lindex $HI $m]
    return [expr {$a + (10 + $G(acost,$n) + $h) * (1.0 + $k * $G(pres))}]
}

proc anvil::_acc_others {net m} {
    # other nets crowding a pin landing at met1 node m: its pad (G(h,acc)
    # square), and for a pin found without access at the end of routing
    # (G(wantesc,net)) its least crowded planar escape too (_escapes); 99
    # when such a landing has no escape at all
    variable G
    set seen [anvil::_landing_others $net $m]
    if {![info exists G(wantesc,$net)]} { return [llength $seen] }
    set best {}
    foreach r [anvil::_escapes $m] {
        set o [anvil::_rect_others $net $r]
        if {$best eq {} || [llength $o] < [llength $best]} { set best $o; set bestr $r }
        if {![llength $o]} break
    }
    if {$best eq {} && ![llength [anvil::_escapes $m]]} { return 99 }
    foreach o $best { if {$o ni $seen} { lappend seen $o } }
    return [llength $seen]
}

proc anvil::_pins_without_access {} {
    # pins of the routed cell with no landing on the track grid where an
    # mcon (li) or via1 (met1) pad and a planar escape keep clear of every
    # other net
    # (the drawn met1 only: other pins' reserved landings are one choice of
    # theirs, the block router picks its own combination)
    variable G
    set lost {}
    set G(noresv) 1
    foreach net $G(nets) {
        if {![info exists G(pin,$net)]} continue
        set mine [dict create]
        foreach n $G(nodes,$net) { dict set mine $n 1 }
        set ok 0
        foreach {i j c} [anvil::_access_grid] {
            if {$c < 0} continue
            set n [anvil::_node 0 $i $j]
            set m [anvil::_node 1 $i $j]
            if {[dict exists $mine $m]} {
                if {![anvil::_hard_ok $net $m 1]} continue
            } elseif {[dict exists $mine $n]} {
                if {![anvil::_hard_ok $net $n 1] || ![anvil::_hard_ok $net $m 1] || [anvil::_others $net $n 1] > 0} continue
            } else continue
            if {[llength [anvil::_landing_others $net $m]]} continue
            foreach r [anvil::_escapes $m] {
                if {![llength [anvil::_rect_others $net $r]]} { set ok 1; break }
            }
            if {$ok} break
        }
        if {!$ok} { lappend lost $net }
    }
    set G(noresv) 0
    return $lost
}

proc anvil::_best_escape {net m} {
    # the least crowded escape rectangle of a landing at m ({} if none)
    set best {}; set bc 1e9
    foreach r [anvil::_escapes $m] {
        set c [llength [anvil::_rect_others $net $r]]
        if {$c < $bc} { set best $r; set bc $c }
        if {!$c} break
    }
    return $best
}

proc anvil::_landing_others {net m} {
    # other nets' met1 within spacing of an access pad at met1 node m
    variable G
    lassign [anvil::_nij $m] l i j
    set x [lindex $G(xs) $i]; set y [lindex $G(ys) $j]
    if {![info exists G(lwin,$m)]} {
        # the window's met1 nodes and their offsets {q |dx| |dy| ...}
        # (static), without those that no half size a node of a net takes
        # (G(sz,..), at most hmax) brings within spacing
        set hmax [expr {max($G(h,li), $G(h,m1), $G(h,m1via), $G(hy,m1via), $G(h,acc))}]
        set lim [expr {$G(h,acc) + $hmax + $G(m1_s)}]
        set w {}
        foreach ii $G(ncol,$i) {
            set adx [expr {abs([lindex $G(xs) $ii] - $x)}]
            if {$adx >= $lim} continue
            foreach jj $G(nrow,$j) {
                set ady [expr {abs([lindex $G(ys) $jj] - $y)}]
                if {$ady >= $lim} continue
                lappend w [anvil::_node 1 $ii $jj] $adx $ady
            }
        }
        set G(lwin,$m) $w
    }
    set seen {}
    set ha $G(h,acc); set s $G(m1_s); set ss [expr {$s * $s}]
    set noresv $G(noresv)
    foreach {q adx ady} $G(lwin,$m) {
        if {![info exists G(own,$q)]} continue
        foreach o [dict keys $G(own,$q)] {
            if {$o eq $net || $o in $seen || ![info exists G(sz,$o,$q)]} continue
            if {$noresv && [anvil::_reserved_only $o $q]} continue
            lassign $G(sz,$o,$q) hx hy
            # _gap_ok, inline
            set gx [expr {$adx - $ha - $hx}]
            set gy [expr {$ady - $ha - $hy}]
            if {!($gx >= $s || $gy >= $s || ($gx > 0 && $gy > 0 && $gx * $gx + $gy * $gy >= $ss))} { lappend seen $o }
        }
    }
    # reserved landings of other pins (pads and escapes) count too
    if {$noresv} { return $seen }
    set pad [list [expr {$x - $G(h,acc)}] [expr {$y - $G(h,acc)}] [expr {$x + $G(h,acc)}] [expr {$y + $G(h,acc)}]]
    foreach o $G(nets) {
        if {$o eq $net || $o in $seen || ![info exists G(resr,$o)]} continue
        foreach r $G(resr,$o) {
            if {![anvil::_rects_gap_ok $pad $r $G(m1_s)]} { lappend seen $o; break }
        }
    }
    return $seen
}

proc anvil::_reserved_only {net q} {
    # is met1 node q of net only its reserved pin landing (not drawn)?
    variable G
    return [expr {[info exists G(reserve,$net)] && $G(reserve,$net) == $q && [lsearch -exact -integer $G(nodes,$net) $q] < 0}]
}

proc anvil::_rects_gap_ok {a b s} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set gx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
    set gy [expr {max($by0 - $ay1, $ay0 - $by1)}]
    if {$gx >= $s || $gy >= $s} { return 1 }
    if {$gx > 0 && $gy > 0 && $gx * $gx + $gy * $gy >= $s * $s} { return 1 }
    return 0
}

proc anvil::_escapes {m} {
    # the planar escapes of a pin landing at met1 node m that the cell's
    # edges and fixed met1 (rails) leave: a list of rectangles (cached)
    variable G
    if {[info exists G(esc,$m)]} { return $G(esc,$m) }
    lassign [anvil::_nij $m] l i j
    set x [lindex $G(xs) $i]; set y [lindex $G(ys) $j]
    set a $G(esc,reach); set c $G(esc,across)
    set e [expr {$G(m1_s) / 2}]
    set out {}
    foreach r [list \
        [list $x [expr {$y - $c}] [expr {$x + $a}] [expr {$y + $c}]] \
        [list [expr {$x - $a}] [expr {$y - $c}] $x [expr {$y + $c}]] \
        [list [expr {$x - $c}] $y [expr {$x + $c}] [expr {$y + $a}]] \
        [list [expr {$x - $c}] [expr {$y - $a}] [expr {$x + $c}] $y]] {
        lassign $r x0 y0 x1 y1
        if {$x0 < $e || $x1 > $G(width) - $e} continue
        set ok 1
        foreach f $G(fixed) {
            lassign $f layer fnet frect
            if {$layer eq "m1" && ![anvil::_rects_gap_ok $r $frect $G(m1_s)]} { set ok 0; break }
        }
        if {$ok} { lappend out $r }
    }
    set G(esc,$m) $out
    return $out
}

proc anvil::_wide_window {i j} {
    # grid columns and rows near enough to node (i, j) to crowd an escape
    variable G
    if {![info exists G(wcol,$i)]} {
        set r [expr {$G(esc,reach) + $G(h,acc) + $G(m1_s)}]
        set x [lindex $G(xs) $i]
        set G(wcol,$i) {}
        for {set k 0} {$k < $G(nx)} {incr k} { if {abs([lindex $G(xs) $k] - $x) < $r} { lappend G(wcol,$i) $k } }
    }
    if {![info exists G(wrow,$j)]} {
        set r [expr {$G(esc,reach) + $G(h,acc) + $G(m1_s)}]
        set y [lindex $G(ys) $j]
        set G(wrow,$j) {}
        for {set k 0} {$k < $G(ny)} {incr k} { if {abs([lindex $G(ys) $k] - $y) < $r} { lappend G(wrow,$j) $k } }
    }
    return [list $G(wcol,$i) $G(wrow,$j)]
}

proc anvil::_rect_others {net r} {
    # other nets whose met1 (routed nodes, reserved pads and escapes) comes
    # within spacing of rectangle r
    variable G
    lassign $r x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2}]; set cy [expr {($y0 + $y1) / 2}]
    # the window of the grid node nearest the rectangle's centre
    set i [anvil::_nearest $G(xs) $cx]; set j [anvil::_nearest $G(ys) $cy]
    if {![info exists G(rwin,$i,$j)]} {
        # the window's met1 nodes and their centres {q x y ...} (static)
        lassign [anvil::_wide_window $i $j] cols rows
        set w {}
        foreach ii $cols {
            foreach jj $rows { lappend w [anvil::_node 1 $ii $jj] [lindex $G(xs) $ii] [lindex $G(ys) $jj] }
        }
        set G(rwin,$i,$j) $w
    }
    set seen {}
    set s $G(m1_s); set ss [expr {$s * $s}]
    set noresv $G(noresv)
    foreach {q x y} $G(rwin,$i,$j) {
        if {![info exists G(own,$q)]} continue
        foreach o [dict keys $G(own,$q)] {
            if {$o eq $net || $o in $seen || ![info exists G(sz,$o,$q)]} continue
            if {$noresv && [anvil::_reserved_only $o $q]} continue
            lassign $G(sz,$o,$q) h hy
            # _rect_gap_ok $x $y $h $r $s $hy, inline
            set gx [expr {max($x0 - ($x + $h), ($x - $h) - $x1)}]
            set gy [expr {max($y0 - ($y + $hy), ($y - $hy) - $y1)}]
            if {!($gx >= $s || $gy >= $s || ($gx > 0 && $gy > 0 && $gx * $gx + $gy * $gy >= $ss))} { lappend seen $o }
        }
    }
    foreach o $G(nets) {
        if {$G(noresv) || $o eq $net || $o in $seen || ![info exists G(resr,$o)]} continue
        foreach rr $G(resr,$o) {
            if {![anvil::_rects_gap_ok $r $rr $G(m1_s)]} { lappend seen $o; break }
        }
    }
    return $seen
}

proc anvil::_nearest {l v} {
    # index of the value in sorted list l nearest to v
    set lo 0; set hi [expr {[llength $l] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $l $mid] <= $v} { set lo $mid } else { set hi $mid }
    }
    return [expr {abs([lindex $l $lo] - $v) <= abs([lindex $l $hi] - $v) ? $lo : $hi}]
}

# --- Dijkstra with a binary heap ------------------------------------------

proc anvil::_moves {u} {
    # the steps from node u: {v length isvia allow x y ...}; a step against
    # the layer's preferred direction (li vertical, met1 horizontal) costs
    # more.  allow is the hard limit of v (G(allowv) for the met1 end of a
    # via), x y its place (for _search)
    variable G
    lassign [anvil::_nij $u] l i j
    set out {}
    set w $::anvil::RT(wrong)
    foreach {i2 j2} [list [expr {$i - 1}] $j [expr {$i + 1}] $j $i [expr {$j - 1}] $i [expr {$j + 1}]] {
        if {$i2 < 0 || $i2 >= $G(nx) || $j2 < 0 || $j2 >= $G(ny)} continue
        set v [anvil::_node $l $i2 $j2]
        set dx [expr {abs([lindex $G(xs) $i2] - [lindex $G(xs) $i])}]
        set dy [expr {abs([lindex $G(ys) $j2] - [lindex $G(ys) $j])}]
        set len [expr {$l == 0 ? $dy + $dx * $w : $dx + $dy * $w}]
        lappend out $v $len 0 $G(allow,$v) $G(x,$v) $G(y,$v)
    }
    if {$l < 2} {
        set v [anvil::_node [expr {1 - $l}] $i $j]
        lappend out $v 0 1 [expr {$v >= $G(nxy) ? $G(allowv,$v) : $G(allow,$v)}] $G(x,$v) $G(y,$v)
    }
    set G(mv,$u) $out
}

proc anvil::_search {net sources targets {lionly 0}} {
    # cheapest path from sources (dict node -> start cost) to a target
    # (dict node -> kind: s shape, p poly contact, a pin access); the
    # target's own cost is added when it is reached.  Returns the node list.
    #
    # The open set is a binary heap, inlined (its exact push and pop
    # comparisons decide the order of equal costs): parallel lists hc
    # (costs) and hv (nodes; a reached target u as -1-u), hs entries in use
    # (the lists are not shortened, entries past hs are stale).
    variable G
    variable DW; variable DV; variable DM; variable HI
    upvar #0 ::anvil::ow.$net OW ::anvil::ov.$net OV
    # dist (-1: not reached), prev and done of every node, as lists
    set nn [expr {3 * $G(nxy)}]
    set dist [lrepeat $nn -1]
    set prev [lrepeat $nn -1]
    set done [lrepeat $nn 0]
    set hc {}; set hv {}; set hs 0; set hcap 0
    set pres $G(pres)
    set nxy $G(nxy)
    # A*: the Manhattan distance to the targets' bounding box never exceeds
    # the remaining cost (every step costs at least its length)
    set tx0 1e9; set tx1 -1e9; set ty0 1e9; set ty1 -1e9
    foreach t [dict keys $targets] {
        set x $G(x,$t); set y $G(y,$t)
        if {$x < $tx0} { set tx0 $x }; if {$x > $tx1} { set tx1 $x }
        if {$y < $ty0} { set ty0 $y }; if {$y > $ty1} { set ty1 $y }
    }
    dict for {s c} $sources {
        lset dist $s $c
        lset prev $s -1
        set x $G(x,$s); set y $G(y,$s)
        set h [expr {max(0, $tx0 - $x, $x - $tx1) + max(0, $ty0 - $y, $y - $ty1)}]
        # push
        set cost [expr {$c + $h}]
        if {$hs < $hcap} { lset hc $hs $cost; lset hv $hs $s } else { lappend hc $cost; lappend hv $s; incr hcap }
        set k $hs
        incr hs
        while {$k > 0} {
            set p [expr {($k - 1) / 2}]
            set pc [lindex $hc $p]
            if {$pc <= $cost} break
            lset hc $k $pc; lset hv $k [lindex $hv $p]
            set k $p
        }
        lset hc $k $cost; lset hv $k $s
    }
    set found -1
    set pops 0
    while {$hs} {
        # pop
        set u [lindex $hv 0]
        incr hs -1
        if {$hs} {
            set c [lindex $hc $hs]; set lv [lindex $hv $hs]
            # sift down: the smaller child (the right one only when
            # strictly smaller) moves up while it is below c
            set k 0
            while {[set l [expr {2 * $k + 1}]] < $hs} {
                set mc [lindex $hc $l]
                if {[set r [expr {$l + 1}]] < $hs && [set rc [lindex $hc $r]] < $mc} { set l $r; set mc $rc }
                if {$mc >= $c} break
                lset hc $k $mc; lset hv $k [lindex $hv $l]
                set k $l
            }
            lset hc $k $c; lset hv $k $lv
        }
        if {$u < 0} { set found [expr {-1 - $u}]; break }
        if {[lindex $done $u]} continue
        lset done $u 1
        incr pops
        set d [lindex $dist $u]
        if {[dict exists $targets $u]} {
            switch -- [dict get $targets $u] {
                s { set extra 0 }
                p { set extra [anvil::_pad_cost $net $u] }
                a { set extra [anvil::_access_cost $net $u] }
            }
            if {$extra >= 0} {
                # push
                set cost [expr {$d + $extra}]; set s [expr {-1 - $u}]
                if {$hs < $hcap} { lset hc $hs $cost; lset hv $hs $s } else { lappend hc $cost; lappend hv $s; incr hcap }
                set k $hs
                incr hs
                while {$k > 0} {
                    set p [expr {($k - 1) / 2}]
                    set pc [lindex $hc $p]
                    if {$pc <= $cost} break
                    lset hc $k $pc; lset hv $k [lindex $hv $p]
                    set k $p
                }
                lset hc $k $cost; lset hv $k $s
            }
        }
        if {![info exists G(mv,$u)]} { anvil::_moves $u }
        foreach {v len via a x y} $G(mv,$u) {
            if {[lindex $done $v]} continue
            if {!$via} {
                if {$a ne "" && $a ne $net} continue
                # _others $net $v 0, inline
                set k [lindex $DW $v]
                if {$k && [info exists OW($v)] && $OW($v) > 0} { incr k -1 }
                set nd [expr {$d + ($len + [lindex $HI $v]) * (1.0 + $k * $pres)}]
            } else {
                if {$lionly} continue
                # a via: both landings must take an mcon (u first)
                if {$u >= $nxy} { set au $G(allowv,$u) } else { set au $G(allow,$u) }
                if {$au ne "" && $au ne $net} continue
                # _others $net $u 1, inline
                if {$u >= $nxy} {
                    set k [lindex $DV $u]
                    if {$k && [info exists OV($u)] && $OV($u) > 0} { incr k -1 }
                } else {
                    set k [lindex $DW $u]
                    if {$k && [info exists OW($u)] && $OW($u) > 0} { incr k -1 }
                }
                set c [expr {0 + (40 + [lindex $HI $u]) * (1.0 + ($k + [lindex $DM $u]) * $pres)}]
                if {$a ne "" && $a ne $net} continue
                if {$v >= $nxy} {
                    set k [lindex $DV $v]
                    if {$k && [info exists OV($v)] && $OV($v) > 0} { incr k -1 }
                } else {
                    set k [lindex $DW $v]
                    if {$k && [info exists OW($v)] && $OW($v) > 0} { incr k -1 }
                }
                set c [expr {$c + (40 + [lindex $HI $v]) * (1.0 + ($k + [lindex $DM $v]) * $pres)}]
                set nd [expr {$d + $c}]
            }
            set od [lindex $dist $v]
            if {$od < 0 || $nd < $od} {
                lset dist $v $nd
                lset prev $v $u
                # push, with the A* bound (max(0, tx0 - x, x - tx1) + the same
                # in y: tx0 <= tx1 and ty0 <= ty1)
                set cost [expr {$nd + ($x < $tx0 ? $tx0 - $x : ($x > $tx1 ? $x - $tx1 : 0)) + ($y < $ty0 ? $ty0 - $y : ($y > $ty1 ? $y - $ty1 : 0))}]
                if {$hs < $hcap} { lset hc $hs $cost; lset hv $hs $v } else { lappend hc $cost; lappend hv $v; incr hcap }
                set k $hs
                incr hs
                while {$k > 0} {
                    set p [expr {($k - 1) / 2}]
                    set pc [lindex $hc $p]
                    if {$pc <= $cost} break
                    lset hc $k $pc; lset hv $k [lindex $hv $p]
                    set k $p
                }
                lset hc $k $cost; lset hv $k $v
            }
        }
    }
    incr G(pops) $pops
    if {$found < 0} { return {} }
    set path {}
    for {set u $found} {$u >= 0} {set u [lindex $prev $u]} { set path [linsert $path 0 $u] }
    return $path
}

proc anvil::_commit {net path} {
    # occupy the nodes of a found path; vias where the layer changes
    variable G
    set prevn -1
    foreach n $path {
        anvil::_take $n $net
        if {$prevn >= 0} {
            lassign [anvil::_nij $prevn] l0 i0 j0
            lassign [anvil::_nij $n] l1 i1 j1
            if {$l0 != $l1} {
                anvil::_add_via $net $i1 $j1
            } else {
                lappend G(edges,$net) [list $prevn $n]
            }
        }
        set prevn $n
    }
}

proc anvil::_add_via {net i j} {
    variable G
    if {[lsearch -exact $G(vias,$net) [list $i $j]] >= 0} return
    lappend G(vias,$net) [list $i $j]
    set m [anvil::_node 1 $i $j]
    anvil::_take $m $net
    anvil::_take [anvil::_node 0 $i $j] $net
    set G(sz,$net,$m) [list $G(h,m1via) $G(hy,m1via)]
    lappend G(szl,$net) $m
    anvil::_claim $m $net [list $G(h,m1via) $G(hy,m1via)]
    anvil::_claim_via $net $i $j
}

proc anvil::_place_pad {net n} {
    # a poly contact centred on li node n: li pad over three rows, poly pad
    variable G
    lassign [anvil::_nij $n] l i j
    lassign $G(padj,$i,$j) jm jp
    set a [anvil::_node 0 $i $jm]
    set b [anvil::_node 0 $i $jp]
    foreach m [list $a $n $b] { anvil::_take $m $net }
    lappend G(edges,$net) [list $a $n] [list $n $b]
    lappend G(pads,$net) [list $i $j]
    foreach ii $G(group,$i) {
        anvil::_claim_pad $net $ii $j
        if {$ii != $i} { lappend G(ppads,$net) [list $ii $j] }
    }
}

proc anvil::_reserve_access {net n} {
    # the block router's mcon landing on this pin: its met1 pad is claimed
    # (not drawn) so that no net of the cell crowds it, and its escape is
    # kept (G(resr,net): the pad and escape rectangles)
    variable G
    lassign [anvil::_nij $n] l i j
    set m [anvil::_node 1 $i $j]
    set G(reserve,$net) $m
    anvil::_claim $m $net [list $G(h,acc) $G(h,acc)]
    set G(sz,$net,$m) [list $G(h,acc) $G(h,acc)]
    lappend G(szl,$net) $m
    anvil::_claim_via $net $i $j
    lappend G(access,$net) $n
    anvil::_keep_escape $net $m
}

proc anvil::_keep_escape {net m} {
    variable G
    lassign [anvil::_nij $m] l i j
    set x [lindex $G(xs) $i]; set y [lindex $G(ys) $j]
    set h $G(h,acc)
    set G(resr,$net) [list [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]]
    if {![info exists G(wantesc,$net)]} return
    set e [anvil::_best_escape $net $m]
    if {$e eq {}} return
    lappend G(resr,$net) $e
    # claim grid nodes along it so that other nets are pushed off it in
    # the negotiation (the exact rectangle is checked by _rect_others)
    lassign $e x0 y0 x1 y1
    if {$x1 - $x0 > $y1 - $y0} {
        set s [expr {$x0 < $x ? -1 : 1}]
        set step [expr {[anvil::r track_dx] / 2}]
        set hy [expr {($y1 - $y0) / 2}]
        foreach k {1 2} {
            set ii [lsearch -exact -integer $G(xs) [expr {$x + $s * $k * $step}]]
            if {$ii >= 0} { anvil::_claim [anvil::_node 1 $ii $j] $net [list [expr {min($step - $G(h,acc) / 2, $G(h,acc))}] $hy] }
        }
    } else {
        set s [expr {$y0 < $y ? -1 : 1}]
        set step [expr {[anvil::r track_dy] / 2}]
        set hx [expr {($x1 - $x0) / 2}]
        foreach k {1 2} {
            set jj [lsearch -exact -integer $G(ys) [expr {$y + $s * $k * $step}]]
            if {$jj >= 0} { anvil::_claim [anvil::_node 1 $i $jj] $net [list $hx [expr {min($step, $G(h,acc))}]] }
        }
    }
}

proc anvil::_m1_access {net} {
    # a met1 node of the net where the block router's via1 landing
    # (G(h,acc) square) crowds no other net, on a track or half-track (see
    # _access_candidates); -1 when there is none
    variable G
    anvil::_access_grid
    set best -1; set bc 1e9
    foreach n $G(nodes,$net) {
        if {$n < $G(nxy) || $n >= 2 * $G(nxy)} continue
        lassign [anvil::_nij $n] - i j
        set c $G(acc,$i,$j)
        if {$c < 0 || $c >= $bc} continue
        if {![anvil::_hard_ok $net $n 1] || [anvil::_acc_others $net $n] > 0} continue
        set best $n; set bc $c
    }
    return $best
}

proc anvil::_reserve_m1 {net m} {
    variable G
    set G(reserve,$net) $m
    anvil::_claim $m $net [list $G(h,acc) $G(h,acc)]
    lappend G(access,$net) $m
    anvil::_keep_escape $net $m
}

proc anvil::_route_net {net} {
    # grow the tree of one net over its terminals, then its pin access point
    variable G
    set terms $G(tn,$net)
    # start from a contact shape when there is one
    set k [lsearch -index 0 $terms shape]
    set sources [dict create]
    set virtual {}
    if {$k >= 0} {
        set first [lindex $terms $k 1]
        set terms [lreplace $terms $k $k]
        foreach n $first { anvil::_take $n $net; dict set sources $n 0 }
    } elseif {[llength $terms]} {
        # only gates: start from every poly contact place of the first gate
        set virtual [lindex $terms 0 1]
        set terms [lrange $terms 1 end]
        foreach n $virtual {
            set c [anvil::_pad_cost $net $n]
            if {$c >= 0} { dict set sources $n $c }
        }
    }
    set wantpin [info exists G(pin,$net)]
    while {[llength $terms] || $wantpin} {
        set targets [dict create]
        if {[llength $terms]} {
            foreach t $terms {
                lassign $t kind nodes
                set kk [expr {$kind eq "shape" ? "s" : "p"}]
                foreach n $nodes { dict set targets $n $kk }
            }
        } else {
            set wantpin 0
            # a pin that already has met1 takes the block router's via1 there
            set m [anvil::_m1_access $net]
            if {$m >= 0} { anvil::_reserve_m1 $net $m; break }
            foreach {n c} [anvil::_access_candidates $net] { dict set targets $n a; set G(acost,$n) $c }
        }
        if {![dict size $targets] || ![dict size $sources]} { return 0 }
        if {[llength $terms]} {
            set path [anvil::_search $net $sources $targets]
        } else {
            # the pin access point extends the li of the net (no new mcon
            # that could crowd the landing)
            set lis [dict create]
            dict for {n c} $sources { if {$n < $G(nxy)} { dict set lis $n $c } }
            set path [anvil::_search $net $lis $targets 1]
        }
        if {![llength $path]} { return 0 }
        if {[llength $virtual]} {
            anvil::_place_pad $net [lindex $path 0]
            set sources [dict create]
            foreach n $G(nodes,$net) { if {$n < $G(nxy)} { dict set sources $n 0 } }
            set virtual {}
        }
        anvil::_commit $net $path
        set hit [lindex $path end]
        set kind [dict get $targets $hit]
        if {$kind eq "a"} {
            anvil::_reserve_access $net $hit
        } else {
            set rest {}
            set done 0
            foreach t $terms {
                lassign $t tk nodes
                if {!$done && [lsearch -exact -integer $nodes $hit] >= 0} {
                    set done 1
                    if {$tk eq "shape"} {
                        foreach n $nodes { anvil::_take $n $net; dict set sources $n 0 }
                    } else {
                        anvil::_place_pad $net $hit
                    }
                } else {
                    lappend rest $t
                }
            }
            set terms $rest
        }
        foreach n $path { dict set sources $n 0 }
        foreach n $G(nodes,$net) { if {$n < $G(nxy)} { dict set sources $n 0 } }
    }
    if {[llength $virtual]} {
        # a lone gate: its cheapest contact place
        set best {}
        dict for {n c} $sources { if {$best eq {} || $c < [lindex $best 1]} { set best [list $n $c] } }
        anvil::_place_pad $net [lindex $best 0]
    }
    return 1
}

proc anvil::_li_nodes {net} {
    variable G
    set out {}
    foreach n $G(nodes,$net) { if {$n < $G(nxy)} { lappend out $n } }
    return $out
}

proc anvil::_access_candidates {net} {
    # li points where the block router can land an mcon with its met1 pad
    # for this net (hard limits only): {node cost}.  The block's detailed
    # router generates pin access points first on its tracks (li1 x tracks,
    # met1 y tracks) and on the half-tracks between them, and a pin whose
    # only landing lies elsewhere can be lost when its neighbours' points
    # take the room (fa_4 B: DRT-0073); so only those places are offered,
    # half-tracks at a cost, and off-grid places only when a net has none
    variable G
    # (the same for every call: the hard limits never change after
    # grid_prepare)
    if {[info exists G(acand,$net)]} { return $G(acand,$net) }
    set out {}
    set off {}
    foreach {i j c} [anvil::_access_grid] {
        set n [anvil::_node 0 $i $j]
        if {![anvil::_hard_ok $net $n 1]} continue
        if {![anvil::_hard_ok $net [anvil::_node 1 $i $j] 1]} continue
        if {$c < 0} { lappend off $n $G(offgrid) } else { lappend out $n $c }
    }
    set G(acand,$net) [expr {[llength $out] ? $out : $off}]
    return $G(acand,$net)
}

proc anvil::_access_grid {} {
    # every grid point {i j cost}: cost 0 on a track in x and y,
    # G(halfgrid) for each coordinate on a half-track instead, -1 elsewhere
    # (computed once per grid)
    variable G
    if {[info exists G(accgrid)]} { return $G(accgrid) }
    set dy [anvil::r track_dy]
    set y0 [anvil::r track_y0]
    set out {}
    for {set i 0} {$i < $G(nx)} {incr i} {
        if {$i in $G(trackx)} { set cx 0 } elseif {$i in $G(halfx)} { set cx $G(halfgrid) } else { set cx -1 }
        for {set j 0} {$j < $G(ny)} {incr j} {
            set d [expr {[lindex $G(ys) $j] - $y0}]
            if {$d % $dy == 0} { set cy 0 } elseif {$d % ($dy / 2) == 0} { set cy $G(halfgrid) } else { set cy -1 }
            set c [expr {$cx < 0 || $cy < 0 ? -1 : $cx + $cy}]
            lappend out $i $j $c
            set G(acc,$i,$j) $c
        }
    }
    set G(accgrid) $out
    return $out
}

proc anvil::_net_conflicts {net} {
    # places of a net that another net also uses or crowds
    variable G
    set bad {}
    set vianodes {}
    foreach v $G(vias,$net) {
        lassign $v i j
        lappend vianodes [anvil::_node 0 $i $j] [anvil::_node 1 $i $j]
    }
    set nodes $G(nodes,$net)
    if {[info exists G(reserve,$net)]} {
        set m $G(reserve,$net)
        lappend nodes $m
        lappend vianodes $m
        set a [lindex $G(access,$net) end]
        if {$a < $G(nxy)} { lappend vianodes $a }
    }
    if {[info exists G(reserve,$net)] && [info exists G(wantesc,$net)]} {
        # the landing's escape: crowded now?
        set e [lindex $G(resr,$net) 1]
        if {$e eq {} || [llength [anvil::_rect_others $net $e]]} { lappend bad $m }
    }
    foreach n $nodes {
        if {[anvil::_others $net $n 0] > 0} { lappend bad $n; continue }
        if {[lsearch -exact -integer $vianodes $n] >= 0 && [anvil::_others $net $n 1] > 0} { lappend bad $n }
    }
    foreach p [concat $G(pads,$net) $G(ppads,$net)] {
        lassign $p i j
        if {[anvil::_pad_others $net $i $j] > 0} { lappend bad [anvil::_node 2 $i $j] }
    }
    return $bad
}

proc anvil::route_all {cell {iters {}}} {
    if {$iters eq {}} { set iters $::anvil::RT(iters) }
    # negotiated routing of every net; pins first
    variable G; variable HI
    set order {}
    foreach net $G(nets) { if {[info exists G(pin,$net)]} { lappend order $net } }
    foreach net $G(nets) { if {![info exists G(pin,$net)]} { lappend order $net } }
    anvil::_occ_reset
    set G(pres) 0.5
    set redo $order
    for {set it 0} {$it < $iters} {incr it} {
        foreach net $redo {
            anvil::_ripup $net
            set G(routing) $net
            set rc [catch {anvil::_route_net $net} ok opts]
            unset G(routing)
            anvil::_flush_claims $net
            if {$rc} { return -options $opts $ok }
            if {!$ok} {
                error "anvil: $cell: net $net has no path at all (blocked by fixed shapes)"
            }
        }
        set redo {}
        set nbad 0
        set conflicted {}
        foreach net $order {
            set bad [anvil::_net_conflicts $net]
            if {[llength $bad]} {
                lappend redo $net
                incr nbad [llength $bad]
                foreach n $bad { lset HI $n [expr {[lindex $HI $n] + $::anvil::RT(hinc)}] }
            }
        }
        if {[info exists ::env(ANVIL_TRACE_ROUTE)]} {
            puts "route pass $it: $nbad contested, pres $G(pres), [expr {[info exists G(pops)] ? $G(pops) : 0}] expansions: $redo"; set G(pops) 0
        }
        if {![llength $redo]} {
            # every pin needs a landing the block router can use in the
            # final layout (pad and planar escape clear); a pin without
            # one keeps an escape from now on and the negotiation goes on
            set lost [anvil::_pins_without_access]
            if {![llength $lost]} {
                set G(passes) [expr {$it + 1}]
                return 1
            }
            puts "route: pass [expr {$it + 1}] converged, but no clear landing with an escape for pin(s) [join $lost {, }]: they keep one from now on"
            # the first converged routing stays at hand: if the negotiation
            # with escapes does not converge, it is the result (the block
            # router may still reach those pins off the track grid; the
            # pin access check, OpenROAD's own, is the judge)
            if {![info exists saved]} { set saved [anvil::_snapshot]; set savedlost $lost }
            foreach net $lost {
                set G(wantesc,$net) 1
                if {[info exists G(reserve,$net)]} {
                    set m $G(reserve,$net)
                    lset HI $m [expr {[lindex $HI $m] + $::anvil::RT(hinc)}]
                }
            }
            set redo $order
            set nbad [llength $lost]
            # the negotiation that follows gets passes of its own (a cell
            # that converged late would otherwise stop at the pass limit)
            set iters [expr {max($iters, $it + 1 + $::anvil::RT(iters) / 2)}]
            set G(pres) [expr {min($G(pres) * $::anvil::RT(pgrow), $::anvil::RT(pmax))}]
            continue
        }
        # PathFinder reroutes every net on each pass when asked to
        if {$::anvil::RT(all)} { set redo $order }
        set G(pres) [expr {min($G(pres) * $::anvil::RT(pgrow), $::anvil::RT(pmax))}]
    }
    if {[info exists saved]} {
        anvil::_restore $saved
        puts "route: no convergence with escapes for [join $savedlost {, }] after $iters passes: the first converged routing is kept (not verified for those pins here)"
        set G(passes) $iters
        return 1
    }
    error "anvil: $cell: routing did not converge after $iters passes ($nbad contested places; nets: [join $redo {, }])"
}

proc anvil::_snapshot {} {
    # the routed result of every net (what route_shapes and the ports read)
    variable G
    set out {}
    foreach net $G(nets) {
        set d [dict create]
        foreach k {nodes vias edges access pads ppads} { dict set d $k $G($k,$net) }
        foreach k {reserve resr} { if {[info exists G($k,$net)]} { dict set d $k $G($k,$net) } }
        dict set d sz [array get G sz,$net,*]
        dict set out $net $d
    }
    return $out
}

proc anvil::_restore {snap} {
    variable G
    dict for {net d} $snap {
        foreach k {nodes vias edges access pads ppads} { set G($k,$net) [dict get $d $k] }
        array unset G reserve,$net
        array unset G resr,$net
        foreach k {reserve resr} { if {[dict exists $d $k]} { set G($k,$net) [dict get $d $k] } }
        array unset G sz,$net,*
        array set G [dict get $d sz]
        set G(szl,$net) {}
        foreach {k v} [dict get $d sz] { lappend G(szl,$net) [lindex [split $k ,] end] }
    }
}

# --- drawing --------------------------------------------------------------

proc anvil::route_shapes {} {
    # every routed shape: {layer net x0 y0 x1 y1}; layers li m1 mcon pc poly
    variable G
    set out {}
    foreach net $G(nets) {
        foreach n $G(nodes,$net) {
            lassign [anvil::_nij $n] l i j
            set x [lindex $G(xs) $i]; set y [lindex $G(ys) $j]
            lassign $G(sz,$net,$n) h hy
            set layer [expr {$l == 0 ? "li" : "m1"}]
            lappend out [list $layer $net [expr {$x - $h}] [expr {$y - $hy}] [expr {$x + $h}] [expr {$y + $hy}]]
        }
        foreach e $G(edges,$net) {
            lassign $e a b
            lassign [anvil::_nij $a] l i0 j0
            lassign [anvil::_nij $b] l i1 j1
            set h [expr {$l == 0 ? $G(h,li) : $G(h,m1)}]
            set x0 [expr {min([lindex $G(xs) $i0], [lindex $G(xs) $i1]) - $h}]
            set x1 [expr {max([lindex $G(xs) $i0], [lindex $G(xs) $i1]) + $h}]
            set y0 [expr {min([lindex $G(ys) $j0], [lindex $G(ys) $j1]) - $h}]
            set y1 [expr {max([lindex $G(ys) $j0], [lindex $G(ys) $j1]) + $h}]
            lappend out [list [expr {$l == 0 ? "li" : "m1"}] $net $x0 $y0 $x1 $y1]
        }
        foreach v $G(vias,$net) {
            lassign $v i j
            set x [lindex $G(xs) $i]; set y [lindex $G(ys) $j]
            set h $G(h,mcon)
            lappend out [list mcon $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
        }
        foreach p $G(pads,$net) {
            lassign $p i j
            set x [lindex $G(xs) $i]; set y [lindex $G(ys) $j]
            set c [expr {[anvil::r licon] / 2}]
            set hx $G(padhx,$i)
            lappend out [list pc $net [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]
            lappend out [list poly $net [expr {$x - $hx}] [expr {$y - $G(pad,phy)}] [expr {$x + $hx}] [expr {$y + $G(pad,phy)}]]
        }
        foreach p $G(pads,$net) {
            # the other gates of a group join the contact through a poly bar
            # as tall as the pad, across the whole group
            lassign $p i j
            set g $G(group,$i)
            if {[llength $g] < 2} continue
            set xa [lindex $G(xs) [lindex $g 0]]; set xb [lindex $G(xs) [lindex $g end]]
            set y [lindex $G(ys) $j]
            lappend out [list poly $net [expr {$xa - $G(padhx,$i)}] [expr {$y - $G(pad,phy)}] [expr {$xb + $G(padhx,$i)}] [expr {$y + $G(pad,phy)}]]
        }
    }
    lappend out {*}[anvil::_same_net_fill $out]
    return $out
}

proc anvil::_rect_minus {r cut} {
    # r minus cut as a list of rects
    lassign $r x0 y0 x1 y1
    lassign $cut cx0 cy0 cx1 cy1
    if {$cx0 >= $x1 || $cx1 <= $x0 || $cy0 >= $y1 || $cy1 <= $y0} { return [list $r] }
    set out {}
    if {$cy0 > $y0} { lappend out [list $x0 $y0 $x1 $cy0] }
    if {$cy1 < $y1} { lappend out [list $x0 $cy1 $x1 $y1] }
    set my0 [expr {max($y0, $cy0)}]; set my1 [expr {min($y1, $cy1)}]
    if {$cx0 > $x0} { lappend out [list $x0 $my0 $cx0 $my1] }
    if {$cx1 < $x1} { lappend out [list $cx1 $my0 $x1 $my1] }
    return $out
}

proc anvil::_covered {r rects} {
    # is rect r (possibly degenerate) covered by the union of rects?
    lassign $r x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        set mx [expr {($x0 + $x1) / 2.0}]; set my [expr {($y0 + $y1) / 2.0}]
        foreach q $rects {
            lassign $q a0 b0 a1 b1
            if {$mx >= $a0 && $mx <= $a1 && $my >= $b0 && $my <= $b1} { return 1 }
        }
        return 0
    }
    # a rect apart from r (no overlap) leaves every piece of r as it is:
    # only those that overlap r are taken away, in their order
    set left [list $r]
    foreach q $rects {
        lassign $q cx0 cy0 cx1 cy1
        if {$cx0 >= $x1 || $cx1 <= $x0 || $cy0 >= $y1 || $cy1 <= $y0} continue
        set next {}
        foreach p $left { lappend next {*}[anvil::_rect_minus $p $q] }
        set left $next
        if {![llength $left]} { return 1 }
    }
    return [expr {[llength $left] == 0}]
}

proc anvil::_same_net_fill {shapes} {
    # two parts of one net closer than spacing with nothing of the net
    # between them would be a notch: fill the gap.  Poly pads of one net at
    # one height on neighbouring gates become one bar this way.
    variable G
    set fill {}
    set byl {}
    foreach s $shapes {
        lassign $s layer net
        if {$layer ni {li m1 poly}} continue
        dict lappend byl "$layer $net" [lrange $s 2 5]
    }
    # fixed shapes count too, also of nets with nothing routed (a supply's
    # contact li beside its strap)
    foreach f $G(fixed) {
        lassign $f layer net rect
        if {$layer in {li m1 poly}} { dict lappend byl "$layer $net" $rect }
    }
    dict for {key rects} $byl {
        lassign $key layer net
        switch -- $layer {
            li   { set s $G(li_s);   set wmin [anvil::r li_w] }
            m1   { set s $G(m1_s);   set wmin [anvil::r m1_w] }
            poly { set s $G(poly_s); set wmin [anvil::r poly_w] }
        }
        # the other nets' shapes on this layer: a fill widened to the
        # layer's width must keep its spacing to them
        set others {}
        dict for {k2 r2} $byl {
            if {[lindex $k2 0] eq $layer && [lindex $k2 1] ne $net} { lappend others {*}$r2 }
        }
        set n [llength $rects]
        for {set a 0} {$a < $n} {incr a} {
            lassign [lindex $rects $a] ax0 ay0 ax1 ay1
            for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
                lassign [lindex $rects $b] bx0 by0 bx1 by1
                set gx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
                set gy [expr {max($by0 - $ay1, $ay0 - $by1)}]
                if {$gx <= 0 && $gy <= 0} continue
                if {$gx >= $s || $gy >= $s} continue
                if {$gx > 0 && $gy > 0 && $gx * $gx + $gy * $gy >= $s * $s} continue
                set rx0 [expr {min($ax1, $bx1)}]; set rx1 [expr {max($ax0, $bx0)}]
                set ry0 [expr {min($ay1, $by1)}]; set ry1 [expr {max($ay0, $by0)}]
                if {$gx <= 0} { set rx0 [expr {max($ax0, $bx0)}]; set rx1 [expr {min($ax1, $bx1)}] }
                if {$gy <= 0} { set ry0 [expr {max($ay0, $by0)}]; set ry1 [expr {min($ay1, $by1)}] }
                set r [list $rx0 $ry0 $rx1 $ry1]
                if {[anvil::_covered $r $rects]} continue
                if {$gx > 0 && $gy > 0} {
                    # corner to corner: fine where the net already bounds the
                    # region on two adjacent sides (a concave corner)
                    set eb [anvil::_covered [list $rx0 $ry0 $rx1 $ry0] $rects]
                    set et [anvil::_covered [list $rx0 $ry1 $rx1 $ry1] $rects]
                    set el [anvil::_covered [list $rx0 $ry0 $rx0 $ry1] $rects]
                    set er [anvil::_covered [list $rx1 $ry0 $rx1 $ry1] $rects]
                    if {($eb || $et) && ($el || $er)} continue
                }
                if {$rx1 <= $rx0 || $ry1 <= $ry0} continue
                set f [anvil::_fill_width [list $rx0 $ry0 $rx1 $ry1] $wmin $s $others]
                lappend fill [list $layer $net {*}$f]
                lappend rects $f
                incr n
            }
        }
    }
    return $fill
}

proc anvil::_fill_width {r wmin s others} {
    # a notch fill narrower than the layer's width (two parts of a net that
    # overlap by a sliver) grows to the width, on whichever side keeps the
    # spacing to every other net; as it is when no side does (DRC shows it)
    lassign $r x0 y0 x1 y1
    set xs [list [list $x0 $x1]]
    set ys [list [list $y0 $y1]]
    if {$x1 - $x0 < $wmin} {
        set c [expr {($x0 + $x1) / 2}]
        # first choice: wide enough to overlap each part by the width
        set xs [list [list [expr {$x1 - $wmin}] [expr {$x0 + $wmin}]] \
            [list $x0 [expr {$x0 + $wmin}]] [list [expr {$x1 - $wmin}] $x1] \
            [list [expr {$c - $wmin / 2}] [expr {$c - $wmin / 2 + $wmin}]]]
    }
    if {$y1 - $y0 < $wmin} {
        set c [expr {($y0 + $y1) / 2}]
        set ys [list [list [expr {$y1 - $wmin}] [expr {$y0 + $wmin}]] \
            [list $y0 [expr {$y0 + $wmin}]] [list [expr {$y1 - $wmin}] $y1] \
            [list [expr {$c - $wmin / 2}] [expr {$c - $wmin / 2 + $wmin}]]]
    }
    if {[llength $xs] == 1 && [llength $ys] == 1} { return $r }
    foreach xr $xs {
        foreach yr $ys {
            lassign $xr a0 a1
            lassign $yr b0 b1
            set ok 1
            foreach q $others {
                lassign $q q0 q1 q2 q3
                set gx [expr {max($q0 - $a1, $a0 - $q2)}]
                set gy [expr {max($q1 - $b1, $b0 - $q3)}]
                if {!($gx >= $s || $gy >= $s || ($gx > 0 && $gy > 0 && $gx * $gx + $gy * $gy >= $s * $s))} {
                    set ok 0; break
                }
            }
            if {$ok} { return [list $a0 $b0 $a1 $b1] }
        }
    }
    return $r
}

proc anvil::route_selfcheck {cell shapes} {
    # spacing between different nets on li, met1 and poly pads, drawn and
    # fixed shapes; and mcon to mcon
    variable G
    set all $shapes
    foreach f $G(fixed) {
        lassign $f layer net rect
        lappend all [list $layer $net {*}$rect]
    }
    set bad {}
    foreach layer {li m1 poly mcon} s [list $G(li_s) $G(m1_s) $G(poly_s) $G(mcon_s)] {
        set rs {}
        foreach r $all { if {[lindex $r 0] eq $layer} { lappend rs $r } }
        # every pair a < b closer than s in x (a sweep over the shapes in
        # order of x0: a pair farther apart in x keeps the spacing), each
        # checked as before; the faults in the order of a, then b
        set n [llength $rs]
        set keyed {}
        for {set a 0} {$a < $n} {incr a} { lappend keyed [list $a [lindex $rs $a 2]] }
        set order [lmap e [lsort -real -index 1 $keyed] {lindex $e 0}]
        set faults {}
        for {set p 0} {$p < $n} {incr p} {
            set ia [lindex $order $p]
            set ex1 [lindex $rs $ia 4]
            for {set t [expr {$p + 1}]} {$t < $n} {incr t} {
                set ib [lindex $order $t]
                if {[lindex $rs $ib 2] - $ex1 >= $s} break
                if {$ia < $ib} { set a $ia; set b $ib } else { set a $ib; set b $ia }
                lassign [lindex $rs $a] - na ax0 ay0 ax1 ay1
                lassign [lindex $rs $b] - nb bx0 by0 bx1 by1
                if {$na eq $nb && $layer ne "mcon"} continue
                set gx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
                set gy [expr {max($by0 - $ay1, $ay0 - $by1)}]
                if {$layer eq "mcon" && $gx < 0 && $gy < 0} continue
                set ok [expr {$gx >= $s || $gy >= $s || ($gx > 0 && $gy > 0 && $gx * $gx + $gy * $gy >= $s * $s)}]
                if {!$ok} { lappend faults [list $a $b] }
            }
        }
        foreach f [lsort -integer -index 0 [lsort -integer -index 1 $faults]] {
            lassign $f a b
            set na [lindex $rs $a 1]; set nb [lindex $rs $b 1]
            lappend bad "$layer $na {[lmap v [lrange [lindex $rs $a] 2 5] {anvil::um $v}]} / $nb {[lmap v [lrange [lindex $rs $b] 2 5] {anvil::um $v}]}"
        }
    }
    if {[llength $bad]} {
        error "anvil: $cell: router self-check found [llength $bad] spacing faults: [join [lrange $bad 0 5] {; }]"
    }
}

proc anvil::route_map {net {layer 0}} {
    # ASCII map of the grid for one net (debugging): . free, O own,
    # letter: another net's node, # blocked or crowded for this net
    variable G
    set out {}
    for {set j [expr {$G(ny) - 1}]} {$j >= 0} {incr j -1} {
        set line [format "%6s " [anvil::um [lindex $G(ys) $j]]]
        for {set i 0} {$i < $G(nx)} {incr i} {
            set n [anvil::_node $layer $i $j]
            if {[info exists G(own,$n)] && [dict size $G(own,$n)]} {
                set o [lindex [dict keys $G(own,$n)] 0]
                set ch [expr {$o eq $net ? "O" : [string index $o 0]}]
            } elseif {$layer < 2 && [anvil::_hard_ok $net $n 0] && [anvil::_others $net $n 0] == 0} {
                set ch "."
            } else {
                set ch "#"
            }
            append line $ch
        }
        lappend out $line
    }
    return [join $out \n]
}
