* fa_swing_89.spice -- the function gate's swing limit (outputs within 10 %
* of a rail, checks/func.tcl): a behavioural full adder with the pins of
* anvil_sc_hd__fa_1 whose outputs rise to only 0.89 VDD.  Run through
* checks/func.tcl as the netlist of fa_1 (tests/parts/gates.tcl): 0.89 VDD
* must fail, 0.91 VDD must pass.  Written by hand from the intended circuit.
.subckt anvil_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
Ba na 0 V = 0.5*(1 + tanh(40*(v(A,VGND)/v(VPWR,VGND) - 0.5)))
Bb nb 0 V = 0.5*(1 + tanh(40*(v(B,VGND)/v(VPWR,VGND) - 0.5)))
Bc nc 0 V = 0.5*(1 + tanh(40*(v(CIN,VGND)/v(VPWR,VGND) - 0.5)))
* SUM = na xor nb xor nc, COUT = maj(na, nb, nc) (internal names differ from the pins: SPICE names ignore case), high level 0.89 VDD
Bs SUM VGND V = 0.89*v(VPWR,VGND)*(v(na)+v(nb)+v(nc) - 2*(v(na)*v(nb)+v(nb)*v(nc)+v(nc)*v(na)) + 4*v(na)*v(nb)*v(nc))
Bo COUT VGND V = 0.89*v(VPWR,VGND)*(v(na)*v(nb)+v(nb)*v(nc)+v(nc)*v(na) - 2*v(na)*v(nb)*v(nc))
.ends
