# Qcrit fa_1, corner tt

Regenerate: `make qcrit CELL=fa_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fa_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share |
|---|---|---|---|---|---|
| n1 | 21.6 (010) | 109.8 (110) | 3/16 | 0.0834 | 4.9% |
| cob | 21.6 (001) | 45.0 (101) | 8/16 | 0.3134 | 18.4% |
| n2 | 21.6 (001) | 112.2 (011) | 3/16 | 0.0628 | 3.7% |
| p1 | 26.2 (100) | 45.0 (101) | 4/16 | 0.1018 | 6.0% |
| p2 | 63.0 (010) | 45.8 (110) | 3/16 | 0.0640 | 3.8% |
| n3 | <20 (000) | 81.7 (010) | 4/16 | 0.0911 | 5.4% |
| sb | <20 (000) | 32.5 (111) | 8/16 | 0.3879 | 22.8% |
| n4 | <20 (011) | >120 | 1/16 | 0.0625 | 3.7% |
| n5 | <20 (011) | 58.3 (111) | 4/16 | 0.1982 | 11.7% |
| p3 | 56.7 (101) | 32.5 (111) | 4/16 | 0.1051 | 6.2% |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% |
| p5 | 23.9 (110) | 42.7 (010) | 6/16 | 0.2309 | 13.6% |

Total P(fail | strike) = **0.1417** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1441 if each node rests 80% of the time in its safer state, 0.3142 if in its weaker one.

Most error-prone nodes (P share): sb 22.8%, cob 18.4%, p5 13.6%, n5 11.7%, p3 6.2%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | 55.9 | 21.6 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | 109.8 | >120 |
| cob -Q | 35.6 | 21.6 | 21.6 | n.s. | 22.3 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 45.8 | n.s. | 45.0 | 45.0 | 86.4 |
| n2 -Q | n.s. | 21.6 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | 112.2 | >120 | 112.2 | >120 | >120 |
| p1 -Q | 111.4 | 61.4 | >120 | >120 | 26.2 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 45.0 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 63.0 | >120 | 63.8 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 45.8 | n.s. |
| n3 -Q | <20 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 82.5 | 81.7 | >120 | 82.5 | >120 | >120 | >120 |
| sb -Q | <20 | n.s. | n.s. | <20 | n.s. | <20 | <20 | n.s. |
| sb +Q | n.s. | 43.4 | 42.7 | n.s. | 42.7 | n.s. | n.s. | 32.5 |
| n4 -Q | n.s. | n.s. | n.s. | <20 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | 25.5 | n.s. | n.s. | <20 | n.s. | <20 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 58.3 |
| p3 -Q | >120 | >120 | >120 | 59.1 | >120 | 56.7 | 56.7 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 32.5 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 28.6 | >120 | >120 | 52.8 | >120 | 34.1 | 23.9 | >120 |
| p5 +Q | n.s. | n.s. | 42.7 | n.s. | 44.2 | n.s. | n.s. | n.s. |

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fa_1_tt/sweep.csv`, plot `build/qcrit/fa_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fa_1) | 520 | 25.4 | 2 | 20.5 |
| full sweep (fa_1) | 2064 | 69.2 | 2 | 29.8 |

Wall time of the whole target 94.6 s (each session loads the models once, ~4 s); machine load average 5.00 at the start (8 shared cores).
