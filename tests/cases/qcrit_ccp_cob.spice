* qcrit_ccp_cob.spice -- hand-written test input of the Qcrit flow (issue 5).
* A cross-coupled inverter pair (CCP) on node cob of the plain full adder
* fa_1, in the convention of the hardened twins: inverter A  cob -> cob_k,
* inverter B  cob_k -> cob (the keeper node is cob_k).
* qcrit.tcl -case appends these device lines to the subckt of
* build/pex/anvil_sc_hd__fa_1.spice (the copy goes to build/qcrit/cases/).
*
* Sizes: inverter A at minimum (nfet and pfet W 0.42 L 0.15).  Inverter B
* at minimum width but L 2.0: with L 0.15 (both inverters minimum, as
* first planned) the pair holds cob against the two-high mirror carry stage
* and fa_1 stops working (checks/func.tcl at tt: COUT stuck at 1 after
* ABCIN 110->010; still so with L 1.0 at tt, L 1.5 fails at tt, passes at
* ss; L 2.0 passes at tt and ss).  Drain/source areas: single-contact
* diffusion 0.42 x 0.26 um.
XCCPAN cob_k cob VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
XCCPAP cob_k cob VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
XCCPBN cob cob_k VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=2.0
XCCPBP cob cob_k VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=2.0
