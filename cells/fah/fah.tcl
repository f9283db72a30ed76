# fah -- soft-error-hardened twin of the mirror full adder fa (issue 5).
# Same logic and pins as fa (cob = !MAJ, sb = !XOR3, COUT = !cob,
# SUM = !sb).  On every node X of the -ccp set a cross-coupled inverter
# pair: inverter A (X -> X_k) at minimum size, inverter B (X_k -> X) at
# minimum width with a long nfet (it fights the pull-up stacks, the weak
# side) and a shorter pfet (it fights the nfet stacks).  The stage after a
# protected node (every device gated by it: the sum stage's cob devices and
# the COUT inverter after cob, the SUM inverter after sb) has low-Vt
# nFETs (nfet_01v8_lvt); its pFETs stay pfet_01v8: pfet_01v8_lvt, which
# must be drawn at L = 0.35 um, was measured slower on the extracted cells (tt, 10 fF: fah_1 1104 ps with
# it, 964 ps with pfet_01v8 at 0.15; hah_1 459 vs 410 ps) and its LVTN must
# keep lvtn.9 from the HVTP of kit cells around.  Core stacks n 0.42 um
# (fa's), p 0.55 um (fa: 0.42): with the wider stacks of the schematic
# sweeps (n 0.5, p 0.8..0.9) or p 0.65 the router does not converge in 120
# passes (100+ contested places); n 0.42 / p 0.55 completes: with the
# low-Vt pFETs (L 0.35) at a pitch spread of 0.08 um, with pfet_01v8 in
# the stage after cob/sb (tighter columns) not at 0.08 or 0.12 in 120
# passes, at 0.16 without a pin escape for CIN (OpenROAD pin access
# fails), at 0.20 with every pin escaped (pass 97, 49 sites), so the
# family asks for 0.20.  Measured on the
# extracted fah_1 (re-parameterised netlist, exploration only): the
# keeper's long nfet (L 4.0) fighting the 0.42 um pull-up stacks made
# every rising cob/sb ~2.5x slower than fa_1's (worst arc +268 %); p 0.55
# halves that (+141 %); a longer keeper nfet (L 8) helps little (+217 %
# at p 0.42).  The 10 % delay target is missed: the schematic sweeps met
# it only with two-finger 0.65/1.0 stacks, not tried in layout here.
# Sizes: anvil::cells::fah_size.
# Default -ccp {cob sb}: the two most error-prone nodes of fa_1 in the
# Qcrit flow (reports/qcrit_fa_1_tt.md: sb 23.8 %, cob 18.2 % of the
# failure probability).

anvil::family fah -drives {1 2} -vts {svt} -ccp {cob sb} -plain fa -circuit anvil::cells::fah -kit fa \
    -doc "hardened mirror full adder (CCP on cob, sb)" -spread 0.20

namespace eval anvil::cells {
    # sizes (um): nfet/pfet width of the carry stage (c), of the sum
    # stage's parallel part (sa) and of its A-B-CIN series part (sb);
    # output inverter per finger (the pFET as tall as the row allows, the
    # low-Vt nFET as tall as a low-Vt nFET row allows); keeper inverter A
    # (width, length) and B (width; nfet and pfet length per protected node)
    variable fah_size [dict create \
        wnc 0.42 wpc 0.55 wnsa 0.42 wpsa 0.55 wnsb 0.42 wpsb 0.55 won 0.52 wop 0.86 \
        kaw 0.42 kal 0.15 kbw 0.42 kbl,cob {4.0 1.0} kbl,sb {4.0 1.0}]
    # declaration order of the devices per drive: the placer's column
    # search starts from it.  fah_2 declares the cob keeper first (with
    # fah_1's order the placer puts sb's series stack first)
    variable fah_order [dict create \
        1 {oc ca1 ca2 cb3 cb1 cb2 sa1 sa2 sa3 sa4 sb3 sb2 sb1 os ka_cob kb_cob ka_sb kb_sb} \
        2 {kb_cob ka_cob oc ca1 ca2 cb3 cb1 cb2 sa1 sa2 sa3 sa4 sb3 sb2 sb1 os ka_sb kb_sb}]
}

proc anvil::cells::fah {drive vt ccp} {
    variable fah_size
    variable fah_order
    set sz $fah_size
    foreach k {wnc wpc wnsa wpsa wnsb wpsb won wop kaw kal kbw} { set $k [dict get $sz $k] }
    set m $drive
    # the stage after a protected node is low-Vt
    foreach x {cob sb} { set v($x) [expr {$x in $ccp ? "lvt" : "svt"}] }
    # devices {gate options}: carry stage (cob = !MAJ), mirrored pull-up
    set dev [dict create \
        ca1 [list A   -n {VGND n1}  -p {VPWR p1}  -wn $wnc -wp $wpc] \
        ca2 [list B   -n {n1 cob}   -p {p1 cob}   -wn $wnc -wp $wpc] \
        cb1 [list A   -n {VGND n2}  -p {VPWR p2}  -wn $wnc -wp $wpc] \
        cb2 [list B   -n {VGND n2}  -p {VPWR p2}  -wn $wnc -wp $wpc] \
        cb3 [list CIN -n {n2 cob}   -p {p2 cob}   -wn $wnc -wp $wpc]]
    # sum stage (sb = !XOR3)
    dict set dev sa1 [list A   -n {VGND n3}  -p {VPWR p3}  -wn $wnsa -wp $wpsa]
    dict set dev sa2 [list B   -n {VGND n3}  -p {VPWR p3}  -wn $wnsa -wp $wpsa]
    dict set dev sa3 [list CIN -n {VGND n3}  -p {VPWR p3}  -wn $wnsa -wp $wpsa]
    dict set dev sa4 [list cob -n {n3 sb}    -p {p3 sb}    -wn $wnsa -wp $wpsa -vtn $v(cob)]
    dict set dev sb1 [list A   -n {VGND n4}  -p {VPWR p4}  -wn $wnsb -wp $wpsb]
    dict set dev sb2 [list B   -n {n4 n5}    -p {p4 p5}    -wn $wnsb -wp $wpsb]
    dict set dev sb3 [list CIN -n {n5 sb}    -p {p5 sb}    -wn $wnsb -wp $wpsb]
    # output inverters
    dict set dev oc [list cob -n {VGND COUT} -p {VPWR COUT} -wn $won -wp $wop -m $m -vtn $v(cob)]
    dict set dev os [list sb  -n {VGND SUM}  -p {VPWR SUM}  -wn $won -wp $wop -m $m -vtn $v(sb)]
    # keeper pairs: inverter A ka_X (X -> X_k), inverter B kb_X (X_k -> X)
    foreach x $ccp {
        if {[dict exists $sz kbl,$x]} { lassign [dict get $sz kbl,$x] ln lp } else { lassign [dict get $sz kbl,cob] ln lp }
        dict set dev ka_$x [list $x -n [list VGND ${x}_k] -p [list VPWR ${x}_k] -wn $kaw -wp $kaw -ln $kal -lp $kal]
        dict set dev kb_$x [list ${x}_k -n [list VGND $x] -p [list VPWR $x] -wn $kbw -wp $kbw -ln $ln -lp $lp]
    }
    set order [dict get $fah_order [expr {[dict exists $fah_order $drive] ? $drive : 1}]]
    foreach name [dict keys $dev] { if {$name ni $order} { lappend order $name } }
    foreach name $order {
        if {[dict exists $dev $name]} { anvil::cmos $name {*}[dict get $dev $name] }
    }
    # nets
    anvil::nodes cob sb n1 n2 n3 n4 n5 p1 p2 p3 p4 p5
    foreach x $ccp { anvil::nodes ${x}_k }
    # pins
    anvil::pins -in {A B CIN} -out {COUT SUM}
}
