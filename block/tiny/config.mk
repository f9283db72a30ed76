# ORFS configuration of the README's recipe (make orfs-recipe, make test:
# checks/orfs_recipe.tcl takes it through synthesis and floorplan).
# ANVIL is the project folder; the anvil views are added exactly as the
# README tells a user to (after `make cells` and `make libs`).
ANVIL ?= $(ANVIL_ROOT)
export DESIGN_NAME = anvil_tiny
export DESIGN_NICKNAME = anvil_tiny
export PLATFORM = sky130hd

export VERILOG_FILES = $(ANVIL)/block/tiny/tiny.v
export SDC_FILE = $(ANVIL)/block/tiny/constraint.sdc

export ADDITIONAL_LEFS = $(wildcard $(ANVIL)/build/lef/anvil_sc_hd__*.lef)
export ADDITIONAL_LIBS = $(ANVIL)/build/lib/anvil_sc_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(wildcard $(ANVIL)/build/gds/anvil_sc_hd__*.gds)
# y = a + b + c of tiny.v reaches anvil fa_1/ha_1 through this map
export ADDER_MAP_FILE  = $(ANVIL)/block/adder_map.v

# a 40 um die failed power grid generation (PDN-0185); 100 um works
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.40
export SYNTH_HIERARCHICAL = 0
# keepers drive nothing: keep them through floorplan's dead-logic removal
export PRE_FLOORPLAN_TCL = $(ANVIL)/block/keep.tcl
