# Characterization: benchmark and validation

Regenerate: `make lib CORNER=tt|ss|ff` (benchmark), `make validate` (kit fa_1), then
`make char-report`. Runs per second count every transient (a point repeated with a longer
window counts twice); a session's time includes its model load. A table row shows the cell's
latest session at the corner (make lib-update reruns only cells whose netlist changed).

## make lib CORNER=tt (tt_025C_1v80)

13 cells, 12257 points, 12272 transient runs: **29.0 min wall** with 3 sessions in parallel
(8 cores, load average 4.32 at the end: other work shared the machine), **7.1 runs/s**
over the whole make; 3924 s of ngspice CPU in all, 3.1 runs per CPU second.

The longest session (cmp42_2, 1738 s) bounds the wall time of make lib at any core count.

| cell | points | runs | session wall (s) | session CPU (s) | runs/s (wall) | runs per CPU s after the model load |
|---|---|---|---|---|---|---|
| ccp_1 | 7 | 7 | 8 | 5 | 0.9 | 25.0 |
| maj3_2 | 294 | 294 | 36 | 25 | 8.1 | 14.3 |
| fa_1 | 588 | 588 | 103 | 101 | 5.7 | 6.1 |
| fa_2 | 588 | 588 | 120 | 118 | 4.9 | 5.2 |
| fa_4 | 588 | 593 | 152 | 151 | 3.9 | 4.1 |
| falvt_2 | 588 | 588 | 167 | 129 | 3.5 | 4.8 |
| ha_1 | 196 | 196 | 29 | 20 | 6.7 | 13.3 |
| ha_2 | 196 | 196 | 37 | 23 | 5.4 | 10.8 |
| xor3_2 | 588 | 588 | 76 | 75 | 7.7 | 8.3 |
| cmp42_1 | 3920 | 3920 | 1466 | 1416 | 2.7 | 2.8 |
| cmp42_2 | 3920 | 3921 | 1738 | 1590 | 2.3 | 2.5 |
| hah_1 | 196 | 196 | 42 | 36 | 4.7 | 6.2 |
| fah_1 | 588 | 597 | 277 | 234 | 2.2 | 2.6 |

## make lib CORNER=ss (ss_100C_1v60)

13 cells, 12257 points, 12322 transient runs: **18.4 min wall** with 3 sessions in parallel
(8 cores, load average 4.34 at the end: other work shared the machine), **11.2 runs/s**
over the whole make; 2922 s of ngspice CPU in all, 4.2 runs per CPU second.

The longest session (cmp42_1, 1188 s) bounds the wall time of make lib at any core count.

| cell | points | runs | session wall (s) | session CPU (s) | runs/s (wall) | runs per CPU s after the model load |
|---|---|---|---|---|---|---|
| ccp_1 | 7 | 7 | 6 | 5 | 1.3 | 21.2 |
| maj3_2 | 294 | 296 | 23 | 20 | 12.7 | 19.2 |
| fa_1 | 588 | 588 | 85 | 84 | 6.9 | 7.4 |
| fa_2 | 588 | 593 | 95 | 94 | 6.2 | 6.6 |
| fa_4 | 588 | 617 | 120 | 119 | 5.1 | 5.4 |
| falvt_2 | 588 | 588 | 113 | 96 | 5.2 | 6.5 |
| ha_1 | 196 | 196 | 17 | 15 | 11.6 | 19.0 |
| ha_2 | 196 | 197 | 20 | 17 | 9.9 | 15.4 |
| xor3_2 | 588 | 591 | 61 | 61 | 9.7 | 10.4 |
| cmp42_1 | 3920 | 3920 | 1188 | 1143 | 3.3 | 3.4 |
| cmp42_2 | 3920 | 3943 | 1103 | 1070 | 3.6 | 3.7 |
| hah_1 | 196 | 196 | 38 | 30 | 5.2 | 7.6 |
| fah_1 | 588 | 590 | 200 | 167 | 3.0 | 3.6 |

## make lib CORNER=ff (ff_n40C_1v95)

13 cells, 12257 points, 12283 transient runs: **23.1 min wall** with 3 sessions in parallel
(8 cores, load average 6.08 at the end: other work shared the machine), **8.9 runs/s**
over the whole make; 3260 s of ngspice CPU in all, 3.8 runs per CPU second.

The longest session (cmp42_2, 1387 s) bounds the wall time of make lib at any core count.

| cell | points | runs | session wall (s) | session CPU (s) | runs/s (wall) | runs per CPU s after the model load |
|---|---|---|---|---|---|---|
| ccp_1 | 7 | 7 | 5 | 5 | 1.3 | 26.9 |
| maj3_2 | 294 | 297 | 24 | 21 | 12.1 | 18.1 |
| fa_1 | 588 | 588 | 90 | 89 | 6.5 | 7.0 |
| fa_2 | 588 | 588 | 98 | 97 | 6.0 | 6.3 |
| fa_4 | 588 | 599 | 112 | 112 | 5.3 | 5.6 |
| falvt_2 | 588 | 589 | 108 | 91 | 5.5 | 6.8 |
| ha_1 | 196 | 196 | 18 | 16 | 10.8 | 17.5 |
| ha_2 | 196 | 196 | 21 | 18 | 9.4 | 13.6 |
| xor3_2 | 588 | 589 | 62 | 62 | 9.5 | 10.1 |
| cmp42_1 | 3920 | 3920 | 1219 | 1174 | 3.2 | 3.3 |
| cmp42_2 | 3920 | 3921 | 1387 | 1356 | 2.8 | 2.9 |
| hah_1 | 196 | 196 | 36 | 32 | 5.5 | 7.3 |
| fah_1 | 588 | 597 | 222 | 189 | 2.7 | 3.2 |

## Validation: the characterizer on the kit's fa_1

`make validate`: char/char.tcl on sky130_fd_sc_hd__fa_1 extracted by Magic (scripts/kit_extract.tcl, node and
coupling C as our cells), against the kit's own Liberty. Ratio = ours / kit. Delay points: slew
index k and load index k of the kit grid, k = 1..5. "first": the kit table against our table of the
first sensitizing side-input state; "worst": against the largest of our states (what STA uses).

### tt (tt_025C_1v80) -- the validation

first state: 79 of 90 delay ratios within 10 % (0.854 .. 1.137); worst state: 68 of 90 (1.004 .. 1.158)

| arc | table | slew ns | load pF | kit ns | ours ns | ratio | worst-state ratio |
|---|---|---|---|---|---|---|---|
| A->COUT pos (!B&CIN) | cell_rise | 0.0231 | 0.0013 | 0.1365 | 0.1518 | 1.112 | 1.112 |
| A->COUT pos (!B&CIN) | cell_rise | 0.0531 | 0.0034 | 0.1647 | 0.1815 | 1.102 | 1.102 |
| A->COUT pos (!B&CIN) | cell_rise | 0.1225 | 0.0088 | 0.2263 | 0.2465 | 1.089 | 1.089 |
| A->COUT pos (!B&CIN) | cell_rise | 0.2823 | 0.0231 | 0.3665 | 0.3971 | 1.083 | 1.083 |
| A->COUT pos (!B&CIN) | cell_rise | 0.6507 | 0.0601 | 0.6836 | 0.7436 | 1.088 | 1.088 |
| A->COUT pos (!B&CIN) | cell_fall | 0.0231 | 0.0013 | 0.3841 | 0.4180 | 1.088 | 1.088 |
| A->COUT pos (!B&CIN) | cell_fall | 0.0531 | 0.0034 | 0.4159 | 0.4500 | 1.082 | 1.082 |
| A->COUT pos (!B&CIN) | cell_fall | 0.1225 | 0.0088 | 0.4812 | 0.5158 | 1.072 | 1.072 |
| A->COUT pos (!B&CIN) | cell_fall | 0.2823 | 0.0231 | 0.6164 | 0.6520 | 1.058 | 1.058 |
| A->COUT pos (!B&CIN) | cell_fall | 0.6507 | 0.0601 | 0.9044 | 0.9388 | 1.038 | 1.038 |
| A->SUM pos (!B&!CIN) | cell_rise | 0.0231 | 0.0013 | 0.1350 | 0.1153 | 0.854 | 1.135 |
| A->SUM pos (!B&!CIN) | cell_rise | 0.0531 | 0.0034 | 0.1619 | 0.1454 | 0.898 | 1.124 |
| A->SUM pos (!B&!CIN) | cell_rise | 0.1225 | 0.0088 | 0.2193 | 0.2118 | 0.966 | 1.111 |
| A->SUM pos (!B&!CIN) | cell_rise | 0.2823 | 0.0230 | 0.3494 | 0.3612 | 1.034 | 1.098 |
| A->SUM pos (!B&!CIN) | cell_rise | 0.6507 | 0.0598 | 0.6491 | 0.6956 | 1.072 | 1.096 |
| A->SUM pos (!B&!CIN) | cell_fall | 0.0231 | 0.0013 | 0.4400 | 0.4606 | 1.047 | 1.047 |
| A->SUM pos (!B&!CIN) | cell_fall | 0.0531 | 0.0034 | 0.4720 | 0.4934 | 1.045 | 1.045 |
| A->SUM pos (!B&!CIN) | cell_fall | 0.1225 | 0.0088 | 0.5382 | 0.5598 | 1.040 | 1.040 |
| A->SUM pos (!B&!CIN) | cell_fall | 0.2823 | 0.0230 | 0.6699 | 0.6904 | 1.031 | 1.031 |
| A->SUM pos (!B&!CIN) | cell_fall | 0.6507 | 0.0598 | 0.9379 | 0.9553 | 1.018 | 1.018 |
| A->SUM neg (!B&CIN) | cell_rise | 0.0231 | 0.0013 | 0.5068 | 0.5717 | 1.128 | 1.128 |
| A->SUM neg (!B&CIN) | cell_rise | 0.0531 | 0.0034 | 0.5341 | 0.5940 | 1.112 | 1.112 |
| A->SUM neg (!B&CIN) | cell_rise | 0.1225 | 0.0088 | 0.5966 | 0.6503 | 1.090 | 1.090 |
| A->SUM neg (!B&CIN) | cell_rise | 0.2823 | 0.0230 | 0.7495 | 0.8055 | 1.075 | 1.075 |
| A->SUM neg (!B&CIN) | cell_rise | 0.6507 | 0.0598 | 1.1328 | 1.2090 | 1.067 | 1.067 |
| A->SUM neg (!B&CIN) | cell_fall | 0.0231 | 0.0013 | 0.3552 | 0.3792 | 1.068 | 1.068 |
| A->SUM neg (!B&CIN) | cell_fall | 0.0531 | 0.0034 | 0.3843 | 0.4080 | 1.062 | 1.062 |
| A->SUM neg (!B&CIN) | cell_fall | 0.1225 | 0.0088 | 0.4405 | 0.4627 | 1.050 | 1.050 |
| A->SUM neg (!B&CIN) | cell_fall | 0.2823 | 0.0230 | 0.5488 | 0.5674 | 1.034 | 1.034 |
| A->SUM neg (!B&CIN) | cell_fall | 0.6507 | 0.0598 | 0.7521 | 0.7675 | 1.020 | 1.020 |

Inputs B and CIN (same points), ratio range per arc:

| arc | table | first-state ratios | worst-state ratios |
|---|---|---|---|
| B->COUT pos | cell_rise | 1.046 .. 1.066 | 1.061 .. 1.107 |
| B->COUT pos | cell_fall | 1.044 .. 1.090 | 1.044 .. 1.090 |
| CIN->COUT pos | cell_rise | 1.059 .. 1.083 | 1.059 .. 1.083 |
| CIN->COUT pos | cell_fall | 1.038 .. 1.083 | 1.038 .. 1.083 |
| B->SUM pos | cell_rise | 0.899 .. 1.033 | 1.108 .. 1.151 |
| B->SUM pos | cell_fall | 1.019 .. 1.052 | 1.019 .. 1.052 |
| B->SUM neg | cell_rise | 1.073 .. 1.137 | 1.073 .. 1.137 |
| B->SUM neg | cell_fall | 1.004 .. 1.041 | 1.004 .. 1.041 |
| CIN->SUM pos | cell_rise | 0.925 .. 1.023 | 1.117 .. 1.158 |
| CIN->SUM pos | cell_fall | 1.041 .. 1.093 | 1.041 .. 1.093 |
| CIN->SUM neg | cell_rise | 1.069 .. 1.126 | 1.069 .. 1.126 |
| CIN->SUM neg | cell_fall | 1.019 .. 1.046 | 1.019 .. 1.046 |

Leakage (cell average): kit 0.007299 nW, ours 0.037 nW, ratio 5.07. Input capacitance ratio: A 1.080 B 1.048 CIN 1.069

### ss (ss_100C_1v60) -- reported only

first state: 34 of 90 delay ratios within 10 % (0.707 .. 0.988); worst state: 45 of 90 (0.806 .. 0.997)

| arc | table | slew ns | load pF | kit ns | ours ns | ratio | worst-state ratio |
|---|---|---|---|---|---|---|---|
| A->COUT pos (!B&CIN) | cell_rise | 0.0282 | 0.0015 | 0.2697 | 0.2664 | 0.988 | 0.988 |
| A->COUT pos (!B&CIN) | cell_rise | 0.0794 | 0.0044 | 0.3344 | 0.3273 | 0.979 | 0.979 |
| A->COUT pos (!B&CIN) | cell_rise | 0.2236 | 0.0131 | 0.4904 | 0.4770 | 0.973 | 0.973 |
| A->COUT pos (!B&CIN) | cell_rise | 0.6300 | 0.0387 | 0.9083 | 0.8805 | 0.969 | 0.969 |
| A->COUT pos (!B&CIN) | cell_rise | 1.7748 | 0.1149 | 2.0169 | 1.9382 | 0.961 | 0.961 |
| A->COUT pos (!B&CIN) | cell_fall | 0.0282 | 0.0015 | 0.8712 | 0.7314 | 0.840 | 0.840 |
| A->COUT pos (!B&CIN) | cell_fall | 0.0794 | 0.0044 | 0.9497 | 0.7975 | 0.840 | 0.840 |
| A->COUT pos (!B&CIN) | cell_fall | 0.2236 | 0.0131 | 1.1206 | 0.9452 | 0.843 | 0.843 |
| A->COUT pos (!B&CIN) | cell_fall | 0.6300 | 0.0387 | 1.5136 | 1.2958 | 0.856 | 0.856 |
| A->COUT pos (!B&CIN) | cell_fall | 1.7748 | 0.1149 | 2.4994 | 2.1734 | 0.870 | 0.870 |
| A->SUM pos (!B&!CIN) | cell_rise | 0.0282 | 0.0015 | 0.2808 | 0.1985 | 0.707 | 0.985 |
| A->SUM pos (!B&!CIN) | cell_rise | 0.0794 | 0.0044 | 0.3444 | 0.2596 | 0.754 | 0.978 |
| A->SUM pos (!B&!CIN) | cell_rise | 0.2236 | 0.0130 | 0.4948 | 0.4124 | 0.834 | 0.972 |
| A->SUM pos (!B&!CIN) | cell_rise | 0.6300 | 0.0386 | 0.8893 | 0.8129 | 0.914 | 0.967 |
| A->SUM pos (!B&!CIN) | cell_rise | 1.7748 | 0.1145 | 1.9460 | 1.8372 | 0.944 | 0.961 |
| A->SUM pos (!B&!CIN) | cell_fall | 0.0282 | 0.0015 | 1.0128 | 0.8166 | 0.806 | 0.806 |
| A->SUM pos (!B&!CIN) | cell_fall | 0.0794 | 0.0044 | 1.0922 | 0.8838 | 0.809 | 0.809 |
| A->SUM pos (!B&!CIN) | cell_fall | 0.2236 | 0.0130 | 1.2657 | 1.0331 | 0.816 | 0.816 |
| A->SUM pos (!B&!CIN) | cell_fall | 0.6300 | 0.0386 | 1.6535 | 1.3694 | 0.828 | 0.828 |
| A->SUM pos (!B&!CIN) | cell_fall | 1.7748 | 0.1145 | 2.5818 | 2.1823 | 0.845 | 0.845 |
| A->SUM neg (!B&CIN) | cell_rise | 0.0282 | 0.0015 | 1.0896 | 1.0028 | 0.920 | 0.920 |
| A->SUM neg (!B&CIN) | cell_rise | 0.0794 | 0.0044 | 1.1512 | 1.0503 | 0.912 | 0.912 |
| A->SUM neg (!B&CIN) | cell_rise | 0.2236 | 0.0130 | 1.3047 | 1.1818 | 0.906 | 0.906 |
| A->SUM neg (!B&CIN) | cell_rise | 0.6300 | 0.0386 | 1.7354 | 1.5959 | 0.920 | 0.920 |
| A->SUM neg (!B&CIN) | cell_rise | 1.7748 | 0.1145 | 2.9957 | 2.8278 | 0.944 | 0.944 |
| A->SUM neg (!B&CIN) | cell_fall | 0.0282 | 0.0015 | 0.7857 | 0.6769 | 0.862 | 0.862 |
| A->SUM neg (!B&CIN) | cell_fall | 0.0794 | 0.0044 | 0.8577 | 0.7365 | 0.859 | 0.859 |
| A->SUM neg (!B&CIN) | cell_fall | 0.2236 | 0.0130 | 1.0102 | 0.8638 | 0.855 | 0.855 |
| A->SUM neg (!B&CIN) | cell_fall | 0.6300 | 0.0386 | 1.3526 | 1.1513 | 0.851 | 0.851 |
| A->SUM neg (!B&CIN) | cell_fall | 1.7748 | 0.1145 | 2.1493 | 1.8038 | 0.839 | 0.839 |

Inputs B and CIN (same points), ratio range per arc:

| arc | table | first-state ratios | worst-state ratios |
|---|---|---|---|
| B->COUT pos | cell_rise | 0.943 .. 0.947 | 0.948 .. 0.977 |
| B->COUT pos | cell_fall | 0.837 .. 0.882 | 0.837 .. 0.882 |
| CIN->COUT pos | cell_rise | 0.952 .. 0.959 | 0.952 .. 0.963 |
| CIN->COUT pos | cell_fall | 0.832 .. 0.880 | 0.832 .. 0.880 |
| B->SUM pos | cell_rise | 0.751 .. 0.916 | 0.967 .. 0.996 |
| B->SUM pos | cell_fall | 0.816 .. 0.856 | 0.816 .. 0.856 |
| B->SUM neg | cell_rise | 0.914 .. 0.955 | 0.914 .. 0.955 |
| B->SUM neg | cell_fall | 0.818 .. 0.834 | 0.818 .. 0.834 |
| CIN->SUM pos | cell_rise | 0.774 .. 0.908 | 0.966 .. 0.997 |
| CIN->SUM pos | cell_fall | 0.835 .. 0.873 | 0.835 .. 0.873 |
| CIN->SUM neg | cell_rise | 0.909 .. 0.953 | 0.909 .. 0.953 |
| CIN->SUM neg | cell_fall | 0.826 .. 0.837 | 0.826 .. 0.837 |

Leakage (cell average): kit 9.699 nW, ours 0.0391 nW, ratio 0.00403. Input capacitance ratio: A 1.087 B 1.051 CIN 1.074

