* anvil_sc_hd__fa_4 -- mirror full adder, outputs of 4 fingers.
* Hand-written from the intended circuit (not from layout).
*   cob = !MAJ(A,B,CIN), sb = !(A^B^CIN), COUT = !cob, SUM = !sb
.SUBCKT anvil_sc_hd__fa_4 A B CIN VGND VNB VPB VPWR COUT SUM
* carry pull-down / pull-up (mirror)
XMNC1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC2 cob B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC3 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC5 cob CIN n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC2 cob B p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC5 cob CIN p2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* sum pull-down / pull-up (mirror)
XMNS1 n3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS2 n3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS3 n3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS4 sb cob n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS5 n4 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS6 n5 B n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS7 sb CIN n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS1 p3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS2 p3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS3 p3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS4 sb cob p3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS5 p4 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS6 p5 B p4 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS7 sb CIN p5 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverters
XMNO10 COUT cob VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO10 COUT cob VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNO11 COUT cob VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO11 COUT cob VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNO12 COUT cob VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO12 COUT cob VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNO13 COUT cob VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO13 COUT cob VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNO20 SUM sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO20 SUM sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNO21 SUM sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO21 SUM sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNO22 SUM sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO22 SUM sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNO23 SUM sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO23 SUM sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
.ENDS
