* anvil_sc_hd__cmp42h_1 -- hardened 4:2 compressor (twin of cmp42_1), issue 5.
* Hand-written from the intended circuit (not from layout).
*   first adder  X1 X2 X3 -> cob1 = !COUT, sb1 = !S1; s1 = !sb1
*   second adder s1 X4 CIN -> cob2 = !CARRY, sb2 = !SUM
* Widths: carry stages, sum stages' parallel and series parts n 0.42 /
* p 0.55 (as cmp42_1): the wider stacks (n 0.5..0.55 / p 0.8..0.9) do not
* route.
* The stage after cob1 (fs4, COUT inverter), sb1 (s1 inverter), cob2
* (gs4, CARRY inverter) and sb2 (SUM inverter) has nfet_01v8_lvt pull-downs; its
* pFETs stay pfet_01v8 (pfet_01v8_lvt at its L = 0.35 measured slower).
* Cross-coupled pairs on sb1 sb2 cob1 cob2: inverter A X -> X_k
* (0.42/0.15), inverter B X_k -> X (W 0.42, nfet L 4.0, pfet L 1.0).
.SUBCKT anvil_sc_hd__cmp42h_1 X1 X2 X3 X4 CIN VGND VNB VPB VPWR SUM CARRY COUT
* first adder, carry pull-down
XMNC1_1 a1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC2_1 cob1 X2 a1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC3_1 a2 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC4_1 a2 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC5_1 cob1 X3 a2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* first adder, carry pull-up (mirror)
XMPC1_1 b1 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC2_1 cob1 X2 b1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC3_1 b2 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC4_1 b2 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC5_1 cob1 X3 b2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* first adder, sum pull-down
XMNS1_1 a3 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS2_1 a3 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS3_1 a3 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS4_1 sb1 cob1 a3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMNS5_1 a4 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS6_1 a5 X2 a4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS7_1 sb1 X3 a5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* first adder, sum pull-up (mirror)
XMPS1_1 b3 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS2_1 b3 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS3_1 b3 X3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS4_1 sb1 cob1 b3 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS5_1 b4 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS6_1 b5 X2 b4 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS7_1 sb1 X3 b5 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* COUT and s1 (low Vt)
XMNOC0 COUT cob1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPOC0 COUT cob1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMNIS s1 sb1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMPIS s1 sb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
* second adder, carry pull-down
XMNC1_2 c1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC2_2 cob2 X4 c1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC3_2 c2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC4_2 c2 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC5_2 cob2 CIN c2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* second adder, carry pull-up (mirror)
XMPC1_2 d1 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC2_2 cob2 X4 d1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC3_2 d2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC4_2 d2 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC5_2 cob2 CIN d2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* second adder, sum pull-down
XMNS1_2 c3 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS2_2 c3 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS3_2 c3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS4_2 sb2 cob2 c3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMNS5_2 c4 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS6_2 c5 X4 c4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS7_2 sb2 CIN c5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* second adder, sum pull-up (mirror)
XMPS1_2 d3 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS2_2 d3 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS3_2 d3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS4_2 sb2 cob2 d3 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS5_2 d4 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS6_2 d5 X4 d4 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS7_2 sb2 CIN d5 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* CARRY and SUM (low Vt)
XMNOY0 CARRY cob2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPOY0 CARRY cob2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMNOS0 SUM sb2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
XMPOS0 SUM sb2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
* CCP on sb1, sb2, cob1, cob2: inverter A X -> X_k, inverter B X_k -> X
XMNKA1 sb1_k sb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKA1 sb1_k sb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB1 sb1 sb1_k VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
XMPKB1 sb1 sb1_k VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
XMNKA2 sb2_k sb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKA2 sb2_k sb2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB2 sb2 sb2_k VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
XMPKB2 sb2 sb2_k VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
XMNKA3 cob1_k cob1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKA3 cob1_k cob1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB3 cob1 cob1_k VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
XMPKB3 cob1 cob1_k VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
XMNKA4 cob2_k cob2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKA4 cob2_k cob2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB4 cob2 cob2_k VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4.0
XMPKB4 cob2 cob2_k VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
.ENDS
