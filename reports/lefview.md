# LEF abstracts: mcon cuts and met1 against the layout and the kit

Regenerate with `make lefview-report` (`tclsh checks/lefreport.tcl`); the test
`lefview/report` fails when this file differs from a regenerated one.

Every figure is measured on `build/gds/` and `build/lef/` by `checks/lefview.py`
(KLayout; its own LEF parser, nets traced li1 - mcon - met1 from the GDS and named by
the pin texts, compared exactly in nm). *lefview*: its verdict (`lefview/<cell>` checks
the committed copy in `cells/<family>/` the same way). *LEF mcon*: mcon RECTs of the
MACRO, *in ports* / *in OBS* where they are listed; *layout mcon*: cuts (67/44) in the
GDS. *met1*: area of the merged met1 (68/20) of the cell as drawn, both rails included
whole (half of each rail lies outside the cell box, in ours as in the kit's).

Kit twin: the family's `-kit` at the cell's drive (`cells/<family>/<family>.tcl`),
measured the same way in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`;
*kit mcon (GDS)* counts its cuts there, *kit mcon (ORFS LEF)* its mcon RECTs in
`$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef`. *ratio*: our met1 over the kit's.
A 4:2 compressor is two full adders: its kit figures are twice the kit cell's (cmp42_1 = 2 x `sky130_fd_sc_hd__fa_1`, cmp42_2 = 2 x `sky130_fd_sc_hd__fa_2`).
`ccp_1` has no kit cell of its function (its family has no `-kit`).

| cell | lefview | LEF mcon | layout mcon | in ports | in OBS | met1 um2 | kit twin | kit met1 um2 | ratio | kit mcon (GDS) | kit mcon (ORFS LEF) |
|---|---|--:|--:|--:|--:|--:|---|--:|--:|--:|--:|
| ccp_1 | PASS | 16 | 16 | 12 | 4 | 3.002 | none | | | | |
| maj3_2 | PASS | 30 | 30 | 22 | 8 | 5.908 | `sky130_fd_sc_hd__maj3_2` | 3.974 | 1.49 | 18 | 18 |
| fa_1 | PASS | 63 | 63 | 46 | 17 | 13.393 | `sky130_fd_sc_hd__fa_1` | 9.234 | 1.45 | 41 | 41 |
| fa_2 | PASS | 67 | 67 | 50 | 17 | 14.845 | `sky130_fd_sc_hd__fa_2` | 10.117 | 1.47 | 45 | 45 |
| fa_4 | PASS | 79 | 79 | 64 | 15 | 17.073 | `sky130_fd_sc_hd__fa_4` | 11.883 | 1.44 | 53 | 53 |
| falvt_2 | PASS | 66 | 66 | 51 | 15 | 14.533 | `sky130_fd_sc_hd__fa_2` | 10.117 | 1.44 | 45 | 45 |
| ha_1 | PASS | 43 | 43 | 32 | 11 | 8.685 | `sky130_fd_sc_hd__ha_1` | 4.416 | 1.97 | 20 | 20 |
| ha_2 | PASS | 49 | 49 | 38 | 11 | 9.956 | `sky130_fd_sc_hd__ha_2` | 5.299 | 1.88 | 24 | 24 |
| xor3_2 | PASS | 57 | 57 | 43 | 14 | 13.268 | `sky130_fd_sc_hd__xor3_2` | 10.231 | 1.30 | 47 | 47 |
| cmp42_1 | PASS | 130 | 130 | 94 | 36 | 28.849 | 2 x `sky130_fd_sc_hd__fa_1` | 18.468 | 1.56 | 82 | 82 |
| cmp42_2 | PASS | 132 | 132 | 91 | 41 | 29.695 | 2 x `sky130_fd_sc_hd__fa_2` | 20.234 | 1.47 | 90 | 90 |
| fah_1 | PASS | 135 | 135 | 106 | 29 | 30.977 | `sky130_fd_sc_hd__fa_1` | 9.234 | 3.35 | 41 | 41 |
| fah_2 | PASS | 143 | 143 | 120 | 23 | 34.248 | `sky130_fd_sc_hd__fa_2` | 10.117 | 3.39 | 45 | 45 |
| hah_1 | PASS | 99 | 99 | 78 | 21 | 21.413 | `sky130_fd_sc_hd__ha_1` | 4.416 | 4.85 | 20 | 20 |
