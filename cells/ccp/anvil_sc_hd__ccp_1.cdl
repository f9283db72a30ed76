* anvil_sc_hd__ccp_1 -- cross-coupled inverter pair hung on net A.
* Hand-written from the intended circuit (not from layout).
* Inverter ia drives the inner node Ab from A (minimum size); inverter ib
* drives A back from Ab, minimum width and L = 1.0 so drivers win.
.SUBCKT anvil_sc_hd__ccp_1 A VGND VNB VPB VPWR
XMNA Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA Ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNB A Ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMPB A Ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
.ENDS
