# cmp42 -- 4:2 compressor: X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT)
# with COUT = MAJ(X1, X2, X3) independent of X4 and CIN.  Two mirror full
# adders: the first adds X1 X2 X3 (cob1 = !COUT, sb1 = !S1, S1 restored by
# an inverter), the second adds S1 X4 CIN (cob2 = !CARRY, sb2 = !SUM).

anvil::family cmp42 -drives {1 2} -vts {svt lvt} -circuit anvil::cells::cmp42 -kit fa \
    -doc "4:2 compressor" -spread 0.04

namespace eval anvil::cells {}
proc anvil::cells::cmp42 {drive vt ccp} {
    set wn 0.42; set wp 0.55
    # output inverters: the pull-up one finger as tall as the pFET row
    # allows (hvtp.4 below the HVTP strip), the pull-down 0.52 where the
    # nFET row starts high (low-Vt nFETs, lvtn.2 across the VGND rail)
    set won [expr {$vt eq "lvt" ? 0.52 : 0.65}]; set wop 0.86
    # devices: first adder, carry stage (cob1 = !MAJ(X1,X2,X3))
    anvil::cmos fc1 X1 -n {VGND a1}  -p {VPWR b1}  -wn $wn -wp $wp
    anvil::cmos fc2 X2 -n {a1 cob1}  -p {b1 cob1}  -wn $wn -wp $wp
    anvil::cmos fc3 X1 -n {VGND a2}  -p {VPWR b2}  -wn $wn -wp $wp
    anvil::cmos fc4 X2 -n {VGND a2}  -p {VPWR b2}  -wn $wn -wp $wp
    anvil::cmos fc5 X3 -n {a2 cob1}  -p {b2 cob1}  -wn $wn -wp $wp
    # first adder, sum stage (sb1 = !(X1 ^ X2 ^ X3))
    anvil::cmos fs1 X1 -n {VGND a3}  -p {VPWR b3}  -wn $wn -wp $wp
    anvil::cmos fs2 X2 -n {VGND a3}  -p {VPWR b3}  -wn $wn -wp $wp
    anvil::cmos fs3 X3 -n {VGND a3}  -p {VPWR b3}  -wn $wn -wp $wp
    anvil::cmos fs4 cob1 -n {a3 sb1} -p {b3 sb1}   -wn $wn -wp $wp
    anvil::cmos fs5 X1 -n {VGND a4}  -p {VPWR b4}  -wn $wn -wp $wp
    anvil::cmos fs6 X2 -n {a4 a5}    -p {b4 b5}    -wn $wn -wp $wp
    anvil::cmos fs7 X3 -n {a5 sb1}   -p {b5 sb1}   -wn $wn -wp $wp
    # COUT and S1
    anvil::cmos oc cob1 -n {VGND COUT} -p {VPWR COUT} -wn $won -wp $wop -m $drive -vtn $vt
    anvil::cmos is1 sb1 -n {VGND s1}   -p {VPWR s1}   -wn $wn -wp 0.65
    # second adder, carry stage (cob2 = !MAJ(s1,X4,CIN))
    anvil::cmos gc1 s1  -n {VGND c1}  -p {VPWR d1}  -wn $wn -wp $wp
    anvil::cmos gc2 X4  -n {c1 cob2}  -p {d1 cob2}  -wn $wn -wp $wp
    anvil::cmos gc3 s1  -n {VGND c2}  -p {VPWR d2}  -wn $wn -wp $wp
    anvil::cmos gc4 X4  -n {VGND c2}  -p {VPWR d2}  -wn $wn -wp $wp
    anvil::cmos gc5 CIN -n {c2 cob2}  -p {d2 cob2}  -wn $wn -wp $wp
    # second adder, sum stage (sb2 = !SUM)
    anvil::cmos gs1 s1  -n {VGND c3}  -p {VPWR d3}  -wn $wn -wp $wp
    anvil::cmos gs2 X4  -n {VGND c3}  -p {VPWR d3}  -wn $wn -wp $wp
    anvil::cmos gs3 CIN -n {VGND c3}  -p {VPWR d3}  -wn $wn -wp $wp
    anvil::cmos gs4 cob2 -n {c3 sb2}  -p {d3 sb2}   -wn $wn -wp $wp
    anvil::cmos gs5 s1  -n {VGND c4}  -p {VPWR d4}  -wn $wn -wp $wp
    anvil::cmos gs6 X4  -n {c4 c5}    -p {d4 d5}    -wn $wn -wp $wp
    anvil::cmos gs7 CIN -n {c5 sb2}   -p {d5 sb2}   -wn $wn -wp $wp
    # CARRY and SUM
    anvil::cmos ocy cob2 -n {VGND CARRY} -p {VPWR CARRY} -wn $won -wp $wop -m $drive -vtn $vt
    anvil::cmos osm sb2  -n {VGND SUM}   -p {VPWR SUM}   -wn $won -wp $wop -m $drive -vtn $vt
    # nets
    anvil::nodes cob1 sb1 s1 cob2 sb2 a1 a2 a3 a4 a5 b1 b2 b3 b4 b5 c1 c2 c3 c4 c5 d1 d2 d3 d4 d5
    # pins
    anvil::pins -in {X1 X2 X3 X4 CIN} -out {SUM CARRY COUT}
}
