# anvil_sc_hd — add-on arithmetic cells for SKY130 `sky130_fd_sc_hd`

Full adders, majority and parity gates, 4:2 compressors and their
soft-error-hardened twins, drawn to the `sky130_fd_sc_hd` row template so they
abut kit cells and route in an OpenROAD block. Every cell is generated in Magic
from the sky130A device generators (`sky130::sky130_fd_pr__*_draw` through
`magic::gencell_makecell`) and wired by the project's own Tcl placer and
router; nothing of a kit cell is copied.

## Two commands

On a fresh machine of this image (tools below, kit in `$PDK_ROOT`):

```
make            # set up (make setup) and build every cell (GDS, .mag, LEF, netlists) into build/
make test       # everything CI runs; ends with the unmet list and "N passed, N failed"
```

`make setup` (`scripts/setup.sh`) installs what `scripts/packages.txt` lists
beyond the image (nothing today; apt-get or pip, only what is missing), checks
every tool of `scripts/tools.txt` and its version, the kit in `$PDK_ROOT` and
OpenROAD-flow-scripts in `$FLOW_HOME`, and stops naming whatever is missing or
too old. `make test` builds what `make cells` builds first, so on a clean clone
the second command alone is enough. `.ci/run` runs `make setup`, then exactly
`make test`; it passes with `HOME` an empty folder and writes nothing there
(test `home/untouched`). Make runs as many jobs as the cores it may use
(`nproc` without `OMP_NUM_THREADS`, so `taskset` is honoured; test
`setup/jobs`), each ngspice single-threaded (`set num_threads=1` in every run folder's `.spiceinit`: ngspice picks its own OpenMP thread count whatever `OMP_NUM_THREADS` says, and two sessions of two threads on two cores spin against each other, 20 times slower). The CI time, measured by `make
ci-bench` on a clean clone of a commit with HOME an empty folder, is in `reports/ci.md`:
on 2026-12-17, commit f015011, 50.4 min on two cores (`taskset -c 0,1`), 410 passed,
0 failed, nothing written to HOME; commit 65d0b44, 51.0 min on two (the build 23 min of
it) and 27.1 min on all 8, each 410 passed, 0 failed.
(Commit b8540ac took 63.3 min on two cores: a second routed design, since reduced to the
ORFS recipe through floorplan, and the router's pin access done twice per flow.)

Other targets (one per deliverable):

| target | what it makes |
|---|---|
| `make drc`, `make lvs`, `make func` | the parts of `make test` of those names |
| `make lefs` | copies the built LEF into `cells/<family>/` (committed views) |
| `make lib CORNER=tt\|ss\|ff` | Liberty of every cell from its extracted netlist (`cells/<family>/anvil_sc_hd__<cell>__<corner>.lib`) and the merged `build/lib/anvil_sc_hd__<corner>.lib`; `make lib-update` redoes only cells whose netlist changed |
| `make validate` | the characterizer run on the kit's own `fa_1` against the kit Liberty (`reports/char_bench.md`) |
| `make verilog`, `make datasheets` | `specify` blocks from the tt Liberty; one datasheet page per cell |
| `make compare` | our cells beside the kit's, same extraction and bench, tt and ss: `reports/kit_compare.md` |
| `make qcrit CELL=fa_1 CORNER=tt` | SEU injection, Qcrit bisection and sweep, failure probability: `reports/qcrit_<cell>_<corner>.md` |
| `make orfs-recipe`, `make block` | the README's ORFS recipe through synthesis and floorplan; the routed six-operand adder tree (`reports/block.md`, `docs/block.png`) |
| `make libs` | the committed per-cell Liberty merged into `build/lib/` for tt, ss and ff, in seconds |
| `make setup` | packages beyond the image, tools and versions, kit and ORFS (first step of `.ci/run`) |
| `make unmet` | the unmet list (below), from the reports and the last `make test` |
| `make gates` | every layout and circuit gate one step past its limit and just inside it: `reports/gates.md` |
| `make release` | the views for users in `build/release/`; refused while the unmet list holds a row |
| `make ci-bench` | a clean clone of HEAD through `.ci/run` with an empty HOME, on two cores and on all: `reports/ci.md` |

## The unmet list

`make test` and `.ci/run` print it last, just before `N passed, N failed`; `make unmet`
prints it from the last run. One row per item, with its figure and source, all read from
data (`checks/unmet.tcl`): every target missed in `reports/kit_compare.md`, the
`reports/qcrit_*.md` (Qcrit margin, delay penalty, P(fail)), the kit validation at tt in
`reports/char_bench.md` and the two-core CI time in `reports/ci.md`; every cell of the
brief's release list not in `cells/release.txt`; every item of the brief (copied into
`docs/brief.md`) and every test an issue keeps out of `make test` whose evidence is missing
(`checks/brief_items.txt`: the brief's words, and the tests, cells or files that build
each); every test that passed without checking anything (`N/A`, not counted as a pass).
No release is cut while it holds a row. Its own tests (`unmet/*`) change one input at a
time on copies: a target made met, a cell added to the release, an N/A result, the CI row
at 60.0 and 60.1 minutes, the release refused and not refused.

## Using the cells

Interactive, inside Magic:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
% source anvil.tcl
% anvil::build fa -drive 1            ;# -> build/gds/anvil_sc_hd__fa_1.gds, build/mag/...
% anvil::build maj3 -drive 2
% anvil::views fa_1                   ;# LEF + LVS netlist + netlist with parasitic C
```

Cells are named `anvil_sc_hd__<cell>`; every entry point also takes the short
name (`fa_1`). Pins and their order follow the kit's cell of the same function
(`fa`: A B CIN → COUT SUM; `maj3`: A B C → X; power VGND VNB VPB VPWR), so a
netlist written for `sky130_fd_sc_hd__fa_1` takes `anvil_sc_hd__fa_1` unchanged.

### In a block

After `make cells` (every view into `build/`) and `make libs` (the committed
per-cell Liberty merged into `build/lib/anvil_sc_hd__<corner>.lib` for tt, ss
and ff, in seconds; `make lib CORNER=...` re-characterizes instead, for half an
hour and more), an OpenROAD-flow-scripts design adds the views as extra libraries:

```
export ADDITIONAL_LEFS = $(wildcard $(ANVIL)/build/lef/anvil_sc_hd__*.lef)
export ADDITIONAL_LIBS = $(ANVIL)/build/lib/anvil_sc_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(wildcard $(ANVIL)/build/gds/anvil_sc_hd__*.gds)
export ADDER_MAP_FILE  = $(ANVIL)/block/adder_map.v
```

(LibreLane: the same files under `EXTRA_LEFS`, `EXTRA_LIBS`, `EXTRA_GDS_FILES`.)
The committed LEF of each cell is also in `cells/<family>/`. A LEF lists every
mcon cut of the cell in the port of its net or in OBS, and li1 and met1 as
drawn, so the router keeps its vias clear of them; the GDS carries text for
the pins only, so a block's hierarchical extraction gives each cell exactly
its pins as ports.

Synthesis: Yosys `abc` never maps a multi-output cell, so arithmetic reaches
the adders through `extract_fa` and the project's techmap `block/adder_map.v`
(a bit with a constant-0 input becomes `ha_1`, every other one `fa_1`). A
Yosys script, run from this folder (`$KITLIB` is the kit's
`libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`; `make test`
runs it as written on an 8-bit a + b + c, `checks/recipe.tcl`):

```
read_verilog my_design.v
synth -top my_top -noabc
extract_fa
techmap -map block/adder_map.v
techmap
opt -fast -purge
dfflibmap -liberty $KITLIB
abc -liberty $KITLIB
write_verilog -noattr my_design_mapped.v
```

In ORFS the same map is `ADDER_MAP_FILE` (above). Other cells (maj3, xor3,
cmp42, the hardened twins, ccp_1) are instantiated by hand, as in
`block/tiny/tiny.v`. `block/tiny/config.mk` is an ORFS design with every
released cell, set up as above (`make test` takes it through synthesis and floorplan).

Simulation models: `cells/<family>/<family>.v`, one module per cell with a
`specify` block from the tt Liberty; read them with the kit's
`libs.ref/sky130_fd_sc_hd/verilog/primitives.v` and `sky130_fd_sc_hd.v`
(`-DFUNCTIONAL` for zero delay). Hand-written CDL for LVS: `cells/<family>/anvil_sc_hd__<cell>.cdl`.

Sign-off of a routed block, as `make test` signs off its own:

```
make signoff RESULTS=<ORFS results folder with 6_final.gds and 6_final.odb> TOP=<design>
```

It writes the routed netlist with power pins (OpenROAD), runs Magic `drc(full)`
on the flattened GDS and the kit's KLayout deck (feol, beol, offgrid), and
netgen LVS of Magic's hierarchical extraction against that netlist read with
our CDL and the kit's netlist: a pass needs a unique match, no property errors
in any subcircuit and no port errors. One line per item, `SIGNOFF <item>
PASS|FAIL`, into `<RESULTS>/signoff/`.

## The template

2.72 µm rows, 0.46 µm sites (cell widths in whole sites), 0.48 µm met1 rails
with an li1 rail and mcons on every li1 track, nwell −0.19…W+0.19 × 1.305…2.91,
nsdm and psdm across the full width as the kit draws them, areaid.standardc from
the standard-cell FET types over the whole cell, no taps inside cells (rows use
`sky130_fd_sc_hd__tapvpwrvgnd_1`), poly ending ≥0.105 µm inside the row edges.
Pull-ups are `pfet_01v8` (never hvt).

Threshold implants. Kit hd cells draw HVTP over their whole pFET half up to
their edges (x 0..W, y 1.25..2.72), and the flipped row above continues it; a
cell without HVTP lets two kit cells' HVTP meet corner to corner at its top
corners (hvtp.1, hvtp.2: the first routed block showed it). Every cell draws an
HVTP strip 0.38 µm tall (hvtp.1) centred on its top edge, y 2.53..2.91 as the
nwell and psdm cross that edge, so the strips of two rows coincide and a kit
neighbour's HVTP overlaps it; at each end it reaches down to 2.34 over
0.38 µm, so that at a core edge (nothing beyond) the kit's HVTP, which ends at
the edge, and the strip never face each other closer than hvtp.1. pFET gates
keep hvtp.4 (0.18 µm) from it: pFET diffusions end at 2.35 µm (the kit's at
2.465), which makes 0.86 µm the widest pFET finger, and a pFET gate stands
0.56 µm inside the left and right edges. Low-Vt nFETs keep their LVTN (the gate
grown by lvtn.4b, 0.18 µm) lvtn.9 (0.38 µm) from every HVTP a kit neighbour can
bring, so a low-Vt gate stands at least 0.56 µm plus half its length inside the
left and right edges, and a cell with low-Vt nFETs starts its nFET row at
0.37 µm (0.235 otherwise) so that two such cells stacked across a VGND rail keep
lvtn.2 (0.38 µm): 0.52 µm is its widest nFET finger. A `pfet_01v8_lvt` is
refused: its LVTN would have to stay lvtn.9 below the strip, which leaves no
finger of the minimum width (and at the L = 0.35 µm it needs it drives less than
`pfet_01v8`, see Status). The kit's KLayout deck checks hvtp.1/2 and lvtn.1/2 but
neither lvtn.9 nor hvtp.4, and Magic checks both only between gates, so
`checks/vt.drc` checks those two on the test layouts (see Checks).
Geometry comes from named constants in `tcl/rules.tcl`, the generator's own
values read from its ruleset.

## How a cell is made

A family file (`cells/<family>/<family>.tcl`) lists the circuit as columns (an
nFET and a pFET on one gate), then the named nets, then the pins. From it:

1. `tcl/place.tcl` orders the columns like an Euler path through both diffusion
   rows (fewest breaks, then fewest nets crossing a column where another net
   changes rows), and spaces them;
2. `tcl/devices.tcl` places one generator cell per FET and joins shared contacts;
3. `tcl/route.tcl` routes li1 and met1 by negotiated congestion (PathFinder) on a
   non-uniform grid (per-net occupancy counters, an array heap; up to 240
   passes per placement, and the columns spread 0.04 um further for the next
   placement when they do not converge, 6 placements at most; the whole release
   builds in about 27 CPU-minutes), choosing where each gate takes its poly contact, and gives
   every pin a landing for the block router: on its tracks or half-tracks
   (li1 x, met1 y; OpenROAD's pin access generates points there first), with
   its met1 pad clear and, checked on the final routing, a planar escape (a
   met1 run one pitch to a via1 pad: measured on a probe macro, a wall 0.62 um
   from an li1 landing on every side loses the pin, 0.65 um keeps it);
4. `tcl/template.tcl` adds rails, wells, implants, npc, boundary and ports.

The hand-written CDL next to each family file is the reference for LVS; it is
written from the intended circuit, never from the layout.

## Checks (`make test`)

| check | what it does |
|---|---|
| Magic DRC | `drc(full)` on each cell between two kit taps (normal and row-flipped row), between kit `inv_1`s under and over rows of kit HVT cells (`inv_1`, `nand3_1`) that cover every x of it on both of its edges, in five checkerboard rows of the cell and kit tap+fill of its width (kit HVTP meeting corner to corner at each top corner of the cell, the cell starting a row, the cell over itself across a VGND rail, and its top edge the layout's, as at a core edge), and in an abutment array with itself, the other cells and kit `inv_1`, `nand2_1`, `dfxtp_1` (every side pairing, three rows with taps in columns) |
| KLayout DRC | the kit deck `sky130A_mr.drc` with `feol=1 beol=1 offgrid=1` on the same layouts |
| lvtn.9, hvtp.4 | `checks/vt.drc` (KLayout) on the same layouts: LVTN at least 0.38 µm from HVTP and never over it; HVTP at least 0.18 µm from a pFET gate outside it and no gate partly under it. The kit deck checks neither, and Magic measures both gate to gate only. Planted, one 5 nm step past each rule on a copy of a taps layout (`checks/plant_vt.py`): the strip 5 nm lower (hvtp.4), no strip (kit deck: hvtp.1/2 at the checkerboard corners), the strip 5 nm thinner and its deep ends 5 nm narrower (kit deck: hvtp.1), a low-Vt cell's LVTN 5 nm lower (kit deck: lvtn.2 across the VGND rail), an LVTN box 0.10 µm under a kit HVT row (lvtn.9); the unchanged layouts are the cases just inside (gates exactly 0.18 µm from the strip, LVTN exactly 0.38 µm apart) |
| low-Vt pFET | `tests/cases/lvtpinv.tcl`, a test family with a pfet_01v8_lvt, is refused with an error naming the device and lvtn.9 |
| threshold premise | `char/vtdrive.tcl` at tt and ss: pfet_01v8_lvt at L 0.35 drives less per um than pfet_01v8 at 0.15, nfet_01v8_lvt more than nfet_01v8 |
| LVS | netgen with the kit's `sky130A_setup.tcl`; a pass needs "Circuits match uniquely" and no property errors |
| function | ngspice on the extracted netlist at tt (1.80 V, 25 °C) and ss (1.60 V, 100 °C): every input combination and every single-input transition against the Verilog model, outputs within 10 % of a rail; `ccp_1` has its own hold, flip and pulse bench |
| XOR | diff, poly, li1, met1 of each cell against every kit cell that holds a device, as drawn and mirrored, at every site offset where the two overlap (the narrower slides over the wider a site at a time; each placement screened by its layer areas, the equal-area ones XORed): none equal. Planted: a copy of kit inv_1, our fa_1 with kit inv_1 abutted, a 9-site piece of kit fa_1: each reported equal |
| pin access | OpenROAD's `pin_access` (sky130hd tracks) on each cell placed at the 17 met1 x offsets in R0 and MX: every pin has an access point (what stops a block's routing with DRT-0073); planted: a met1 obstruction over fa_1's first pin must be reported; the gate (checks/pa_gate.tcl): an obstruction leaving one via landing passes with exactly one access point, 5 nm less fails |
| GDS ports | `checks/gdsports.tcl` (Magic): each cell's GDS in a wrapper cell, extracted hierarchically as a block's sign-off does, read as written and after a KLayout rewrite (as a block's GDS merge hands it on): the cell's .subckt ports must be exactly its CDL pins (extra and missing named; `tests/parts/gdsports.tcl`). Planted on fa_1 and fah_1: an internal label written as Magic writes one (text and box on li1 67/5) must give that extra port, a pin's text removed that missing port; a second label of a pin's own name on its own li1 must change nothing |
| LEF views | `checks/lefview.py` (KLayout, `tests/parts/lefview.tcl`): every li1, mcon and met1 shape of the layout lies in a port of its own net or in OBS of the committed LEF, exactly, and nothing more; planted: one mcon removed, an OBS 5 nm past the drawn met1. `reports/lefview.md`: mcon cuts in LEF and layout and in-cell met1 beside the kit twin's |
| ORFS recipe | `checks/orfs_recipe.tcl tiny` (`recipe/orfs/*`): `block/tiny` (every released cell, kit flops, `y = a + b + c` through `block/adder_map.v`) through ORFS sky130hd synthesis and floorplan with the config above: every released cell and hand-placed instance in the synthesized netlist, fa_1/ha_1 from `ADDER_MAP_FILE`, the floorplan links every LEF, Icarus on the synthesized netlist against arithmetic; planted: COUT/SUM of one fa_1 swapped (simulation). Routing and sign-off are the six-operand block's |
| Yosys recipe | `checks/recipe.tcl`: the script under "In a block" run as written on an 8-bit a + b + c: fa_1 and ha_1 in the netlist, Icarus against arithmetic; planted: the map's fa_1 COUT/SUM swapped |
| six-operand block | `checks/block.tcl` (tests/parts/block.tcl, in the background from the start of `make test`): `block/adder6` and its kit-only twin through ORFS (the detailed router reuses global routing's access points: `-no_pin_access`); ours signed off as `make signoff` does: the detailed router ends with 0 violations, Magic `drc(full)` on the flattened block and the kit deck 0 errors, netgen LVS a unique match with no property or port errors, Icarus on the routed netlist with 10,000 random operand sets. Planted: a_6 COUT/SUM swapped (LVS, simulation), an mcon 0.09 µm from a cell's own (both decks), an internal label in a cell (a port error), one fa_1 device 5 nm narrower in its CDL, past netgen's 1 % tolerance (property errors) |
| set-up | `setup/*`: `scripts/setup.sh` passes here; a package list of installed packages installs nothing; a missing tool (`nokit-ngspice`), magic one version under the minimum and `PDK_ROOT` without the kit each stop it with a line naming them; `setup/jobs`: make's JOBS equals the cores the process may use |
| unmet list | `unmet/*` (see The unmet list); `home/untouched`: every job of `make test` runs with HOME an empty folder of its own, which must stay empty |
| planted faults | a li1 spacing fault (both DRC decks must flag li.3), an erased poly contact (LVS must fail for a netgen mismatch: a crash of the LVS script is not the fault caught), a copy of a kit cell (XOR must flag it); `guard/plants-present`: every cell has each planted-fault test |
| gates | `gate/*` (tests/parts/gates.tcl, `reports/gates.md`): each limit one step past (must fail) and just inside (must pass). DRC: 22 rules of the kinds the cells rely on (width, spacing, enclosure, area on li1, met1, poly, diff, licon, mcon, npc, nwell; lvtn.9 and its overlap), each structure 5 nm under the rule and exactly at it on a layout of its own (`checks/drc_gates.py`), both decks (Magic has no npc rule: its cifinput ignores NPC; lvtn.9 is checks/vt.drc's). LVS: a 0.42 um device 5 nm narrower (1.19 %, past netgen's 1 %) fails, a 0.86 um one (0.58 %) passes; two devices' gate nets exchanged fail. Function: behavioural fixtures (`tests/cases/fa_swing_*`, `cmp42_glitch_*`): outputs at 0.89 VDD fail and 0.91 pass; cmp42's COUT moving 0.11 VDD while X4 switches fails, 0.09 passes. ccp_1: SNM_MIN 0.001 VDD over the measured margin fails, under passes; FLIP_MAX 0.5 ps under the measured flip fails, over passes; the shortest driver pulse that flips the pair found by bisection, 0.5 ps past it fails "does not flip", 0.5 ps short passes. XOR: a near copy (one shape moved 5 nm, 0.9 % of the area added) is a copy, 1.1 % is not. LEF: a pin RECT moved 5 nm fails |
| guards | `guard/*` (tests/parts/guards.tcl): an LVS run on a missing netlist is not counted as a planted fault caught; a Magic batch script that hits a Tcl error exits non-zero (Magic alone exits 0); `chk::run_ngspice` raises on an ngspice error; jobs that run at once have their own run folders |
| bad input | `badinput/*`: `anvil::build nosuch`, `-drive 7`, `-ccp {nonode}`, `make lib CORNER=nokit`, `make qcrit CELL=nosuch`, `PDK_ROOT` without the kit (make and tclsh): each stops non-zero with one line naming the input and what is allowed, and writes nothing in build/ or cells/ |

## Characterization (`char/`)

`make lib CORNER=tt|ss|ff` characterizes every release cell from its parasitic
netlist (`build/pex/`) with one ngspice session per cell, driven over a pipe
from `char/char.tcl` (models loaded once; each point an `alter` + `tran` whose
window is predicted from the points before and rerun longer if the outputs or
the supply current have not settled), cells in parallel (`JOBS`, default the
core count). It writes `cells/<family>/anvil_sc_hd__<cell>__<corner>.lib`
(NLDM on the kit cell's own index grid: every sensitizing arc with its `when`,
cell_rise/fall, transitions, internal energy, pin capacitance, leakage per
input state; the header names the sha256 of the netlist it came from) and the
merged `build/lib/anvil_sc_hd__<corner>.lib`. `make lib-update` redoes only the
cells/corners whose netlist changed. `make verilog` writes the `specify` blocks
of the Verilog models from the tt Liberty, `make datasheets` one page per cell
(`cells/<family>/anvil_sc_hd__<cell>.md` with a KLayout picture), `make
validate` runs the same characterizer on the kit's extracted `fa_1` against
the kit's Liberty, and `make char-report` writes `reports/char_bench.md`
(benchmark and validation). The checks are in `tests/parts/char.tcl`.

## Status of the release

Released (cells/release.txt, every check of `make test`): ccp_1, maj3_2, fa_1, fa_2, fa_4,
falvt_2 (`anvil::build fa -drive 2 -vt lvt`), ha_1, ha_2, xor3_2, cmp42_1, cmp42_2 and the
hardened fah_1 (`anvil::build fah -drive 1 -ccp {cob sb}`), fah_2 and hah_1. Against the kit (`reports/kit_compare.md`) most speed and every area target
is missed; the report says which. Every pin of every released cell has an access point for
OpenROAD's detailed router (`make pinaccess`, also in `make test`).

Routed: the six-operand block below routes every released cell with 0 detailed-router
violations and signs off clean. `block/tiny` (every released cell with kit flops and
`y = a + b + c` through the adder map) takes the README's ORFS recipe through synthesis and
floorplan in `make test` (8098 vectors equal on the synthesized netlist). The HVTP strip that made
its kit-deck DRC clean changed every cell's rows (see The template): output pull-ups 1.0 ->
0.86 um, low-Vt output pull-downs 0.65 -> 0.52 um. Width in sites before -> after: ccp_1 5 ->
6, fa_1 19 -> 20, falvt_2 21 -> 22, xor3_2 18 -> 19, hah_1 36 -> 38, cmp42_1 41 -> 39 (the
router's 240-pass budget); maj3_2 10, fa_2 22, fa_4 26, ha_1 14, ha_2 17, cmp42_2 41, fah_1
49, fah_2 54 unchanged. Every Liberty, LEF, specify block, datasheet and report was
regenerated on them.

Threshold choice: `-vt lvt` and the stage after a protected node of a hardened cell use
nfet_01v8_lvt and keep pfet_01v8. A pfet_01v8_lvt must be drawn at L = 0.35 um, where it
drives less per um than pfet_01v8 at 0.15 at tt (-11.5 %) and ss (-18.4 %) with 2.3x the
gate area (`tclsh char/vtdrive.tcl tt`, tests vtdrive/tt, vtdrive/ss; at ff it drives 7.5 %
more), and its LVTN would have to stay lvtn.9 below the HVTP strip on the top edge, which
leaves no finger of the minimum width: the framework refuses it (test lvtpfet/refused).

Hardened cells: every protected node beats the plain twin and the same cell without its CCPs
in every polarity and input state, and the failure probability is about half the plain
twin's (`reports/qcrit_<cell>_<corner>.md`), but the keepers' weak side (a long nFET that
fights the stacks' pull-ups) makes them slow (worst arc over the plain twin at tt: see the
reports). Not yet released: cmp42h_1. It routes with n 0.42 / p 0.55 stacks, a searched
declaration order and spread 0.12, but is 92 sites (42.3 um) wide: four keepers with a
4 um nFET make it wider than the 28 um between two taps of an OpenROAD sky130hd row
(`tapcell -distance 14`, checkerboard), and Magic reports LU.2/LU.3 in the middle of it.
A narrower keeper is the open work.
The six-operand 8-bit adder tree (`block/adder6/`, `make block`, `reports/block.md`) is part of
`make test` (`block/*`, tests/parts/block.tcl): every released cell, kit dfxtp_1 flops, ORFS
sky130hd beside the same tree from kit cells only, signed off (router 0, Magic and the kit
deck 0, LVS unique without property or port errors, Icarus on 10,000 random operand sets and
12 corner sets; planted: a COUT/SUM swap caught by LVS and simulation, an mcon beside a cell's
own by both decks, an internal label as a port error, a CDL device 5 nm narrower as property
errors). Its
one cmp42h_1 is built as cmp42_1 until cmp42h_1 is released (the report and the unmet list
say so).

## Tools (measured on this image)

Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, ngspice 45, OpenROAD 26Q2 with
OpenROAD-flow-scripts in `$FLOW_HOME`, OpenSTA 3.1.0, Yosys 0.69, Icarus Verilog
13.0, tclsh 8.6. Kit: sky130A in `$PDK_ROOT` (default `/opt/pdk`). Nothing else is
installed.

Notes measured here: Magic's `extresist` output double counts node capacitance
(maj3_2 pin A: 2.41 fF with R against 1.31 fF without), so the parasitic netlist
carries node and coupling capacitance only. netgen's exit code is always 0;
the check reads its report.

## Tree

```
anvil.tcl            Magic entry: sources tcl/, defines the anvil namespace
tcl/                 rules, circuit, place, devices, route, template, build, views
cells/<family>/      family Tcl, hand-written CDL, Verilog model, LEF, Liberty
char/                characterization (ngspice benches driven from tclsh)
checks/              DRC, LVS, function, XOR, planted faults, renders
block/               routed blocks (ORFS)
scripts/             batch drivers used by make
tests/               the test runner; tests/cases (own inputs), tests/fixtures
docs/references/     the method papers (copied unchanged)
reports/             short regenerated reports
```
