# cmp42h -- soft-error-hardened twin of the 4:2 compressor cmp42 (issue 5).
# Same logic and pins as cmp42 (two mirror full adders: X1 X2 X3 -> cob1 =
# !COUT, sb1 = !S1, s1 = !sb1; s1 X4 CIN -> cob2 = !CARRY, sb2 = !SUM).
# On every node X of the -ccp set a cross-coupled inverter pair: inverter
# A (X -> X_k) at minimum size, inverter B (X_k -> X) at minimum width with
# a long nfet (it fights the pull-up stacks) and a short pfet (it fights
# the nfet stacks).  The stage after a protected node (every device gated
# by it: fs4/oc after cob1, is1 after sb1, gs4/ocy after cob2, osm after
# sb2) has low-Vt nFETs (nfet_01v8_lvt); its pFETs stay pfet_01v8 (as in
# fah: pfet_01v8_lvt at its L = 0.35 um is slower).  The core
# stacks are wider than cmp42's where the row leaves room for the gates'
# poly contacts, as in fah (sizes: anvil::cells::cmp42h_size, schematic
# sweeps).
# Default -ccp {sb1 sb2 cob1 cob2}: the most error-prone nodes of cmp42_1
# in the Qcrit flow (reports/qcrit_cmp42_1_tt.md).

anvil::family cmp42h -drives {1} -vts {svt} -ccp {sb1 sb2 cob1 cob2} -plain cmp42 \
    -circuit anvil::cells::cmp42h -kit fa -doc "hardened 4:2 compressor (CCP on sb1, sb2, cob1, cob2)" -spread 0.04

namespace eval anvil::cells {
    # sizes (um): nfet/pfet width of the carry stages (c), of the sum
    # stages' parallel part (sa) and of their series part (sb); output
    # inverters per finger; the s1 inverter; keeper inverter A (width,
    # length) and B (width, nfet and pfet length)
    variable cmp42h_size [dict create \
        wnc 0.5 wpc 0.8 wnsa 0.5 wpsa 0.8 wnsb 0.55 wpsb 0.9 won 0.65 wop 0.75 \
        wisn 0.5 wisp 0.9 mis 1 \
        kaw 0.42 kal 0.15 kbw 0.42 kbln 4.0 kblp 1.0]
}

proc anvil::cells::cmp42h_keeper {x sz} {
    # CCP on node x: inverter A x -> x_k, inverter B x_k -> x
    set aw [dict get $sz kaw]; set al [dict get $sz kal]
    set bw [dict get $sz kbw]
    anvil::cmos ka_$x $x     -n [list VGND ${x}_k] -p [list VPWR ${x}_k] -wn $aw -wp $aw -ln $al -lp $al
    anvil::cmos kb_$x ${x}_k -n [list VGND $x]     -p [list VPWR $x]     -wn $bw -wp $bw \
        -ln [dict get $sz kbln] -lp [dict get $sz kblp]
    anvil::nodes ${x}_k
}

proc anvil::cells::cmp42h {drive vt ccp} {
    variable cmp42h_size
    set sz $cmp42h_size
    foreach k {wnc wpc wnsa wpsa wnsb wpsb won wop} { set $k [dict get $sz $k] }
    foreach x {cob1 sb1 cob2 sb2} { set v($x) [expr {$x in $ccp ? "lvt" : "svt"}] }
    # devices: first adder, carry stage (cob1 = !MAJ(X1,X2,X3))
    anvil::cmos fc1 X1 -n {VGND a1}  -p {VPWR b1}  -wn $wnc -wp $wpc
    anvil::cmos fc2 X2 -n {a1 cob1}  -p {b1 cob1}  -wn $wnc -wp $wpc
    anvil::cmos fc3 X1 -n {VGND a2}  -p {VPWR b2}  -wn $wnc -wp $wpc
    anvil::cmos fc4 X2 -n {VGND a2}  -p {VPWR b2}  -wn $wnc -wp $wpc
    anvil::cmos fc5 X3 -n {a2 cob1}  -p {b2 cob1}  -wn $wnc -wp $wpc
    # first adder, sum stage (sb1 = !(X1 ^ X2 ^ X3))
    anvil::cmos fs1 X1 -n {VGND a3}  -p {VPWR b3}  -wn $wnsa -wp $wpsa
    anvil::cmos fs2 X2 -n {VGND a3}  -p {VPWR b3}  -wn $wnsa -wp $wpsa
    anvil::cmos fs3 X3 -n {VGND a3}  -p {VPWR b3}  -wn $wnsa -wp $wpsa
    anvil::cmos fs4 cob1 -n {a3 sb1} -p {b3 sb1}   -wn $wnsa -wp $wpsa -vtn $v(cob1)
    anvil::cmos fs5 X1 -n {VGND a4}  -p {VPWR b4}  -wn $wnsb -wp $wpsb
    anvil::cmos fs6 X2 -n {a4 a5}    -p {b4 b5}    -wn $wnsb -wp $wpsb
    anvil::cmos fs7 X3 -n {a5 sb1}   -p {b5 sb1}   -wn $wnsb -wp $wpsb
    # COUT and S1
    anvil::cmos oc cob1 -n {VGND COUT} -p {VPWR COUT} -wn $won -wp $wop -m $drive -vtn $v(cob1)
    anvil::cmos is1 sb1 -n {VGND s1}   -p {VPWR s1}   -wn [dict get $sz wisn] -wp [dict get $sz wisp] \
        -m [dict get $sz mis] -vtn $v(sb1)
    # second adder, carry stage (cob2 = !MAJ(s1,X4,CIN))
    anvil::cmos gc1 s1  -n {VGND c1}  -p {VPWR d1}  -wn $wnc -wp $wpc
    anvil::cmos gc2 X4  -n {c1 cob2}  -p {d1 cob2}  -wn $wnc -wp $wpc
    anvil::cmos gc3 s1  -n {VGND c2}  -p {VPWR d2}  -wn $wnc -wp $wpc
    anvil::cmos gc4 X4  -n {VGND c2}  -p {VPWR d2}  -wn $wnc -wp $wpc
    anvil::cmos gc5 CIN -n {c2 cob2}  -p {d2 cob2}  -wn $wnc -wp $wpc
    # second adder, sum stage (sb2 = !SUM)
    anvil::cmos gs1 s1  -n {VGND c3}  -p {VPWR d3}  -wn $wnsa -wp $wpsa
    anvil::cmos gs2 X4  -n {VGND c3}  -p {VPWR d3}  -wn $wnsa -wp $wpsa
    anvil::cmos gs3 CIN -n {VGND c3}  -p {VPWR d3}  -wn $wnsa -wp $wpsa
    anvil::cmos gs4 cob2 -n {c3 sb2}  -p {d3 sb2}   -wn $wnsa -wp $wpsa -vtn $v(cob2)
    anvil::cmos gs5 s1  -n {VGND c4}  -p {VPWR d4}  -wn $wnsb -wp $wpsb
    anvil::cmos gs6 X4  -n {c4 c5}    -p {d4 d5}    -wn $wnsb -wp $wpsb
    anvil::cmos gs7 CIN -n {c5 sb2}   -p {d5 sb2}   -wn $wnsb -wp $wpsb
    # CARRY and SUM
    anvil::cmos ocy cob2 -n {VGND CARRY} -p {VPWR CARRY} -wn $won -wp $wop -m $drive -vtn $v(cob2)
    anvil::cmos osm sb2  -n {VGND SUM}   -p {VPWR SUM}   -wn $won -wp $wop -m $drive -vtn $v(sb2)
    # nets
    anvil::nodes cob1 sb1 s1 cob2 sb2 a1 a2 a3 a4 a5 b1 b2 b3 b4 b5 c1 c2 c3 c4 c5 d1 d2 d3 d4 d5
    # keeper pairs
    foreach k $ccp { anvil::cells::cmp42h_keeper $k $sz }
    # pins
    anvil::pins -in {X1 X2 X3 X4 CIN} -out {SUM CARRY COUT}
}
