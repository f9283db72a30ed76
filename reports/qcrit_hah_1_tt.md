# Qcrit hah_1, corner tt

Regenerate: `make qcrit CELL=hah_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__hah_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector AB)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| nn | 59.8 (01) | >120 | 1/8 | 0.0387 | 7.6% | 0.1001 |
| **n** (CCP) | 59.1 (10) | 57.5 (11) | 4/8 | 0.1293 | 25.5% | 0.2902 |
| q | 37.2 (00) | 92.7 (01) | 3/8 | 0.0993 | 19.6% | 0.1602 |
| **x** (CCP) | 38.0 (00) | 58.3 (01) | 4/8 | 0.1995 | 39.4% | 0.3535 |
| r | >120 | 59.1 (10) | 1/8 | 0.0396 | 7.8% | 0.1149 |
| x_k | >120 | >120 | 0/8 | 0.0000 | 0.0% | - |
| n_k | >120 | >120 | 0/8 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.1013** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0905 if each node rests 80% of the time in its safer state, 0.1748 if in its weaker one.

Most error-prone nodes (P share): x 39.4%, n 25.5%, q 19.6%, r 7.8%, nn 7.6%.

## Qcrit, node x polarity x vector (fC)

| node \ AB | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| nn -Q | n.s. | 59.8 | n.s. | n.s. |
| nn +Q | >120 | >120 | >120 | >120 |
| n -Q | 96.6 | 60.6 | 59.1 | n.s. |
| n +Q | n.s. | n.s. | n.s. | 57.5 |
| q -Q | 37.2 | n.s. | n.s. | n.s. |
| q +Q | >120 | 92.7 | 94.2 | >120 |
| x -Q | 38.0 | n.s. | n.s. | 54.4 |
| x +Q | n.s. | 58.3 | 58.3 | n.s. |
| r -Q | >120 | >120 | >120 | >120 |
| r +Q | n.s. | n.s. | 59.1 | n.s. |
| x_k -Q | n.s. | >120 | >120 | n.s. |
| x_k +Q | >120 | n.s. | n.s. | >120 |
| n_k -Q | n.s. | n.s. | n.s. | >120 |
| n_k +Q | >120 | >120 | >120 | n.s. |

## Against the plain twin ha_1

Total P(fail | strike): plain 0.2038, hardened 0.1013, ratio **0.497** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| n | -Q | 00 | 52.0 | 96.6 | +44.5 fC (+86%) |
| x | -Q | 00 | <20 | 38.0 | >=+17.6 fC (+88%) |
| n | -Q | 01 | 31.7 | 60.6 | +28.9 fC (+92%) |
| x | +Q | 01 | 41.1 | 58.3 | +17.2 fC (+42%) |
| n | -Q | 10 | 30.9 | 59.1 | +28.1 fC (+92%) |
| x | +Q | 10 | 41.9 | 58.3 | +16.4 fC (+40%) |
| n | +Q | 11 | 42.7 | 57.5 | +14.8 fC (+35%) |
| x | -Q | 11 | 28.6 | 54.4 | +25.8 fC (+91%) |

8 of 8 higher in the hardened cell; smallest margin +35% (target >= +25% at tt: met).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=1 | 163.0 | 249.9 | +53.3% |
| A fall -> COUT fall, B=1 | 201.5 | 228.6 | +13.5% |
| B rise -> COUT rise, A=1 | 158.9 | 248.2 | +56.2% |
| B fall -> COUT fall, A=1 | 183.8 | 218.7 | +19.0% |
| A rise -> SUM rise, B=0 | 163.2 | 213.9 | +31.1% |
| A fall -> SUM fall, B=0 | 314.1 | 371.2 | +18.2% |
| A rise -> SUM fall, B=1 | 245.4 | 364.1 | +48.4% |
| A fall -> SUM rise, B=1 | 290.6 | 390.9 | +34.5% |
| B rise -> SUM rise, A=0 | 155.9 | 199.3 | +27.8% |
| B fall -> SUM fall, A=0 | 294.9 | 355.2 | +20.4% |
| B rise -> SUM fall, A=1 | 240.8 | 362.3 | +50.4% |
| B fall -> SUM rise, A=1 | 276.3 | 394.5 | +42.8% |

Worst delay penalty +56.2% (B rise -> COUT rise, A=1); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 | 18.6 | 60.6 | +225.8% |
| A rise, B=0 | 24.7 | 79.8 | +222.8% |
| A fall, B=1 | 46.7 | 143.6 | +207.5% |
| A rise, B=1 | 35.0 | 130.1 | +271.9% |
| B fall, A=0 | 17.9 | 60.6 | +237.9% |
| B rise, A=0 | 24.8 | 77.2 | +211.3% |
| B fall, A=1 | 44.5 | 144.8 | +225.3% |
| B rise, A=1 | 35.5 | 130.6 | +267.4% |

Worst energy penalty +271.9% (A rise, B=1).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/hah_1_tt/sweep.csv`, plot `build/qcrit/hah_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (hah_1) | 160 | 22.8 | 2 | 7.0 |
| full sweep (hah_1) | 1204 | 77.7 | 2 | 15.5 |
| bisection (plain twin) | 154 | 12.2 | 2 | 12.6 |
| arc penalty (both cells) | 10 | 13.6 | 1 | 0.7 |

Wall time of the whole target 126.5 s (each session loads the models once, ~4 s); machine load average 12.38 at the start (8 shared cores).
