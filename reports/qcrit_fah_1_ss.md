# Qcrit fah_1, corner ss

Regenerate: `make qcrit CELL=fah_1 CORNER=ss` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fah_1.spice` (parasitic C), corner ss (1.60 V, 100 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it; ngspice Gear integration, maximum step 5.0 ps
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| n1 | 27.8 (010) | >120 | 1/16 | 0.0494 | 3.7% | 0.0630 |
| **cob** (CCP) | 27.8 (001) | 39.5 (110) | 8/16 | 0.3016 | 22.4% | 0.4122 |
| n2 | 27.8 (001) | >120 | 1/16 | 0.0494 | 3.7% | 0.0625 |
| p1 | 35.6 (100) | 40.3 (101) | 3/16 | 0.0815 | 6.1% | 0.1491 |
| p2 | 91.1 (010) | 40.3 (110) | 3/16 | 0.0472 | 3.5% | 0.0980 |
| n3 | 23.9 (000) | >120 | 1/16 | 0.0555 | 4.1% | 0.0739 |
| **sb** (CCP) | 23.9 (000) | 32.5 (111) | 8/16 | 0.3460 | 25.7% | 0.4702 |
| n4 | 27.0 (011) | >120 | 1/16 | 0.0505 | 3.8% | 0.0625 |
| n5 | 27.0 (011) | 87.2 (111) | 3/16 | 0.1090 | 8.1% | 0.1758 |
| p3 | 84.8 (011) | 33.3 (111) | 4/16 | 0.0675 | 5.0% | 0.1553 |
| p4 | >120 | 89.5 (100) | 1/16 | 0.0072 | 0.5% | 0.0341 |
| p5 | 34.1 (110) | 42.7 (010) | 6/16 | 0.1812 | 13.5% | 0.2964 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.1122** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1194 if each node rests 80% of the time in its safer state, 0.2803 if in its weaker one.

Most error-prone nodes (P share): sb 25.7%, cob 22.4%, p5 13.5%, n5 8.1%, p1 6.1%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 27.8 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 41.1 | 27.8 | 27.8 | n.s. | 28.6 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 40.3 | n.s. | 40.3 | 39.5 | 62.2 |
| n2 -Q | n.s. | 27.8 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 86.4 | >120 | >120 | 35.6 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 40.3 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 91.1 | >120 | 92.7 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 40.3 | n.s. |
| n3 -Q | 23.9 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| sb -Q | 23.9 | n.s. | n.s. | 27.0 | n.s. | 27.0 | 27.8 | n.s. |
| sb +Q | n.s. | 42.7 | 41.9 | n.s. | 41.9 | n.s. | n.s. | 32.5 |
| n4 -Q | n.s. | n.s. | n.s. | 27.0 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 27.0 | n.s. | 27.0 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 87.2 |
| p3 -Q | >120 | >120 | >120 | 84.8 | >120 | 84.8 | 86.4 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 33.3 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | 89.5 | n.s. | n.s. | n.s. |
| p5 -Q | 41.9 | >120 | >120 | 66.1 | >120 | 46.6 | 34.1 | >120 |
| p5 +Q | n.s. | n.s. | 42.7 | n.s. | 43.4 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_1

Total P(fail | strike): plain 0.1711, hardened 0.1122, ratio **0.656** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 23.9 | >=+3.5 fC (+18%) |
| sb | +Q | 001 | 26.2 | 42.7 | +16.4 fC (+63%) |
| sb | +Q | 010 | 25.5 | 41.9 | +16.4 fC (+65%) |
| sb | -Q | 011 | <20 | 27.0 | >=+6.6 fC (+33%) |
| sb | +Q | 100 | 25.5 | 41.9 | +16.4 fC (+65%) |
| sb | -Q | 101 | <20 | 27.0 | >=+6.6 fC (+33%) |
| sb | -Q | 110 | <20 | 27.8 | >=+7.4 fC (+37%) |
| sb | +Q | 111 | <20 | 32.5 | >=+12.1 fC (+61%) |
| cob | -Q | 000 | 26.2 | 41.1 | +14.8 fC (+57%) |
| cob | -Q | 001 | <20 | 27.8 | >=+7.4 fC (+37%) |
| cob | -Q | 010 | <20 | 27.8 | >=+7.4 fC (+37%) |
| cob | +Q | 011 | 28.6 | 40.3 | +11.7 fC (+42%) |
| cob | -Q | 100 | <20 | 28.6 | >=+8.2 fC (+41%) |
| cob | +Q | 101 | 27.8 | 40.3 | +12.5 fC (+46%) |
| cob | +Q | 110 | 27.8 | 39.5 | +11.7 fC (+43%) |
| cob | +Q | 111 | 49.7 | 62.2 | +12.5 fC (+25%) |

16 of 16 higher in the hardened cell; smallest margin +18% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 303.7 | 455.4 | +49.9% |
| A fall -> COUT fall, B=0 CIN=1 | 545.1 | 864.5 | +58.6% |
| A rise -> COUT rise, B=1 CIN=0 | 297.8 | 452.6 | +52.0% |
| A fall -> COUT fall, B=1 CIN=0 | 523.3 | 844.4 | +61.4% |
| B rise -> COUT rise, A=0 CIN=1 | 298.1 | 432.3 | +45.0% |
| B fall -> COUT fall, A=0 CIN=1 | 556.6 | 856.8 | +54.0% |
| B rise -> COUT rise, A=1 CIN=0 | 302.8 | 451.9 | +49.2% |
| B fall -> COUT fall, A=1 CIN=0 | 487.5 | 792.5 | +62.6% |
| CIN rise -> COUT rise, A=0 B=1 | 295.4 | 424.3 | +43.7% |
| CIN fall -> COUT fall, A=0 B=1 | 529.4 | 816.5 | +54.2% |
| CIN rise -> COUT rise, A=1 B=0 | 300.5 | 438.9 | +46.0% |
| CIN fall -> COUT fall, A=1 B=0 | 497.0 | 787.3 | +58.4% |
| A rise -> SUM rise, B=0 CIN=0 | 285.4 | 406.0 | +42.2% |
| A fall -> SUM fall, B=0 CIN=0 | 703.9 | 1361.8 | +93.5% |
| A rise -> SUM fall, B=0 CIN=1 | 614.7 | 1215.8 | +97.8% |
| A fall -> SUM rise, B=0 CIN=1 | 754.4 | 1363.2 | +80.7% |
| A rise -> SUM fall, B=1 CIN=0 | 582.1 | 1186.9 | +103.9% |
| A fall -> SUM rise, B=1 CIN=0 | 743.1 | 1366.9 | +83.9% |
| A rise -> SUM rise, B=1 CIN=1 | 352.3 | 607.0 | +72.3% |
| A fall -> SUM fall, B=1 CIN=1 | 493.6 | 828.9 | +67.9% |
| B rise -> SUM rise, A=0 CIN=0 | 266.2 | 391.7 | +47.2% |
| B fall -> SUM fall, A=0 CIN=0 | 652.7 | 1332.9 | +104.2% |
| B rise -> SUM fall, A=0 CIN=1 | 645.3 | 1234.5 | +91.3% |
| B fall -> SUM rise, A=0 CIN=1 | 764.6 | 1353.9 | +77.1% |
| B rise -> SUM fall, A=1 CIN=0 | 586.4 | 1184.7 | +102.1% |
| B fall -> SUM rise, A=1 CIN=0 | 725.2 | 1353.7 | +86.7% |
| B rise -> SUM rise, A=1 CIN=1 | 335.7 | 598.0 | +78.1% |
| B fall -> SUM fall, A=1 CIN=1 | 444.9 | 792.1 | +78.0% |
| CIN rise -> SUM rise, A=0 B=0 | 256.7 | 374.6 | +45.9% |
| CIN fall -> SUM fall, A=0 B=0 | 634.4 | 1301.9 | +105.2% |
| CIN rise -> SUM fall, A=0 B=1 | 642.9 | 1228.3 | +91.1% |
| CIN fall -> SUM rise, A=0 B=1 | 746.6 | 1337.6 | +79.2% |
| CIN rise -> SUM fall, A=1 B=0 | 609.9 | 1197.2 | +96.3% |
| CIN fall -> SUM rise, A=1 B=0 | 726.8 | 1346.6 | +85.3% |
| CIN rise -> SUM rise, A=1 B=1 | 325.1 | 585.5 | +80.1% |
| CIN fall -> SUM fall, A=1 B=1 | 392.9 | 738.0 | +87.9% |

Worst delay penalty +105.2% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 19.8 | 66.1 | +234.4% |
| A rise, B=0 CIN=0 | 17.3 | 58.9 | +240.6% |
| A fall, B=0 CIN=1 | 42.4 | 124.3 | +193.1% |
| A rise, B=0 CIN=1 | 29.6 | 109.5 | +270.5% |
| A fall, B=1 CIN=0 | 42.3 | 124.4 | +194.0% |
| A rise, B=1 CIN=0 | 29.2 | 109.8 | +276.5% |
| A fall, B=1 CIN=1 | 19.8 | 58.9 | +198.4% |
| A rise, B=1 CIN=1 | 16.6 | 60.3 | +262.1% |
| B fall, A=0 CIN=0 | 19.6 | 65.3 | +233.7% |
| B rise, A=0 CIN=0 | 16.2 | 58.3 | +260.4% |
| B fall, A=0 CIN=1 | 42.9 | 124.3 | +189.8% |
| B rise, A=0 CIN=1 | 29.6 | 109.7 | +270.8% |
| B fall, A=1 CIN=0 | 41.6 | 124.4 | +199.0% |
| B rise, A=1 CIN=0 | 30.0 | 111.1 | +270.8% |
| B fall, A=1 CIN=1 | 17.4 | 56.2 | +222.7% |
| B rise, A=1 CIN=1 | 17.2 | 61.4 | +257.0% |
| CIN fall, A=0 B=0 | 18.7 | 62.9 | +236.0% |
| CIN rise, A=0 B=0 | 17.2 | 59.9 | +249.0% |
| CIN fall, A=0 B=1 | 41.4 | 121.8 | +194.1% |
| CIN rise, A=0 B=1 | 31.8 | 112.9 | +255.0% |
| CIN fall, A=1 B=0 | 41.2 | 123.4 | +199.3% |
| CIN rise, A=1 B=0 | 31.3 | 112.3 | +259.0% |
| CIN fall, A=1 B=1 | 14.6 | 52.9 | +261.7% |
| CIN rise, A=1 B=1 | 19.0 | 63.8 | +235.6% |

Worst energy penalty +276.5% (A rise, B=1 CIN=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_1_ss/sweep.csv`, plot `build/qcrit/fah_1_ss/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_1) | 544 | 22.1 | 3 | 24.6 |
| full sweep (fah_1) | 2408 | 70.9 | 3 | 33.9 |
| bisection (plain twin) | 464 | 109.5 | 3 | 4.2 |
| arc penalty (both cells) | 33 | 13.3 | 1 | 2.5 |

Wall time of the whole target 215.9 s (each session loads the models once, ~4 s); machine load average 4.18 at the start (8 shared cores).
