# Qcrit fah_1, corner ss

Regenerate: `make qcrit CELL=fah_1 CORNER=ss` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fah_1.spice` (parasitic C), corner ss (1.60 V, 100 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| n1 | 27.0 (010) | >120 | 1/16 | 0.0505 | 3.7% | 0.0639 |
| **cob** (CCP) | 27.0 (001) | 42.7 (011) | 8/16 | 0.2975 | 21.8% | 0.4134 |
| n2 | 27.0 (001) | >120 | 1/16 | 0.0505 | 3.7% | 0.0625 |
| p1 | 33.3 (100) | 42.7 (101) | 3/16 | 0.0847 | 6.2% | 0.1520 |
| p2 | 82.5 (010) | 43.4 (110) | 3/16 | 0.0490 | 3.6% | 0.1033 |
| n3 | 23.1 (000) | >120 | 1/16 | 0.0568 | 4.2% | 0.0909 |
| **sb** (CCP) | 23.1 (000) | 35.6 (111) | 8/16 | 0.3407 | 25.0% | 0.4677 |
| n4 | 27.0 (011) | >120 | 1/16 | 0.0505 | 3.7% | 0.0625 |
| n5 | 26.2 (101) | 91.9 (111) | 3/16 | 0.1088 | 8.0% | 0.1811 |
| p3 | 67.7 (011) | 37.2 (111) | 4/16 | 0.0823 | 6.0% | 0.1560 |
| p4 | >120 | 98.9 (100) | 1/16 | 0.0047 | 0.3% | 0.0334 |
| p5 | 31.7 (110) | 44.2 (010) | 6/16 | 0.1884 | 13.8% | 0.2690 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.1137** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1190 if each node rests 80% of the time in its safer state, 0.2764 if in its weaker one.

Most error-prone nodes (P share): sb 25.0%, cob 21.8%, p5 13.8%, n5 8.0%, p1 6.2%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 27.0 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 40.3 | 27.0 | 27.0 | n.s. | 27.8 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 42.7 | n.s. | 42.7 | 42.7 | 63.8 |
| n2 -Q | n.s. | 27.0 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 78.6 | >120 | >120 | 33.3 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 42.7 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 82.5 | >120 | 85.6 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 43.4 | n.s. |
| n3 -Q | 23.1 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| sb -Q | 23.1 | n.s. | n.s. | 26.2 | n.s. | 26.2 | 27.0 | n.s. |
| sb +Q | n.s. | 45.0 | 44.2 | n.s. | 44.2 | n.s. | n.s. | 35.6 |
| n4 -Q | n.s. | n.s. | n.s. | 27.0 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 27.0 | n.s. | 26.2 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 91.9 |
| p3 -Q | >120 | >120 | >120 | 67.7 | >120 | 67.7 | 70.0 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 37.2 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | 98.9 | n.s. | n.s. | n.s. |
| p5 -Q | 39.5 | >120 | >120 | 62.2 | >120 | 42.7 | 31.7 | >120 |
| p5 +Q | n.s. | n.s. | 44.2 | n.s. | 45.8 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_1

Total P(fail | strike): plain 0.1713, hardened 0.1137, ratio **0.664** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| cob | -Q | 000 | 25.5 | 40.3 | +14.8 fC (+59%) |
| sb | -Q | 000 | <20 | 23.1 | >=+2.7 fC (+14%) |
| cob | -Q | 001 | <20 | 27.0 | >=+6.6 fC (+33%) |
| sb | +Q | 001 | 26.2 | 45.0 | +18.7 fC (+73%) |
| cob | -Q | 010 | <20 | 27.0 | >=+6.6 fC (+33%) |
| sb | +Q | 010 | 26.2 | 44.2 | +18.0 fC (+69%) |
| cob | +Q | 011 | 28.6 | 42.7 | +14.1 fC (+50%) |
| sb | -Q | 011 | <20 | 26.2 | >=+5.9 fC (+29%) |
| cob | -Q | 100 | <20 | 27.8 | >=+7.4 fC (+37%) |
| sb | +Q | 100 | 26.2 | 44.2 | +18.0 fC (+69%) |
| cob | +Q | 101 | 27.8 | 42.7 | +14.8 fC (+54%) |
| sb | -Q | 101 | <20 | 26.2 | >=+5.9 fC (+29%) |
| cob | +Q | 110 | 27.8 | 42.7 | +14.8 fC (+54%) |
| sb | -Q | 110 | <20 | 27.0 | >=+6.6 fC (+33%) |
| cob | +Q | 111 | 49.7 | 63.8 | +14.1 fC (+29%) |
| sb | +Q | 111 | <20 | 35.6 | >=+15.2 fC (+76%) |

16 of 16 higher in the hardened cell; smallest margin +14% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 302.9 | 448.9 | +48.2% |
| A fall -> COUT fall, B=0 CIN=1 | 567.5 | 946.6 | +66.8% |
| A rise -> COUT rise, B=1 CIN=0 | 304.8 | 443.8 | +45.6% |
| A fall -> COUT fall, B=1 CIN=0 | 563.6 | 921.8 | +63.6% |
| B rise -> COUT rise, A=0 CIN=1 | 287.9 | 422.5 | +46.7% |
| B fall -> COUT fall, A=0 CIN=1 | 559.0 | 933.6 | +67.0% |
| B rise -> COUT rise, A=1 CIN=0 | 299.7 | 442.9 | +47.7% |
| B fall -> COUT fall, A=1 CIN=0 | 506.8 | 873.2 | +72.3% |
| CIN rise -> COUT rise, A=0 B=1 | 277.0 | 416.5 | +50.4% |
| CIN fall -> COUT fall, A=0 B=1 | 521.7 | 901.1 | +72.7% |
| CIN rise -> COUT rise, A=1 B=0 | 282.8 | 433.5 | +53.3% |
| CIN fall -> COUT fall, A=1 B=0 | 492.3 | 875.2 | +77.8% |
| A rise -> SUM rise, B=0 CIN=0 | 265.6 | 402.2 | +51.5% |
| A fall -> SUM fall, B=0 CIN=0 | 686.2 | 1481.0 | +115.8% |
| A rise -> SUM fall, B=0 CIN=1 | 628.7 | 1260.1 | +100.4% |
| A fall -> SUM rise, B=0 CIN=1 | 766.9 | 1480.5 | +93.1% |
| A rise -> SUM fall, B=1 CIN=0 | 605.8 | 1233.6 | +103.6% |
| A fall -> SUM rise, B=1 CIN=0 | 775.7 | 1480.4 | +90.9% |
| A rise -> SUM rise, B=1 CIN=1 | 342.8 | 621.6 | +81.4% |
| A fall -> SUM fall, B=1 CIN=1 | 494.1 | 897.6 | +81.6% |
| B rise -> SUM rise, A=0 CIN=0 | 259.0 | 386.7 | +49.3% |
| B fall -> SUM fall, A=0 CIN=0 | 661.7 | 1444.0 | +118.2% |
| B rise -> SUM fall, A=0 CIN=1 | 648.7 | 1272.2 | +96.1% |
| B fall -> SUM rise, A=0 CIN=1 | 757.0 | 1466.6 | +93.7% |
| B rise -> SUM fall, A=1 CIN=0 | 599.6 | 1231.9 | +105.4% |
| B fall -> SUM rise, A=1 CIN=0 | 736.6 | 1469.0 | +99.4% |
| B rise -> SUM rise, A=1 CIN=1 | 327.0 | 610.8 | +86.8% |
| B fall -> SUM fall, A=1 CIN=1 | 449.6 | 860.5 | +91.4% |
| CIN rise -> SUM rise, A=0 B=0 | 253.2 | 373.7 | +47.6% |
| CIN fall -> SUM fall, A=0 B=0 | 637.2 | 1428.6 | +124.2% |
| CIN rise -> SUM fall, A=0 B=1 | 637.2 | 1267.7 | +99.0% |
| CIN fall -> SUM rise, A=0 B=1 | 730.3 | 1459.0 | +99.8% |
| CIN rise -> SUM fall, A=1 B=0 | 605.5 | 1242.2 | +105.2% |
| CIN fall -> SUM rise, A=1 B=0 | 712.4 | 1470.1 | +106.4% |
| CIN rise -> SUM rise, A=1 B=1 | 316.7 | 605.7 | +91.3% |
| CIN fall -> SUM fall, A=1 B=1 | 401.0 | 819.2 | +104.3% |

Worst delay penalty +124.2% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 21.1 | 75.7 | +259.4% |
| A rise, B=0 CIN=0 | 16.0 | 65.3 | +308.5% |
| A fall, B=0 CIN=1 | 45.2 | 141.5 | +212.9% |
| A rise, B=0 CIN=1 | 27.7 | 120.0 | +333.9% |
| A fall, B=1 CIN=0 | 45.7 | 141.2 | +209.1% |
| A rise, B=1 CIN=0 | 27.7 | 120.9 | +336.5% |
| A fall, B=1 CIN=1 | 20.4 | 65.4 | +221.2% |
| A rise, B=1 CIN=1 | 16.5 | 68.4 | +315.5% |
| B fall, A=0 CIN=0 | 19.3 | 74.5 | +285.9% |
| B rise, A=0 CIN=0 | 17.0 | 64.8 | +281.8% |
| B fall, A=0 CIN=1 | 44.1 | 141.0 | +219.6% |
| B rise, A=0 CIN=1 | 28.9 | 120.2 | +315.4% |
| B fall, A=1 CIN=0 | 43.4 | 141.4 | +225.8% |
| B rise, A=1 CIN=0 | 29.7 | 122.3 | +311.6% |
| B fall, A=1 CIN=1 | 17.1 | 62.5 | +264.8% |
| B rise, A=1 CIN=1 | 17.9 | 69.6 | +288.4% |
| CIN fall, A=0 B=0 | 18.3 | 73.2 | +300.8% |
| CIN rise, A=0 B=0 | 17.9 | 66.0 | +268.9% |
| CIN fall, A=0 B=1 | 42.8 | 139.2 | +225.2% |
| CIN rise, A=0 B=1 | 30.2 | 122.9 | +306.8% |
| CIN fall, A=1 B=0 | 42.7 | 141.4 | +231.1% |
| CIN rise, A=1 B=0 | 29.7 | 122.4 | +312.5% |
| CIN fall, A=1 B=1 | 15.2 | 60.2 | +296.8% |
| CIN rise, A=1 B=1 | 19.0 | 71.8 | +278.4% |

Worst energy penalty +336.5% (A rise, B=1 CIN=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_1_ss/sweep.csv`, plot `build/qcrit/fah_1_ss/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_1) | 544 | 45.2 | 1 | 12.0 |
| full sweep (fah_1) | 2408 | 226.4 | 1 | 10.6 |
| bisection (plain twin) | 455 | 437.3 | 1 | 1.0 |
| arc penalty (both cells) | 33 | 17.6 | 1 | 1.9 |

Wall time of the whole target 726.6 s (each session loads the models once, ~4 s); machine load average 9.09 at the start (8 shared cores).
