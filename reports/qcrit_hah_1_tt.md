# Qcrit hah_1, corner tt

Regenerate: `make qcrit CELL=hah_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__hah_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector AB)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| nn | 58.3 (01) | >120 | 1/8 | 0.0405 | 8.4% | 0.1001 |
| **n** (CCP) | 58.3 (10) | 61.4 (11) | 4/8 | 0.1288 | 26.7% | 0.2902 |
| q | 37.2 (00) | 109.1 (01) | 3/8 | 0.0829 | 17.2% | 0.1602 |
| **x** (CCP) | 38.0 (00) | 62.2 (01) | 4/8 | 0.1941 | 40.3% | 0.3535 |
| r | 116.9 (00) | 63.8 (10) | 2/8 | 0.0357 | 7.4% | 0.1149 |
| x_k | >120 | >120 | 0/8 | 0.0000 | 0.0% | - |
| n_k | >120 | >120 | 0/8 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.0964** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0841 if each node rests 80% of the time in its safer state, 0.1699 if in its weaker one.

Most error-prone nodes (P share): x 40.3%, n 26.7%, q 17.2%, nn 8.4%, r 7.4%.

## Qcrit, node x polarity x vector (fC)

| node \ AB | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| nn -Q | n.s. | 58.3 | n.s. | n.s. |
| nn +Q | >120 | >120 | >120 | >120 |
| n -Q | 94.2 | 59.1 | 58.3 | n.s. |
| n +Q | n.s. | n.s. | n.s. | 61.4 |
| q -Q | 37.2 | n.s. | n.s. | n.s. |
| q +Q | >120 | 109.1 | 111.4 | >120 |
| x -Q | 38.0 | n.s. | n.s. | 51.2 |
| x +Q | n.s. | 62.2 | 63.0 | n.s. |
| r -Q | 116.9 | >120 | >120 | >120 |
| r +Q | n.s. | n.s. | 63.8 | n.s. |
| x_k -Q | n.s. | >120 | >120 | n.s. |
| x_k +Q | >120 | n.s. | n.s. | >120 |
| n_k -Q | n.s. | n.s. | n.s. | >120 |
| n_k +Q | >120 | >120 | >120 | n.s. |

## Against the plain twin ha_1

Total P(fail | strike): plain 0.2038, hardened 0.0964, ratio **0.473** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| n | -Q | 00 | 52.0 | 94.2 | +42.2 fC (+82%) |
| x | -Q | 00 | <20 | 38.0 | >=+17.6 fC (+88%) |
| n | -Q | 01 | 31.7 | 59.1 | +27.3 fC (+87%) |
| x | +Q | 01 | 41.1 | 62.2 | +21.1 fC (+52%) |
| n | -Q | 10 | 30.9 | 58.3 | +27.3 fC (+90%) |
| x | +Q | 10 | 41.9 | 63.0 | +21.1 fC (+51%) |
| n | +Q | 11 | 42.7 | 61.4 | +18.8 fC (+44%) |
| x | -Q | 11 | 28.6 | 51.2 | +22.7 fC (+80%) |

8 of 8 higher in the hardened cell; smallest margin +44% (target >= +25% at tt: met).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=1 | 163.0 | 244.1 | +49.8% |
| A fall -> COUT fall, B=1 | 201.5 | 249.9 | +24.0% |
| B rise -> COUT rise, A=1 | 158.9 | 244.2 | +53.7% |
| B fall -> COUT fall, A=1 | 183.8 | 240.3 | +30.7% |
| A rise -> SUM rise, B=0 | 163.2 | 220.9 | +35.4% |
| A fall -> SUM fall, B=0 | 314.1 | 425.4 | +35.5% |
| A rise -> SUM fall, B=1 | 245.4 | 409.5 | +66.9% |
| A fall -> SUM rise, B=1 | 290.6 | 436.0 | +50.0% |
| B rise -> SUM rise, A=0 | 155.9 | 207.5 | +33.1% |
| B fall -> SUM fall, A=0 | 294.9 | 410.4 | +39.1% |
| B rise -> SUM fall, A=1 | 240.8 | 409.5 | +70.0% |
| B fall -> SUM rise, A=1 | 276.3 | 444.3 | +60.8% |

Worst delay penalty +70.0% (B rise -> SUM fall, A=1); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 | 18.6 | 69.5 | +273.7% |
| A rise, B=0 | 24.7 | 84.3 | +240.7% |
| A fall, B=1 | 46.7 | 150.1 | +221.4% |
| A rise, B=1 | 35.0 | 140.5 | +301.4% |
| B fall, A=0 | 17.9 | 70.0 | +290.5% |
| B rise, A=0 | 24.8 | 81.3 | +227.7% |
| B fall, A=1 | 44.5 | 151.5 | +240.2% |
| B rise, A=1 | 35.5 | 141.3 | +297.7% |

Worst energy penalty +301.4% (A rise, B=1).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/hah_1_tt/sweep.csv`, plot `build/qcrit/hah_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (hah_1) | 168 | 6.8 | 2 | 24.6 |
| full sweep (hah_1) | 1204 | 25.4 | 2 | 47.4 |
| bisection (plain twin) | 154 | 5.8 | 2 | 26.4 |
| arc penalty (both cells) | 10 | 9.5 | 1 | 1.1 |

Wall time of the whole target 47.7 s (each session loads the models once, ~4 s); machine load average 8.21 at the start (8 shared cores).
