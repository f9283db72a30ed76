# ccp -- a standalone cross-coupled inverter pair (keeper) that a flow can
# hang on any net to raise the net's critical charge.  Pin A is the net;
# Ab is the pair's inner node.  Both inverters are minimum size (the paper's
# argument: inverter A only adds load, inverter B must not fight the driver).

anvil::family ccp -drives {1} -circuit anvil::cells::ccp \
    -doc "cross-coupled inverter pair on net A"

namespace eval anvil::cells {}
proc anvil::cells::ccp {drive vt ccp} {
    set w [anvil::rule min_nfet_w]
    # devices
    anvil::cmos ia A  -n {VGND Ab} -p {VPWR Ab} -wn $w -wp $w
    anvil::cmos ib Ab -n {VGND A}  -p {VPWR A}  -wn $w -wp $w
    # nets
    anvil::nodes Ab
    # pins
    anvil::pins -in {A} -out {}
}
