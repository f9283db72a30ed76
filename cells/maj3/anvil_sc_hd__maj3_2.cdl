* anvil_sc_hd__maj3_2 -- three-input majority, X = AB + AC + BC
* Hand-written from the intended circuit (not from layout).
* Mirror majority gate: xb = !(A B + C (A + B)), same series/parallel
* structure in the pull-down and the pull-up; inverter of two fingers drives X.
.SUBCKT anvil_sc_hd__maj3_2 A B C VGND VNB VPB VPWR X
* pull-down of xb: A-B series, and C in series with A||B
XMNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB1 xb B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC2 xb C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pull-up of xb: the mirror of the pull-down
XMPA1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPB1 xb B p1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPA2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPB2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPC2 xb C p2 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* output inverter, two fingers
XMNX0 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNX1 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX0 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
XMPX1 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.15
.ENDS
