# Qcrit fah_1, corner tt

Regenerate: `make qcrit CELL=fah_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fah_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| n1 | 32.5 (010) | >120 | 1/16 | 0.0429 | 4.4% | 0.0841 |
| **cob** (CCP) | 32.5 (001) | 62.2 (101) | 8/16 | 0.2137 | 21.7% | 0.3137 |
| n2 | 32.5 (001) | >120 | 1/16 | 0.0429 | 4.4% | 0.0626 |
| p1 | 38.0 (100) | 64.5 (101) | 3/16 | 0.0593 | 6.0% | 0.1018 |
| p2 | 97.3 (010) | 66.9 (110) | 3/16 | 0.0256 | 2.6% | 0.0654 |
| n3 | 27.8 (000) | 108.3 (010) | 4/16 | 0.0564 | 5.7% | 0.0911 |
| **sb** (CCP) | 28.6 (000) | 51.2 (111) | 8/16 | 0.2514 | 25.5% | 0.3879 |
| n4 | 32.5 (011) | >120 | 1/16 | 0.0429 | 4.4% | 0.0625 |
| n5 | 31.7 (101) | >120 | 3/16 | 0.0937 | 9.5% | 0.1995 |
| p3 | 88.8 (101) | >120 | 3/16 | 0.0215 | 2.2% | 0.1056 |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% | 0.0000 |
| p5 | 37.2 (110) | 69.2 (010) | 6/16 | 0.1345 | 13.7% | 0.2321 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.0821** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0780 if each node rests 80% of the time in its safer state, 0.1987 if in its weaker one.

Most error-prone nodes (P share): sb 25.5%, cob 21.7%, p5 13.7%, n5 9.5%, p1 6.0%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 32.5 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 46.6 | 32.5 | 32.5 | n.s. | 33.3 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 63.0 | n.s. | 62.2 | 62.2 | 102.8 |
| n2 -Q | n.s. | 32.5 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 94.2 | >120 | >120 | 38.0 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 64.5 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 97.3 | >120 | 98.1 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 66.9 | n.s. |
| n3 -Q | 27.8 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 109.8 | 108.3 | >120 | 108.3 | >120 | >120 | >120 |
| sb -Q | 28.6 | n.s. | n.s. | 32.5 | n.s. | 31.7 | 32.5 | n.s. |
| sb +Q | n.s. | 66.9 | 65.3 | n.s. | 65.3 | n.s. | n.s. | 51.2 |
| n4 -Q | n.s. | n.s. | n.s. | 32.5 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | 91.1 | n.s. | n.s. | 32.5 | n.s. | 31.7 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p3 -Q | >120 | >120 | >120 | 91.1 | >120 | 88.8 | 89.5 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | >120 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 47.3 | >120 | >120 | 71.6 | >120 | 48.1 | 37.2 | >120 |
| p5 +Q | n.s. | n.s. | 69.2 | n.s. | 70.8 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_1

Total P(fail | strike): plain 0.1422, hardened 0.0821, ratio **0.577** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 28.6 | >=+8.2 fC (+41%) |
| sb | +Q | 001 | 43.4 | 66.9 | +23.4 fC (+54%) |
| sb | +Q | 010 | 42.7 | 65.3 | +22.7 fC (+54%) |
| sb | -Q | 011 | <20 | 32.5 | >=+12.1 fC (+61%) |
| sb | +Q | 100 | 42.7 | 65.3 | +22.7 fC (+54%) |
| sb | -Q | 101 | <20 | 31.7 | >=+11.3 fC (+57%) |
| sb | -Q | 110 | <20 | 32.5 | >=+12.1 fC (+61%) |
| sb | +Q | 111 | 32.5 | 51.2 | +18.8 fC (+58%) |
| cob | -Q | 000 | 35.6 | 46.6 | +10.9 fC (+31%) |
| cob | -Q | 001 | 21.6 | 32.5 | +10.9 fC (+52%) |
| cob | -Q | 010 | 21.6 | 32.5 | +10.9 fC (+52%) |
| cob | +Q | 011 | 45.8 | 63.0 | +17.2 fC (+38%) |
| cob | -Q | 100 | 22.3 | 33.3 | +10.9 fC (+50%) |
| cob | +Q | 101 | 45.0 | 62.2 | +17.2 fC (+39%) |
| cob | +Q | 110 | 45.0 | 62.2 | +17.2 fC (+39%) |
| cob | +Q | 111 | 85.6 | 102.8 | +17.2 fC (+20%) |

16 of 16 higher in the hardened cell; smallest margin +20% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 188.9 | 268.1 | +42.0% |
| A fall -> COUT fall, B=0 CIN=1 | 380.5 | 917.9 | +141.3% |
| A rise -> COUT rise, B=1 CIN=0 | 189.5 | 269.7 | +42.3% |
| A fall -> COUT fall, B=1 CIN=0 | 377.5 | 908.9 | +140.8% |
| B rise -> COUT rise, A=0 CIN=1 | 182.2 | 249.0 | +36.7% |
| B fall -> COUT fall, A=0 CIN=1 | 377.4 | 888.2 | +135.4% |
| B rise -> COUT rise, A=1 CIN=0 | 190.4 | 262.6 | +37.9% |
| B fall -> COUT fall, A=1 CIN=0 | 337.0 | 832.9 | +147.1% |
| CIN rise -> COUT rise, A=0 B=1 | 179.5 | 250.4 | +39.5% |
| CIN fall -> COUT fall, A=0 B=1 | 352.1 | 864.8 | +145.6% |
| CIN rise -> COUT rise, A=1 B=0 | 181.5 | 254.9 | +40.4% |
| CIN fall -> COUT fall, A=1 B=0 | 327.8 | 828.1 | +152.6% |
| A rise -> SUM rise, B=0 CIN=0 | 168.1 | 231.4 | +37.6% |
| A fall -> SUM fall, B=0 CIN=0 | 454.2 | 1574.9 | +246.7% |
| A rise -> SUM fall, B=0 CIN=1 | 392.5 | 971.4 | +147.5% |
| A fall -> SUM rise, B=0 CIN=1 | 500.5 | 1326.2 | +165.0% |
| A rise -> SUM fall, B=1 CIN=0 | 371.9 | 942.0 | +153.3% |
| A fall -> SUM rise, B=1 CIN=0 | 503.3 | 1326.7 | +163.6% |
| A rise -> SUM rise, B=1 CIN=1 | 203.0 | 333.0 | +64.1% |
| A fall -> SUM fall, B=1 CIN=1 | 336.4 | 802.4 | +138.6% |
| B rise -> SUM rise, A=0 CIN=0 | 164.0 | 233.0 | +42.1% |
| B fall -> SUM fall, A=0 CIN=0 | 440.0 | 1571.6 | +257.2% |
| B rise -> SUM fall, A=0 CIN=1 | 409.6 | 986.9 | +140.9% |
| B fall -> SUM rise, A=0 CIN=1 | 496.7 | 1295.9 | +160.9% |
| B rise -> SUM fall, A=1 CIN=0 | 372.4 | 933.8 | +150.8% |
| B fall -> SUM rise, A=1 CIN=0 | 472.2 | 1270.1 | +169.0% |
| B rise -> SUM rise, A=1 CIN=1 | 197.7 | 337.0 | +70.4% |
| B fall -> SUM fall, A=1 CIN=1 | 303.9 | 779.3 | +156.5% |
| CIN rise -> SUM rise, A=0 B=0 | 161.0 | 227.8 | +41.5% |
| CIN fall -> SUM fall, A=0 B=0 | 424.3 | 1561.1 | +267.9% |
| CIN rise -> SUM fall, A=0 B=1 | 406.5 | 988.8 | +143.2% |
| CIN fall -> SUM rise, A=0 B=1 | 475.6 | 1282.4 | +169.6% |
| CIN rise -> SUM fall, A=1 B=0 | 382.4 | 954.6 | +149.6% |
| CIN fall -> SUM rise, A=1 B=0 | 457.1 | 1266.1 | +177.0% |
| CIN rise -> SUM rise, A=1 B=1 | 195.2 | 331.6 | +69.9% |
| CIN fall -> SUM fall, A=1 B=1 | 268.4 | 729.8 | +171.9% |

Worst delay penalty +267.9% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 26.2 | 139.5 | +432.0% |
| A rise, B=0 CIN=0 | 19.7 | 78.5 | +299.6% |
| A fall, B=0 CIN=1 | 56.7 | 206.4 | +263.8% |
| A rise, B=0 CIN=1 | 34.2 | 167.7 | +391.0% |
| A fall, B=1 CIN=0 | 57.2 | 206.0 | +260.2% |
| A rise, B=1 CIN=0 | 34.1 | 168.4 | +394.2% |
| A fall, B=1 CIN=1 | 25.5 | 99.5 | +289.6% |
| A rise, B=1 CIN=1 | 20.1 | 84.5 | +320.9% |
| B fall, A=0 CIN=0 | 24.1 | 137.9 | +472.6% |
| B rise, A=0 CIN=0 | 20.9 | 79.7 | +281.2% |
| B fall, A=0 CIN=1 | 55.4 | 206.3 | +272.6% |
| B rise, A=0 CIN=1 | 35.8 | 168.3 | +369.6% |
| B fall, A=1 CIN=0 | 54.2 | 204.9 | +278.2% |
| B rise, A=1 CIN=0 | 36.7 | 169.1 | +361.5% |
| B fall, A=1 CIN=1 | 21.5 | 97.3 | +353.2% |
| B rise, A=1 CIN=1 | 21.9 | 84.8 | +286.3% |
| CIN fall, A=0 B=0 | 22.7 | 135.3 | +495.8% |
| CIN rise, A=0 B=0 | 22.2 | 82.4 | +271.7% |
| CIN fall, A=0 B=1 | 53.6 | 202.3 | +277.4% |
| CIN rise, A=0 B=1 | 37.5 | 172.4 | +359.2% |
| CIN fall, A=1 B=0 | 53.3 | 203.3 | +281.4% |
| CIN rise, A=1 B=0 | 36.8 | 170.6 | +364.1% |
| CIN fall, A=1 B=1 | 18.9 | 92.6 | +390.0% |
| CIN rise, A=1 B=1 | 23.3 | 88.0 | +277.0% |

Worst energy penalty +495.8% (CIN fall, A=0 B=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_1_tt/sweep.csv`, plot `build/qcrit/fah_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_1) | 552 | 26.4 | 2 | 20.9 |
| full sweep (fah_1) | 2408 | 83.5 | 2 | 28.9 |
| bisection (plain twin) | 520 | 23.1 | 2 | 22.5 |
| arc penalty (both cells) | 39 | 24.3 | 1 | 1.6 |

Wall time of the whole target 157.4 s (each session loads the models once, ~4 s); machine load average 7.79 at the start (8 shared cores).
