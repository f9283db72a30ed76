# fa -- mirror full adder (28 transistors): COUT = MAJ(A,B,CIN),
# SUM = A^B^CIN.  The carry stage makes cob = !COUT, the sum stage makes
# sb = !SUM from cob, both with the classic mirrored pull-up/pull-down; two
# inverters drive the outputs.  Pins as sky130_fd_sc_hd__fa: A B CIN -> COUT SUM.

anvil::family fa -drives {1 2 4} -vts {svt lvt} -circuit anvil::cells::fa -kit fa \
    -doc "mirror full adder" -spread 0.04

namespace eval anvil::cells {}
proc anvil::cells::fa {drive vt ccp} {
    # sizes (um): core stacks, output inverters per finger
    set wn 0.42; set wp 0.42
    # output inverters: the pull-up one finger as tall as the pFET row
    # allows (hvtp.4 below the HVTP strip), the pull-down 0.52 where the
    # nFET row starts high (low-Vt nFETs, lvtn.2 across the VGND rail)
    set won [expr {$vt eq "lvt" ? 0.52 : 0.65}]; set wop 0.86
    set m $drive
    # speed-critical devices take low Vt with -vt lvt: the nFETs gated by
    # cob and sb.  Their pFETs stay pfet_01v8: at the L = 0.35 um a
    # pfet_01v8_lvt needs it drives less than pfet_01v8 at 0.15 (tt, |Vgs| =
    # |Vds| = 1.8 V, W = 1: 162 vs 183 uA) with 2.3x the gate area
    set vcrit $vt
    # devices: carry stage (cob = !MAJ)
    anvil::cmos ca1 A   -n {VGND n1}  -p {VPWR p1}  -wn $wn -wp $wp
    anvil::cmos ca2 B   -n {n1 cob}   -p {p1 cob}   -wn $wn -wp $wp
    anvil::cmos cb1 A   -n {VGND n2}  -p {VPWR p2}  -wn $wn -wp $wp
    anvil::cmos cb2 B   -n {VGND n2}  -p {VPWR p2}  -wn $wn -wp $wp
    anvil::cmos cb3 CIN -n {n2 cob}   -p {p2 cob}   -wn $wn -wp $wp
    # sum stage (sb = !XOR3)
    anvil::cmos sa1 A   -n {VGND n3}  -p {VPWR p3}  -wn $wn -wp $wp
    anvil::cmos sa2 B   -n {VGND n3}  -p {VPWR p3}  -wn $wn -wp $wp
    anvil::cmos sa3 CIN -n {VGND n3}  -p {VPWR p3}  -wn $wn -wp $wp
    anvil::cmos sa4 cob -n {n3 sb}    -p {p3 sb}    -wn $wn -wp $wp -vtn $vcrit
    anvil::cmos sb1 A   -n {VGND n4}  -p {VPWR p4}  -wn $wn -wp $wp
    anvil::cmos sb2 B   -n {n4 n5}    -p {p4 p5}    -wn $wn -wp $wp
    anvil::cmos sb3 CIN -n {n5 sb}    -p {p5 sb}    -wn $wn -wp $wp
    # output inverters
    anvil::cmos oc cob  -n {VGND COUT} -p {VPWR COUT} -wn $won -wp $wop -m $m -vtn $vcrit
    anvil::cmos os sb   -n {VGND SUM}  -p {VPWR SUM}  -wn $won -wp $wop -m $m -vtn $vcrit
    # nets
    anvil::nodes cob sb n1 n2 n3 n4 n5 p1 p2 p3 p4 p5
    # pins
    anvil::pins -in {A B CIN} -out {COUT SUM}
    # drive 1 is placed from this order (found by a search over orders: 20
    # sites at the second spread; the schematic order needs the fifth, 24)
    if {$drive == 1} { anvil::order {cb3 cb1 sa1 cb2 sa4 sb1 sb2 ca1 sb3 sa3 ca2 oc os sa2} }
}
