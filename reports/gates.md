# Gates: each limit one step past and just inside

Written by `make gates` (tests/parts/gates.tcl, issue D) from the results of the tests named in
the last column; `make test` renders it again and fails (gates/report) when this file differs.
DRC steps are one 5 nm manufacturing grid step; Magic is drc(full), the kit deck sky130A_mr.drc
with feol, beol and offgrid. Brief targets (area, delay, penalty) are figures, not gates: they are
on the unmet list.

| gate | limit | just past (fails) | just inside (passes) | tests |
|---|---|---|---|---|
| DRC li.1 | width >= 0.17 um | 0.165 um (one 5 nm step): Magic flags li.1, sky130A_mr.drc flags li.1 | 0.17 um: Magic no li.1, sky130A_mr.drc no li.1 | gate/drc/li.1 |
| DRC li.3 | space >= 0.17 um | 0.165 um (one 5 nm step): Magic flags li.3, sky130A_mr.drc flags li.3 | 0.17 um: Magic no li.3, sky130A_mr.drc no li.3 | gate/drc/li.3 |
| DRC li.6 | area >= 0.0561 um2 | 0.05525 um2 (one 5 nm step): Magic flags li.6, sky130A_mr.drc flags li.6 | 0.0561 um2: Magic no li.6, sky130A_mr.drc no li.6 | gate/drc/li.6 |
| DRC li.5 | enclosure >= 0.08 um | 0.075 um (one 5 nm step): Magic flags li.5, sky130A_mr.drc flags li.5 | 0.08 um: Magic no li.5, sky130A_mr.drc no li.5 | gate/drc/li.5 |
| DRC m1.1 | width >= 0.14 um | 0.135 um (one 5 nm step): Magic flags met1.1, sky130A_mr.drc flags m1.1 | 0.14 um: Magic no met1.1, sky130A_mr.drc no m1.1 | gate/drc/m1.1 |
| DRC m1.2 | space >= 0.14 um | 0.135 um (one 5 nm step): Magic flags met1.2, sky130A_mr.drc flags m1.2 | 0.14 um: Magic no met1.2, sky130A_mr.drc no m1.2 | gate/drc/m1.2 |
| DRC m1.6 | area >= 0.083 um2 | 0.0823 um2 (one 5 nm step): Magic flags met1.6, sky130A_mr.drc flags m1.6 | 0.0833 um2: Magic no met1.6, sky130A_mr.drc no m1.6 | gate/drc/m1.6 |
| DRC m1.4 | enclosure >= 0.03 um | 0.025 um (one 5 nm step): Magic flags met1.4, sky130A_mr.drc flags 791_m1.4 | 0.03 um: Magic no met1.4, sky130A_mr.drc no 791_m1.4 | gate/drc/m1.4 |
| DRC poly.1a | width >= 0.15 um | 0.145 um (one 5 nm step): Magic flags poly.1a, sky130A_mr.drc flags poly.1a | 0.15 um: Magic no poly.1a, sky130A_mr.drc no poly.1a | gate/drc/poly.1a |
| DRC poly.2 | space >= 0.21 um | 0.205 um (one 5 nm step): Magic flags poly.2, sky130A_mr.drc flags poly.2 | 0.21 um: Magic no poly.2, sky130A_mr.drc no poly.2 | gate/drc/poly.2 |
| DRC difftap.1 | width >= 0.15 um | 0.145 um (one 5 nm step): Magic flags diff/tap.1, sky130A_mr.drc flags difftap.1_a | 0.15 um: Magic no diff/tap.1, sky130A_mr.drc no difftap.1_a | gate/drc/difftap.1 |
| DRC difftap.3 | space >= 0.27 um | 0.265 um (one 5 nm step): Magic flags diff/tap.3, sky130A_mr.drc flags difftap.3 | 0.27 um: Magic no diff/tap.3, sky130A_mr.drc no difftap.3 | gate/drc/difftap.3 |
| DRC licon.1 | width >= 0.17 um | 0.165 um (one 5 nm step): Magic flags licon.1, sky130A_mr.drc flags licon.3 | 0.17 um: Magic no licon.1, sky130A_mr.drc no licon.3 | gate/drc/licon.1 |
| DRC licon.2 | space >= 0.17 um | 0.165 um (one 5 nm step): Magic flags licon.2, sky130A_mr.drc flags licon.2 | 0.17 um: Magic no licon.2, sky130A_mr.drc no licon.2 | gate/drc/licon.2 |
| DRC ct.1 | width >= 0.17 um | 0.165 um (one 5 nm step): Magic flags mcon.1, sky130A_mr.drc flags ct.1_a | 0.17 um: Magic no mcon.1, sky130A_mr.drc no ct.1_a | gate/drc/ct.1 |
| DRC ct.2 | space >= 0.19 um | 0.185 um (one 5 nm step): Magic flags mcon.2, sky130A_mr.drc flags ct.2 | 0.19 um: Magic no mcon.2, sky130A_mr.drc no ct.2 | gate/drc/ct.2 |
| DRC npc.1 | width >= 0.27 um (Magic: no npc rule, its cifinput ignores NPC) | 0.265 um (one 5 nm step): sky130A_mr.drc flags npc.1 | 0.27 um: sky130A_mr.drc no npc.1 | gate/drc/npc.1 |
| DRC npc.2 | space >= 0.27 um (Magic: no npc rule, its cifinput ignores NPC) | 0.265 um (one 5 nm step): sky130A_mr.drc flags npc.2 | 0.27 um: sky130A_mr.drc no npc.2 | gate/drc/npc.2 |
| DRC nwell.1 | width >= 0.84 um | 0.835 um (one 5 nm step): Magic flags nwell.1, sky130A_mr.drc flags nwell.1 | 0.84 um: Magic no nwell.1, sky130A_mr.drc no nwell.1 | gate/drc/nwell.1 |
| DRC nwell.2a | space >= 1.27 um | 1.265 um (one 5 nm step): Magic flags nwell.2a, sky130A_mr.drc flags nwell.2a | 1.27 um: Magic no nwell.2a, sky130A_mr.drc no nwell.2a | gate/drc/nwell.2a |
| DRC lvtn.9 | space >= 0.38 um (Magic: gate to gate only) | 0.375 um (one 5 nm step): vt.drc flags lvtn.9 | 0.38 um: vt.drc no lvtn.9 | gate/drc/lvtn.9 |
| DRC lvtn.9-overlap | LVTN never over HVTP (Magic: gate to gate only) | LVTN over HVTP by 0.005 um: vt.drc flags lvtn.9_ovl | 0.38 um apart: vt.drc no lvtn.9_ovl | gate/drc/lvtn.9-overlap |
| LVS device width | device W within netgen's 1 % (sky130A_setup.tcl) | XMNC1 w=0.42 -> w=0.415 (1.19 % off): FAIL: property errors were found | XMPO1 w=0.86 -> w=0.855 (0.58 % off): PASS: circuits match uniquely, no property errors | gate/lvs/width |
| LVS connections | same connections (a unique match) | gates of XMNS4 (cob) and XMNO2 (sb) exchanged: FAIL: final result: Netlists do not match.; Cell pin lists are equivalent.; Cell pin lists are equivalent.; Number of devices: 28 /Number of devices: 28; Number of nets: 21 /Number of nets: 21 | the CDL as written: PASS: circuits match uniquely, no property errors | gate/lvs/nets |
| function: output swing | an output within 10 % of its rail (0.9 VDD high) | fa_swing_89.spice fails (SUM=1.602 at inputs 100 (expected 1)) | fa_swing_91.spice passes | gate/func/swing |
| function: cmp42 COUT independence | cmp42 COUT within 10 % of its rail while X4 or CIN switches | cmp42_glitch_11.spice fails (COUT moved 0.193 V from its rail when only X4 switched (00000->00010)) | cmp42_glitch_09.spice passes | gate/func/independent |
| ccp_1 static noise margin | SNM of each state >= SNM_MIN x VDD (SNM_MIN 0.25; measured 0.4658) | SNM_MIN 0.4668, 0.001 over the measured: fails | SNM_MIN 0.4648: passes | gate/ccp/snm |
| ccp_1 flip time | kit inv_1 flips A within FLIP_MAX (100 ps at tt; measured 28.5 ps) | FLIP_MAX 28.0 ps: fails | FLIP_MAX 29.0 ps: passes | gate/ccp/flip |
| ccp_1 pulse does not flip | a PULSE_W connection of the driver (20 ps) does not flip the pair (the shortest that does: 78.79 .. 79.06 ps, 9 bisection runs) | PULSE_W 79.56 ps: fails | PULSE_W 78.29 ps: passes | gate/ccp/pulse |
| XOR near copy | a placement whose XOR covers at most 1 % of the kit cell's diff+poly+li1+met1 area is a copy | reported as a copy (the cell fails): kit inv_1 with one li1 shape moved 5 nm (XOR 0.49 %), inv_1 + 0.9 % of its area (XOR 0.90 %) | inv_1 + 1.1 % not reported (passes) | gate/xor/tolerance |
| pin access | every pin has at least one access point in every placement (checks/pinaccess.tcl) | the hole one 5 nm step smaller at each closed edge in turn leaves no via landing: bottom edge 5 nm in: fails, east edge 5 nm in: fails, top edge 5 nm in: fails | hole 0.000 0.935 0.975 1.445 (L1M1_PR met1 pad + 0.14 um below, above and east, open west): 2 access points in 2 unique instances (R0, MX), one each: passes | gate/pinaccess |
| LEF pin on its shape (zero tolerance) | zero tolerance: every RECT of a PIN on the pin's drawn shape | li1 RECT 4.495 1.250 4.665 1.335 of PIN A moved 5 nm right to 4.500 1.250 4.670 1.335: caught -- FAIL: PIN A PORT li1 RECT 4.500 1.250 4.670 1.335 is not on pin A's drawn li1: 0.000425 um2 at 4.665 1.250 4.670 1.335 on empty space | committed LEF = built; LEFVIEW anvil_sc_hd__fa_1 PASS: 9 pins (7 with li1/met1 ports); mcon 60 LEF RECTs (45 in pin ports, 15 in OBS) = 60 layout cuts; li1 100 and met1 103 LEF RECTs exactly the drawn shapes of their nets; met1 13.7633 um2 | lefview/plant-pin-move, lefview/fa_1 |
| low-Vt pFET | pfet_01v8_lvt refused at every width (its LVTN cannot keep lvtn.9 under the HVTP strip; the 0.68 um finger limit of issue D was the rule before the strip); pfet_01v8 accepted | a pfet_01v8_lvt: refused -- CASE lvtpinv_1 ERROR: anvil: anvil_sc_hd__lvtpinv_1: pFET ip is pfet_01v8_lvt, which the row template does not draw: its LVTN would keep lvtn.9 = 0.38 um from th | LVS fa_1 PASS: circuits match uniquely, no property errors | lvtpfet/refused, lvs/fa_1 |
