# anvil_sc_hd -- add-on arithmetic cells for sky130_fd_sc_hd
#
#   make cells        every release cell from source: GDS, .mag, LEF, netlists
#   make drc          Magic and KLayout DRC (cells between taps, abutment arrays)
#   make lvs          netgen LVS against the hand-written CDL
#   make func         function after extraction at tt and ss
#   make lefs         copy the built LEF into cells/<family>/ (committed views)
#   make test         everything CI runs (needs make cells)
#   make compare      our cells beside the kit's (tt, ss) -> reports/kit_compare.md
#   make lib CORNER=tt|ss|ff   Liberty of every cell (ngspice), merged into build/lib/
#   make libs         merge the committed per-cell Liberty into build/lib/ (tt ss ff)
#   make lib-update   re-characterize only cells/corners whose netlist changed
#   make signoff RESULTS=<ORFS results> TOP=<design>   sign off a routed block
#   make setup        install what the image lacks, check tools and kit (.ci/run)
#   make unmet        the unmet list (make test prints it last)
#   make release      the release folder, refused while the unmet list holds a row
#   make ci-bench     clean-clone .ci/run on 2 cores and on all: reports/ci.md
#   make validate / verilog / datasheets / char-report   (char/, issue 4)
#
# Generated files live in build/ (ignored).  PDK_ROOT must point at the kit.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# one thread per ngspice: the jobs are already one per core (checks/lib.tcl)
OMP_NUM_THREADS ?= 1
export OMP_NUM_THREADS
# nothing is written to HOME: KLayout's folder and Yosys's history go to
# build/ (checks/lib.tcl sets the same for scripts run without make)
KLAYOUT_HOME ?= $(CURDIR)/build/klayout-home
XDG_STATE_HOME ?= $(CURDIR)/build/state
export KLAYOUT_HOME XDG_STATE_HOME
$(shell mkdir -p $(KLAYOUT_HOME) $(XDG_STATE_HOME))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LIB := anvil_sc_hd
# the machine's cores (GNU nproc alone honours the OMP_NUM_THREADS=1 above)
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc 2>/dev/null || getconf _NPROCESSORS_ONLN 2>/dev/null || echo 2)

CELLS := $(shell sed -e 's/\#.*//' cells/release.txt)
# a cell is rebuilt when the framework or its own family changes (a
# hardened family also reads its plain twin's: fah -> fa)
CORE := anvil.tcl $(wildcard tcl/*.tcl) scripts/cell.tcl
famsrc = $(wildcard cells/$(1)/*.tcl cells/$(patsubst %h,%,$(1))/*.tcl)
GDS := $(CELLS:%=build/gds/$(LIB)__%.gds)

CORNER ?= tt
CORNER_NAME_tt := tt_025C_1v80
CORNER_NAME_ss := ss_100C_1v60
CORNER_NAME_ff := ff_n40C_1v95
CNAME = $(CORNER_NAME_$(CORNER))
# bad input stops make before anything runs, with one line naming it
ifneq ($(filter lib lib-render char-%,$(MAKECMDGOALS)),)
ifeq ($(CNAME),)
$(error make: unknown CORNER '$(CORNER)' (tt, ss, ff))
endif
endif
# every goal but these needs the kit (make and make setup report a missing
# kit through scripts/setup.sh)
ifneq ($(filter-out clean setup unmet print-jobs all,$(MAKECMDGOALS)),)
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc),)
$(error make: PDK_ROOT=$(PDK_ROOT): no sky130A kit ($(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc missing; make setup checks the machine))
endif
endif
fam = $(shell echo $(1) | sed -E 's/(lvt)?_[0-9]+$$//')
reverse = $(if $(1),$(call reverse,$(wordlist 2,$(words $(1)),$(1))) $(firstword $(1)))

.PHONY: all cells drc lvs func lefs test clean lib orfs-recipe char-% compare setup unmet release ci-bench print-jobs
.DELETE_ON_ERROR:

all: setup cells

# one Magic session per cell, JOBS at a time (also when make runs without -j,
# as .ci/run's plain `make test` does)
cells:
	@$(MAKE) --no-print-directory -j$(JOBS) $(call reverse,$(GDS))

# one Magic session per cell: layout, GDS, .mag, LEF, LVS and PEX netlists
.SECONDEXPANSION:
build/gds/$(LIB)__%.gds: $(CORE) $$(call famsrc,$$(call fam,$$*))
	@mkdir -p build/log
	@echo "build $*"
	@ANVIL_CELL=$* $(MAGIC) scripts/cell.tcl > build/log/$*.log 2>&1 || \
	  { grep -h "anvil:" build/log/$*.log | tail -3; exit 1; }

lefs: cells
	@for c in $(CELLS); do \
	  f=$$(echo $$c | sed -E 's/(lvt)?_[0-9]+$$//'); \
	  cp build/lef/$(LIB)__$$c.lef cells/$$f/$(LIB)__$$c.lef; done

# Liberty of every cell at one corner (make lib CORNER=tt|ss|ff): one
# ngspice session per cell (cells in parallel with -j) writes
# cells/<family>/anvil_sc_hd__<cell>__<corner>.lib (committed), then the
# merged library for tools goes to build/lib/
LIBFILES = $(foreach c,$(CELLS),cells/$(call fam,$(c))/$(LIB)__$(c)__$(CNAME).lib)

# (JOBS sessions at a time; the wall time goes to build/char/lib_<corner>.time
# for reports/char_bench.md)
lib: cells
	@mkdir -p build/char
	@s=$$(date +%s%N); \
	  $(MAKE) --no-print-directory -j$(JOBS) $(foreach c,$(call reverse,$(CELLS)),char-$(c)) || exit 1; \
	  tclsh char/merge.tcl $(CORNER) $(CELLS) || exit 1; \
	  echo "corner $(CORNER) jobs $(JOBS) cores $$(nproc) wall_ms $$(( ($$(date +%s%N) - s) / 1000000 )) load $$(cut -d' ' -f1 /proc/loadavg) cells $(CELLS)" > build/char/lib_$(CORNER).time; \
	  cat build/char/lib_$(CORNER).time

char-%:
	@tclsh char/char.tcl $* $(CORNER)

# only what changed: every cell and corner whose committed Liberty is
# missing or was made from another netlist (char/stale.tcl), JOBS at a time
.PHONY: lib-update
lib-update: cells
	@t="$$(tclsh char/stale.tcl $(CELLS))" || exit 1; echo "lib-update: $${t:-nothing to do}"; \
	  if [ -n "$$t" ]; then $(MAKE) --no-print-directory -j$(JOBS) $$t || exit 1; fi; \
	  for c in tt ss ff; do tclsh char/merge.tcl -partial $$c $(CELLS) || exit 1; done

upd-%:
	@tclsh char/char.tcl $(word 3,$(subst -, ,$@)) $(word 2,$(subst -, ,$@))

# the Liberty of every cell at one corner re-rendered from the raw results
# of its last characterization (build/char/<cell>_<corner>/points.tcl), no
# simulation; then the merged library
.PHONY: lib-render
lib-render:
	@for c in $(CELLS); do tclsh char/char.tcl -render $$c $(CORNER) || exit 1; done; \
	  tclsh char/merge.tcl $(CORNER) $(CELLS)

# the characterizer on the kit's fa_1 (extracted by scripts/kit_extract.tcl)
# against the kit's Liberty at tt (judged) and ss (reported); Verilog specify
# blocks from the tt Liberty; one datasheet page per cell; the report
.PHONY: validate verilog datasheets char-report
validate:
	@mkdir -p build/kit
	@test -f build/kit/sky130_fd_sc_hd__fa_1.spice || \
	  ANVIL_KIT=sky130_fd_sc_hd__fa_1 $(MAGIC) scripts/kit_extract.tcl > build/kit_extract_fa_1.log 2>&1
	@tclsh char/validate.tcl -corners "tt ss"; rc=$$?; tclsh char/report.tcl $(CELLS); exit $$rc

verilog:
	@tclsh char/specify.tcl $(sort $(foreach c,$(CELLS),$(call fam,$(c))))

datasheets:
	@tclsh char/datasheet.tcl $(CELLS)

char-report:
	@tclsh char/report.tcl $(CELLS)

# reports/lefview.md: mcon cuts and met1 of each cell's LEF and layout beside
# the kit twin's (checks/lefreport.tcl, checks/lefview.py; needs build/)
.PHONY: lefview-report
lefview-report:
	@tclsh checks/lefreport.tcl $(CELLS)

# Qcrit (SEU injection, issue 5) of one built cell at one corner:
# make qcrit CELL=fah_1 CORNER=tt -> reports/qcrit_<cell>_<corner>.md and
# build/qcrit/<cell>_<corner>/ (CSV, sweep plot); QCRIT_JOBS ngspice sessions
.PHONY: qcrit
QCRIT_JOBS ?= 3
qcrit:
	@test -n "$(CELL)" || { echo "usage: make qcrit CELL=<cell> [CORNER=tt|ss|ff]"; exit 2; }
	@tclsh qcrit/qcrit.tcl run $(CELL) $(CORNER) -jobs $(QCRIT_JOBS)

# the merged library of each corner from the committed per-cell files, in
# seconds (no simulation): what a block flow reads (README, "Using the cells")
MERGED_LIBS := $(foreach c,tt ss ff,build/lib/$(LIB)__$(CORNER_NAME_$(c)).lib)
.PHONY: libs
libs: $(MERGED_LIBS)
	@ls -l $(MERGED_LIBS) | awk '{print $$5, $$NF}'

build/lib/$(LIB)__%.lib: $(wildcard cells/*/$(LIB)__*__*.lib) char/merge.tcl cells/release.txt
	@tclsh char/merge.tcl -partial $(patsubst tt_%,tt,$(patsubst ss_%,ss,$(patsubst ff_%,ff,$*))) $(CELLS)

# sign-off of a user's routed block: make signoff RESULTS=<ORFS results
# folder with 6_final.gds and 6_final.odb> TOP=<design name> (Magic DRC on
# the flattened block, the kit's KLayout deck, netgen LVS against the routed
# netlist with our CDL and the kit's netlist)
.PHONY: signoff
signoff:
	@test -n "$(RESULTS)" -a -n "$(TOP)" || { echo "usage: make signoff RESULTS=<ORFS results folder> TOP=<design>"; exit 2; }
	@tclsh checks/signoff.tcl $(RESULTS) $(TOP)

# the README's ORFS recipe: block/tiny (every released cell, kit flops)
# through ORFS synthesis and floorplan
orfs-recipe: cells build/lib/$(LIB)__tt_025C_1v80.lib
	@tclsh checks/orfs_recipe.tcl tiny

# the routed six-operand adder tree (issue 6): ours and the kit-only tree
# through ORFS, sign-off of ours -> reports/block.md, docs/block.png.
# BLOCK_STANDIN=1: development only, hardened cells replaced by plain twins
.PHONY: block pinaccess
block: cells build/lib/$(LIB)__tt_025C_1v80.lib build/lib/$(LIB)__ss_100C_1v60.lib
	@tclsh checks/block.tcl $(if $(BLOCK_STANDIN),-variant standin)

# detailed-router pin access of each release cell, both orientations
pinaccess: cells
	@tclsh checks/pinaccess.tcl $(CELLS)

drc: cells
	tclsh tests/run.tcl -j $(JOBS) -only 'drc-*'

lvs: cells
	tclsh tests/run.tcl -j $(JOBS) -only 'lvs/*'

func: cells
	tclsh tests/run.tcl -j $(JOBS) -only 'func/*'

test: cells $(MERGED_LIBS)
	tclsh tests/run.tcl -j $(JOBS)

# the kit's own cells extracted with Magic into build/kit/ (never committed),
# then the same ngspice bench on ours and the kit's, 3 benches at a time
COMPARE_JOBS ?= 3
compare: cells
	@mkdir -p build/kit
	@ANVIL_KIT="$$(tclsh char/compare.tcl kits $(CELLS))" $(MAGIC) scripts/kit_extract.tcl > build/kit_extract.log 2>&1 || \
	  { tail -3 build/kit_extract.log; exit 1; }
	@tclsh char/compare.tcl -j $(COMPARE_JOBS) -corners "tt ss" $(CELLS)

# the set-up: packages beyond the image (none today), tools and versions,
# the kit and ORFS (scripts/setup.sh); .ci/run runs it first
setup:
	@bash scripts/setup.sh

print-jobs:
	@echo $(JOBS)

# every target not met, cell and item of the brief not built, test kept out
# of make test (checks/unmet.tcl, with the results of the last make test)
unmet:
	@tclsh checks/unmet.tcl

# the library's views for users in build/release/, refused while the unmet
# list holds a row
release: cells libs
	@tclsh checks/unmet.tcl -refuse 1 || exit 1
	@rm -rf build/release && mkdir -p build/release && for c in $(CELLS); do f=$(call fam,$$c); \
	  cp build/gds/$(LIB)__$$c.gds build/lef/$(LIB)__$$c.lef cells/$$f/$(LIB)__$$c.cdl cells/$$f/$(LIB)__$$c.md cells/$$f/$$f.v build/release/ || exit 1; done; \
	  cp $(MERGED_LIBS) build/release/ && echo "release: build/release"

# reports/gates.md: every layout and circuit gate one step past its limit and
# just inside it (tests/parts/gates.tcl), from a run of those tests
GATE_TESTS := gate*,gates/report,lefview/plant-pin-move,lefview/fa_1,lvtpfet/refused,lvs/fa_1
.PHONY: gates
gates: cells
	@ANVIL_GATES_WRITE=1 tclsh tests/run.tcl -j $(JOBS) -only '$(GATE_TESTS)'

# a clean clone of HEAD through .ci/run with an empty HOME, on two cores
# (taskset -c 0,1) and on all: one row each in reports/ci.md
ci-bench:
	@bash scripts/ci_bench.sh

clean:
	rm -rf build
