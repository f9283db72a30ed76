# ha -- half adder: COUT = A B, SUM = A ^ B.
# A NAND gives n = !(A B); an OAI21 gives x = !((A + B) n) = !(A ^ B); two
# inverters drive COUT = !n and SUM = !x.  Pins as sky130_fd_sc_hd__ha:
# A B -> COUT SUM.

anvil::family ha -drives {1 2} -vts {svt lvt} -circuit anvil::cells::ha -kit ha \
    -doc "half adder"

namespace eval anvil::cells {}
proc anvil::cells::ha {drive vt ccp} {
    set wn 0.42; set wp 0.42
    # output inverters: the pull-up one finger as tall as the pFET row
    # allows (hvtp.4 below the HVTP strip), the pull-down 0.52 where the
    # nFET row starts high (low-Vt nFETs, lvtn.2 across the VGND rail)
    set won [expr {$vt eq "lvt" ? 0.52 : 0.65}]; set wop 0.86
    # devices: NAND2 (n = !(A B))
    anvil::cmos na A -n {VGND nn} -p {VPWR n}  -wn $wn -wp $wp
    anvil::cmos nb B -n {nn n}    -p {VPWR n}  -wn $wn -wp $wp
    # OAI21 (x = !((A + B) n)): A||B then n in the pull-down, A-B series || n in the pull-up
    anvil::cmos xa A -n {VGND q}  -p {VPWR r}  -wn $wn -wp $wp
    anvil::cmos xb B -n {VGND q}  -p {r x}     -wn $wn -wp $wp
    anvil::cmos xn n -n {q x}     -p {VPWR x}  -wn $wn -wp $wp
    # output inverters
    anvil::cmos oc n -n {VGND COUT} -p {VPWR COUT} -wn $won -wp $wop -m $drive -vtn $vt
    anvil::cmos os x -n {VGND SUM}  -p {VPWR SUM}  -wn $won -wp $wop -m $drive -vtn $vt
    # nets
    anvil::nodes n x nn q r
    # pins
    anvil::pins -in {A B} -out {COUT SUM}
}
