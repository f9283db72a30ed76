* anvil_sc_hd__hah_1 -- hardened half adder (twin of ha_1), issue 5.
* Hand-written from the intended circuit (not from layout).
*   n = !(A B) (NAND2), x = !((A + B) n) (OAI21), COUT = !n, SUM = !x
* Core devices nfet 0.42, pfet 0.7 (ha_1: 0.42/0.42).  The stage after n
* (the OAI21's n devices, COUT inverter) and after x (SUM inverter)
* has nfet_01v8_lvt pull-downs; its pFETs stay pfet_01v8 (pfet_01v8_lvt at its
* L = 0.35 measured slower).
* Cross-coupled pairs: x <-> x_k, n <-> n_k; inverter A X -> X_k
* (0.42/0.15), inverter B X_k -> X (W 0.42, nfet L 4.0, pfet L 1.0).
.SUBCKT anvil_sc_hd__hah_1 A B VGND VNB VPB VPWR COUT SUM
* NAND2
XMNA nn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB n B nn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
XMPB n B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
* OAI21: pull-down (A || B) then n, pull-up (A - B) || n
XMNXA q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNXB q B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNXN x n q VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPXA r A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
XMPXB x B r VPB sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
XMPXN x n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
* output inverters (low Vt)
XMNC0 COUT n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPC0 COUT n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNS0 SUM x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPS0 SUM x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* CCP on x: inverter A x -> x_k, inverter B x_k -> x
XMNKA1 x_k x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKA1 x_k x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB1 x x_k VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
XMPKB1 x x_k VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
* CCP on n: inverter A n -> n_k, inverter B n_k -> n
XMNKA2 n_k n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKA2 n_k n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB2 n n_k VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
XMPKB2 n n_k VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
.ENDS
