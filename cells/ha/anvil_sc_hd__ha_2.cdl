* anvil_sc_hd__ha_2 -- half adder: COUT = A B, SUM = A ^ B.
* Hand-written from the intended circuit (not from layout).
*   n = !(A B) (NAND2), x = !((A + B) n) (OAI21), COUT = !n, SUM = !x
.SUBCKT anvil_sc_hd__ha_2 A B VGND VNB VPB VPWR COUT SUM
* NAND2
XMNA nn A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB n B nn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB n B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* OAI21: pull-down (A || B) then n, pull-up (A - B) || n
XMNXA q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNXB q B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNXN x n q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPXA r A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPXB x B r VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPXN x n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverters
XMNC0 COUT n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC0 COUT n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNC1 COUT n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPC1 COUT n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNS0 SUM x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPS0 SUM x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNS1 SUM x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPS1 SUM x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
.ENDS
