# Qcrit fa_1, corner tt

Regenerate: `make qcrit CELL=fa_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fa_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share |
|---|---|---|---|---|---|
| n1 | 25.5 (010) | 112.2 (110) | 3/16 | 0.0589 | 3.8% |
| cob | 25.5 (010) | 45.8 (101) | 8/16 | 0.2818 | 18.2% |
| n2 | 25.5 (001) | 108.3 (011) | 3/16 | 0.0575 | 3.7% |
| p1 | 30.9 (100) | 45.8 (101) | 3/16 | 0.0864 | 5.6% |
| p2 | 77.0 (010) | 45.8 (110) | 3/16 | 0.0510 | 3.3% |
| n3 | <20 (000) | 86.4 (001) | 4/16 | 0.0863 | 5.6% |
| sb | <20 (000) | 32.5 (111) | 8/16 | 0.3696 | 23.8% |
| n4 | 23.1 (011) | >120 | 1/16 | 0.0568 | 3.7% |
| n5 | 22.3 (101) | 59.8 (111) | 4/16 | 0.1763 | 11.4% |
| p3 | 65.3 (101) | 32.5 (111) | 4/16 | 0.0903 | 5.8% |
| p4 | >120 | 50.5 (100) | 1/16 | 0.0254 | 1.6% |
| p5 | 27.8 (110) | 42.7 (010) | 6/16 | 0.2100 | 13.5% |

Total P(fail | strike) = **0.1292** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1346 if each node rests 80% of the time in its safer state, 0.3063 if in its weaker one.

Most error-prone nodes (P share): sb 23.8%, cob 18.2%, p5 13.5%, n5 11.4%, p3 5.8%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | 100.5 | 25.5 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | 112.2 | >120 |
| cob -Q | 44.2 | 26.2 | 25.5 | n.s. | 26.2 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 46.6 | n.s. | 45.8 | 45.8 | 86.4 |
| n2 -Q | n.s. | 25.5 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | 108.3 | >120 | 109.8 | >120 | >120 |
| p1 -Q | >120 | 74.7 | >120 | >120 | 30.9 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 45.8 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 77.0 | >120 | 79.4 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 45.8 | n.s. |
| n3 -Q | <20 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 86.4 | 87.2 | >120 | 88.0 | >120 | >120 | >120 |
| sb -Q | <20 | n.s. | n.s. | 23.1 | n.s. | 23.1 | 23.9 | n.s. |
| sb +Q | n.s. | 43.4 | 42.7 | n.s. | 42.7 | n.s. | n.s. | 32.5 |
| n4 -Q | n.s. | n.s. | n.s. | 23.1 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | 33.3 | n.s. | n.s. | 23.1 | n.s. | 22.3 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 59.8 |
| p3 -Q | >120 | >120 | >120 | 67.7 | >120 | 65.3 | 66.9 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 32.5 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | 50.5 | n.s. | n.s. | n.s. |
| p5 -Q | 33.3 | >120 | >120 | 60.6 | >120 | 37.2 | 27.8 | >120 |
| p5 +Q | n.s. | n.s. | 42.7 | n.s. | 44.2 | n.s. | n.s. | n.s. |

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fa_1_tt/sweep.csv`, plot `build/qcrit/fa_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fa_1) | 562 | 14.5 | 3 | 38.7 |
| full sweep (fa_1) | 2064 | 38.4 | 3 | 53.8 |

Wall time of the whole target 53.0 s (each session loads the models once, ~4 s); machine load average 10.02 at the start (8 shared cores).
