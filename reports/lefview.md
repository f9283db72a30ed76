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
| ccp_1 | PASS | 16 | 16 | 14 | 2 | 3.199 | none | | | | |
| maj3_2 | PASS | 30 | 30 | 22 | 8 | 5.919 | `sky130_fd_sc_hd__maj3_2` | 3.974 | 1.49 | 18 | 18 |
| fa_1 | PASS | 60 | 60 | 45 | 15 | 13.763 | `sky130_fd_sc_hd__fa_1` | 9.234 | 1.49 | 41 | 41 |
| fa_2 | PASS | 70 | 70 | 53 | 17 | 15.622 | `sky130_fd_sc_hd__fa_2` | 10.117 | 1.54 | 45 | 45 |
| fa_4 | PASS | 76 | 76 | 61 | 15 | 17.000 | `sky130_fd_sc_hd__fa_4` | 11.883 | 1.43 | 53 | 53 |
| falvt_2 | PASS | 69 | 69 | 53 | 16 | 15.485 | `sky130_fd_sc_hd__fa_2` | 10.117 | 1.53 | 45 | 45 |
| ha_1 | PASS | 42 | 42 | 32 | 10 | 8.890 | `sky130_fd_sc_hd__ha_1` | 4.416 | 2.01 | 20 | 20 |
| ha_2 | PASS | 52 | 52 | 38 | 14 | 10.521 | `sky130_fd_sc_hd__ha_2` | 5.299 | 1.99 | 24 | 24 |
| xor3_2 | PASS | 60 | 60 | 48 | 12 | 13.306 | `sky130_fd_sc_hd__xor3_2` | 10.231 | 1.30 | 47 | 47 |
| cmp42_1 | PASS | 127 | 127 | 91 | 36 | 27.817 | 2 x `sky130_fd_sc_hd__fa_1` | 18.468 | 1.51 | 82 | 82 |
| cmp42_2 | PASS | 133 | 133 | 93 | 40 | 29.866 | 2 x `sky130_fd_sc_hd__fa_2` | 20.234 | 1.48 | 90 | 90 |
| fah_1 | PASS | 137 | 137 | 107 | 30 | 31.470 | `sky130_fd_sc_hd__fa_1` | 9.234 | 3.41 | 41 | 41 |
| fah_2 | PASS | 145 | 145 | 118 | 27 | 35.513 | `sky130_fd_sc_hd__fa_2` | 10.117 | 3.51 | 45 | 45 |
| hah_1 | PASS | 97 | 97 | 78 | 19 | 21.567 | `sky130_fd_sc_hd__ha_1` | 4.416 | 4.88 | 20 | 20 |
