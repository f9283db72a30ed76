# Qcrit fah_1, corner tt

Regenerate: `make qcrit CELL=fah_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fah_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| n1 | 36.4 (010) | >120 | 1/16 | 0.0383 | 4.2% | 0.0834 |
| **cob** (CCP) | 36.4 (010) | 63.0 (101) | 8/16 | 0.1914 | 21.2% | 0.3134 |
| n2 | 36.4 (001) | >120 | 1/16 | 0.0383 | 4.2% | 0.0628 |
| p1 | 43.4 (100) | 63.8 (101) | 3/16 | 0.0508 | 5.6% | 0.1018 |
| p2 | 110.6 (010) | 63.8 (110) | 3/16 | 0.0208 | 2.3% | 0.0640 |
| n3 | 30.2 (000) | 112.2 (010) | 4/16 | 0.0505 | 5.6% | 0.0911 |
| **sb** (CCP) | 30.9 (000) | 51.2 (111) | 8/16 | 0.2319 | 25.7% | 0.3879 |
| n4 | 36.4 (011) | >120 | 1/16 | 0.0383 | 4.2% | 0.0625 |
| n5 | 35.6 (101) | >120 | 2/16 | 0.0774 | 8.6% | 0.1982 |
| p3 | 94.2 (101) | 52.8 (111) | 4/16 | 0.0404 | 4.5% | 0.1051 |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% | 0.0000 |
| p5 | 41.9 (110) | 66.1 (010) | 6/16 | 0.1236 | 13.7% | 0.2309 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.0751** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0761 if each node rests 80% of the time in its safer state, 0.1925 if in its weaker one.

Most error-prone nodes (P share): sb 25.7%, cob 21.2%, p5 13.7%, n5 8.6%, p1 5.6%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 36.4 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 55.2 | 37.2 | 36.4 | n.s. | 37.2 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 63.8 | n.s. | 63.0 | 63.0 | 102.8 |
| n2 -Q | n.s. | 36.4 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 108.3 | >120 | >120 | 43.4 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 63.8 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 110.6 | >120 | 112.2 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 63.8 | n.s. |
| n3 -Q | 30.2 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 113.8 | 112.2 | >120 | 112.2 | >120 | >120 | >120 |
| sb -Q | 30.9 | n.s. | n.s. | 36.4 | n.s. | 36.4 | 37.2 | n.s. |
| sb +Q | n.s. | 66.9 | 66.1 | n.s. | 65.3 | n.s. | n.s. | 51.2 |
| n4 -Q | n.s. | n.s. | n.s. | 36.4 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 36.4 | n.s. | 35.6 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p3 -Q | >120 | >120 | >120 | 96.6 | >120 | 94.2 | 95.8 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 52.8 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 52.0 | >120 | >120 | 79.4 | >120 | 51.2 | 41.9 | >120 |
| p5 +Q | n.s. | n.s. | 66.1 | n.s. | 67.7 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_1

Total P(fail | strike): plain 0.1417, hardened 0.0751, ratio **0.530** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 30.9 | >=+10.5 fC (+53%) |
| sb | +Q | 001 | 43.4 | 66.9 | +23.4 fC (+54%) |
| sb | +Q | 010 | 42.7 | 66.1 | +23.4 fC (+55%) |
| sb | -Q | 011 | <20 | 36.4 | >=+16.0 fC (+80%) |
| sb | +Q | 100 | 42.7 | 65.3 | +22.7 fC (+54%) |
| sb | -Q | 101 | <20 | 36.4 | >=+16.0 fC (+80%) |
| sb | -Q | 110 | <20 | 37.2 | >=+16.8 fC (+84%) |
| sb | +Q | 111 | 32.5 | 51.2 | +18.8 fC (+58%) |
| cob | -Q | 000 | 35.6 | 55.2 | +19.5 fC (+55%) |
| cob | -Q | 001 | 21.6 | 37.2 | +15.6 fC (+74%) |
| cob | -Q | 010 | 21.6 | 36.4 | +14.8 fC (+70%) |
| cob | +Q | 011 | 45.8 | 63.8 | +18.0 fC (+40%) |
| cob | -Q | 100 | 22.3 | 37.2 | +14.8 fC (+68%) |
| cob | +Q | 101 | 45.0 | 63.0 | +18.0 fC (+40%) |
| cob | +Q | 110 | 45.0 | 63.0 | +18.0 fC (+40%) |
| cob | +Q | 111 | 86.4 | 102.8 | +16.4 fC (+19%) |

16 of 16 higher in the hardened cell; smallest margin +19% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 189.6 | 266.9 | +40.8% |
| A fall -> COUT fall, B=0 CIN=1 | 382.4 | 667.8 | +74.6% |
| A rise -> COUT rise, B=1 CIN=0 | 190.1 | 264.6 | +39.1% |
| A fall -> COUT fall, B=1 CIN=0 | 379.0 | 652.6 | +72.2% |
| B rise -> COUT rise, A=0 CIN=1 | 182.2 | 258.0 | +41.5% |
| B fall -> COUT fall, A=0 CIN=1 | 377.7 | 670.0 | +77.4% |
| B rise -> COUT rise, A=1 CIN=0 | 190.3 | 271.3 | +42.5% |
| B fall -> COUT fall, A=1 CIN=0 | 337.0 | 621.6 | +84.4% |
| CIN rise -> COUT rise, A=0 B=1 | 179.6 | 253.1 | +41.0% |
| CIN fall -> COUT fall, A=0 B=1 | 352.1 | 633.1 | +79.8% |
| CIN rise -> COUT rise, A=1 B=0 | 181.5 | 260.3 | +43.4% |
| CIN fall -> COUT fall, A=1 B=0 | 327.9 | 607.8 | +85.4% |
| A rise -> SUM rise, B=0 CIN=0 | 170.0 | 242.6 | +42.7% |
| A fall -> SUM fall, B=0 CIN=0 | 461.1 | 1056.9 | +129.2% |
| A rise -> SUM fall, B=0 CIN=1 | 396.6 | 771.9 | +94.6% |
| A fall -> SUM rise, B=0 CIN=1 | 504.8 | 1024.2 | +102.9% |
| A rise -> SUM fall, B=1 CIN=0 | 375.6 | 747.9 | +99.1% |
| A fall -> SUM rise, B=1 CIN=0 | 506.8 | 1020.3 | +101.3% |
| A rise -> SUM rise, B=1 CIN=1 | 206.1 | 348.3 | +69.0% |
| A fall -> SUM fall, B=1 CIN=1 | 342.3 | 603.4 | +76.3% |
| B rise -> SUM rise, A=0 CIN=0 | 165.5 | 233.0 | +40.8% |
| B fall -> SUM fall, A=0 CIN=0 | 444.4 | 1035.0 | +132.9% |
| B rise -> SUM fall, A=0 CIN=1 | 413.4 | 790.0 | +91.1% |
| B fall -> SUM rise, A=0 CIN=1 | 499.4 | 1026.0 | +105.5% |
| B rise -> SUM fall, A=1 CIN=0 | 375.3 | 754.5 | +101.0% |
| B fall -> SUM rise, A=1 CIN=0 | 474.3 | 1012.0 | +113.4% |
| B rise -> SUM rise, A=1 CIN=1 | 199.9 | 345.6 | +72.9% |
| B fall -> SUM fall, A=1 CIN=1 | 307.8 | 576.4 | +87.3% |
| CIN rise -> SUM rise, A=0 B=0 | 162.7 | 229.2 | +40.8% |
| CIN fall -> SUM fall, A=0 B=0 | 428.9 | 1027.8 | +139.6% |
| CIN rise -> SUM fall, A=0 B=1 | 410.4 | 784.5 | +91.1% |
| CIN fall -> SUM rise, A=0 B=1 | 477.8 | 1000.5 | +109.4% |
| CIN rise -> SUM fall, A=1 B=0 | 386.0 | 763.3 | +97.7% |
| CIN fall -> SUM rise, A=1 B=0 | 459.2 | 998.2 | +117.4% |
| CIN rise -> SUM rise, A=1 B=1 | 196.9 | 345.6 | +75.6% |
| CIN fall -> SUM fall, A=1 B=1 | 271.4 | 544.9 | +100.7% |

Worst delay penalty +139.6% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 26.5 | 113.3 | +328.3% |
| A rise, B=0 CIN=0 | 19.8 | 79.3 | +301.1% |
| A fall, B=0 CIN=1 | 57.2 | 189.9 | +232.0% |
| A rise, B=0 CIN=1 | 34.4 | 159.8 | +364.1% |
| A fall, B=1 CIN=0 | 57.6 | 189.2 | +228.4% |
| A rise, B=1 CIN=0 | 34.3 | 160.3 | +366.9% |
| A fall, B=1 CIN=1 | 25.9 | 91.4 | +252.9% |
| A rise, B=1 CIN=1 | 20.2 | 83.7 | +315.1% |
| B fall, A=0 CIN=0 | 24.1 | 113.0 | +369.0% |
| B rise, A=0 CIN=0 | 21.2 | 77.7 | +267.1% |
| B fall, A=0 CIN=1 | 55.7 | 190.5 | +242.3% |
| B rise, A=0 CIN=1 | 36.1 | 160.0 | +342.8% |
| B fall, A=1 CIN=0 | 54.4 | 189.9 | +249.0% |
| B rise, A=1 CIN=0 | 36.9 | 161.6 | +338.5% |
| B fall, A=1 CIN=1 | 21.8 | 87.9 | +303.1% |
| B rise, A=1 CIN=1 | 21.9 | 84.9 | +286.8% |
| CIN fall, A=0 B=0 | 22.9 | 109.3 | +378.0% |
| CIN rise, A=0 B=0 | 22.3 | 81.3 | +264.3% |
| CIN fall, A=0 B=1 | 53.9 | 185.5 | +244.2% |
| CIN rise, A=0 B=1 | 37.7 | 164.5 | +335.9% |
| CIN fall, A=1 B=0 | 53.6 | 187.8 | +250.4% |
| CIN rise, A=1 B=0 | 36.9 | 163.4 | +342.7% |
| CIN fall, A=1 B=1 | 19.2 | 83.8 | +336.0% |
| CIN rise, A=1 B=1 | 23.3 | 88.4 | +279.3% |

Worst energy penalty +378.0% (CIN fall, A=0 B=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_1_tt/sweep.csv`, plot `build/qcrit/fah_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_1) | 552 | 25.2 | 2 | 21.9 |
| full sweep (fah_1) | 2408 | 86.2 | 2 | 27.9 |
| bisection (plain twin) | 520 | 22.3 | 2 | 23.3 |
| arc penalty (both cells) | 36 | 19.5 | 1 | 1.8 |

Wall time of the whole target 153.4 s (each session loads the models once, ~4 s); machine load average 8.49 at the start (8 shared cores).
