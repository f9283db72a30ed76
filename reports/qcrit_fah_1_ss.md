# Qcrit fah_1, corner ss

Regenerate: `make qcrit CELL=fah_1 CORNER=ss` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fah_1.spice` (parasitic C), corner ss (1.60 V, 100 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| n1 | 27.0 (010) | >120 | 1/16 | 0.0505 | 3.7% | 0.0641 |
| **cob** (CCP) | 27.0 (001) | 41.9 (110) | 8/16 | 0.2990 | 21.7% | 0.4134 |
| n2 | 27.0 (001) | >120 | 1/16 | 0.0505 | 3.7% | 0.0625 |
| p1 | 33.3 (100) | 42.7 (101) | 3/16 | 0.0847 | 6.1% | 0.1513 |
| p2 | 83.3 (010) | 42.7 (110) | 3/16 | 0.0495 | 3.6% | 0.1027 |
| n3 | 23.1 (000) | >120 | 1/16 | 0.0568 | 4.1% | 0.0925 |
| **sb** (CCP) | 23.1 (000) | 34.8 (111) | 8/16 | 0.3437 | 25.0% | 0.4677 |
| n4 | 26.2 (011) | >120 | 1/16 | 0.0517 | 3.8% | 0.0625 |
| n5 | 26.2 (011) | 91.1 (111) | 3/16 | 0.1102 | 8.0% | 0.1798 |
| p3 | 66.9 (011) | 36.4 (111) | 4/16 | 0.0842 | 6.1% | 0.1560 |
| p4 | >120 | 95.0 (100) | 1/16 | 0.0057 | 0.4% | 0.0334 |
| p5 | 31.7 (110) | 44.2 (010) | 6/16 | 0.1902 | 13.8% | 0.2989 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.1147** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1203 if each node rests 80% of the time in its safer state, 0.2792 if in its weaker one.

Most error-prone nodes (P share): sb 25.0%, cob 21.7%, p5 13.8%, n5 8.0%, p1 6.1%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 27.0 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 39.5 | 27.0 | 27.0 | n.s. | 27.8 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 42.7 | n.s. | 42.7 | 41.9 | 63.8 |
| n2 -Q | n.s. | 27.0 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 78.6 | >120 | >120 | 33.3 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 42.7 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 83.3 | >120 | 85.6 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 42.7 | n.s. |
| n3 -Q | 23.1 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| sb -Q | 23.1 | n.s. | n.s. | 26.2 | n.s. | 26.2 | 27.0 | n.s. |
| sb +Q | n.s. | 44.2 | 43.4 | n.s. | 43.4 | n.s. | n.s. | 34.8 |
| n4 -Q | n.s. | n.s. | n.s. | 26.2 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 26.2 | n.s. | 26.2 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 91.1 |
| p3 -Q | >120 | >120 | >120 | 66.9 | >120 | 66.9 | 69.2 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 36.4 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | 95.0 | n.s. | n.s. | n.s. |
| p5 -Q | 39.5 | >120 | >120 | 61.4 | >120 | 41.9 | 31.7 | >120 |
| p5 +Q | n.s. | n.s. | 44.2 | n.s. | 45.0 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_1

Total P(fail | strike): plain 0.1737, hardened 0.1147, ratio **0.660** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 23.1 | >=+2.7 fC (+14%) |
| sb | +Q | 001 | 26.2 | 44.2 | +18.0 fC (+69%) |
| sb | +Q | 010 | 26.2 | 43.4 | +17.2 fC (+66%) |
| sb | -Q | 011 | <20 | 26.2 | >=+5.9 fC (+29%) |
| sb | +Q | 100 | 26.2 | 43.4 | +17.2 fC (+66%) |
| sb | -Q | 101 | <20 | 26.2 | >=+5.9 fC (+29%) |
| sb | -Q | 110 | <20 | 27.0 | >=+6.6 fC (+33%) |
| sb | +Q | 111 | <20 | 34.8 | >=+14.5 fC (+72%) |
| cob | -Q | 000 | 25.5 | 39.5 | +14.1 fC (+56%) |
| cob | -Q | 001 | <20 | 27.0 | >=+6.6 fC (+33%) |
| cob | -Q | 010 | <20 | 27.0 | >=+6.6 fC (+33%) |
| cob | +Q | 011 | 28.6 | 42.7 | +14.1 fC (+50%) |
| cob | -Q | 100 | <20 | 27.8 | >=+7.4 fC (+37%) |
| cob | +Q | 101 | 27.8 | 42.7 | +14.8 fC (+54%) |
| cob | +Q | 110 | 27.8 | 41.9 | +14.1 fC (+51%) |
| cob | +Q | 111 | 49.7 | 63.8 | +14.1 fC (+29%) |

16 of 16 higher in the hardened cell; smallest margin +14% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 304.2 | 443.5 | +45.8% |
| A fall -> COUT fall, B=0 CIN=1 | 570.4 | 934.4 | +63.8% |
| A rise -> COUT rise, B=1 CIN=0 | 305.9 | 440.6 | +44.0% |
| A fall -> COUT fall, B=1 CIN=0 | 565.9 | 914.2 | +61.6% |
| B rise -> COUT rise, A=0 CIN=1 | 288.0 | 424.1 | +47.3% |
| B fall -> COUT fall, A=0 CIN=1 | 559.3 | 934.7 | +67.1% |
| B rise -> COUT rise, A=1 CIN=0 | 299.5 | 446.5 | +49.1% |
| B fall -> COUT fall, A=1 CIN=0 | 506.5 | 877.7 | +73.3% |
| CIN rise -> COUT rise, A=0 B=1 | 277.1 | 408.6 | +47.4% |
| CIN fall -> COUT fall, A=0 B=1 | 521.6 | 883.6 | +69.4% |
| CIN rise -> COUT rise, A=1 B=0 | 282.9 | 425.4 | +50.4% |
| CIN fall -> COUT fall, A=1 B=0 | 492.2 | 858.0 | +74.3% |
| A rise -> SUM rise, B=0 CIN=0 | 269.1 | 394.1 | +46.5% |
| A fall -> SUM fall, B=0 CIN=0 | 697.5 | 1453.8 | +108.4% |
| A rise -> SUM fall, B=0 CIN=1 | 635.5 | 1232.9 | +94.0% |
| A fall -> SUM rise, B=0 CIN=1 | 773.7 | 1455.1 | +88.1% |
| A rise -> SUM fall, B=1 CIN=0 | 611.9 | 1208.1 | +97.4% |
| A fall -> SUM rise, B=1 CIN=0 | 781.5 | 1459.4 | +86.7% |
| A rise -> SUM rise, B=1 CIN=1 | 348.7 | 611.7 | +75.4% |
| A fall -> SUM fall, B=1 CIN=1 | 503.3 | 883.1 | +75.5% |
| B rise -> SUM rise, A=0 CIN=0 | 262.0 | 376.7 | +43.8% |
| B fall -> SUM fall, A=0 CIN=0 | 668.5 | 1418.6 | +112.2% |
| B rise -> SUM fall, A=0 CIN=1 | 654.5 | 1252.1 | +91.3% |
| B fall -> SUM rise, A=0 CIN=1 | 761.1 | 1454.5 | +91.1% |
| B rise -> SUM fall, A=1 CIN=0 | 604.1 | 1213.3 | +100.8% |
| B fall -> SUM rise, A=1 CIN=0 | 739.6 | 1460.3 | +97.4% |
| B rise -> SUM rise, A=1 CIN=1 | 330.9 | 601.3 | +81.7% |
| B fall -> SUM fall, A=1 CIN=1 | 455.8 | 845.3 | +85.4% |
| CIN rise -> SUM rise, A=0 B=0 | 256.4 | 368.0 | +43.5% |
| CIN fall -> SUM fall, A=0 B=0 | 644.3 | 1406.8 | +118.3% |
| CIN rise -> SUM fall, A=0 B=1 | 643.3 | 1237.4 | +92.3% |
| CIN fall -> SUM rise, A=0 B=1 | 733.7 | 1428.0 | +94.6% |
| CIN rise -> SUM fall, A=1 B=0 | 611.0 | 1211.8 | +98.3% |
| CIN fall -> SUM rise, A=1 B=0 | 715.6 | 1439.4 | +101.2% |
| CIN rise -> SUM rise, A=1 B=1 | 319.8 | 595.8 | +86.3% |
| CIN fall -> SUM fall, A=1 B=1 | 405.6 | 805.7 | +98.7% |

Worst delay penalty +118.3% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 21.3 | 77.3 | +263.7% |
| A rise, B=0 CIN=0 | 16.1 | 63.2 | +293.3% |
| A fall, B=0 CIN=1 | 45.6 | 139.4 | +205.6% |
| A rise, B=0 CIN=1 | 27.9 | 121.8 | +336.7% |
| A fall, B=1 CIN=0 | 46.0 | 139.5 | +203.1% |
| A rise, B=1 CIN=0 | 27.9 | 122.4 | +338.6% |
| A fall, B=1 CIN=1 | 20.7 | 66.9 | +223.4% |
| A rise, B=1 CIN=1 | 16.5 | 66.8 | +304.0% |
| B fall, A=0 CIN=0 | 19.3 | 77.0 | +298.6% |
| B rise, A=0 CIN=0 | 17.2 | 61.9 | +260.5% |
| B fall, A=0 CIN=1 | 44.4 | 139.9 | +215.4% |
| B rise, A=0 CIN=1 | 29.2 | 121.5 | +316.9% |
| B fall, A=1 CIN=0 | 43.6 | 140.4 | +222.4% |
| B rise, A=1 CIN=0 | 29.9 | 123.5 | +313.5% |
| B fall, A=1 CIN=1 | 17.4 | 64.3 | +269.2% |
| B rise, A=1 CIN=1 | 17.9 | 67.7 | +277.9% |
| CIN fall, A=0 B=0 | 18.4 | 74.1 | +303.0% |
| CIN rise, A=0 B=0 | 18.0 | 64.6 | +258.7% |
| CIN fall, A=0 B=1 | 43.0 | 136.5 | +217.2% |
| CIN rise, A=0 B=1 | 30.4 | 125.1 | +311.8% |
| CIN fall, A=1 B=0 | 42.9 | 138.7 | +223.1% |
| CIN rise, A=1 B=0 | 29.8 | 124.6 | +318.1% |
| CIN fall, A=1 B=1 | 15.4 | 61.4 | +297.5% |
| CIN rise, A=1 B=1 | 18.9 | 70.4 | +272.2% |

Worst energy penalty +338.6% (A rise, B=1 CIN=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_1_ss/sweep.csv`, plot `build/qcrit/fah_1_ss/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_1) | 544 | 25.4 | 2 | 21.4 |
| full sweep (fah_1) | 2408 | 86.4 | 2 | 27.9 |
| bisection (plain twin) | 463 | 662.4 | 2 | 0.7 |
| arc penalty (both cells) | 33 | 12.8 | 1 | 2.6 |

Wall time of the whole target 787.1 s (each session loads the models once, ~4 s); machine load average 6.88 at the start (8 shared cores).
