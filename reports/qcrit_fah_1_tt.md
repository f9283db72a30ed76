# Qcrit fah_1, corner tt

Regenerate: `make qcrit CELL=fah_1 CORNER=tt` (qcrit/qcrit.tcl; constants and their sources in qcrit/config.tcl).

- netlist: `build/pex/anvil_sc_hd__fah_1.spice` (parasitic C), corner tt (1.80 V, 25 C); every output loaded with 5.0 fF
- strike: double exponential, rise 50.0 ps, decay 200.0 ps (our choice: the paper gives the shape only); -Q removes charge from the node, +Q adds it; ngspice Gear integration, maximum step 5.0 ps
- fail: any output crosses VDD/2; Qcrit by bisection in 20..120 fC to 1 fC (the smallest charge seen to upset); >120: no upset at 120 fC; n.s.: not sensitive (the polarity pushes the node toward the rail it sits at, and 120 fC does not upset)
- charge model (paper, section 2): flux fit A exp(-E/t) + f0 over 1..6 MeV to the JESD89A reference spectrum: t = 1.394 MeV, f0/A = 0.04139, R^2 = 0.9997; 20 fC/MeV; normalised over 20..120 fC; nodes weighted equally (keeper nodes X_k of a CCP listed but not counted), both polarities and all input vectors equally likely

## Worst Qcrit per node and polarity (fC, input vector ABCIN)

| node | -Q | +Q | upsets/combos | P(fail) | share | P(fail) plain twin |
|---|---|---|---|---|---|---|
| n1 | 37.2 (010) | >120 | 1/16 | 0.0374 | 4.1% | 0.0821 |
| **cob** (CCP) | 37.2 (010) | 59.8 (101) | 8/16 | 0.1939 | 21.5% | 0.3130 |
| n2 | 37.2 (001) | >120 | 1/16 | 0.0374 | 4.1% | 0.0642 |
| p1 | 45.8 (100) | 59.8 (101) | 3/16 | 0.0494 | 5.5% | 0.0993 |
| p2 | 117.7 (010) | 60.6 (110) | 3/16 | 0.0195 | 2.2% | 0.0600 |
| n3 | 30.9 (000) | 101.2 (010) | 4/16 | 0.0565 | 6.3% | 0.0895 |
| **sb** (CCP) | 31.7 (000) | 47.3 (111) | 8/16 | 0.2396 | 26.6% | 0.3889 |
| n4 | 36.4 (011) | >120 | 1/16 | 0.0383 | 4.2% | 0.0625 |
| n5 | 35.6 (101) | 107.5 (111) | 3/16 | 0.0801 | 8.9% | 0.1992 |
| p3 | 112.2 (101) | 48.9 (111) | 4/16 | 0.0307 | 3.4% | 0.1037 |
| p4 | >120 | >120 | 0/16 | 0.0000 | 0.0% | 0.0000 |
| p5 | 42.7 (110) | 63.8 (010) | 6/16 | 0.1188 | 13.2% | 0.2288 |
| cob_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |
| sb_k | >120 | >120 | 0/16 | 0.0000 | 0.0% | - |

Total P(fail | strike) = **0.0751** (inputs uniform); with the paper's 80/20 state skew (3.4) instead of the state mix of uniform inputs: 0.0771 if each node rests 80% of the time in its safer state, 0.1950 if in its weaker one.

Most error-prone nodes (P share): sb 26.6%, cob 21.5%, p5 13.2%, n5 8.9%, n3 6.3%.

## Qcrit, node x polarity x vector (fC)

| node \ ABCIN | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| n1 -Q | n.s. | n.s. | 37.2 | n.s. | n.s. | n.s. | n.s. | n.s. |
| n1 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| cob -Q | 55.9 | 38.0 | 37.2 | n.s. | 38.0 | n.s. | n.s. | n.s. |
| cob +Q | n.s. | n.s. | n.s. | 60.6 | n.s. | 59.8 | 59.8 | 101.2 |
| n2 -Q | n.s. | 37.2 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n2 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p1 -Q | >120 | 115.3 | >120 | >120 | 45.8 | >120 | >120 | >120 |
| p1 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | 59.8 | n.s. | n.s. |
| p2 -Q | >120 | >120 | 117.7 | >120 | 119.2 | >120 | >120 | >120 |
| p2 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 60.6 | n.s. |
| n3 -Q | 30.9 | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. |
| n3 +Q | >120 | 103.6 | 101.2 | >120 | 102.0 | >120 | >120 | >120 |
| sb -Q | 31.7 | n.s. | n.s. | 36.4 | n.s. | 35.6 | 36.4 | n.s. |
| sb +Q | n.s. | 64.5 | 63.0 | n.s. | 63.0 | n.s. | n.s. | 47.3 |
| n4 -Q | n.s. | n.s. | n.s. | 36.4 | n.s. | n.s. | n.s. | n.s. |
| n4 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| n5 -Q | n.s. | n.s. | n.s. | 36.4 | n.s. | 35.6 | n.s. | n.s. |
| n5 +Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | 107.5 |
| p3 -Q | >120 | >120 | >120 | 114.5 | >120 | 112.2 | 113.0 | >120 |
| p3 +Q | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | n.s. | 48.9 |
| p4 -Q | >120 | >120 | >120 | >120 | >120 | >120 | >120 | >120 |
| p4 +Q | n.s. | n.s. | n.s. | n.s. | >120 | n.s. | n.s. | n.s. |
| p5 -Q | 55.2 | >120 | >120 | 84.1 | >120 | 55.2 | 42.7 | >120 |
| p5 +Q | n.s. | n.s. | 63.8 | n.s. | 65.3 | n.s. | n.s. | n.s. |
| cob_k -Q | n.s. | n.s. | n.s. | >120 | n.s. | >120 | >120 | >120 |
| cob_k +Q | >120 | >120 | >120 | n.s. | >120 | n.s. | n.s. | n.s. |
| sb_k -Q | n.s. | >120 | >120 | n.s. | >120 | n.s. | n.s. | >120 |
| sb_k +Q | >120 | n.s. | n.s. | >120 | n.s. | >120 | >120 | n.s. |

## Against the plain twin fa_1

Total P(fail | strike): plain 0.1409, hardened 0.0751, ratio **0.533** (target <= 0.7 at tt: met).

Protected nodes, every polarity and vector where the plain node can be upset:

| node | pol | vector | plain | hardened | margin |
|---|---|---|---|---|---|
| sb | -Q | 000 | <20 | 31.7 | >=+11.3 fC (+57%) |
| sb | +Q | 001 | 43.4 | 64.5 | +21.1 fC (+49%) |
| sb | +Q | 010 | 42.7 | 63.0 | +20.3 fC (+48%) |
| sb | -Q | 011 | <20 | 36.4 | >=+16.0 fC (+80%) |
| sb | +Q | 100 | 42.7 | 63.0 | +20.3 fC (+48%) |
| sb | -Q | 101 | <20 | 35.6 | >=+15.2 fC (+76%) |
| sb | -Q | 110 | <20 | 36.4 | >=+16.0 fC (+80%) |
| sb | +Q | 111 | 31.7 | 47.3 | +15.6 fC (+50%) |
| cob | -Q | 000 | 35.6 | 55.9 | +20.3 fC (+58%) |
| cob | -Q | 001 | 22.3 | 38.0 | +15.6 fC (+71%) |
| cob | -Q | 010 | 21.6 | 37.2 | +15.6 fC (+74%) |
| cob | +Q | 011 | 45.8 | 60.6 | +14.8 fC (+33%) |
| cob | -Q | 100 | 22.3 | 38.0 | +15.6 fC (+71%) |
| cob | +Q | 101 | 45.0 | 59.8 | +14.8 fC (+33%) |
| cob | +Q | 110 | 44.2 | 59.8 | +15.6 fC (+36%) |
| cob | +Q | 111 | 85.6 | 101.2 | +15.6 fC (+18%) |

16 of 16 higher in the hardened cell; smallest margin +18% (target >= +25% at tt: missed).

### Delay and energy against the plain twin (input slew 0.1 ns, load 0.005 pF, every output)

| arc | plain ps | hardened ps | penalty |
|---|---|---|---|
| A rise -> COUT rise, B=0 CIN=1 | 190.4 | 280.1 | +47.1% |
| A fall -> COUT fall, B=0 CIN=1 | 368.1 | 616.8 | +67.6% |
| A rise -> COUT rise, B=1 CIN=0 | 186.3 | 276.8 | +48.6% |
| A fall -> COUT fall, B=1 CIN=0 | 353.2 | 599.0 | +69.6% |
| B rise -> COUT rise, A=0 CIN=1 | 188.8 | 270.7 | +43.4% |
| B fall -> COUT fall, A=0 CIN=1 | 376.8 | 617.0 | +63.7% |
| B rise -> COUT rise, A=1 CIN=0 | 192.7 | 283.6 | +47.1% |
| B fall -> COUT fall, A=1 CIN=0 | 325.2 | 564.0 | +73.4% |
| CIN rise -> COUT rise, A=0 B=1 | 190.2 | 262.7 | +38.1% |
| CIN fall -> COUT fall, A=0 B=1 | 356.1 | 570.7 | +60.3% |
| CIN rise -> COUT rise, A=1 B=0 | 191.8 | 268.8 | +40.1% |
| CIN fall -> COUT fall, A=1 B=0 | 329.8 | 542.0 | +64.3% |
| A rise -> SUM rise, B=0 CIN=0 | 179.1 | 253.0 | +41.2% |
| A fall -> SUM fall, B=0 CIN=0 | 464.7 | 976.0 | +110.0% |
| A rise -> SUM fall, B=0 CIN=1 | 384.5 | 783.2 | +103.7% |
| A fall -> SUM rise, B=0 CIN=1 | 494.0 | 957.1 | +93.7% |
| A rise -> SUM fall, B=1 CIN=0 | 357.8 | 751.5 | +110.0% |
| A fall -> SUM rise, B=1 CIN=0 | 483.6 | 949.3 | +96.3% |
| A rise -> SUM rise, B=1 CIN=1 | 208.7 | 346.9 | +66.2% |
| A fall -> SUM fall, B=1 CIN=1 | 334.5 | 587.4 | +75.6% |
| B rise -> SUM rise, A=0 CIN=0 | 168.6 | 241.1 | +43.0% |
| B fall -> SUM fall, A=0 CIN=0 | 434.7 | 947.4 | +118.0% |
| B rise -> SUM fall, A=0 CIN=1 | 407.8 | 807.5 | +98.0% |
| B fall -> SUM rise, A=0 CIN=1 | 502.2 | 956.5 | +90.5% |
| B rise -> SUM fall, A=1 CIN=0 | 364.4 | 758.4 | +108.1% |
| B fall -> SUM rise, A=1 CIN=0 | 465.2 | 938.0 | +101.6% |
| B rise -> SUM rise, A=1 CIN=1 | 203.0 | 340.7 | +67.9% |
| B fall -> SUM fall, A=1 CIN=1 | 300.8 | 552.9 | +83.8% |
| CIN rise -> SUM rise, A=0 B=0 | 164.4 | 238.6 | +45.1% |
| CIN fall -> SUM fall, A=0 B=0 | 422.2 | 938.8 | +122.4% |
| CIN rise -> SUM fall, A=0 B=1 | 409.3 | 798.4 | +95.1% |
| CIN fall -> SUM rise, A=0 B=1 | 484.8 | 920.3 | +89.8% |
| CIN rise -> SUM fall, A=1 B=0 | 384.5 | 770.2 | +100.3% |
| CIN fall -> SUM rise, A=1 B=0 | 464.6 | 914.9 | +96.9% |
| CIN rise -> SUM rise, A=1 B=1 | 200.3 | 340.6 | +70.0% |
| CIN fall -> SUM fall, A=1 B=1 | 262.9 | 515.6 | +96.1% |

Worst delay penalty +122.4% (CIN fall -> SUM fall, A=0 B=0); target <= 10%: missed.

Supply energy per input edge (load charge included):

| input edge, side inputs | plain fJ | hardened fJ | penalty |
|---|---|---|---|
| A fall, B=0 CIN=0 | 24.6 | 93.0 | +278.6% |
| A rise, B=0 CIN=0 | 21.3 | 74.3 | +248.9% |
| A fall, B=0 CIN=1 | 53.4 | 166.7 | +212.3% |
| A rise, B=0 CIN=1 | 36.6 | 140.7 | +284.6% |
| A fall, B=1 CIN=0 | 53.1 | 166.2 | +212.8% |
| A rise, B=1 CIN=0 | 35.9 | 140.3 | +290.5% |
| A fall, B=1 CIN=1 | 24.8 | 78.0 | +215.1% |
| A rise, B=1 CIN=1 | 20.3 | 76.3 | +275.7% |
| B fall, A=0 CIN=0 | 24.5 | 92.4 | +277.3% |
| B rise, A=0 CIN=0 | 19.9 | 72.7 | +265.6% |
| B fall, A=0 CIN=1 | 53.9 | 166.8 | +209.6% |
| B rise, A=0 CIN=1 | 36.7 | 141.2 | +284.9% |
| B fall, A=1 CIN=0 | 52.0 | 166.1 | +219.4% |
| B rise, A=1 CIN=0 | 37.0 | 142.0 | +284.0% |
| B fall, A=1 CIN=1 | 21.9 | 74.0 | +238.8% |
| B rise, A=1 CIN=1 | 21.0 | 77.5 | +268.4% |
| CIN fall, A=0 B=0 | 23.3 | 88.1 | +278.3% |
| CIN rise, A=0 B=0 | 21.3 | 76.8 | +261.3% |
| CIN fall, A=0 B=1 | 51.7 | 161.7 | +212.8% |
| CIN rise, A=0 B=1 | 39.5 | 145.7 | +268.6% |
| CIN fall, A=1 B=0 | 51.3 | 163.4 | +218.4% |
| CIN rise, A=1 B=0 | 38.8 | 144.4 | +272.3% |
| CIN fall, A=1 B=1 | 18.2 | 69.6 | +282.3% |
| CIN rise, A=1 B=1 | 23.4 | 80.9 | +245.7% |

Worst energy penalty +290.5% (A rise, B=1 CIN=0).

## Sweep and benchmark

Peak output deviation from 20 to 120 fC in 1.17 fC steps, every node and polarity at its worst vector: `build/qcrit/fah_1_tt/sweep.csv`, plot `build/qcrit/fah_1_tt/sweep.svg`.

| step | transient runs | wall s | ngspice sessions | runs/s |
|---|---|---|---|---|
| bisection (fah_1) | 560 | 12.8 | 3 | 43.7 |
| full sweep (fah_1) | 2408 | 59.0 | 3 | 40.8 |
| bisection (plain twin) | 520 | 9.9 | 3 | 52.7 |
| arc penalty (both cells) | 36 | 15.0 | 1 | 2.4 |

Wall time of the whole target 96.8 s (each session loads the models once, ~4 s); machine load average 2.43 at the start (8 shared cores).
