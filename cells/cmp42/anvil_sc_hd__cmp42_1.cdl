* anvil_sc_hd__cmp42_1 -- 4:2 compressor from two mirror full adders.
* Hand-written from the intended circuit (not from layout).
*   first adder  X1 X2 X3 -> cob1 = !COUT, sb1 = !S1; s1 = !sb1
*   second adder s1 X4 CIN -> cob2 = !CARRY, sb2 = !SUM
*   COUT depends on X1..X3 only.
.SUBCKT anvil_sc_hd__cmp42_1 X1 X2 X3 X4 CIN VGND VNB VPB VPWR SUM CARRY COUT
* first adder
* carry pull-down / pull-up (mirror)
XMNC1_1 a1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC2_1 cob1 X2 a1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC3_1 a2 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC4_1 a2 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC5_1 cob1 X3 a2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1_1 b1 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC2_1 cob1 X2 b1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC3_1 b2 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC4_1 b2 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC5_1 cob1 X3 b2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* sum pull-down / pull-up (mirror)
XMNS1_1 a3 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS2_1 a3 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS3_1 a3 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS4_1 sb1 cob1 a3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS5_1 a4 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS6_1 a5 X2 a4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS7_1 sb1 X3 a5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS1_1 b3 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS2_1 b3 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS3_1 b3 X3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS4_1 sb1 cob1 b3 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS5_1 b4 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS6_1 b5 X2 b4 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS7_1 sb1 X3 b5 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* COUT and s1
XMNOC0 COUT cob1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPOC0 COUT cob1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNIS s1 sb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPIS s1 sb1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* second adder
* carry pull-down / pull-up (mirror)
XMNC1_2 c1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC2_2 cob2 X4 c1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC3_2 c2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC4_2 c2 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC5_2 cob2 CIN c2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1_2 d1 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC2_2 cob2 X4 d1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC3_2 d2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC4_2 d2 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC5_2 cob2 CIN d2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* sum pull-down / pull-up (mirror)
XMNS1_2 c3 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS2_2 c3 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS3_2 c3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS4_2 sb2 cob2 c3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS5_2 c4 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS6_2 c5 X4 c4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS7_2 sb2 CIN c5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS1_2 d3 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS2_2 d3 X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS3_2 d3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS4_2 sb2 cob2 d3 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS5_2 d4 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS6_2 d5 X4 d4 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS7_2 sb2 CIN d5 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
* CARRY and SUM
XMNOY0 CARRY cob2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPOY0 CARRY cob2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMNOS0 SUM sb2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPOS0 SUM sb2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
.ENDS
