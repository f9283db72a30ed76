# ccp -- a standalone cross-coupled inverter pair (keeper) that a flow can
# hang on any net to raise the net's critical charge.  Pin A is the net;
# Ab is the pair's inner node.  Inverter ia (A -> Ab) is minimum size: it
# only adds load (the paper's argument).  Inverter ib (Ab -> A) must not
# fight the net's own driver: minimum width and a long channel, so that the
# weakest kit tristate (ebufn_1) still flips the net (checks/ccp.tcl).

anvil::family ccp -drives {1} -circuit anvil::cells::ccp \
    -doc "cross-coupled inverter pair on net A"

namespace eval anvil::cells {}
proc anvil::cells::ccp {drive vt ccp} {
    set w [anvil::rule min_nfet_w]
    set lk 1.0
    # devices
    anvil::cmos ia A  -n {VGND Ab} -p {VPWR Ab} -wn $w -wp $w
    anvil::cmos ib Ab -n {VGND A}  -p {VPWR A}  -wn $w -wp $w -ln $lk -lp $lk
    # nets
    anvil::nodes Ab
    # pins
    anvil::pins -in {A} -out {}
}
