* cmp42_glitch_09.spice -- the function gate's independence limit (cmp42's
* COUT must stay within 10 % of its rail while X4 or CIN switches,
* checks/func.tcl): a behavioural 4:2 compressor with the pins of
* anvil_sc_hd__cmp42_1, right in every state, whose COUT moves toward the
* other rail while X4 ramps by 0.09 VDD times 4 p (1 - p), p = V(X4) / VDD:
* 0.09 VDD at mid-ramp, nothing at the rails.  0.11 VDD must fail, 0.09
* VDD must pass (tests/parts/gates.tcl).  Written by hand.
.subckt anvil_sc_hd__cmp42_1 X1 X2 X3 X4 CIN VGND VNB VPB VPWR SUM CARRY COUT
B1 n1 0 V = 0.5*(1 + tanh(40*(v(X1,VGND)/v(VPWR,VGND) - 0.5)))
B2 n2 0 V = 0.5*(1 + tanh(40*(v(X2,VGND)/v(VPWR,VGND) - 0.5)))
B3 n3 0 V = 0.5*(1 + tanh(40*(v(X3,VGND)/v(VPWR,VGND) - 0.5)))
B4 n4 0 V = 0.5*(1 + tanh(40*(v(X4,VGND)/v(VPWR,VGND) - 0.5)))
B5 nci 0 V = 0.5*(1 + tanh(40*(v(CIN,VGND)/v(VPWR,VGND) - 0.5)))
* first adder: s1 = x1^x2^x3, COUT = maj(x1, x2, x3); second: SUM =
* s1^x4^ci, CARRY = maj(s1, x4, ci)
Bs1 ns1 0 V = v(n1)+v(n2)+v(n3) - 2*(v(n1)*v(n2)+v(n2)*v(n3)+v(n3)*v(n1)) + 4*v(n1)*v(n2)*v(n3)
Bm nm 0 V = v(n1)*v(n2)+v(n2)*v(n3)+v(n3)*v(n1) - 2*v(n1)*v(n2)*v(n3)
Bs SUM VGND V = v(VPWR,VGND)*(v(ns1)+v(n4)+v(nci) - 2*(v(ns1)*v(n4)+v(n4)*v(nci)+v(nci)*v(ns1)) + 4*v(ns1)*v(n4)*v(nci))
Bc CARRY VGND V = v(VPWR,VGND)*(v(ns1)*v(n4)+v(n4)*v(nci)+v(nci)*v(ns1) - 2*v(ns1)*v(n4)*v(nci))
Bo COUT VGND V = v(VPWR,VGND)*v(nm) + (1 - 2*v(nm))*0.09*v(VPWR,VGND)*4*(v(X4,VGND)/v(VPWR,VGND))*(1 - v(X4,VGND)/v(VPWR,VGND))
.ends
