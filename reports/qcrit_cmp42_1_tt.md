# Qcrit cmp42_1, corner tt

Regenerate: `make qcrit CELL=cmp42_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__cmp42_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector X1X2X3X4CIN)

| node | -Q | +Q | upsets/combos | P(fail) | share |
|---|---|---|---|---|---|
| a1 | 25.5 (01000) | 113.8 (11000) | 12/64 | 0.0570 | 1.9% |
| cob1 | 26.2 (00100) | 45.8 (10100) | 32/64 | 0.2794 | 9.4% |
| a2 | 25.5 (00100) | 114.5 (01100) | 12/64 | 0.0549 | 1.9% |
| b1 | 31.7 (10000) | 45.8 (10100) | 12/64 | 0.0853 | 2.9% |
| b2 | 74.7 (01000) | 45.8 (11000) | 12/64 | 0.0531 | 1.8% |
| a3 | <20 (00000) | >120 | 4/64 | 0.0618 | 2.1% |
| sb1 | 20.8 (00000) | 38.0 (11111) | 32/64 | 0.3256 | 11.0% |
| a4 | 26.2 (01100) | >120 | 4/64 | 0.0517 | 1.7% |
| a5 | 25.5 (10100) | >120 | 12/64 | 0.1342 | 4.5% |
| b3 | 84.1 (10100) | 37.2 (11111) | 16/64 | 0.0606 | 2.1% |
| b4 | >120 | 75.5 (10011) | 4/64 | 0.0095 | 0.3% |
| b5 | 31.7 (11000) | 48.9 (01011) | 24/64 | 0.1745 | 5.9% |
| s1 | 59.1 (00111) | 78.6 (00000) | 32/64 | 0.1160 | 3.9% |
| c1 | 26.2 (00010) | 118.4 (00110) | 12/64 | 0.0522 | 1.8% |
| cob2 | 26.2 (00010) | 46.6 (00101) | 32/64 | 0.2750 | 9.3% |
| c2 | 26.2 (00001) | 113.8 (00011) | 12/64 | 0.0540 | 1.8% |
| d1 | 32.5 (00100) | 46.6 (00101) | 12/64 | 0.0825 | 2.8% |
| d2 | 79.4 (00010) | 46.6 (00110) | 12/64 | 0.0487 | 1.6% |
| c3 | <20 (00000) | 87.2 (00001) | 16/64 | 0.0858 | 2.9% |
| sb2 | <20 (00000) | 33.3 (00111) | 32/64 | 0.3605 | 12.2% |
| c4 | 23.9 (00011) | >120 | 4/64 | 0.0555 | 1.9% |
| c5 | 23.1 (00101) | 60.6 (00111) | 16/64 | 0.1687 | 5.7% |
| d3 | 66.9 (00101) | 34.1 (00111) | 16/64 | 0.0859 | 2.9% |
| d4 | >120 | 53.6 (00100) | 4/64 | 0.0232 | 0.8% |
| d5 | 29.4 (00110) | 43.4 (00010) | 24/64 | 0.2012 | 6.8% |

Total P(fail | strike) = **0.1183** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1218 if each node rests 80% of the time in its safer state, 0.2826 if in its weaker one.

Most error-prone nodes (P share): sb2 12.2%, sb1 11.0%, cob1 9.4%, cob2 9.3%, d5 6.8%.

Full node x polarity x vector table: `build/qcrit/cmp42_1_tt/qcrit.csv`.

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/cmp42_1_tt/sweep.csv`, plot `build/qcrit/cmp42_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (cmp42_1) | 4730 | 184.1 | 3 | 25.7 |
| full sweep (cmp42_1) | 4300 | 189.1 | 3 | 22.7 |

Wall time of the whole target 373.4 s (each session loads the models once, ~4 s); machine load average 11.43 at the start (8 shared cores).
