* anvil_sc_hd__fa_1 -- mirror full adder (28 transistors).
* Hand-written from the intended circuit (not from layout).
*   cob = !(A B + CIN (A + B))            carry stage, mirrored pull-up
*   sb  = !(A B CIN + cob (A + B + CIN))  sum stage, mirrored pull-up
*   COUT = !cob, SUM = !sb                output inverters
.SUBCKT anvil_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
* carry pull-down
XMNC1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC2 cob B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC3 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC5 cob CIN n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry pull-up (mirror)
XMPC1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC2 cob B p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC5 cob CIN p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* sum pull-down
XMNS1 n3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS2 n3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS3 n3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS4 sb cob n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS5 n4 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS6 n5 B n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS7 sb CIN n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum pull-up (mirror)
XMPS1 p3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS2 p3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS3 p3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS4 sb cob p3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS5 p4 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS6 p5 B p4 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS7 sb CIN p5 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverters
XMNO1 COUT cob VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO1 COUT cob VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNO2 SUM sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO2 SUM sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
.ENDS
