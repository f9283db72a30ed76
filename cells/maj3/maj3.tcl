# maj3 -- three-input majority X = AB + AC + BC: a mirror majority gate makes
# xb = !X (the carry half of the mirror adder) and an inverter drives X.
# Pins as sky130_fd_sc_hd__maj3: A B C -> X.

anvil::family maj3 -drives {2} -vts {svt lvt} -circuit anvil::cells::maj3 -kit maj3 \
    -doc "three-input majority"

namespace eval anvil::cells {}
proc anvil::cells::maj3 {drive vt ccp} {
    set wn 0.42; set wp 0.65
    # output inverters: the pull-up one finger as tall as the pFET row
    # allows (hvtp.4 below the HVTP strip), the pull-down 0.52 where the
    # nFET row starts high (low-Vt nFETs, lvtn.2 across the VGND rail)
    set won [expr {$vt eq "lvt" ? 0.52 : 0.65}]; set wop 0.86
    # devices: mirror majority (xb = !MAJ)
    anvil::cmos ma1 A -n {VGND n1} -p {VPWR p1} -wn $wn -wp $wp
    anvil::cmos ma2 B -n {n1 xb}   -p {p1 xb}   -wn $wn -wp $wp
    anvil::cmos mb1 A -n {VGND n2} -p {VPWR p2} -wn $wn -wp $wp
    anvil::cmos mb2 B -n {VGND n2} -p {VPWR p2} -wn $wn -wp $wp
    anvil::cmos mb3 C -n {n2 xb}   -p {p2 xb}   -wn $wn -wp $wp
    # output inverter, one finger per drive step
    anvil::cmos ox xb -n {VGND X} -p {VPWR X} -wn $won -wp $wop -m $drive -vtn $vt
    # nets
    anvil::nodes xb n1 n2 p1 p2
    # pins
    anvil::pins -in {A B C} -out {X}
}
