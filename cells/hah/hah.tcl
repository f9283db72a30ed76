# hah -- soft-error-hardened twin of the half adder ha (issue 5).
# Same logic and pins as ha (n = !(A B) NAND2, x = !((A + B) n) OAI21,
# COUT = !n, SUM = !x).  On every node X of the -ccp set a cross-coupled
# inverter pair: inverter A (X -> X_k) at minimum size, inverter B
# (X_k -> X) at minimum width with a long nfet (it fights the pull-ups)
# and a short pfet (it fights the nfet stacks).  The stage after a
# protected node (every device gated by it) has low-Vt nFETs
# (nfet_01v8_lvt); its pFETs stay pfet_01v8: pfet_01v8_lvt, which must be drawn at L = 0.35 um, was
# measured slower on the extracted cells (tt, 10 fF: fah_1 1104 ps with
# it, 964 ps with pfet_01v8 at 0.15; hah_1 459 vs 410 ps) and its LVTN must
# keep lvtn.9 from the HVTP of kit cells around.  The core devices are wider than ha's to
# win the keeper's delay back (sizes: anvil::cells::hah_size, measured in
# schematic sweeps, then on the extracted cell with make qcrit).
# Default -ccp {x n}: the two most error-prone nodes of ha_1 in the Qcrit
# flow (reports/qcrit_ha_1_tt.md).

anvil::family hah -drives {1} -vts {svt} -ccp {x n} -plain ha -circuit anvil::cells::hah -kit ha \
    -doc "hardened half adder (CCP on x, n)"

namespace eval anvil::cells {
    # sizes (um): core nfet/pfet width and fingers, output inverter per
    # finger (the pFET as tall as the row allows, the low-Vt nFET as tall as
    # a low-Vt nFET row allows), keeper inverter A (width, length) and B
    # (width, nfet and pfet length)
    variable hah_size [dict create wn 0.42 wp 0.7 mcore 1 won 0.52 wop 0.86 \
        kaw 0.42 kal 0.15 kbw 0.42 kbln 4.0 kblp 1.0]
}

proc anvil::cells::hah {drive vt ccp} {
    variable hah_size
    set sz $hah_size
    set wn [dict get $sz wn]; set wp [dict get $sz wp]; set mc [dict get $sz mcore]
    set won [dict get $sz won]; set wop [dict get $sz wop]
    set aw [dict get $sz kaw]; set al [dict get $sz kal]
    set bw [dict get $sz kbw]; set bln [dict get $sz kbln]; set blp [dict get $sz kblp]
    foreach x {n x} { set v($x) [expr {$x in $ccp ? "lvt" : "svt"}] }
    # devices, each as {name gate options}:
    #   NAND2 n = !(A B): na nb
    #   OAI21 x = !((A + B) n): A||B then n in the pull-down, A-B series || n
    #   in the pull-up: xa xb xn
    #   output inverters oc os; CCP on X: inverter A ka_X (X -> X_k),
    #   inverter B kb_X (X_k -> X)
    set dev [dict create \
        na   [list A -n {VGND nn} -p {VPWR n}  -wn $wn -wp $wp -m $mc] \
        nb   [list B -n {nn n}    -p {VPWR n}  -wn $wn -wp $wp -m $mc] \
        xa   [list A -n {VGND q}  -p {VPWR r}  -wn $wn -wp $wp -m $mc] \
        xb   [list B -n {VGND q}  -p {r x}     -wn $wn -wp $wp -m $mc] \
        xn   [list n -n {q x}     -p {VPWR x}  -wn $wn -wp $wp -m $mc -vtn $v(n)] \
        oc   [list n -n {VGND COUT} -p {VPWR COUT} -wn $won -wp $wop -m $drive -vtn $v(n)] \
        os   [list x -n {VGND SUM}  -p {VPWR SUM}  -wn $won -wp $wop -m $drive -vtn $v(x)]]
    foreach x $ccp {
        dict set dev ka_$x [list $x -n [list VGND ${x}_k] -p [list VPWR ${x}_k] -wn $aw -wp $aw -ln $al -lp $al]
        dict set dev kb_$x [list ${x}_k -n [list VGND $x] -p [list VPWR $x] -wn $bw -wp $bw -ln $bln -lp $blp]
    }
    # declared in this order: the placer's column search starts from the
    # declaration order, and this one gives a placement the router completes
    # (at most 4 nets across any column gap; other orders put the low-Vt
    # inverters inside the OAI21 and leave up to 6)
    set order {ka_x kb_x oc na kb_n xb ka_n xa os nb xn}
    foreach name [dict keys $dev] { if {$name ni $order} { lappend order $name } }
    foreach name $order {
        if {[dict exists $dev $name]} { anvil::cmos $name {*}[dict get $dev $name] }
    }
    # nets
    anvil::nodes n x nn q r
    foreach x $ccp { anvil::nodes ${x}_k }
    # pins
    anvil::pins -in {A B} -out {COUT SUM}
}
