# xor3 -- three-input parity X = A ^ B ^ C, the sum half of the mirror full
# adder: the mirror majority makes cob = !MAJ(A,B,C), the mirror sum stage
# sb = !(A B C + cob (A + B + C)) = !X, an inverter drives X.  Pins as
# sky130_fd_sc_hd__xor3: A B C -> X.

anvil::family xor3 -drives {2} -vts {svt lvt} -circuit anvil::cells::xor3 -kit xor3 \
    -doc "three-input XOR" -spread 0.04

namespace eval anvil::cells {}
proc anvil::cells::xor3 {drive vt ccp} {
    set wn 0.42; set wp 0.55
    # output inverters: the pull-up one finger as tall as the pFET row
    # allows (hvtp.4 below the HVTP strip), the pull-down 0.52 where the
    # nFET row starts high (low-Vt nFETs, lvtn.2 across the VGND rail)
    set won [expr {$vt eq "lvt" ? 0.52 : 0.65}]; set wop 0.86
    # devices: carry stage (cob = !MAJ)
    anvil::cmos ca1 A -n {VGND n1}  -p {VPWR p1}  -wn $wn -wp $wp
    anvil::cmos ca2 B -n {n1 cob}   -p {p1 cob}   -wn $wn -wp $wp
    anvil::cmos cb1 A -n {VGND n2}  -p {VPWR p2}  -wn $wn -wp $wp
    anvil::cmos cb2 B -n {VGND n2}  -p {VPWR p2}  -wn $wn -wp $wp
    anvil::cmos cb3 C -n {n2 cob}   -p {p2 cob}   -wn $wn -wp $wp
    # sum stage (sb = !XOR3)
    anvil::cmos sa1 A -n {VGND n3}  -p {VPWR p3}  -wn $wn -wp $wp
    anvil::cmos sa2 B -n {VGND n3}  -p {VPWR p3}  -wn $wn -wp $wp
    anvil::cmos sa3 C -n {VGND n3}  -p {VPWR p3}  -wn $wn -wp $wp
    anvil::cmos sa4 cob -n {n3 sb}  -p {p3 sb}    -wn $wn -wp $wp
    anvil::cmos sb1 A -n {VGND n4}  -p {VPWR p4}  -wn $wn -wp $wp
    anvil::cmos sb2 B -n {n4 n5}    -p {p4 p5}    -wn $wn -wp $wp
    anvil::cmos sb3 C -n {n5 sb}    -p {p5 sb}    -wn $wn -wp $wp
    # output inverter, one finger per drive step
    anvil::cmos ox sb -n {VGND X} -p {VPWR X} -wn $won -wp $wop -m $drive -vtn $vt
    # nets
    anvil::nodes cob sb n1 n2 n3 n4 n5 p1 p2 p3 p4 p5
    # pins
    anvil::pins -in {A B C} -out {X}
}
