# Qcrit fah_2, corner tt

Regenerate: `make qcrit CELL=fah_2 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fah_2.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| n1 | 38.8 (010) | >120 | 1/16 | 0.0357 | 3.9% | 0.0724 |
| **cob** (CCP) | 39.5 (010) | 59.1 (101) | 8/16 | 0.1869 | 20.6% | 0.2924 |
| n2 | 39.5 (001) | >120 | 1/16 | 0.0349 | 3.9% | 0.0581 |
| p1 | 48.1 (100) | 59.8 (101) | 3/16 | 0.0468 | 5.2% | 0.0922 |
| p2 | >120 | 60.6 (110) | 1/16 | 0.0189 | 2.1% | 0.0547 |
| n3 | 31.7 (000) | 95.0 (010) | 4/16 | 0.0606 | 6.7% | 0.0877 |
| **sb** (CCP) | 31.7 (000) | 46.6 (111) | 8/16 | 0.2440 | 26.9% | 0.3632 |
| n4 | 36.4 (011) | >120 | 1/16 | 0.0383 | 4.2% | 0.0582 |
| n5 | 35.6 (101) | 84.1 (111) | 3/16 | 0.0864 | 9.5% | 0.1810 |
| p3 | 112.2 (101) | 48.1 (111) | 4/16 | 0.0313 | 3.5% | 0.0912 |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% | 0.0000 |
| p5 | 42.7 (110) | 61.4 (010) | 6/16 | 0.1218 | 13.4% | 0.2075 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.0755** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0778 if each node rests 80% of the time in its safer state, 0.1925 if in its weaker one.

Most error-prone nodes (P share): sb 26.9%, cob 20.6%, p5 13.4%, n5 9.5%, n3 6.7%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 38.8 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 57.5 | 40.3 | 39.5 | n.s. | 40.3 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 60.6 | n.s. | 59.1 | 59.1 | 99.7 |
| n2 -Q | n.s. | 39.5 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 118.4 | >120 | >120 | 48.1 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 59.8 | n.s. | n.s. |
| p2 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 60.6 | n.s. |
| n3 -Q | 31.7 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 96.6 | 95.0 | >120 | 95.0 | >120 | >120 | >120 |
| sb -Q | 31.7 | n.s. | n.s. | 36.4 | n.s. | 35.6 | 36.4 | n.s. |
| sb +Q | n.s. | 62.2 | 60.6 | n.s. | 60.6 | n.s. | n.s. | 46.6 |
| n4 -Q | n.s. | n.s. | n.s. | 36.4 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 36.4 | n.s. | 35.6 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 84.1 |
| p3 -Q | >120 | >120 | >120 | 114.5 | >120 | 112.2 | 113.0 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 48.1 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 55.2 | >120 | >120 | 82.5 | >120 | 55.2 | 42.7 | >120 |
| p5 +Q | n.s. | n.s. | 61.4 | n.s. | 63.0 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_2

Total P(fail | strike): plain 0.1299, hardened 0.0755, ratio **0.581** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 31.7 | >=+11.3 fC (+57%) |
| sb | +Q | 001 | 47.3 | 62.2 | +14.8 fC (+32%) |
| sb | +Q | 010 | 45.8 | 60.6 | +14.8 fC (+33%) |
| sb | -Q | 011 | 22.3 | 36.4 | +14.1 fC (+64%) |
| sb | +Q | 100 | 45.8 | 60.6 | +14.8 fC (+33%) |
| sb | -Q | 101 | 22.3 | 35.6 | +13.3 fC (+60%) |
| sb | -Q | 110 | 22.3 | 36.4 | +14.1 fC (+64%) |
| sb | +Q | 111 | 34.8 | 46.6 | +11.7 fC (+34%) |
| cob | -Q | 000 | 38.0 | 57.5 | +19.5 fC (+52%) |
| cob | -Q | 001 | 23.9 | 40.3 | +16.4 fC (+70%) |
| cob | -Q | 010 | 23.9 | 39.5 | +15.6 fC (+66%) |
| cob | +Q | 011 | 48.1 | 60.6 | +12.5 fC (+26%) |
| cob | -Q | 100 | 24.7 | 40.3 | +15.6 fC (+64%) |
| cob | +Q | 101 | 47.3 | 59.1 | +11.7 fC (+25%) |
| cob | +Q | 110 | 47.3 | 59.1 | +11.7 fC (+25%) |
| cob | +Q | 111 | 88.0 | 99.7 | +11.7 fC (+13%) |

16 of 16 higher in the hardened cell; smallest margin +13% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 199.0 | 281.6 | +41.5% |
| A fall -> COUT fall, B=0 CIN=1 | 437.7 | 627.9 | +43.4% |
| A rise -> COUT rise, B=1 CIN=0 | 200.2 | 274.8 | +37.3% |
| A fall -> COUT fall, B=1 CIN=0 | 435.6 | 601.7 | +38.1% |
| B rise -> COUT rise, A=0 CIN=1 | 190.7 | 265.8 | +39.4% |
| B fall -> COUT fall, A=0 CIN=1 | 435.4 | 615.8 | +41.5% |
| B rise -> COUT rise, A=1 CIN=0 | 202.0 | 277.6 | +37.4% |
| B fall -> COUT fall, A=1 CIN=0 | 394.6 | 556.0 | +40.9% |
| CIN rise -> COUT rise, A=0 B=1 | 190.6 | 260.3 | +36.5% |
| CIN fall -> COUT fall, A=0 B=1 | 417.9 | 578.4 | +38.4% |
| CIN rise -> COUT rise, A=1 B=0 | 194.6 | 268.1 | +37.8% |
| CIN fall -> COUT fall, A=1 B=0 | 391.0 | 549.3 | +40.5% |
| A rise -> SUM rise, B=0 CIN=0 | 185.3 | 226.3 | +22.1% |
| A fall -> SUM fall, B=0 CIN=0 | 569.0 | 930.8 | +63.6% |
| A rise -> SUM fall, B=0 CIN=1 | 507.0 | 805.3 | +58.8% |
| A fall -> SUM rise, B=0 CIN=1 | 640.2 | 1025.6 | +60.2% |
| A rise -> SUM fall, B=1 CIN=0 | 483.5 | 768.3 | +58.9% |
| A fall -> SUM rise, B=1 CIN=0 | 647.1 | 1010.4 | +56.1% |
| A rise -> SUM rise, B=1 CIN=1 | 224.8 | 323.0 | +43.7% |
| A fall -> SUM fall, B=1 CIN=1 | 400.1 | 553.8 | +38.4% |
| B rise -> SUM rise, A=0 CIN=0 | 180.6 | 221.0 | +22.3% |
| B fall -> SUM fall, A=0 CIN=0 | 551.0 | 921.1 | +67.2% |
| B rise -> SUM fall, A=0 CIN=1 | 525.7 | 822.2 | +56.4% |
| B fall -> SUM rise, A=0 CIN=1 | 637.3 | 1012.4 | +58.9% |
| B rise -> SUM fall, A=1 CIN=0 | 485.0 | 770.5 | +58.9% |
| B fall -> SUM rise, A=1 CIN=0 | 617.7 | 988.4 | +60.0% |
| B rise -> SUM rise, A=1 CIN=1 | 223.9 | 325.2 | +45.2% |
| B fall -> SUM fall, A=1 CIN=1 | 376.1 | 533.5 | +41.9% |
| CIN rise -> SUM rise, A=0 B=0 | 175.3 | 214.1 | +22.1% |
| CIN fall -> SUM fall, A=0 B=0 | 536.7 | 907.0 | +69.0% |
| CIN rise -> SUM fall, A=0 B=1 | 526.1 | 816.4 | +55.2% |
| CIN fall -> SUM rise, A=0 B=1 | 626.7 | 986.2 | +57.4% |
| CIN rise -> SUM fall, A=1 B=0 | 500.4 | 789.5 | +57.8% |
| CIN fall -> SUM rise, A=1 B=0 | 609.9 | 982.3 | +61.1% |
| CIN rise -> SUM rise, A=1 B=1 | 221.7 | 319.8 | +44.3% |
| CIN fall -> SUM fall, A=1 B=1 | 337.7 | 486.4 | +44.1% |

Worst delay penalty +69.0% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 34.9 | 117.6 | +236.9% |
| A rise, B=0 CIN=0 | 28.5 | 81.4 | +185.4% |
| A fall, B=0 CIN=1 | 72.3 | 198.4 | +174.3% |
| A rise, B=0 CIN=1 | 50.3 | 165.8 | +229.8% |
| A fall, B=1 CIN=0 | 73.0 | 196.2 | +168.9% |
| A rise, B=1 CIN=0 | 50.4 | 166.3 | +230.3% |
| A fall, B=1 CIN=1 | 32.8 | 89.2 | +172.1% |
| A rise, B=1 CIN=1 | 28.0 | 84.9 | +203.5% |
| B fall, A=0 CIN=0 | 34.4 | 118.1 | +243.1% |
| B rise, A=0 CIN=0 | 28.0 | 79.7 | +184.7% |
| B fall, A=0 CIN=1 | 73.0 | 199.9 | +174.0% |
| B rise, A=0 CIN=1 | 50.5 | 165.7 | +228.2% |
| B fall, A=1 CIN=0 | 72.1 | 197.8 | +174.5% |
| B rise, A=1 CIN=0 | 51.4 | 166.9 | +225.0% |
| B fall, A=1 CIN=1 | 30.4 | 87.2 | +186.6% |
| B rise, A=1 CIN=1 | 28.6 | 84.7 | +196.6% |
| CIN fall, A=0 B=0 | 33.7 | 113.9 | +237.7% |
| CIN rise, A=0 B=0 | 28.9 | 83.3 | +188.2% |
| CIN fall, A=0 B=1 | 71.5 | 193.2 | +170.4% |
| CIN rise, A=0 B=1 | 52.4 | 170.7 | +225.9% |
| CIN fall, A=1 B=0 | 71.4 | 195.1 | +173.1% |
| CIN rise, A=1 B=0 | 51.5 | 169.3 | +228.9% |
| CIN fall, A=1 B=1 | 27.4 | 81.0 | +195.4% |
| CIN rise, A=1 B=1 | 30.5 | 89.2 | +192.7% |

Worst energy penalty +243.1% (B fall, A=0 CIN=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_2_tt/sweep.csv`, plot `build/qcrit/fah_2_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_2) | 544 | 25.6 | 2 | 21.2 |
| full sweep (fah_2) | 2408 | 91.4 | 2 | 26.4 |
| bisection (plain twin) | 562 | 22.4 | 2 | 25.1 |
| arc penalty (both cells) | 39 | 46.3 | 1 | 0.8 |

Wall time of the whole target 185.9 s (each session loads the models once, ~4 s); machine load average 1.99 at the start (8 shared cores).
