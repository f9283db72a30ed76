# Qcrit hah_1, corner ss

Regenerate: `make qcrit CELL=hah_1 CORNER=ss` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__hah_1.spice` (parasitic C), corner ss (1.60 V, 100 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector AB)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| nn | 45.0 (01) | >120 | 1/8 | 0.0596 | 7.7% | 0.1137 |
| **n** (CCP) | 44.2 (10) | 38.0 (11) | 4/8 | 0.2221 | 28.5% | 0.4101 |
| q | 27.8 (00) | >120 | 1/8 | 0.0987 | 12.7% | 0.1344 |
| **x** (CCP) | 28.6 (00) | 37.2 (01) | 4/8 | 0.3143 | 40.4% | 0.4614 |
| r | 93.4 (00) | 38.8 (10) | 2/8 | 0.0837 | 10.8% | 0.2033 |
| x_k | >120 | >120 | 0/8 | 0.0000 | 0.0% | - |
| n_k | >120 | >120 | 0/8 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.1557** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1435 if each node rests 80% of the time in its safer state, 0.2675 if in its weaker one.

Most error-prone nodes (P share): x 40.4%, n 28.5%, q 12.7%, r 10.8%, nn 7.7%.

## Qcrit, node x polarity x vector (fC)

| node \ AB | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| nn -Q | n.s. | 45.0 | n.s. | n.s. |
| nn +Q | >120 | >120 | >120 | >120 |
| n -Q | 70.0 | 45.0 | 44.2 | n.s. |
| n +Q | n.s. | n.s. | n.s. | 38.0 |
| q -Q | 27.8 | n.s. | n.s. | n.s. |
| q +Q | >120 | >120 | >120 | >120 |
| x -Q | 28.6 | n.s. | n.s. | 39.5 |
| x +Q | n.s. | 37.2 | 38.0 | n.s. |
| r -Q | 93.4 | >120 | >120 | >120 |
| r +Q | n.s. | n.s. | 38.8 | n.s. |
| x_k -Q | n.s. | >120 | >120 | n.s. |
| x_k +Q | >120 | n.s. | n.s. | >120 |
| n_k -Q | n.s. | n.s. | n.s. | >120 |
| n_k +Q | >120 | >120 | >120 | n.s. |

## Against the plain twin ha_1

Total P(fail | strike): plain 0.2646, hardened 0.1557, ratio **0.588** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| n | -Q | 00 | 36.4 | 70.0 | +33.6 fC (+93%) |
| x | -Q | 00 | <20 | 28.6 | >=+8.2 fC (+41%) |
| n | -Q | 01 | 23.1 | 45.0 | +21.9 fC (+96%) |
| x | +Q | 01 | 24.7 | 37.2 | +12.5 fC (+51%) |
| n | -Q | 10 | 22.3 | 44.2 | +21.9 fC (+100%) |
| x | +Q | 10 | 25.5 | 38.0 | +12.5 fC (+50%) |
| n | +Q | 11 | 26.2 | 38.0 | +11.7 fC (+45%) |
| x | -Q | 11 | 20.8 | 39.5 | +18.7 fC (+92%) |

8 of 8 higher in the hardened cell; smallest margin +41% (target >= +25% at tt: met).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=1 | 256.3 | 408.8 | +59.5% |
| A fall -> COUT fall, B=1 | 282.2 | 310.6 | +10.1% |
| B rise -> COUT rise, A=1 | 241.8 | 398.9 | +64.9% |
| B fall -> COUT fall, A=1 | 258.0 | 298.3 | +15.6% |
| A rise -> SUM rise, B=0 | 257.7 | 344.7 | +33.8% |
| A fall -> SUM fall, B=0 | 462.0 | 520.0 | +12.6% |
| A rise -> SUM fall, B=1 | 395.7 | 596.0 | +50.6% |
| A fall -> SUM rise, B=1 | 429.1 | 568.7 | +32.5% |
| B rise -> SUM rise, A=0 | 246.0 | 317.5 | +29.1% |
| B fall -> SUM fall, A=0 | 429.7 | 495.7 | +15.3% |
| B rise -> SUM fall, A=1 | 380.5 | 585.9 | +54.0% |
| B fall -> SUM rise, A=1 | 410.3 | 579.2 | +41.2% |

Worst delay penalty +64.9% (B rise -> COUT rise, A=1); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 | 15.0 | 46.1 | +206.3% |
| A rise, B=0 | 19.9 | 64.1 | +221.4% |
| A fall, B=1 | 37.3 | 113.0 | +202.4% |
| A rise, B=1 | 28.2 | 102.7 | +264.7% |
| B fall, A=0 | 14.5 | 46.1 | +218.5% |
| B rise, A=0 | 20.0 | 61.9 | +209.2% |
| B fall, A=1 | 35.7 | 114.1 | +219.9% |
| B rise, A=1 | 28.6 | 103.1 | +260.2% |

Worst energy penalty +264.7% (A rise, B=1).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/hah_1_ss/sweep.csv`, plot `build/qcrit/hah_1_ss/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (hah_1) | 152 | 15.8 | 2 | 9.6 |
| full sweep (hah_1) | 1204 | 62.7 | 2 | 19.2 |
| bisection (plain twin) | 146 | 13.5 | 2 | 10.8 |
| arc penalty (both cells) | 8 | 11.4 | 1 | 0.7 |

Wall time of the whole target 103.6 s (each session loads the models once, ~4 s); machine load average 14.05 at the start (8 shared cores).
