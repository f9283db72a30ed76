# Qcrit hah_1, corner ss

Regenerate: `make qcrit CELL=hah_1 CORNER=ss` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__hah_1.spice` (parasitic C), corner ss (1.60 V, 100 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector AB)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| nn | 43.4 (01) | >120 | 1/8 | 0.0623 | 8.0% | 0.1137 |
| **n** (CCP) | 42.7 (10) | 41.1 (11) | 4/8 | 0.2227 | 28.7% | 0.4101 |
| q | 27.8 (00) | >120 | 1/8 | 0.0987 | 12.7% | 0.1344 |
| **x** (CCP) | 27.8 (00) | 40.3 (01) | 4/8 | 0.3121 | 40.2% | 0.4614 |
| r | 88.0 (00) | 41.9 (10) | 2/8 | 0.0806 | 10.4% | 0.2033 |
| x_k | >120 | >120 | 0/8 | 0.0000 | 0.0% | - |
| n_k | >120 | >120 | 0/8 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.1553** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1408 if each node rests 80% of the time in its safer state, 0.2642 if in its weaker one.

Most error-prone nodes (P share): x 40.2%, n 28.7%, q 12.7%, r 10.4%, nn 8.0%.

## Qcrit, node x polarity x vector (fC)

| node \ AB | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| nn -Q | n.s. | 43.4 | n.s. | n.s. |
| nn +Q | >120 | >120 | >120 | >120 |
| n -Q | 68.4 | 43.4 | 42.7 | n.s. |
| n +Q | n.s. | n.s. | n.s. | 41.1 |
| q -Q | 27.8 | n.s. | n.s. | n.s. |
| q +Q | >120 | >120 | >120 | >120 |
| x -Q | 27.8 | n.s. | n.s. | 35.6 |
| x +Q | n.s. | 40.3 | 41.1 | n.s. |
| r -Q | 88.0 | >120 | >120 | >120 |
| r +Q | n.s. | n.s. | 41.9 | n.s. |
| x_k -Q | n.s. | >120 | >120 | n.s. |
| x_k +Q | >120 | n.s. | n.s. | >120 |
| n_k -Q | n.s. | n.s. | n.s. | >120 |
| n_k +Q | >120 | >120 | >120 | n.s. |

## Against the plain twin ha_1

Total P(fail | strike): plain 0.2646, hardened 0.1553, ratio **0.587** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| n | -Q | 00 | 36.4 | 68.4 | +32.0 fC (+89%) |
| x | -Q | 00 | <20 | 27.8 | >=+7.4 fC (+37%) |
| n | -Q | 01 | 23.1 | 43.4 | +20.3 fC (+89%) |
| x | +Q | 01 | 24.7 | 40.3 | +15.6 fC (+64%) |
| n | -Q | 10 | 22.3 | 42.7 | +20.3 fC (+93%) |
| x | +Q | 10 | 25.5 | 41.1 | +15.6 fC (+62%) |
| n | +Q | 11 | 26.2 | 41.1 | +14.8 fC (+57%) |
| x | -Q | 11 | 20.8 | 35.6 | +14.8 fC (+73%) |

8 of 8 higher in the hardened cell; smallest margin +37% (target >= +25% at tt: met).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=1 | 256.3 | 402.4 | +57.0% |
| A fall -> COUT fall, B=1 | 282.2 | 337.4 | +19.6% |
| B rise -> COUT rise, A=1 | 241.8 | 395.9 | +63.7% |
| B fall -> COUT fall, A=1 | 258.0 | 325.6 | +26.2% |
| A rise -> SUM rise, B=0 | 257.7 | 358.8 | +39.2% |
| A fall -> SUM fall, B=0 | 462.0 | 587.8 | +27.2% |
| A rise -> SUM fall, B=1 | 395.7 | 678.8 | +71.6% |
| A fall -> SUM rise, B=1 | 429.1 | 629.6 | +46.7% |
| B rise -> SUM rise, A=0 | 246.0 | 333.7 | +35.7% |
| B fall -> SUM fall, A=0 | 429.7 | 565.0 | +31.5% |
| B rise -> SUM fall, A=1 | 380.5 | 672.0 | +76.6% |
| B fall -> SUM rise, A=1 | 410.3 | 646.9 | +57.7% |

Worst delay penalty +76.6% (B rise -> SUM fall, A=1); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 | 15.0 | 50.8 | +237.6% |
| A rise, B=0 | 19.9 | 67.7 | +239.3% |
| A fall, B=1 | 37.3 | 116.4 | +211.5% |
| A rise, B=1 | 28.2 | 110.0 | +290.4% |
| B fall, A=0 | 14.5 | 51.2 | +254.3% |
| B rise, A=0 | 20.0 | 65.2 | +225.4% |
| B fall, A=1 | 35.7 | 117.6 | +229.8% |
| B rise, A=1 | 28.6 | 110.7 | +286.7% |

Worst energy penalty +290.4% (A rise, B=1).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/hah_1_ss/sweep.csv`, plot `build/qcrit/hah_1_ss/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (hah_1) | 152 | 6.4 | 2 | 23.9 |
| full sweep (hah_1) | 1204 | 26.6 | 2 | 45.3 |
| bisection (plain twin) | 146 | 4.7 | 2 | 31.1 |
| arc penalty (both cells) | 8 | 7.0 | 1 | 1.1 |

Wall time of the whole target 44.7 s (each session loads the models once, ~4 s); machine load average 2.01 at the start (8 shared cores).
