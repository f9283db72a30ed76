# Qcrit cmp42_1, corner tt

Regenerate: `make qcrit CELL=cmp42_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__cmp42_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it; ngspice Gear integration, maximum step 5.0 ps
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector X1X2X3X4CIN)

| node | -Q | +Q | upsets/combos | P(fail) | share |
|---|---|---|---|---|---|
| a1 | 26.2 (01000) | 109.8 (11000) | 8/64 | 0.0538 | 1.9% |
| cob1 | 26.2 (01000) | 45.8 (10100) | 32/64 | 0.2775 | 9.6% |
| a2 | 26.2 (00100) | 105.9 (01100) | 12/64 | 0.0575 | 2.0% |
| b1 | 32.5 (10000) | 45.8 (10100) | 12/64 | 0.0831 | 2.9% |
| b2 | 80.2 (01000) | 45.8 (11000) | 12/64 | 0.0491 | 1.7% |
| a3 | 20.8 (00000) | >120 | 4/64 | 0.0610 | 2.1% |
| sb1 | 20.8 (00000) | 38.0 (11111) | 32/64 | 0.3240 | 11.2% |
| a4 | 26.2 (01100) | >120 | 4/64 | 0.0517 | 1.8% |
| a5 | 25.5 (10100) | >120 | 12/64 | 0.1316 | 4.5% |
| b3 | 84.8 (10100) | 38.0 (11101) | 16/64 | 0.0601 | 2.1% |
| b4 | >120 | 77.8 (10011) | 4/64 | 0.0088 | 0.3% |
| b5 | 32.5 (11000) | 49.7 (01010) | 24/64 | 0.1709 | 5.9% |
| s1 | 59.1 (00111) | 79.4 (00000) | 32/64 | 0.1147 | 3.9% |
| c1 | 26.2 (00010) | 113.8 (00110) | 8/64 | 0.0530 | 1.8% |
| cob2 | 27.0 (00001) | 46.6 (00101) | 32/64 | 0.2729 | 9.4% |
| c2 | 27.0 (00001) | 111.4 (00011) | 12/64 | 0.0539 | 1.9% |
| d1 | 33.3 (00100) | 46.6 (00101) | 12/64 | 0.0809 | 2.8% |
| d2 | 82.5 (00010) | 46.6 (00110) | 12/64 | 0.0466 | 1.6% |
| c3 | <20 (00000) | 86.4 (00001) | 16/64 | 0.0865 | 3.0% |
| sb2 | <20 (00000) | 33.3 (00111) | 32/64 | 0.3566 | 12.3% |
| c4 | 24.7 (00011) | >120 | 4/64 | 0.0542 | 1.9% |
| c5 | 23.9 (00101) | 60.6 (00111) | 16/64 | 0.1613 | 5.6% |
| d3 | 70.0 (00101) | 34.1 (00111) | 16/64 | 0.0814 | 2.8% |
| d4 | >120 | 55.9 (00100) | 4/64 | 0.0217 | 0.7% |
| d5 | 30.9 (00110) | 44.2 (00010) | 24/64 | 0.1913 | 6.6% |

Total P(fail | strike) = **0.1162** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1197 if each node rests 80% of the time in its safer state, 0.2789 if in its weaker one.

Most error-prone nodes (P share): sb2 12.3%, sb1 11.2%, cob1 9.6%, cob2 9.4%, d5 6.6%.

Full node x polarity x vector table: `build/qcrit/cmp42_1_tt/qcrit.csv`.

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/cmp42_1_tt/sweep.csv`, plot `build/qcrit/cmp42_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (cmp42_1) | 4680 | 156.2 | 3 | 30.0 |
| full sweep (cmp42_1) | 4300 | 125.6 | 3 | 34.2 |

Wall time of the whole target 282.0 s (each session loads the models once, ~4 s); machine load average 8.40 at the start (8 shared cores).
