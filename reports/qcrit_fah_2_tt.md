# Qcrit fah_2, corner tt

Regenerate: `make qcrit CELL=fah_2 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fah_2.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it; ngspice Gear integration, maximum step 5.0 ps
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| n1 | 38.0 (010) | >120 | 1/16 | 0.0366 | 4.1% | 0.0728 |
| **cob** (CCP) | 38.0 (010) | 59.1 (101) | 8/16 | 0.1922 | 21.5% | 0.2924 |
| n2 | 38.0 (001) | >120 | 1/16 | 0.0366 | 4.1% | 0.0592 |
| p1 | 46.6 (100) | 59.8 (101) | 3/16 | 0.0487 | 5.5% | 0.0915 |
| p2 | 117.7 (010) | 59.8 (110) | 3/16 | 0.0200 | 2.2% | 0.0540 |
| n3 | 32.5 (000) | 99.7 (010) | 4/16 | 0.0560 | 6.3% | 0.0895 |
| **sb** (CCP) | 33.3 (000) | 48.1 (111) | 8/16 | 0.2347 | 26.3% | 0.3625 |
| n4 | 37.2 (011) | >120 | 1/16 | 0.0374 | 4.2% | 0.0582 |
| n5 | 36.4 (101) | 94.2 (111) | 3/16 | 0.0816 | 9.1% | 0.1791 |
| p3 | 113.0 (101) | 48.9 (111) | 4/16 | 0.0301 | 3.4% | 0.0888 |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% | 0.0000 |
| p5 | 43.4 (110) | 63.0 (010) | 6/16 | 0.1186 | 13.3% | 0.2067 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.0744** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0766 if each node rests 80% of the time in its safer state, 0.1915 if in its weaker one.

Most error-prone nodes (P share): sb 26.3%, cob 21.5%, p5 13.3%, n5 9.1%, n3 6.3%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 38.0 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 56.7 | 38.8 | 38.0 | n.s. | 38.8 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 60.6 | n.s. | 59.1 | 59.1 | 99.7 |
| n2 -Q | n.s. | 38.0 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 115.3 | >120 | >120 | 46.6 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 59.8 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 117.7 | >120 | 119.2 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 59.8 | n.s. |
| n3 -Q | 32.5 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 101.2 | 99.7 | >120 | 99.7 | >120 | >120 | >120 |
| sb -Q | 33.3 | n.s. | n.s. | 37.2 | n.s. | 36.4 | 38.0 | n.s. |
| sb +Q | n.s. | 63.8 | 62.2 | n.s. | 62.2 | n.s. | n.s. | 48.1 |
| n4 -Q | n.s. | n.s. | n.s. | 37.2 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 37.2 | n.s. | 36.4 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 94.2 |
| p3 -Q | >120 | >120 | >120 | 115.3 | >120 | 113.0 | 114.5 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 48.9 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 55.9 | >120 | >120 | 83.3 | >120 | 55.2 | 43.4 | >120 |
| p5 +Q | n.s. | n.s. | 63.0 | n.s. | 64.5 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_2

Total P(fail | strike): plain 0.1296, hardened 0.0744, ratio **0.574** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 33.3 | >=+12.9 fC (+64%) |
| sb | +Q | 001 | 46.6 | 63.8 | +17.2 fC (+37%) |
| sb | +Q | 010 | 45.8 | 62.2 | +16.4 fC (+36%) |
| sb | -Q | 011 | 22.3 | 37.2 | +14.8 fC (+68%) |
| sb | +Q | 100 | 45.8 | 62.2 | +16.4 fC (+36%) |
| sb | -Q | 101 | 22.3 | 36.4 | +14.1 fC (+64%) |
| sb | -Q | 110 | 23.1 | 38.0 | +14.8 fC (+65%) |
| sb | +Q | 111 | 34.8 | 48.1 | +13.3 fC (+39%) |
| cob | -Q | 000 | 38.0 | 56.7 | +18.8 fC (+50%) |
| cob | -Q | 001 | 23.9 | 38.8 | +14.8 fC (+63%) |
| cob | -Q | 010 | 24.7 | 38.0 | +13.3 fC (+55%) |
| cob | +Q | 011 | 48.1 | 60.6 | +12.5 fC (+26%) |
| cob | -Q | 100 | 24.7 | 38.8 | +14.1 fC (+58%) |
| cob | +Q | 101 | 46.6 | 59.1 | +12.5 fC (+27%) |
| cob | +Q | 110 | 46.6 | 59.1 | +12.5 fC (+27%) |
| cob | +Q | 111 | 88.0 | 99.7 | +11.7 fC (+13%) |

16 of 16 higher in the hardened cell; smallest margin +13% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 197.7 | 272.6 | +37.9% |
| A fall -> COUT fall, B=0 CIN=1 | 417.4 | 616.0 | +47.6% |
| A rise -> COUT rise, B=1 CIN=0 | 200.0 | 269.3 | +34.6% |
| A fall -> COUT fall, B=1 CIN=0 | 419.1 | 598.6 | +42.8% |
| B rise -> COUT rise, A=0 CIN=1 | 198.4 | 256.2 | +29.1% |
| B fall -> COUT fall, A=0 CIN=1 | 437.6 | 602.2 | +37.6% |
| B rise -> COUT rise, A=1 CIN=0 | 209.5 | 265.2 | +26.6% |
| B fall -> COUT fall, A=1 CIN=0 | 397.1 | 539.1 | +35.8% |
| CIN rise -> COUT rise, A=0 B=1 | 194.5 | 252.3 | +29.7% |
| CIN fall -> COUT fall, A=0 B=1 | 410.7 | 569.9 | +38.8% |
| CIN rise -> COUT rise, A=1 B=0 | 198.0 | 259.7 | +31.1% |
| CIN fall -> COUT fall, A=1 B=0 | 383.7 | 541.0 | +41.0% |
| A rise -> SUM rise, B=0 CIN=0 | 190.2 | 248.4 | +30.6% |
| A fall -> SUM fall, B=0 CIN=0 | 553.5 | 1030.1 | +86.1% |
| A rise -> SUM fall, B=0 CIN=1 | 496.6 | 820.6 | +65.2% |
| A fall -> SUM rise, B=0 CIN=1 | 627.3 | 1005.5 | +60.3% |
| A rise -> SUM fall, B=1 CIN=0 | 473.9 | 789.0 | +66.5% |
| A fall -> SUM rise, B=1 CIN=0 | 637.1 | 999.8 | +56.9% |
| A rise -> SUM rise, B=1 CIN=1 | 231.7 | 358.6 | +54.7% |
| A fall -> SUM fall, B=1 CIN=1 | 399.9 | 613.5 | +53.4% |
| B rise -> SUM rise, A=0 CIN=0 | 181.0 | 236.5 | +30.7% |
| B fall -> SUM fall, A=0 CIN=0 | 534.7 | 989.9 | +85.1% |
| B rise -> SUM fall, A=0 CIN=1 | 525.4 | 836.0 | +59.1% |
| B fall -> SUM rise, A=0 CIN=1 | 647.0 | 990.8 | +53.1% |
| B rise -> SUM fall, A=1 CIN=0 | 483.5 | 785.3 | +62.4% |
| B fall -> SUM rise, A=1 CIN=0 | 627.8 | 964.3 | +53.6% |
| B rise -> SUM rise, A=1 CIN=1 | 225.9 | 339.7 | +50.4% |
| B fall -> SUM fall, A=1 CIN=1 | 364.8 | 562.6 | +54.2% |
| CIN rise -> SUM rise, A=0 B=0 | 180.6 | 225.3 | +24.7% |
| CIN fall -> SUM fall, A=0 B=0 | 530.1 | 959.9 | +81.1% |
| CIN rise -> SUM fall, A=0 B=1 | 520.6 | 833.4 | +60.1% |
| CIN fall -> SUM rise, A=0 B=1 | 626.2 | 970.6 | +55.0% |
| CIN rise -> SUM fall, A=1 B=0 | 494.7 | 806.8 | +63.1% |
| CIN fall -> SUM rise, A=1 B=0 | 609.4 | 966.4 | +58.6% |
| CIN rise -> SUM rise, A=1 B=1 | 225.7 | 335.4 | +48.6% |
| CIN fall -> SUM fall, A=1 B=1 | 331.0 | 517.1 | +56.2% |

Worst delay penalty +86.1% (A fall -> SUM fall, B=0 CIN=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 33.9 | 124.7 | +268.3% |
| A rise, B=0 CIN=0 | 28.3 | 75.6 | +166.9% |
| A fall, B=0 CIN=1 | 71.8 | 193.6 | +169.7% |
| A rise, B=0 CIN=1 | 47.8 | 163.3 | +241.6% |
| A fall, B=1 CIN=0 | 72.6 | 192.5 | +165.1% |
| A rise, B=1 CIN=0 | 47.9 | 163.7 | +241.7% |
| A fall, B=1 CIN=1 | 33.2 | 98.3 | +195.6% |
| A rise, B=1 CIN=1 | 27.0 | 79.6 | +194.7% |
| B fall, A=0 CIN=0 | 33.4 | 117.2 | +250.3% |
| B rise, A=0 CIN=0 | 27.7 | 80.0 | +188.8% |
| B fall, A=0 CIN=1 | 71.8 | 187.6 | +161.4% |
| B rise, A=0 CIN=1 | 49.6 | 168.2 | +239.1% |
| B fall, A=1 CIN=0 | 71.0 | 185.7 | +161.4% |
| B rise, A=1 CIN=0 | 50.3 | 169.5 | +236.9% |
| B fall, A=1 CIN=1 | 28.9 | 89.1 | +208.0% |
| B rise, A=1 CIN=1 | 28.9 | 83.9 | +189.7% |
| CIN fall, A=0 B=0 | 32.4 | 115.2 | +255.7% |
| CIN rise, A=0 B=0 | 29.3 | 81.3 | +177.0% |
| CIN fall, A=0 B=1 | 70.4 | 183.5 | +160.8% |
| CIN rise, A=0 B=1 | 51.3 | 170.9 | +233.2% |
| CIN fall, A=1 B=0 | 70.3 | 185.4 | +163.7% |
| CIN rise, A=1 B=0 | 50.4 | 169.7 | +236.6% |
| CIN fall, A=1 B=1 | 26.5 | 85.1 | +220.5% |
| CIN rise, A=1 B=1 | 30.4 | 86.6 | +184.6% |

Worst energy penalty +268.3% (A fall, B=0 CIN=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_2_tt/sweep.csv`, plot `build/qcrit/fah_2_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_2) | 560 | 14.3 | 3 | 39.2 |
| full sweep (fah_2) | 2408 | 47.8 | 3 | 50.4 |
| bisection (plain twin) | 562 | 11.3 | 3 | 49.6 |
| arc penalty (both cells) | 39 | 16.9 | 1 | 2.3 |

Wall time of the whole target 90.4 s (each session loads the models once, ~4 s); machine load average 8.25 at the start (8 shared cores).
