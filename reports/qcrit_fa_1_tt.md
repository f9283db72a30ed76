# Qcrit fa_1, corner tt

Regenerate: `make qcrit CELL=fa_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fa_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it; ngspice Gear integration, maximum step 5.0 ps
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share |
|---|---|---|---|---|---|
| n1 | 21.6 (010) | 105.2 (110) | 3/16 | 0.0821 | 4.9% |
| cob | 21.6 (010) | 44.2 (110) | 8/16 | 0.3130 | 18.5% |
| n2 | 21.6 (001) | 109.1 (011) | 3/16 | 0.0642 | 3.8% |
| p1 | 27.0 (100) | 44.2 (101) | 4/16 | 0.0993 | 5.9% |
| p2 | 67.7 (010) | 45.0 (110) | 3/16 | 0.0600 | 3.5% |
| n3 | <20 (000) | 83.3 (010) | 4/16 | 0.0895 | 5.3% |
| sb | <20 (000) | 31.7 (111) | 8/16 | 0.3889 | 23.0% |
| n4 | <20 (011) | >120 | 1/16 | 0.0625 | 3.7% |
| n5 | <20 (011) | 56.7 (111) | 4/16 | 0.1992 | 11.8% |
| p3 | 57.5 (101) | 32.5 (111) | 4/16 | 0.1037 | 6.1% |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% |
| p5 | 24.7 (110) | 42.7 (010) | 6/16 | 0.2288 | 13.5% |

Total P(fail | strike) = **0.1409** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1435 if each node rests 80% of the time in its safer state, 0.3147 if in its weaker one.

Most error-prone nodes (P share): sb 23.0%, cob 18.5%, p5 13.5%, n5 11.8%, p3 6.1%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | 59.8 | 21.6 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | 105.2 | >120 |
| cob -Q | 35.6 | 22.3 | 21.6 | n.s. | 22.3 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 45.8 | n.s. | 45.0 | 44.2 | 85.6 |
| n2 -Q | n.s. | 21.6 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | 109.1 | >120 | 109.1 | >120 | >120 |
| p1 -Q | 114.5 | 63.8 | >120 | >120 | 27.0 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 44.2 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 67.7 | >120 | 68.4 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 45.0 | n.s. |
| n3 -Q | <20 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 84.1 | 83.3 | >120 | 84.1 | >120 | >120 | >120 |
| sb -Q | <20 | n.s. | n.s. | <20 | n.s. | <20 | <20 | n.s. |
| sb +Q | n.s. | 43.4 | 42.7 | n.s. | 42.7 | n.s. | n.s. | 31.7 |
| n4 -Q | n.s. | n.s. | n.s. | <20 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | 25.5 | n.s. | n.s. | <20 | n.s. | <20 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 56.7 |
| p3 -Q | >120 | >120 | >120 | 59.8 | >120 | 57.5 | 57.5 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 32.5 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 28.6 | >120 | >120 | 53.6 | >120 | 34.8 | 24.7 | >120 |
| p5 +Q | n.s. | n.s. | 42.7 | n.s. | 43.4 | n.s. | n.s. | n.s. |

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fa_1_tt/sweep.csv`, plot `build/qcrit/fa_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fa_1) | 520 | 16.9 | 3 | 30.7 |
| full sweep (fa_1) | 2064 | 33.2 | 3 | 62.1 |

Wall time of the whole target 50.3 s (each session loads the models once, ~4 s); machine load average 6.51 at the start (8 shared cores).
