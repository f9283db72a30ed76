# Qcrit fah_2, corner tt

Regenerate: `make qcrit CELL=fah_2 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fah_2.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it; ngspice Gear integration, maximum step 5.0 ps
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| n1 | 38.0 (010) | >120 | 1/16 | 0.0366 | 4.0% | 0.0728 |
| **cob** (CCP) | 38.8 (001) | 59.1 (110) | 8/16 | 0.1899 | 20.9% | 0.2924 |
| n2 | 38.8 (001) | >120 | 1/16 | 0.0357 | 3.9% | 0.0592 |
| p1 | 47.3 (100) | 59.8 (101) | 3/16 | 0.0478 | 5.3% | 0.0915 |
| p2 | 119.2 (010) | 60.6 (110) | 2/16 | 0.0190 | 2.1% | 0.0540 |
| n3 | 30.9 (000) | 97.3 (010) | 4/16 | 0.0594 | 6.5% | 0.0895 |
| **sb** (CCP) | 31.7 (000) | 46.6 (111) | 8/16 | 0.2427 | 26.7% | 0.3625 |
| n4 | 35.6 (011) | >120 | 1/16 | 0.0392 | 4.3% | 0.0582 |
| n5 | 34.8 (101) | 91.9 (111) | 3/16 | 0.0858 | 9.4% | 0.1791 |
| p3 | 110.6 (101) | 48.1 (111) | 4/16 | 0.0322 | 3.5% | 0.0888 |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% | 0.0000 |
| p5 | 42.7 (110) | 62.2 (010) | 6/16 | 0.1202 | 13.2% | 0.2067 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.0757** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0780 if each node rests 80% of the time in its safer state, 0.1950 if in its weaker one.

Most error-prone nodes (P share): sb 26.7%, cob 20.9%, p5 13.2%, n5 9.4%, n3 6.5%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 38.0 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 56.7 | 38.8 | 38.8 | n.s. | 39.5 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 60.6 | n.s. | 59.8 | 59.1 | 100.5 |
| n2 -Q | n.s. | 38.8 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 116.9 | >120 | >120 | 47.3 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 59.8 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 119.2 | >120 | >120 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 60.6 | n.s. |
| n3 -Q | 30.9 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 99.7 | 97.3 | >120 | 98.1 | >120 | >120 | >120 |
| sb -Q | 31.7 | n.s. | n.s. | 36.4 | n.s. | 35.6 | 36.4 | n.s. |
| sb +Q | n.s. | 63.0 | 61.4 | n.s. | 61.4 | n.s. | n.s. | 46.6 |
| n4 -Q | n.s. | n.s. | n.s. | 35.6 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 35.6 | n.s. | 34.8 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 91.9 |
| p3 -Q | >120 | >120 | >120 | 113.0 | >120 | 110.6 | 112.2 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 48.1 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 55.2 | >120 | >120 | 83.3 | >120 | 55.9 | 42.7 | >120 |
| p5 +Q | n.s. | n.s. | 62.2 | n.s. | 63.8 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_2

Total P(fail | strike): plain 0.1296, hardened 0.0757, ratio **0.584** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 31.7 | >=+11.3 fC (+57%) |
| sb | +Q | 001 | 46.6 | 63.0 | +16.4 fC (+36%) |
| sb | +Q | 010 | 45.8 | 61.4 | +15.6 fC (+34%) |
| sb | -Q | 011 | 22.3 | 36.4 | +14.1 fC (+64%) |
| sb | +Q | 100 | 45.8 | 61.4 | +15.6 fC (+34%) |
| sb | -Q | 101 | 22.3 | 35.6 | +13.3 fC (+60%) |
| sb | -Q | 110 | 23.1 | 36.4 | +13.3 fC (+58%) |
| sb | +Q | 111 | 34.8 | 46.6 | +11.7 fC (+34%) |
| cob | -Q | 000 | 38.0 | 56.7 | +18.8 fC (+50%) |
| cob | -Q | 001 | 23.9 | 38.8 | +14.8 fC (+63%) |
| cob | -Q | 010 | 24.7 | 38.8 | +14.1 fC (+58%) |
| cob | +Q | 011 | 48.1 | 60.6 | +12.5 fC (+26%) |
| cob | -Q | 100 | 24.7 | 39.5 | +14.8 fC (+61%) |
| cob | +Q | 101 | 46.6 | 59.8 | +13.3 fC (+29%) |
| cob | +Q | 110 | 46.6 | 59.1 | +12.5 fC (+27%) |
| cob | +Q | 111 | 88.0 | 100.5 | +12.5 fC (+14%) |

16 of 16 higher in the hardened cell; smallest margin +14% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 197.7 | 272.6 | +37.9% |
| A fall -> COUT fall, B=0 CIN=1 | 417.4 | 616.0 | +47.6% |
| A rise -> COUT rise, B=1 CIN=0 | 200.0 | 265.7 | +32.8% |
| A fall -> COUT fall, B=1 CIN=0 | 419.1 | 590.7 | +41.0% |
| B rise -> COUT rise, A=0 CIN=1 | 198.4 | 264.0 | +33.0% |
| B fall -> COUT fall, A=0 CIN=1 | 437.6 | 621.1 | +41.9% |
| B rise -> COUT rise, A=1 CIN=0 | 209.5 | 275.7 | +31.6% |
| B fall -> COUT fall, A=1 CIN=0 | 397.1 | 560.3 | +41.1% |
| CIN rise -> COUT rise, A=0 B=1 | 194.5 | 257.7 | +32.5% |
| CIN fall -> COUT fall, A=0 B=1 | 410.7 | 581.5 | +41.6% |
| CIN rise -> COUT rise, A=1 B=0 | 198.0 | 265.2 | +33.9% |
| CIN fall -> COUT fall, A=1 B=0 | 383.7 | 551.1 | +43.6% |
| A rise -> SUM rise, B=0 CIN=0 | 190.2 | 234.9 | +23.5% |
| A fall -> SUM fall, B=0 CIN=0 | 553.5 | 968.2 | +74.9% |
| A rise -> SUM fall, B=0 CIN=1 | 496.6 | 799.1 | +60.9% |
| A fall -> SUM rise, B=0 CIN=1 | 627.3 | 988.0 | +57.5% |
| A rise -> SUM fall, B=1 CIN=0 | 473.9 | 761.6 | +60.7% |
| A fall -> SUM rise, B=1 CIN=0 | 637.1 | 974.7 | +53.0% |
| A rise -> SUM rise, B=1 CIN=1 | 231.7 | 330.0 | +42.4% |
| A fall -> SUM fall, B=1 CIN=1 | 399.9 | 574.2 | +43.6% |
| B rise -> SUM rise, A=0 CIN=0 | 181.0 | 222.2 | +22.7% |
| B fall -> SUM fall, A=0 CIN=0 | 534.7 | 940.4 | +75.9% |
| B rise -> SUM fall, A=0 CIN=1 | 525.4 | 824.6 | +56.9% |
| B fall -> SUM rise, A=0 CIN=1 | 647.0 | 992.5 | +53.4% |
| B rise -> SUM fall, A=1 CIN=0 | 483.5 | 772.0 | +59.7% |
| B fall -> SUM rise, A=1 CIN=0 | 627.8 | 969.3 | +54.4% |
| B rise -> SUM rise, A=1 CIN=1 | 225.9 | 324.4 | +43.6% |
| B fall -> SUM fall, A=1 CIN=1 | 364.8 | 539.7 | +47.9% |
| CIN rise -> SUM rise, A=0 B=0 | 180.6 | 214.7 | +18.9% |
| CIN fall -> SUM fall, A=0 B=0 | 530.1 | 918.7 | +73.3% |
| CIN rise -> SUM fall, A=0 B=1 | 520.6 | 818.8 | +57.3% |
| CIN fall -> SUM rise, A=0 B=1 | 626.2 | 965.1 | +54.1% |
| CIN rise -> SUM fall, A=1 B=0 | 494.7 | 790.7 | +59.8% |
| CIN fall -> SUM rise, A=1 B=0 | 609.4 | 960.1 | +57.5% |
| CIN rise -> SUM rise, A=1 B=1 | 225.7 | 319.4 | +41.5% |
| CIN fall -> SUM fall, A=1 B=1 | 331.0 | 492.9 | +48.9% |

Worst delay penalty +75.9% (B fall -> SUM fall, A=0 CIN=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 33.9 | 110.1 | +225.2% |
| A rise, B=0 CIN=0 | 28.3 | 80.4 | +183.7% |
| A fall, B=0 CIN=1 | 71.8 | 188.7 | +162.9% |
| A rise, B=0 CIN=1 | 47.8 | 161.4 | +237.5% |
| A fall, B=1 CIN=0 | 72.6 | 187.0 | +157.6% |
| A rise, B=1 CIN=0 | 47.9 | 161.5 | +237.2% |
| A fall, B=1 CIN=1 | 33.2 | 86.8 | +161.2% |
| A rise, B=1 CIN=1 | 27.0 | 82.1 | +203.9% |
| B fall, A=0 CIN=0 | 33.4 | 111.1 | +232.2% |
| B rise, A=0 CIN=0 | 27.7 | 77.4 | +179.4% |
| B fall, A=0 CIN=1 | 71.8 | 189.8 | +164.3% |
| B rise, A=0 CIN=1 | 49.6 | 161.2 | +224.9% |
| B fall, A=1 CIN=0 | 71.0 | 188.0 | +164.8% |
| B rise, A=1 CIN=0 | 50.3 | 162.2 | +222.4% |
| B fall, A=1 CIN=1 | 28.9 | 83.0 | +187.0% |
| B rise, A=1 CIN=1 | 28.9 | 83.0 | +186.6% |
| CIN fall, A=0 B=0 | 32.4 | 106.9 | +230.0% |
| CIN rise, A=0 B=0 | 29.3 | 81.4 | +177.4% |
| CIN fall, A=0 B=1 | 70.4 | 184.0 | +161.4% |
| CIN rise, A=0 B=1 | 51.3 | 165.7 | +223.0% |
| CIN fall, A=1 B=0 | 70.3 | 185.7 | +164.2% |
| CIN rise, A=1 B=0 | 50.4 | 164.5 | +226.2% |
| CIN fall, A=1 B=1 | 26.5 | 77.6 | +192.5% |
| CIN rise, A=1 B=1 | 30.4 | 86.8 | +185.3% |

Worst energy penalty +237.5% (A rise, B=0 CIN=1).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_2_tt/sweep.csv`, plot `build/qcrit/fah_2_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_2) | 552 | 14.0 | 3 | 39.5 |
| full sweep (fah_2) | 2408 | 47.9 | 3 | 50.3 |
| bisection (plain twin) | 562 | 12.3 | 3 | 45.5 |
| arc penalty (both cells) | 39 | 19.0 | 1 | 2.1 |

Wall time of the whole target 93.3 s (each session loads the models once, ~4 s); machine load average 5.87 at the start (8 shared cores).
