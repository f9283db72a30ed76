# place.tcl -- column order, column x positions and poly contact heights.
#
# Columns are ordered like an Euler path through the nFET and pFET diffusion
# graphs at once, so that neighbouring devices share a source/drain contact
# in both rows; a gap that cannot be shared costs a diffusion break.  Then
# every column gets its x and every gate its poly contact height (all in du).

namespace eval anvil {
    variable P
    array set P {}
}

# --- oriented column views -------------------------------------------------

proc anvil::_side {col row side flip} {
    set d [dict get $col $row]
    if {$d eq {}} { return {} }
    if {$flip} { set side [expr {$side eq "left" ? "right" : "left"}] }
    return [dict get $d $side]
}

proc anvil::_join_cost {a fa b fb} {
    # 0 when a (flip fa) and b (flip fb) can share their touching contacts in
    # every row that both have, 1 when the gap needs a diffusion break
    foreach row {n p} {
        set r [anvil::_side $a $row right $fa]
        set l [anvil::_side $b $row left $fb]
        if {$r eq {} || $l eq {}} continue
        if {$r ne $l} { return 1 }
        # a shared contact must not join different threshold implants
        if {[anvil::_vt [dict get $a $row]] ne [anvil::_vt [dict get $b $row]]} { return 0 }
    }
    return 0
}

proc anvil::_vt {dev} { return [expr {[string match *_lvt [dict get $dev type]] ? "lvt" : "svt"}] }

# --- ordering: branch and bound over Euler-like chains ----------------------

proc anvil::order_columns {cols {limit 12000}} {
    # returns {{index flip} ...}: an order with the fewest diffusion breaks
    # found within $limit search steps (deterministic)
    variable _ord
    set n [llength $cols]
    array unset _ord
    set _ord(cols) $cols
    set _ord(n) $n
    set _ord(best) {}
    set _ord(bestcost) 1e9
    set _ord(bestspan) 1e9
    set _ord(steps) 0
    set _ord(limit) $limit
    # signature of a column, to skip exchanging identical twins
    for {set i 0} {$i < $n} {incr i} {
        set c [lindex $cols $i]
        set _ord(sig,$i) [list [dict get $c gate] [anvil::_colsig [dict get $c n]] [anvil::_colsig [dict get $c p]]]
    }
    set used [lrepeat $n 0]
    # every start column and orientation gets an equal share of the search
    set starts {}
    for {set i 0} {$i < $n} {incr i} {
        if {[anvil::_twin_seen $i $used {}]} continue
        lappend starts [list $i 0] [list $i 1]
    }
    set share [expr {max(200, $limit / [llength $starts])}]
    foreach st $starts {
        lassign $st i f
        set _ord(steps) 0
        set _ord(limit) $share
        lset used $i 1
        anvil::_ord_dfs [list [list $i $f]] $used 0
        lset used $i 0
    }
    return $_ord(best)
}

proc anvil::_colsig {d} {
    if {$d eq {}} { return {} }
    return [list [dict get $d type] [dict get $d w] [lsort [list [dict get $d left] [dict get $d right]]]]
}

proc anvil::_twin_seen {i used tried} {
    # true if an unused column with the same signature and a lower index exists
    variable _ord
    for {set j 0} {$j < $i} {incr j} {
        if {[lindex $used $j]} continue
        if {$_ord(sig,$j) eq $_ord(sig,$i)} { return 1 }
    }
    return 0
}

proc anvil::_ord_dfs {seq used cost} {
    variable _ord
    incr _ord(steps)
    if {$cost > $_ord(bestcost)} return
    if {[llength $seq] == $_ord(n)} {
        set span [anvil::_order_span $seq]
        if {$cost < $_ord(bestcost) || ($cost == $_ord(bestcost) && $span < $_ord(bestspan))} {
            set _ord(best) $seq
            set _ord(bestcost) $cost
            set _ord(bestspan) $span
        }
        return
    }
    if {$_ord(steps) > $_ord(limit)} return
    lassign [lindex $seq end] li lf
    set a [lindex $_ord(cols) $li]
    set free {}
    set costly {}
    for {set j 0} {$j < $_ord(n)} {incr j} {
        if {[lindex $used $j]} continue
        if {[anvil::_twin_seen $j $used {}]} continue
        set b [lindex $_ord(cols) $j]
        foreach f {0 1} {
            if {[anvil::_join_cost $a $lf $b $f] == 0} {
                lappend free [list $j $f]
            } else {
                lappend costly [list $j $f]
            }
        }
    }
    foreach cand [concat $free $costly] {
        lassign $cand j f
        set c [expr {$cost + ([lsearch -exact $free $cand] >= 0 ? 0 : 1)}]
        if {$c > $_ord(bestcost)} continue
        lset used $j 1
        anvil::_ord_dfs [concat $seq [list $cand]] $used $c
        lset used $j 0
        if {$_ord(steps) > $_ord(limit)} return
    }
}

proc anvil::_order_span {seq} {
    # routing estimate of an order: nets passing over a contact column that
    # a net must cross the channel at weigh most, then the index span
    # every signal net covers
    variable _ord
    set oc {}
    foreach e $seq {
        lassign $e i f
        set c [lindex $_ord(cols) $i]
        if {$f} {
            foreach row {n p} {
                set d [dict get $c $row]
                if {$d eq {}} continue
                set l [dict get $d left]
                dict set d left [dict get $d right]
                dict set d right $l
                dict set c $row $d
            }
        }
        lappend oc $c
    }
    array set lo {}; array set hi {}
    set k 0
    foreach c $oc {
        set nets [list [dict get $c gate]]
        foreach row {n p} {
            set d [dict get $c $row]
            if {$d ne {}} { lappend nets [dict get $d left] [dict get $d right] }
        }
        foreach net $nets {
            if {$net in {VGND VPWR}} continue
            if {![info exists lo($net)]} { set lo($net) $k }
            set hi($net) $k
        }
        incr k
    }
    set s 0
    foreach net [array names lo] { incr s [expr {$hi($net) - $lo($net)}] }
    # crossings: every net passing a slot where another net changes rows
    set cross 0
    for {set k 0} {$k < [llength $oc] - 1} {incr k} {
        set net [anvil::_slot_cross $oc $k]
        if {$net eq {}} continue
        foreach x [array names lo] {
            if {$x ne $net && $lo($x) <= $k && $hi($x) > $k} { incr cross }
        }
    }
    return [expr {1000 * $cross + $s}]
}

# --- geometry of a placed row ----------------------------------------------

proc anvil::_hl {dev} { return [expr {[anvil::du [dict get $dev l]] / 2}] }

proc anvil::_gap {a fa b fb} {
    # minimum centre distance (du) between oriented columns a and b, and
    # whether each row shares its contact: returns {gap shareN shareP}
    set g2c [anvil::r gate_to_diffcont]
    set dext [anvil::r diff_extension]
    set gap 0
    set share {}
    foreach row {n p} {
        set da [dict get $a $row]
        set db [dict get $b $row]
        if {$da eq {} || $db eq {}} {
            lappend share 0
            # a lone gate still keeps poly spacing and its diffusion ends
            if {$da ne {}} { set gap [expr {max($gap, [anvil::_hl $da] + $dext + [anvil::r diff_s])}] }
            if {$db ne {}} { set gap [expr {max($gap, [anvil::_hl $db] + $dext + [anvil::r diff_s])}] }
            continue
        }
        set hla [anvil::_hl $da]
        set hlb [anvil::_hl $db]
        set r [anvil::_side $a $row right $fa]
        set l [anvil::_side $b $row left $fb]
        if {$r eq $l} {
            set d [expr {$hla + 2 * $g2c + $hlb}]
            # a wider diffusion ends at the narrower device's gate: keep it
            # poly-to-diffusion spacing away from that gate's poly
            if {[dict get $da w] != [dict get $db w]} { incr d [anvil::r poly_to_diff] }
            lappend share 1
        } else {
            set d [expr {$hla + 2 * $dext + [anvil::r diff_s] + $hlb}]
            lappend share 0
        }
        if {[anvil::_vt $da] ne [anvil::_vt $db]} {
            set d [expr {max($d, $hla + [anvil::r lvt_sd_space] + $hlb)}]
        }
        set gap [expr {max($gap, $d)}]
    }
    return [list $gap {*}$share]
}

proc anvil::_diff_y {row w} {
    # diffusion bottom/top (du) of a device of width w in row n or p: nFETs
    # up from the row's bottom (higher in a cell with low-Vt nFETs), pFETs
    # down from the row's top (hvtp.4 under the HVTP strip)
    if {$row eq "n"} {
        set y0 [anvil::r [expr {[anvil::nhigh] ? "ndiff_y0_lvt" : "ndiff_y0"}]]
        return [list $y0 [expr {$y0 + [anvil::du $w]}]]
    }
    set y1 [anvil::r pdiff_y1]
    return [list [expr {$y1 - [anvil::du $w]}] $y1]
}

proc anvil::nhigh {} {
    # does the cell being built draw its nFET row high (a low-Vt nFET in it)?
    variable C
    return [expr {[info exists C(nhigh)] && $C(nhigh)}]
}

proc anvil::fet_wmax {row} {
    # widest finger (um) of a row: pFETs between the row's top and the
    # nwell enclosure of pdiff above the nwell's bottom edge; nFETs between
    # the row's bottom and nsdm's enclosure of ndiff under nsdm's top edge
    # (an even number of grid steps: the generator centres the device)
    if {$row eq "p"} {
        set w [expr {[anvil::r pdiff_y1] - [anvil::r nwell_y0] - [anvil::r nwell_encl_pdiff]}]
    } else {
        set y0 [anvil::r [expr {[anvil::nhigh] ? "ndiff_y0_lvt" : "ndiff_y0"}]]
        set w [expr {[anvil::r nsdm_y1] - [anvil::r nsdm_encl_ndiff] - $y0}]
    }
    return [anvil::um [expr {$w - $w % 2}]]
}

proc anvil::lvt_edge_clear {} {
    # distance (du) a low-Vt gate keeps from the cell's left and right edges:
    # its LVTN keeps lvtn.9 from the HVTP a kit neighbour draws to its edge
    return [expr {[anvil::r lvtn_encl_gate] + [anvil::r lvtn_hvtp_s]}]
}

proc anvil::_contact_window {row w} {
    # y range (du) a contact's li should stay inside: clear of the li rail by
    # li spacing, and no further into the channel than its diffusion edge or
    # the channel limits that leave room for poly contacts and li between
    set rail [expr {[anvil::r li_rail_h] / 2 + [anvil::r li_s]}]
    lassign [anvil::_diff_y $row $w] y0 y1
    if {$row eq "n"} { return [list $rail [expr {min($y1, [anvil::r ncontact_li_top])}]] }
    return [list [expr {max($y0, [anvil::r pcontact_li_bot])}] [expr {[anvil::r row] - $rail}]]
}

proc anvil::diffcov {row w} {
    # contact coverage (percent): as much of the diffusion as fits inside the
    # contact window, centred as the generator centres it
    set wd [anvil::du $w]
    set cdw [expr {$wd - 2 * [anvil::r diff_surround]}]
    set ms [anvil::r metal_surround]
    lassign [anvil::_diff_y $row $w] y0 y1
    lassign [anvil::_contact_window $row $w] lo hi
    set c [expr {($y0 + $y1) / 2.0}]
    set half [expr {min($c - $lo, $hi - $c) - $ms}]
    set h [expr {2 * int(floor($half))}]
    set h [expr {min($h, $cdw)}]
    # a wide device keeps at least one contact at its centre
    set h [expr {max($h, min($cdw, [anvil::r contact_size]))}]
    if {$h < [anvil::r contact_size]} {
        error "anvil: a $row-row device of W=$w um cannot hold a contact clear of the rail"
    }
    return [expr {100.0 * $h / $cdw}]
}

proc anvil::_contact_li_y {row w} {
    # y extent (du) of the generator's contact li for a device of width w
    lassign [anvil::_diff_y $row $w] y0 y1
    set cdw [expr {([anvil::du $w] - 2 * [anvil::r diff_surround]) * [anvil::diffcov $row $w] / 100.0}]
    set cdw [expr {max($cdw, [anvil::r contact_size])}]
    set c [expr {($y0 + $y1) / 2.0}]
    set ms [anvil::r metal_surround]
    return [list [expr {int(floor($c - $cdw / 2.0 - $ms))}] [expr {int(ceil($c + $cdw / 2.0 + $ms))}]]
}

# --- poly contact (pad) geometry ---------------------------------------------

proc anvil::pad_size {} {
    # poly pad, licon and li pad half sizes (du): {polyhx polyhy lihx lihy}
    set c [expr {[anvil::r licon] / 2}]
    return [list [expr {$c + [anvil::r poly_encl_pc]}] [expr {$c + [anvil::r poly_encl_pc_dir]}] \
                 [expr {$c + [anvil::r li_encl_dir]}] $c]
}

proc anvil::_col_hl {col} {
    set h 0
    foreach row {n p} {
        set d [dict get $col $row]
        if {$d ne {}} { set h [expr {max($h, [anvil::_hl $d])}] }
    }
    return $h
}

proc anvil::_pad_window {k xs cols {pw {}}} {
    # allowed pad centre heights {lo hi} (du) for column k from every diffusion
    # and contact li near enough to matter; pw: half width of the poly pad
    # (default: as wide as the column's widest gate, as the router draws it)
    lassign [anvil::pad_size] phx phy lhx lhy
    set c [expr {[anvil::r licon] / 2}]
    # the li pad keeps li spacing from the li rails (a column with one
    # device has no diffusion on the other side to bound it)
    set lo [expr {[anvil::r li_rail_h] / 2 + [anvil::r li_s] + $lhy}]
    set hi [expr {[anvil::r row] - $lo}]
    set x [lindex $xs $k]
    if {$pw eq {}} { set pw [expr {max($phx, [anvil::_col_hl [lindex $cols $k]])}] }
    set n [llength $cols]
    for {set j [expr {max(0, $k - 2)}]} {$j <= min($n - 1, $k + 2)} {incr j} {
        set col [lindex $cols $j]
        set xj [lindex $xs $j]
        foreach row {n p} {
            set d [dict get $col $row]
            if {$d eq {}} continue
            set hl [anvil::_hl $d]
            set dx0 [expr {$xj - $hl - [anvil::r diff_extension]}]
            set dx1 [expr {$xj + $hl + [anvil::r diff_extension]}]
            lassign [anvil::_diff_y $row [dict get $d w]] y0 y1
            lassign [anvil::_contact_li_y $row [dict get $d w]] ly0 ly1
            # horizontal distance from the licon to this diffusion
            set hx [expr {max(0, max($dx0 - ($x + $c), ($x - $c) - $dx1))}]
            set sp [expr {$row eq "n" ? [anvil::r pc_to_ndiff] : [anvil::r pc_to_pdiff]}]
            if {$hx < $sp} {
                set v [expr {$hx > 0 ? sqrt($sp * $sp - $hx * $hx) : $sp}]
                if {$row eq "n"} {
                    set lo [expr {max($lo, $y1 + $v + $c)}]
                } else {
                    set hi [expr {min($hi, $y0 - $v - $c)}]
                }
            }
            # poly pad to diffusion: the pad is as wide as the column's
            # widest gate (the router draws it so)
            set hx [expr {max(0, max($dx0 - ($x + $pw), ($x - $pw) - $dx1))}]
            if {$hx < [anvil::r poly_to_diff]} {
                if {$row eq "n"} { set lo [expr {max($lo, $y1 + [anvil::r poly_to_diff] + $phy)}] } \
                else { set hi [expr {min($hi, $y0 - [anvil::r poly_to_diff] - $phy)}] }
            }
        }
    }
    return [list [expr {int(ceil($lo))}] [expr {int(floor($hi))}]]
}

proc anvil::place {{spread 0}} {
    # order columns, space them, pick pad heights; fills anvil::P
    variable C
    variable P
    array unset P
    set cols $C(columns)
    if {[llength $cols] == 0} { error "anvil: $C(cell): the circuit has no devices" }
    set order [anvil::order_columns $cols]
    set oc {}
    foreach e $order {
        lassign $e i f
        set col [lindex $cols $i]
        if {$f} {
            foreach row {n p} {
                set d [dict get $col $row]
                if {$d eq {}} continue
                set l [dict get $d left]
                dict set d left [dict get $d right]
                dict set d right $l
                dict set col $row $d
            }
        }
        lappend oc $col
    }
    set n [llength $oc]
    # base gaps
    set gaps {}
    for {set k 0} {$k < $n - 1} {incr k} {
        lappend gaps [lindex [anvil::_gap [lindex $oc $k] 0 [lindex $oc [expr {$k + 1}]] 0] 0]
    }
    set xs [anvil::_xs_from_gaps $gaps]
    # a net that owns the same contact column in both rows crosses the
    # channel there in li when other nets pass it: its neighbours' poly
    # contacts must leave a li wire room at the column
    set cross [expr {2 * ([anvil::r li_w] + [anvil::r li_s])}]
    for {set k 0} {$k < $n - 1} {incr k} {
        set net [anvil::_slot_cross $oc $k]
        if {$net eq {} || ![anvil::_passed $oc $k $net]} continue
        lset gaps $k [expr {max([lindex $gaps $k], $cross)}]
    }
    # a wider pitch everywhere when the router asks for more room
    set gaps [lmap g $gaps {expr {$g + $spread}}]
    set xs [anvil::_xs_from_gaps $gaps]
    # neighbouring gates of different nets whose poly contact windows cannot
    # hold two pads one above the other get the pitch at which pads may sit
    # side by side
    set again 1
    while {$again} {
        set again 0
        set wins {}
        for {set k 0} {$k < $n} {incr k} { lappend wins [anvil::_pad_window $k $xs $oc] }
        for {set k 0} {$k < $n - 1} {incr k} {
            set a [lindex $oc $k]; set b [lindex $oc [expr {$k + 1}]]
            if {[dict get $a gate] eq [dict get $b gate]} continue
            lassign [lindex $wins $k] loa hia
            lassign [lindex $wins [expr {$k + 1}]] lob hib
            set g [lindex $gaps $k]
            lassign [anvil::_pad_need $a $b $g] dy free
            if {$dy == 0 || max($hia - $lob, $hib - $loa) >= $dy} continue
            if {$g < $free} {
                lset gaps $k $free
                set xs [anvil::_xs_from_gaps $gaps]
                set again 1
                break
            }
        }
    }
    # cell width: whole sites, layout centred
    set first [lindex $oc 0]; set last [lindex $oc end]
    set lm [expr {[anvil::_col_hl $first] + [anvil::r diff_extension] + [anvil::r diff_to_edge]}]
    set rm [expr {[anvil::_col_hl $last] + [anvil::r diff_extension] + [anvil::r diff_to_edge]}]
    # low-Vt gates keep their LVTN lvtn.9 away from a kit neighbour's HVTP;
    # pFET gates keep hvtp.4 from the ends of the cell's HVTP strip
    for {set k 0} {$k < $n} {incr k} {
        set col [lindex $oc $k]
        foreach row {n p} {
            set d [dict get $col $row]
            if {$d eq {}} continue
            if {[anvil::_vt $d] eq "lvt"} {
                set e [expr {[anvil::_hl $d] + [anvil::lvt_edge_clear]}]
            } elseif {$row eq "p"} {
                set e [expr {[anvil::_hl $d] + [anvil::r hvtp_end_w] + [anvil::r hvtp_pfet_s]}]
            } else continue
            set lm [expr {max($lm, $e - [lindex $xs $k])}]
            set rm [expr {max($rm, $e - ([lindex $xs end] - [lindex $xs $k]))}]
        }
    }
    set need [expr {$lm + [lindex $xs end] + $rm}]
    set site [anvil::r site]
    set sites [expr {int(ceil(double($need) / $site))}]
    set width [expr {$sites * $site}]
    set off [expr {$lm + ($width - $need) / 2}]
    set xs [lmap x $xs {expr {$x + $off}}]
    set P(cols) $oc
    set P(xs) $xs
    set P(spread) $spread
    # where each gate may take its poly contact (licon centre)
    set P(win) {}
    for {set k 0} {$k < $n} {incr k} {
        lassign [anvil::_pad_window $k $xs $oc] lo hi
        if {$lo > $hi} {
            error "anvil: $C(cell): no room for the poly contact of [dict get [lindex $oc $k] name] (gate [dict get [lindex $oc $k] gate]); narrow its devices"
        }
        lappend P(win) [list $lo $hi]
    }
    set P(sites) $sites
    set P(width) $width
    set P(breaks) [anvil::_count_breaks $oc]
    return [array get P]
}

proc anvil::_slot_cross {oc k} {
    # the signal net on both rows of the contact between columns k and k+1
    set a [lindex $oc $k]; set b [lindex $oc [expr {$k + 1}]]
    set nets {}
    foreach row {n p} {
        set da [dict get $a $row]; set db [dict get $b $row]
        if {$da eq {} || $db eq {}} { return {} }
        if {[dict get $da right] ne [dict get $db left]} { return {} }
        lappend nets [dict get $da right]
    }
    lassign $nets nn pn
    if {$nn ne $pn || $nn in [anvil::supplies]} { return {} }
    return $nn
}

proc anvil::_passed {oc k net} {
    # does another signal net have gates or contacts on both sides of the
    # contact between columns k and k+1?
    array set side {}
    set i 0
    foreach col $oc {
        set s [expr {$i <= $k ? "L" : "R"}]
        set nets [list [dict get $col gate]]
        foreach row {n p} {
            set d [dict get $col $row]
            if {$d eq {}} continue
            lappend nets [dict get $d left] [dict get $d right]
        }
        foreach x $nets {
            if {$x eq $net || $x in [anvil::supplies]} continue
            set side($x,$s) 1
        }
        incr i
    }
    foreach key [array names side *,L] {
        set x [string range $key 0 end-2]
        if {[info exists side($x,R)]} { return 1 }
    }
    return 0
}

proc anvil::_pad_need {a b gap} {
    # {dy free}: the height difference two poly pads of columns a, b need at
    # centre distance gap (0: none), and the distance at which they need none
    lassign [anvil::pad_size] phx phy
    set ha [expr {max($phx, [anvil::_col_hl $a])}]
    set hb [expr {max($phx, [anvil::_col_hl $b])}]
    set s [anvil::r poly_s]
    set free [expr {$ha + $hb + $s}]
    set xg [expr {$gap - $ha - $hb}]
    if {$xg >= $s} { return [list 0 $free] }
    set v [expr {$xg > 0 ? sqrt($s * $s - $xg * $xg) : $s}]
    return [list [expr {int(ceil(2 * $phy + $v))}] $free]
}

proc anvil::_xs_from_gaps {gaps} {
    set xs [list 0]
    set x 0
    foreach g $gaps { incr x $g; lappend xs $x }
    return $xs
}

proc anvil::_count_breaks {oc} {
    set b 0
    for {set k 0} {$k < [llength $oc] - 1} {incr k} {
        lassign [anvil::_gap [lindex $oc $k] 0 [lindex $oc [expr {$k + 1}]] 0] g sn sp
        foreach row {n p} s [list $sn $sp] {
            set da [dict get [lindex $oc $k] $row]; set db [dict get [lindex $oc [expr {$k + 1}]] $row]
            if {$da ne {} && $db ne {} && !$s} { incr b }
        }
    }
    return $b
}
