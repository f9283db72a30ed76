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
| **cob** (CCP) | 36.4 (010) | 57.5 (101) | 8/16 | 0.2011 | 21.9% | 0.3134 |
| n2 | 36.4 (001) | >120 | 1/16 | 0.0383 | 4.2% | 0.0628 |
| p1 | 45.0 (100) | 58.3 (101) | 3/16 | 0.0515 | 5.6% | 0.1018 |
| p2 | 114.5 (010) | 58.3 (110) | 3/16 | 0.0221 | 2.4% | 0.0640 |
| n3 | 31.7 (000) | 98.1 (010) | 4/16 | 0.0582 | 6.3% | 0.0911 |
| **sb** (CCP) | 32.5 (000) | 47.3 (111) | 8/16 | 0.2380 | 25.9% | 0.3879 |
| n4 | 36.4 (011) | >120 | 1/16 | 0.0383 | 4.2% | 0.0625 |
| n5 | 35.6 (101) | 95.0 (111) | 3/16 | 0.0831 | 9.0% | 0.1982 |
| p3 | 112.2 (101) | 48.1 (111) | 4/16 | 0.0312 | 3.4% | 0.1051 |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% | 0.0000 |
| p5 | 42.7 (110) | 63.0 (010) | 6/16 | 0.1204 | 13.1% | 0.2309 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.0767** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0790 if each node rests 80% of the time in its safer state, 0.1975 if in its weaker one.

Most error-prone nodes (P share): sb 25.9%, cob 21.9%, p5 13.1%, n5 9.0%, n3 6.3%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 36.4 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 55.2 | 37.2 | 36.4 | n.s. | 37.2 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 59.1 | n.s. | 57.5 | 57.5 | 98.9 |
| n2 -Q | n.s. | 36.4 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 113.0 | >120 | >120 | 45.0 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 58.3 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 114.5 | >120 | 116.1 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 58.3 | n.s. |
| n3 -Q | 31.7 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 99.7 | 98.1 | >120 | 98.1 | >120 | >120 | >120 |
| sb -Q | 32.5 | n.s. | n.s. | 36.4 | n.s. | 36.4 | 37.2 | n.s. |
| sb +Q | n.s. | 63.8 | 62.2 | n.s. | 62.2 | n.s. | n.s. | 47.3 |
| n4 -Q | n.s. | n.s. | n.s. | 36.4 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 36.4 | n.s. | 35.6 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 95.0 |
| p3 -Q | >120 | >120 | >120 | 114.5 | >120 | 112.2 | 113.8 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 48.1 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 55.2 | >120 | >120 | 83.3 | >120 | 54.4 | 42.7 | >120 |
| p5 +Q | n.s. | n.s. | 63.0 | n.s. | 64.5 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_1

Total P(fail | strike): plain 0.1417, hardened 0.0767, ratio **0.541** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 32.5 | >=+12.1 fC (+61%) |
| sb | +Q | 001 | 43.4 | 63.8 | +20.3 fC (+47%) |
| sb | +Q | 010 | 42.7 | 62.2 | +19.5 fC (+46%) |
| sb | -Q | 011 | <20 | 36.4 | >=+16.0 fC (+80%) |
| sb | +Q | 100 | 42.7 | 62.2 | +19.5 fC (+46%) |
| sb | -Q | 101 | <20 | 36.4 | >=+16.0 fC (+80%) |
| sb | -Q | 110 | <20 | 37.2 | >=+16.8 fC (+84%) |
| sb | +Q | 111 | 32.5 | 47.3 | +14.8 fC (+46%) |
| cob | -Q | 000 | 35.6 | 55.2 | +19.5 fC (+55%) |
| cob | -Q | 001 | 21.6 | 37.2 | +15.6 fC (+74%) |
| cob | -Q | 010 | 21.6 | 36.4 | +14.8 fC (+70%) |
| cob | +Q | 011 | 45.8 | 59.1 | +13.3 fC (+29%) |
| cob | -Q | 100 | 22.3 | 37.2 | +14.8 fC (+68%) |
| cob | +Q | 101 | 45.0 | 57.5 | +12.5 fC (+28%) |
| cob | +Q | 110 | 45.0 | 57.5 | +12.5 fC (+28%) |
| cob | +Q | 111 | 86.4 | 98.9 | +12.5 fC (+15%) |

16 of 16 higher in the hardened cell; smallest margin +15% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 189.6 | 265.6 | +40.1% |
| A fall -> COUT fall, B=0 CIN=1 | 382.4 | 576.6 | +50.8% |
| A rise -> COUT rise, B=1 CIN=0 | 190.1 | 263.2 | +38.4% |
| A fall -> COUT fall, B=1 CIN=0 | 379.0 | 561.2 | +48.1% |
| B rise -> COUT rise, A=0 CIN=1 | 182.2 | 253.0 | +38.9% |
| B fall -> COUT fall, A=0 CIN=1 | 377.7 | 569.9 | +50.9% |
| B rise -> COUT rise, A=1 CIN=0 | 190.3 | 262.5 | +37.9% |
| B fall -> COUT fall, A=1 CIN=0 | 337.0 | 511.7 | +51.8% |
| CIN rise -> COUT rise, A=0 B=1 | 179.6 | 250.9 | +39.7% |
| CIN fall -> COUT fall, A=0 B=1 | 352.1 | 539.5 | +53.2% |
| CIN rise -> COUT rise, A=1 B=0 | 181.5 | 257.1 | +41.6% |
| CIN fall -> COUT fall, A=1 B=0 | 327.9 | 511.2 | +55.9% |
| A rise -> SUM rise, B=0 CIN=0 | 170.0 | 247.7 | +45.7% |
| A fall -> SUM fall, B=0 CIN=0 | 461.1 | 946.5 | +105.3% |
| A rise -> SUM fall, B=0 CIN=1 | 396.6 | 763.3 | +92.4% |
| A fall -> SUM rise, B=0 CIN=1 | 504.8 | 936.4 | +85.5% |
| A rise -> SUM fall, B=1 CIN=0 | 375.6 | 733.3 | +95.2% |
| A fall -> SUM rise, B=1 CIN=0 | 506.8 | 931.5 | +83.8% |
| A rise -> SUM rise, B=1 CIN=1 | 206.1 | 344.4 | +67.1% |
| A fall -> SUM fall, B=1 CIN=1 | 342.3 | 572.8 | +67.3% |
| B rise -> SUM rise, A=0 CIN=0 | 165.5 | 242.6 | +46.5% |
| B fall -> SUM fall, A=0 CIN=0 | 444.4 | 933.2 | +110.0% |
| B rise -> SUM fall, A=0 CIN=1 | 413.4 | 780.6 | +88.8% |
| B fall -> SUM rise, A=0 CIN=1 | 499.4 | 928.9 | +86.0% |
| B rise -> SUM fall, A=1 CIN=0 | 375.3 | 732.2 | +95.1% |
| B fall -> SUM rise, A=1 CIN=0 | 474.3 | 904.7 | +90.8% |
| B rise -> SUM rise, A=1 CIN=1 | 199.9 | 341.9 | +71.1% |
| B fall -> SUM fall, A=1 CIN=1 | 307.8 | 545.4 | +77.2% |
| CIN rise -> SUM rise, A=0 B=0 | 162.7 | 234.4 | +44.1% |
| CIN fall -> SUM fall, A=0 B=0 | 428.9 | 912.1 | +112.7% |
| CIN rise -> SUM fall, A=0 B=1 | 410.4 | 778.7 | +89.7% |
| CIN fall -> SUM rise, A=0 B=1 | 477.8 | 908.9 | +90.2% |
| CIN rise -> SUM fall, A=1 B=0 | 386.0 | 752.9 | +95.0% |
| CIN fall -> SUM rise, A=1 B=0 | 459.2 | 903.9 | +96.8% |
| CIN rise -> SUM rise, A=1 B=1 | 196.9 | 339.4 | +72.4% |
| CIN fall -> SUM fall, A=1 B=1 | 271.4 | 503.9 | +85.6% |

Worst delay penalty +112.7% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 26.5 | 97.3 | +267.9% |
| A rise, B=0 CIN=0 | 19.8 | 75.9 | +283.7% |
| A fall, B=0 CIN=1 | 57.2 | 169.7 | +196.7% |
| A rise, B=0 CIN=1 | 34.4 | 143.9 | +317.9% |
| A fall, B=1 CIN=0 | 57.6 | 169.2 | +193.7% |
| A rise, B=1 CIN=0 | 34.3 | 144.0 | +319.5% |
| A fall, B=1 CIN=1 | 25.9 | 80.4 | +210.3% |
| A rise, B=1 CIN=1 | 20.2 | 78.2 | +288.1% |
| B fall, A=0 CIN=0 | 24.1 | 95.5 | +296.3% |
| B rise, A=0 CIN=0 | 21.2 | 76.4 | +261.1% |
| B fall, A=0 CIN=1 | 55.7 | 169.2 | +203.8% |
| B rise, A=0 CIN=1 | 36.1 | 145.1 | +301.5% |
| B fall, A=1 CIN=0 | 54.4 | 167.7 | +208.2% |
| B rise, A=1 CIN=0 | 36.9 | 146.1 | +296.4% |
| B fall, A=1 CIN=1 | 21.8 | 76.3 | +249.9% |
| B rise, A=1 CIN=1 | 21.9 | 80.0 | +264.5% |
| CIN fall, A=0 B=0 | 22.9 | 94.1 | +311.6% |
| CIN rise, A=0 B=0 | 22.3 | 77.4 | +247.0% |
| CIN fall, A=0 B=1 | 53.9 | 166.4 | +208.8% |
| CIN rise, A=0 B=1 | 37.7 | 147.6 | +291.2% |
| CIN fall, A=1 B=0 | 53.6 | 168.0 | +213.4% |
| CIN rise, A=1 B=0 | 36.9 | 146.5 | +297.0% |
| CIN fall, A=1 B=1 | 19.2 | 73.0 | +279.9% |
| CIN rise, A=1 B=1 | 23.3 | 82.0 | +252.2% |

Worst energy penalty +319.5% (A rise, B=1 CIN=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_1_tt/sweep.csv`, plot `build/qcrit/fah_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_1) | 560 | 42.9 | 2 | 13.0 |
| full sweep (fah_1) | 2408 | 117.5 | 2 | 20.5 |
| bisection (plain twin) | 520 | 18.5 | 2 | 28.2 |
| arc penalty (both cells) | 36 | 19.9 | 1 | 1.8 |

Wall time of the whole target 198.9 s (each session loads the models once, ~4 s); machine load average 6.01 at the start (8 shared cores).
