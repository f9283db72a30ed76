# Qcrit ha_1, corner tt

Regenerate: `make qcrit CELL=ha_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__ha_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it; ngspice Gear integration, maximum step 5.0 ps
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector AB)

| node | -Q | +Q | upsets/combos | P(fail) | share |
|---|---|---|---|---|---|
| nn | 31.7 (01) | 97.3 (11) | 2/8 | 0.0981 | 9.8% |
| n | 30.9 (10) | 42.7 (11) | 4/8 | 0.2871 | 28.6% |
| q | <20 (00) | 81.7 (01) | 3/8 | 0.1612 | 16.0% |
| x | <20 (00) | 41.1 (01) | 4/8 | 0.3527 | 35.1% |
| r | 61.4 (00) | 41.9 (10) | 3/8 | 0.1057 | 10.5% |

Total P(fail | strike) = **0.2010** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1760 if each node rests 80% of the time in its safer state, 0.3213 if in its weaker one.

Most error-prone nodes (P share): x 35.1%, n 28.6%, q 16.0%, r 10.5%, nn 9.8%.

## Qcrit, node x polarity x vector (fC)

| node \ AB | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| nn -Q | n.s. | 31.7 | n.s. | n.s. |
| nn +Q | >120 | >120 | >120 | 97.3 |
| n -Q | 52.8 | 32.5 | 30.9 | n.s. |
| n +Q | n.s. | n.s. | n.s. | 42.7 |
| q -Q | <20 | n.s. | n.s. | n.s. |
| q +Q | >120 | 81.7 | 85.6 | >120 |
| x -Q | <20 | n.s. | n.s. | 29.4 |
| x +Q | n.s. | 41.1 | 41.1 | n.s. |
| r -Q | 61.4 | >120 | >120 | 111.4 |
| r +Q | n.s. | n.s. | 41.9 | n.s. |

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/ha_1_tt/sweep.csv`, plot `build/qcrit/ha_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (ha_1) | 154 | 9.5 | 3 | 16.1 |
| full sweep (ha_1) | 860 | 14.3 | 3 | 59.9 |

Wall time of the whole target 24.0 s (each session loads the models once, ~4 s); machine load average 6.51 at the start (8 shared cores).
