# Qcrit hah_1, corner ss

Regenerate: `make qcrit CELL=hah_1 CORNER=ss` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__hah_1.spice` (parasitic C), corner ss (1.60 V, 100 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it; ngspice Gear integration, maximum step 5.0 ps
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector AB)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| nn | 43.4 (01) | >120 | 1/8 | 0.0623 | 8.0% | 0.1137 |
| **n** (CCP) | 42.7 (10) | 37.2 (11) | 4/8 | 0.2308 | 29.5% | 0.4030 |
| q | 27.8 (00) | >120 | 1/8 | 0.0987 | 12.6% | 0.1402 |
| **x** (CCP) | 28.6 (00) | 38.0 (01) | 4/8 | 0.3093 | 39.5% | 0.4665 |
| r | 94.2 (00) | 39.5 (10) | 2/8 | 0.0817 | 10.4% | 0.1908 |
| x_k | >120 | >120 | 0/8 | 0.0000 | 0.0% | - |
| n_k | >120 | >120 | 0/8 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.1566** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1442 if each node rests 80% of the time in its safer state, 0.2689 if in its weaker one.

Most error-prone nodes (P share): x 39.5%, n 29.5%, q 12.6%, r 10.4%, nn 8.0%.

## Qcrit, node x polarity x vector (fC)

| node \ AB | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| nn -Q | n.s. | 43.4 | n.s. | n.s. |
| nn +Q | >120 | >120 | >120 | >120 |
| n -Q | 68.4 | 43.4 | 42.7 | n.s. |
| n +Q | n.s. | n.s. | n.s. | 37.2 |
| q -Q | 27.8 | n.s. | n.s. | n.s. |
| q +Q | >120 | >120 | >120 | >120 |
| x -Q | 28.6 | n.s. | n.s. | 40.3 |
| x +Q | n.s. | 38.0 | 38.8 | n.s. |
| r -Q | 94.2 | >120 | >120 | >120 |
| r +Q | n.s. | n.s. | 39.5 | n.s. |
| x_k -Q | n.s. | >120 | >120 | n.s. |
| x_k +Q | >120 | n.s. | n.s. | >120 |
| n_k -Q | n.s. | n.s. | n.s. | >120 |
| n_k +Q | >120 | >120 | >120 | n.s. |

## Against the plain twin ha_1

Total P(fail | strike): plain 0.2628, hardened 0.1566, ratio **0.596** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| x | -Q | 00 | <20 | 28.6 | >=+8.2 fC (+41%) |
| x | +Q | 01 | 23.9 | 38.0 | +14.1 fC (+60%) |
| x | +Q | 10 | 24.7 | 38.8 | +14.1 fC (+58%) |
| x | -Q | 11 | 20.8 | 40.3 | +19.5 fC (+96%) |
| n | -Q | 00 | 37.2 | 68.4 | +31.3 fC (+85%) |
| n | -Q | 01 | 23.9 | 43.4 | +19.5 fC (+83%) |
| n | -Q | 10 | 23.1 | 42.7 | +19.5 fC (+86%) |
| n | +Q | 11 | 26.2 | 37.2 | +10.9 fC (+42%) |

8 of 8 higher in the hardened cell; smallest margin +41% (target >= +25% at tt: met).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=1 | 270.6 | 382.9 | +41.5% |
| A fall -> COUT fall, B=1 | 285.7 | 301.6 | +5.6% |
| B rise -> COUT rise, A=1 | 252.4 | 376.0 | +49.0% |
| B fall -> COUT fall, A=1 | 257.8 | 289.9 | +12.5% |
| A rise -> SUM rise, B=0 | 263.1 | 347.7 | +32.1% |
| A fall -> SUM fall, B=0 | 453.8 | 534.0 | +17.7% |
| A rise -> SUM fall, B=1 | 393.8 | 584.3 | +48.4% |
| A fall -> SUM rise, B=1 | 437.3 | 556.1 | +27.2% |
| B rise -> SUM rise, A=0 | 247.6 | 321.3 | +29.7% |
| B fall -> SUM fall, A=0 | 413.8 | 511.1 | +23.5% |
| B rise -> SUM fall, A=1 | 375.2 | 577.2 | +53.9% |
| B fall -> SUM rise, A=1 | 416.2 | 572.1 | +37.5% |

Worst delay penalty +53.9% (B rise -> SUM fall, A=1); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 | 15.4 | 44.3 | +187.5% |
| A rise, B=0 | 18.9 | 63.3 | +234.1% |
| A fall, B=1 | 37.5 | 108.7 | +189.6% |
| A rise, B=1 | 27.4 | 97.9 | +257.1% |
| B fall, A=0 | 14.3 | 44.6 | +211.5% |
| B rise, A=0 | 19.1 | 61.0 | +219.7% |
| B fall, A=1 | 35.6 | 109.4 | +206.8% |
| B rise, A=1 | 27.8 | 98.7 | +255.4% |

Worst energy penalty +257.1% (A rise, B=1).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/hah_1_ss/sweep.csv`, plot `build/qcrit/hah_1_ss/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (hah_1) | 152 | 6.2 | 3 | 24.5 |
| full sweep (hah_1) | 1204 | 21.7 | 3 | 55.4 |
| bisection (plain twin) | 146 | 5.8 | 3 | 25.2 |
| arc penalty (both cells) | 8 | 8.9 | 1 | 0.9 |

Wall time of the whole target 42.7 s (each session loads the models once, ~4 s); machine load average 5.30 at the start (8 shared cores).
