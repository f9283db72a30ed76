# cmp42h -- soft-error-hardened twin of the 4:2 compressor cmp42 (issue 5).
# Same logic and pins as cmp42 (two mirror full adders: X1 X2 X3 -> cob1 =
# !COUT, sb1 = !S1, s1 = !sb1; s1 X4 CIN -> cob2 = !CARRY, sb2 = !SUM).
# On every node X of the -ccp set a cross-coupled inverter pair: inverter
# A (X -> X_k) at minimum size, inverter B (X_k -> X) at minimum width with
# a long nfet (it fights the pull-up stacks) and a short pfet (it fights
# the nfet stacks).  The stage after a protected node (every device gated
# by it: fs4/oc after cob1, is1 after sb1, gs4/ocy after cob2, osm after
# sb2) has low-Vt nFETs (nfet_01v8_lvt); its pFETs stay pfet_01v8 (as in
# fah: pfet_01v8_lvt at its L = 0.35 um is slower).  Core stacks n 0.42 /
# p 0.55 um (cmp42's): with the wider stacks of the schematic sweeps
# (n 0.5..0.55 / p 0.8..0.9) the router stayed at 250..400 contested
# places after 15..30 passes at a spread of 0.08 (two good orders); at
# n 0.42 / p 0.55 and this order it converges at a spread of 0.12 um (pass
# 79, 92 sites; at 0.08 still 80..300 after 97 passes), so the family asks
# for that spread (sizes:
# anvil::cells::cmp42h_size, order: anvil::cells::cmp42h_order).
# Default -ccp {sb1 sb2 cob1 cob2}: the most error-prone nodes of cmp42_1
# in the Qcrit flow (reports/qcrit_cmp42_1_tt.md).

anvil::family cmp42h -drives {1} -vts {svt} -ccp {sb1 sb2 cob1 cob2} -plain cmp42 \
    -circuit anvil::cells::cmp42h -kit fa -doc "hardened 4:2 compressor (CCP on sb1, sb2, cob1, cob2)" -spread 0.12

namespace eval anvil::cells {
    # sizes (um): nfet/pfet width of the carry stages (c), of the sum
    # stages' parallel part (sa) and of their series part (sb); output
    # inverters per finger; the s1 inverter; keeper inverter A (width,
    # length) and B (width, nfet and pfet length)
    variable cmp42h_size [dict create \
        wnc 0.42 wpc 0.55 wnsa 0.42 wpsa 0.55 wnsb 0.42 wpsb 0.55 won 0.52 wop 0.75 \
        wisn 0.5 wisp 0.86 mis 1 \
        kaw 0.42 kal 0.15 kbw 0.42 kbln 4.0 kblp 1.0]
    # declaration order of the devices per drive: the placer's column
    # search starts from it.  Drive 1: each adder's carry stage, its
    # cob keeper, sum stage and output stages in turn (a placement found by
    # a search over declaration orders: at most 6 nets across any column
    # gap, 153 net-columns in all); declared in circuit order (fc1 fc2
    # ...) the placer interleaves the two adders (9 nets across a gap)
    variable cmp42h_order [dict create 1 {fc2 fc1 fc3 fc4 ka_cob1 fc5 kb_cob1 fs3 fs1 fs2 fs4 fs7 fs6 fs5 oc kb_sb1 gc4 gc3 ka_sb1 is1 gc5 kb_cob2 ka_cob2 ocy gc1 gc2 gs3 gs2 gs1 gs4 gs5 gs6 gs7 kb_sb2 ka_sb2 osm}]
}

proc anvil::cells::cmp42h {drive vt ccp} {
    variable cmp42h_size
    variable cmp42h_order
    set sz $cmp42h_size
    foreach k {wnc wpc wnsa wpsa wnsb wpsb won wop} { set $k [dict get $sz $k] }
    foreach x {cob1 sb1 cob2 sb2} { set v($x) [expr {$x in $ccp ? "lvt" : "svt"}] }
    set dev [dict create]
    # devices: first adder, carry stage (cob1 = !MAJ(X1,X2,X3))
    dict set dev fc1 [list X1 -n {VGND a1}  -p {VPWR b1}  -wn $wnc -wp $wpc]
    dict set dev fc2 [list X2 -n {a1 cob1}  -p {b1 cob1}  -wn $wnc -wp $wpc]
    dict set dev fc3 [list X1 -n {VGND a2}  -p {VPWR b2}  -wn $wnc -wp $wpc]
    dict set dev fc4 [list X2 -n {VGND a2}  -p {VPWR b2}  -wn $wnc -wp $wpc]
    dict set dev fc5 [list X3 -n {a2 cob1}  -p {b2 cob1}  -wn $wnc -wp $wpc]
    # first adder, sum stage (sb1 = !(X1 ^ X2 ^ X3))
    dict set dev fs1 [list X1 -n {VGND a3}  -p {VPWR b3}  -wn $wnsa -wp $wpsa]
    dict set dev fs2 [list X2 -n {VGND a3}  -p {VPWR b3}  -wn $wnsa -wp $wpsa]
    dict set dev fs3 [list X3 -n {VGND a3}  -p {VPWR b3}  -wn $wnsa -wp $wpsa]
    dict set dev fs4 [list cob1 -n {a3 sb1} -p {b3 sb1}   -wn $wnsa -wp $wpsa -vtn $v(cob1)]
    dict set dev fs5 [list X1 -n {VGND a4}  -p {VPWR b4}  -wn $wnsb -wp $wpsb]
    dict set dev fs6 [list X2 -n {a4 a5}    -p {b4 b5}    -wn $wnsb -wp $wpsb]
    dict set dev fs7 [list X3 -n {a5 sb1}   -p {b5 sb1}   -wn $wnsb -wp $wpsb]
    # COUT and S1
    dict set dev oc [list cob1 -n {VGND COUT} -p {VPWR COUT} -wn $won -wp $wop -m $drive -vtn $v(cob1)]
    dict set dev is1 [list sb1 -n {VGND s1}   -p {VPWR s1}   -wn [dict get $sz wisn] -wp [dict get $sz wisp] \
        -m [dict get $sz mis] -vtn $v(sb1)]
    # second adder, carry stage (cob2 = !MAJ(s1,X4,CIN))
    dict set dev gc1 [list s1  -n {VGND c1}  -p {VPWR d1}  -wn $wnc -wp $wpc]
    dict set dev gc2 [list X4  -n {c1 cob2}  -p {d1 cob2}  -wn $wnc -wp $wpc]
    dict set dev gc3 [list s1  -n {VGND c2}  -p {VPWR d2}  -wn $wnc -wp $wpc]
    dict set dev gc4 [list X4  -n {VGND c2}  -p {VPWR d2}  -wn $wnc -wp $wpc]
    dict set dev gc5 [list CIN -n {c2 cob2}  -p {d2 cob2}  -wn $wnc -wp $wpc]
    # second adder, sum stage (sb2 = !SUM)
    dict set dev gs1 [list s1  -n {VGND c3}  -p {VPWR d3}  -wn $wnsa -wp $wpsa]
    dict set dev gs2 [list X4  -n {VGND c3}  -p {VPWR d3}  -wn $wnsa -wp $wpsa]
    dict set dev gs3 [list CIN -n {VGND c3}  -p {VPWR d3}  -wn $wnsa -wp $wpsa]
    dict set dev gs4 [list cob2 -n {c3 sb2}  -p {d3 sb2}   -wn $wnsa -wp $wpsa -vtn $v(cob2)]
    dict set dev gs5 [list s1  -n {VGND c4}  -p {VPWR d4}  -wn $wnsb -wp $wpsb]
    dict set dev gs6 [list X4  -n {c4 c5}    -p {d4 d5}    -wn $wnsb -wp $wpsb]
    dict set dev gs7 [list CIN -n {c5 sb2}   -p {d5 sb2}   -wn $wnsb -wp $wpsb]
    # CARRY and SUM
    dict set dev ocy [list cob2 -n {VGND CARRY} -p {VPWR CARRY} -wn $won -wp $wop -m $drive -vtn $v(cob2)]
    dict set dev osm [list sb2  -n {VGND SUM}   -p {VPWR SUM}   -wn $won -wp $wop -m $drive -vtn $v(sb2)]
    # keeper pairs: inverter A ka_X (X -> X_k), inverter B kb_X (X_k -> X)
    set aw [dict get $sz kaw]; set al [dict get $sz kal]; set bw [dict get $sz kbw]
    foreach x $ccp {
        dict set dev ka_$x [list $x -n [list VGND ${x}_k] -p [list VPWR ${x}_k] -wn $aw -wp $aw -ln $al -lp $al]
        dict set dev kb_$x [list ${x}_k -n [list VGND $x] -p [list VPWR $x] -wn $bw -wp $bw \
            -ln [dict get $sz kbln] -lp [dict get $sz kblp]]
    }
    # declared in the drive's order (the placer's column search starts
    # from it), then any device the order does not name
    set order {}
    if {[dict exists $cmp42h_order $drive]} { set order [dict get $cmp42h_order $drive] }
    foreach name [dict keys $dev] { if {$name ni $order} { lappend order $name } }
    foreach name $order {
        if {[dict exists $dev $name]} { anvil::cmos $name {*}[dict get $dev $name] }
    }
    # nets
    anvil::nodes cob1 sb1 s1 cob2 sb2 a1 a2 a3 a4 a5 b1 b2 b3 b4 b5 c1 c2 c3 c4 c5 d1 d2 d3 d4 d5
    foreach x $ccp { anvil::nodes ${x}_k }
    # pins
    anvil::pins -in {X1 X2 X3 X4 CIN} -out {SUM CARRY COUT}
}
