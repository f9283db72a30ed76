# Routed block: six-operand 8-bit adder tree (issue 6)

Written by `make block` (checks/block.tcl). Source: block/adder6/adder6.v, six registered 8-bit
operands, 11-bit registered sum, kit dfxtp_1 flops; the kit-only tree is the same netlist with kit
fa/ha/maj3/xor3 (each 4:2 compressor = two kit fa, no keeper), block/adder6/variant.tcl.
ORFS sky130hd, core utilization 35 %, clock 10.0 ns (100 MHz). Timing and power: OpenSTA in
OpenROAD on 6_final.odb with OpenRCX parasitics (6_final.spef), kit Liberty + our merged Liberty
of the corner. Power: tt, every input toggling with activity 0.2 per clock, propagated.

| | anvil_sc_hd tree | kit-only tree |
|---|---:|---:|
| core area (µm²) | 6350 | 5540 |
| cell area without taps/fill (µm²) | 3109 | 2749 |
| cells placed (anvil cells) | 162 (28) | 173 (0) |
| worst reg-to-reg path, tt 25 °C 1.80 V (ns) | 5.512 | 4.726 |
| worst reg-to-reg path, ss 100 °C 1.60 V (ns) | 8.264 | 10.106 |
| worst slack at tt / ss (ns) | 4.048 / 0.827 | 4.857 / -0.986 |
| total power at tt (mW) | 1.150 | 0.840 |
| routing DRC violations (TritonRoute) | 0 | 0 |
| wire length (µm) | 2804 | 2816 |
| ORFS flow runtime (s) | 182 | 139 |

Anvil cells used (14): ccp_1, cmp42_1, cmp42_2, fa_1, fa_2, fa_4, fah_1, fah_2, falvt_2, ha_1, ha_2, hah_1, maj3_2, xor3_2.
Not released yet (cells/release.txt), so built as its plain twin: cmp42h_1 (1 instance of the source as cmp42_1); a row of the unmet list.

Worst paths: ours tt `in_reg[1].fa_/Q->out_reg[9].fz_/D`, ss `in_reg[1].fa_/Q->out_reg[9].fz_/D`;
kit tt `in_reg[2].fa_/Q->out_reg[9].fz_/D`, ss `in_reg[2].fa_/Q->out_reg[9].fz_/D`.

## Sign-off of our block (6_final.gds)

| item | result |
|---|---|
| views | PASS: 14 anvil cells in the netlist, every view present (LEF GDS CDL Verilog Liberty tt ss); unreleased: cmp42h_1 (1 instance built as cmp42_1: not in cells/release.txt) |
| route-drc | PASS: detailed router: 0 violations, wire length 2804 µm |
| route-drc-kit | PASS: detailed router: 0 violations, wire length 2816 µm |
| netlist | PASS: all 28 anvil instances of the source in 6_final.v, each with its own cell (14 cells) |
| timing | PASS: OpenSTA worst reg-to-reg path tt 5.512 ns, ss 8.264 ns (kit tree 4.726 / 10.106 ns); slack tt 4.048 ns, ss 0.827 ns |
| drc-magic | PASS: Magic drc(full) on the flattened 6_final.gds: 0 errors |
| drc-klayout | PASS: KLayout sky130A_mr.drc (feol beol offgrid) on the 6_final.gds: 0 errors |
| lvs | PASS: extracted layout vs routed netlist + 15 CDL + kit netlist: circuits match uniquely, no property errors, no port errors (1 s) |
| func | PASS: Icarus, routed netlist 6_final.v: 10012 vectors (12 corner, 10000 random, seed 1), every sum equal |
| plant-lvs | PASS: a_6 SUM/COUT swapped in the routed netlist: LVS fails (caught) |
| plant-func | PASS: a_6 SUM/COUT swapped in 6_final.v: simulation fails (caught) |
| plant-drc | PASS: PLANT mcon: an mcon at (52.755, 67.405) um, 0.09 um from the mcon of anvil_sc_hd__fa_1 cell_index=31 at (52.495, 67.405): Magic reports it (Magic drc(full) on the flattened planted copy: 48 errors mcon.spacing < 0.19um (mcon.2) (3); Local interconnect spacing < 0.17um (li.3) (18); Metal1 spacing < 0.14um (met1.2) (1); Metal1 overlap of local interconnect contact < 0.03um (met1.4) (6) (see build/block/anvil/plant/drc/magic_drc.txt)); KLayout reports it (KLayout sky130A_mr.drc (feol beol offgrid) on the planted copy: 3 errors ct.2 (1), ct.4 (1), m1.4 (1)) |
| plant-port | PASS: PLANT label: text cob on an internal li1 island of anvil_sc_hd__fa_1 at (1.520, 0.347) um (cell coordinates): LVS reports a port error (port errors: 1 nodes that are pins on one side only, pin lists altered for 1 cells (anvil_sc_hd__fa_1) (see build/block/anvil/plant/port/lvs.rpt)) |
| plant-prop | PASS: one fa_1 device W 0.42 -> 0.415 in its CDL: LVS reports property errors (caught) (property errors were found in anvil_sc_hd__fa_1 (see build/block/anvil/plant/prop/lvs.rpt)) |
| png | PASS: block.png 170 KB |

Wall time of the whole run: 326 s on 2 cores (limit 900 s on 2 cores, issue 6)
(ORFS anvil 182 s, ORFS kit 139 s, metrics + sign-off 63 s in parallel, planted faults 78 s, LVS 1 s).

![routed block](../docs/block.png)
