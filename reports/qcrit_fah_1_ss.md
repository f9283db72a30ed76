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
| **cob** (CCP) | 27.0 (001) | 38.8 (101) | 8/16 | 0.3099 | 22.8% | 0.4134 |
| n2 | 27.8 (001) | >120 | 1/16 | 0.0494 | 3.6% | 0.0625 |
| p1 | 34.8 (100) | 38.8 (101) | 3/16 | 0.0847 | 6.2% | 0.1513 |
| p2 | 88.8 (010) | 39.5 (110) | 3/16 | 0.0494 | 3.6% | 0.1027 |
| n3 | 23.9 (000) | >120 | 1/16 | 0.0555 | 4.1% | 0.0925 |
| **sb** (CCP) | 23.9 (000) | 32.5 (111) | 8/16 | 0.3460 | 25.4% | 0.4677 |
| n4 | 27.8 (011) | >120 | 1/16 | 0.0494 | 3.6% | 0.0625 |
| n5 | 27.0 (101) | 83.3 (111) | 3/16 | 0.1091 | 8.0% | 0.1798 |
| p3 | 85.6 (011) | 33.3 (111) | 4/16 | 0.0667 | 4.9% | 0.1560 |
| p4 | >120 | 84.8 (100) | 1/16 | 0.0087 | 0.6% | 0.0334 |
| p5 | 34.1 (110) | 41.9 (010) | 6/16 | 0.1812 | 13.3% | 0.2989 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.1134** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1208 if each node rests 80% of the time in its safer state, 0.2830 if in its weaker one.

Most error-prone nodes (P share): sb 25.4%, cob 22.8%, p5 13.3%, n5 8.0%, p1 6.2%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 27.0 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 40.3 | 27.0 | 27.0 | n.s. | 27.8 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 39.5 | n.s. | 38.8 | 38.8 | 60.6 |
| n2 -Q | n.s. | 27.8 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 84.1 | >120 | >120 | 34.8 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 38.8 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 88.8 | >120 | 90.3 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 39.5 | n.s. |
| n3 -Q | 23.9 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| sb -Q | 23.9 | n.s. | n.s. | 27.0 | n.s. | 27.0 | 27.8 | n.s. |
| sb +Q | n.s. | 42.7 | 41.9 | n.s. | 41.9 | n.s. | n.s. | 32.5 |
| n4 -Q | n.s. | n.s. | n.s. | 27.8 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 27.8 | n.s. | 27.0 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 83.3 |
| p3 -Q | >120 | >120 | >120 | 85.6 | >120 | 85.6 | 87.2 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 33.3 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | 84.8 | n.s. | n.s. | n.s. |
| p5 -Q | 42.7 | >120 | >120 | 66.1 | >120 | 46.6 | 34.1 | >120 |
| p5 +Q | n.s. | n.s. | 41.9 | n.s. | 43.4 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_1

Total P(fail | strike): plain 0.1737, hardened 0.1134, ratio **0.653** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 23.9 | >=+3.5 fC (+18%) |
| sb | +Q | 001 | 26.2 | 42.7 | +16.4 fC (+63%) |
| sb | +Q | 010 | 26.2 | 41.9 | +15.6 fC (+60%) |
| sb | -Q | 011 | <20 | 27.0 | >=+6.6 fC (+33%) |
| sb | +Q | 100 | 26.2 | 41.9 | +15.6 fC (+60%) |
| sb | -Q | 101 | <20 | 27.0 | >=+6.6 fC (+33%) |
| sb | -Q | 110 | <20 | 27.8 | >=+7.4 fC (+37%) |
| sb | +Q | 111 | <20 | 32.5 | >=+12.1 fC (+61%) |
| cob | -Q | 000 | 25.5 | 40.3 | +14.8 fC (+59%) |
| cob | -Q | 001 | <20 | 27.0 | >=+6.6 fC (+33%) |
| cob | -Q | 010 | <20 | 27.0 | >=+6.6 fC (+33%) |
| cob | +Q | 011 | 28.6 | 39.5 | +10.9 fC (+39%) |
| cob | -Q | 100 | <20 | 27.8 | >=+7.4 fC (+37%) |
| cob | +Q | 101 | 27.8 | 38.8 | +10.9 fC (+40%) |
| cob | +Q | 110 | 27.8 | 38.8 | +10.9 fC (+40%) |
| cob | +Q | 111 | 49.7 | 60.6 | +10.9 fC (+22%) |

16 of 16 higher in the hardened cell; smallest margin +18% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 304.2 | 441.3 | +45.1% |
| A fall -> COUT fall, B=0 CIN=1 | 570.4 | 823.9 | +44.4% |
| A rise -> COUT rise, B=1 CIN=0 | 305.9 | 438.3 | +43.3% |
| A fall -> COUT fall, B=1 CIN=0 | 565.9 | 803.5 | +42.0% |
| B rise -> COUT rise, A=0 CIN=1 | 288.0 | 414.0 | +43.7% |
| B fall -> COUT fall, A=0 CIN=1 | 559.3 | 810.7 | +44.9% |
| B rise -> COUT rise, A=1 CIN=0 | 299.5 | 430.5 | +43.8% |
| B fall -> COUT fall, A=1 CIN=0 | 506.5 | 737.9 | +45.7% |
| CIN rise -> COUT rise, A=0 B=1 | 277.1 | 404.4 | +45.9% |
| CIN fall -> COUT fall, A=0 B=1 | 521.6 | 769.2 | +47.5% |
| CIN rise -> COUT rise, A=1 B=0 | 282.9 | 419.7 | +48.4% |
| CIN fall -> COUT fall, A=1 B=0 | 492.2 | 738.1 | +50.0% |
| A rise -> SUM rise, B=0 CIN=0 | 269.1 | 401.4 | +49.2% |
| A fall -> SUM fall, B=0 CIN=0 | 697.5 | 1340.3 | +92.1% |
| A rise -> SUM fall, B=0 CIN=1 | 635.5 | 1199.7 | +88.8% |
| A fall -> SUM rise, B=0 CIN=1 | 773.7 | 1357.9 | +75.5% |
| A rise -> SUM fall, B=1 CIN=0 | 611.9 | 1166.4 | +90.6% |
| A fall -> SUM rise, B=1 CIN=0 | 781.5 | 1361.2 | +74.2% |
| A rise -> SUM rise, B=1 CIN=1 | 348.7 | 608.2 | +74.4% |
| A fall -> SUM fall, B=1 CIN=1 | 503.3 | 812.1 | +61.4% |
| B rise -> SUM rise, A=0 CIN=0 | 262.0 | 392.2 | +49.7% |
| B fall -> SUM fall, A=0 CIN=0 | 668.5 | 1318.4 | +97.2% |
| B rise -> SUM fall, A=0 CIN=1 | 654.5 | 1213.9 | +85.5% |
| B fall -> SUM rise, A=0 CIN=1 | 761.1 | 1343.1 | +76.5% |
| B rise -> SUM fall, A=1 CIN=0 | 604.1 | 1157.6 | +91.6% |
| B fall -> SUM rise, A=1 CIN=0 | 739.6 | 1335.6 | +80.6% |
| B rise -> SUM rise, A=1 CIN=1 | 330.9 | 598.4 | +80.8% |
| B fall -> SUM fall, A=1 CIN=1 | 455.8 | 776.4 | +70.3% |
| CIN rise -> SUM rise, A=0 B=0 | 256.4 | 375.1 | +46.3% |
| CIN fall -> SUM fall, A=0 B=0 | 644.3 | 1285.4 | +99.5% |
| CIN rise -> SUM fall, A=0 B=1 | 643.3 | 1206.5 | +87.6% |
| CIN fall -> SUM rise, A=0 B=1 | 733.7 | 1325.3 | +80.6% |
| CIN rise -> SUM fall, A=1 B=0 | 611.0 | 1175.6 | +92.4% |
| CIN fall -> SUM rise, A=1 B=0 | 715.6 | 1334.4 | +86.5% |
| CIN rise -> SUM rise, A=1 B=1 | 319.8 | 588.0 | +83.9% |
| CIN fall -> SUM fall, A=1 B=1 | 405.6 | 722.4 | +78.1% |

Worst delay penalty +99.5% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 21.3 | 68.7 | +223.1% |
| A rise, B=0 CIN=0 | 16.1 | 60.6 | +277.0% |
| A fall, B=0 CIN=1 | 45.6 | 129.3 | +183.6% |
| A rise, B=0 CIN=1 | 27.9 | 111.0 | +297.8% |
| A fall, B=1 CIN=0 | 46.0 | 129.4 | +181.3% |
| A rise, B=1 CIN=0 | 27.9 | 111.2 | +298.6% |
| A fall, B=1 CIN=1 | 20.7 | 59.9 | +190.0% |
| A rise, B=1 CIN=1 | 16.5 | 62.7 | +279.0% |
| B fall, A=0 CIN=0 | 19.3 | 67.2 | +247.9% |
| B rise, A=0 CIN=0 | 17.2 | 61.0 | +255.2% |
| B fall, A=0 CIN=1 | 44.4 | 128.8 | +190.5% |
| B rise, A=0 CIN=1 | 29.2 | 111.5 | +282.4% |
| B fall, A=1 CIN=0 | 43.6 | 128.5 | +195.1% |
| B rise, A=1 CIN=0 | 29.9 | 112.9 | +278.0% |
| B fall, A=1 CIN=1 | 17.4 | 57.0 | +227.0% |
| B rise, A=1 CIN=1 | 17.9 | 64.0 | +257.3% |
| CIN fall, A=0 B=0 | 18.4 | 66.1 | +259.5% |
| CIN rise, A=0 B=0 | 18.0 | 61.7 | +242.2% |
| CIN fall, A=0 B=1 | 43.0 | 127.2 | +195.6% |
| CIN rise, A=0 B=1 | 30.4 | 113.5 | +273.7% |
| CIN fall, A=1 B=0 | 42.9 | 128.8 | +200.0% |
| CIN rise, A=1 B=0 | 29.8 | 113.0 | +279.2% |
| CIN fall, A=1 B=1 | 15.4 | 54.6 | +253.7% |
| CIN rise, A=1 B=1 | 18.9 | 65.6 | +246.7% |

Worst energy penalty +298.6% (A rise, B=1 CIN=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_1_ss/sweep.csv`, plot `build/qcrit/fah_1_ss/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_1) | 544 | 47.6 | 2 | 11.4 |
| full sweep (fah_1) | 2408 | 123.3 | 2 | 19.5 |
| bisection (plain twin) | 463 | 1325.2 | 2 | 0.3 |
| arc penalty (both cells) | 33 | 16.6 | 1 | 2.0 |

Wall time of the whole target 1512.9 s (each session loads the models once, ~4 s); machine load average 9.43 at the start (8 shared cores).
