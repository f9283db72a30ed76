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
| **cob** (CCP) | 36.4 (010) | 63.0 (101) | 8/16 | 0.1914 | 21.2% | 0.3137 |
| n2 | 36.4 (001) | >120 | 1/16 | 0.0383 | 4.2% | 0.0628 |
| p1 | 43.4 (100) | 63.8 (101) | 3/16 | 0.0508 | 5.6% | 0.1018 |
| p2 | 110.6 (010) | 63.8 (110) | 3/16 | 0.0208 | 2.3% | 0.0644 |
| n3 | 30.2 (000) | 112.2 (010) | 4/16 | 0.0505 | 5.6% | 0.0911 |
| **sb** (CCP) | 30.9 (000) | 51.2 (111) | 8/16 | 0.2319 | 25.7% | 0.3879 |
| n4 | 36.4 (011) | >120 | 1/16 | 0.0383 | 4.2% | 0.0625 |
| n5 | 35.6 (101) | >120 | 2/16 | 0.0774 | 8.6% | 0.1982 |
| p3 | 94.2 (101) | 53.6 (111) | 4/16 | 0.0399 | 4.4% | 0.1051 |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% | 0.0000 |
| p5 | 41.9 (110) | 66.1 (010) | 6/16 | 0.1236 | 13.7% | 0.2309 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.0751** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0761 if each node rests 80% of the time in its safer state, 0.1922 if in its weaker one.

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
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 53.6 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 52.0 | >120 | >120 | 79.4 | >120 | 51.2 | 41.9 | >120 |
| p5 +Q | n.s. | n.s. | 66.1 | n.s. | 67.7 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_1

Total P(fail | strike): plain 0.1418, hardened 0.0751, ratio **0.530** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| cob | -Q | 000 | 35.6 | 55.2 | +19.5 fC (+55%) |
| sb | -Q | 000 | <20 | 30.9 | >=+10.5 fC (+53%) |
| cob | -Q | 001 | 21.6 | 37.2 | +15.6 fC (+74%) |
| sb | +Q | 001 | 43.4 | 66.9 | +23.4 fC (+54%) |
| cob | -Q | 010 | 21.6 | 36.4 | +14.8 fC (+70%) |
| sb | +Q | 010 | 42.7 | 66.1 | +23.4 fC (+55%) |
| cob | +Q | 011 | 45.8 | 63.8 | +18.0 fC (+40%) |
| sb | -Q | 011 | <20 | 36.4 | >=+16.0 fC (+80%) |
| cob | -Q | 100 | 22.3 | 37.2 | +14.8 fC (+68%) |
| sb | +Q | 100 | 42.7 | 65.3 | +22.7 fC (+54%) |
| cob | +Q | 101 | 45.0 | 63.0 | +18.0 fC (+40%) |
| sb | -Q | 101 | <20 | 36.4 | >=+16.0 fC (+80%) |
| cob | +Q | 110 | 45.0 | 63.0 | +18.0 fC (+40%) |
| sb | -Q | 110 | <20 | 37.2 | >=+16.8 fC (+84%) |
| cob | +Q | 111 | 85.6 | 102.8 | +17.2 fC (+20%) |
| sb | +Q | 111 | 32.5 | 51.2 | +18.8 fC (+58%) |

16 of 16 higher in the hardened cell; smallest margin +20% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 189.4 | 267.0 | +41.0% |
| A fall -> COUT fall, B=0 CIN=1 | 381.9 | 668.2 | +75.0% |
| A rise -> COUT rise, B=1 CIN=0 | 189.9 | 264.6 | +39.3% |
| A fall -> COUT fall, B=1 CIN=0 | 378.4 | 652.8 | +72.5% |
| B rise -> COUT rise, A=0 CIN=1 | 182.1 | 258.3 | +41.9% |
| B fall -> COUT fall, A=0 CIN=1 | 377.2 | 670.9 | +77.9% |
| B rise -> COUT rise, A=1 CIN=0 | 190.1 | 271.5 | +42.8% |
| B fall -> COUT fall, A=1 CIN=0 | 336.5 | 622.3 | +84.9% |
| CIN rise -> COUT rise, A=0 B=1 | 179.4 | 252.9 | +41.0% |
| CIN fall -> COUT fall, A=0 B=1 | 351.7 | 632.9 | +80.0% |
| CIN rise -> COUT rise, A=1 B=0 | 181.4 | 260.2 | +43.4% |
| CIN fall -> COUT fall, A=1 B=0 | 327.4 | 607.6 | +85.6% |
| A rise -> SUM rise, B=0 CIN=0 | 169.8 | 242.6 | +42.9% |
| A fall -> SUM fall, B=0 CIN=0 | 460.2 | 1056.9 | +129.7% |
| A rise -> SUM fall, B=0 CIN=1 | 395.6 | 772.3 | +95.2% |
| A fall -> SUM rise, B=0 CIN=1 | 503.7 | 1024.7 | +103.5% |
| A rise -> SUM fall, B=1 CIN=0 | 374.6 | 748.1 | +99.7% |
| A fall -> SUM rise, B=1 CIN=0 | 505.8 | 1020.6 | +101.8% |
| A rise -> SUM rise, B=1 CIN=1 | 205.7 | 348.6 | +69.5% |
| A fall -> SUM fall, B=1 CIN=1 | 341.6 | 603.8 | +76.8% |
| B rise -> SUM rise, A=0 CIN=0 | 164.9 | 232.9 | +41.2% |
| B fall -> SUM fall, A=0 CIN=0 | 442.2 | 1035.0 | +134.0% |
| B rise -> SUM fall, A=0 CIN=1 | 412.4 | 790.6 | +91.7% |
| B fall -> SUM rise, A=0 CIN=1 | 498.3 | 1027.0 | +106.1% |
| B rise -> SUM fall, A=1 CIN=0 | 374.3 | 755.0 | +101.7% |
| B fall -> SUM rise, A=1 CIN=0 | 473.3 | 1012.8 | +114.0% |
| B rise -> SUM rise, A=1 CIN=1 | 199.0 | 345.9 | +73.8% |
| B fall -> SUM fall, A=1 CIN=1 | 306.3 | 576.8 | +88.3% |
| CIN rise -> SUM rise, A=0 B=0 | 162.5 | 229.3 | +41.0% |
| CIN fall -> SUM fall, A=0 B=0 | 428.4 | 1027.8 | +139.9% |
| CIN rise -> SUM fall, A=0 B=1 | 409.3 | 784.5 | +91.7% |
| CIN fall -> SUM rise, A=0 B=1 | 476.8 | 1000.3 | +109.8% |
| CIN rise -> SUM fall, A=1 B=0 | 384.9 | 763.4 | +98.3% |
| CIN fall -> SUM rise, A=1 B=0 | 458.2 | 998.2 | +117.8% |
| CIN rise -> SUM rise, A=1 B=1 | 196.7 | 346.0 | +75.9% |
| CIN fall -> SUM fall, A=1 B=1 | 271.1 | 545.4 | +101.2% |

Worst delay penalty +139.9% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 26.4 | 113.3 | +329.5% |
| A rise, B=0 CIN=0 | 19.8 | 79.3 | +300.8% |
| A fall, B=0 CIN=1 | 57.1 | 190.0 | +232.7% |
| A rise, B=0 CIN=1 | 34.4 | 159.9 | +364.5% |
| A fall, B=1 CIN=0 | 57.5 | 189.2 | +229.1% |
| A rise, B=1 CIN=0 | 34.3 | 160.3 | +367.2% |
| A fall, B=1 CIN=1 | 25.8 | 91.5 | +254.1% |
| A rise, B=1 CIN=1 | 20.2 | 83.7 | +315.0% |
| B fall, A=0 CIN=0 | 24.0 | 113.1 | +371.7% |
| B rise, A=0 CIN=0 | 21.2 | 77.7 | +266.4% |
| B fall, A=0 CIN=1 | 55.5 | 190.6 | +243.5% |
| B rise, A=0 CIN=1 | 36.1 | 160.1 | +343.0% |
| B fall, A=1 CIN=0 | 54.2 | 189.9 | +250.2% |
| B rise, A=1 CIN=0 | 36.9 | 161.7 | +338.5% |
| B fall, A=1 CIN=1 | 21.7 | 87.9 | +305.9% |
| B rise, A=1 CIN=1 | 22.0 | 84.9 | +286.4% |
| CIN fall, A=0 B=0 | 22.9 | 109.2 | +377.7% |
| CIN rise, A=0 B=0 | 22.3 | 81.3 | +265.3% |
| CIN fall, A=0 B=1 | 53.9 | 185.4 | +244.4% |
| CIN rise, A=0 B=1 | 37.7 | 164.6 | +336.9% |
| CIN fall, A=1 B=0 | 53.6 | 187.7 | +250.5% |
| CIN rise, A=1 B=0 | 36.9 | 163.5 | +343.6% |
| CIN fall, A=1 B=1 | 19.2 | 83.9 | +336.2% |
| CIN rise, A=1 B=1 | 23.2 | 88.4 | +280.2% |

Worst energy penalty +377.7% (CIN fall, A=0 B=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_1_tt/sweep.csv`, plot `build/qcrit/fah_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_1) | 552 | 34.1 | 1 | 16.2 |
| full sweep (fah_1) | 2408 | 129.9 | 1 | 18.5 |
| bisection (plain twin) | 520 | 21.1 | 1 | 24.6 |
| arc penalty (both cells) | 36 | 16.4 | 1 | 2.2 |

Wall time of the whole target 201.8 s (each session loads the models once, ~4 s); machine load average 4.98 at the start (8 shared cores).
