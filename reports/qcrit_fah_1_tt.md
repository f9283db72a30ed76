# Qcrit fah_1, corner tt

Regenerate: `make qcrit CELL=fah_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fah_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| n1 | 36.4 (010) | >120 | 1/16 | 0.0383 | 4.3% | 0.0841 |
| **cob** (CCP) | 36.4 (010) | 63.0 (101) | 8/16 | 0.1913 | 21.4% | 0.3137 |
| n2 | 36.4 (001) | >120 | 1/16 | 0.0383 | 4.3% | 0.0626 |
| p1 | 43.4 (100) | 63.8 (101) | 3/16 | 0.0507 | 5.7% | 0.1018 |
| p2 | 110.6 (010) | 63.8 (110) | 3/16 | 0.0208 | 2.3% | 0.0654 |
| n3 | 30.9 (000) | 111.4 (010) | 4/16 | 0.0498 | 5.6% | 0.0911 |
| **sb** (CCP) | 31.7 (000) | 52.0 (111) | 8/16 | 0.2291 | 25.7% | 0.3879 |
| n4 | 37.2 (011) | >120 | 1/16 | 0.0374 | 4.2% | 0.0625 |
| n5 | 36.4 (101) | >120 | 2/16 | 0.0757 | 8.5% | 0.1995 |
| p3 | 95.0 (101) | 53.6 (111) | 4/16 | 0.0393 | 4.4% | 0.1056 |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% | 0.0000 |
| p5 | 41.9 (110) | 66.9 (010) | 6/16 | 0.1212 | 13.6% | 0.2321 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.0743** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0752 if each node rests 80% of the time in its safer state, 0.1902 if in its weaker one.

Most error-prone nodes (P share): sb 25.7%, cob 21.4%, p5 13.6%, n5 8.5%, p1 5.7%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 36.4 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 55.2 | 37.2 | 36.4 | n.s. | 37.2 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 63.8 | n.s. | 63.0 | 63.0 | 103.6 |
| n2 -Q | n.s. | 36.4 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 109.1 | >120 | >120 | 43.4 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 63.8 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 110.6 | >120 | 112.2 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 63.8 | n.s. |
| n3 -Q | 30.9 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 113.0 | 111.4 | >120 | 112.2 | >120 | >120 | >120 |
| sb -Q | 31.7 | n.s. | n.s. | 37.2 | n.s. | 36.4 | 37.2 | n.s. |
| sb +Q | n.s. | 66.9 | 66.1 | n.s. | 66.1 | n.s. | n.s. | 52.0 |
| n4 -Q | n.s. | n.s. | n.s. | 37.2 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 37.2 | n.s. | 36.4 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p3 -Q | >120 | >120 | >120 | 97.3 | >120 | 95.0 | 96.6 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 53.6 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 52.8 | >120 | >120 | 80.9 | >120 | 52.0 | 41.9 | >120 |
| p5 +Q | n.s. | n.s. | 66.9 | n.s. | 68.4 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_1

Total P(fail | strike): plain 0.1422, hardened 0.0743, ratio **0.523** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 31.7 | >=+11.3 fC (+57%) |
| sb | +Q | 001 | 43.4 | 66.9 | +23.4 fC (+54%) |
| sb | +Q | 010 | 42.7 | 66.1 | +23.4 fC (+55%) |
| sb | -Q | 011 | <20 | 37.2 | >=+16.8 fC (+84%) |
| sb | +Q | 100 | 42.7 | 66.1 | +23.4 fC (+55%) |
| sb | -Q | 101 | <20 | 36.4 | >=+16.0 fC (+80%) |
| sb | -Q | 110 | <20 | 37.2 | >=+16.8 fC (+84%) |
| sb | +Q | 111 | 32.5 | 52.0 | +19.5 fC (+61%) |
| cob | -Q | 000 | 35.6 | 55.2 | +19.5 fC (+55%) |
| cob | -Q | 001 | 21.6 | 37.2 | +15.6 fC (+74%) |
| cob | -Q | 010 | 21.6 | 36.4 | +14.8 fC (+70%) |
| cob | +Q | 011 | 45.8 | 63.8 | +18.0 fC (+40%) |
| cob | -Q | 100 | 22.3 | 37.2 | +14.8 fC (+68%) |
| cob | +Q | 101 | 45.0 | 63.0 | +18.0 fC (+40%) |
| cob | +Q | 110 | 45.0 | 63.0 | +18.0 fC (+40%) |
| cob | +Q | 111 | 85.6 | 103.6 | +18.0 fC (+21%) |

16 of 16 higher in the hardened cell; smallest margin +21% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 188.9 | 270.0 | +42.9% |
| A fall -> COUT fall, B=0 CIN=1 | 380.5 | 676.1 | +77.7% |
| A rise -> COUT rise, B=1 CIN=0 | 189.5 | 266.4 | +40.6% |
| A fall -> COUT fall, B=1 CIN=0 | 377.5 | 657.7 | +74.2% |
| B rise -> COUT rise, A=0 CIN=1 | 182.2 | 257.1 | +41.1% |
| B fall -> COUT fall, A=0 CIN=1 | 377.4 | 669.7 | +77.5% |
| B rise -> COUT rise, A=1 CIN=0 | 190.4 | 269.4 | +41.5% |
| B fall -> COUT fall, A=1 CIN=0 | 337.0 | 618.5 | +83.5% |
| CIN rise -> COUT rise, A=0 B=1 | 179.5 | 257.4 | +43.4% |
| CIN fall -> COUT fall, A=0 B=1 | 352.1 | 644.8 | +83.1% |
| CIN rise -> COUT rise, A=1 B=0 | 181.5 | 264.7 | +45.8% |
| CIN fall -> COUT fall, A=1 B=0 | 327.8 | 619.0 | +88.8% |
| A rise -> SUM rise, B=0 CIN=0 | 168.1 | 247.4 | +47.2% |
| A fall -> SUM fall, B=0 CIN=0 | 454.2 | 1075.5 | +136.8% |
| A rise -> SUM fall, B=0 CIN=1 | 392.5 | 788.8 | +101.0% |
| A fall -> SUM rise, B=0 CIN=1 | 500.5 | 1040.8 | +108.0% |
| A rise -> SUM fall, B=1 CIN=0 | 371.9 | 763.6 | +105.3% |
| A fall -> SUM rise, B=1 CIN=0 | 503.3 | 1033.8 | +105.4% |
| A rise -> SUM rise, B=1 CIN=1 | 203.0 | 353.9 | +74.4% |
| A fall -> SUM fall, B=1 CIN=1 | 336.4 | 612.6 | +82.1% |
| B rise -> SUM rise, A=0 CIN=0 | 164.0 | 238.6 | +45.5% |
| B fall -> SUM fall, A=0 CIN=0 | 440.0 | 1052.4 | +139.2% |
| B rise -> SUM fall, A=0 CIN=1 | 409.6 | 802.8 | +96.0% |
| B fall -> SUM rise, A=0 CIN=1 | 496.7 | 1034.0 | +108.2% |
| B rise -> SUM fall, A=1 CIN=0 | 372.4 | 766.5 | +105.8% |
| B fall -> SUM rise, A=1 CIN=0 | 472.2 | 1017.2 | +115.4% |
| B rise -> SUM rise, A=1 CIN=1 | 197.7 | 351.0 | +77.5% |
| B fall -> SUM fall, A=1 CIN=1 | 303.9 | 585.9 | +92.8% |
| CIN rise -> SUM rise, A=0 B=0 | 161.0 | 232.6 | +44.4% |
| CIN fall -> SUM fall, A=0 B=0 | 424.3 | 1042.7 | +145.8% |
| CIN rise -> SUM fall, A=0 B=1 | 406.5 | 802.9 | +97.5% |
| CIN fall -> SUM rise, A=0 B=1 | 475.6 | 1020.6 | +114.6% |
| CIN rise -> SUM fall, A=1 B=0 | 382.4 | 781.7 | +104.4% |
| CIN fall -> SUM rise, A=1 B=0 | 457.1 | 1018.0 | +122.7% |
| CIN rise -> SUM rise, A=1 B=1 | 195.2 | 351.2 | +79.9% |
| CIN fall -> SUM fall, A=1 B=1 | 268.4 | 553.7 | +106.3% |

Worst delay penalty +145.8% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 26.2 | 111.3 | +324.5% |
| A rise, B=0 CIN=0 | 19.7 | 81.9 | +316.6% |
| A fall, B=0 CIN=1 | 56.7 | 192.7 | +239.6% |
| A rise, B=0 CIN=1 | 34.2 | 157.6 | +361.5% |
| A fall, B=1 CIN=0 | 57.2 | 191.4 | +234.8% |
| A rise, B=1 CIN=0 | 34.1 | 158.4 | +365.0% |
| A fall, B=1 CIN=1 | 25.5 | 89.7 | +251.1% |
| A rise, B=1 CIN=1 | 20.1 | 85.7 | +326.9% |
| B fall, A=0 CIN=0 | 24.1 | 110.0 | +356.6% |
| B rise, A=0 CIN=0 | 20.9 | 81.3 | +289.1% |
| B fall, A=0 CIN=1 | 55.4 | 192.1 | +247.0% |
| B rise, A=0 CIN=1 | 35.8 | 158.3 | +341.7% |
| B fall, A=1 CIN=0 | 54.2 | 191.2 | +252.9% |
| B rise, A=1 CIN=0 | 36.7 | 160.1 | +336.8% |
| B fall, A=1 CIN=1 | 21.5 | 85.7 | +299.3% |
| B rise, A=1 CIN=1 | 21.9 | 87.3 | +297.6% |
| CIN fall, A=0 B=0 | 22.7 | 108.2 | +376.6% |
| CIN rise, A=0 B=0 | 22.2 | 83.0 | +274.8% |
| CIN fall, A=0 B=1 | 53.6 | 188.9 | +252.5% |
| CIN rise, A=0 B=1 | 37.5 | 161.8 | +330.9% |
| CIN fall, A=1 B=0 | 53.3 | 191.2 | +258.6% |
| CIN rise, A=1 B=0 | 36.8 | 160.7 | +337.2% |
| CIN fall, A=1 B=1 | 18.9 | 82.4 | +336.3% |
| CIN rise, A=1 B=1 | 23.3 | 90.0 | +285.6% |

Worst energy penalty +376.6% (CIN fall, A=0 B=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_1_tt/sweep.csv`, plot `build/qcrit/fah_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_1) | 552 | 25.0 | 2 | 22.1 |
| full sweep (fah_1) | 2408 | 79.7 | 2 | 30.2 |
| bisection (plain twin) | 520 | 21.4 | 2 | 24.3 |
| arc penalty (both cells) | 36 | 21.3 | 1 | 1.7 |

Wall time of the whole target 147.6 s (each session loads the models once, ~4 s); machine load average 4.72 at the start (8 shared cores).
