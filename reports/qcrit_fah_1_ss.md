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
| **cob** (CCP) | 27.8 (010) | 40.3 (101) | 8/16 | 0.2989 | 22.5% | 0.4122 |
| n2 | 28.6 (001) | >120 | 1/16 | 0.0482 | 3.6% | 0.0625 |
| p1 | 36.4 (100) | 40.3 (101) | 3/16 | 0.0801 | 6.0% | 0.1491 |
| p2 | 91.9 (010) | 41.1 (110) | 3/16 | 0.0458 | 3.4% | 0.0980 |
| n3 | 23.9 (000) | >120 | 1/16 | 0.0555 | 4.2% | 0.0739 |
| **sb** (CCP) | 23.9 (000) | 32.5 (111) | 8/16 | 0.3446 | 25.9% | 0.4702 |
| n4 | 27.8 (011) | >120 | 1/16 | 0.0494 | 3.7% | 0.0625 |
| n5 | 27.0 (101) | 88.8 (111) | 3/16 | 0.1074 | 8.1% | 0.1758 |
| p3 | 85.6 (101) | 34.1 (111) | 4/16 | 0.0655 | 4.9% | 0.1553 |
| p4 | >120 | 91.1 (100) | 1/16 | 0.0068 | 0.5% | 0.0341 |
| p5 | 34.1 (110) | 42.7 (010) | 6/16 | 0.1788 | 13.4% | 0.2964 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.1109** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.1178 if each node rests 80% of the time in its safer state, 0.2771 if in its weaker one.

Most error-prone nodes (P share): sb 25.9%, cob 22.5%, p5 13.4%, n5 8.1%, p1 6.0%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 27.8 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 41.1 | 28.6 | 27.8 | n.s. | 28.6 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 41.1 | n.s. | 40.3 | 40.3 | 62.2 |
| n2 -Q | n.s. | 28.6 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 88.0 | >120 | >120 | 36.4 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 40.3 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 91.9 | >120 | 94.2 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 41.1 | n.s. |
| n3 -Q | 23.9 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| sb -Q | 23.9 | n.s. | n.s. | 27.0 | n.s. | 27.0 | 27.8 | n.s. |
| sb +Q | n.s. | 42.7 | 42.7 | n.s. | 42.7 | n.s. | n.s. | 32.5 |
| n4 -Q | n.s. | n.s. | n.s. | 27.8 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 27.8 | n.s. | 27.0 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 88.8 |
| p3 -Q | >120 | >120 | >120 | 86.4 | >120 | 85.6 | 87.2 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 34.1 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | 91.1 | n.s. | n.s. | n.s. |
| p5 -Q | 42.7 | >120 | >120 | 66.9 | >120 | 47.3 | 34.1 | >120 |
| p5 +Q | n.s. | n.s. | 42.7 | n.s. | 44.2 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_1

Total P(fail | strike): plain 0.1711, hardened 0.1109, ratio **0.648** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 23.9 | >=+3.5 fC (+18%) |
| sb | +Q | 001 | 26.2 | 42.7 | +16.4 fC (+63%) |
| sb | +Q | 010 | 25.5 | 42.7 | +17.2 fC (+69%) |
| sb | -Q | 011 | <20 | 27.0 | >=+6.6 fC (+33%) |
| sb | +Q | 100 | 25.5 | 42.7 | +17.2 fC (+69%) |
| sb | -Q | 101 | <20 | 27.0 | >=+6.6 fC (+33%) |
| sb | -Q | 110 | <20 | 27.8 | >=+7.4 fC (+37%) |
| sb | +Q | 111 | <20 | 32.5 | >=+12.1 fC (+61%) |
| cob | -Q | 000 | 26.2 | 41.1 | +14.8 fC (+57%) |
| cob | -Q | 001 | <20 | 28.6 | >=+8.2 fC (+41%) |
| cob | -Q | 010 | <20 | 27.8 | >=+7.4 fC (+37%) |
| cob | +Q | 011 | 28.6 | 41.1 | +12.5 fC (+44%) |
| cob | -Q | 100 | <20 | 28.6 | >=+8.2 fC (+41%) |
| cob | +Q | 101 | 27.8 | 40.3 | +12.5 fC (+46%) |
| cob | +Q | 110 | 27.8 | 40.3 | +12.5 fC (+46%) |
| cob | +Q | 111 | 49.7 | 62.2 | +12.5 fC (+25%) |

16 of 16 higher in the hardened cell; smallest margin +18% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 303.7 | 466.9 | +53.7% |
| A fall -> COUT fall, B=0 CIN=1 | 545.1 | 885.5 | +62.4% |
| A rise -> COUT rise, B=1 CIN=0 | 297.8 | 462.6 | +55.3% |
| A fall -> COUT fall, B=1 CIN=0 | 523.3 | 861.1 | +64.6% |
| B rise -> COUT rise, A=0 CIN=1 | 298.1 | 445.9 | +49.6% |
| B fall -> COUT fall, A=0 CIN=1 | 556.6 | 882.7 | +58.6% |
| B rise -> COUT rise, A=1 CIN=0 | 302.8 | 468.4 | +54.7% |
| B fall -> COUT fall, A=1 CIN=0 | 487.5 | 818.4 | +67.9% |
| CIN rise -> COUT rise, A=0 B=1 | 295.4 | 425.3 | +44.0% |
| CIN fall -> COUT fall, A=0 B=1 | 529.4 | 817.1 | +54.4% |
| CIN rise -> COUT rise, A=1 B=0 | 300.5 | 440.2 | +46.5% |
| CIN fall -> COUT fall, A=1 B=0 | 497.0 | 786.8 | +58.3% |
| A rise -> SUM rise, B=0 CIN=0 | 285.4 | 410.7 | +43.9% |
| A fall -> SUM fall, B=0 CIN=0 | 703.9 | 1385.7 | +96.9% |
| A rise -> SUM fall, B=0 CIN=1 | 614.7 | 1234.5 | +100.8% |
| A fall -> SUM rise, B=0 CIN=1 | 754.4 | 1390.5 | +84.3% |
| A rise -> SUM fall, B=1 CIN=0 | 582.1 | 1200.9 | +106.3% |
| A fall -> SUM rise, B=1 CIN=0 | 743.1 | 1389.5 | +87.0% |
| A rise -> SUM rise, B=1 CIN=1 | 352.3 | 613.2 | +74.1% |
| A fall -> SUM fall, B=1 CIN=1 | 493.6 | 835.5 | +69.2% |
| B rise -> SUM rise, A=0 CIN=0 | 266.2 | 389.2 | +46.2% |
| B fall -> SUM fall, A=0 CIN=0 | 652.7 | 1340.1 | +105.3% |
| B rise -> SUM fall, A=0 CIN=1 | 645.3 | 1260.3 | +95.3% |
| B fall -> SUM rise, A=0 CIN=1 | 764.6 | 1386.4 | +81.3% |
| B rise -> SUM fall, A=1 CIN=0 | 586.4 | 1206.6 | +105.8% |
| B fall -> SUM rise, A=1 CIN=0 | 725.2 | 1387.1 | +91.3% |
| B rise -> SUM rise, A=1 CIN=1 | 335.7 | 596.6 | +77.7% |
| B fall -> SUM fall, A=1 CIN=1 | 444.9 | 788.5 | +77.2% |
| CIN rise -> SUM rise, A=0 B=0 | 256.7 | 382.5 | +49.0% |
| CIN fall -> SUM fall, A=0 B=0 | 634.4 | 1326.3 | +109.1% |
| CIN rise -> SUM fall, A=0 B=1 | 642.9 | 1239.5 | +92.8% |
| CIN fall -> SUM rise, A=0 B=1 | 746.6 | 1344.0 | +80.0% |
| CIN rise -> SUM fall, A=1 B=0 | 609.9 | 1205.4 | +97.6% |
| CIN fall -> SUM rise, A=1 B=0 | 726.8 | 1352.6 | +86.1% |
| CIN rise -> SUM rise, A=1 B=1 | 325.1 | 590.6 | +81.7% |
| CIN fall -> SUM fall, A=1 B=1 | 392.9 | 743.4 | +89.2% |

Worst delay penalty +109.1% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 19.8 | 66.6 | +236.6% |
| A rise, B=0 CIN=0 | 17.3 | 59.4 | +243.5% |
| A fall, B=0 CIN=1 | 42.4 | 127.4 | +200.3% |
| A rise, B=0 CIN=1 | 29.6 | 109.1 | +269.0% |
| A fall, B=1 CIN=0 | 42.3 | 127.6 | +201.3% |
| A rise, B=1 CIN=0 | 29.2 | 108.9 | +273.5% |
| A fall, B=1 CIN=1 | 19.8 | 58.6 | +196.9% |
| A rise, B=1 CIN=1 | 16.6 | 61.1 | +267.1% |
| B fall, A=0 CIN=0 | 19.6 | 66.0 | +237.1% |
| B rise, A=0 CIN=0 | 16.2 | 58.1 | +259.0% |
| B fall, A=0 CIN=1 | 42.9 | 127.5 | +197.2% |
| B rise, A=0 CIN=1 | 29.6 | 109.1 | +268.8% |
| B fall, A=1 CIN=0 | 41.6 | 127.9 | +207.2% |
| B rise, A=1 CIN=0 | 30.0 | 110.2 | +268.0% |
| B fall, A=1 CIN=1 | 17.4 | 55.8 | +220.0% |
| B rise, A=1 CIN=1 | 17.2 | 62.0 | +260.7% |
| CIN fall, A=0 B=0 | 18.7 | 62.7 | +235.0% |
| CIN rise, A=0 B=0 | 17.2 | 61.2 | +256.1% |
| CIN fall, A=0 B=1 | 41.4 | 123.9 | +199.2% |
| CIN rise, A=0 B=1 | 31.8 | 112.5 | +253.9% |
| CIN fall, A=1 B=0 | 41.2 | 125.5 | +204.4% |
| CIN rise, A=1 B=0 | 31.3 | 111.9 | +257.5% |
| CIN fall, A=1 B=1 | 14.6 | 52.5 | +258.8% |
| CIN rise, A=1 B=1 | 19.0 | 64.7 | +240.1% |

Worst energy penalty +273.5% (A rise, B=1 CIN=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_1_ss/sweep.csv`, plot `build/qcrit/fah_1_ss/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_1) | 544 | 19.0 | 3 | 28.7 |
| full sweep (fah_1) | 2408 | 68.9 | 3 | 34.9 |
| bisection (plain twin) | 464 | 82.7 | 3 | 5.6 |
| arc penalty (both cells) | 33 | 14.6 | 1 | 2.3 |

Wall time of the whole target 185.3 s (each session loads the models once, ~4 s); machine load average 2.43 at the start (8 shared cores).
