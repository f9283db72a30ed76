# Qcrit hah_1, corner tt

Regenerate: `make qcrit CELL=hah_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__hah_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it; ngspice Gear integration, maximum step 5.0 ps
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector AB)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| nn | 58.3 (01) | >120 | 1/8 | 0.0405 | 8.0% | 0.0981 |
| **n** (CCP) | 57.5 (10) | 56.7 (11) | 4/8 | 0.1352 | 26.8% | 0.2871 |
| q | 37.2 (00) | 98.1 (01) | 3/8 | 0.0939 | 18.6% | 0.1612 |
| **x** (CCP) | 38.0 (00) | 59.1 (01) | 4/8 | 0.1967 | 39.0% | 0.3527 |
| r | >120 | 59.8 (10) | 1/8 | 0.0387 | 7.7% | 0.1057 |
| x_k | >120 | >120 | 0/8 | 0.0000 | 0.0% | - |
| n_k | >120 | >120 | 0/8 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.1010** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0898 if each node rests 80% of the time in its safer state, 0.1758 if in its weaker one.

Most error-prone nodes (P share): x 39.0%, n 26.8%, q 18.6%, nn 8.0%, r 7.7%.

## Qcrit, node x polarity x vector (fC)

| node \ AB | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| nn -Q | n.s. | 58.3 | n.s. | n.s. |
| nn +Q | >120 | >120 | >120 | >120 |
| n -Q | 94.2 | 59.1 | 57.5 | n.s. |
| n +Q | n.s. | n.s. | n.s. | 56.7 |
| q -Q | 37.2 | n.s. | n.s. | n.s. |
| q +Q | >120 | 98.1 | 98.9 | >120 |
| x -Q | 38.0 | n.s. | n.s. | 54.4 |
| x +Q | n.s. | 59.1 | 59.8 | n.s. |
| r -Q | >120 | >120 | >120 | >120 |
| r +Q | n.s. | n.s. | 59.8 | n.s. |
| x_k -Q | n.s. | >120 | >120 | n.s. |
| x_k +Q | >120 | n.s. | n.s. | >120 |
| n_k -Q | n.s. | n.s. | n.s. | >120 |
| n_k +Q | >120 | >120 | >120 | n.s. |

## Against the plain twin ha_1

Total P(fail | strike): plain 0.2010, hardened 0.1010, ratio **0.503** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| x | -Q | 00 | <20 | 38.0 | >=+17.6 fC (+88%) |
| x | +Q | 01 | 41.1 | 59.1 | +18.0 fC (+44%) |
| x | +Q | 10 | 41.1 | 59.8 | +18.8 fC (+46%) |
| x | -Q | 11 | 29.4 | 54.4 | +25.0 fC (+86%) |
| n | -Q | 00 | 52.8 | 94.2 | +41.4 fC (+79%) |
| n | -Q | 01 | 32.5 | 59.1 | +26.6 fC (+83%) |
| n | -Q | 10 | 30.9 | 57.5 | +26.6 fC (+87%) |
| n | +Q | 11 | 42.7 | 56.7 | +14.1 fC (+33%) |

8 of 8 higher in the hardened cell; smallest margin +33% (target >= +25% at tt: met).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=1 | 171.5 | 233.4 | +36.1% |
| A fall -> COUT fall, B=1 | 203.4 | 220.0 | +8.1% |
| B rise -> COUT rise, A=1 | 165.4 | 233.4 | +41.1% |
| B fall -> COUT fall, A=1 | 183.7 | 211.3 | +15.0% |
| A rise -> SUM rise, B=0 | 166.7 | 215.6 | +29.3% |
| A fall -> SUM fall, B=0 | 308.1 | 379.9 | +23.3% |
| A rise -> SUM fall, B=1 | 243.8 | 357.9 | +46.8% |
| A fall -> SUM rise, B=1 | 295.8 | 380.1 | +28.5% |
| B rise -> SUM rise, A=0 | 157.4 | 201.6 | +28.1% |
| B fall -> SUM fall, A=0 | 284.3 | 364.8 | +28.3% |
| B rise -> SUM fall, A=1 | 237.5 | 357.9 | +50.7% |
| B fall -> SUM rise, A=1 | 280.2 | 387.8 | +38.4% |

Worst delay penalty +50.7% (B rise -> SUM fall, A=1); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 | 19.0 | 57.9 | +204.3% |
| A rise, B=0 | 23.5 | 78.8 | +236.1% |
| A fall, B=1 | 46.9 | 137.1 | +192.3% |
| A rise, B=1 | 34.0 | 123.6 | +262.9% |
| B fall, A=0 | 17.8 | 58.4 | +227.9% |
| B rise, A=0 | 23.6 | 76.1 | +222.1% |
| B fall, A=1 | 44.5 | 138.7 | +211.5% |
| B rise, A=1 | 34.5 | 125.0 | +262.3% |

Worst energy penalty +262.9% (A rise, B=1).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/hah_1_tt/sweep.csv`, plot `build/qcrit/hah_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (hah_1) | 160 | 5.2 | 3 | 30.7 |
| full sweep (hah_1) | 1204 | 16.6 | 3 | 72.7 |
| bisection (plain twin) | 154 | 4.9 | 3 | 31.7 |
| arc penalty (both cells) | 9 | 8.2 | 1 | 1.1 |

Wall time of the whole target 34.9 s (each session loads the models once, ~4 s); machine load average 7.35 at the start (8 shared cores).
