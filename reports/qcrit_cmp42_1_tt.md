# Qcrit cmp42_1, corner tt

Regenerate: `make qcrit CELL=cmp42_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__cmp42_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it; ngspice Gear integration, maximum step 5.0 ps
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector X1X2X3X4CIN)

| node | -Q | +Q | upsets/combos | P(fail) | share |
|---|---|---|---|---|---|
| a1 | 25.5 (01000) | 108.3 (11000) | 12/64 | 0.0591 | 2.0% |
| cob1 | 25.5 (01000) | 45.0 (10100) | 32/64 | 0.2840 | 9.4% |
| a2 | 25.5 (00100) | 105.2 (01100) | 12/64 | 0.0591 | 2.0% |
| b1 | 30.9 (10000) | 45.0 (10100) | 12/64 | 0.0864 | 2.9% |
| b2 | 78.6 (01000) | 45.0 (11000) | 12/64 | 0.0505 | 1.7% |
| a3 | <20 (00000) | >120 | 4/64 | 0.0625 | 2.1% |
| sb1 | <20 (00000) | 37.2 (11111) | 32/64 | 0.3332 | 11.0% |
| a4 | 25.5 (01100) | >120 | 4/64 | 0.0530 | 1.8% |
| a5 | 24.7 (10100) | >120 | 12/64 | 0.1406 | 4.7% |
| b3 | 81.7 (10100) | 36.4 (11111) | 16/64 | 0.0642 | 2.1% |
| b4 | >120 | 71.6 (10011) | 4/64 | 0.0114 | 0.4% |
| b5 | 30.9 (11000) | 48.1 (01011) | 24/64 | 0.1815 | 6.0% |
| s1 | 58.3 (00111) | 77.8 (11000) | 32/64 | 0.1185 | 3.9% |
| c1 | 26.2 (00010) | 113.0 (00110) | 12/64 | 0.0556 | 1.8% |
| cob2 | 26.2 (00010) | 45.8 (00101) | 32/64 | 0.2775 | 9.2% |
| c2 | 26.2 (00001) | 109.8 (00011) | 12/64 | 0.0556 | 1.8% |
| d1 | 31.7 (00100) | 45.8 (00101) | 12/64 | 0.0842 | 2.8% |
| d2 | 80.2 (00010) | 45.8 (00110) | 12/64 | 0.0488 | 1.6% |
| c3 | <20 (00000) | 84.8 (00001) | 16/64 | 0.0880 | 2.9% |
| sb2 | <20 (00000) | 32.5 (00111) | 32/64 | 0.3635 | 12.0% |
| c4 | 23.9 (00011) | >120 | 4/64 | 0.0555 | 1.8% |
| c5 | 23.1 (00101) | 59.1 (00111) | 16/64 | 0.1713 | 5.7% |
| d3 | 67.7 (00101) | 33.3 (00111) | 16/64 | 0.0858 | 2.8% |
| d4 | >120 | 52.8 (00100) | 4/64 | 0.0237 | 0.8% |
| d5 | 28.6 (00110) | 43.4 (00010) | 24/64 | 0.2044 | 6.8% |

Total P(fail | strike) = **0.1207** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1245 if each node rests 80% of the time in its safer state, 0.2864 if in its weaker one.

Most error-prone nodes (P share): sb2 12.0%, sb1 11.0%, cob1 9.4%, cob2 9.2%, d5 6.8%.

Full node x polarity x vector table: `build/qcrit/cmp42_1_tt/qcrit.csv`.

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/cmp42_1_tt/sweep.csv`, plot `build/qcrit/cmp42_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (cmp42_1) | 4688 | 140.4 | 3 | 33.4 |
| full sweep (cmp42_1) | 4300 | 118.2 | 3 | 36.4 |

Wall time of the whole target 258.7 s (each session loads the models once, ~4 s); machine load average 6.08 at the start (8 shared cores).
