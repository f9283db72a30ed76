# Qcrit fah_2, corner tt

Regenerate: `make qcrit CELL=fah_2 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fah_2.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| n1 | 39.5 (010) | >120 | 1/16 | 0.0349 | 4.2% | 0.0724 |
| **cob** (CCP) | 39.5 (010) | 66.1 (110) | 8/16 | 0.1733 | 20.6% | 0.2924 |
| n2 | 40.3 (001) | >120 | 1/16 | 0.0341 | 4.1% | 0.0581 |
| p1 | 46.6 (100) | 67.7 (101) | 3/16 | 0.0447 | 5.3% | 0.0922 |
| p2 | 117.7 (010) | 67.7 (110) | 3/16 | 0.0159 | 1.9% | 0.0547 |
| n3 | 31.7 (000) | 113.8 (010) | 4/16 | 0.0474 | 5.6% | 0.0877 |
| **sb** (CCP) | 32.5 (000) | 53.6 (111) | 8/16 | 0.2238 | 26.7% | 0.3632 |
| n4 | 37.2 (011) | >120 | 1/16 | 0.0374 | 4.5% | 0.0582 |
| n5 | 37.2 (011) | >120 | 2/16 | 0.0748 | 8.9% | 0.1810 |
| p3 | 96.6 (101) | 56.7 (111) | 4/16 | 0.0362 | 4.3% | 0.0908 |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% | 0.0000 |
| p5 | 42.7 (110) | 68.4 (010) | 6/16 | 0.1170 | 13.9% | 0.2075 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.0700** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0706 if each node rests 80% of the time in its safer state, 0.1796 if in its weaker one.

Most error-prone nodes (P share): sb 26.7%, cob 20.6%, p5 13.9%, n5 8.9%, n3 5.6%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 39.5 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 58.3 | 40.3 | 39.5 | n.s. | 40.3 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 67.7 | n.s. | 66.9 | 66.1 | 106.7 |
| n2 -Q | n.s. | 40.3 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 115.3 | >120 | >120 | 46.6 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 67.7 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 117.7 | >120 | 119.2 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 67.7 | n.s. |
| n3 -Q | 31.7 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 115.3 | 113.8 | >120 | 113.8 | >120 | >120 | >120 |
| sb -Q | 32.5 | n.s. | n.s. | 37.2 | n.s. | 37.2 | 38.0 | n.s. |
| sb +Q | n.s. | 68.4 | 66.9 | n.s. | 66.9 | n.s. | n.s. | 53.6 |
| n4 -Q | n.s. | n.s. | n.s. | 37.2 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 37.2 | n.s. | 37.2 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p3 -Q | >120 | >120 | >120 | 98.1 | >120 | 96.6 | 98.1 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 56.7 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 54.4 | >120 | >120 | 81.7 | >120 | 53.6 | 42.7 | >120 |
| p5 +Q | n.s. | n.s. | 68.4 | n.s. | 69.2 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_2

Total P(fail | strike): plain 0.1299, hardened 0.0700, ratio **0.539** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 32.5 | >=+12.1 fC (+61%) |
| sb | +Q | 001 | 47.3 | 68.4 | +21.1 fC (+45%) |
| sb | +Q | 010 | 45.8 | 66.9 | +21.1 fC (+46%) |
| sb | -Q | 011 | 22.3 | 37.2 | +14.8 fC (+68%) |
| sb | +Q | 100 | 45.8 | 66.9 | +21.1 fC (+46%) |
| sb | -Q | 101 | 22.3 | 37.2 | +14.8 fC (+68%) |
| sb | -Q | 110 | 22.3 | 38.0 | +15.6 fC (+71%) |
| sb | +Q | 111 | 34.8 | 53.6 | +18.8 fC (+54%) |
| cob | -Q | 000 | 38.0 | 58.3 | +20.3 fC (+54%) |
| cob | -Q | 001 | 23.9 | 40.3 | +16.4 fC (+70%) |
| cob | -Q | 010 | 23.9 | 39.5 | +15.6 fC (+66%) |
| cob | +Q | 011 | 48.1 | 67.7 | +19.5 fC (+41%) |
| cob | -Q | 100 | 24.7 | 40.3 | +15.6 fC (+64%) |
| cob | +Q | 101 | 47.3 | 66.9 | +19.5 fC (+42%) |
| cob | +Q | 110 | 47.3 | 66.1 | +18.8 fC (+40%) |
| cob | +Q | 111 | 88.0 | 106.7 | +18.8 fC (+21%) |

16 of 16 higher in the hardened cell; smallest margin +21% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 199.0 | 279.2 | +40.3% |
| A fall -> COUT fall, B=0 CIN=1 | 437.8 | 757.2 | +73.0% |
| A rise -> COUT rise, B=1 CIN=0 | 200.2 | 272.1 | +35.9% |
| A fall -> COUT fall, B=1 CIN=0 | 435.7 | 730.3 | +67.6% |
| B rise -> COUT rise, A=0 CIN=1 | 190.5 | 268.2 | +40.8% |
| B fall -> COUT fall, A=0 CIN=1 | 434.9 | 758.1 | +74.3% |
| B rise -> COUT rise, A=1 CIN=0 | 201.8 | 279.6 | +38.6% |
| B fall -> COUT fall, A=1 CIN=0 | 394.2 | 699.4 | +77.4% |
| CIN rise -> COUT rise, A=0 B=1 | 190.5 | 265.9 | +39.5% |
| CIN fall -> COUT fall, A=0 B=1 | 417.8 | 728.2 | +74.3% |
| CIN rise -> COUT rise, A=1 B=0 | 194.5 | 274.6 | +41.2% |
| CIN fall -> COUT fall, A=1 B=0 | 390.9 | 701.1 | +79.4% |
| A rise -> SUM rise, B=0 CIN=0 | 185.4 | 234.4 | +26.4% |
| A fall -> SUM fall, B=0 CIN=0 | 569.4 | 1163.2 | +104.3% |
| A rise -> SUM fall, B=0 CIN=1 | 507.7 | 882.2 | +73.7% |
| A fall -> SUM rise, B=0 CIN=1 | 640.7 | 1185.4 | +85.0% |
| A rise -> SUM fall, B=1 CIN=0 | 484.2 | 851.4 | +75.8% |
| A fall -> SUM rise, B=1 CIN=0 | 647.6 | 1170.1 | +80.7% |
| A rise -> SUM rise, B=1 CIN=1 | 224.9 | 347.5 | +54.5% |
| A fall -> SUM fall, B=1 CIN=1 | 400.4 | 648.8 | +62.0% |
| B rise -> SUM rise, A=0 CIN=0 | 181.1 | 223.5 | +23.4% |
| B fall -> SUM fall, A=0 CIN=0 | 552.2 | 1137.7 | +106.0% |
| B rise -> SUM fall, A=0 CIN=1 | 526.2 | 899.8 | +71.0% |
| B fall -> SUM rise, A=0 CIN=1 | 637.2 | 1185.8 | +86.1% |
| B rise -> SUM fall, A=1 CIN=0 | 485.5 | 859.3 | +77.0% |
| B fall -> SUM rise, A=1 CIN=0 | 617.6 | 1163.6 | +88.4% |
| B rise -> SUM rise, A=1 CIN=1 | 224.4 | 342.5 | +52.7% |
| B fall -> SUM fall, A=1 CIN=1 | 376.9 | 618.6 | +64.1% |
| CIN rise -> SUM rise, A=0 B=0 | 175.5 | 215.8 | +22.9% |
| CIN fall -> SUM fall, A=0 B=0 | 537.1 | 1124.0 | +109.2% |
| CIN rise -> SUM fall, A=0 B=1 | 526.8 | 897.9 | +70.5% |
| CIN fall -> SUM rise, A=0 B=1 | 626.9 | 1168.0 | +86.3% |
| CIN rise -> SUM fall, A=1 B=0 | 501.0 | 876.3 | +74.9% |
| CIN fall -> SUM rise, A=1 B=0 | 610.2 | 1166.2 | +91.1% |
| CIN rise -> SUM rise, A=1 B=1 | 221.8 | 341.1 | +53.7% |
| CIN fall -> SUM fall, A=1 B=1 | 337.9 | 582.7 | +72.4% |

Worst delay penalty +109.2% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 35.0 | 157.0 | +349.1% |
| A rise, B=0 CIN=0 | 28.5 | 90.6 | +218.0% |
| A fall, B=0 CIN=1 | 72.3 | 246.2 | +240.4% |
| A rise, B=0 CIN=1 | 50.3 | 203.8 | +305.0% |
| A fall, B=1 CIN=0 | 73.0 | 243.3 | +233.4% |
| A rise, B=1 CIN=0 | 50.4 | 205.2 | +307.1% |
| A fall, B=1 CIN=1 | 32.9 | 115.6 | +251.5% |
| A rise, B=1 CIN=1 | 27.9 | 97.1 | +247.9% |
| B fall, A=0 CIN=0 | 34.5 | 156.8 | +355.0% |
| B rise, A=0 CIN=0 | 28.0 | 88.6 | +216.6% |
| B fall, A=0 CIN=1 | 73.0 | 246.2 | +237.3% |
| B rise, A=0 CIN=1 | 50.5 | 204.2 | +304.2% |
| B fall, A=1 CIN=0 | 72.1 | 244.2 | +238.8% |
| B rise, A=1 CIN=0 | 51.4 | 206.5 | +301.7% |
| B fall, A=1 CIN=1 | 30.5 | 111.1 | +264.1% |
| B rise, A=1 CIN=1 | 28.5 | 98.6 | +245.8% |
| CIN fall, A=0 B=0 | 33.8 | 154.7 | +358.0% |
| CIN rise, A=0 B=0 | 28.9 | 91.0 | +215.1% |
| CIN fall, A=0 B=1 | 71.5 | 241.0 | +237.3% |
| CIN rise, A=0 B=1 | 52.4 | 208.0 | +296.9% |
| CIN fall, A=1 B=0 | 71.4 | 244.0 | +241.6% |
| CIN rise, A=1 B=0 | 51.5 | 206.7 | +301.3% |
| CIN fall, A=1 B=1 | 27.5 | 107.5 | +291.2% |
| CIN rise, A=1 B=1 | 30.4 | 101.7 | +234.3% |

Worst energy penalty +358.0% (CIN fall, A=0 B=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_2_tt/sweep.csv`, plot `build/qcrit/fah_2_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_2) | 552 | 24.2 | 2 | 22.8 |
| full sweep (fah_2) | 2408 | 64.9 | 2 | 37.1 |
| bisection (plain twin) | 562 | 17.4 | 2 | 32.2 |
| arc penalty (both cells) | 39 | 17.9 | 1 | 2.2 |

Wall time of the whole target 124.5 s (each session loads the models once, ~4 s); machine load average 7.10 at the start (8 shared cores).
