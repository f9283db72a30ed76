* anvil_sc_hd__fah_1 -- hardened mirror full adder (twin of fa_1), issue 5.
* Hand-written from the intended circuit (not from layout).
*   cob = !(A B + CIN (A + B))            carry stage, mirrored pull-up
*   sb  = !(A B CIN + cob (A + B + CIN))  sum stage, mirrored pull-up
*   COUT = !cob, SUM = !sb                output inverters (low Vt)
* Widths: every core stack n 0.42 / p 0.55 (fa: 0.42 / 0.42); output inverters
* n 0.52 (low Vt: the nFET row of a low-Vt cell starts 0.37 um up) / p 0.86.
* The stage after cob (the sum stage's cob devices, COUT inverter) and
* after sb (SUM inverter) has nfet_01v8_lvt pull-downs; its pFETs stay pfet_01v8
* (pfet_01v8_lvt at its L = 0.35 measured slower).
* Cross-coupled pairs: cob <-> cob_k, sb <-> sb_k; inverter A X -> X_k
* (0.42/0.15), inverter B X_k -> X (W 0.42, nfet L 4.0, pfet L 1.0).
.SUBCKT anvil_sc_hd__fah_1 A B CIN VGND VNB VPB VPWR COUT SUM
* carry pull-down
XMNC1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC2 cob B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC3 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC5 cob CIN n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry pull-up (mirror)
XMPC1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC2 cob B p1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC5 cob CIN p2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* sum pull-down
XMNS1 n3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS2 n3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS3 n3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS4 sb cob n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMNS5 n4 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS6 n5 B n4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS7 sb CIN n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum pull-up (mirror)
XMPS1 p3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS2 p3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS3 p3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS4 sb cob p3 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS5 p4 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS6 p5 B p4 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS7 sb CIN p5 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* output inverters (low Vt)
XMNO1 COUT cob VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPO1 COUT cob VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNO2 SUM sb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPO2 SUM sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* CCP on cob: inverter A cob -> cob_k, inverter B cob_k -> cob
XMNKA1 cob_k cob VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKA1 cob_k cob VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB1 cob cob_k VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
XMPKB1 cob cob_k VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
* CCP on sb: inverter A sb -> sb_k, inverter B sb_k -> sb
XMNKA2 sb_k sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKA2 sb_k sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB2 sb sb_k VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
XMPKB2 sb sb_k VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
.ENDS
