# anvil_sc_hd -- add-on arithmetic cells for sky130_fd_sc_hd
#
#   make cells        every release cell from source: GDS, .mag, LEF, netlists
#   make drc          Magic and KLayout DRC (cells between taps, abutment arrays)
#   make lvs          netgen LVS against the hand-written CDL
#   make func         function after extraction at tt and ss
#   make lefs         copy the built LEF into cells/<family>/ (committed views)
#   make test         everything CI runs (needs make cells)
#
# Generated files live in build/ (ignored).  PDK_ROOT must point at the kit.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LIB := anvil_sc_hd
JOBS ?= $(shell nproc 2>/dev/null || echo 2)

CELLS := $(shell sed -e 's/\#.*//' cells/release.txt)
SRC := anvil.tcl $(wildcard tcl/*.tcl) $(wildcard cells/*/*.tcl) scripts/cell.tcl
GDS := $(CELLS:%=build/gds/$(LIB)__%.gds)

.PHONY: all cells drc lvs func lefs test clean
.DELETE_ON_ERROR:

all: cells

cells: $(GDS)

# one Magic session per cell: layout, GDS, .mag, LEF, LVS and PEX netlists
build/gds/$(LIB)__%.gds: $(SRC)
	@mkdir -p build/log
	@echo "build $*"
	@ANVIL_CELL=$* $(MAGIC) scripts/cell.tcl > build/log/$*.log 2>&1 || \
	  { grep -h "anvil:" build/log/$*.log | tail -3; exit 1; }

lefs: cells
	@for c in $(CELLS); do \
	  f=$$(echo $$c | sed -E 's/(lvt)?_[0-9]+$$//'); \
	  cp build/lef/$(LIB)__$$c.lef cells/$$f/$(LIB)__$$c.lef; done

drc: cells
	tclsh tests/run.tcl -j $(JOBS) -only 'drc-*'

lvs: cells
	tclsh tests/run.tcl -j $(JOBS) -only 'lvs/*'

func: cells
	tclsh tests/run.tcl -j $(JOBS) -only 'func/*'

test: cells
	tclsh tests/run.tcl -j $(JOBS)

clean:
	rm -rf build
