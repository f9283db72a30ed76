* anvil_sc_hd__cmp42h_1 -- hardened 4:2 compressor (twin of cmp42_1), issue 5.
* Hand-written from the intended circuit (not from layout).
*   first adder  X1 X2 X3 -> cob1 = !COUT, sb1 = !S1; s1 = !sb1
*   second adder s1 X4 CIN -> cob2 = !CARRY, sb2 = !SUM
* Every core device is two fingers (nfet 0.65, pfet 1.0 each), the s1
* inverter too.  The stage after cob1 (fs4, COUT inverter), sb1 (s1
* inverter), cob2 (gs4, CARRY inverter) and sb2 (SUM inverter) is
* nfet_01v8_lvt / pfet_01v8_lvt (L 0.35).
* Cross-coupled pairs on sb1 sb2 cob1 cob2: inverter A X -> X_k
* (0.42/0.15), inverter B X_k -> X (W 0.42, nfet L 1.0, pfet L 0.3).
.SUBCKT anvil_sc_hd__cmp42h_1 X1 X2 X3 X4 CIN VGND VNB VPB VPWR SUM CARRY COUT
* first adder, carry pull-down
XMNC1A_1 a1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC1B_1 a1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC2A_1 cob1 X2 a1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC2B_1 cob1 X2 a1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC3A_1 a2 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC3B_1 a2 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC4A_1 a2 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC4B_1 a2 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC5A_1 cob1 X3 a2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC5B_1 cob1 X3 a2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* first adder, carry pull-up (mirror)
XMPC1A_1 b1 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC1B_1 b1 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC2A_1 cob1 X2 b1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC2B_1 cob1 X2 b1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC3A_1 b2 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC3B_1 b2 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC4A_1 b2 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC4B_1 b2 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC5A_1 cob1 X3 b2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC5B_1 cob1 X3 b2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* first adder, sum pull-down
XMNS1A_1 a3 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS1B_1 a3 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS2A_1 a3 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS2B_1 a3 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS3A_1 a3 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS3B_1 a3 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS4A_1 sb1 cob1 a3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMNS4B_1 sb1 cob1 a3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMNS5A_1 a4 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS5B_1 a4 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS6A_1 a5 X2 a4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS6B_1 a5 X2 a4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS7A_1 sb1 X3 a5 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS7B_1 sb1 X3 a5 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* first adder, sum pull-up (mirror)
XMPS1A_1 b3 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS1B_1 b3 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS2A_1 b3 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS2B_1 b3 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS3A_1 b3 X3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS3B_1 b3 X3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS4A_1 sb1 cob1 b3 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
XMPS4B_1 sb1 cob1 b3 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
XMPS5A_1 b4 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS5B_1 b4 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS6A_1 b5 X2 b4 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS6B_1 b5 X2 b4 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS7A_1 sb1 X3 b5 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS7B_1 sb1 X3 b5 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* COUT and s1 (low Vt)
XMNOC0 COUT cob1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMPOC0 COUT cob1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
XMNISA s1 sb1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMNISB s1 sb1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMPISA s1 sb1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
XMPISB s1 sb1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
* second adder, carry pull-down
XMNC1A_2 c1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC1B_2 c1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC2A_2 cob2 X4 c1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC2B_2 cob2 X4 c1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC3A_2 c2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC3B_2 c2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC4A_2 c2 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC4B_2 c2 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC5A_2 cob2 CIN c2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC5B_2 cob2 CIN c2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* second adder, carry pull-up (mirror)
XMPC1A_2 d1 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC1B_2 d1 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC2A_2 cob2 X4 d1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC2B_2 cob2 X4 d1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC3A_2 d2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC3B_2 d2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC4A_2 d2 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC4B_2 d2 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC5A_2 cob2 CIN d2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPC5B_2 cob2 CIN d2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* second adder, sum pull-down
XMNS1A_2 c3 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS1B_2 c3 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS2A_2 c3 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS2B_2 c3 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS3A_2 c3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS3B_2 c3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS4A_2 sb2 cob2 c3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMNS4B_2 sb2 cob2 c3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMNS5A_2 c4 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS5B_2 c4 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS6A_2 c5 X4 c4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS6B_2 c5 X4 c4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS7A_2 sb2 CIN c5 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNS7B_2 sb2 CIN c5 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* second adder, sum pull-up (mirror)
XMPS1A_2 d3 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS1B_2 d3 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS2A_2 d3 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS2B_2 d3 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS3A_2 d3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS3B_2 d3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS4A_2 sb2 cob2 d3 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
XMPS4B_2 sb2 cob2 d3 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
XMPS5A_2 d4 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS5B_2 d4 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS6A_2 d5 X4 d4 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS6B_2 d5 X4 d4 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS7A_2 sb2 CIN d5 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPS7B_2 sb2 CIN d5 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* CARRY and SUM (low Vt)
XMNOY0 CARRY cob2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMPOY0 CARRY cob2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
XMNOS0 SUM sb2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMPOS0 SUM sb2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35
* CCP on sb1, sb2, cob1, cob2: inverter A X -> X_k, inverter B X_k -> X
XMNKA1 sb1_k sb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKA1 sb1_k sb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB1 sb1 sb1_k VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMPKB1 sb1 sb1_k VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XMNKA2 sb2_k sb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKA2 sb2_k sb2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB2 sb2 sb2_k VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMPKB2 sb2 sb2_k VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XMNKA3 cob1_k cob1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKA3 cob1_k cob1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB3 cob1 cob1_k VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMPKB3 cob1 cob1_k VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XMNKA4 cob2_k cob2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPKA4 cob2_k cob2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNKB4 cob2 cob2_k VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMPKB4 cob2 cob2_k VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
.ENDS
