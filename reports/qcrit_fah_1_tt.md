# Qcrit fah_1, corner tt

Regenerate: `make qcrit CELL=fah_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fah_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it; ngspice Gear integration, maximum step 5.0 ps
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| n1 | 36.4 (010) | >120 | 1/16 | 0.0383 | 4.2% | 0.0821 |
| **cob** (CCP) | 37.2 (001) | 59.1 (110) | 8/16 | 0.1953 | 21.5% | 0.3130 |
| n2 | 37.2 (001) | >120 | 1/16 | 0.0374 | 4.1% | 0.0642 |
| p1 | 45.0 (100) | 59.8 (101) | 3/16 | 0.0502 | 5.5% | 0.0993 |
| p2 | 116.1 (010) | 59.8 (110) | 3/16 | 0.0206 | 2.3% | 0.0600 |
| n3 | 30.9 (000) | 101.2 (010) | 4/16 | 0.0569 | 6.3% | 0.0895 |
| **sb** (CCP) | 31.7 (000) | 47.3 (111) | 8/16 | 0.2396 | 26.3% | 0.3889 |
| n4 | 35.6 (011) | >120 | 1/16 | 0.0392 | 4.3% | 0.0625 |
| n5 | 35.6 (011) | 107.5 (111) | 3/16 | 0.0810 | 8.9% | 0.1992 |
| p3 | 111.4 (101) | 48.9 (111) | 4/16 | 0.0312 | 3.4% | 0.1037 |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% | 0.0000 |
| p5 | 42.7 (110) | 63.8 (010) | 6/16 | 0.1201 | 13.2% | 0.2288 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.0758** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0778 if each node rests 80% of the time in its safer state, 0.1966 if in its weaker one.

Most error-prone nodes (P share): sb 26.3%, cob 21.5%, p5 13.2%, n5 8.9%, n3 6.3%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 36.4 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 55.9 | 37.2 | 37.2 | n.s. | 38.0 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 60.6 | n.s. | 59.8 | 59.1 | 100.5 |
| n2 -Q | n.s. | 37.2 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 114.5 | >120 | >120 | 45.0 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 59.8 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 116.1 | >120 | 117.7 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 59.8 | n.s. |
| n3 -Q | 30.9 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 102.8 | 101.2 | >120 | 101.2 | >120 | >120 | >120 |
| sb -Q | 31.7 | n.s. | n.s. | 36.4 | n.s. | 35.6 | 36.4 | n.s. |
| sb +Q | n.s. | 64.5 | 63.0 | n.s. | 63.0 | n.s. | n.s. | 47.3 |
| n4 -Q | n.s. | n.s. | n.s. | 35.6 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 35.6 | n.s. | 35.6 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 107.5 |
| p3 -Q | >120 | >120 | >120 | 113.8 | >120 | 111.4 | 112.2 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 48.9 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 54.4 | >120 | >120 | 83.3 | >120 | 54.4 | 42.7 | >120 |
| p5 +Q | n.s. | n.s. | 63.8 | n.s. | 65.3 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_1

Total P(fail | strike): plain 0.1409, hardened 0.0758, ratio **0.538** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 31.7 | >=+11.3 fC (+57%) |
| sb | +Q | 001 | 43.4 | 64.5 | +21.1 fC (+49%) |
| sb | +Q | 010 | 42.7 | 63.0 | +20.3 fC (+48%) |
| sb | -Q | 011 | <20 | 36.4 | >=+16.0 fC (+80%) |
| sb | +Q | 100 | 42.7 | 63.0 | +20.3 fC (+48%) |
| sb | -Q | 101 | <20 | 35.6 | >=+15.2 fC (+76%) |
| sb | -Q | 110 | <20 | 36.4 | >=+16.0 fC (+80%) |
| sb | +Q | 111 | 31.7 | 47.3 | +15.6 fC (+50%) |
| cob | -Q | 000 | 35.6 | 55.9 | +20.3 fC (+58%) |
| cob | -Q | 001 | 22.3 | 37.2 | +14.8 fC (+68%) |
| cob | -Q | 010 | 21.6 | 37.2 | +15.6 fC (+74%) |
| cob | +Q | 011 | 45.8 | 60.6 | +14.8 fC (+33%) |
| cob | -Q | 100 | 22.3 | 38.0 | +15.6 fC (+71%) |
| cob | +Q | 101 | 45.0 | 59.8 | +14.8 fC (+33%) |
| cob | +Q | 110 | 44.2 | 59.1 | +14.8 fC (+34%) |
| cob | +Q | 111 | 85.6 | 100.5 | +14.8 fC (+17%) |

16 of 16 higher in the hardened cell; smallest margin +17% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 190.4 | 273.6 | +43.7% |
| A fall -> COUT fall, B=0 CIN=1 | 368.1 | 603.0 | +63.8% |
| A rise -> COUT rise, B=1 CIN=0 | 186.3 | 271.4 | +45.7% |
| A fall -> COUT fall, B=1 CIN=0 | 353.2 | 588.2 | +66.5% |
| B rise -> COUT rise, A=0 CIN=1 | 188.8 | 263.1 | +39.4% |
| B fall -> COUT fall, A=0 CIN=1 | 376.8 | 600.0 | +59.2% |
| B rise -> COUT rise, A=1 CIN=0 | 192.7 | 274.6 | +42.5% |
| B fall -> COUT fall, A=1 CIN=0 | 325.2 | 546.8 | +68.1% |
| CIN rise -> COUT rise, A=0 B=1 | 190.2 | 262.0 | +37.8% |
| CIN fall -> COUT fall, A=0 B=1 | 356.1 | 570.3 | +60.1% |
| CIN rise -> COUT rise, A=1 B=0 | 191.8 | 268.0 | +39.7% |
| CIN fall -> COUT fall, A=1 B=0 | 329.8 | 542.3 | +64.4% |
| A rise -> SUM rise, B=0 CIN=0 | 179.1 | 250.1 | +39.7% |
| A fall -> SUM fall, B=0 CIN=0 | 464.7 | 960.4 | +106.7% |
| A rise -> SUM fall, B=0 CIN=1 | 384.5 | 772.6 | +100.9% |
| A fall -> SUM rise, B=0 CIN=1 | 494.0 | 938.7 | +90.0% |
| A rise -> SUM fall, B=1 CIN=0 | 357.8 | 744.0 | +107.9% |
| A fall -> SUM rise, B=1 CIN=0 | 483.6 | 934.6 | +93.3% |
| A rise -> SUM rise, B=1 CIN=1 | 208.7 | 343.7 | +64.7% |
| A fall -> SUM fall, B=1 CIN=1 | 334.5 | 582.8 | +74.2% |
| B rise -> SUM rise, A=0 CIN=0 | 168.6 | 242.2 | +43.7% |
| B fall -> SUM fall, A=0 CIN=0 | 434.7 | 942.6 | +116.9% |
| B rise -> SUM fall, A=0 CIN=1 | 407.8 | 792.4 | +94.3% |
| B fall -> SUM rise, A=0 CIN=1 | 502.2 | 934.8 | +86.2% |
| B rise -> SUM fall, A=1 CIN=0 | 364.4 | 746.7 | +104.9% |
| B fall -> SUM rise, A=1 CIN=0 | 465.2 | 916.1 | +96.9% |
| B rise -> SUM rise, A=1 CIN=1 | 203.0 | 341.6 | +68.3% |
| B fall -> SUM fall, A=1 CIN=1 | 300.8 | 554.9 | +84.5% |
| CIN rise -> SUM rise, A=0 B=0 | 164.4 | 234.1 | +42.4% |
| CIN fall -> SUM fall, A=0 B=0 | 422.2 | 922.7 | +118.6% |
| CIN rise -> SUM fall, A=0 B=1 | 409.3 | 791.5 | +93.4% |
| CIN fall -> SUM rise, A=0 B=1 | 484.8 | 916.1 | +89.0% |
| CIN rise -> SUM fall, A=1 B=0 | 384.5 | 765.4 | +99.1% |
| CIN fall -> SUM rise, A=1 B=0 | 464.6 | 911.1 | +96.1% |
| CIN rise -> SUM rise, A=1 B=1 | 200.3 | 338.0 | +68.8% |
| CIN fall -> SUM fall, A=1 B=1 | 262.9 | 512.2 | +94.8% |

Worst delay penalty +118.6% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 24.6 | 92.4 | +276.3% |
| A rise, B=0 CIN=0 | 21.3 | 73.7 | +246.1% |
| A fall, B=0 CIN=1 | 53.4 | 162.8 | +204.9% |
| A rise, B=0 CIN=1 | 36.6 | 141.3 | +286.3% |
| A fall, B=1 CIN=0 | 53.1 | 162.3 | +205.4% |
| A rise, B=1 CIN=0 | 35.9 | 141.4 | +293.6% |
| A fall, B=1 CIN=1 | 24.8 | 78.4 | +216.6% |
| A rise, B=1 CIN=1 | 20.3 | 75.2 | +270.6% |
| B fall, A=0 CIN=0 | 24.5 | 91.5 | +273.5% |
| B rise, A=0 CIN=0 | 19.9 | 73.0 | +267.0% |
| B fall, A=0 CIN=1 | 53.9 | 162.8 | +202.0% |
| B rise, A=0 CIN=1 | 36.7 | 142.1 | +287.1% |
| B fall, A=1 CIN=0 | 52.0 | 161.9 | +211.3% |
| B rise, A=1 CIN=0 | 37.0 | 143.1 | +287.0% |
| B fall, A=1 CIN=1 | 21.9 | 74.6 | +241.5% |
| B rise, A=1 CIN=1 | 21.0 | 76.7 | +264.8% |
| CIN fall, A=0 B=0 | 23.3 | 88.3 | +279.3% |
| CIN rise, A=0 B=0 | 21.3 | 75.3 | +254.1% |
| CIN fall, A=0 B=1 | 51.7 | 158.9 | +207.4% |
| CIN rise, A=0 B=1 | 39.5 | 146.1 | +269.7% |
| CIN fall, A=1 B=0 | 51.3 | 160.6 | +213.0% |
| CIN rise, A=1 B=0 | 38.8 | 145.0 | +273.9% |
| CIN fall, A=1 B=1 | 18.2 | 70.1 | +285.2% |
| CIN rise, A=1 B=1 | 23.4 | 79.8 | +241.1% |

Worst energy penalty +293.6% (A rise, B=1 CIN=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_1_tt/sweep.csv`, plot `build/qcrit/fah_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_1) | 560 | 16.9 | 3 | 33.1 |
| full sweep (fah_1) | 2408 | 55.7 | 3 | 43.2 |
| bisection (plain twin) | 520 | 14.3 | 3 | 36.3 |
| arc penalty (both cells) | 36 | 15.2 | 1 | 2.4 |

Wall time of the whole target 102.3 s (each session loads the models once, ~4 s); machine load average 4.18 at the start (8 shared cores).
